# jinquietring

jinquietring is a 64 MHz ring oscillator on IHP SG13G2 that clocks a wearable sensor hub. Five
inverters run at full bias from a floating supply, VRING, which a cascoded PMOS source feeds with
200 uA mirrored 1:20 from a 10 uA reference. The stages are never starved, so their gm and swing
stay high and the frequency follows the source current rather than the supply. Frequency is tuned
by load capacitance only: an inversion-mode varactor (sg13_lv_pmos with source, drain and n-well on
VTUNE, gate on the ring node) on every node for the fine range, and a 3-bit binary cap_cmim bank
switched by nMOS for the coarse range. An AC-coupled inverter, self-biased through rhigh, restores
a ring node to a full-swing clock. The main figure is phase noise at 1 MHz offset.

```
 IREF (10 uA sink) --+
 EN -----------------+--> jqr_isrc --- VRING (200 uA) ----------+
                          1:20 cascoded PMOS mirror,            |
                          RC-filtered mirror gate               v
                                                  +-------------------------------+
 VTUNE (0.3 to 0.9 V) --------------------------->| jqr_core                      |
 CODE2 CODE1 CODE0 ------------------------------>|  jqr_ring: 5 inverters N1..N5 |
                                                  |   with a varactor per node    |
                                                  |  jqr_bank: 3-bit MIM bank on  |
                                                  |   every node, nMOS switches   |
                                                  +--------------+----------------+
                                                                 | TAP (N1)
 EN --------------------------------------------------------> jqr_restorer
                                                   AC coupling, inverter self-biased
                                                   through rhigh, buffer chain
                                                                 |
                                                                OUT --> 4 x sg13g2_inv_1
```

## Results

Figures from `signoff run signoff/jinquietring.toml` (schematic view, every block as transistors
with estimated wire loads). The worst corner is given; the datasheet's extracted and model figures
come with the drawn core and the model.

| figure | limit | result | worst at | view |
|---|---|---|---|---|
| output swing at code 4, 0.6 V | at least 90% of VDD | 100.4% | ff_hot | schematic |
| 64 MHz inside a code's fine range | margin at least 0 | 5.64 MHz | ff_hot | schematic |
| fine-tuning gain at 64 MHz | 10 to 40 MHz/V | 31.8 to 33.1 MHz/V | tt | schematic |
| frequency pushing at 64 MHz | at most 10 %/V | 1.54 %/V | tt | schematic |
| start-up from EN | at most 2 us | 0.097 us | ss_cold | schematic |
| output duty at 64 MHz | 45 to 55% | 51.6% | ss_cold | schematic |
| supply power | at most 0.7 mW (tt) | 0.270 mW | tt | schematic |
| restorer loop phase margin | at least 60 deg | 65.8 deg | ss_cold | schematic |
| largest code step over fine range | at most 70% | 63.7% | ss_cold | schematic |
| frequency sigma under mismatch (stretch) | at most 2% | 0.40% | tt, 20 samples | schematic |
| phase noise at 1 MHz | at most -105 dBc/Hz | not built | | model |
| phase noise at 1 MHz, typical (stretch) | at most -112 dBc/Hz | not built | | model |
| model against extracted frequency | within 3% | not built | | model |

The same run prints, beside the rows:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| frequency at code 4, 0.6 V (MHz) | 61.63 | 58.49 | 64.62 |
| VRING (V) | 0.548 | 0.604 | 0.480 |
| code and VTUNE for 64 MHz | 3, 0.692 V | 3, 0.620 V | 5, 0.487 V |
| mirror VSD - VDSAT (mV) | 64 | 90 | 38 |
| cascode VSD - VDSAT (mV) | 291 | 127 | 471 |
| filter resistor leakage drop (mV) | 0.69 | 0.40 | 1.26 |
| largest voltage across an off bank switch (V) | 1.04 | 1.15 | 0.90 |
| frequency error 2 us after EN, settled supply (%) | 0.0005 | 0.003 | 0.002 |
| time to settle within 1% after EN, settled supply (us) | 0.58 | 0.11 | 0.39 |
| time to settle within 1% after EN, after the supply ramp (us) | 0.58 | 0.71 | 0.39 |

