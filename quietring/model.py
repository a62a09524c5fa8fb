"""Frequency and phase-noise model of jinquietring at one corner.

The ring runs from a fixed current, so its frequency follows charge balance

    (1) f = I_ring (1 - k_cross) / (N Q_node),  N = 5,

where Q_node is the charge that a stage's PMOS delivers to its node in one
cycle, taken over the half period in which the stage's input is low,

    (2) Q_node = integral of sum_j C_kj(t) dv_j/dt dt,

with C_kj the small-signal capacitance matrix of the ring nodes at the
oscillation frequency, at snapshots of the oscillation (every node held at its
value of that instant). k_cross is the share of the PMOS charge that does not
charge the node in that half period: the through current, the leakage, and
the conduction that starts before the input crosses VRING/2,

    (3) k_cross = 1 - sum integral over input low (i_p - i_n) dt / sum integral i_p dt.

Every ring node crosses VRING/2 twice a cycle. A white current noise of
one-sided density S_w integrates on the node's capacitance C over the stage
delay t_d (from the input's crossing to the node's) and moves the crossing by
that voltage over the slope s:

    (4) sigma_c^2 = S_w t_d / (2 (C s)^2).

The crossings' errors add up in the period, and a white period jitter gives

    (5) L_white(df) = f^3 sum_c sigma_c^2 / df^2.

A slow (flicker) current i at a crossing moves that crossing by h i every
cycle, h = t_d / (C s), and so modulates the frequency:

    (6) L_flicker(df) = f^4 sum_c h_c^2 S_f,c(df) / (2 df^2).

The restorer's first inverter retimes every output edge once, so its white
noise, by (4) at its output's two crossings, leaves a floor that does not
accumulate (its slow noise moves the two edges apart and modulates the duty):

    (7) L_restorer = (2 pi f)^2 (sigma_rise^2 + sigma_fall^2) / (4 f).

The source's output current noise S_I, thermal and flicker, modulates the
frequency through df/dI, taken from two transients with the reference, and so
the source current, 2% above and below nominal:

    (8) L_source(df) = (df/dI)^2 S_I(df) / (2 df^2),  df/dI = (f+ - f-) / (I+ - I-).

The estimate is the sum of (5) to (8). The 1/f^3 corner is where the flicker
terms equal the white ones, read at 1 MHz for a 1/f flicker law:

    (9) f_corner = df (L_flicker + L_source,flicker) / (L_white + L_source,thermal).
"""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from quietring import trim
from quietring.measure import crossings
from quietring.modelbench import RING, Runner, Setting, SimulationError, read_noise

STAGES = 5
BOLTZMANN = 1.380649e-23
OFFSET = 1e6
TARGET = 64e6
SETTLE = 80e-9
TOLERANCE = 0.0025
REFERENCE_STEP = 0.02
SNAPSHOTS = 48
LEVELS = 8
PREDICTION_TUNES = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
START = Setting(3, 0.6)
JOBS = 2


class ModelError(Exception):
    pass


# equations

def frequency(ring_current, crowbar_share, node_charge, stages=STAGES):
    """(1) charge balance of the ring."""
    return ring_current * (1 - crowbar_share) / (stages * node_charge)


def node_charge(time, current, input_low):
    """(2) charge into a node while its stage's input is low, on a uniform periodic grid."""
    step = time[1] - time[0]
    return float(np.sum(current[input_low]) * step)


def crowbar_share(time, pmos, nmos, input_low):
    """(3) share of the PMOS charge that misses the node while the input is low, on a uniform grid."""
    charging = np.sum(np.where(input_low, pmos - nmos, 0.0))
    return float(1 - charging / np.sum(pmos))


def crossing_variance(white, delay, capacitance, slope):
    """(4) timing variance of one crossing from white current noise (A^2/Hz one-sided)."""
    return white * delay / (2 * (capacitance * slope) ** 2)


