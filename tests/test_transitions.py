import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from quietring import transitions
from quietring.measure import WaveformError

SUPPLY = 1.2
STEP = 20e-12
RAMP = 100e-12
EVENT = 200e-9
ROOT = Path(__file__).resolve().parents[1]


def levels(time, edges, start_high=False):
    """A rail-to-rail wave that toggles at each edge time with a linear ramp."""
    value = np.full_like(time, SUPPLY if start_high else 0.0)
    sign = -1 if start_high else 1
    for edge in edges:
        value += sign * SUPPLY * np.clip((time - edge) / RAMP + 0.5, 0, 1)
        sign = -sign
    return value


def cycles(start, *runs):
    """Edges of whole cycles at 50% duty, as (count, period) runs, and the time they end."""
    edges, rise = [], start
    for count, period in runs:
        for _ in range(count):
            edges += [rise, rise + period / 2]
            rise += period
    return edges, rise


def clock_edges(start, stop, period):
    return cycles(start, (int(round((stop - start) / period)), period))[0]


def drives(time, code_from=3, code_to=3, tune_from=0.6, tune_to=0.6, disable=None, enable=None):
    columns = {"time": time}
    enable_edges = [] if disable is None else [disable, enable]
    columns["v(en_drive)"] = levels(time, enable_edges, start_high=True)
    for bit in (2, 1, 0):
        before, after = (code_from >> bit) & 1, (code_to >> bit) & 1
        columns[f"v(code{bit}_drive)"] = levels(time, [EVENT] if before != after else [],
                                                start_high=bool(before))
    columns["v(vtune_source)"] = tune_from + (tune_to - tune_from) * np.clip(
        (time - EVENT) / RAMP + 0.5, 0, 1)
    return columns


def write_record(path, time, columns):
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, instant in enumerate(time):
            handle.write(" ".join([f"{instant:.12e}"] + [f"{columns[name][index]:.6e}"
                                                         for name in columns]) + "\n")
    return path


def write_run(folder, time, out, drive_columns, reference_period, reference_stop=None):
    reference_time = np.arange(0, (reference_stop or time[-1]) + STEP / 2, STEP)
    reference = levels(reference_time, clock_edges(5e-9, reference_time[-1], reference_period))
    write_record(folder / "reference.txt", reference_time, {"v(out)": reference})
    columns = {name: value for name, value in drive_columns.items() if name != "time"}
    write_record(folder / "event.txt", time, {"v(out)": out, **columns})


def run_post(folder, after=300e-9):
    return transitions.main(["measure", "--folder", str(folder), "--supply", str(SUPPLY),
                             "--after", str(after)])


def figures(capsys):
    text = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def judge(edges, stop, reference_period, event=None, start_high=False):
    time = np.arange(0, stop, STEP)
    out = levels(time, edges, start_high)
    event = event or transitions.Event(EVENT, 3, 4, 0.6, 0.6)
    return transitions.judge(time, out, SUPPLY, event, 1 / reference_period)


# clean square with a step in period
def test_step_in_period_settles_at_the_step():
    before, step_at = cycles(5e-9, (15, 15e-9))
    after, stop = cycles(step_at, (30, 17e-9))
    result = judge(before + after, stop + 5e-9, 17e-9)
    assert result.runts_high == [] and result.runts_low == []
    assert result.missing == []
    assert result.settle == pytest.approx(step_at - EVENT, abs=0.05e-9)
    assert result.final_error == pytest.approx(0.0, abs=1e-4)


def test_step_to_a_period_off_the_reference_never_settles():
    edges, stop = cycles(5e-9, (50, 15e-9))
    result = judge(edges, stop + 5e-9, 15e-9 * 1.02)
    assert result.settle is None
    assert result.final_error == pytest.approx(1.02 - 1, abs=1e-4)


