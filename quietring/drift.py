"""Frequency against temperature at the 64 MHz setting found at 27 C, and df/dI of the reference."""

import argparse
import re
import shlex
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from quietring.measure import WaveformError  # noqa: E402
from quietring.transitions import read_runs, read_setting, run_folder  # noqa: E402

TRIM_TEMP = 27.0
REFERENCE_UA = 10.0
MIRROR = 20
BENCH = "drift"
SCALE = re.compile(r"iref[=_]([0-9.]+)")
DRAWN = {"jqr_isrc": "extracted by the project", "jqr_core": "extracted by Magic",
         "jqr_restorer": "extracted by Magic"}
DRAWN_LABEL = "drawn leaves: core and restorer extracted, source extracted with fingers merged"


class DriftError(Exception):
    pass


def read_corners(path):
    """Process and temperature of each corner, by name."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DriftError(f"{path}: unreadable corners ({error})") from None
    corners = {}
    for entry in entries:
        try:
            corners[entry["name"]] = (entry["process"], float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise DriftError(f"{path}: a corner without name, process and temp: {entry}") from None
    if not corners:
        raise DriftError(f"{path}: no [[corner]] entries")
    return corners


def corner_of(run, corners):
    """The longest corner name that a run folder's name starts with."""
    names = [name for name in corners if run == name or run.startswith(name + "_")]
    return max(names, key=len) if names else None


def number(figures, name, where):
    try:
        return float(figures[name][-1])
    except (KeyError, IndexError, ValueError):
        raise DriftError(f"{where}: no figure {name}") from None


def read_view(paths):
    """The view of every leaf, from the cells.spice that signoff sim wrote into each run's folder."""
    views = {}
    for path in paths:
        folder, _ = run_folder(path)
        listings = sorted(folder.glob("spec/*/*/cells.spice"))
        if not listings:
            raise DriftError(f"{folder}: no cells.spice in any run, so the view is not known")
        for listing in listings:
            for line in listing.read_text(errors="replace").splitlines():
                match = re.match(r"^\* (jqr_\w+), (.+)$", line)
                if match:
                    views.setdefault(match[1], set()).add(match[2])
    if set(views) != set(DRAWN):
        raise DriftError(f"the runs hold {', '.join(sorted(views)) or 'no leaf'}, not {', '.join(DRAWN)}")
    if all(views[leaf] == {how} for leaf, how in DRAWN.items()):
        return DRAWN_LABEL
    return "; ".join(f"{leaf} {' or '.join(sorted(found))}" for leaf, found in sorted(views.items()))


def read_temperatures(paths, corners):
    """Frequency, VRING and power of every run of the drift testbench, as process -> temp -> figures."""
    try:
        results, _ = read_runs(paths)
    except WaveformError as error:
        raise DriftError(str(error)) from None
    points, failures = {}, []
    for (bench, run), figures in sorted(results.items()):
        if bench != BENCH:
            continue
        corner = corner_of(run, corners)
        if corner is None:
            raise DriftError(f"run {run} belongs to no corner of the corners file")
        process, temp = corners[corner]
        if "f_mhz" not in figures:
            failures.append(f"{run}: no steady clock")
            points.setdefault(process, {})[temp] = None
            continue
        points.setdefault(process, {})[temp] = {
            "corner": corner,
            "f_mhz": number(figures, "f_mhz", run),
            "vring_v": number(figures, "vring_v", run),
            "power_mw": number(figures, "power_mw", run),
        }
    if not points:
        raise DriftError("no runs of the drift testbench in " + ", ".join(str(path) for path in paths))
    order = list(dict.fromkeys(process for process, _ in corners.values()))
    return {process: points[process] for process in order if process in points}, failures