def white_phase_noise(carrier, variances, offsets):
    """(5) phase noise of accumulated white period jitter."""
    return carrier ** 3 * np.sum(variances) / np.asarray(offsets) ** 2


def timing_gain(delay, capacitance, slope):
    """h of (6): crossing shift per ampere of slow current."""
    return delay / (capacitance * slope)


def flicker_phase_noise(carrier, gains, flicker, offsets):
    """(6) phase noise of slow currents at the crossings; flicker is [crossing][offset] in A^2/Hz."""
    gains = np.asarray(gains)[:, None]
    return carrier ** 4 * np.sum(gains ** 2 * np.asarray(flicker), axis=0) / (2 * np.asarray(offsets) ** 2)


def restorer_phase_noise(carrier, variances):
    """(7) floor from the restorer's retiming of each output edge."""
    return (2 * np.pi * carrier) ** 2 * np.sum(variances) / (4 * carrier)


def source_phase_noise(gain, current_noise, offsets):
    """(8) phase noise of the source current through df/dI."""
    return gain ** 2 * np.asarray(current_noise) / (2 * np.asarray(offsets) ** 2)


def tuning_current_gain(f_plus, f_minus, i_plus, i_minus):
    """df/dI of (8) from two runs."""
    if i_plus == i_minus:
        raise ModelError("the two source currents are equal, so df/dI is undefined")
    return (f_plus - f_minus) / (i_plus - i_minus)


def flicker_corner(offset, flicker, white):
    """(9) offset where the 1/f^3 part meets the 1/f^2 part, for a 1/f flicker law."""
    return offset * flicker / white


def dbc(value):
    return 10 * np.log10(value)


def thermal_noise_ratio(density, current, voltage, temperature):
    """Noise of a resistor from .noise over its 4kT/R, both as A/rtHz."""
    return density / np.sqrt(4 * BOLTZMANN * temperature * current / voltage)


# waveform measurements