@pytest.mark.parametrize("closing, settled", [(6, False), (10, True)])
def test_settling_needs_eight_steady_cycles_before_the_end(closing, settled):
    before, step_at = cycles(5e-9, (15, 15e-9))
    after, stop = cycles(step_at, (closing, 17e-9))
    # the record stops a quarter period after the last whole cycle
    result = judge(before + after + [stop], stop + 4e-9, 17e-9)
    assert (result.settle is not None) is settled


def test_large_step_in_period_is_neither_runt_nor_gap():
    # a step as large as code 0 to 7 with normal duty
    edges, stop = cycles(5e-9, (18, 12e-9), (30, 21.6e-9))
    result = judge(edges, stop + 5e-9, 21.6e-9)
    assert result.runts_high == [] and result.runts_low == []
    assert result.missing == []


def test_settling_band_is_one_percent():
    # five cycles 1.5% slow, five 0.6% slow, then the reference period
    before, slow_start = cycles(5e-9, (14, 15e-9))
    slow, near_start = cycles(slow_start, (5, 15e-9 * 1.015))
    near, near_end = cycles(near_start, (5, 15e-9 * 1.006))
    after, stop = cycles(near_end, (30, 15e-9))
    result = judge(before + slow + near + after, stop + 5e-9, 15e-9)
    assert result.settle == pytest.approx(near_start - EVENT, abs=0.05e-9)


# runt pulses, both levels and both orders
def runt_cycle(start, kind, period=15e-9):
    """One and a half periods holding a 0.1 period runt pulse in the middle of a low or high time."""
    if kind == "high":
        shares = [0, 0.5, 0.95, 1.05]
    else:
        shares = [0, 0.45, 0.55, 1.0]
    return [start + share * period for share in shares], start + 1.5 * period


def with_runts(*kinds, period=15e-9):
    """Clean cycles, then each runt kind in turn followed by seven clean cycles."""
    edges, rise = cycles(5e-9, (17, period))
    for kind in kinds:
        runt, rise = runt_cycle(rise, kind, period)
        clean, rise = cycles(rise, (7, period))
        edges += runt + clean
    clean, rise = cycles(rise, (25, period))
    return edges + clean, rise


@pytest.mark.parametrize("kind", ["high", "low"])
def test_single_runt_pulse(kind):
    edges, stop = with_runts(kind)
    result = judge(edges, stop + 5e-9, 15e-9)
    runts = {"high": result.runts_high, "low": result.runts_low}
    other = "low" if kind == "high" else "high"
    assert len(runts[kind]) == 1 and runts[other] == []
    assert result.missing == []
    # the runt starts 0.95 (high) or 0.45 (low) of a period into the cycle at 260 ns
    expected = 260e-9 + (0.95 if kind == "high" else 0.45) * 15e-9
    assert runts[kind][0] == pytest.approx(expected, abs=0.05e-9)


@pytest.mark.parametrize("first, second", [("high", "low"), ("low", "high")])
def test_runts_in_either_order(first, second):
    edges, stop = with_runts(first, second)
    result = judge(edges, stop + 5e-9, 15e-9)
    assert len(result.runts_high) == 1 and len(result.runts_low) == 1
    assert result.missing == []
    times = {"high": result.runts_high[0], "low": result.runts_low[0]}
    assert times[first] < times[second] - 100e-9


@pytest.mark.parametrize("share, runt", [(0.35, False), (0.25, True)])
def test_runt_threshold_is_thirty_percent(share, runt):
    period = 15e-9
    before, rise = cycles(5e-9, (17, period))
    short = [rise, rise + share * period]
    after, stop = cycles(rise + period, (25, period))
    result = judge(before + short + after, stop + 5e-9, period)
    assert (len(result.runts_high) == 1) is runt
    assert result.runts_low == []


