"""Runt pulses, missing cycles and settling of the clock across an event while running."""

import argparse
import csv
import os
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from quietring.measure import WaveformError, clock, crossings, read_wrdata, start_time

RUNT_SHARE = 0.3
MISSING_SHARE = 1.5
TOLERANCE = 0.01
NEIGHBOURS = 4
STEADY_CYCLES = 8
GUARD_CYCLES = 3
EDGE = 100e-12

DRIVES = {
    "enable": "v(en_drive)",
    "code2": "v(code2_drive)",
    "code1": "v(code1_drive)",
    "code0": "v(code0_drive)",
    "tune": "v(vtune_source)",
}


@dataclass
class Event:
    time: float
    code_from: int
    code_to: int
    tune_from: float
    tune_to: float
    disable: float | None = None
    enable: float | None = None

    @property
    def low_time(self):
        return None if self.disable is None else self.enable - self.disable


@dataclass
class Transition:
    runts_high: list = field(default_factory=list)
    runts_low: list = field(default_factory=list)
    missing: list = field(default_factory=list)
    settle: float | None = None
    final_error: float | None = None
    judged_from: float | None = None
    cycles: int = 0

    @property
    def missing_cycles(self):
        return sum(count for _, count in self.missing)


# event from the recorded drives

def _edge(time, value, level, rising, after=None):
    """First crossing of level in the given direction, interpolated, or None."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(start, 1), len(value)):
        previous, current = value[index - 1], value[index]
        if (previous < level <= current) if rising else (previous > level >= current):
            fraction = (level - previous) / (current - previous)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def find_event(columns, supply):
    """The single event in a record: a code step, a tuning step or an EN low pulse."""
    missing = [name for name in DRIVES.values() if name not in columns]
    if missing:
        raise WaveformError(f"no drive columns {', '.join(missing)}")
    time = columns["time"]
    level = supply / 2

    def code_at(index):
        bits = [columns[DRIVES[f"code{bit}"]][index] > level for bit in (2, 1, 0)]
        return 4 * bits[0] + 2 * bits[1] + bits[2]

    edges = []
    enable = columns[DRIVES["enable"]]
    if enable[0] < level:
        raise WaveformError("the record starts with EN low")
    disable = _edge(time, enable, level, rising=False)
    reenable = None
    if disable is not None:
        reenable = _edge(time, enable, level, rising=True, after=disable)
        if reenable is None:
            raise WaveformError("EN falls and never rises again")
        edges.append(disable)
    for bit in (2, 1, 0):
        drive = columns[DRIVES[f"code{bit}"]]
        edge = _edge(time, drive, level, rising=drive[0] < level)
        if edge is not None:
            edges.append(edge)
    tune = columns[DRIVES["tune"]]
    if abs(tune[-1] - tune[0]) > 0.01:
        edges.append(_edge(time, tune, (tune[0] + tune[-1]) / 2, rising=tune[-1] > tune[0]))
    if not edges:
        raise WaveformError("no drive changes, so the record holds no event")
    if max(edges) - min(edges) > 1e-9:
        raise WaveformError("the drives change at different times")
    if disable is not None and len(edges) > 1:
        raise WaveformError("an EN pulse together with another change")
    return Event(time=min(edges), code_from=code_at(0), code_to=code_at(-1),
                 tune_from=float(tune[0]), tune_to=float(tune[-1]),
                 disable=disable, enable=reenable)


# pulses and periods

def _local(periods, ends, starts, before, after):
    """Medians of the neighbouring periods that end by before and start from after."""
    earlier = periods[ends <= before][-NEIGHBOURS:]
    later = periods[starts >= after][:NEIGHBOURS]
    return (float(np.median(earlier)) if len(earlier) else None,
            float(np.median(later)) if len(later) else None)


def check_pulses(rising, falling, judged_from, stop):
    """Runt high and low pulses and missing cycles after judged_from.

    A pulse is a runt when it lasts under RUNT_SHARE of the shorter of the
    periods on either side, so a step in frequency is not taken for one. A
    rising-edge period is a gap when it exceeds MISSING_SHARE times the longer
    of those periods; it counts as round(gap / period) - 1 missing cycles. A
    clock that stops before stop, the end of the record, leaves a last gap.
    """
    if len(rising) < 3:
        raise WaveformError("fewer than three rising edges to judge")
    periods = np.diff(rising)
    starts, ends = rising[:-1], rising[1:]

    edges = sorted([(instant, "rise") for instant in rising] + [(instant, "fall") for instant in falling])
    runts_high, runts_low = [], []
    for (begin, kind), (finish, _) in zip(edges[:-1], edges[1:]):
        if begin < judged_from:
            continue
        neighbours = [value for value in _local(periods, ends, starts, begin, finish) if value]
        if not neighbours:
            continue
        if finish - begin < RUNT_SHARE * min(neighbours):
            (runts_high if kind == "rise" else runts_low).append(begin)

    missing = []
    for start, end, period in zip(starts, ends, periods):
        if start < judged_from:
            continue
        neighbours = [value for value in _local(periods, ends, starts, start, end) if value]
        if not neighbours:
            continue
        longest = max(neighbours)
        if period > MISSING_SHARE * longest:
            missing.append((start, max(1, round(period / longest) - 1)))

    last = float(np.median(periods[-NEIGHBOURS:]))
    if stop - rising[-1] > MISSING_SHARE * last:
        missing.append((rising[-1], max(1, int((stop - rising[-1]) / last))))
    return runts_high, runts_low, missing


def settle_time(rising, judged_from, since, reference):
    """Time from since until every later cycle lies within TOLERANCE of reference.

    Only cycles that end after judged_from count. Returns (time, error of the
    last cycle); the time is None when fewer than STEADY_CYCLES cycles inside
    the band close the record.
    """
    periods = np.diff(rising)
    ends = rising[1:]
    keep = ends > judged_from
    periods, ends = periods[keep], ends[keep]
    if len(periods) == 0:
        return None, None
    errors = 1 / periods / reference - 1
    outside = np.nonzero(np.abs(errors) > TOLERANCE)[0]
    last_outside = outside[-1] if len(outside) else -1
    final_error = float(errors[-1])
    if len(periods) - (last_outside + 1) < STEADY_CYCLES:
        return None, final_error
    settled = ends[last_outside] if last_outside >= 0 else judged_from
    return max(settled - since, 0.0), final_error


def judge(time, out, supply, event, reference):
    """Runts, missing cycles and settling of OUT across the event.

    Pulses are judged from GUARD_CYCLES reference periods before a code or
    tuning step. After an EN pulse OUT is held low by design, so they are
    judged from the start time after re-enable, and settling is counted from
    the enable edge.
    """
    rising, falling = crossings(time, out, supply / 2, 0.05 * supply)
    result = Transition()
    if event.disable is None:
        result.judged_from = event.time - GUARD_CYCLES / reference
        since = event.time
    else:
        started = start_time(time, out, supply, event.enable)
        if started is None:
            raise WaveformError("no run of eight full-swing cycles after re-enable")
        result.judged_from = event.enable + started
        since = event.enable
    if result.judged_from < time[0]:
        raise WaveformError("the record starts too close to the event")
    result.runts_high, result.runts_low, result.missing = check_pulses(rising, falling,
                                                                       result.judged_from, time[-1])
    result.settle, result.final_error = settle_time(rising, result.judged_from, since, reference)
    if result.missing and result.missing[-1][0] == rising[-1]:
        # a stopped clock has not settled, whatever its last cycles did
        result.settle, result.final_error = None, -1.0
    result.cycles = int(np.sum(rising >= result.judged_from))
    return result


def disabled_output(time, out, supply, event):
    """What OUT does between the disable edge and the start time.

    Returns the time from the disable edge until OUT falls below a tenth of
    the supply for good before re-enable (None if it never does), the rising
    edges while EN is low, and those between re-enable and the start time.
    """
    low = 0.1 * supply
    inside = np.nonzero((time >= event.disable) & (time <= event.enable))[0]
    held = None
    for index in inside[::-1]:
        if out[index] >= low:
            break
        held = time[index]
    rising, _ = crossings(time, out, supply / 2, 0.05 * supply)
    started = start_time(time, out, supply, event.enable)
    while_low = int(np.sum((rising > event.disable) & (rising < event.enable)))
    early = 0 if started is None else int(np.sum((rising > event.enable)
                                                 & (rising < event.enable + started - 1e-12)))
    return (None if held is None else held - event.disable), while_low, early, started


# post of the transitions testbench

def measure_folder(folder, supply, after):
    columns = read_wrdata(folder / "event.txt")
    if "v(out)" not in columns:
        raise WaveformError("event.txt has no column v(out)")
    event = find_event(columns, supply)
    end = event.time if event.enable is None else event.enable
    # the event is timed at the middle of its 100 ps drive edge
    if columns["time"][-1] < end + after - EDGE:
        raise WaveformError(f"the record ends {columns['time'][-1] - end:.3g} s after the event, "
                            f"not {after:.3g} s")

    # the reference runs as long as the event record, so any drift common to both cancels
    reference_columns = read_wrdata(folder / "reference.txt", columns["time"][-1])
    reference = clock(reference_columns["time"], reference_columns["v(out)"], supply).frequency
    if reference is None:
        raise WaveformError("the reference run of the new state holds no steady clock")

    time, out = columns["time"], columns["v(out)"]
    result = judge(time, out, supply, event, reference)

    figures = [("code_from", event.code_from), ("code_to", event.code_to),
               ("tune_from_v", event.tune_from), ("tune_to_v", event.tune_to)]
    if event.disable is not None:
        held, while_low, early, started = disabled_output(time, out, supply, event)
        figures += [("en_low_ns", 1e9 * event.low_time)]
        if held is None:
            print("note: OUT does not stay below a tenth of the supply while EN is low",
                  file=sys.stderr)
        else:
            figures += [("out_low_after_disable_ns", 1e9 * held)]
        figures += [("pulses_while_disabled", while_low), ("start_ns", 1e9 * started),
                    ("pulses_before_start", early)]
    figures += [("reference_f_mhz", reference / 1e6), ("runts_high", len(result.runts_high)),
                ("runts_low", len(result.runts_low)), ("missing_cycles", result.missing_cycles),
                ("judged_cycles", result.cycles)]
    for instant in result.runts_high:
        print(f"note: runt high pulse {1e9 * (instant - end):.2f} ns after the event", file=sys.stderr)
    for instant in result.runts_low:
        print(f"note: runt low pulse {1e9 * (instant - end):.2f} ns after the event", file=sys.stderr)
    for instant, count in result.missing:
        print(f"note: {count} missing cycle(s) {1e9 * (instant - end):.2f} ns after the event",
              file=sys.stderr)
    if result.settle is None:
        print("note: the frequency does not settle within 1% before the record ends", file=sys.stderr)
        figures += [("unsettled_error_pct", 100 * result.final_error)]
    else:
        figures += [("settle_ns", 1e9 * result.settle), ("final_error_pct", 100 * result.final_error)]
    return figures


# signoff sim runs into tables

FIGURE = re.compile(r"^(\w+) = (\S+)$")
RUN_FILES = ("run.log", "post.log", "command.log")


def run_folder(path):
    """The --out folder of a signoff sim run and the log its output was saved to."""
    path = Path(path)
    for suffix in (".log.part", ".log"):
        if path.name.endswith(suffix):
            return path.with_name(path.name[: -len(suffix)]), path
    return path, path.with_name(path.name + ".log")


def read_runs(paths):
    """Figures by (bench, run) from each run's own logs, and the row verdicts.

    The runs' logs are read rather than what signoff sim prints, which
    shortens long lists of figures.
    """
    results, rows = {}, []
    for path in paths:
        folder, log = run_folder(path)
        runs = sorted(run for run in (folder / "spec").glob("*/*") if run.is_dir())
        if not runs:
            raise WaveformError(f"{folder}: no runs of signoff sim")
        for run in runs:
            figures = results.setdefault((run.parent.name, run.name), {})
            for name in RUN_FILES:
                if not (run / name).exists():
                    continue
                for line in (run / name).read_text(errors="replace").splitlines():
                    match = FIGURE.match(line.strip())
                    if match:
                        try:
                            float(match[2])
                        except ValueError:
                            continue
                        figures.setdefault(match[1], []).append(match[2])
        if log.exists():
            rows += [line for line in log.read_text().splitlines() if line.startswith("row ")]
    return results, rows


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def write_tables(paths, benches, places):
    results, rows = read_runs(paths)
    absent = [f"{bench} at {place}" for bench in benches for place in places
              if not results.get((bench, place))]
    if absent:
        raise WaveformError(f"no figures from {', '.join(absent)}")
    blocks = []
    for bench in benches:
        names = []
        for place in places:
            names += [name for name in results[(bench, place)] if name not in names]
        table = [[name] + [", ".join(results[(bench, place)].get(name, ["none"])) for place in places]
                 for name in names]
        blocks.append(f"{bench}\n{'-' * len(bench)}\n\n" + rst_table(["figure"] + list(places), table))
    if rows:
        blocks.append("rows\n----\n\n" + "\n".join(f"- {row}" for row in rows))
    return "\n\n".join(blocks) + "\n"


def event_label(figures):
    first = lambda name: float(figures[name][0])
    if "en_low_ns" in figures:
        return f"EN low {first('en_low_ns'):.0f} ns"
    if first("code_from") != first("code_to"):
        return f"code {first('code_from'):.0f} to {first('code_to'):.0f}"
    return f"VTUNE {first('tune_from_v'):.1f} to {first('tune_to_v'):.1f} V"


def write_events(paths, corners, count=8):
    """One row a corner and event, from the transitions testbench's output."""
    results, _ = read_runs(paths)
    table = []
    for corner in corners:
        runs = {}
        for (bench, where), figures in results.items():
            match = re.search(r"_event_([0-9.]+)", where)
            if bench == "transitions" and where.startswith(f"{corner}_") and match and figures:
                runs[int(float(match[1]))] = figures
        absent = [str(number) for number in range(1, count + 1) if number not in runs]
        if absent:
            raise WaveformError(f"no figures of events {', '.join(absent)} at {corner}")
        for number in range(1, count + 1):
            figures = runs[number]
            try:
                pick = lambda name: figures[name][0] if name in figures else "none"
                settle = (f"{float(figures['settle_ns'][0]):.0f}" if "settle_ns" in figures
                          else f"not settled ({figures['unsettled_error_pct'][0]}% at the end)")
                row = [corner, event_label(figures), pick("runts_high"), pick("runts_low"),
                       pick("missing_cycles"), settle, pick("start_ns"), pick("pulses_before_start")]
            except (KeyError, ValueError) as error:
                raise WaveformError(f"event {number} at {corner}: figure {error} is missing") from error
            table.append(row)
    return rst_table(["corner", "event", "runts high", "runts low", "missing cycles", "settle (ns)",
                      "start after re-enable (ns)", "pulses before start"], table) + "\n"


