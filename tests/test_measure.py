from pathlib import Path

import numpy as np
import pytest

from quietring import measure

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.2


def write_record(path, time, value):
    with open(path, "w") as handle:
        handle.write(" time            v(out)\n")
        for instant, level in zip(time, value):
            handle.write(f" {instant:.10e}  {level:.10e}\n")
    return path


def square(period, high_share, cycles, step=10e-12, delay=0.0):
    time = np.arange(0, delay + cycles * period, step)
    phase = ((time - delay) % period) / period
    value = np.where((time >= delay) & (phase < high_share), SUPPLY, 0.0)
    return time, value


# known periods
@pytest.mark.parametrize("frequency", [20e6, 64e6, 130e6])
def test_sine_frequency(frequency):
    time = np.arange(0, 40 / frequency, 1 / frequency / 200)
    value = SUPPLY / 2 * (1 + np.sin(2 * np.pi * frequency * time + 0.3))
    result = measure.clock(time, value, SUPPLY)
    assert result.frequency == pytest.approx(frequency, rel=1e-3)
    assert result.swing == pytest.approx(SUPPLY, rel=1e-3)
    assert result.duty == pytest.approx(0.5, abs=0.005)


def test_half_swing_sine_is_half_swing():
    frequency = 64e6
    time = np.arange(0, 40 / frequency, 1 / frequency / 200)
    value = SUPPLY / 2 + SUPPLY / 4 * np.sin(2 * np.pi * frequency * time)
    result = measure.clock(time, value, SUPPLY)
    assert result.swing == pytest.approx(SUPPLY / 2, rel=1e-3)


# unequal high and low times, both orders
@pytest.mark.parametrize("high_share", [0.3, 0.7])
def test_square_duty(high_share):
    period = 1 / 64e6
    time, value = square(period, high_share, 20)
    result = measure.clock(time, value, SUPPLY)
    assert result.duty == pytest.approx(high_share, abs=0.002)
    assert result.frequency == pytest.approx(64e6, rel=1e-3)


def test_swing_is_smallest_of_last_cycles():
    period = 1 / 64e6
    time, value = square(period, 0.5, 20)
    last = time > time[-1] - 3.5 * period
    value = np.where(last & (value > 0), 0.8 * SUPPLY, value)
    result = measure.clock(time, value, SUPPLY)
    assert result.swing == pytest.approx(0.8 * SUPPLY, rel=1e-6)


# stopped clocks are results, not errors
def test_flat_record_has_no_clock(tmp_path):
    time = np.linspace(0, 500e-9, 5001)
    path = write_record(tmp_path / "flat.txt", time, np.full_like(time, 0.6))
    result = measure.clock(time, np.full_like(time, 0.6), SUPPLY)
    assert result.frequency is None and result.swing == 0
    assert measure.main([str(path), "v(out)", "--supply", "1.2", "--stop", "500e-9"]) == 0


def test_flat_record_prints_zero_swing(tmp_path, capsys):
    time = np.linspace(0, 500e-9, 5001)
    path = write_record(tmp_path / "flat.txt", time, np.zeros_like(time))
    measure.main([str(path), "v(out)", "--supply", "1.2"])
    printed = capsys.readouterr().out
    assert "swing_pct = 0.000" in printed
    assert "f_mhz" not in printed


def test_step_then_flat_has_no_clock():
    time = np.linspace(0, 500e-9, 5001)
    value = np.where(time > 100e-9, SUPPLY, 0.0)
    result = measure.clock(time, value, SUPPLY)
    assert result.frequency is None and result.swing == 0


def test_clock_that_stops_early_has_no_clock():
    period = 1 / 64e6
    time, value = square(period, 0.5, 40)
    value = np.where(time > 20 * period, 0.0, value)
    result = measure.clock(time, value, SUPPLY)
    assert result.frequency is None and result.swing == 0


# broken files must fail
@pytest.mark.parametrize("name", ["empty.txt", "truncated_line.txt", "garbled.txt", "error_text.txt"])
def test_broken_file_fails(name):
    with pytest.raises(measure.WaveformError):
        measure.read_wrdata(CASES / name)
    assert measure.main([str(CASES / name), "v(out)", "--supply", "1.2"]) != 0