# missing cycles
@pytest.mark.parametrize("dropped", [1, 2])
def test_missing_cycles(dropped):
    period = 15e-9
    before, rise = cycles(5e-9, (17, period))
    after, stop = cycles(rise + dropped * period, (25, period))
    result = judge(before + after, stop + 5e-9, period)
    assert result.missing_cycles == dropped
    assert len(result.missing) == 1
    assert result.missing[0][0] == pytest.approx(rise - period, abs=0.05e-9)
    assert result.runts_high == [] and result.runts_low == []


def test_output_held_high_for_a_cycle_is_missing():
    period = 15e-9
    before, rise = cycles(5e-9, (17, period))
    held = [rise, rise + 1.5 * period]
    after, stop = cycles(rise + 2 * period, (25, period))
    result = judge(before + held + after, stop + 5e-9, period)
    assert result.missing_cycles == 1
    assert result.runts_high == [] and result.runts_low == []


@pytest.mark.parametrize("level", ["low", "high"])
def test_clock_stopping_after_the_event_is_missing_and_unsettled(level):
    period = 15e-9
    edges, rise = cycles(5e-9, (25, period))
    if level == "high":
        edges.append(rise)
    # the record runs ten and a half periods past the last rising edge
    last_rise = rise if level == "high" else rise - period
    result = judge(edges, last_rise + 10.5 * period, period)
    assert result.missing_cycles == 10
    assert result.missing[-1][0] == pytest.approx(last_rise, abs=0.05e-9)
    assert result.settle is None
    assert result.final_error == -1.0


# EN low pulse: held low, restart, judged from the start time
def test_enable_pulse_is_judged_from_the_start_time():
    disable, enable = 190e-9, 220e-9
    # OUT rises at 185 ns and falls 1 ns after the disable edge
    edges, _ = cycles(5e-9, (12, 15e-9))
    edges += [185e-9, disable + 1e-9]
    # a long first pulse, a gap, ten slow cycles, then the reference period
    edges += [enable + 1e-9, enable + 30e-9]
    slow_start = enable + 80e-9
    slow, slow_end = cycles(slow_start, (10, 16.5e-9))
    after, stop = cycles(slow_end, (60, 15.5e-9))
    edges += slow + after
    time = np.arange(0, stop + 5e-9, STEP)
    out = levels(time, edges)
    event = transitions.Event(disable, 3, 3, 0.6, 0.6, disable=disable, enable=enable)
    result = transitions.judge(time, out, SUPPLY, event, 1 / 15.5e-9)
    assert result.judged_from == pytest.approx(slow_start, abs=0.05e-9)
    assert result.runts_high == [] and result.runts_low == [] and result.missing == []
    assert result.settle == pytest.approx(slow_end - enable, abs=0.05e-9)

    held, while_low, early, started = transitions.disabled_output(time, out, SUPPLY, event)
    assert held == pytest.approx(1.04e-9, abs=0.03e-9)
    assert while_low == 0
    assert early == 1
    assert started == pytest.approx(slow_start - enable, abs=0.05e-9)


# the event from the drives
@pytest.mark.parametrize("code_from, code_to", [(3, 4), (4, 3), (0, 7), (7, 0), (1, 4)])
def test_code_step_is_read_bit_by_bit(code_from, code_to):
    time = np.arange(0, 400e-9, STEP)
    event = transitions.find_event(drives(time, code_from, code_to), SUPPLY)
    assert (event.code_from, event.code_to) == (code_from, code_to)
    assert event.time == pytest.approx(EVENT, abs=1e-12)
    assert event.disable is None


def test_enable_pulse_is_read_with_its_width():
    time = np.arange(0, 800e-9, STEP)
    event = transitions.find_event(drives(time, disable=EVENT, enable=EVENT + 300e-9), SUPPLY)
    assert event.low_time == pytest.approx(300e-9, abs=1e-12)
    assert event.disable == pytest.approx(EVENT, abs=1e-12)
    assert (event.code_from, event.code_to) == (3, 3)


