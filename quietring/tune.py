"""Trim search of the whole oscillator at one corner.

Sweeps every coarse code at both ends of the tuning range, picks the code
whose fine range holds 64 MHz with the most margin, searches the tuning
voltage for 64 MHz and measures gain, duty and pushing there.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from quietring import trim
from quietring.measure import WaveformError, clock, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STOP = 300e-9
STEP = 100e-12
GAIN_STEP = 0.05
SUPPLY_LOW, SUPPLY_HIGH = 1.08, 1.32
TOLERANCE = 0.002
ROUNDS = 3


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Setting:
    code: int
    tune: float
    supply: float

    @property
    def name(self):
        return f"code{self.code}_tune{self.tune * 1000:.0f}mv_vdd{self.supply * 1000:.0f}mv"


DECK = """tune {name}
.include {header}
.include {netlist}
.include {root}/ip/vco.sp
.include {root}/tb/fixture.sp

vdd vdd 0 {supply}
vload vdd_load 0 {load_supply}
ven en_drive 0 {load_supply}
vcode2 code2_drive 0 {code2}
vcode1 code1_drive 0 {code1}
vcode0 code0_drive 0 {code0}
vtune vtune_source 0 {tune}
vreference reference_on 0 1

xbench en_drive code2_drive code1_drive code0_drive vtune_source reference_on out vdd vdd_load 0 jqr_bench

.ic v(xbench.xdut.tap)=0
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran {step} {stop}
wrdata out.txt v(out)
.endc
.end
"""


class Bench:
    def __init__(self, folder, header, netlist, load_supply, jobs):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.load_supply = load_supply
        self.jobs = jobs
        self.results = {}

    def spiceinit(self):
        lines = ["set num_threads=1"]
        lines += [f"osdi {path}" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))]
        return "\n".join(lines) + "\n"

    def simulate(self, setting):
        folder = self.folder / "runs" / setting.name
        folder.mkdir(parents=True, exist_ok=True)
        bits = [(setting.code >> bit) & 1 for bit in (2, 1, 0)]
        deck = DECK.format(name=setting.name, header=self.header, netlist=self.netlist, root=ROOT,
                           supply=setting.supply, load_supply=self.load_supply,
                           code2=bits[0] * self.load_supply, code1=bits[1] * self.load_supply,
                           code0=bits[2] * self.load_supply, tune=f"{setting.tune:.4f}",
                           step=STEP, stop=STOP)
        (folder / "run.sp").write_text(deck)
        (folder / ".spiceinit").write_text(self.spiceinit())
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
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


def search(bench, supply):
    codes = range(8)
    ends = [Setting(code, tune, supply) for code in codes for tune in (trim.TUNE_LOW, trim.TUNE_HIGH)]
    results = bench.run(ends)
    table = {}
    for setting, result in zip(ends, results):
        table.setdefault(setting.code, [None, None])[setting.tune == trim.TUNE_HIGH] = result.frequency
    table = {code: tuple(ends_hz) for code, ends_hz in table.items()}
    for code in codes:
        low, high = table[code]
        print(f"f_code{code}_low_tune_mhz = {low / 1e6:.4f}")
        print(f"f_code{code}_high_tune_mhz = {high / 1e6:.4f}")

    code, margin = trim.best_code(table)
    points = [(trim.TUNE_LOW, table[code][0]), (trim.TUNE_HIGH, table[code][1])]
    if margin < 0:
        tune = min(points, key=lambda point: abs(point[1] - trim.TARGET_HZ))[0]
        print(f"note: 64 MHz lies outside every code's range, the nearest end {tune} V is used",
              file=sys.stderr)
    else:
        # interpolate, then bracket the estimate with parallel runs
        tune = None
        for _ in range(ROUNDS):
            estimate = trim.next_tuning(points)
            span = 0.02 if tune is None else 0.005
            trial = sorted({min(max(estimate + offset, trim.TUNE_LOW), trim.TUNE_HIGH)
                            for offset in (-span, 0.0, span)})
            trial_results = bench.run([Setting(code, volts, supply) for volts in trial])
            points += [(volts, result.frequency) for volts, result in zip(trial, trial_results)]
            tune, frequency = min(points, key=lambda point: abs(point[1] - trim.TARGET_HZ))
            if abs(frequency / trim.TARGET_HZ - 1) < TOLERANCE:
                break
    return table, code, margin, tune


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2
    jobs = int(os.environ.get("JQR_JOBS", os.cpu_count() or 1))
    bench = Bench(folder, header, netlist, supply, jobs)

    try:
        table, code, margin, tune = search(bench, supply)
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
    print(f"step_share_pct = {100 * trim.largest_step_share(table):.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")
    print(f"duty_pct = {100 * at_setting.duty:.3f}")
    print(f"pushing_pct_per_v = {trim.pushing(at_high_supply.frequency, at_low_supply.frequency):.3f}")
    print(f"runs = {len(bench.results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
