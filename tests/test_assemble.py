import subprocess
import sys
from pathlib import Path

import pytest

from quietring import assemble, netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "assemble"
GOOD = CASES / "good" / "top.sp"


def run(tmp_path, *arguments, top=GOOD):
    out = tmp_path / "top.sp"
    result = subprocess.run([sys.executable, "-m", "quietring.assemble", "--top", str(top), "--out", str(out),
                             *arguments], cwd=ROOT, capture_output=True, text=True)
    return result, out


def extracted(case):
    return ["--extracted", str(CASES / case / "extracted"), "--view", "jqr_b=extracted"]


# reading

def test_continuations_comments_and_case():
    subcircuits = netlist.read_subcircuits(CASES / "common" / "leaf_b.sp")
    assert subcircuits["jqr_b"].ports == ("a", "b", "c", "vss")
    second = subcircuits["jqr_b"].instances[1]
    assert second.nodes == ("b", "c")
    assert second.model == "jqr_unit"
    assert second.params == {"size": "1"}


def test_relative_include_resolved_against_including_file():
    subcircuits = netlist.read_subcircuits(GOOD)
    assert subcircuits["jqr_unit"].file == CASES / "common" / "sub" / "unit.sp"
    assert subcircuits["jqr_unit"].params == {"size": "1"}


def test_element_lines():
    resistor = netlist.parse_instance("R2 OUT VSS r={2*500} ; load")
    assert resistor.kind == "r" and resistor.nodes == ("out", "vss") and resistor.params == {"r": "{2*500}"}
    capacitor = netlist.parse_instance("Cw0 CODE0 CODE1 2.02841e-14")
    assert capacitor.nodes == ("code0", "code1") and capacitor.model == "2.02841e-14"
    source = netlist.parse_instance("ven en_drive 0 pwl(0 0 100n 0 100.1n {vdd})")
    assert source.nodes == ("en_drive", "0") and source.model == "pwl(0 0 100n 0 100.1n {vdd})"
    device = netlist.parse_instance("XMP OUT IN VRING VRING sg13_lv_pmos w=84u l=0.45u ng=12")
    assert device.nodes == ("out", "in", "vring", "vring")
    assert device.model == "sg13_lv_pmos"
    assert device.params == {"w": "84u", "l": "0.45u", "ng": "12"}


def test_project_core_schematic():
    subcircuits = netlist.read_subcircuits(ROOT / "ip" / "core.sp")
    assert subcircuits["jqr_core"].ports == ("vring", "vtune", "code2", "code1", "code0", "tap", "vss")
    stage = subcircuits["jqr_stage"]
    assert [instance.model for instance in stage.instances] == ["sg13_lv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"]


def test_subcircuit_without_ends(tmp_path):
    path = tmp_path / "open.sp"
    path.write_text(".subckt jqr_open A B\nR1 A B 1k\n")
    with pytest.raises(netlist.NetlistError, match="jqr_open has no .ends"):
        netlist.read_subcircuits(path)


# assembling

def test_good_schematic(tmp_path):
    result, out = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "* views: jqr_a=schematic jqr_b=schematic" in text
    assert f".include {CASES / 'common' / 'leaf_b.sp'}" in text
    assert "xb MID OUT TAP VSS JQR_B" in text


def test_good_extracted(tmp_path):
    result, out = run(tmp_path, *extracted("good"))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert f".include {CASES / 'good' / 'extracted' / 'jqr_b.spice'}" in text
    assert "leaf_b.sp" not in text
    assert assemble.read_views(out) == {"jqr_a": "schematic", "jqr_b": "extracted"}


def test_good_extracted_runs_in_ngspice(tmp_path):
    result, out = run(tmp_path, *extracted("good"))
    assert result.returncode == 0, result.stderr
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(
        "assembled top\n.include top.sp\nvdd vdd 0 1\nvin in 0 1\nxtop in out vdd 0 jqr_top\n"
        ".control\nop\nprint v(out)\n.endc\n.end\n")
    simulation = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    assert "v(out) = " in simulation.stdout


def test_good_merged_beside_extracted(tmp_path):
    result, out = run(tmp_path, *extracted("good"), "--merged", str(CASES / "good" / "merged"),
                      "--view", "jqr_a=merged")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert f".include {CASES / 'good' / 'merged' / 'jqr_a.spice'}" in text
    assert f".include {CASES / 'good' / 'extracted' / 'jqr_b.spice'}" in text
    assert "leaf_a.sp" not in text and "leaf_b.sp" not in text
    assert assemble.read_views(out) == {"jqr_a": "merged", "jqr_b": "extracted"}


def test_missing_merged_file(tmp_path):
    out = tmp_path / "top.sp"
    out.write_text("* left from an earlier run\n")
    result, out = run(tmp_path, "--merged", str(CASES / "missing_file"), "--view", "jqr_a=merged")
    assert result.returncode != 0
    assert "jqr_a: the merged view" in result.stderr and "is missing" in result.stderr
    assert "make merged writes it" in result.stderr
    assert not out.exists()


def test_project_schematic(tmp_path):
    result, out = run(tmp_path, top=ROOT / "ip" / "vco.sp")
    assert result.returncode == 0, result.stderr
    assert assemble.read_views(out) == {"jqr_isrc": "schematic", "jqr_core": "schematic",
                                        "jqr_restorer": "schematic"}


@pytest.mark.parametrize("case, words", [
    ("reordered", ["jqr_b", "reordered ports", "a c b vss"]),
    ("missing_port", ["jqr_b", "missing port c"]),
    ("extra_port", ["jqr_b", "extra port d"]),
    ("duplicate_port", ["jqr_b", "duplicate port c"]),
    ("defined_twice", ["jqr_a", "defined twice"]),
])
def test_extracted_view_mismatch(tmp_path, case, words):
    out = tmp_path / "top.sp"
    out.write_text("* left from an earlier run\n")
    result, out = run(tmp_path, *extracted(case))
    assert result.returncode != 0
    for word in words:
        assert word in result.stderr
    assert not out.exists()


def test_defined_twice_in_schematics(tmp_path):
    result, _ = run(tmp_path, top=CASES / "defined_twice" / "top.sp")
    assert result.returncode != 0
    assert "jqr_a is defined twice" in result.stderr
    assert "again.sp" in result.stderr


def test_block_with_no_view(tmp_path):
    result, _ = run(tmp_path, top=CASES / "no_view" / "top.sp")
    assert result.returncode != 0
    assert "jqr_c: no view" in result.stderr


def test_missing_extracted_file(tmp_path):
    result, _ = run(tmp_path, "--extracted", str(CASES / "missing_file"), "--view", "jqr_b=extracted")
    assert result.returncode != 0
    assert "jqr_b: the extracted view" in result.stderr and "is missing" in result.stderr


def test_missing_include(tmp_path):
    result, _ = run(tmp_path, top=CASES / "missing_file" / "top.sp")
    assert result.returncode != 0
    assert "leaf_c.sp: no such file" in result.stderr


def test_wrong_node_count(tmp_path):
    result, _ = run(tmp_path, top=CASES / "node_count" / "top.sp")
    assert result.returncode != 0
    assert "xb has 3 nodes, jqr_b has 4 ports" in result.stderr


def test_view_of_unknown_block(tmp_path):
    result, _ = run(tmp_path, "--view", "jqr_z=extracted")
    assert result.returncode != 0
    assert "jqr_z: --view names no block of jqr_top" in result.stderr


def test_unknown_view(tmp_path):
    result, _ = run(tmp_path, "--view", "jqr_b=layout")
    assert result.returncode != 0
    assert "jqr_b: unknown view layout" in result.stderr