class Oscillation:
    """Steady figures of a transient, over its whole cycles after SETTLE."""

    def __init__(self, record):
        self.record = record
        time = record.time
        steady = time >= SETTLE
        self.vring_mean = float(np.mean(record.vring[steady]))
        self.level = self.vring_mean / 2
        self.slope = np.gradient(record.nodes, time, axis=1)
        self.edges = []
        for index in range(STAGES):
            rising, falling = crossings(time, record.nodes[index], self.level, 0.1 * self.level)
            self.edges.append((rising[rising >= SETTLE], falling[falling >= SETTLE]))
        rising = self.edges[2][0]
        if len(rising) < 6:
            raise ModelError(f"{record.setting.name}: fewer than six steady cycles, the ring is not oscillating")
        self.start, self.end = rising[0], rising[-1]
        self.cycles = len(rising) - 1
        self.period = (self.end - self.start) / self.cycles
        self.frequency = 1 / self.period
        self.window = (time >= self.start) & (time <= self.end)
        self.ring_current = self.mean(record.source_current)
        self.swing = float(np.mean([np.ptp(node[self.window]) for node in record.nodes]))

    def mean(self, value):
        grid = np.linspace(self.start, self.end, 20001)
        return float(np.trapezoid(np.interp(grid, self.record.time, value), grid) / (self.end - self.start))

    def crowbar(self):
        grid = np.linspace(self.start, self.end, 40000, endpoint=False)
        pmos = np.array([np.interp(grid, self.record.time, value) for value in self.record.pmos_current])
        nmos = np.array([np.interp(grid, self.record.time, value) for value in self.record.nmos_current])
        nodes = np.array([np.interp(grid, self.record.time, value) for value in self.record.nodes])
        input_low = np.roll(nodes, 1, axis=0) < self.level
        return crowbar_share(grid, pmos, nmos, input_low)

    def snapshot(self, instant):
        return [float(np.interp(instant, self.record.time, node)) for node in self.record.nodes]

    def derivative(self, instant):
        return [float(np.interp(instant, self.record.time, slope)) for slope in self.slope]

    def last_cycle(self):
        """Start of the last whole cycle, a rising crossing of the first node."""
        rising = self.edges[0][0]
        return float(rising[rising <= self.end - self.period][-1])

    def ring_crossings(self):
        """(node index, edge, time, slope, delay) of each ring node's crossings in the last whole cycle.

        The cycle is taken a quarter period early, so the first node's rise at
        its start is inside it and the next one, a period later, is not.
        """
        start = self.last_cycle()
        found = []
        for index in range(STAGES):
            previous = (index - 1) % STAGES
            for edge, own, feeding in (("rise", 0, 1), ("fall", 1, 0)):
                times = self.edges[index][own]
                times = times[(times >= start - self.period / 4) & (times < start + 3 * self.period / 4)]
                if len(times) != 1:
                    raise ModelError(f"node {RING[index]} has {len(times)} {edge} crossings in one cycle")
                instant = float(times[0])
                inputs = self.edges[previous][feeding]
                inputs = inputs[inputs < instant]
                if not len(inputs):
                    raise ModelError(f"no input crossing before the {edge} of node {RING[index]}")
                slope = abs(float(np.interp(instant, self.record.time, self.slope[index])))
                found.append((index, edge, instant, slope, instant - float(inputs[-1])))
        return found

    def restorer_crossings(self, supply):
        """(edge, time, slope, delay) of the restorer's first-inverter output at half the supply."""
        time = self.record.time
        feedback, driven = self.record.restorer_output, self.record.restorer_input
        input_level = self.mean(driven)
        input_swing = np.ptp(driven[self.window])
        in_rising, in_falling = crossings(time, driven, input_level, 0.1 * input_swing)
        out_rising, out_falling = crossings(time, feedback, supply / 2, 0.05 * supply)
        slope = np.gradient(feedback, time)
        start = self.last_cycle()
        found = []
        for edge, outputs, inputs in (("rise", out_rising, in_falling), ("fall", out_falling, in_rising)):
            outputs = outputs[(outputs >= start - self.period / 4) & (outputs < start + 3 * self.period / 4)]
            if len(outputs) != 1:
                raise ModelError(f"the restorer output has {len(outputs)} {edge} crossings in one cycle")
            instant = float(outputs[0])
            before = inputs[inputs < instant]
            if not len(before):
                raise ModelError(f"no restorer input crossing before its output {edge}")
            found.append((edge, instant, abs(float(np.interp(instant, time, slope))), instant - float(before[-1])))
        return found


# simulations for each step

def rise_snapshots(oscillation, index, levels):
    """Ring voltages where node index passes each level on its rise in the last whole cycle."""
    time = oscillation.record.time
    node = oscillation.record.nodes[index]
    start = oscillation.last_cycle()
    cycle = (time >= start) & (time <= start + oscillation.period)
    snapshots = []
    for level in levels:
        candidates = np.nonzero(cycle[:-1] & (node[:-1] < level) & (node[1:] >= level))[0]
        if not len(candidates):
            raise ModelError(f"node {RING[index]} never rises through {level:.3f} V")
        sample = candidates[0]
        fraction = (level - node[sample]) / (node[sample + 1] - node[sample])
        instant = time[sample] + fraction * (time[sample + 1] - time[sample])
        values = oscillation.snapshot(instant)
        values[index] = level
        snapshots.append(values)
    return snapshots


