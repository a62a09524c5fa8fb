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

The whole IP is drawn: 316.76 x 167.60 um, 53,089 um2 against the architecture's budget of 55,000
um2, with its pins at the bottom and top edges and VSS and VDD on TopMetal1 straps along them.

![The whole IP, jqr_vco](doc/vco_layout.png)

```
 IREF (10 uA sink) --+
 EN -----------------+--> jqr_isrc (drawn) --- VRING (200 uA) --+
                          1:20 cascoded PMOS mirror,            |
                          degenerated, RC-filtered gate         v
                                                  +-------------------------------+
 VTUNE (0.3 to 0.9 V) --------------------------->| jqr_core (drawn)              |
 CODE2 CODE1 CODE0 ------------------------------>|  jqr_ring: 5 inverters N1..N5 |
                                                  |   with a varactor per node    |
                                                  |  jqr_bank: 3-bit MIM bank on  |
                                                  |   every node, nMOS switches   |
                                                  +--------------+----------------+
                                                                 | TAP (N1)
 EN --------------------------------------------------------> jqr_restorer (drawn)
                                                   AC coupling, inverter self-biased
                                                   through an rhigh-MIM tee, buffer chain
                                                                 |
                                                                OUT --> 4 x sg13g2_inv_1
```

All three leaf blocks are drawn, and the top level, jqr_vco, places them and draws the wires
between them (`layout/vco.py`). Its abstract, `build/layout/jqr_vco.lef`, is written by `make lef`.

## Use

| command | what it does |
|---|---|
| `make run` | sets up what a fresh clone needs (the Python packages, the generated bank netlist, the layouts, the source's merged extraction and the top's abstract), then simulates the whole oscillator with every block drawn at typical: the clock testbench, then the five enable edges of the startup testbench, with a line before each testbench and signoff's line of figures after it |
| `make test` | the README's test command: the same set-up, the latch-up, wide-metal and cut rules on every drawn block, pytest, `signoff/pending`, then `signoff run` on every configuration in `signoff/` |
| `make trim` | the trim search at typical (the tune testbench, about ten minutes) |
| `make layout` | the kit's PCells through KLayout's Python (`$PYTHON_EXE`), then the drawings of the core, the restorer and the source, and the top that places them, into `build/layout/` |
| `make lef` | the top's abstract, `build/layout/jqr_vco.lef`, written by Magic from its GDS (`layout/lef.tcl`) |
| `make pictures` | the layout pictures in `doc/` from `build/layout/` (`layout/picture.py`) |
| `make merged` | `signoff extract` of the drawn source, then its fingers merged back into one device each (`quietring/merge.py`), into `build/merged/jqr_isrc.spice` |
| `make rules` | `layout/rules.py` on every drawn block and the top: every part of an N+ area outside a well within 20 um of a substrate tie, the spacing beside wide lines, and every contact and via wholly inside the layers below and above it |
| `make margins` | the source devices' VSD, VDSAT and margins in the whole oscillator at the three corners and the eight crossings, on the schematic (`doc/source.rst`) |
| `make source-noise` | the source's output noise at 1 MHz split by device, on the schematic at tt, ss_cold and ff_hot (`doc/source.rst`) |
| `make crossings` | clock, startup, restorer_loop, isrc and tune at the eight crossings of the ranges (`doc/corners.rst`) |
| `make transitions` | code, EN and VTUNE events while running at the 64 MHz setting at ss_cold and ff_hot (`doc/corners.rst`) |
| `make mismatch` | start-up and duty under 20 fixed-seed mismatch samples at ss_cold and ff_hot (`doc/corners.rst`) |
| `make tuning-curves` | frequency against VTUNE at every code at tt, ss_cold and ff_hot (`doc/tuning_curves.png`, `doc/tuning_curves.csv`) |
| `make startup-waveform` | OUT, VRING and TAP from an enable edge at ss_cold (`doc/startup_ss_cold.rst`) |
| `make phase-noise` | the model at tt, ss_cold and ff_hot, every term against offset from 10 kHz to 10 MHz (`doc/phase_noise.png`, `doc/phase_noise.csv`) |
| `make drift` | the trim search at 27 C, 1.2 V and typical passives for tt, ss and ff MOS, then each setting held from -20 to 85 C, and the frequency at the reference +-5% at tt (`doc/drift.rst`, `doc/drift.png`) |
| `make model-codes` | the model against a transient at codes 0 and 7 and 0.6 V at tt (`doc/model_codes.rst`) |
| `make attempts` | reruns the recorded sizing attempts at the coarse span from `tb/attempts/` on the schematic core at ff_hot and ss_cold (`doc/attempts/`) |
| `make sizing CORNER=tt` | reruns the gm/ID, delay and check decks of `tb/sizing/` at a corner (tt, ss_cold, ff_hot, ss_hot, ff_low_hot) |

