"""Clock measurements on ngspice wrdata records."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np


class WaveformError(Exception):
    pass


@dataclass
class Clock:
    frequency: float | None
    duty: float | None
    swing: float
    cycles: int


def read_wrdata(path, stop=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty record")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line is cut off")

    names = lines[0]
    try:
        float(names[0])
        raise WaveformError(f"{path}: no vector names on the first line")
    except ValueError:
        pass
    if names[0] != "time":
        raise WaveformError(f"{path}: first column is {names[0]}, not time")

    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(row)} columns, not {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number ({error})") from error
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"{path}: record ends at {time[-1]:.4g} s, before {stop:.4g} s")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, hysteresis):
    """Rising and falling crossings of level, each armed by a swing past level -+ hysteresis."""
    rising, falling = [], []
    state = None
    last_below = last_above = None
    for index in range(1, len(value)):
        previous, current = value[index - 1], value[index]
        if (previous - level) * (current - level) <= 0 and previous != current:
            fraction = (level - previous) / (current - previous)
            instant = time[index - 1] + fraction * (time[index] - time[index - 1])
            if current > previous:
                last_below = instant
            else:
                last_above = instant
        if current > level + hysteresis and state != "high":
            if state == "low" and last_below is not None:
                rising.append(last_below)
            state = "high"
        elif current < level - hysteresis and state != "low":
            if state == "high" and last_above is not None:
                falling.append(last_above)
            state = "low"
    return np.array(rising), np.array(falling)


def clock(time, value, supply, level=None, cycles=8):
    """Frequency, duty and swing over the last cycles of a record.

    A record that ends without the given number of whole cycles, or whose
    last edge lies more than two periods before its end, is a stopped clock:
    swing 0 and no frequency.
    """
    level = supply / 2 if level is None else level
    rising, falling = crossings(time, value, level, 0.05 * supply)
    stopped = Clock(None, None, 0.0, 0)
    if len(rising) < cycles + 1:
        return stopped
    edges = rising[-(cycles + 1):]
    period = (edges[-1] - edges[0]) / cycles
    last_edge = max(rising[-1], falling[-1] if len(falling) else rising[-1])
    if time[-1] - last_edge > 2 * period:
        return stopped

    swings, duties = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        window = (time >= start) & (time <= end)
        swings.append(value[window].max() - value[window].min())
        fall = falling[(falling > start) & (falling < end)]
        if len(fall) != 1:
            return stopped
        duties.append((fall[0] - start) / (end - start))
    return Clock(1 / period, float(np.mean(duties)), float(min(swings)), cycles)


def cycle_table(time, value, supply, level=None):
    """Start, period and peak-to-peak of every whole cycle."""
    level = supply / 2 if level is None else level
    rising, _ = crossings(time, value, level, 0.05 * supply)
    table = []
    for start, end in zip(rising[:-1], rising[1:]):
        window = (time >= start) & (time <= end)
        table.append((start, end - start, value[window].max() - value[window].min()))
    return table


def start_time(time, value, supply, enable, full=0.9, cycles=8, period_tolerance=0.2):
    """Time from the enable edge to the first of a run of full-swing cycles, or None.

    A full-swing cycle reaches the given share of the supply and has a period
    within the tolerance of the final one, so the restorer's first pulse
    after enable, which swings fully but is no clock cycle, does not count.
    """
    final = clock(time, value, supply).frequency
    if final is None:
        return None
    table = cycle_table(time, value, supply)
    run = 0
    for index, (start, period, swing) in enumerate(table):
        if start < enable:
            run = 0
            continue
        steady = abs(period * final - 1) <= period_tolerance
        run = run + 1 if swing >= full * supply and steady else 0
        if run == cycles:
            return table[index - cycles + 1][0] - enable
    return None


def settling(time, value, supply, enable, reference, after=2e-6, tolerance=0.01, average=4):
    """Frequency error at a time after enable and the time to settle within tolerance.

    Errors are taken against the reference frequency, which must come from a
    separate run in the steady state: a record's own last cycles still carry
    any slow tail. Periods are averaged over a few cycles so that the time
    step does not show as error. Returns (error at enable + after, settling
    time), None where unknown.
    """
    if not reference or reference <= 0:
        raise ValueError("settling needs a positive reference frequency")
    table = [row for row in cycle_table(time, value, supply) if row[0] >= enable]
    if len(table) < average:
        return None, None
    starts = np.array([row[0] for row in table])
    periods = np.array([row[1] for row in table])
    smooth = np.convolve(periods, np.ones(average) / average, mode="valid")
    centres = starts[: len(smooth)]
    errors = 1 / smooth / reference - 1

    error_at = None
    if centres[0] <= enable + after <= centres[-1]:
        error_at = float(np.interp(enable + after, centres, errors))
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if len(outside) == 0:
        settled = centres[0] - enable
    elif outside[-1] + 1 < len(centres):
        settled = centres[outside[-1] + 1] - enable
    else:
        settled = None
    return error_at, settled


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequency, duty and swing of a clock record.")
    parser.add_argument("record")
    parser.add_argument("signal")
    parser.add_argument("--supply", type=float, required=True)
    parser.add_argument("--stop", type=float, help="time the record must reach")
    parser.add_argument("--prefix", default="")
    arguments = parser.parse_args(argv)

    try:
        columns = read_wrdata(arguments.record, arguments.stop)
        if arguments.signal not in columns:
            raise WaveformError(f"{arguments.record}: no column {arguments.signal}")
        result = clock(columns["time"], columns[arguments.signal], arguments.supply)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    prefix = arguments.prefix
    print(f"{prefix}swing_pct = {100 * result.swing / arguments.supply:.3f}")
    if result.frequency is not None:
        print(f"{prefix}f_mhz = {result.frequency / 1e6:.5f}")
        print(f"{prefix}duty_pct = {100 * result.duty:.3f}")
    else:
        print(f"note: {arguments.signal} holds no steady clock", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
