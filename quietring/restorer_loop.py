"""The restorer's self-bias loop, broken at the feedback resistor, on whatever view signoff supplies.

The restorer is flattened into the deck, and the tee's last rhigh segment,
the one resistor with a terminal on FB, is found by its connections and
cut there. A drawn restorer is simulated from its extracted netlist with the
same cut, so the loop sees the wiring capacitance.
"""

import os
import re
import sys
from pathlib import Path

from quietring import fixture
from quietring.fixture import SimulationError
from quietring.netlist import NetlistError, flatten, read_subcircuits

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PORTS = {"in": "in", "en": "en", "out": "out", "vdd": "vdd", "vss": "0"}
FIGURES = ("phase_margin_deg", "unity_mhz")


class LoopError(Exception):
    pass


def net(name):
    return PORTS.get(name, name.replace(".", "_"))


def element(leaf, nodes):
    instance = leaf.instance
    if any("{" in value for value in instance.params.values()):
        raise LoopError(f"{leaf.path} takes a parameter of its subcircuit, which a flat deck cannot resolve")
    fields = [f"{instance.kind}_{leaf.path.replace('.', '_')}", *nodes]
    if instance.model:
        fields.append(instance.model)
    fields += [f"{key}={value}" for key, value in instance.params.items()]
    return " ".join(fields)


def opened(netlist):
    """Lines of the flattened restorer with its feedback cut, and the path of the cut resistor."""
    try:
        leaves = flatten(read_subcircuits(netlist), "jqr_restorer")
    except NetlistError as error:
        raise LoopError(f"{netlist}: {error}") from error
    cut = [leaf for leaf in leaves if leaf.instance.kind == "x" and leaf.instance.model == "rhigh"
           and "fb" in leaf.nodes[:2]]
    if len(cut) != 1:
        found = ", ".join(leaf.path for leaf in cut) or "none"
        raise LoopError(f"{netlist}: expected one rhigh with a terminal on FB, found {found}")
    lines = []
    for leaf in leaves:
        nodes = [net(node) for node in leaf.nodes]
        if leaf is cut[0]:
            nodes[leaf.nodes.index("fb")] = "return"
        lines.append(element(leaf, nodes))
    return lines, cut[0].path


DECK = """restorer self-bias loop, broken at the feedback resistor ({cut})
.include {header}
.include {stdcells}

vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}

* ring node mean through an inverter-like source impedance
vring ring 0 0.27
rring ring in 5k

* the restorer, flattened, its tee's last segment returned to the break
{restorer}

* output load: four inverter inputs and 20 fF of wire
xload1 load1 out vdd 0 sg13g2_inv_1
xload2 load2 out vdd 0 sg13g2_inv_1
xload3 load3 out vdd 0 sg13g2_inv_1
xload4 load4 out vdd 0 sg13g2_inv_1
cwire out 0 20f

* loop break between fb and the feedback line, closed at dc
* voltage and current are injected in turn and combined, so no replica load is needed at the break
vinject return fb dc 0 ac 1
iinject 0 fb dc 0 ac 0

.control
op

* voltage injection
ac dec 50 1k 10g
set voltage_plot = $curplot

* current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 1k 10g

* loop gain from both injections
let voltage_ratio = -{{$voltage_plot}}.v(fb)/{{$voltage_plot}}.v(return)
let load_current = -i(vinject)
let current_ratio = (1 - load_current)/load_current
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac loop_gain_db find loop_db at=1k
let unity_hz = -1
meas ac unity_hz when loop_db=0 fall=1
if unity_hz < 0
  echo "error: the loop gain never falls through 0 dB"
  quit 1
end
meas ac phase_at_unity find loop_phase at=unity_hz
let phase_margin = 180 + phase_at_unity
let unity = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin"
echo "unity_mhz = $&unity"
.endc
.end
"""


def main():
    try:
        folder, header, netlist, _ = fixture.signoff_environment()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        lines, cut = opened(netlist)
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    deck = DECK.format(cut=cut, header=header, restorer="\n".join(lines),
                       stdcells=KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    run_folder = folder / "loop"
    status = fixture.run(run_folder, deck)
    log = (run_folder / "run.log").read_text()
    if status != 0:
        print(f"error: ngspice exited {status}, see {run_folder}/run.log", file=sys.stderr)
        return 1
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in FIGURES:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        print(f"error: {run_folder}/run.log holds no {', '.join(missing)}", file=sys.stderr)
        return 1
    print(f"note: loop cut at {cut}", file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
