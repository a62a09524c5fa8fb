# jinquietring

jinquietring is a 64 MHz ring oscillator on IHP SG13G2 that clocks a wearable sensor hub. Five
inverters run at full bias from a floating supply, VRING, which a cascoded PMOS source feeds with
200 uA mirrored 1:20 from a 10 uA reference. The stages are never starved, so their gm and swing
stay high and the frequency follows the source current rather than the supply. Frequency is tuned
by load capacitance only: an inversion-mode varactor (sg13_lv_pmos with source, drain and n-well on
VTUNE, gate on the ring node) on every node for the fine range, and a 3-bit binary cap_cmim bank
switched by nMOS for the coarse range. An AC-coupled inverter, self-biased through a tee of rhigh
and a MIM, restores a ring node to a full-swing clock. The main figure is phase noise at 1 MHz
offset.

```
 IREF (10 uA sink) --+
 EN -----------------+--> jqr_isrc --- VRING (200 uA) ----------+
                          1:20 cascoded PMOS mirror,            |
                          RC-filtered mirror gate               v
                                                  +-------------------------------+
 VTUNE (0.3 to 0.9 V) --------------------------->| jqr_core (drawn)              |
 CODE2 CODE1 CODE0 ------------------------------>|  jqr_ring: 5 inverters N1..N5 |
                                                  |   with a varactor per node    |
                                                  |  jqr_bank: 3-bit MIM bank on  |
                                                  |   every node, nMOS switches   |
                                                  +--------------+----------------+
                                                                 | TAP (N1)
 EN --------------------------------------------------------> jqr_restorer
                                                   AC coupling, inverter self-biased
                                                   through an rhigh-MIM tee, buffer chain
                                                                 |
                                                                OUT --> 4 x sg13g2_inv_1
```

## Results

Figures from the CI run of this revision (`.ci/run` on a clean clone with an empty HOME, which
ran `signoff run signoff/core.toml` and `signoff run signoff/jinquietring.toml` through `make
test`). "Extracted core" means the drawn jqr_core (ring, varactors and bank), extracted with its
wiring capacitance (`parasitics = "c"`), inside the schematics of the source, the restorer and the
fixture's cells, which are not drawn yet. "Core alone" is the extracted core fed by the bench of
`tb/core_span.sp`. `signoff/jinquietring.toml` ended SIGNOFF PASS, and `signoff/core.toml` ended
SIGNOFF OPEN on its one failure, the coarse span, which stands in `signoff/pending` and is
recorded as out of reach. signoff's table of values marks these figures "schematic", and its note on the
mismatch row says "met on the schematic". The source, the restorer and the fixture's cells do run
as schematics, but the netlist of each run, read in `cells.spice` of the clock bench's tt run and
its first mismatch sample, holds the extracted jqr_core, the same as `signoff/core.toml` checks.

| figure | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| output swing at code 4, 0.6 V (% of VDD) | at least 90 | 101.03 | 101.77 | 100.43 | extracted core |
| 64 MHz inside the chosen code's live window (MHz) | at least 0 | 6.75 | 4.55 | 4.57 | extracted core |
| fine-tuning gain at 64 MHz (MHz/V) | 10 to 40 | 31.7 | 32.2 | 29.8 | extracted core |
| frequency pushing at 64 MHz (%/V) | at most 10 | 1.79 | 1.72 | 1.99 | extracted core |
| start-up from EN, worst of four enable edges (us) | at most 2 | 0.182 | 0.227 | 0.135 | extracted core |
| frequency error 2 us after an enable edge, worst of four (%) | at most 1 | 0.142 | 0.179 | 0.172 | extracted core |
| output duty at 64 MHz (%) | 45 to 55 | 51.05 | 51.58 | 50.86 | extracted core |
| supply power (mW) | at most 0.7, at tt | 0.273 | 0.232 (printed) | 0.378 (printed) | extracted core |
| restorer loop phase margin (deg) | at least 60 | 69.7 | 67.0 | 71.4 | extracted core |
| restorer loop unity-gain frequency (MHz) | at most 12.8 | 5.23 | 3.66 | 8.06 | extracted core |
| largest code step over the fine ranges (%) | at most 70 | 48.7 | 65.9 | 42.4 | extracted core |
| frequency sigma/mean under mismatch, 20 samples (stretch) | at most 2% | 0.34% | | | extracted core |
| coarse span f(code 0) / f(code 7) at 0.6 V | at least 1.8 | 1.778 (missed) | 1.955 | 1.615 (missed) | core alone |
| largest voltage across an off bank switch (V) | at most 1.5 | 1.011 | 1.118 | 0.869 | core alone |
| phase noise at 1 MHz, estimate (dBc/Hz) | at most -105 | -114.40 | -114.53 | -114.15 | model |
| phase noise at 1 MHz, typical (stretch, dBc/Hz) | at most -112 | -114.40 | | | model |
| model frequency against the extracted transistors (%) | within 3 | 0.31 | 0.26 | 0.87 | model |
| source term of the phase-noise estimate at 1 MHz (dBc/Hz) | at most -115 | -117.29 | -117.16 | -117.41 | model |

