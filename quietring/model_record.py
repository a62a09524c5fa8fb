"""Records of the model outside CI: phase noise against offset at each corner, and the
frequency agreement at fixed settings.
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from quietring.records import Corner, RecordError, view_label  # noqa: E402

TERMS = ("stages_white", "stages_flicker", "restorer", "source_thermal", "source_flicker", "total")


def run_model(folder, corner, netlist, setting=None):
    """Figures the model prints, and its error text when it fails."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.lib"
    header.write_text(corner.library())
    command = [sys.executable, "-m", "quietring.model", "--folder", str(folder), "--header", str(header),
               "--netlist", str(netlist), "--supply", str(corner.vdd), "--temp", str(corner.temp)]
    if setting is not None:
        command += ["--code", str(setting[0]), "--vtune", str(setting[1])]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if result.returncode != 0:
        errors = [line for line in result.stderr.splitlines() if line.startswith("error:")]
        return None, errors[-1] if errors else f"the model exited {result.returncode}"
    return figures, None


def read_offsets(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise RecordError(f"{path}: no offsets")
    return rows


def offsets(arguments, label, made_by):
    work = Path(arguments.work)
    results, failures = {}, {}
    for text in arguments.corner:
        corner = Corner.parse(text)
        figures, error = run_model(work / corner.name, corner, arguments.netlist)
        if error:
            failures[corner.name] = error
            print(f"{corner.name}: {error}", file=sys.stderr)
            continue
        results[corner.name] = (figures, read_offsets(work / corner.name / "pn_offsets.csv"))

    with open(arguments.csv, "w") as handle:
        handle.write(f"# phase-noise estimate of the model against offset, dBc/Hz; view: {label}\n")
        handle.write(f"# made by {made_by}\n")
        for name, (figures, _) in results.items():
            handle.write(f"# {name}: {figures['f_setting_mhz']:.4f} MHz at code {figures['code']:.0f}, "
                         f"VTUNE {figures['vtune_v']:.4f} V\n")
        for name, error in failures.items():
            handle.write(f"# {name}: failed: {error}\n")
        handle.write("corner,offset_hz," + ",".join(TERMS) + "\n")
        for name, (_, rows) in results.items():
            for row in rows:
                handle.write(f"{name},{row['offset_hz']}," + ",".join(row[term] for term in TERMS) + "\n")
    plot_offsets(arguments.csv, arguments.png)
    return 1 if failures else 0


def plot_offsets(csv_path, png_path):
    """Every corner's total and the terms at tt, from the record's own CSV."""
    with open(csv_path) as handle:
        lines = handle.read().splitlines()
    label = lines[0].split("view: ", 1)[1] if "view: " in lines[0] else "unknown view"
    made_by = lines[1].split("made by ", 1)[1] if len(lines) > 1 and "made by " in lines[1] else "an unnamed run"
    settings = {}
    for line in lines:
        match = re.match(r"^# (\S+): ([0-9.]+) MHz", line)
        if match:
            settings[match.group(1)] = float(match.group(2))
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    corners = list(dict.fromkeys(row["corner"] for row in rows))

    figure, axis = plt.subplots(figsize=(7, 4.2), dpi=100)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    for name in corners:
        own = [row for row in rows if row["corner"] == name]
        offset = [float(row["offset_hz"]) for row in own]
        axis.semilogx(offset, [float(row["total"]) for row in own], "k" + styles.get(name, "-."),
                      label=f"{name} total, {settings.get(name, float('nan')):.2f} MHz")
        if name == "tt":
            for term, colour in (("stages_white", "tab:blue"), ("stages_flicker", "tab:cyan"),
                                 ("source_thermal", "tab:red"), ("source_flicker", "tab:orange"),
                                 ("restorer", "tab:green")):
                axis.semilogx(offset, [float(row[term]) for row in own], color=colour, linewidth=1,
                              label=f"tt {term.replace('_', ' ')}")
    axis.plot([1e6], [-105], "rv", label="limit at 1 MHz, -105 dBc/Hz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title(f"Phase-noise estimate of the model, from {made_by}\n{label}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def codes(arguments, label, made_by):
    corner = Corner.parse(arguments.corner[0])
    work = Path(arguments.work)
    lines = ["Model against the transistors at fixed settings", "=" * 47, "",
             f"Generated by ``{made_by}`` (``quietring/model_record.py``); do not edit. The model bench ran at "
             f"{corner.name} ({corner.describe()}) at each setting below in place of its 64 MHz search, and "
             "compared its charge-balance frequency with a transient of the same netlist. The view is "
             f"{label}.",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - code", "     - VTUNE (V)", "     - transient (MHz)", "     - model (MHz)", "     - error (%)"]
    status = 0
    for text in arguments.setting:
        try:
            code, vtune = text.replace(":", " ").split()
            int(code), float(vtune)
        except ValueError:
            raise RecordError(f"setting '{text}' is not CODE:VTUNE") from None
        figures, error = run_model(work / f"code{code}", corner, arguments.netlist, (int(code), float(vtune)))
        if error:
            status = 1
            lines += [f"   * - {code}", f"     - {vtune}", "     - failed", f"     - {error}", "     -"]
            continue
        lines += [f"   * - {code}", f"     - {vtune}", f"     - {figures['f_setting_mhz']:.3f}",
                  f"     - {figures['freq_model_mhz']:.3f}", f"     - {figures['freq_error_pct']:.2f}"]
    Path(arguments.rst).write_text("\n".join(lines) + "\n")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model records outside CI.")
    parser.add_argument("record", choices=["offsets", "codes"])
    parser.add_argument("--netlist", required=True, help="assembled netlist holding the three leaf views")
    parser.add_argument("--work", required=True)
    parser.add_argument("--corner", action="append", required=True, help="NAME PROCESS VDD TEMP PASSIVES")
    parser.add_argument("--setting", action="append", default=[], help="CODE:VTUNE, for codes")
    parser.add_argument("--csv")
    parser.add_argument("--png")
    parser.add_argument("--rst")
    parser.add_argument("--made-by", default=" ".join(sys.argv))
    arguments = parser.parse_args(argv)
    if not Path(arguments.netlist).is_file():
        print(f"error: {arguments.netlist}: no such file", file=sys.stderr)
        return 2
    try:
        label, _ = view_label(arguments.netlist)
        if arguments.record == "offsets":
            if not (arguments.csv and arguments.png):
                raise RecordError("offsets needs --csv and --png")
            return offsets(arguments, label, arguments.made_by)
        if not (arguments.rst and arguments.setting):
            raise RecordError("codes needs --rst and at least one --setting")
        return codes(arguments, label, arguments.made_by)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