def test_record_ending_before_stop_fails():
    with pytest.raises(measure.WaveformError):
        measure.read_wrdata(CASES / "ends_early.txt", stop=500e-9)
    assert measure.main([str(CASES / "ends_early.txt"), "v(out)", "--supply", "1.2",
                         "--stop", "500e-9"]) != 0


def test_missing_file_fails(tmp_path):
    assert measure.main([str(tmp_path / "none.txt"), "v(out)", "--supply", "1.2"]) != 0


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    path = write_record(tmp_path / "one.txt", time, time)
    assert measure.main([str(path), "v(tap)", "--supply", "1.2"]) != 0


# start-up
def test_start_time_after_growing_oscillation():
    frequency, enable = 64e6, 100e-9
    time = np.arange(0, 1.5e-6, 50e-12)
    envelope = np.clip((time - enable - 200e-9) / 300e-9, 0, 1)
    value = SUPPLY / 2 * (1 + envelope * np.sin(2 * np.pi * frequency * (time - enable)))
    value = np.where(time < enable, 0.0, value)
    started = measure.start_time(time, value, SUPPLY, enable)
    # full swing (90%) is reached 270 ns after the ramp began
    assert started == pytest.approx(200e-9 + 0.9 * 300e-9, abs=1.5 / frequency)


def test_start_time_skips_a_long_first_pulse():
    period, enable = 1 / 64e6, 100e-9
    time = np.arange(0, 1.2e-6, 20e-12)
    # one 60 ns pulse right after enable, then a steady clock from 200 ns
    value = np.where((time > enable) & (time < enable + 60e-9), SUPPLY, 0.0)
    clocked = time >= 200e-9
    value = np.where(clocked, np.where(((time - 200e-9) % period) < period / 2, SUPPLY, 0.0), value)
    assert measure.start_time(time, value, SUPPLY, enable) == pytest.approx(100e-9, abs=0.1e-9)


def test_start_time_without_clock_is_none():
    time = np.arange(0, 1e-6, 50e-12)
    assert measure.start_time(time, np.zeros_like(time), SUPPLY, 100e-9) is None


def chirp(excess, decay, stop, step=20e-12):
    time = np.arange(0, stop, step)
    instant = 64e6 * (1 + excess * np.exp(-time / decay))
    phase = 2 * np.pi * np.cumsum(instant) * step
    return time, SUPPLY / 2 * (1 + np.sin(phase))


def test_settling_of_a_chirp():
    # frequency starts 10% high and decays with 1 us
    time, value = chirp(0.10, 1e-6, 6e-6)
    error, settled = measure.settling(time, value, SUPPLY, 0.0, 64e6)
    assert error == pytest.approx(0.10 * np.exp(-2.0), abs=0.002)
    assert settled == pytest.approx(np.log(10) * 1e-6, abs=0.1e-6)


def test_settling_is_against_the_reference_not_the_record_end():
    # a 0.5% tail decaying with 40 us is still 0.48% off 2 us after enable
    time, value = chirp(0.005, 40e-6, 2.3e-6)
    error, settled = measure.settling(time, value, SUPPLY, 0.0, 64e6)
    assert error == pytest.approx(0.005 * np.exp(-2e-6 / 40e-6), abs=0.0003)
    assert settled == pytest.approx(0.0, abs=0.1e-6)
    error, _ = measure.settling(time, value, SUPPLY, 0.0, 64e6 * 1.02)
    assert error == pytest.approx((1 + 0.005 * np.exp(-0.05)) / 1.02 - 1, abs=0.0003)


def test_settling_below_the_reference_is_negative():
    time, value = chirp(-0.03, 0.5e-6, 3e-6)
    error, settled = measure.settling(time, value, SUPPLY, 0.0, 64e6)
    assert error == pytest.approx(-0.03 * np.exp(-4.0), abs=0.0005)
    assert settled == pytest.approx(np.log(3) * 0.5e-6, abs=0.1e-6)


def test_settling_never_within_tolerance_is_none():
    time, value = chirp(0.05, 1e-3, 2.5e-6)
    error, settled = measure.settling(time, value, SUPPLY, 0.0, 64e6)
    assert error == pytest.approx(0.05, abs=0.002)
    assert settled is None


def test_settling_without_reference_fails():
    time, value = chirp(0.0, 1e-6, 1e-6)
    with pytest.raises(ValueError):
        measure.settling(time, value, SUPPLY, 0.0, None)