The coarse span misses 1.8 at tt and ff_hot; the attempts to meet it, and the trade against the
fine gain and the code step that stopped them, are in `doc/failures.rst` ("Coarse span at ff_hot"),
with their records in `doc/attempts/`, which `signoff/core.toml` names as the row's
`out_of_reach`.
The rows `coarse_step`, `enable_error`, `restorer_crossover` and `source_noise_term` are the
project's own, beside the specification's. The model's figures come from the `model` testbench at
each corner, which simulates the same extracted core with the source and the restorer; the phase
noise is an estimate (`doc/model.rst`). The full table with minimum, typical and maximum, each with
its view and run, is in the datasheet, `doc/datasheet.rst`.

The same runs print, beside the rows:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| frequency at code 4, 0.6 V (MHz) | 60.36 | 56.81 | 64.04 |
| VRING (V) | 0.549 | 0.604 | 0.481 |
| code and VTUNE for 64 MHz | 3, 0.645 V | 2, 0.747 V | 5, 0.466 V |
| live window of the chosen code (V) | 0.30 to 0.90 | 0.39 to 0.90 | 0.30 to 0.81 |
| mirror VSD - VDSAT, least over the last cycles (mV) | 64 | 89 | 36 |
| cascode VSD - VDSAT, least over the last cycles (mV) | 290 | 124 | 464 |
| filter resistor leakage drop (mV) | 0.34 | 0.22 | 0.43 |
| longest time to settle within 1% after an enable edge (us) | 0.75 | 0.88 | 0.66 |
| transients of the trim search | 78 | 77 | 77 |

![Fine-tuning gain against VTUNE](doc/tuning_gain.png)

The local gain against VTUNE at the chosen code and both neighbours, from the trim search's 30 mV
sweep in the same CI run (extracted core). A code's live window is where the gain keeps one sign
and is at least 10 MHz/V (the dashed line): at ss_cold the windows open at 0.36 to 0.39 V, and at
ff_hot they close at 0.81 to 0.84 V.

![Phase-noise estimate against offset](doc/phase_noise.png)

The model's estimate against offset at the three corners, with its terms at tt (`make phase-noise`,
model on the extracted core). The source's white noise dominates below about 200 kHz, where the
reference branch's noise is less filtered, and the stages' white noise above 1 MHz. The tuning
curves of every code at the three corners are in `doc/tuning_curves.png` (`make tuning-curves`,
extracted core).

The crossings of the ranges, the transitions while running and the mismatch census are recorded
in `doc/corners.rst` (`make crossings`, `make transitions`, `make mismatch`, extracted core): every
row was met at all eight crossings, no transition gave a runt or a missing cycle, and the start-up
stayed under 0.25 us and the duty no further from 50% than 51.76% over 20 mismatch samples at
ss_cold and ff_hot.

## Release

`signoff run --release` was run on both configurations of this revision's sources, from the
project's root after `make netlists layout`:

| configuration | last line | what else it printed |
|---|---|---|
| `signoff/jinquietring.toml` | SIGNOFF PASS jinquietring: 4 passed; not applicable: logic, liberty, arcs, reference, goals | spec 15 of 15 items passed (1227 s), faults 2 of 2 passed (113 s), rebuilt and lock passed; the stretch rows met, phase_noise_typical at -114.4 dBc/Hz at tt and freq_sigma at 0.0034; 22 min 20 s wall, 157 min of CPU |
| `signoff/core.toml` | SIGNOFF OPEN core (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals | lvs, pex, drc and faults passed; spec 2 of 3 items passed, with coarse_span unmet at 1.615 (ff_hot) and 1.778 (tt) against 1.8 and "recorded as out of reach" with the three records of `doc/attempts/` |

The coarse span is the one row that stands unmet at a release; its three attempts are described in
`doc/failures.rst` ("Coarse span at ff_hot"). `signoff/pending` also keeps two items of the
project's own, which no signoff check judges: the source's current noise budget, missed at every
corner while its phase-noise row is met, and the off-switch voltage that is measured on the core
alone because of a probe that signoff cannot resolve inside the whole oscillator.

## Use

| command | what it does |
|---|---|
| `make run` | simulates the whole oscillator at typical (clock, startup and the trim search) and prints its figures |
| `make test` | the README's test command: builds the generated bank netlist and the drawn core, measures the core's latch-up and wide-metal rules, runs pytest, prints `signoff/pending`, then `signoff run` on every configuration in `signoff/` |
| `make layout` | the kit's PCells through KLayout's Python (`$PYTHON_EXE`), then the core drawing, into `build/layout/` |
| `make rules` | `layout/rules.py` on the drawn core: every part of an N+ area outside a well within 20 um of a substrate tie, and the spacing beside wide lines |
| `make crossings` | clock, startup, restorer_loop and tune at the eight crossings of the ranges (`doc/corners.rst`) |
| `make transitions` | code, EN and VTUNE events while running at the 64 MHz setting at ss_cold and ff_hot (`doc/corners.rst`) |
| `make mismatch` | start-up and duty under 20 fixed-seed mismatch samples at ss_cold and ff_hot (`doc/corners.rst`) |
| `make tuning-curves` | frequency against VTUNE at every code at tt, ss_cold and ff_hot, extracted core (`doc/tuning_curves.png`, `doc/tuning_curves.csv`) |
| `make startup-waveform` | OUT, VRING and TAP from an enable edge at ss_cold, extracted core (`doc/startup_ss_cold.rst`) |
| `make phase-noise` | the model at tt, ss_cold and ff_hot, every term against offset from 10 kHz to 10 MHz (`doc/phase_noise.png`, `doc/phase_noise.csv`) |
| `make model-codes` | the model against a transient at codes 0 and 7 and 0.6 V at tt (`doc/model_codes.rst`) |
| `make attempts` | reruns the recorded sizing attempts at the coarse span from `tb/attempts/` on the schematic core at ff_hot and ss_cold (`doc/attempts/`) |
| `make sizing CORNER=tt` | reruns the gm/ID, delay and check decks of `tb/sizing/` at a corner (tt, ss_cold, ff_hot, ss_hot, ff_low_hot) |

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45,
Python 3.11 with the packages in `requirements.txt`, KLayout's Python module under `$PYTHON_EXE`,
and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs what it can and calls `make test`.
`signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands in `signoff/pending`, which `make test` prints before the runs.

The whole `.ci/run` on a clean clone with an empty HOME took 24 min 54 s on this machine's 8 cores
(172 min 26 s of CPU, user plus system, from `time`), within the 30-minute budget. The runs before
the model testbench took 16 to 23 min; the model adds about 2.5 min of ngspice CPU at each corner,
and as much again in the check of its fault, and the testbenches that run beside it take longer
for it. The time of the same runs has varied by about a third on this machine.

## Ports

| port | direction | function |
|---|---|---|
| EN | input | enable, active high, full-swing CMOS level |
| IREF | input | 10 uA reference current, drawn out of the pin |
| VTUNE | input | fine tuning, 0.3 to 0.9 V; frequency falls as VTUNE rises |
| CODE2, CODE1, CODE0 | input | coarse code, CODE2 the most significant bit; a higher code is slower |
| OUT | output | full-swing clock for four sg13g2_inv_1 inputs and 20 fF |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | |

EN must rise at least 4 us after VDD and IREF are valid. While EN is low the filter resistor of the
source is bypassed, so the filter capacitor settles through the reference diode; the release of the
bypass is delayed about 1.4 us past the enable edge so that the diode absorbs the mirror's charge
kick. With EN low, VRING is clamped to VSS, OUT is held low and the supply draws IREF plus leakage.

After EN rises the frequency carries a slow tail. While EN is low the bypass shorts the filter
resistor, so the resistor's gate-leakage drop is gone; after the bypass lets go the drop rebuilds
through 600 kOhm and 34 pF, a time constant of about 20 us. The startup testbench measures what is
left of it 2 us after each enable edge against a separate enabled run at the same corner: at most
0.18% at tt, ss_cold and ff_hot (`signoff sim signoff/jinquietring.toml startup`, extracted core)
and 0.52% at the worst crossing, ff_wcs (`make crossings`, `doc/corners.rst`), against the 1% of
the `enable_error` row.

From the disable edge to the start (`make transitions` at ss_cold and ff_hot, extracted core): a
high OUT pulse in flight at the disable edge is cut short 0.3 to 0.7 ns after it, so with an
asynchronous EN the last pulse before disable can be a runt of any width. OUT then stays low,
with no edge, while EN is low. When EN rises, OUT goes high within 8 ns and stays high for 48 to
94 ns, until the first ring edge reaches the restorer; from then on it runs at full swing, and
the start, the first of eight full-swing cycles at the steady period, falls 83 to 117 ns after the
enable edge, with one or two rising edges before it. The first cycles run up to about 9% slow
while the mirror gate recovers, and the frequency is within 1% 0.58 to 0.92 us after EN rises.

## Blocks

| cell | file | contents |
|---|---|---|
| jqr_vco | `ip/vco.sp` | top level, wires the leaves |
| jqr_isrc | `ip/isrc.sp` | reference diode with a self-biased cascode, 600 kOhm and 34 pF gate filter with its bypass, 1:20 cascoded mirror, enable and VRING clamp |
| jqr_core | `ip/core.sp`, drawn by `layout/core.py` | jqr_ring (`ip/ring.sp`) and jqr_bank (`ip/bank.sp`, generated by `ip/bank.py`) |
| jqr_restorer | `ip/restorer.sp` | 37.5 fF coupling MIM, first inverter with header and footer, feedback tee (130 kOhm rhigh, 600 fF MIM to VSS, 650 kOhm rhigh), two-inverter buffer |

Each device carries the reason for its size beside it. The sizes come from the decks in
`tb/sizing/`, which `make sizing` reruns. `ip/bank.sp` is generated by `ip/bank.py`, which holds
the bank's sizes; `make netlists` rebuilds it and signoff compares the rebuilt copy with the
committed one. The source and the restorer are not drawn yet, so their internal nets carry
estimated wire loads, labelled as estimates in the netlists. The core carries none: the sign-off
simulates its extracted netlist.

## Layout

![The drawn core](doc/core_layout.png)

`layout/pcells.py` writes the kit's own PCells (pmos, nmos, cmim, ntap1, ptap1, via_stack) with
KLayout's Python, and `layout/core.py` (gdstk) places them and draws the wiring, wells, taps and
port labels (VRING, VTUNE, CODE2, CODE1, CODE0, TAP, VSS) into `build/layout/jqr_core.gds`. One
tile holds a stage, its varactor and its bank group; it is placed five times in the same
orientation, the ring wires run the same length from tile to tile, the wrap from N5 to N1 included,
and the bank units form one regular array of identical units. The core measures
72.35 um by 140.50 um, 10,165 um2 (the bounding box that `make layout` prints). `signoff/core.toml` runs the kit's KLayout DRC and netgen LVS on it, extracts it with
wiring capacitance (`parasitics = "c"`), and holds the coarse span and the off-switch voltage on
the extracted core alone; `signoff/jinquietring.toml` simulates that extracted core inside the
schematics of the source and the restorer in every full-oscillator testbench.

## Testbenches

Every testbench uses the fixture in `tb/fixture.sp`: IREF is an ideal 10 uA sink with 5 MOhm and
1 pF beside it, VTUNE comes through 10 kOhm with 10 pF to VSS, CODE and EN are driven by
sg13g2_buf_2 cells with 100 ps input edges, and OUT drives four sg13g2_inv_1, each with a fan-out of
one, and 20 fF of wire. The drivers and load cells run from their own supply at the corner's VDD,
so the IP's power excludes them. Every transient testbench but startup starts enabled from the
operating point, with one ring node held at 0 V for the operating point only.

| testbench | kind | figures |
|---|---|---|
| clock | deck `tb/clock.sp`, post `quietring.post` | f_mhz, swing_pct, out_duty_pct, power_mw at code 4 and 0.6 V; beside them VRING, the source's VSD - VDSAT margins (least over the last cycles) and the filter's leakage drop |
| startup | deck `tb/startup.sp`, post `quietring.post` | an enabled reference run, then four enable edges: after a long disable, after EN-low pulses of 30 ns and 300 ns while running, and 4 us after a 1 us supply ramp; for each the start time (first of eight full-swing cycles), the frequency error 2 us after the edge against the reference, and the time to settle within 1% |
| restorer_loop | deck `tb/restorer_loop.sp` | unity-gain frequency and phase margin of the restorer's self-bias loop, by double injection at the break, output loaded by four inverters |
| tune | command `quietring.tune` | trim search: every code at 0.3 and 0.9 V, then VTUNE from 0.3 to 0.9 V in 30 mV steps at the chosen code and both neighbours; each code's live window, the 64 MHz setting interpolated on the grid and confirmed by one run, then gain, duty and pushing there, and the largest code step as a share of the fine ranges |
| model | command `quietring.model` | the frequency and phase-noise model (`doc/model.rst`): its own 64 MHz search from C(v) and at most three transients, the model's frequency against the transient's, every phase-noise term at 1 MHz and the estimate, from small-signal and `.noise` runs at snapshots of the oscillation and two transients for df/dI |
| core_span (`signoff/core.toml`) | deck `tb/core_span.sp` | the extracted core alone on 200 uA through a real source impedance: f(code 0) / f(code 7) at 0.6 V and the largest voltage across an off bank switch |

Run counts of one `signoff run signoff/jinquietring.toml`, and the wall time of one run in the CI
run above, from its folder's file times (each ngspice runs one thread in its own folder):

| testbench | runs | wall time of one run |
|---|---|---|
| clock | 3 corners and 20 mismatch samples at tt | about 70 s |
| startup | 3 corners, five transients each | about 19 min |
| restorer_loop | 3 corners | about 1 s |
| tune | 3 corners, 77 or 78 transients each, two side by side (`JQR_JOBS`, default 2) | about 20 min |
| model | 3 corners, 4 or 5 transients and the small-signal and `.noise` runs each, two side by side (`JQR_JOBS`, default 2), 149 to 168 s of ngspice CPU | about 3 min |

In the same CI run the spec check of this configuration reported 1300 s and its fault check (the
restorer fault and the filter bypass fault) 122 s. `signoff run signoff/core.toml` reported drc
9 s, lvs 2 s, extraction 2 s, core_span at three corners 37 s and the layout fault 3 s.

Waveform measurements are in `quietring/measure.py`. A missing, empty, cut-off or garbled record
is an error. A complete record without a steady clock gives swing 0 and no frequency. Swing is the
smallest peak-to-peak over the last eight cycles.

## Faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project; it
is never a switch in the product.

| patch | what it breaks | caught by |
|---|---|---|
| `tests/faults/restorer_feedback.patch` | the restorer's feedback taken from the buffer's middle node, so the self-bias loop latches | `spec:function` (clock swing) in `signoff/jinquietring.toml` |
| `tests/faults/filter_bypass.patch` | the source's filter bypass driven from delayb, one inverter early in its delay chain, so it shorts the filter resistor while EN is high | `spec:source_noise_term` (the model's source term) in `signoff/jinquietring.toml` |
| `tests/faults/bank_unit_strap.patch` | one bank unit's strap to its switch left out of `layout/core.py` | lvs in `signoff/core.toml` |

There is no logic block: CODE and EN drive transistor gates directly, so there is no RTL, no flow
and no logic fault.

## Netlist assembly

`quietring/assemble.py` writes a top-level netlist from `ip/vco.sp` with a chosen view of each
block, by `.include`: the schematic in `ip/`, or the netlist that `signoff extract` writes for a
drawn block (`python3 -m quietring.assemble --view jqr_core=extracted --out FILE`). It takes each
block's ports from the `.subckt` line of the view it includes, compares them with the schematic's
and with every instance of the block, and stops with a message and a non-zero exit on reordered,
missing, extra or duplicate ports, a block defined twice, a block with no view, a missing file or
an instance with the wrong node count. It never falls back to another view. The records of `make
tuning-curves`, `make startup-waveform`, `make phase-noise` and `make model-codes` run on its
output, so their extracted figures come through it; `tests/test_assemble.py` runs it on the
made-up netlists in `tests/cases/assemble/`. signoff's own runs take their netlists from signoff.

## Documents

- `doc/datasheet.rst`: the reference manual for integration, with every figure's view and run.
- `doc/model.rst`: the frequency and phase-noise model, its equations and its rows.
- `doc/design_review.rst`: the review of the plan and of the landed schematic, with the test or run
  that covers each finding.
- `doc/corners.rst`: the crossings, transitions and mismatch records, with their runs.
- `doc/tuning_curves.csv`, `doc/startup_ss_cold.rst`, `doc/phase_noise.csv`, `doc/model_codes.rst`:
  the long records, each written by its make target.
- `doc/attempts/`: the records of the three sizing attempts at the coarse span, written by `make
  attempts`.
- `doc/failures.rst`: the design failures met, with cause and fix.
- `signoff/pending`: every row not met and every part not built yet, with its reason.