def predicted_frequencies(runner, oscillation):
    """Frequency of every code and tuning voltage from C(v) of one node, anchored on the start run.

    The self capacitance of the middle node is integrated along its rise at
    each code (tuning at the start run's) and at each tuning voltage (code
    at the start run's); each change in charge is added to the start run's
    measured charge per node and cycle.
    """
    levels = np.linspace(0.02, 0.98, LEVELS) * oscillation.vring_mean
    snapshots = rise_snapshots(oscillation, 2, levels)
    names = [f"vhold{index}" for index in range(STAGES)] + ["vtune", "vcode2", "vcode1", "vcode0"]
    drive = [0, 0, 1, 0, 0, 0, 0, 0, 0]
    combinations = [(code, START.tune) for code in range(8)]
    combinations += [(START.code, tune) for tune in PREDICTION_TUNES if tune != START.tune]
    runs = []
    for code, tune in combinations:
        levels_high = Setting(code, tune).bits(runner.supply)
        for snapshot in snapshots:
            runs.append((snapshot + [tune] + levels_high, drive, ["vhold2"], names))
    results = runner.small_signal("prediction", START, oscillation.vring_mean, runs, TARGET)
    charge = {}
    for number, combination in enumerate(combinations):
        capacitance = [row[0] for row in results[number * LEVELS:(number + 1) * LEVELS]]
        charge[combination] = float(np.trapezoid(capacitance, levels))
    measured = oscillation.ring_current / (STAGES * oscillation.frequency)
    base = charge[(START.code, START.tune)]

    def predicted(code, tune):
        change = charge[(code, START.tune)] - base
        change += np.interp(tune, PREDICTION_TUNES, [charge[(START.code, step)] for step in PREDICTION_TUNES]) - base
        return oscillation.ring_current / (STAGES * (measured + change))

    return predicted


def search(runner):
    """The 64 MHz setting: predicted from C(v), then set by at most three transients."""
    start = Oscillation(runner.transient(START))
    predicted = predicted_frequencies(runner, start)
    table = {code: (predicted(code, trim.TUNE_LOW), predicted(code, trim.TUNE_HIGH)) for code in range(8)}
    code, _ = trim.best_code(table)
    grid = trim.grid(step=0.05)
    curve = [(tune, predicted(code, tune)) for tune in grid]
    tune = trim.tuning_for(curve)
    print(f"start_f_mhz = {start.frequency / 1e6:.4f}")
    print(f"predicted_code = {code}")
    print(f"predicted_vtune_v = {tune:.4f}")

    tried = []
    for attempt in range(3):
        oscillation = Oscillation(runner.transient(Setting(code, round(tune, 4))))
        tried.append((tune, oscillation))
        if abs(oscillation.frequency / TARGET - 1) <= TOLERANCE:
            break
        if len(tried) == 1:
            ratio = oscillation.frequency / predicted(code, tune)
            following = trim.tuning_for([(step, ratio * value) for step, value in curve])
        else:
            (tune_a, run_a), (tune_b, run_b) = tried[-2], tried[-1]
            if run_b.frequency == run_a.frequency:
                break
            following = tune_b + (TARGET - run_b.frequency) * (tune_b - tune_a) / (run_b.frequency - run_a.frequency)
        following = min(max(following, trim.TUNE_LOW), trim.TUNE_HIGH)
        if abs(following - tune) < 1e-4:
            break
        tune = following
    _, chosen = min(tried, key=lambda item: abs(item[1].frequency - TARGET))
    if abs(chosen.frequency / TARGET - 1) > 0.01:
        print(f"note: 64 MHz not reached, the model runs at {chosen.frequency / 1e6:.3f} MHz", file=sys.stderr)
    return chosen


