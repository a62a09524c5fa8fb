"""Tuning curves and the start-up waveform of the whole oscillator, recorded outside CI."""

import argparse
import csv
import os
import shlex
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from quietring import fixture, post, trim
from quietring.assemble import AssemblyError, read_views
from quietring.measure import WaveformError, clock, read_wrdata, settling, start_time

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
JOBS = 2
STEP = 100e-12
TUNING_STOP = 250e-9
REFERENCE_STOP = 250e-9
STARTUP_STOP = 2.6e-6
EDGE = 100e-9
# the enable edge is taken halfway through the driver's 100 ps ramp, as the startup testbench does
ENABLE = EDGE + 50e-12
ERROR_AFTER = 2e-6
CODES = range(8)
VOLTAGES = [round(0.3 + 0.05 * index, 4) for index in range(13)]


DRAWN = {"jqr_isrc": "merged", "jqr_core": "extracted", "jqr_restorer": "extracted"}
DRAWN_LABEL = "drawn leaves: core and restorer extracted, source extracted with fingers merged"


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str

    @classmethod
    def parse(cls, text):
        parts = text.split()
        if len(parts) != 5:
            raise RecordError(f"corner '{text}' is not NAME PROCESS VDD TEMP PASSIVES")
        try:
            return cls(parts[0], parts[1], float(parts[2]), float(parts[3]), parts[4])
        except ValueError:
            raise RecordError(f"corner '{text}': VDD and TEMP must be numbers") from None

    def describe(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, {self.passives} passives"

    def library(self):
        return "\n".join([
            f".lib {MODELS}/cornerMOSlv.lib mos_{self.process}",
            f".lib {MODELS}/cornerMOShv.lib mos_{self.process}",
            f".lib {MODELS}/cornerRES.lib res_{self.passives}",
            f".lib {MODELS}/cornerCAP.lib cap_{self.passives}",
            f".param vdd={self.vdd}",
            f".temp {self.temp:g}",
            ".option seed=1",
        ]) + "\n"


def view_label(netlist):
    try:
        views = read_views(netlist)
    except AssemblyError as error:
        raise RecordError(str(error)) from None
    if set(views.values()) == {"schematic"}:
        return "schematic", views
    if views == DRAWN:
        return DRAWN_LABEL, views
    if views.get("jqr_core") == "extracted" and all(
            view == "schematic" for block, view in views.items() if block != "jqr_core"):
        return "extracted core", views
    return ", ".join(f"{block} {view}" for block, view in views.items()), views


def simulate(folder, deck):
    """ngspice's exit status and wall time for a deck run in its own, emptied folder."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(fixture.spiceinit())
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    return status, time.monotonic() - started


def bench_deck(title, corner_file, netlist, code, vtune, control, enable=None, params=""):
    return fixture.deck(title, [Path(corner_file).resolve(), Path(netlist).resolve()], control.splitlines(),
                        code, vtune, enable=enable, params=params)


def command_line(argv):
    return shlex.join(["python3", "-m", "quietring.records", *argv])


# tuning curves

@dataclass
class Point:
    corner: str
    code: int
    vtune: float
    frequency: float | None
    note: str
    seconds: float


def tuning_run(folder, corner, corner_file, netlist, code, vtune):
    name = f"code{code}_vtune{round(vtune * 1000)}mv"
    control = f"save v(out)\ntran {STEP} {TUNING_STOP}\nwrdata out.txt v(out)"
    deck = bench_deck(f"tuning {corner.name} {name}", corner_file, netlist, code, vtune, control)
    run_folder = folder / name
    status, seconds = simulate(run_folder, deck)
    if status != 0:
        return Point(corner.name, code, vtune, None, f"ngspice exited {status}", seconds)
    try:
        columns = read_wrdata(run_folder / "out.txt", TUNING_STOP)
    except WaveformError as error:
        return Point(corner.name, code, vtune, None, str(error), seconds)
    result = clock(columns["time"], columns["v(out)"], corner.vdd)
    if result.frequency is None:
        return Point(corner.name, code, vtune, None, "no steady clock on OUT", seconds)
    return Point(corner.name, code, vtune, result.frequency, "", seconds)


def plot_tuning(path, corners, points, label, made_by):
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners) + 1.2, 3.4), sharey=True, dpi=100,
                                squeeze=False)
    axes = axes[0]
    colours = plt.get_cmap("tab10")
    failed = {}
    for axis, corner in zip(axes, corners):
        for code in CODES:
            curve = [point for point in points if point.corner == corner.name and point.code == code]
            good = [(point.vtune, point.frequency / 1e6) for point in curve if point.frequency is not None]
            failed.setdefault(corner.name, []).extend(point.vtune for point in curve if point.frequency is None)
            if good:
                volts, megahertz = zip(*good)
                axis.plot(volts, megahertz, marker=".", markersize=3, linewidth=1, color=colours(code),
                          label=f"code {code}")
        axis.axhline(trim.TARGET_HZ / 1e6, color="red", linestyle="--", linewidth=0.8, label="64 MHz")
        axis.set_title(f"{corner.name} ({corner.describe()})", fontsize=8)
        axis.set_xlabel("VTUNE (V)")
        axis.grid(alpha=0.3)

    # runs with no frequency sit on the lower edge
    bottom = axes[0].get_ylim()[0]
    for axis, corner in zip(axes, corners):
        if failed[corner.name]:
            axis.plot(failed[corner.name], [bottom] * len(failed[corner.name]), "kx", clip_on=False,
                      label="no frequency")
    axes[0].set_ylabel("frequency (MHz)")
    handles = {}
    for axis in axes:
        handles.update(zip(*reversed(axis.get_legend_handles_labels())))
    figure.legend(handles.values(), handles.keys(), fontsize=7, loc="center right")
    figure.suptitle(f"Frequency against VTUNE, from {made_by}\n{label}", fontsize=9)
    figure.tight_layout(rect=(0, 0, 1 - 1.0 / figure.get_figwidth(), 1))
    figure.savefig(path)
    plt.close(figure)


def tuning(arguments, argv):
    corners = [Corner.parse(text) for text in arguments.corner]
    label, views = view_label(arguments.netlist)
    work = Path(arguments.work)
    if work.exists():
        shutil.rmtree(work)
    jobs = int(os.environ.get("JQR_JOBS", JOBS))
    codes = [int(code) for code in arguments.codes.split(",")] if arguments.codes else list(CODES)

    tasks = []
    for corner in corners:
        folder = work / corner.name
        folder.mkdir(parents=True)
        corner_file = folder / "corner.lib"
        corner_file.write_text(corner.library())
        tasks += [(folder, corner, corner_file, arguments.netlist, code, vtune)
                  for code in codes for vtune in VOLTAGES]
    print(f"{len(tasks)} transients, {jobs} at a time, {label}")

    started = time.monotonic()
    points = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for point in pool.map(lambda task: tuning_run(*task), tasks):
            points.append(point)
            shown = f"{point.frequency / 1e6:.3f} MHz" if point.frequency else f"failed: {point.note}"
            print(f"{point.corner} code {point.code} {point.vtune:.2f} V: {shown} ({point.seconds:.0f} s)",
                  flush=True)
    elapsed = time.monotonic() - started

    with open(arguments.csv, "w", newline="") as handle:
        handle.write(f"# view: {label} ({' '.join(f'{b}={v}' for b, v in views.items())})\n")
        handle.write(f"# command: {arguments.made_by}: {command_line(argv)}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "code", "vtune_v", "f_mhz", "note"])
        for point in points:
            frequency = f"{point.frequency / 1e6:.4f}" if point.frequency else ""
            writer.writerow([point.corner, point.code, f"{point.vtune:.2f}", frequency, point.note])
    plot_tuning(arguments.png, corners, points, label, arguments.made_by)

    for corner in corners:
        for code in codes:
            ends = [point for point in points if point.corner == corner.name and point.code == code]
            low, high = ends[0], ends[-1]
            text = [f"{p.frequency / 1e6:.2f}" if p.frequency else "none" for p in (low, high)]
            print(f"{corner.name} code {code}: {text[0]} MHz at {low.vtune:.2f} V, {text[1]} MHz at {high.vtune:.2f} V")
    failures = [point for point in points if point.frequency is None]
    print(f"wrote {arguments.csv} and {arguments.png}; {len(points)} transients in {elapsed / 60:.1f} min")
    if failures:
        print(f"error: {len(failures)} of {len(points)} runs gave no frequency; see the note column of "
              f"{arguments.csv}", file=sys.stderr)
        return 1
    return 0


# start-up waveform

STARTUP_SIGNALS = ("v(out)", "v(xbench.xdut.vring)", "v(xbench.xdut.tap)")


def envelope(time, value, bins=130):
    """Least and greatest value in equal time bins, so that a long record plots as a band."""
    edges = np.linspace(time[0], time[-1], bins + 1)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, bins - 1)
    low = np.full(bins, np.inf)
    high = np.full(bins, -np.inf)
    np.minimum.at(low, index, value)
    np.maximum.at(high, index, value)
    filled = np.isfinite(low)
    return ((edges[:-1] + edges[1:]) / 2)[filled], low[filled], high[filled]


def plot_startup(path, columns, corner, code, vtune, started, label, made_by):
    time_us = columns["time"] * 1e6
    traces = [("OUT", columns["v(out)"]), ("VRING", columns["v(xbench.xdut.vring)"]),
              ("TAP", columns["v(xbench.xdut.tap)"])]
    figure, axes = plt.subplots(len(traces), 2, figsize=(9, 5.4), dpi=100, sharex="col",
                                gridspec_kw={"width_ratios": [2, 1]})
    zoom = ENABLE * 1e6 + max(0.4, 2 * started * 1e6 if started else 0.4)
    for row, (name, value) in enumerate(traces):
        for column, end in enumerate((time_us[-1], zoom)):
            axis = axes[row, column]
            if column == 0:
                centres, low, high = envelope(time_us, value)
                axis.fill_between(centres, low, high, linewidth=0.6, color="tab:blue", alpha=0.8)
            else:
                inside = time_us <= end
                axis.plot(time_us[inside], value[inside], linewidth=0.8)
            axis.axvline(ENABLE * 1e6, color="grey", linestyle=":", linewidth=0.8)
            if started is not None:
                axis.axvline((ENABLE + started) * 1e6, color="red", linestyle="--", linewidth=0.8)
            axis.set_xlim(0, end)
            axis.grid(alpha=0.3)
            if column == 0:
                axis.set_ylabel(f"{name} (V)")
    axes[-1, 0].set_xlabel("time (us)")
    axes[-1, 1].set_xlabel("time (us), first part")
    start_text = f"start {started * 1e6:.3f} us after EN (red)" if started is not None else "no start found"
    figure.suptitle(f"Start-up at {corner.name}, code {code}, VTUNE {vtune:.3f} V, from {made_by}\n{label}\n"
                    f"EN rises at {EDGE * 1e9:.0f} ns (grey), {start_text}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def startup_rst(path, corner, code, vtune, label, views, figures, made_by, argv, image):
    title = f"Start-up at {corner.name}"
    blocks = ", ".join(f"{block} {view}" for block, view in views.items())
    opening = textwrap.fill(
        f"The whole oscillator starts at {corner.name} ({corner.describe()}) with code {code} and VTUNE "
        f"{vtune:.3f} V, the 64 MHz setting that the trim search found at this corner. EN is held low from the operating point, so VRING and every ring node start "
        f"at 0 V, and rises at {EDGE * 1e9:.0f} ns through the fixture's driver, as at the first enable edge "
        f"of the startup testbench. The start time and the error come from ``quietring.measure`` on OUT, "
        f"the error against a separate run at the same setting that starts enabled from the operating "
        f"point.", width=100)
    rows = "\n".join(f"   * - {name}\n     - {value}" for name, value in [("view", f"{label} ({blocks})"), *figures])
    closing = textwrap.fill(
        "The left column shows the whole record as the band between the least and greatest value, the "
        "right column the first part. The grey line is the enable edge and the red line the start, the "
        "first of eight full-swing cycles at the steady period. The waveforms stay in the build folder. "
        f"The record was made by ``{made_by}``, which runs:", width=100)
    text = f"""{title}
{'=' * len(title)}

{opening}

.. list-table::
   :header-rows: 1

   * - figure
     - value
{rows}

{f".. image:: {image}" if image else "No waveform was recorded."}

{closing}

.. code-block:: sh

   {command_line(argv)}
"""
    Path(path).write_text(text)


def startup(arguments, argv):
    corner = Corner.parse(arguments.corner[0]) if len(arguments.corner) == 1 else None
    if corner is None:
        raise RecordError("the start-up waveform takes exactly one --corner")
    label, views = view_label(arguments.netlist)
    work = Path(arguments.work) / corner.name
    saved = " ".join(STARTUP_SIGNALS)
    control = "\n".join([
        "save v(out) v(xbench.xdut.vring) v(xbench.xdut.tap)",
        f"tran {STEP} {REFERENCE_STOP}",
        "wrdata reference.txt v(out)",
        "alterparam en_first=0",
        "reset",
        f"tran {STEP} {STARTUP_STOP}",
        f"wrdata settled.txt {saved}",
    ])
    enable = f"pwl(0 {{en_first*vdd}} {EDGE * 1e9:g}n {{en_first*vdd}} {EDGE * 1e9 + 0.1:g}n {{vdd}})"
    work.mkdir(parents=True, exist_ok=True)
    corner_file = work / "corner.lib"
    corner_file.write_text(corner.library())
    deck = bench_deck(f"startup waveform {corner.name} code {arguments.code} vtune {arguments.vtune}",
                      corner_file, arguments.netlist, arguments.code, arguments.vtune, control, enable,
                      params="\n* EN is en_first until the edge, then high\n.param en_first=1\n")
    folder = work / "run"
    status, seconds = simulate(folder, deck)
    print(f"ngspice exited {status} after {seconds:.0f} s")

    figures, problems, columns, started = [], [], None, None
    if status != 0:
        problems.append(f"ngspice exited {status}, see {folder / 'run.log'}")
    else:
        try:
            reference = post.reference_frequency(folder, corner.vdd, REFERENCE_STOP)
            columns = read_wrdata(folder / "settled.txt", STARTUP_STOP)
            missing = [name for name in STARTUP_SIGNALS if name not in columns]
            if missing:
                raise WaveformError(f"settled.txt holds no {', '.join(missing)}")
        except WaveformError as error:
            problems.append(str(error))
    if columns is not None:
        out = columns["v(out)"]
        started = start_time(columns["time"], out, corner.vdd, ENABLE)
        error, settled = settling(columns["time"], out, corner.vdd, ENABLE, reference, after=ERROR_AFTER)
        figures.append(("start time after the enable edge (us)",
                        f"{started * 1e6:.3f}" if started is not None else "no start found"))
        figures.append(("frequency error 2 us after the enable edge, against the enabled run (%)",
                        f"{100 * error:.3f}" if error is not None else "not reached"))
        figures.append(("time to settle within 1% (us)", f"{settled * 1e6:.3f}" if settled is not None else
                        "not settled"))
        figures.append(("frequency of the enabled run (MHz)", f"{reference / 1e6:.3f}"))
        if started is None:
            problems.append("no run of eight full-swing cycles after the enable edge")
        if error is None:
            problems.append("the record does not reach 2 us after the enable edge")
        plot_startup(arguments.png, columns, corner, arguments.code, arguments.vtune, started, label,
                     arguments.made_by)
    else:
        Path(arguments.png).unlink(missing_ok=True)
    figures += [("failure", problem) for problem in problems]

    image = None
    if columns is not None:
        image = os.path.relpath(Path(arguments.png).resolve(), Path(arguments.rst).resolve().parent)
    startup_rst(arguments.rst, corner, arguments.code, arguments.vtune, label, views, figures,
                arguments.made_by, argv, image)
    for name, value in figures:
        print(f"{name}: {value}")
    print(f"wrote {arguments.rst}" + (f" and {arguments.png}" if columns is not None else ""))
    if problems:
        for problem in problems:
            print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["tuning", "startup"])
    parser.add_argument("--netlist", required=True, help="top netlist written by quietring.assemble")
    parser.add_argument("--corner", action="append", required=True, metavar="'NAME PROCESS VDD TEMP PASSIVES'")
    parser.add_argument("--work", required=True, help="folder of the runs")
    parser.add_argument("--png", required=True)
    parser.add_argument("--csv", help="tuning: the table of points")
    parser.add_argument("--rst", help="startup: the page of figures")
    parser.add_argument("--codes", help="tuning: a comma-separated subset of the codes")
    parser.add_argument("--code", type=int, help="startup: the coarse code")
    parser.add_argument("--vtune", type=float, help="startup: the tuning voltage")
    parser.add_argument("--made-by", default="python3 -m quietring.records", help="the command named in the record")
    arguments = parser.parse_args(argv)

    try:
        if not Path(arguments.netlist).is_file():
            raise RecordError(f"{arguments.netlist}: no such file; write it with python3 -m quietring.assemble")
        if arguments.record == "tuning":
            if not arguments.csv:
                raise RecordError("tuning needs --csv")
            return tuning(arguments, argv)
        if not arguments.rst or arguments.code is None or arguments.vtune is None:
            raise RecordError("startup needs --rst, --code and --vtune")
        return startup(arguments, argv)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
