from pathlib import Path

import pytest

from quietring.merge import main, merge, number
from quietring.netlist import logical_lines

CASES = Path(__file__).with_name("cases") / "merge"


def merged(tmp_path, name="fingers.spice"):
    target = tmp_path / "out.spice"
    assert main([str(CASES / name), str(target)]) == 0
    return target.read_text().splitlines()


def params(line):
    return dict(part.split("=") for part in line.split()[6:])


def test_fingers_become_one_device(tmp_path):
    lines = merged(tmp_path)
    pmos = [line for line in lines if "sg13_lv_pmos" in line]
    assert len(pmos) == 1
    assert pmos[0].split()[:6] == ["X0", "A", "G", "VDD", "VDD", "sg13_lv_pmos"]
    values = params(pmos[0])
    assert values["ng"] == "3"
    assert number(values["w"]) == pytest.approx(12e-6)
    assert values["l"] == "0.5u"
    # the finger drawn the other way round brings its drain side to the source
    assert number(values["as"]) == pytest.approx(5.5e-12)
    assert number(values["ad"]) == pytest.approx(3e-12)
    assert number(values["ps"]) == pytest.approx(22e-6)
    assert number(values["pd"]) == pytest.approx(12e-6)


def test_other_gate_stays_apart(tmp_path):
    nmos = [line for line in merged(tmp_path) if "sg13_lv_nmos" in line]
    assert [line.split()[2] for line in nmos] == ["A", "G"]
    assert params(nmos[0])["ng"] == "2"
    assert params(nmos[1])["ng"] == "1"


def test_capacitors_kept(tmp_path):
    lines = merged(tmp_path)
    assert "X6 A B cap_cmim l=8u w=8u" in lines
    assert "Cw0 A B 1.5e-15" in lines
    assert lines[-1] == ".ends block"


def test_counts():
    lines = [text for _, text in logical_lines(CASES / "fingers.spice")]
    _, before, after = merge(lines)
    assert (before, after) == (6, 3)


@pytest.mark.parametrize("name", ["no_subcircuit.spice", "no_mos.spice", "no_length.spice", "absent.spice"])
def test_refused(tmp_path, name):
    assert main([str(CASES / name), str(tmp_path / "out.spice")]) == 2
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("text, value", [("1.33p", 1.33e-12), ("0.5402m", 5.402e-4), ("2e-06", 2e-6),
                                         ("7u", 7e-6), ("1meg", 1e6)])
def test_numbers(text, value):
    assert number(text) == pytest.approx(value)