def trajectory_charge(runner, oscillation):
    """(2) for every node, from the capacitance matrix along one cycle driven by dv/dt."""
    start = oscillation.last_cycle()
    instants = start + oscillation.period * (np.arange(SNAPSHOTS) + 0.5) / SNAPSHOTS
    scale = 1e-9
    runs = []
    for instant in instants:
        amplitudes = [value * scale for value in oscillation.derivative(instant)]
        runs.append((oscillation.snapshot(instant), amplitudes, [f"vhold{index}" for index in range(STAGES)], None))
    results = runner.small_signal("trajectory", oscillation.record.setting, oscillation.vring_mean, runs,
                                  oscillation.frequency)
    current = np.array(results).T / scale

    # capacitive currents on a fine periodic grid, the input's level from the transient
    fine = start + oscillation.period * np.arange(4000) / 4000
    phase = np.concatenate([instants - oscillation.period, instants, instants + oscillation.period])
    charges = []
    for index in range(STAGES):
        value = np.interp(fine, phase, np.tile(current[index], 3))
        feeding = np.interp(fine, oscillation.record.time, oscillation.record.nodes[(index - 1) % STAGES])
        charges.append(node_charge(fine, value, feeding < oscillation.level))
    return charges


def crossing_capacitance(runner, oscillation, ring_crossings):
    runs = []
    for index, _, instant, _, _ in ring_crossings:
        snapshot = oscillation.snapshot(instant)
        snapshot[index] = oscillation.level
        drive = [float(node == index) for node in range(STAGES)]
        runs.append((snapshot, drive, [f"vhold{index}"], None))
    results = runner.small_signal("crossings", oscillation.record.setting, oscillation.vring_mean, runs,
                                  oscillation.frequency)
    return [row[0] for row in results]


def crossing_noise(runner, oscillation, ring_crossings):
    runs = []
    for index, _, instant, _, _ in ring_crossings:
        snapshot = oscillation.snapshot(instant)
        snapshot[index] = oscillation.level
        runs.append((snapshot, None, f"sense{index}"))
    return runner.noise("crossing_noise", oscillation.record.setting, oscillation.vring_mean, runs,
                        oscillation.frequency)


def restorer_runs(runner, oscillation, restorer_crossings):
    """Capacitance and noise of the restorer's first-inverter output, held at each crossing."""
    names = [f"vhold{index}" for index in range(STAGES)] + ["vholdfb"]
    level = runner.supply / 2
    capacitance_runs, noise_runs = [], []
    for _, instant, _, _ in restorer_crossings:
        snapshot = oscillation.snapshot(instant) + [level]
        capacitance_runs.append((snapshot, [0] * STAGES + [1], ["vholdfb"], names))
        noise_runs.append((snapshot, names, "sensefb"))
    setting = oscillation.record.setting
    capacitance = runner.small_signal("restorer_capacitance", setting, oscillation.vring_mean, capacitance_runs,
                                      oscillation.frequency, hold_feedback=True)
    noise = runner.noise("restorer_noise", setting, oscillation.vring_mean, noise_runs, oscillation.frequency,
                         hold_feedback=True)
    return [row[0] for row in capacitance], noise


def current_gain(runner, setting):
    plus, minus = runner.parallel(
        lambda step: Oscillation(runner.transient(Setting(setting.code, setting.tune, 1 + step), devices=False)),
        (REFERENCE_STEP, -REFERENCE_STEP))
    return tuning_current_gain(plus.frequency, minus.frequency, plus.ring_current, minus.ring_current), plus, minus


def white_and_flicker(raw_offsets, raw_carrier):
    offsets, total, flicker = read_noise(raw_offsets)
    _, carrier_total, carrier_flicker = read_noise(raw_carrier)
    white = float(carrier_total[0] ** 2 - carrier_flicker[0] ** 2)
    return offsets, white, flicker ** 2


def at_offset(offsets, values, offset=OFFSET):
    return float(np.exp(np.interp(np.log(offset), np.log(offsets), np.log(values))))


# the model bench

def check_resistors(runner, temperature):
    for name, (current, density) in runner.resistor_noise().items():
        ratio = thermal_noise_ratio(density, current, 0.3, temperature)
        print(f"{name}_noise_ratio = {ratio:.4f}")
        if not 0.9 <= ratio <= 1.1:
            raise ModelError(f"{name} gives {ratio:.3f} of its 4kT/R noise in .noise, so the model cannot rely on it")


