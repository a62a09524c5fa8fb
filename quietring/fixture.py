"""The whole oscillator in the testbench fixture, as one ngspice deck and one run folder."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


class SimulationError(Exception):
    pass


def signoff_environment():
    """Run folder, header, netlist and supply of a command testbench that signoff runs."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set; run this through signoff") from None


def spiceinit():
    lines = ["set num_threads=1"]
    lines += [f"osdi {path}" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def level(value):
    """A source value: a number, or an expression such as {vdd}."""
    return value if isinstance(value, str) else f"{value:.6g}"


def deck(title, includes, control, code, tune, supply="{vdd}", load_supply=None, enable=None,
         reference=1.0, params=""):
    """Deck of the fixture around jqr_vco.

    includes are the files before tb/fixture.sp (models, cells, the top level).
    supply, enable and reference are source values or waveforms (pwl(...)); the
    code drivers and the enable driver's default level follow the load supply,
    which is the corner's supply unless given. The ring starts from one node held
    at 0 V for the operating point.
    """
    load_supply = supply if load_supply is None else load_supply
    drive = [level(load_supply) if (code >> bit) & 1 else "0" for bit in (2, 1, 0)]
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {ROOT}/tb/fixture.sp", params, "",
              f"vdd vdd 0 {level(supply)}",
              f"vload vdd_load 0 {level(load_supply)}",
              f"ven en_drive 0 {level(load_supply) if enable is None else level(enable)}",
              f"vcode2 code2_drive 0 {drive[0]}",
              f"vcode1 code1_drive 0 {drive[1]}",
              f"vcode0 code0_drive 0 {drive[2]}",
              f"vtune vtune_source 0 {tune:.4f}",
              f"vreference reference_on 0 {level(reference)}", "",
              "xbench en_drive code2_drive code1_drive code0_drive vtune_source reference_on out vdd vdd_load 0 jqr_bench",
              "",
              ".ic v(xbench.xdut.tap)=0",
              ".option method=gear reltol=1e-4", "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames"]
    lines += list(control)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, text, log_name="run.log"):
    """Write the deck and .spiceinit into folder and run ngspice there; its exit status."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit())
    with open(folder / log_name, "w") as log:
        return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
