"""ngspice runs behind the model at one corner.

Transients of the whole oscillator in the testbench fixture, and small-signal
and .noise runs of the core, the restorer and the source with their nodes held
at snapshots of the oscillation.
"""

import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from quietring import fixture
from quietring.fixture import SimulationError
from quietring.measure import WaveformError, read_wrdata
from quietring.netlist import NetlistError, flatten, read_subcircuits

ROOT = Path(__file__).resolve().parents[1]
RING = ("tap", "n2", "n3", "n4", "n5")
MOS = ("sg13_lv_pmos", "sg13_lv_nmos")
STOP = 200e-9
STEP = 100e-12
OFFSETS = "dec 10 1e4 1e7"


@dataclass(frozen=True)
class Setting:
    code: int
    tune: float
    reference: float = 1.0

    @property
    def name(self):
        return f"code{self.code}_tune{self.tune * 1e4:.0f}e-4v_iref{self.reference * 1000:.0f}e-3"

    def bits(self, supply):
        return [supply * ((self.code >> bit) & 1) for bit in (2, 1, 0)]


@dataclass
class Transient:
    setting: Setting
    time: np.ndarray
    nodes: np.ndarray
    vring: np.ndarray
    source_current: np.ndarray
    restorer_input: np.ndarray
    restorer_output: np.ndarray
    pmos_current: np.ndarray = field(default=None)
    nmos_current: np.ndarray = field(default=None)


def core_path(node):
    return "xbench.xdut.tap" if node == "tap" else f"xbench.xdut.xcore.{node}"


def hold_path(node):
    return "tap" if node == "tap" else f"xcore.{node}"


# devices found by their connections, so that extraction's renumbering and split fingers do not matter

def transistors(netlist, block):
    """(path, (d, g, s, b), model) of every MOS of a block, hierarchy flattened."""
    try:
        subcircuits = read_subcircuits(netlist)
        leaves = flatten(subcircuits, block)
    except NetlistError as error:
        raise SimulationError(f"{netlist}: {error}") from error
    return [(leaf.path, leaf.nodes, leaf.instance.model) for leaf in leaves
            if leaf.instance.kind == "x" and leaf.instance.model in MOS]


def ring_transistors(netlist):
    """Ring stage transistors of jqr_core as {node: [(path, model)]}.

    A stage's transistors have their gate on the previous ring node and one
    channel end on their own node; the varactors, whose gates sit on the ring
    nodes with both channel ends on VTUNE, are left out.
    """
    previous = {node: RING[index - 1] for index, node in enumerate(RING)}
    stages = {node: [] for node in RING}
    for path, (drain, gate, source, _), model in transistors(netlist, "jqr_core"):
        for node in RING:
            if gate == previous[node] and node in (drain, source):
                stages[node].append((path, model))
    for node, found in stages.items():
        kinds = {model for _, model in found}
        if kinds != set(MOS):
            raise SimulationError(f"stage driving {node} has no {'p' if 'sg13_lv_pmos' not in kinds else 'n'}MOS in {netlist}")
    return stages


def feed_transistors(netlist):
    """Paths of the source's PMOS with a channel end on VRING: every finger of the cascode.

    The ring current is the sum of their channel currents, which flow one way
    only. The clamp on VRING is an nMOS and carries nothing while enabled.
    """
    found = [path for path, (drain, _, source, _), model in transistors(netlist, "jqr_isrc")
             if model == "sg13_lv_pmos" and "vring" in (drain, source)]
    if not found:
        raise SimulationError(f"jqr_isrc in {netlist} has no pMOS on VRING")
    return found


# ngspice runs

class Simulator:
    """Run folders under model/, at most jobs ngspice runs at a time."""

    def __init__(self, folder, header, netlist, supply, jobs):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.supply = supply
        self.jobs = jobs
        self.slots = threading.Semaphore(jobs)

    def run(self, name, deck):
        folder = self.folder / "model" / name
        with self.slots:
            status = fixture.run(folder, deck)
        if status != 0:
            raise SimulationError(f"{name}: ngspice exited {status}, see {folder}/run.log")
        return folder

    def parallel(self, function, items):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(function, items))

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


