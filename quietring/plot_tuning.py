"""Plots the fine-tuning gain against VTUNE from the sweep.csv files of tune runs."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from quietring import trim


def read_sweep(path):
    curves = {}
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no sweep rows")
    for row in rows:
        curves.setdefault(int(row["code"]), []).append((float(row["vtune_v"]), float(row["f_mhz"])))
    return {code: sorted(points) for code, points in curves.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("sweeps", nargs="+", help="CORNER=path/to/sweep.csv")
    arguments = parser.parse_args(argv)

    figure, axes = plt.subplots(1, len(arguments.sweeps), figsize=(3.2 * len(arguments.sweeps), 3.0),
                                sharey=True, dpi=100)
    axes = axes if len(arguments.sweeps) > 1 else [axes]
    try:
        for axis, item in zip(axes, arguments.sweeps):
            corner, _, path = item.partition("=")
            if not path:
                raise ValueError(f"{item} is not CORNER=PATH")
            for code, points in read_sweep(Path(path)).items():
                middles = [(v1 + v2) / 2 for (v1, _), (v2, _) in zip(points[:-1], points[1:])]
                gains = [(f2 - f1) / (v2 - v1) for (v1, f1), (v2, f2) in zip(points[:-1], points[1:])]
                axis.plot(middles, gains, marker=".", label=f"code {code}")
            axis.axhline(-trim.LIVE_GAIN / 1e6, color="grey", linestyle="--", linewidth=0.8)
            axis.set_title(corner)
            axis.set_xlabel("VTUNE (V)")
            axis.grid(alpha=0.3)
            axis.legend(fontsize=7)
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    axes[0].set_ylabel("local gain (MHz/V)")
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