def run(runner, temperature, folder, fixed=None):
    check_resistors(runner, temperature)
    oscillation = search(runner) if fixed is None else Oscillation(runner.transient(fixed))
    setting = oscillation.record.setting
    carrier = oscillation.frequency
    ring_crossings = oscillation.ring_crossings()
    edges = oscillation.restorer_crossings(runner.supply)

    with ThreadPoolExecutor(max_workers=6) as pool:
        gain_job = pool.submit(current_gain, runner, setting)
        charge_job = pool.submit(trajectory_charge, runner, oscillation)
        capacitance_job = pool.submit(crossing_capacitance, runner, oscillation, ring_crossings)
        noise_job = pool.submit(crossing_noise, runner, oscillation, ring_crossings)
        restorer_job = pool.submit(restorer_runs, runner, oscillation, edges)
        source_job = pool.submit(runner.source_noise, oscillation.vring_mean)
        gain, plus, minus = gain_job.result()
        charges = charge_job.result()
        capacitances = capacitance_job.result()
        noise_files = noise_job.result()
        restorer_capacitances, restorer_files = restorer_job.result()
        source_current, source_file = source_job.result()

    # (1) to (3)
    crowbar = oscillation.crowbar()
    charge = float(np.mean(charges))
    modelled = frequency(oscillation.ring_current, crowbar, charge)
    error = abs(modelled / carrier - 1) * 100

    # (4) to (6)
    offsets = None
    variances, gains, flickers = [], [], []
    for (index, edge, _, slope, delay), capacitance, files in zip(ring_crossings, capacitances, noise_files):
        grid, white, flicker = white_and_flicker(*files)
        if offsets is not None and not np.allclose(grid, offsets):
            raise ModelError("the noise runs were taken at different offsets")
        offsets = grid
        variances.append(crossing_variance(white, delay, capacitance, slope))
        gains.append(timing_gain(delay, capacitance, slope))
        flickers.append(flicker)
    stages_white = white_phase_noise(carrier, variances, offsets)
    stages_flicker = flicker_phase_noise(carrier, gains, flickers, offsets)

    # (7)
    restorer_variances = []
    for (_, _, slope, delay), capacitance, files in zip(edges, restorer_capacitances, restorer_files):
        _, white, _ = white_and_flicker(*files)
        restorer_variances.append(crossing_variance(white, delay, capacitance, slope))
    restorer = np.full(len(offsets), restorer_phase_noise(carrier, restorer_variances))

    # (8)
    source_offsets, source_total, source_flicker = read_noise(source_file)
    if not np.allclose(source_offsets, offsets):
        raise ModelError("the source noise was taken at other offsets than the ring's")
    source_thermal = source_phase_noise(gain, source_total ** 2 - source_flicker ** 2, offsets)
    source_flicker_term = source_phase_noise(gain, source_flicker ** 2, offsets)

    # (9) and the sum
    total = stages_white + stages_flicker + restorer + source_thermal + source_flicker_term
    corner = flicker_corner(OFFSET, at_offset(offsets, stages_flicker + source_flicker_term),
                            at_offset(offsets, stages_white + source_thermal))

    with open(Path(folder) / "pn_offsets.csv", "w") as handle:
        handle.write("offset_hz,stages_white,stages_flicker,restorer,source_thermal,source_flicker,total\n")
        for row in zip(offsets, stages_white, stages_flicker, restorer, source_thermal, source_flicker_term, total):
            handle.write(f"{row[0]:.6g}," + ",".join(f"{dbc(value):.3f}" for value in row[1:]) + "\n")

    source_term = at_offset(offsets, source_thermal + source_flicker_term)
    figures = [
        ("code", setting.code, "d"), ("vtune_v", setting.tune, ".4f"),
        ("f_setting_mhz", carrier / 1e6, ".4f"), ("freq_model_mhz", modelled / 1e6, ".4f"),
        ("freq_error_pct", error, ".3f"),
        ("ring_current_ua", oscillation.ring_current * 1e6, ".2f"), ("vring_v", oscillation.vring_mean, ".4f"),
        ("swing_v", oscillation.swing, ".4f"), ("node_charge_pc", charge * 1e12, ".4f"),
        ("crowbar_pct", crowbar * 100, ".3f"),
        ("crossing_capacitance_ff", np.mean(capacitances) * 1e15, ".1f"),
        ("crossing_slope_v_per_ns", np.mean([row[3] for row in ring_crossings]) * 1e-9, ".4f"),
        ("stage_delay_ns", np.mean([row[4] for row in ring_crossings]) * 1e9, ".4f"),
        ("source_current_ua", source_current * 1e6, ".2f"),
        ("dfdi_mhz_per_ua", gain * 1e-12, ".4f"),
        ("source_noise_1m_a2_per_hz", at_offset(source_offsets, source_total ** 2), ".3e"),
        ("pn_stages_1m_dbc_hz", dbc(at_offset(offsets, stages_white + stages_flicker)), ".2f"),
        ("pn_stages_white_1m_dbc_hz", dbc(at_offset(offsets, stages_white)), ".2f"),
        ("pn_stages_flicker_1m_dbc_hz", dbc(at_offset(offsets, stages_flicker)), ".2f"),
        ("pn_restorer_1m_dbc_hz", dbc(restorer[0]), ".2f"),
        ("pn_source_thermal_1m_dbc_hz", dbc(at_offset(offsets, source_thermal)), ".2f"),
        ("pn_source_flicker_1m_dbc_hz", dbc(at_offset(offsets, source_flicker_term)), ".2f"),
        ("pn_source_1m_dbc_hz", dbc(source_term), ".2f"),
        ("flicker_corner_khz", corner / 1e3, ".1f"),
        ("pn_1m_dbc_hz", dbc(at_offset(offsets, total)), ".2f"),
        ("transients", runner.transients, "d"),
    ]
    print("note: the phase noise is an estimate: ngspice has no periodic noise analysis, so each term comes"
          " from .noise at the crossings and at the source's operating point", file=sys.stderr)
    for name, value, form in figures:
        print(f"{name} = {value:{form}}")