def read_reference(path, corners):
    """Frequency at each reference scale, as scale -> MHz."""
    try:
        results, _ = read_runs([path])
    except WaveformError as error:
        raise DriftError(str(error)) from None
    scales = {}
    for (bench, run), figures in results.items():
        if bench != BENCH:
            continue
        match = SCALE.search(run)
        if match is None or corner_of(run, corners) is None:
            raise DriftError(f"{path}: run {run} names no corner and reference scale")
        scales[float(match[1].rstrip("."))] = number(figures, "f_mhz", run)
    if len(scales) < 2:
        raise DriftError(f"{path}: {len(scales)} reference scales, at least two are needed for df/dI")
    return scales


def slope(temps, ppm):
    return float(np.polyfit(temps, ppm, 1)[0])


def summarise(points, settings):
    """Deviation from the 27 C value, least-squares slope and spread, by process."""
    summary = {}
    for process, by_temp in points.items():
        base = by_temp.get(TRIM_TEMP)
        if not base:
            raise DriftError(f"{process}: no frequency at {TRIM_TEMP:g} C to refer the drift to")
        good = sorted((temp, point["f_mhz"]) for temp, point in by_temp.items() if point)
        temps = [temp for temp, _ in good]
        ppm = [1e6 * (frequency / base["f_mhz"] - 1) for _, frequency in good]
        summary[process] = {
            "base": base["f_mhz"],
            "temps": temps,
            "ppm": ppm,
            "slope": slope(temps, ppm) if len(temps) > 1 else None,
            "spread": max(ppm) - min(ppm),
            "setting": settings[process],
        }
    return summary


def sensitivity(scales):
    """df/dI in MHz/uA and the share of a reference change that reaches the frequency."""
    low, high = min(scales), max(scales)
    gain = (scales[high] - scales[low]) / ((high - low) * REFERENCE_UA)
    nominal = scales.get(1.0, (scales[high] + scales[low]) / 2)
    return gain, gain * REFERENCE_UA / nominal


