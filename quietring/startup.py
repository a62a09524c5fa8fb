"""Enable edges of the whole oscillator at one corner, one transient a run folder.

An enabled reference run, then four edges: after a long disable, after EN-low
pulses of 30 ns and 300 ns while running, and 4 us after a 1 us ramp of VDD
and the reference. Each edge is a run of its own, so that no ngspice run is
long, and JQR_JOBS of them run side by side.
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from quietring import fixture, post
from quietring.fixture import SimulationError
from quietring.measure import WaveformError

ROOT = Path(__file__).resolve().parents[1]
STEP = 100e-12
EDGE = 100e-9
RAMP = 1e-6
RAMP_EDGE = 5e-6
REFERENCE_STOP = 250e-9
# the edge is taken halfway through the driver's 100 ps ramp
HALF_RAMP = 50e-12
CODE, TUNE = 4, 0.6
JOBS = 2


@dataclass(frozen=True)
class Edge:
    label: str
    enable: float
    stop: float


# long disable, EN-low pulses while running, and the supply ramp
EDGES = [Edge("settled", EDGE + HALF_RAMP, 2.22e-6),
         Edge("pulse30", EDGE + 30e-9 + HALF_RAMP, 2.25e-6),
         Edge("pulse300", EDGE + 300e-9 + HALF_RAMP, 2.52e-6),
         Edge("ramp", RAMP_EDGE + HALF_RAMP, 7.12e-6)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def deck(label, includes):
    high, low = "{vdd}", "0"
    supply, reference = "{vdd}", 1.0
    if label == "reference":
        enable, stop = None, REFERENCE_STOP
    elif label == "settled":
        enable = pwl([(0, low), (EDGE, low), (EDGE + 100e-12, high)])
    elif label.startswith("pulse"):
        rise = EDGE + float(label[len("pulse"):]) * 1e-9
        enable = pwl([(0, high), (EDGE, high), (EDGE + 100e-12, low), (rise, low), (rise + 100e-12, high)])
    elif label == "ramp":
        enable = pwl([(0, low), (RAMP_EDGE, low), (RAMP_EDGE + 100e-12, high)])
        supply = pwl([(0, 0), (RAMP, "{vdd}")])
        reference = pwl([(0, 0), (RAMP, 1)])
    else:
        raise ValueError(f"no edge {label}")
    if label != "reference":
        stop = next(edge.stop for edge in EDGES if edge.label == label)
    control = ["save v(out)", f"tran {STEP} {stop:.6g}", f"wrdata {label}.txt v(out)"]
    # the fixture's drivers and loads keep the corner's supply during the ramp
    return fixture.deck(f"startup {label}", includes, control, CODE, TUNE, supply=supply, load_supply="{vdd}",
                        enable=enable, reference=reference)


def main():
    try:
        folder, header, netlist, supply = fixture.signoff_environment()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    jobs = int(os.environ.get("JQR_JOBS", JOBS))
    includes = [header, netlist, ROOT / "ip/vco.sp"]
    # the longest run first, so that the others fill in beside it
    labels = ["ramp", "settled", "pulse300", "pulse30", "reference"]

    def simulate(label):
        run_folder = folder / "runs" / label
        started = time.monotonic()
        status = fixture.run(run_folder, deck(label, includes))
        print(f"note: {label} ran {time.monotonic() - started:.0f} s", file=sys.stderr)
        if status != 0:
            raise SimulationError(f"{label}: ngspice exited {status}, see {run_folder}/run.log")
        return run_folder

    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            folders = dict(zip(labels, pool.map(simulate, labels)))
        reference = post.reference_frequency(folders["reference"], supply, REFERENCE_STOP)
        figures = [("reference_f_mhz", reference / 1e6)]
        for edge in EDGES:
            figures += post.startup_figures(folders[edge.label], supply, edge.stop, edge.enable, edge.label,
                                            reference)
    except (SimulationError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