On a fresh clone of revision 87e4a68 `make run`
took 5 min 51 s on this machine with nothing else running, and printed the clock testbench's
figures after about 2 minutes.

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45,
Python 3.11 with the packages in `requirements.txt`, KLayout's Python module under `$PYTHON_EXE`,
and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs what it can and calls `make test`.
`signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands in `signoff/pending`, which `make test` prints before the runs.

The whole `.ci/run` of revision 7e0b61f on a clean clone with an empty HOME, with nothing else
running, ended green and took 24 min 40 s on this machine's 8 cores (153 min 29 s of CPU, user plus
system, from `time`), inside the 30-minute aim. The run ended SIGNOFF PASS for
`signoff/jinquietring.toml`, `signoff/isrc.toml`, `signoff/restorer.toml` and `signoff/vco.toml`
and SIGNOFF OPEN for `signoff/core.toml` on the coarse span alone.

## Results

Figures from the CI run of revision 7e0b61f (`.ci/run` on a clean clone with an empty HOME, which
ran `signoff run` on every configuration in `signoff/` through `make test`). The views:

| view | what was simulated |
|---|---|
| drawn | the three leaf blocks extracted with their wiring capacitance (`parasitics = "c"`): jqr_core and jqr_restorer as Magic extracts them, jqr_isrc as Magic extracts it with each device's fingers merged back into one device (`quietring/merge.py`), inside the fixture's kit cells |
| whole IP flat | the top's layout extracted flat with its top wires (`parasitics = "c"`) in `signoff/vco.toml`, inside the fixture's kit cells |
| core alone, source alone, restorer alone | the same extracted block in its own testbench, in `signoff/core.toml`, `signoff/isrc.toml` and `signoff/restorer.toml` |
| model | the frequency and phase-noise model, from its own runs of the drawn blocks (`doc/model.rst`) |

signoff's table labels the clock testbench's rows "met on the schematic", and its note names
sg13g2_buf_2 and sg13g2_inv_1 as "simulated from the SPICE netlist, with no layout extracted":
those are the fixture's drivers and loads, which are the kit's own cells. The netlist of every
run, read in `cells.spice` of the clock testbench's tt run, holds jqr_isrc "extracted by the
project" and jqr_core and jqr_restorer "extracted by Magic".

| figure | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| output swing at code 4, 0.6 V (% of VDD) | at least 90 | 100.68 | 101.73 | 100.26 | drawn |
| 64 MHz inside the chosen code's live window (MHz) | at least 0 | 6.75 | 4.57 | 4.56 | drawn |
| fine-tuning gain at 64 MHz (MHz/V) | 10 to 40 | 31.7 | 32.2 | 30.6 | drawn |
| frequency pushing at 64 MHz (%/V) | at most 10 | 1.65 | 1.64 | 1.72 | drawn |
| start-up from EN, worst of four enable edges (us) | at most 2 | 0.177 | 0.242 | 0.140 | drawn |
| frequency error 2 us after an enable edge, worst of four (%) | at most 1 | 0.157 | 0.344 | 0.480 | drawn |
| output duty at 64 MHz (%) | 45 to 55 | 50.91 | 51.52 | 50.63 | drawn |
| supply power (mW) | at most 0.7, at tt | 0.273 | 0.232 (printed) | 0.376 (printed) | drawn |
| restorer loop phase margin (deg) | at least 60 | 70.3 | 67.5 | 71.7 | drawn |
| restorer loop unity-gain frequency (MHz) | at most 12.8 | 5.27 | 3.70 | 8.07 | drawn |
| largest code step over the fine ranges (%) | at most 70 | 48.7 | 65.9 | 42.4 | drawn |
| frequency sigma/mean under mismatch, 20 samples (stretch) | at most 2% | 0.27% | | | drawn |
| coarse span f(code 0) / f(code 7) at 0.6 V | at least 1.8 | 1.778 (missed) | 1.955 | 1.615 (missed) | core alone |
| largest voltage across an off bank switch (V) | at most 1.5 | 1.011 | 1.118 | 0.869 | core alone |
| source output current noise at 1 MHz (pA^2/Hz) | at most 40 | 32.99 | 27.89 | 39.60 | source alone |
| source output compliance above 0.65 V (mV) | printed | 188.5 | 82.9 | 279.4 | source alone |
| OUT duty at code 4, 0.6 V, whole IP flat (%) | 45 to 55 | 51.00 | 51.45 | 50.69 | whole IP flat |
| restorer duty from a 0.48 V, 64 MHz drive (%) | 48 to 52 | 49.96 | 49.79 | 49.99 | restorer alone |
| phase noise at 1 MHz, estimate (dBc/Hz) | at most -105 | -115.65 | -116.03 | -115.17 | model |
| phase noise at 1 MHz, typical (stretch, dBc/Hz) | at most -112 | -115.65 | | | model |
| model frequency against the drawn transistors (%) | within 3 | 0.32 | 0.21 | 0.85 | model |
| source term of the phase-noise estimate at 1 MHz (dBc/Hz) | at most -117.7 | -120.17 | -120.46 | -119.93 | model |

The coarse span misses 1.8 at tt and ff_hot; the attempts to meet it, and the trade against the
fine gain and the code step that stopped them, are in `doc/failures.rst` ("Coarse span at ff_hot"),
with their records in `doc/attempts/`, which `signoff/core.toml` names as the row's
`out_of_reach`. The rows `coarse_step`, `enable_error`, `restorer_crossover`, `source_noise_term`,
`source_noise` and `restorer_duty` are the project's own, beside the specification's. The phase
noise is an estimate (`doc/model.rst`). The full table with minimum, typical and maximum, each
with its view and run, is in the datasheet, `doc/datasheet.rst`.

The same runs of `signoff/jinquietring.toml` print, beside the rows (view: drawn):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| frequency at code 4, 0.6 V (MHz) | 60.34 | 56.79 | 64.00 |
| VRING (V) | 0.549 | 0.604 | 0.481 |
| code and VTUNE for 64 MHz | 3, 0.645 V | 2, 0.746 V | 4, 0.599 V |
| live window of the chosen code (V) | 0.30 to 0.90 | 0.39 to 0.90 | 0.30 to 0.81 |
| filter resistor leakage drop (mV) | 0.34 | 0.22 | 0.45 |
| longest time to settle within 1% after an enable edge (us) | 0.95 | 1.29 | 0.79 |
| ring current at the model's 64 MHz setting (uA) | 201.42 | 200.68 | 202.19 |
| transients of the trim search | 78 | 77 | 77 |

### The source before and after its degeneration

The source's output current noise at 1 MHz missed the architecture's 40 pA^2/Hz (64.0, 59.6 and
70.7 pA^2/Hz at tt, ss_cold and ff_hot), and 94% of it came from the 1:20 mirror. Matched rppd
units now degenerate the diode and the mirror by 52 mV at tt. `make source-noise` split it at tt,
on the schematic (revision 7977b8c for before, with `--source`):

| contribution at 1 MHz, tt (pA^2/Hz) | before | after |
|---|---|---|
| mirror channel | 43.93 | 15.32 |
| degeneration resistors | | 10.70 |
| mirror gate | 9.37 | 3.25 |
| mirror flicker | 6.88 | 2.40 |
| filter resistor | 2.39 | 0.81 |
| level shift | 0.64 | 0.21 |
| reference diode | 0.56 | 0.19 |
| other devices | 0.25 | 0.07 |
| total | 64.02 | 32.95 |

The source's own testbench (`tb/isrc.sp`) gave an output compliance of 203, 110 and 272 mV above
0.65 V at tt, ss_cold and ff_hot before, on the schematic, and gives 188.5, 82.9 and 279.4 mV on
the drawn source in the CI run. The degeneration comes off the cascode's margin: the least
margins over the three corners and the eight crossings are 34 mV for the mirror (ff_hot_low) and
31 mV for the cascode (ss_hot_low), against 34 and 89 mV before (`make margins`, schematic). The
model's source term moved from -117.29 to -120.17 dBc/Hz at tt. It also raises the reference
diode's impedance, which sets how fast the filtered gate recovers after a short disable pulse:
the error 2 us after a 30 ns EN-low pulse is now 0.34% at ss_cold and 0.48% at ff_hot (0.18% at
most before), against the 1% of `enable_error`. The headroom arithmetic, the noise at every
crossing and the split at every corner are in `doc/source.rst`.

![Fine-tuning gain against VTUNE](doc/tuning_gain.png)

The local gain against VTUNE at the chosen code and both neighbours, from the trim search's 30 mV
sweep in the CI run of an earlier revision, with the extracted core inside the schematic source
and restorer. A code's live window is where the gain keeps one sign and is at least 10 MHz/V (the
dashed line): at ss_cold the windows open at 0.36 to 0.39 V, and at ff_hot they close at 0.81 to
0.84 V, as in this run.

![Phase-noise estimate against offset](doc/phase_noise.png)

The model's estimate against offset at the three corners, with its terms at tt (`make
phase-noise`, model on the drawn blocks, assembled by `quietring/assemble.py`). The source's
thermal term falls about 38 dB a decade from 10 to 100 kHz, where the reference branch's noise
reaches the mirror through the gate filter, and about 20 dB a decade above 1 MHz, where the
mirror's own noise is left. At 1 MHz the stages' term (-117.54 dBc/Hz at tt) is about 3 dB above
the source's (-120.17 dBc/Hz), and the estimate is -115.65, -116.03 and -115.17 dBc/Hz at tt,
ss_cold and ff_hot, the figures of the CI's model runs. The tuning curves of
every code at the three corners are in `doc/tuning_curves.png` (`make tuning-curves`, extracted
core inside the schematic source and restorer, not rerun on the drawn blocks).

The crossings of the ranges, the transitions while running and the mismatch census are recorded
in `doc/corners.rst` (`make crossings`, `make transitions`, `make mismatch`). On the drawn blocks
the clock, startup, restorer_loop and isrc testbenches met every row at all eight crossings (the
worst error 2 us after an enable edge 0.68% at ss_bcs, the least restorer phase margin 65.4
degrees at ss_bcs), and over 20 mismatch samples at ss_cold and ff_hot the start-up stayed under
0.26 us and the duty no further from 50% than 51.74%. The trim search at the crossings and the
transitions were made with the extracted core inside the schematic source and restorer, before
the source's degeneration, and have not been rerun on the drawn blocks; that run met every row,
and no transition gave a runt or a missing cycle.

![Frequency drift at the 27 C setting](doc/drift.png)

The trim holds over temperature as the drawn blocks give it (`make drift`, `doc/drift.rst`): with
each MOS corner trimmed to 64 MHz at 27 C and 1.2 V and the setting held, the frequency moves
-148, -214 and -131 ppm/C at tt, ss and ff from -20 to 85 C, 1.57, 2.25 and 1.41% over the range,
with the fixture's ideal reference. A real reference's temperature coefficient adds through
df/dI: 1% of IREF moves the frequency by 0.75% at tt.

## Release

`signoff run --release` was last run on revision fbbc902, before the source and the restorer were
drawn, and has not been run on this revision. There the models configuration ended SIGNOFF PASS and
`signoff/core.toml` SIGNOFF OPEN on the coarse span, the one row that stands unmet at a release.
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
0.25% after a long disable or the supply ramp, 0.20% after a 300 ns disable pulse and 0.48% after a
30 ns one (ff_hot), over tt, ss_cold and ff_hot (CI, drawn), against the 1% of the `enable_error`
row. The worst crossing, ss_bcs, gave 0.68% after a 30 ns pulse (`make crossings`,
`doc/corners.rst`, drawn).

From the disable edge to the start (`make transitions` at ss_cold and ff_hot, extracted core inside
the schematic source and restorer, before the source's degeneration): a
high OUT pulse in flight at the disable edge is cut short 0.3 to 0.7 ns after it, so with an
asynchronous EN the last pulse before disable can be a runt of any width. OUT then stays low,
with no edge, while EN is low. When EN rose, OUT went high 0.25 to 7.8 ns later in those runs and
stayed high for 48 to 94 ns, until the first ring edge reached the restorer; from then on it ran at
full swing, and the start, the first of eight full-swing cycles at the steady period, fell 83 to
117 ns after the enable edge, with one or two rising edges before it. The first cycles ran up to
about 9% slow while the mirror gate recovered, and the frequency was within 1% 0.58 to 0.92 us
after EN rose. After a short EN-low pulse the first OUT edge can come later than in those runs;
the datasheet's enable sequence says how.

## Blocks

| cell | file | contents |
|---|---|---|
| jqr_vco | `ip/vco.sp`, drawn by `layout/vco.py` | top level, places the leaves and wires them, holds no device |
| jqr_isrc | `ip/isrc.sp`, drawn by `layout/isrc.py` | reference diode with a self-biased cascode, rppd source degeneration of the diode and the mirror, 600 kOhm and 34 pF gate filter with its bypass, 1:20 cascoded mirror, enable and VRING clamp |
| jqr_core | `ip/core.sp`, drawn by `layout/core.py` | jqr_ring (`ip/ring.sp`) and jqr_bank (`ip/bank.sp`, generated by `ip/bank.py`) |
| jqr_restorer | `ip/restorer.sp`, drawn by `layout/restorer.py` | 37.5 fF coupling MIM, first inverter with header and footer, feedback tee (130 kOhm rhigh, 600 fF MIM to VSS, 650 kOhm rhigh), two-inverter buffer |

Each device carries the reason for its size beside it. The sizes come from the decks in
`tb/sizing/`, which `make sizing` reruns. `ip/bank.sp` is generated by `ip/bank.py`, which holds
the bank's sizes; `make netlists` rebuilds it and signoff compares the rebuilt copy with the
committed one. The schematics carry no estimated wire loads: every block is drawn, and the
sign-off simulates its extracted netlist.

## Layout

| block | script | size (um) | area (um2) | wiring capacitance (fF) |
|---|---|---|---|---|
| jqr_isrc | `layout/isrc.py` | 205.11 x 155.20 | 31,833 | 1107 |
| jqr_core | `layout/core.py` | 72.35 x 140.50 | 10,165 | 494 |
| jqr_restorer | `layout/restorer.py` | 34.30 x 44.70 | 1,533 | 52 |
| jqr_vco, the whole IP | `layout/vco.py` | 316.76 x 167.60 | 53,089 | 1734 |

Sizes are the bounding boxes that `make layout` prints, areas and wiring capacitance the figures
of signoff's lvs and pex checks in the CI run. `layout/pcells.py` writes each script's kit PCells
(pmos, nmos, cmim, rhigh, rppd, ntap1, ptap1, via_stack) with KLayout's Python, one build at a
time, and each gdstk script places them and draws the wiring, wells, taps and port labels into
`build/layout/`. Each block has a configuration of kind analog of its own, which runs the kit's
KLayout DRC and netgen LVS on it, extracts it with wiring capacitance (`parasitics = "c"`), holds
one row on the block alone and catches one layout slip by lvs. `make rules` measures three rules
with a script of the project's own on every block: every part of an N+ area outside a well lies
within 20 um of a substrate tie, the spacing beside wide lines, and every contact and via lies wholly
inside the layers below and above it. Where the kit's deck measures a cut's enclosure, it does so
only for a cut inside the layer, so it passes a TopVia1 that stands half off its TopMetal1.

The top, `layout/vco.py`, reads the three blocks' GDS files, renames each block's kit cells after
the block (the three files reuse names such as vss_tie for cells that differ), places them and
draws only the wires between them. The source sits at the left, mirrored so that its VRING strap
and EN track face the other blocks; the restorer stands beside it above the VRING run, and the core
at the right with its buses towards the restorer. VRING runs 80.8 um at 4 um width, on Metal4 under
the restorer and Metal5 over the core's buses. TAP is a 19.6 um, 2 um wide TopMetal1 wire from the
restorer's IN plate straight to the first tile's N1 strap. VSS and VDD are clear TopMetal1 bands,
5 um wide, along the bottom and top edges, with every TopVia1 in a tab off the band, and the signal
pins end at the bottom and top edges on Metal2 and Metal4.

The top's extraction in `signoff run signoff/vco.toml` puts 65.73 fF of wiring capacitance on TAP,
the sum of every capacitor on the net; the core alone gives 62.08 fF on TAP and the restorer alone
1.13 fF on IN (`signoff extract`), so the TAP wire adds 2.51 fF, 1.36 fF of it to VSS. N2 gains
0.2 fF and N3 to N5 are unchanged, so N1 carries 3.4 to 3.7 fF more wiring than the other ring
nodes, besides the restorer's 37.5 fF coupling MIM. The top's wires add 81 fF of wiring to the
leaves' 1653 fF in all.

The abstract (`make lef`, `layout/lef.tcl`) is written by Magic with `port makeall`, each port's
direction and use, and `lef write -hide`. As read from the LEF that it writes, each signal pin
reaches the macro's edge, and no obstruction covers a pin on its layer.

| pin | direction | use | side | layer | position along the edge (um) |
|---|---|---|---|---|---|
| IREF | input | signal | bottom | Metal4 | 160.58 to 160.98 |
| EN | input | signal | bottom | Metal2 | 221.06 to 221.36 |
| CODE0 | input | signal | bottom | Metal4 | 244.56 to 244.96 |
| CODE1 | input | signal | bottom | Metal4 | 245.56 to 245.96 |
| CODE2 | input | signal | bottom | Metal4 | 246.56 to 246.96 |
| VTUNE | input | signal | bottom | Metal4 | 247.56 to 247.96 |
| OUT | output | signal | top | Metal2 | 232.32 to 232.62 |
| VSS | inout | ground | bottom | TopMetal1 | full width, 3.1 um deep |
| VDD | inout | power | top | TopMetal1 | full width, 3.1 um deep |

![The drawn core](doc/core_layout.png)

The core: one tile holds a stage, its varactor and its bank group; it is placed five times in the
same orientation, the ring wires run the same length from tile to tile, the wrap from N5 to N1
included, and the bank units form one regular array of identical units. Its port labels are
VRING, VTUNE, CODE2, CODE1, CODE0, TAP and VSS.

![The drawn source](doc/isrc_layout.png)

The source: the four 75 um filter MIMs form a 2 x 2 array with the 2 pF delay MIM beside it, and
the devices sit in the channel between them. The mirror is one row of 23 identical units with the
diode's unit at its centre and a shorted dummy at each end, and the cascode a second row of the
same shape around its reference unit; the two rows share one n-well on VDD. The 21 rppd
degeneration units form one row with the diode's unit in the middle. The filter resistor is one
straight 203 um rhigh, and the delay resistor two identical straight segments. The bypass pair
sits in an n-well of its own on vdiode. VRING leaves on a 2 um Metal4 strap.

![The drawn restorer](doc/restorer_layout.png)

The restorer: the six rhigh segments of the tee stand side by side, all alike; the first inverter
has its header and its footer beside it, the buffer is next to OUT and the coupling MIM next to
IN, and the tee's 600 fF MIM sits above. Magic puts each rhigh body's capacitance to VSS on a net
of its own, which connects to nothing; the tee's spread line capacitance still reaches the
simulation through the kit's rhigh model, which carries the body's area and perimeter capacitance
to its substrate terminal.

The pictures come from `layout/picture.py` on `build/layout/`.

## Testbenches

Every testbench of the whole oscillator uses the fixture in `tb/fixture.sp`: IREF is an ideal
10 uA sink with 5 MOhm and 1 pF beside it, VTUNE comes through 10 kOhm with 10 pF to VSS, CODE and
EN are driven by sg13g2_buf_2 cells with 100 ps input edges, and OUT drives four sg13g2_inv_1, each
with a fan-out of one, and 20 fF of wire. The drivers and load cells run from their own supply at
the corner's VDD, so the IP's power excludes them. Every transient testbench but startup starts
enabled from the operating point, with one ring node held at 0 V for the operating point only,
except vco_duty, which sets no net inside the IP and kicks the ring off its balanced point by
stepping CODE0 from code 5 to code 4 at 1 ns. The
command testbenches write their fixture decks with one writer, `quietring/fixture.py`.

No testbench reads a device of a drawn block by name, because extraction renumbers the devices and
splits their fingers. The model takes the ring current as the sum of the channel currents of the
source's pMOS with a channel end on VRING, found by their connections in the netlist it is given,
and the restorer_loop testbench finds the tee's last rhigh segment by its terminal on FB. Probes
reach only nets of a drawn block's own level (VRING, TAP, the restorer's A and FB, the source's
vdiode and vgate).

| testbench | kind | figures |
|---|---|---|
| clock | deck `tb/clock.sp`, post `quietring.post` | f_mhz, swing_pct, out_duty_pct, power_mw at code 4 and 0.6 V; beside them VRING and the filter's leakage drop |
| startup | command `quietring.startup` | an enabled reference run, then four enable edges, each a run of its own: after a long disable, after EN-low pulses of 30 ns and 300 ns while running, and 4 us after a 1 us supply ramp; for each the start time (first of eight full-swing cycles), the frequency error 2 us after the edge against the reference, and the time to settle within 1% |
| restorer_loop | command `quietring.restorer_loop` | unity-gain frequency and phase margin of the restorer's self-bias loop, by double injection at the tee's last segment, found by its connections in whatever view signoff supplies, output loaded by four inverters |
| tune | command `quietring.tune` | trim search: every code at 0.3 and 0.9 V, then VTUNE from 0.3 to 0.9 V in 30 mV steps at the chosen code and both neighbours; each code's live window, the 64 MHz setting interpolated on the grid and confirmed by one run, then gain, duty and pushing there, and the largest code step as a share of the fine ranges |
| model | command `quietring.model` | the frequency and phase-noise model (`doc/model.rst`): its own 64 MHz search from C(v) and at most three transients, the model's frequency against the transient's, every phase-noise term at 1 MHz and the estimate, from small-signal and `.noise` runs at snapshots of the oscillation and two transients for df/dI |
| core_span (`signoff/core.toml`) | deck `tb/core_span.sp` | the core alone on 200 uA through a real source impedance: f(code 0) / f(code 7) at 0.6 V and the largest voltage across an off bank switch |
| isrc (`signoff/isrc.toml`) | deck `tb/isrc.sp` | the source alone with VRING held at 0.55 V, EN high and the fixture's reference: output current noise at 1 MHz in pA^2/Hz, and the output compliance, how far above 0.65 V VRING can rise before the current falls by 0.1% |
| restorer_duty (`signoff/restorer.toml`) | deck `tb/restorer_duty.sp`, post `quietring.post` | the restorer alone, IN driven through 2 kOhm by a 64 MHz trapezoid from 0 to 0.48 V with 1.6 ns edges, OUT loaded as in the fixture: OUT duty over the last eight cycles of 2 us |
| vco_duty (`signoff/vco.toml`) | deck `tb/vco_duty.sp`, post `quietring.post vco` | the whole IP flattened from the top's layout, with the fixture's reference, drivers and OUT load, at code 4 and 0.6 V: OUT duty over the last eight cycles of 600 ns, with the frequency, swing and power beside it, from OUT and the supply current alone |
| drift (`tb/drift/drift.toml`, `make drift`) | deck `tb/corners/duty.sp`, post `quietring.post` | the clock testbench's figures at a held code and VTUNE, with the fixture's reference scaled by the parameter iref; the same deck is the duty bench of `make mismatch` |
| margins (`tb/corners/crossings.toml`, `make margins`) | deck `tb/corners/margins.sp` | the source devices' VSD, VDSAT and margins in the whole oscillator, on the schematic only |

Run counts of one `signoff run signoff/jinquietring.toml`, and the wall time of one run in the CI
run above, from its folder's file times (each ngspice runs one thread in its own folder, and the
commands run `JQR_JOBS`, default 2, at a time):

| testbench | runs | wall time |
|---|---|---|
| clock | 3 corners and 20 mismatch samples at tt, 300 ns each | 20 to 36 s a run |
| startup | 3 corners, five transients each | 529 to 539 s a corner, its longest run (the supply ramp) 384 to 417 s |
| restorer_loop | 3 corners | about 1 s a corner |
| tune | 3 corners, 77 or 78 transients each | 803 to 844 s a corner |
| model | 3 corners, 4 or 5 transients and the small-signal and `.noise` runs each, 86 to 104 s of ngspice CPU | 114 to 152 s a corner |

In the same CI run the spec check of `signoff/jinquietring.toml` reported 846 s and its fault
check (the restorer fault and the filter bypass fault, each rebuilt from its patched layout) 97 s.
`signoff/core.toml` reported 22 s for core_span at three corners, `signoff/isrc.toml` 5 s for its
noise row and 7 s for its two faults, and `signoff/restorer.toml` 44 s for its duty row; drc took
5 to 7 s on each block and lvs and extraction 2 s or less.

The drawn source is simulated from its extraction with each device's fingers merged back into one
device, which keeps Magic's wiring capacitance: Magic writes its 237 fingers as devices of their
own, and merged they are 23. At tt the clock testbench gave 60.340 MHz, 50.836% duty and
0.27253 mW on the merged netlist against 60.338 MHz, 50.844% and 0.27252 mW on Magic's, in 21 s
of CPU instead of 35 s (`signoff sim ... clock --corner tt` on both). The core and the restorer are
simulated as Magic writes them.

Waveform measurements are in `quietring/measure.py`. A missing, empty, cut-off or garbled record
is an error. A complete record without a steady clock gives swing 0 and no frequency. Swing is the
smallest peak-to-peak over the last eight cycles.

## Faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project; it
is never a switch in the product. A circuit fault in a drawn block patches its schematic and its
layout script alike, so the patched copy still passes lvs and its simulation sees the slip.

| patch | what it breaks | caught by |
|---|---|---|
| `tests/faults/restorer_feedback.patch` | the restorer's feedback taken from the buffer's middle node, so the self-bias loop latches | `spec:function` (clock swing) in `signoff/jinquietring.toml`, rebuilt by `make layout` |
| `tests/faults/filter_bypass.patch` | the source's filter bypass driven from delayb, one inverter early in its delay chain, so it shorts the filter resistor while EN is high | `spec:source_noise_term` (the model's source term) in `signoff/jinquietring.toml`, rebuilt by `make layout merged`, and `spec:source_noise` in `signoff/isrc.toml` |
| `tests/faults/bank_unit_strap.patch` | one bank unit's strap to its switch left out of `layout/core.py` | lvs in `signoff/core.toml` |
| `tests/faults/isrc_strap.patch` | the strap on net xref, between the diode's drains and the reference cascode's sources, left out of `layout/isrc.py` | lvs in `signoff/isrc.toml` |
| `tests/faults/restorer_strap.patch` | the Metal5 strap from the tee MIM's lower plate to VSS left out of `layout/restorer.py` | lvs in `signoff/restorer.toml` |
| `tests/faults/vco_wire.patch` | the Metal2 branch from the top's EN line to the source's EN track left out of `layout/vco.py`, so the source's enable sits on a net of its own | lvs in `signoff/vco.toml` |

With the degeneration the bypass slip moves the model's source term only to -116.4, -117.3 and
-115.9 dBc/Hz at tt, ss_cold and ff_hot, from about -120, so `source_noise_term` holds the term at
-117.7 dBc/Hz, the term of a source at its 4e-23 A^2/Hz budget with the plan's df/dI of
0.29 MHz/uA (`doc/failures.rst`, "Bypass fault inside the source-term row").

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
output, with every block in the view the sign-off simulates (`--view jqr_core=extracted --view
jqr_restorer=extracted --view jqr_isrc=merged`, the last the source's extraction with its fingers
merged, from `build/merged/`); `tests/test_assemble.py` runs it on the
made-up netlists in `tests/cases/assemble/`. signoff's own runs take their netlists from signoff.

## Documents

- `doc/datasheet.rst`: the reference manual for integration, with every figure's view and run.
- `doc/model.rst`: the frequency and phase-noise model, its equations and its rows.
- `doc/design_review.rst`: the reviews of the plan, of the landed schematic and of the plan for the
  drawn source and restorer, with the test or run that covers each finding.
- `doc/source.rst`: the current source's degeneration, its headroom and its noise at every corner
  and crossing.
- `doc/corners.rst`: the crossings, transitions and mismatch records, with their runs.
- `doc/tuning_curves.csv`, `doc/startup_ss_cold.rst`, `doc/phase_noise.csv`, `doc/model_codes.rst`:
  the long records, each written by its make target.
- `doc/attempts/`: the records of the three sizing attempts at the coarse span, written by `make
  attempts`.
- `doc/failures.rst`: the design failures met, with cause and fix.
- `signoff/pending`: every row not met and every part not built yet, with its reason.
