import numpy as np
import pytest

from clock_records import PERIOD, SUPPLY, printed_figures, trapezoid, write_wrdata
from quietring import post

CURRENT = 250e-6


def write_record(folder, time, out, current):
    write_wrdata(folder / "vco_duty.txt", {"time": time, "v(out)": out, "i(vdd)": current})


def clock_record(high_share):
    time, out = trapezoid(high_share)
    # the supply source's current flows into its positive node, so a drawn current reads negative
    return time, out, np.full_like(time, -CURRENT)


def figures(folder, stop, capsys):
    return printed_figures("vco", folder, stop, capsys)


@pytest.mark.parametrize("high_share", [0.46, 0.5, 0.54])
def test_known_duty_and_power(tmp_path, capsys, high_share):
    time, out, current = clock_record(high_share)
    write_record(tmp_path, time, out, current)
    status, found = figures(tmp_path, time[-1], capsys)
    assert status == 0
    assert found["out_duty_pct"] == pytest.approx(100 * high_share, abs=0.05)
    assert found["f_mhz"] == pytest.approx(64, rel=1e-3)
    assert found["swing_pct"] == pytest.approx(100, abs=0.5)
    assert found["power_mw"] == pytest.approx(1e3 * SUPPLY * CURRENT, rel=1e-3)
    assert "vring_v" not in found


def test_missing_supply_current_is_an_error(tmp_path, capsys):
    time, out, _ = clock_record(0.5)
    write_wrdata(tmp_path / "vco_duty.txt", {"time": time, "v(out)": out})
    status = post.main(["vco", "--stop", str(time[-1]), "--folder", str(tmp_path), "--supply", str(SUPPLY)])
    assert status == 2
    assert "no i(vdd) column" in capsys.readouterr().err


def test_stopped_output_has_no_duty(tmp_path, capsys):
    time = np.linspace(0, 20 * PERIOD, 2001)
    write_record(tmp_path, time, np.full_like(time, SUPPLY), np.full_like(time, -CURRENT))
    status, found = figures(tmp_path, time[-1], capsys)
    assert status == 0
    assert "out_duty_pct" not in found and found["swing_pct"] == 0.0


def test_clock_record_without_vring_is_an_error(tmp_path, capsys):
    time, out, current = clock_record(0.5)
    write_record(tmp_path, time, out, current)
    (tmp_path / "vco_duty.txt").rename(tmp_path / "clock.txt")
    status = post.main(["clock", "--stop", str(time[-1]), "--folder", str(tmp_path), "--supply", str(SUPPLY)])
    assert status == 2
    assert "no v(xbench.xdut.vring) column" in capsys.readouterr().err