def plot(path, summary, label, made_by):
    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for process, item in summary.items():
        code, tune, _ = item["setting"]
        axis.plot(item["temps"], item["ppm"], marker="o", markersize=3,
                  label=f"{process}, code {code}, {tune:.3f} V, {item['base']:.2f} MHz at 27 C")
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("deviation from 27 C (ppm)")
    axis.set_title(f"Frequency drift at the setting trimmed at 27 C, from {made_by}\n{label}", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def page(summary, points, scales, label, made_by, command, image, failures):
    processes = list(summary)
    temps = sorted({temp for by_temp in points.values() for temp in by_temp})
    gain, share = sensitivity(scales)
    opening = textwrap.fill(
        "Each process is trimmed at 27 C, 1.2 V and typical passives by the trim search (the tune "
        "testbench), and that code and VTUNE are then held while the temperature moves from "
        f"{temps[0]:g} to {temps[-1]:g} C at the same supply and passives. The frequency comes from "
        "the drift testbench, 250 ns enabled from the operating point, over the last steady cycles of "
        f"OUT. The reference is the fixture's ideal 10 uA sink, so it does not drift. The view is {label}.",
        width=100)

    settings = [[process, str(item["setting"][0]), f"{item['setting'][1]:.4f}", f"{item['setting'][2]:.3f}",
                 f"{item['base']:.3f}"] for process, item in summary.items()]
    frequency = []
    for temp in temps:
        row = [f"{temp:g}"]
        for process in processes:
            point = points[process].get(temp)
            if point is None:
                row.append("no clock" if temp in points[process] else "not run")
            else:
                ppm = 1e6 * (point["f_mhz"] / summary[process]["base"] - 1)
                row.append(f"{point['f_mhz']:.3f} ({ppm:+.0f})")
        frequency.append(row)
    vring = [[f"{temp:g}"] + [f"{points[process][temp]['vring_v']:.3f}" if points[process].get(temp) else "none"
                              for process in processes] for temp in temps]
    drift = [[process, f"{item['slope']:+.1f}" if item["slope"] is not None else "none",
              f"{item['spread']:.0f}", f"{item['spread'] / 1e4:.2f}"] for process, item in summary.items()]
    reference = [[f"{scale * REFERENCE_UA:.2f}", f"{megahertz:.4f}"] for scale, megahertz in sorted(scales.items())]

    closing = textwrap.fill(
        f"Near 64 MHz at tt and 27 C the frequency moves {gain:.3f} MHz for every uA of reference current, "
        f"which is {gain / MIRROR:.3f} MHz for every uA of ring current through the source's 1:{MIRROR} "
        f"mirror, so a change of 1% in the reference moves the frequency by {share:.2f}%. A real reference's "
        f"temperature coefficient adds to the drift above through df/dI: a reference that drifts by "
        f"100 ppm/C adds about {100 * share:.0f} ppm/C.", width=100)

    title = "Temperature drift"
    parts = [title, "=" * len(title), "",
             f"Written by ``{made_by}`` (``quietring/drift.py``); do not edit.", "", opening, "",
             table(["process", "code", "VTUNE (V)", "f of the trim search (MHz)", "f of the drift testbench "
                    "at 27 C (MHz)"], settings), "",
             "Frequency at each temperature, in MHz, with the deviation from the process's own 27 C value in "
             "ppm:", "",
             table(["temperature (C)"] + [f"{process} (MHz, ppm)" for process in processes], frequency), "",
             table(["process", "least-squares slope (ppm/C)", "spread over the range (ppm)", "spread (%)"], drift),
             "", "VRING, the ring's floating supply, at the same runs:", "",
             table(["temperature (C)"] + [f"{process} (V)" for process in processes], vring), "",
             "The frequency at tt and 27 C, at the tt setting, with the reference current scaled:", "",
             table(["reference (uA)", "frequency (MHz)"], reference), "", closing, ""]
    if failures:
        parts += ["The following runs failed:", ""] + [f"- {failure}" for failure in failures] + [""]
    parts += [f".. image:: {image}", "", f"The page and the figure were written by ``{made_by}``, whose last step "
              "runs:", "", ".. code-block:: sh", "", f"   {command}", ""]
    return "\n".join(parts)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", required=True, help="the corners file of the drift configuration")
    parser.add_argument("--setting", required=True, help="signoff sim log of tune at each PROCESS_27 corner")
    parser.add_argument("--temperature", action="append", required=True, help="signoff sim log of drift runs")
    parser.add_argument("--reference", required=True, help="signoff sim log of drift runs at scaled references")
    parser.add_argument("--rst", required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--made-by", default="python3 -m quietring.drift")
    arguments = parser.parse_args(argv)

    try:
        corners = read_corners(arguments.corners)
        points, failures = read_temperatures(arguments.temperature, corners)
        settings = {}
        setting_figures, _ = read_runs([arguments.setting])
        for process in points:
            trimmed = f"{process}_{TRIM_TEMP:g}"
            code, tune = read_setting(arguments.setting, trimmed)
            settings[process] = (code, tune, number(setting_figures.get(("tune", trimmed), {}), "f_setting_mhz",
                                                    f"tune at {trimmed}"))
        summary = summarise(points, settings)
        scales = read_reference(arguments.reference, corners)
        label = read_view([arguments.setting, arguments.reference, *arguments.temperature])
    except (DriftError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    command = "python3 -m quietring.drift " + shlex.join(argv)
    image = Path(arguments.png).name
    plot(arguments.png, summary, label, arguments.made_by)
    Path(arguments.rst).write_text(page(summary, points, scales, label, arguments.made_by, command, image, failures))

    for process, item in summary.items():
        code, tune, _ = item["setting"]
        shown = f"{item['slope']:+.1f} ppm/C" if item["slope"] is not None else "no slope"
        print(f"{process}: code {code}, {tune:.4f} V, {item['base']:.3f} MHz at 27 C, {shown}, "
              f"spread {item['spread']:.0f} ppm")
    gain, share = sensitivity(scales)
    print(f"df/dI = {gain:.4f} MHz/uA at tt 27 C, {share:.3f} of a relative reference change")
    print(f"wrote {arguments.rst} and {arguments.png}")
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
