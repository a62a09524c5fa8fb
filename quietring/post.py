"""Figures of the clock, vco_duty, startup and restorer testbenches from their wrdata records."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from quietring.measure import WaveformError, clock, read_wrdata, settling, start_time


def window_mean(time, value, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise WaveformError("averaging window holds fewer than two samples")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def clock_figures(folder, supply, stop, record="clock.txt", vring="v(xbench.xdut.vring)"):
    columns = read_wrdata(folder / record, stop)
    wanted = ["v(out)", "i(vdd)"] + ([vring] if vring else [])
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise WaveformError(f"{record} has no {', '.join(missing)} column")
    time, out = columns["time"], columns["v(out)"]
    result = clock(time, out, supply)
    figures = {"swing_pct": 100 * result.swing / supply}
    if result.frequency is None:
        print("note: the output holds no steady clock", file=sys.stderr)
        start, end = time[-1] - 100e-9, time[-1]
    else:
        figures["f_mhz"] = result.frequency / 1e6
        figures["out_duty_pct"] = 100 * result.duty
        end = time[-1]
        start = end - result.cycles / result.frequency
    figures["power_mw"] = 1e3 * supply * -window_mean(time, columns["i(vdd)"], start, end)
    if vring:
        figures["vring_v"] = window_mean(time, columns[vring], start, end)
    return figures


def restorer_figures(folder, supply, stop):
    columns = read_wrdata(folder / "restorer_duty.txt", stop)
    if "v(out)" not in columns:
        raise WaveformError("the restorer record has no v(out) column")
    result = clock(columns["time"], columns["v(out)"], supply)
    figures = {"swing_pct": 100 * result.swing / supply}
    if result.frequency is None:
        print("note: the output holds no steady clock", file=sys.stderr)
    else:
        figures["f_mhz"] = result.frequency / 1e6
        figures["out_duty_pct"] = 100 * result.duty
    return figures


def reference_frequency(folder, supply, stop):
    columns = read_wrdata(folder / "reference.txt", stop)
    result = clock(columns["time"], columns["v(out)"], supply)
    if result.frequency is None:
        raise WaveformError("the enabled reference run holds no steady clock")
    return result.frequency


def startup_figures(folder, supply, stop, enable, label, reference):
    columns = read_wrdata(folder / f"{label}.txt", stop)
    time, out = columns["time"], columns["v(out)"]
    figures = []
    started = start_time(time, out, supply, enable)
    if started is None:
        print(f"note: {label}: no run of eight full-swing cycles after enable", file=sys.stderr)
    else:
        figures.append(("t_start_us", started * 1e6))
        figures.append((f"{label}_start_us", started * 1e6))
    error, settled = settling(time, out, supply, enable, reference)
    if error is None:
        print(f"note: {label}: the record does not reach 2 us after enable", file=sys.stderr)
    else:
        figures.append(("error_2us_pct", abs(100 * error)))
        figures.append((f"{label}_error_2us_pct", 100 * error))
    if settled is not None:
        figures.append((f"{label}_settle_1pct_us", settled * 1e6))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a testbench run.")
    parser.add_argument("bench", choices=["clock", "vco", "startup", "restorer"])
    parser.add_argument("--stop", type=float, help="transient stop time of the clock or restorer deck")
    parser.add_argument("--record", action="append", default=[],
                        help="startup record as NAME:ENABLE:STOP, times in seconds")
    parser.add_argument("--reference", type=float,
                        help="stop time of the enabled startup reference record")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--supply", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    if arguments.supply is None:
        print("error: no supply given and SIGNOFF_VDD is not set", file=sys.stderr)
        return 2

    folder = Path(arguments.folder)
    supply = float(arguments.supply)
    try:
        if arguments.bench == "clock":
            if arguments.stop is None:
                raise WaveformError("the clock record needs its stop time")
            figures = list(clock_figures(folder, supply, arguments.stop).items())
        elif arguments.bench == "vco":
            # the drawn top as one extracted block: its record holds top-level nets only
            if arguments.stop is None:
                raise WaveformError("the vco_duty record needs its stop time")
            figures = list(clock_figures(folder, supply, arguments.stop, "vco_duty.txt", None).items())
        elif arguments.bench == "restorer":
            if arguments.stop is None:
                raise WaveformError("the restorer record needs its stop time")
            figures = list(restorer_figures(folder, supply, arguments.stop).items())
        else:
            if not arguments.record:
                raise WaveformError("no startup record named")
            if arguments.reference is None:
                raise WaveformError("the startup records need the stop time of their reference")
            reference = reference_frequency(folder, supply, arguments.reference)
            figures = [("reference_f_mhz", reference / 1e6)]
            for record in arguments.record:
                try:
                    label, enable, stop = record.split(":")
                    enable, stop = float(enable), float(stop)
                except ValueError as error:
                    raise WaveformError(f"startup record {record} is not NAME:ENABLE:STOP") from error
                figures += startup_figures(folder, supply, stop, enable, label, reference)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
