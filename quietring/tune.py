"""Trim search of the whole oscillator at one corner.

Sweeps every coarse code at both ends of the tuning range, picks the code
whose fine range holds 64 MHz with the most margin, sweeps that code and
both neighbours on a grid of at most 30 mV, and measures gain, duty and
pushing at the 64 MHz point interpolated on that grid.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from quietring import fixture, trim
from quietring.fixture import SimulationError
from quietring.measure import WaveformError, clock, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
STOP = 250e-9
STEP = 100e-12
GAIN_STEP = 0.05
SUPPLY_LOW, SUPPLY_HIGH = 1.08, 1.32
JOBS = 2


@dataclass(frozen=True)
class Setting:
    code: int
    tune: float
    supply: float

    @property
    def name(self):
        return f"code{self.code}_tune{self.tune * 1e4:.0f}e-4v_vdd{self.supply * 1000:.0f}mv"


class Bench:
    def __init__(self, folder, header, netlist, load_supply, jobs):
        self.folder = Path(folder)
        self.includes = [header, netlist, ROOT / "ip/vco.sp"]
        self.load_supply = load_supply
        self.jobs = jobs
        self.results = {}

    def simulate(self, setting):
        folder = self.folder / "runs" / setting.name
        control = ["save v(out)", f"tran {STEP} {STOP}", "wrdata out.txt v(out)"]
        deck = fixture.deck(f"tune {setting.name}", self.includes, control, setting.code, setting.tune,
                            supply=setting.supply, load_supply=self.load_supply)
        status = fixture.run(folder, deck)
        if status != 0:
            raise SimulationError(f"{setting.name}: ngspice exited {status}, see {folder}/run.log")
        try:
            columns = read_wrdata(folder / "out.txt", STOP)
        except WaveformError as error:
            raise SimulationError(f"{setting.name}: {error}, see {folder}/run.log") from error
        result = clock(columns["time"], columns["v(out)"], self.load_supply)
        if result.frequency is None:
            raise SimulationError(f"{setting.name}: the output holds no steady clock")
        return result

    def run(self, settings):
        pending = [setting for setting in dict.fromkeys(settings) if setting not in self.results]
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for setting, result in zip(pending, pool.map(self.simulate, pending)):
                self.results[setting] = result
        return [self.results[setting] for setting in settings]


def sweep(bench, supply, codes, voltages):
    """Frequency of each code at each tuning voltage, as code -> [(volts, hz)]."""
    settings = [Setting(code, volts, supply) for code in codes for volts in voltages]
    curves = {code: [] for code in codes}
    for setting, result in zip(settings, bench.run(settings)):
        curves[setting.code].append((setting.tune, result.frequency))
    return curves


def search(bench, supply):
    """Code, tuning voltage, margin and step share of the 64 MHz setting."""
    ends = sweep(bench, supply, range(8), (trim.TUNE_LOW, trim.TUNE_HIGH))
    table = {code: (points[0][1], points[1][1]) for code, points in ends.items()}
    for code, (low, high) in table.items():
        print(f"f_code{code}_low_tune_mhz = {low / 1e6:.4f}")
        print(f"f_code{code}_high_tune_mhz = {high / 1e6:.4f}")

    # the end points only bound a code's range, so the codes near 64 MHz are swept
    centre, _ = trim.best_code(table)
    swept = [code for code in (centre - 1, centre, centre + 1) if code in table]
    curves = sweep(bench, supply, swept, trim.grid())
    windows = {}
    for code in swept:
        points = sorted(curves[code])
        window = trim.live_window(points)
        if window is None:
            print(f"note: code {code} has no live window", file=sys.stderr)
            continue
        windows[code] = (points[window[0]][1], points[window[1]][1])
        print(f"window_code{code}_low_v = {points[window[0]][0]:.3f}")
        print(f"window_code{code}_high_v = {points[window[1]][0]:.3f}")
    if not windows:
        raise SimulationError(f"no live window at codes {swept}")

    code, margin = trim.best_code(windows)
    ranges = dict(table)
    for swept_code in swept:
        # a code with no window has a fine range of zero width
        ranges[swept_code] = windows.get(swept_code, (table[swept_code][0],) * 2)
    share = trim.largest_step_share(ranges)
    tune = trim.tuning_for(curves[code])
    if margin < 0:
        print(f"note: 64 MHz lies outside every live window, the nearest end {tune:.3f} V is used",
              file=sys.stderr)
    return curves, code, margin, share, tune


def write_sweep(path, curves):
    with open(path, "w") as handle:
        handle.write("code,vtune_v,f_mhz\n")
        for code, points in sorted(curves.items()):
            for volts, frequency in sorted(points):
                handle.write(f"{code},{volts:.4f},{frequency / 1e6:.5f}\n")


def main():
    try:
        folder, header, netlist, supply = fixture.signoff_environment()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    jobs = int(os.environ.get("JQR_JOBS", JOBS))
    bench = Bench(folder, header, netlist, supply, jobs)

    try:
        curves, code, margin, share, tune = search(bench, supply)
        write_sweep(Path(folder) / "sweep.csv", curves)
        low, high = max(tune - GAIN_STEP, trim.TUNE_LOW), min(tune + GAIN_STEP, trim.TUNE_HIGH)
        setting = Setting(code, tune, supply)
        at_setting, at_low, at_high, at_low_supply, at_high_supply = bench.run([
            setting, Setting(code, low, supply), Setting(code, high, supply),
            Setting(code, tune, SUPPLY_LOW), Setting(code, tune, SUPPLY_HIGH)])
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    kvco = abs(at_high.frequency - at_low.frequency) / (high - low)
    print(f"code = {code}")
    print(f"vtune_v = {tune:.4f}")
    print(f"f_setting_mhz = {at_setting.frequency / 1e6:.4f}")
    print(f"margin_mhz = {margin / 1e6:.4f}")
    print(f"step_share_pct = {100 * share:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")
    print(f"duty_pct = {100 * at_setting.duty:.3f}")
    print(f"pushing_pct_per_v = {trim.pushing(at_high_supply.frequency, at_low_supply.frequency):.3f}")
    print(f"runs = {len(bench.results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
