from pathlib import Path

import pytest

from quietring import fixture, startup
from quietring.modelbench import SimulationError, feed_transistors

CASES = Path(__file__).with_name("cases")


def source_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name} "))


@pytest.mark.parametrize("code, levels", [(4, ("1.2", "0", "0")), (3, ("0", "1.2", "1.2"))])
def test_code_drivers_follow_the_load_supply(code, levels):
    text = fixture.deck("t", ["a.lib", "b.sp"], ["tran 1n 10n"], code, 0.6, supply=1.08, load_supply=1.2)
    assert [source_line(text, f"vcode{bit}").split()[-1] for bit in (2, 1, 0)] == list(levels)
    assert source_line(text, "vdd").split()[-1] == "1.08"
    assert source_line(text, "ven").split()[-1] == "1.2"


def test_deck_order_and_start():
    text = fixture.deck("title line", ["a.lib", "b.sp"], ["tran 1n 10n"], 0, 0.3)
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include a.lib", ".include b.sp"]
    assert lines[3].endswith("tb/fixture.sp")
    assert ".ic v(xbench.xdut.tap)=0" in lines
    assert lines.index("tran 1n 10n") < lines.index(".endc")
    assert source_line(text, "vdd").split()[-1] == "{vdd}"
    assert source_line(text, "vtune").split()[-1] == "0.3000"


def test_startup_pulse_edges():
    text = startup.deck("pulse300", ["h", "n"])
    enable = source_line(text, "ven")
    assert enable.endswith("pwl(0 {vdd} 1e-07 {vdd} 1.001e-07 0 4e-07 0 4.001e-07 {vdd})")
    edge = next(edge for edge in startup.EDGES if edge.label == "pulse300")
    assert edge.enable == pytest.approx(400.05e-9)
    assert f"tran 1e-10 {edge.stop:.6g}" in text


def test_startup_ramp_keeps_the_loads_on_the_corner_supply():
    text = startup.deck("ramp", ["h", "n"])
    assert source_line(text, "vdd").endswith("pwl(0 0 1e-06 {vdd})")
    assert source_line(text, "vload").endswith("{vdd}")
    assert source_line(text, "vreference").endswith("pwl(0 0 1e-06 1)")
    assert source_line(text, "ven").endswith("pwl(0 0 5e-06 0 5.0001e-06 {vdd})")


def test_startup_unknown_edge():
    with pytest.raises(ValueError):
        startup.deck("pulse", ["h"])


def test_feed_is_every_cascode_finger():
    assert feed_transistors(CASES / "feed/split.spice") == ["x0", "x1", "x2"]


def test_feed_missing():
    with pytest.raises(SimulationError):
        feed_transistors(CASES / "feed/no_cascode.spice")
