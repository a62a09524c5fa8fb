from pathlib import Path

import pytest

from quietring.restorer_loop import LoopError, opened

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases") / "restorer_loop"


def cut_lines(lines):
    return [line for line in lines if " return " in f" {line} "]


def test_schematic_cut_at_the_last_tee_segment():
    lines, cut = opened(ROOT / "ip/restorer.sp")
    assert cut == "xfeedback.xr6"
    assert cut_lines(lines) == ["x_xfeedback_xr6 xfeedback_m4 return 0 rhigh w=0.5u l=40u"]
    # the inverter still drives fb, and the ports reach the deck's nets
    assert any(line.startswith("x_xinput_xmp1 fb a xinput_ps vdd ") for line in lines)


def test_flat_extraction_cut_found_by_connection():
    lines, cut = opened(CASES / "flat.spice")
    assert cut == "x4"
    assert cut_lines(lines) == ["x_x4 m1 return 0 rhigh w=0.5u l=40u"]
    assert "c_cw0 fb 0 1.5e-15" in lines
    assert len(lines) == 10


@pytest.mark.parametrize("name", ["no_tee_end.spice", "two_on_fb.spice"])
def test_tee_end_not_found_once(name):
    with pytest.raises(LoopError):
        opened(CASES / name)


def test_missing_netlist():
    with pytest.raises(LoopError):
        opened(CASES / "absent.spice")
