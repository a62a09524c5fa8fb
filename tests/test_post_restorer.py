import numpy as np
import pytest

from clock_records import PERIOD, SUPPLY, printed_figures, trapezoid, write_wrdata
from quietring import post


def write_record(folder, time, value):
    write_wrdata(folder / "restorer_duty.txt", {"time": time, "v(out)": value})


def figures(folder, stop, capsys):
    return printed_figures("restorer", folder, stop, capsys)


@pytest.mark.parametrize("high_share", [0.45, 0.5, 0.53])
def test_known_duty(tmp_path, capsys, high_share):
    time, value = trapezoid(high_share)
    write_record(tmp_path, time, value)
    status, found = figures(tmp_path, time[-1], capsys)
    assert status == 0
    assert found["out_duty_pct"] == pytest.approx(100 * high_share, abs=0.05)
    assert found["f_mhz"] == pytest.approx(64, rel=1e-3)
    assert found["swing_pct"] == pytest.approx(100, abs=0.5)


def test_swapped_edges_give_the_complement(tmp_path, capsys):
    time, value = trapezoid(0.45)
    write_record(tmp_path, time, SUPPLY - value)
    status, found = figures(tmp_path, time[-1], capsys)
    assert status == 0
    assert found["out_duty_pct"] == pytest.approx(55, abs=0.05)


def test_stopped_output_has_no_duty(tmp_path, capsys):
    time = np.linspace(0, 20 * PERIOD, 2001)
    write_record(tmp_path, time, np.full_like(time, SUPPLY))
    status, found = figures(tmp_path, time[-1], capsys)
    assert status == 0
    assert found == {"swing_pct": 0.0}


def test_missing_record_fails(tmp_path, capsys):
    status = post.main(["restorer", "--stop", "1e-6", "--folder", str(tmp_path), "--supply", str(SUPPLY)])
    assert status != 0
    assert "restorer_duty.txt" in capsys.readouterr().err


def test_short_record_fails(tmp_path, capsys):
    time, value = trapezoid(0.5)
    write_record(tmp_path, time, value)
    status = post.main(["restorer", "--stop", str(2 * time[-1]), "--folder", str(tmp_path), "--supply", str(SUPPLY)])
    assert status != 0
    assert "before" in capsys.readouterr().err


def test_stop_time_is_required(tmp_path, capsys):
    time, value = trapezoid(0.5)
    write_record(tmp_path, time, value)
    status = post.main(["restorer", "--folder", str(tmp_path), "--supply", str(SUPPLY)])
    assert status != 0
