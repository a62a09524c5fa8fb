import numpy as np
import pytest

from quietring import post

SUPPLY = 1.2
PERIOD = 1 / 64e6
EDGE = 100e-12
CURRENT = 250e-6


def write_record(folder, time, out, current):
    with open(folder / "vco_duty.txt", "w") as handle:
        handle.write(" time            v(out)          i(vdd)\n")
        for instant, level, drawn in zip(time, out, current):
            handle.write(f" {instant:.10e}  {level:.10e}  {drawn:.10e}\n")


def clock_record(high_share, cycles=20, step=10e-12):
    # each period rises through half supply at EDGE / 2 and falls through it a high share later
    time = np.arange(0, cycles * PERIOD, step)
    fall = EDGE / 2 + high_share * PERIOD
    corners = [0, EDGE, fall - EDGE / 2, fall + EDGE / 2, PERIOD]
    out = np.interp(time % PERIOD, corners, [0, SUPPLY, SUPPLY, 0, 0])
    # the supply source's current flows into its positive node, so a drawn current reads negative
    return time, out, np.full_like(time, -CURRENT)


def figures(folder, stop, capsys):
    status = post.main(["vco", "--stop", str(stop), "--folder", str(folder), "--supply", str(SUPPLY)])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return status, {name: float(value) for name, value in values.items()}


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
    with open(tmp_path / "vco_duty.txt", "w") as handle:
        handle.write(" time            v(out)\n")
        for instant, level in zip(time, out):
            handle.write(f" {instant:.10e}  {level:.10e}\n")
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
