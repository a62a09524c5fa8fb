from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from quietring import model
from quietring.modelbench import RING, SimulationError, Setting, Transient, read_echo, read_noise, ring_transistors

CASES = Path(__file__).parent / "cases" / "model"
BOLTZMANN_300K = 4 * 1.380649e-23 * 300


# arithmetic with known answers

def test_charge_balance_gives_the_planned_frequency():
    assert model.frequency(200e-6, 0.0, 0.625e-12) == pytest.approx(64e6)
    assert model.frequency(200e-6, 0.5, 0.625e-12) == pytest.approx(32e6)


def test_node_charge_counts_only_the_input_low_half():
    time = np.arange(1000) * 1e-11
    current = np.where(time < 5e-9, 1e-4, -1e-4)
    charge = model.node_charge(time, current, time < 5e-9)
    assert charge == pytest.approx(0.5e-12, rel=1e-3)


def test_crowbar_share_of_overlapping_pulses():
    time = np.arange(10000) * 1e-12
    pmos = np.where(time < 4e-9, 100e-6, 0.0)[None, :]
    nmos = np.where((time >= 3e-9) & (time < 7e-9), 100e-6, 0.0)[None, :]
    assert model.crowbar_share(time, pmos, nmos, time[None, :] < 3.5e-9) == pytest.approx(0.25, rel=1e-3)
    assert model.crowbar_share(time, pmos, nmos, time[None, :] < 3e-9) == pytest.approx(0.25, rel=1e-3)
    assert model.crowbar_share(time, pmos, nmos, time[None, :] < 2e-9) == pytest.approx(0.5, rel=1e-3)


def test_white_current_on_a_capacitance_moves_the_crossing_as_simulated():
    # one-sided density S sampled at step dt has variance S / (2 dt)
    white, delay, capacitance, slope = 4e-23, 1.5e-9, 1e-12, 2e8
    step = 1e-11
    generator = np.random.default_rng(7)
    samples = generator.normal(0, np.sqrt(white / (2 * step)), size=(20000, int(delay / step)))
    voltage = samples.sum(axis=1) * step / capacitance
    measured = np.var(voltage / slope)
    assert model.crossing_variance(white, delay, capacitance, slope) == pytest.approx(measured, rel=0.05)


def test_accumulated_period_jitter_spectrum():
    carrier, jitter = 64e6, 2e-12
    generator = np.random.default_rng(11)
    excess = np.cumsum(generator.normal(0, jitter, size=2 ** 20))
    frequencies, density = signal.welch(2 * np.pi * carrier * excess, fs=carrier, nperseg=2 ** 16)
    offset = 1e6
    measured = np.interp(offset, frequencies, density) / 2
    expected = model.white_phase_noise(carrier, [jitter ** 2], [offset])[0]
    assert expected == pytest.approx(measured, rel=0.25)


def test_slow_current_at_a_crossing_modulates_the_frequency():
    # a sine of current at the offset, amplitude a, moves every period by gain * a * cos
    carrier, gain, amplitude, offset = 64e6, 5e-6, 2e-7, 1e6
    deviation = carrier ** 2 * gain * amplitude
    sideband = (deviation / offset / 2) ** 2
    density = amplitude ** 2 / 2
    modelled = model.flicker_phase_noise(carrier, [gain], [[density]], [offset])[0]
    assert modelled == pytest.approx(sideband)


def test_source_current_sideband():
    gain, amplitude, offset = 2.4e11, 1e-9, 1e6
    sideband = (gain * amplitude / offset / 2) ** 2
    assert model.source_phase_noise(gain, [amplitude ** 2 / 2], [offset])[0] == pytest.approx(sideband)


def test_restorer_floor_from_edge_jitter():
    carrier, jitter = 64e6, 1e-12
    generator = np.random.default_rng(3)
    rising = generator.normal(0, jitter, size=2 ** 18)
    falling = generator.normal(0, jitter, size=2 ** 18)
    phase = 2 * np.pi * carrier * (rising + falling) / 2
    frequencies, density = signal.welch(phase, fs=carrier, nperseg=2 ** 12)
    measured = np.median(density[(frequencies > 1e6) & (frequencies < 30e6)]) / 2
    assert model.restorer_phase_noise(carrier, [jitter ** 2, jitter ** 2]) == pytest.approx(measured, rel=0.1)


def test_current_gain_from_two_known_frequencies_in_either_order():
    assert model.tuning_current_gain(65e6, 63e6, 204e-6, 196e-6) == pytest.approx(2.5e11)
    assert model.tuning_current_gain(63e6, 65e6, 196e-6, 204e-6) == pytest.approx(2.5e11)
    with pytest.raises(model.ModelError):
        model.tuning_current_gain(65e6, 63e6, 200e-6, 200e-6)


def test_flicker_corner_of_a_one_over_f_law():
    white, flicker = 1e-2, 3e3
    for offset in (1e5, 1e6, 3e6):
        corner = model.flicker_corner(offset, flicker / offset ** 3, white / offset ** 2)
        assert corner == pytest.approx(3e5)


def test_thermal_noise_ratio_of_an_ideal_resistor():
    resistance, temperature = 130e3, 300.0
    density = np.sqrt(BOLTZMANN_300K / resistance)
    assert model.thermal_noise_ratio(density, 0.3 / resistance, 0.3, temperature) == pytest.approx(1.0)
    assert model.thermal_noise_ratio(density / 2, 0.3 / resistance, 0.3, temperature) == pytest.approx(0.5)


# waveforms