The figures of the two budgets that were missed (source current noise and the coarse span at
ff_hot) are in `doc/failures.rst`.

## Use

| command | what it does |
|---|---|
| `make run` | simulates the whole oscillator at typical (clock, startup and the trim search) and prints its figures |
| `make test` | the measurement tests (pytest), then `signoff run` on every configuration in `signoff/` |
| `make sizing CORNER=tt` | reruns the gm/ID, delay and check decks of `tb/sizing/` at a corner (tt, ss_cold, ff_hot, ss_hot, ff_low_hot) |

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45,
Python 3.11 with the packages in `requirements.txt`, and the IHP SG13G2 kit under `$PDK_ROOT`.
`signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands in `signoff/pending`, which `make test` prints before the runs.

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

## Blocks

| cell | file | contents |
|---|---|---|
| jqr_vco | `ip/vco.sp` | top level, wires the leaves |
| jqr_isrc | `ip/isrc.sp` | reference diode with a self-biased cascode, 1.2 MOhm and 34 pF gate filter with its bypass, 1:20 cascoded mirror, enable and VRING clamp |
| jqr_core | `ip/core.sp` | jqr_ring (`ip/ring.sp`) and jqr_bank (`ip/bank.sp`) |
| jqr_restorer | `ip/restorer.sp` | 37.5 fF coupling MIM, first inverter with header and footer, 520 kOhm rhigh feedback, two-inverter buffer |

Each device carries the reason for its size beside it. The sizes come from the decks in
`tb/sizing/`, which `make sizing` reruns. Internal nets carry estimated wire loads, labelled as
estimates in the netlists.

## Testbenches

Every testbench uses the fixture in `tb/fixture.sp`: IREF is an ideal 10 uA sink with 5 MOhm and
1 pF beside it, VTUNE comes through 10 kOhm with 10 pF to VSS, CODE and EN are driven by
sg13g2_buf_2 cells with 100 ps input edges, and OUT drives four sg13g2_inv_1, each with a fan-out of
one, and 20 fF of wire. The drivers and load cells run from their own supply at the corner's VDD,
so the IP's power excludes them. Every transient testbench but startup starts enabled from the
operating point, with one ring node held at 0 V for the operating point only.

| testbench | kind | figures |
|---|---|---|
| clock | deck `tb/clock.sp`, post `quietring.post` | f_mhz, swing_pct, power_mw at code 4 and 0.6 V; beside them VRING, the source's VSD - VDSAT margins, the filter's leakage drop and the largest voltage across an off bank switch |
| startup | deck `tb/startup.sp`, post `quietring.post` | t_start_us from EN to the first of eight full-swing cycles, the frequency error 2 us after EN and the time to settle within 1%, once with the supply settled and once with EN 4 us after a 1 us supply ramp |
| restorer_loop | deck `tb/restorer_loop.sp` | phase margin of the restorer's self-bias loop, broken at the feedback resistor |
| tune | command `quietring.tune` | trim search: every code at 0.3 and 0.9 V, the code holding 64 MHz with the most margin, VTUNE for 64 MHz, then gain, duty and pushing there, and the largest code step as a share of the fine range |

Run counts and CPU time of one `signoff run` (each run is one ngspice thread in its own folder):

| testbench | runs | CPU time of one run |
|---|---|---|
| clock | 3 corners and 20 mismatch samples at tt | about 16 s |
| startup | 3 corners, two transients each | about 160 s |
| restorer_loop | 3 corners | about 2 s |
| tune | 3 corners, 23 to 25 transients each, eight side by side | about 260 s |

The whole `make test` took 5 min 11 s on 8 cores (31 min of CPU), the restorer fault included.

Waveform measurements are in `quietring/measure.py`. A missing, empty, cut-off or garbled record
is an error. A complete record without a steady clock gives swing 0 and no frequency. Swing is the
smallest peak-to-peak over the last eight cycles.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/failures.rst`: the design failures met, with cause and fix.
- `signoff/pending`: every row not met and every part not built yet, with its reason.