def test_tuning_step_is_read_with_its_ends():
    time = np.arange(0, 400e-9, STEP)
    event = transitions.find_event(drives(time, tune_from=0.9, tune_to=0.3), SUPPLY)
    assert (event.tune_from, event.tune_to) == (pytest.approx(0.9), pytest.approx(0.3))
    assert event.time == pytest.approx(EVENT, abs=1e-12)


def test_record_without_event_fails():
    time = np.arange(0, 400e-9, STEP)
    with pytest.raises(WaveformError):
        transitions.find_event(drives(time), SUPPLY)


# the post on files
def step_run(folder, after=700e-9):
    stop = EVENT + after
    time = np.arange(0, stop + STEP / 2, STEP)
    before, step_at = cycles(5e-9, (15, 15e-9))
    steps = int((stop - step_at) / 17e-9)
    after_step, _ = cycles(step_at, (steps, 17e-9))
    write_run(folder, time, levels(time, before + after_step), drives(time, 3, 4), 17e-9)


def test_post_prints_the_event_and_its_figures(tmp_path, capsys):
    step_run(tmp_path)
    assert run_post(tmp_path) == 0
    printed = figures(capsys)
    assert printed["code_from"] == 3 and printed["code_to"] == 4
    assert printed["runts_high"] == 0 and printed["runts_low"] == 0
    assert printed["missing_cycles"] == 0
    assert printed["settle_ns"] == pytest.approx(30.0, abs=0.1)
    assert printed["reference_f_mhz"] == pytest.approx(1e3 / 17, rel=1e-3)


def test_post_fails_on_a_record_shorter_than_asked(tmp_path):
    step_run(tmp_path, after=400e-9)
    assert run_post(tmp_path, after=600e-9) != 0


def test_post_fails_on_a_reference_shorter_than_the_record(tmp_path):
    step_run(tmp_path)
    time = np.arange(0, 250e-9, STEP)
    write_record(tmp_path / "reference.txt", time, {"v(out)": levels(time, clock_edges(5e-9, 240e-9, 17e-9))})
    assert run_post(tmp_path) != 0


@pytest.mark.parametrize("damage", ["missing_reference", "missing_event", "empty", "garbled",
                                    "cut_off", "no_drives"])
def test_post_fails_on_bad_files(tmp_path, damage):
    step_run(tmp_path)
    event = tmp_path / "event.txt"
    if damage == "missing_reference":
        (tmp_path / "reference.txt").unlink()
    elif damage == "missing_event":
        event.unlink()
    elif damage == "empty":
        event.write_text("")
    elif damage == "garbled":
        lines = event.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 2)
        event.write_text("\n".join(lines) + "\n")
    elif damage == "cut_off":
        event.write_text(event.read_text()[:-7])
    else:
        lines = event.read_text().splitlines()
        event.write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    assert run_post(tmp_path) != 0


def test_post_exits_non_zero_as_a_command(tmp_path):
    status = subprocess.run([sys.executable, "-m", "quietring.transitions", "measure", "--folder",
                             str(tmp_path), "--supply", "1.2", "--after", "600e-9"],
                            cwd=ROOT, capture_output=True).returncode
    assert status != 0


# tables from the runs of signoff sim
def sim_run(out, bench, run, name, lines):
    folder = out / "spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("\n".join(lines) + "\n")


def test_setting_is_read_from_tune_runs(tmp_path):
    out = tmp_path / "setting"
    sim_run(out, "tune", "ss_cold", "command.log", ["f_code0_low_tune_mhz = 80.1", "code = 3",
                                                    "vtune_v = 0.6200", "margin_mhz = 5.1"])
    sim_run(out, "tune", "ff_hot", "command.log", ["note: a note", "code = 5", "vtune_v = 0.4870"])
    sim_run(out, "tune", "tt", "command.log", ["error: ngspice exited 1"])
    log = tmp_path / "setting.log.part"
    log.write_text("tune ss_cold: code=3, vtune_v=0.62\n")
    assert transitions.read_setting(log, "ss_cold") == (3, 0.62)
    assert transitions.read_setting(out, "ff_hot") == (5, 0.487)
    with pytest.raises(WaveformError):
        transitions.read_setting(log, "tt")
    assert transitions.main(["setting", str(log), "tt"]) != 0