class OscillatorRuns:
    """Transients of the whole oscillator in the testbench fixture."""

    def transient(self, setting, devices=True):
        vectors = [f"v({core_path(node)})" for node in RING]
        feed = [f"@n.xbench.xdut.xsource.{path}.nsg13_lv_pmos[ids]" for path in self.feed]
        vectors += ["v(xbench.xdut.vring)", "v(xbench.xdut.xrestorer.a)", "v(xbench.xdut.xrestorer.fb)"]
        probes = []
        if devices:
            for node in RING:
                for path, model in self.stages[node]:
                    probes.append((node, model, f"@n.xbench.xdut.xcore.{path}.n{model}[ids]"))
        saved = vectors + feed + [vector for _, _, vector in probes]
        control = [f"save {' '.join(saved)}", f"tran {STEP} {STOP}", f"wrdata tran.txt {' '.join(saved)}"]
        deck = fixture.deck(f"model transient {setting.name}", [self.header, self.netlist, ROOT / "ip/vco.sp"],
                            control, setting.code, setting.tune, supply=self.supply, reference=setting.reference)
        folder = self.run(f"tran_{setting.name}", deck)
        self.transients += 1
        try:
            columns = read_wrdata(folder / "tran.txt", STOP)
        except WaveformError as error:
            raise SimulationError(f"{setting.name}: {error}") from error
        record = Transient(setting, columns["time"], np.array([columns[vector] for vector in vectors[:5]]),
                           columns["v(xbench.xdut.vring)"], sum(columns[vector] for vector in feed),
                           columns["v(xbench.xdut.xrestorer.a)"], columns["v(xbench.xdut.xrestorer.fb)"])
        if devices:
            # ids is a magnitude, so the sign comes from the node against the rails
            pmos, nmos = [], []
            for index, node in enumerate(RING):
                vnode = record.nodes[index]
                pmos.append(np.sign(record.vring - vnode) * sum(
                    columns[vector] for owner, model, vector in probes if owner == node and model == "sg13_lv_pmos"))
                nmos.append(np.sign(vnode) * sum(
                    columns[vector] for owner, model, vector in probes if owner == node and model == "sg13_lv_nmos"))
            record.pmos_current, record.nmos_current = np.array(pmos), np.array(nmos)
        return record