def main(argv=None):
    environment = os.environ.get
    parser = argparse.ArgumentParser(description="Frequency and phase-noise model at one corner.")
    parser.add_argument("--folder", default=environment("SIGNOFF_DIR"))
    parser.add_argument("--header", default=environment("SIGNOFF_HEADER"), help="corner models, temperature and supply")
    parser.add_argument("--netlist", default=environment("SIGNOFF_NETLIST"), help="jqr_isrc, jqr_core and jqr_restorer")
    parser.add_argument("--supply", type=float, default=environment("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=environment("SIGNOFF_TEMP"), help="degrees C")
    parser.add_argument("--code", type=int, help="a fixed setting in place of the 64 MHz search, with --vtune")
    parser.add_argument("--vtune", type=float)
    arguments = parser.parse_args(argv)
    for name in ("folder", "header", "netlist", "supply", "temp"):
        if getattr(arguments, name) is None:
            print(f"error: no --{name} and no SIGNOFF_ value for it; run this through signoff or name it", file=sys.stderr)
            return 2
    if (arguments.code is None) != (arguments.vtune is None):
        print("error: --code and --vtune go together", file=sys.stderr)
        return 2
    fixed = None if arguments.code is None else Setting(arguments.code, arguments.vtune)
    jobs = int(environment("JQR_JOBS", JOBS))

    try:
        # the runs happen in folders of their own, so every path is made absolute
        header, netlist = (str(Path(name).resolve()) for name in (arguments.header, arguments.netlist))
        runner = Runner(Path(arguments.folder).resolve(), header, netlist, float(arguments.supply), jobs)
        run(runner, float(arguments.temp) + 273.15, arguments.folder, fixed)
    except (SimulationError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