def test_tables_need_every_bench_at_every_corner(tmp_path):
    out = tmp_path / "benches"
    sim_run(out, "clock", "sf", "run.log", ["Doing analysis at TEMP = 27.000000", "off_switch_max_v = 1.01"])
    sim_run(out, "clock", "sf", "post.log", ["swing_pct = 100.9", "f_mhz = 61.5"])
    sim_run(out, "clock", "fs", "post.log", ["error: no record"])
    (tmp_path / "benches.log").write_text("clock sf: f_mhz=61.5\nrow function, met: 100.9\n")
    text = transitions.write_tables([tmp_path / "benches.log"], ["clock"], ["sf"])
    assert "off_switch_max_v" in text and "61.5" in text and "row function, met" in text
    assert "TEMP" not in text
    with pytest.raises(WaveformError):
        transitions.write_tables([out], ["clock"], ["sf", "fs"])


def test_events_table_needs_every_event(tmp_path):
    out = tmp_path / "ss_cold"
    common = ["tune_from_v = 0.62", "tune_to_v = 0.62", "runts_low = 0"]
    sim_run(out, "transitions", "ss_cold_code_3.0_event_1.0_vtune_0.62", "post.log",
            common + ["code_from = 3", "code_to = 4", "runts_high = 0", "missing_cycles = 0",
                      "settle_ns = 14.8"])
    sim_run(out, "transitions", "ss_cold_code_3.0_event_2.0_vtune_0.62", "post.log",
            common + ["code_from = 4", "code_to = 3", "runts_high = 1", "missing_cycles = 2",
                      "unsettled_error_pct = 1.5"])
    text = transitions.write_events([out], ["ss_cold"], count=2)
    assert "code 3 to 4" in text and "code 4 to 3" in text
    assert "not settled (1.5% at the end)" in text
    with pytest.raises(WaveformError):
        transitions.write_events([out], ["ss_cold"], count=3)
    with pytest.raises(WaveformError):
        transitions.write_events([out], ["ff_hot"], count=2)


def test_census_gives_mean_sigma_and_worst(tmp_path):
    values = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist", "startup,ss_cold,0.1,us,configured"]
    # two enables a sample; the worse one counts
    for number, value in enumerate([0.10, 0.12, 0.14, 0.16], start=1):
        lines.append(f"startup_mismatch,ss_cold sample {number},{value},us,configured")
        lines.append(f"startup_mismatch,ss_cold sample {number},{value - 0.05},us,configured")
    for number, value in enumerate([49.0, 52.5, 50.5, 48.0], start=1):
        lines.append(f"duty_mismatch,ss_cold sample {number},{value},%,configured")
    values.write_text("\n".join(lines) + "\n")
    rows = {"startup_mismatch": "max", "duty_mismatch": "centre"}
    text = transitions.census_table([values], rows, ["ss_cold"], 4)
    startup, duty = text.split("* - startup_mismatch")[1], text.split("* - duty_mismatch")[1]
    assert "- 0.13\n" in startup and "- 0.0258\n" in startup and "- 0.16\n" in startup
    assert "- 50\n" in duty and "- 52.5\n" in duty
    with pytest.raises(WaveformError):
        transitions.census_table([values], rows, ["ss_cold"], 20)


def test_census_reads_the_corner_before_its_parameters(tmp_path):
    values = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    for number, value in enumerate([0.22, 0.24], start=1):
        lines.append(f"startup_mismatch,ss_cold code=2.0 vtune=0.7471 sample {number},{value},us,schematic")
    values.write_text("\n".join(lines) + "\n")
    text = transitions.census_table([values], {"startup_mismatch": "max"}, ["ss_cold"], 2)
    assert "- 0.23\n" in text and "- 0.24\n" in text