class HeldRuns:
    """Small-signal and .noise runs of the core and the restorer with the ring nodes held."""

    def held_circuit(self, setting, vring, hold_feedback=False):
        code2, code1, code0 = setting.bits(self.supply)
        lines = [self.includes() + f".include {ROOT}/tb/fixture.sp",
                 f"vdd vdd 0 {self.supply}", f"ven en 0 {self.supply}", f"vring vring 0 {vring:.6f}",
                 f"vtune vtune 0 {setting.tune:.4f}", f"vcode2 code2 0 {code2}", f"vcode1 code1 0 {code1}",
                 f"vcode0 code0 0 {code0}",
                 "xcore vring vtune code2 code1 code0 tap 0 jqr_core",
                 "xrestorer tap en out vdd 0 jqr_restorer"]
        lines += [f"xload{index} load{index} out vdd 0 sg13g2_inv_1" for index in range(1, 5)]
        lines += [f"xfanout{index} fanout{index} load{index} vdd 0 sg13g2_inv_1" for index in range(1, 5)]
        lines.append("cwire out 0 20f")
        for index, node in enumerate(RING):
            lines.append(f"vhold{index} {hold_path(node)} 0 dc 0 ac 0")
            lines.append(f"hsense{index} sense{index} 0 vhold{index} 1")
        if hold_feedback:
            lines.append("vholdfb xrestorer.fb 0 dc 0 ac 0")
            lines.append("hsensefb sensefb 0 vholdfb 1")
        # noise input on an island of its own, so it adds nothing at the outputs
        lines.append("vnoise noise_in 0 dc 0 ac 1")
        lines.append("rnoise noise_in 0 1k")
        return "\n".join(lines) + "\n"

    @staticmethod
    def alter(snapshot, amplitudes=None, names=None):
        names = names or [f"vhold{index}" for index in range(len(snapshot))]
        lines = []
        for index, (name, value) in enumerate(zip(names, snapshot)):
            lines.append(f"alter {name} dc = {value:.6f}")
            amplitude = 0.0 if amplitudes is None else amplitudes[index]
            lines.append(f"alter {name} acmag = {abs(amplitude):.6g}")
            lines.append(f"alter {name} acphase = {0 if amplitude >= 0 else 180}")
        return lines

    def small_signal(self, name, setting, vring, runs, frequency, hold_feedback=False):
        """Currents into the held nodes, as capacitance (imaginary part over omega), for each run.

        runs is a list of (snapshot, amplitudes, outputs, names): the held
        voltages, the AC drive of each hold (None for none), the holds to read
        and the names of the holds that the snapshot sets (None for the ring's).
        """
        control = []
        for number, (snapshot, amplitudes, outputs, names) in enumerate(runs):
            control += self.alter(snapshot, amplitudes, names)
            control.append(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
            for output in outputs:
                control.append(f"let c = -imag(i({output})) / (2 * pi * {frequency:.6g})")
                control.append(f'echo "run{number}_{output} = $&c"')
        deck = (f"model small-signal {name}\n" + self.held_circuit(setting, vring, hold_feedback)
                + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
        folder = self.run(name, deck)
        found = {}
        for line in (folder / "run.log").read_text().splitlines():
            match = re.match(r"^run(\d+)_(\S+) = (\S+)$", line.strip())
            if match:
                found[(int(match.group(1)), match.group(2))] = float(match.group(3))
        results = []
        for number, (_, _, outputs, _) in enumerate(runs):
            try:
                results.append([found[(number, output)] for output in outputs])
            except KeyError as error:
                raise SimulationError(f"{name}: run {number} printed no {error.args[0][1]}, see {folder}/run.log") from error
        return results

    def noise(self, name, setting, vring, runs, carrier, hold_feedback=False):
        """Noise current into a held node at each run, as (offsets raw, carrier raw) paths."""
        control = ["set filetype=binary"]
        analyses = 0
        for number, (snapshot, names, output) in enumerate(runs):
            control += self.alter(snapshot, None, names)
            control.append(f"noise v({output}) vnoise {OFFSETS} 1")
            analyses += 1
            control += [f"setplot noise{2 * analyses - 1}", f"write run{number}_offsets.raw"]
            # two points, so that every analysis leaves a spectrum and an integrated plot
            control.append(f"noise v({output}) vnoise lin 2 {carrier:.6g} {carrier * 1.001:.6g} 1")
            analyses += 1
            control += [f"setplot noise{2 * analyses - 1}", f"write run{number}_carrier.raw"]
        deck = (f"model noise {name}\n" + self.held_circuit(setting, vring, hold_feedback)
                + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
        folder = self.run(name, deck)
        return [(folder / f"run{number}_offsets.raw", folder / f"run{number}_carrier.raw")
                for number in range(len(runs))]


class SourceRuns:
    """The source's output noise and the poly resistors' own noise."""

    def source_noise(self, vring, reference=1.0):
        deck = SOURCE.format(includes=self.includes(), supply=self.supply, vring=vring, reference=reference,
                             offsets=OFFSETS)
        folder = self.run("source_noise", deck)
        current = read_echo(folder / "run.log", "source_current")
        return current, folder / "source.raw"

    def resistor_noise(self):
        folder = self.run("resistor_noise", RESISTORS.format(includes=self.includes()))
        return {name: (read_echo(folder / "run.log", f"{name}_current"), read_echo(folder / "run.log", f"{name}_noise"))
                for name in ("rhigh", "rppd")}



class Runner(OscillatorRuns, HeldRuns, SourceRuns, Simulator):
    def __init__(self, folder, header, netlist, supply, jobs):
        super().__init__(folder, header, netlist, supply, jobs)
        self.stages = ring_transistors(netlist)
        self.feed = feed_transistors(netlist)
        self.transients = 0

def read_echo(path, name):
    for line in Path(path).read_text().splitlines():
        match = re.match(rf"^{name} = (\S+)$", line.strip())
        if match:
            return float(match.group(1))
    raise SimulationError(f"{path} holds no {name}")


def read_raw(path):
    """Names and data (points x variables) of a real binary raw file."""
    try:
        content = Path(path).read_bytes()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from error
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: no binary section")
    header = content[:marker].decode("latin-1").splitlines()
    try:
        fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
        if fields["Flags"].strip() != "real":
            raise SimulationError(f"{path}: not a real-valued record")
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = header.index("Variables:")
        names = [header[start + 1 + index].split()[1] for index in range(variables)]
    except (KeyError, ValueError, IndexError) as error:
        raise SimulationError(f"{path}: unreadable header ({error})") from error
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * points * variables:
        raise SimulationError(f"{path}: {len(body)} bytes of values, not {points} x {variables} doubles")
    data = np.frombuffer(body, dtype="<f8")
    return names, data.reshape(points, variables)


def read_noise(path):
    """Frequency, total noise density and its flicker part (A/rtHz through the 1-ohm sense) of a noise record.

    Each generator is one vector. A device's own total repeats the sum of its
    generators and is skipped: only names that no longer name is built on are
    counted. Flicker generators end in _flicker (PSP) or _1overf (R3).
    """
    names, data = read_raw(path)
    if "onoise_spectrum" not in names:
        raise SimulationError(f"{path}: no onoise_spectrum")
    total = data[:, names.index("onoise_spectrum")]
    generators = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    stems = {name[:position] for name in generators for position, letter in enumerate(name) if letter == "_"}
    prefixes = stems.intersection(generators)
    counted = [index for index, name in enumerate(names) if name in generators and name not in prefixes]
    flicker = [index for index in counted if re.search(r"_(flicker|1overf)$", names[index])]
    if not flicker:
        raise SimulationError(f"{path}: no flicker generator found, so white and flicker noise cannot be told apart")
    summed = np.sqrt((data[:, counted] ** 2).sum(axis=1))
    if not np.allclose(summed, total, rtol=1e-3):
        raise SimulationError(f"{path}: the generators do not add up to onoise_spectrum")
    return data[:, 0], total, np.sqrt((data[:, flicker] ** 2).sum(axis=1))


# the reference as the fixture draws it: an ideal sink with 5 MOhm and 1 pF beside it
SOURCE = """model source noise
{includes}
vdd vdd 0 {supply}
ven en 0 {supply}
vreference reference_on 0 {reference}
giref iref 0 reference_on 0 10u
rref iref 0 5meg
cref iref 0 1p
xsource iref en vring_out vdd 0 jqr_isrc
vring vring_out 0 {vring:.6f}
hsense sense 0 vring 1
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k

.control
set filetype=binary
op
let current = i(vring)
echo "source_current = $&current"
noise v(sense) vnoise {offsets} 1
setplot noise1
write source.raw
.endc
.end
"""

RESISTORS = """model resistor noise
{includes}
vhigh high 0 0.3
xrhigh high high_end 0 rhigh w=0.5u l=40u
vhigh_end high_end 0 0
hhigh sense_high 0 vhigh_end 1
vppd ppd 0 0.3
xrppd ppd ppd_end 0 rppd w=1u l=77u
vppd_end ppd_end 0 0
hppd sense_ppd 0 vppd_end 1
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k

.control
op
let current = i(vhigh_end)
echo "rhigh_current = $&current"
let current = i(vppd_end)
echo "rppd_current = $&current"
noise v(sense_high) vnoise lin 2 1e6 1.001e6
setplot noise1
let density = onoise_spectrum[0]
echo "rhigh_noise = $&density"
noise v(sense_ppd) vnoise lin 2 1e6 1.001e6
setplot noise3
let density = onoise_spectrum[0]
echo "rppd_noise = $&density"
.endc
.end
"""