def read_setting(path, corner):
    """--at options for the 64 MHz setting that the tune testbench printed at a corner."""
    results, _ = read_runs([path])
    figures = results.get(("tune", corner))
    if not figures or "code" not in figures or "vtune_v" not in figures:
        raise WaveformError(f"{path}: no code and vtune_v from tune at {corner}")
    code, tune = float(figures["code"][-1]), float(figures["vtune_v"][-1])
    if code != int(code) or not 0 <= code <= 7 or not 0.3 <= tune <= 0.9:
        raise WaveformError(f"{path}: setting code {code}, {tune} V at {corner} is out of range")
    return int(code), tune


def census(path, rows):
    """Each row's mismatch samples in a values.csv, the worst value of a sample kept."""
    samples = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                where = record["where"]
                if record["row"] in rows and " sample " in where:
                    place, number = where.split(" sample ")
                    # the corner, without the --at parameters that follow it
                    key = (record["row"], place.split()[0])
                    samples.setdefault(key, {}).setdefault(int(number), []).append(float(record["value"]))
    except (OSError, KeyError, ValueError) as error:
        raise WaveformError(f"{path}: unreadable values ({error})") from error
    return {key: [worst(values, rows[key[0]]) for _, values in sorted(numbers.items())]
            for key, numbers in samples.items()}