def ring_record(frequency=64e6, stop=200e-9, flat=False):
    time = np.arange(0, stop, 20e-12)
    vring = np.full_like(time, 0.55)
    nodes = []
    for index in range(len(RING)):
        # each node lags the previous one by half a period plus a fifth, as an inverting ring
        phase = 2 * np.pi * frequency * time - np.pi * index * (1 + 1 / 5)
        nodes.append(0.275 + (0 if flat else 0.3) * np.sin(phase))
    nodes = np.array(nodes)
    return Transient(Setting(3, 0.6), time, nodes, vring, np.full_like(time, 200e-6), nodes[0], 1.2 - 2 * nodes[0],
                     np.zeros_like(nodes), np.zeros_like(nodes))


def test_oscillation_frequency_of_known_sines():
    oscillation = model.Oscillation(ring_record(64e6))
    assert oscillation.frequency == pytest.approx(64e6, rel=1e-4)
    assert oscillation.ring_current == pytest.approx(200e-6)
    assert oscillation.swing == pytest.approx(0.6, rel=1e-2)


def test_each_node_crosses_twice_a_cycle_after_its_input():
    oscillation = model.Oscillation(ring_record(64e6))
    found = oscillation.ring_crossings()
    assert len(found) == 10
    for _, _, _, slope, delay in found:
        assert slope == pytest.approx(2 * np.pi * 64e6 * 0.3, rel=1e-2)
        assert delay == pytest.approx(1 / 64e6 / 10, rel=1e-2)


def test_flat_record_is_no_oscillation():
    with pytest.raises(model.ModelError):
        model.Oscillation(ring_record(flat=True))


# missing or garbled simulation output

def raw_record(path, names, rows):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    content = ("\n".join(header) + "\nBinary:\n").encode()
    Path(path).write_bytes(content + np.asarray(rows, dtype="<f8").tobytes())


NAMES = ["frequency", "inoise_spectrum", "onoise_m1", "onoise_m1_flicker", "onoise_m1_idid", "onoise_spectrum"]


def test_noise_record_splits_flicker_from_white(tmp_path):
    rows = [[1e6, 1.0, 5.0, 3.0, 4.0, 5.0], [1e7, 1.0, 4.1231, 1.0, 4.0, 4.1231]]
    raw_record(tmp_path / "good.raw", NAMES, rows)
    frequencies, total, flicker = read_noise(tmp_path / "good.raw")
    assert list(frequencies) == [1e6, 1e7]
    assert flicker == pytest.approx([3.0, 1.0])
    assert total ** 2 - flicker ** 2 == pytest.approx([16.0, 16.0], rel=1e-4)


def test_missing_noise_record_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_noise(tmp_path / "absent.raw")


def test_truncated_noise_record_fails(tmp_path):
    raw_record(tmp_path / "cut.raw", NAMES, [[1e6, 1.0, 5.0, 3.0, 4.0, 5.0], [1e7, 1.0, 4.1231, 1.0, 4.0, 4.1231]])
    content = (tmp_path / "cut.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(content[:-12])
    with pytest.raises(SimulationError):
        read_noise(tmp_path / "cut.raw")


def test_noise_record_without_flicker_fails(tmp_path):
    raw_record(tmp_path / "white.raw", ["frequency", "onoise_m1", "onoise_m1_idid", "onoise_spectrum"],
               [[1e6, 4.0, 4.0, 4.0]])
    with pytest.raises(SimulationError):
        read_noise(tmp_path / "white.raw")


def test_noise_record_whose_parts_do_not_add_up_fails(tmp_path):
    raw_record(tmp_path / "odd.raw", NAMES, [[1e6, 1.0, 5.0, 3.0, 4.0, 9.0]])
    with pytest.raises(SimulationError):
        read_noise(tmp_path / "odd.raw")


def test_text_where_a_binary_record_belongs_fails(tmp_path):
    (tmp_path / "text.raw").write_text("Title: test\nNo. Variables: 2\nNo. Points: 1\nValues:\n 0 1e6\n 1.0\n")
    with pytest.raises(SimulationError):
        read_noise(tmp_path / "text.raw")


def test_echo_that_was_never_printed_fails(tmp_path):
    (tmp_path / "run.log").write_text("source_current = 2.0e-4\n")
    assert read_echo(tmp_path / "run.log", "source_current") == pytest.approx(2e-4)
    with pytest.raises(SimulationError):
        read_echo(tmp_path / "run.log", "rhigh_noise")


# ring transistors of a made-up core

def test_ring_transistors_through_the_hierarchy():
    stages = ring_transistors(CASES / "core_hierarchical.sp")
    assert sorted(stages) == sorted(RING)
    assert sorted(path for path, _ in stages["n3"]) == ["xring.xs2.xmn", "xring.xs2.xmp"]
    assert all("xvar" not in path for found in stages.values() for path, _ in found)


def test_ring_transistors_of_a_flat_netlist():
    stages = ring_transistors(CASES / "core_flat.sp")
    assert sorted(path for path, _ in stages["tap"]) == ["x1", "x2", "x3"]


def test_stage_without_nmos_fails():
    with pytest.raises(SimulationError):
        ring_transistors(CASES / "core_missing_nmos.sp")


# the command

def test_model_with_no_inputs_exits_nonzero(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 2


def test_model_with_half_a_setting_exits_nonzero(tmp_path):
    arguments = ["--folder", str(tmp_path), "--header", "h", "--netlist", "n", "--supply", "1.2", "--temp", "27"]
    assert model.main(arguments + ["--code", "3"]) == 2


def test_model_with_a_missing_netlist_fails(tmp_path):
    arguments = ["--folder", str(tmp_path), "--header", str(tmp_path / "h.lib"), "--netlist",
                 str(tmp_path / "absent.sp"), "--supply", "1.2", "--temp", "27"]
    assert model.main(arguments) == 1