def worst(values, sense):
    if sense == "max":
        return max(values)
    if sense == "centre":
        return max(values, key=lambda value: abs(value - 50))
    raise WaveformError(f"unknown sense {sense}, not max or centre")


def census_table(paths, rows, corners, count):
    samples = {}
    for path in paths:
        for key, values in census(path, rows).items():
            if key in samples:
                raise WaveformError(f"samples of {key[0]} at {key[1]} in more than one file")
            samples[key] = values
    table = []
    for row in rows:
        for corner in corners:
            values = samples.get((row, corner), [])
            if len(values) != count:
                raise WaveformError(f"{row} at {corner} has {len(values)} samples, not {count}")
            table.append([row, corner, str(count), f"{statistics.mean(values):.4g}",
                          f"{statistics.stdev(values):.3g}" if count > 1 else "none",
                          f"{worst(values, rows[row]):.4g}"])
    return rst_table(["row", "corner", "samples", "mean", "sigma", "worst"], table) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transitions while running, and the corner tables.")
    commands = parser.add_subparsers(dest="command", required=True)

    post = commands.add_parser("measure", help="figures of one run of the transitions testbench")
    post.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    post.add_argument("--supply", type=float, default=os.environ.get("SIGNOFF_VDD"))
    post.add_argument("--after", type=float, required=True,
                      help="least record length after the event (after re-enable for EN)")

    table = commands.add_parser("table", help="signoff sim output as one table a bench")
    table.add_argument("--benches", required=True)
    table.add_argument("--where", required=True, help="corners, or corner and parameters, in order")
    table.add_argument("logs", nargs="+")

    setting = commands.add_parser("setting", help="--at options of the 64 MHz setting")
    setting.add_argument("log")
    setting.add_argument("corner")

    spread = commands.add_parser("census", help="mean, sigma and worst of mismatch samples")
    spread.add_argument("values", nargs="+")
    spread.add_argument("--row", action="append", required=True,
                        help="ROW:max, or ROW:centre for a figure whose worst is furthest from 50")
    spread.add_argument("--corners", required=True)
    spread.add_argument("--samples", type=int, required=True)

    events = commands.add_parser("events", help="the transitions testbench's output as one table")
    events.add_argument("--corners", required=True)
    events.add_argument("logs", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "measure":
            if arguments.supply is None:
                raise WaveformError("no supply given and SIGNOFF_VDD is not set")
            figures = measure_folder(Path(arguments.folder), float(arguments.supply), arguments.after)
            for name, value in figures:
                print(f"{name} = {value:.6g}")
        elif arguments.command == "table":
            print(write_tables(arguments.logs, arguments.benches.split(","),
                               arguments.where.split(",")), end="")
        elif arguments.command == "setting":
            code, tune = read_setting(arguments.log, arguments.corner)
            print(f"--at code={code} --at vtune={tune:.4f}")
        elif arguments.command == "events":
            print(write_events(arguments.logs, arguments.corners.split(",")), end="")
        else:
            try:
                rows = dict(item.split(":") for item in arguments.row)
            except ValueError as error:
                raise WaveformError("a row is given as ROW:max or ROW:centre") from error
            print(census_table(arguments.values, rows, arguments.corners.split(","),
                               arguments.samples), end="")
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
