Corners, transitions and mismatch
=================================

The rows of the specification are held in CI at tt, ss_cold and ff_hot. Three make targets take the
whole oscillator further, outside CI, and their results are recorded on this page: ``make
crossings`` at the crossings of the supply, temperature and process ranges, ``make transitions``
through code, enable and tuning events while running, and ``make mismatch`` under fixed-seed
mismatch. Every figure here comes from the extracted core: the drawn jqr_core (ring, varactors and
bank), extracted with ``parasitics = "c"``, inside the schematics of the source, the restorer and
the fixture's cells. These records were made before the source and the restorer were drawn and
before the source had its degeneration, and have not been rerun since. Each run's last line names
the blocks it ran as schematics. The source's headroom and noise at the same crossings, on the
schematic of the degenerated source, are in ``doc/source.rst``.

The targets share the configuration ``tb/corners/crossings.toml``. It includes the sign-off
configuration, so it runs the same cells and testbenches, and adds the crossing corners
(``tb/corners/crossings.limits.toml``), the transitions, start and duty testbenches and two
mismatch rows that only print. It lies outside ``signoff/``, so CI never runs it. Each target
writes its generated tables to ``build/work-crossings/TARGET/results.rst``; the tables below hold
the same runs' printed figures, rounded, with the figures grouped by name.

Crossings
---------

Each crossing puts one end of a range against the other end of another. Passives are the kit's
res, cap and hbt corners, all three alike.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - VDD (V)
     - temperature (C)
     - passives
   * - ss_cold_high
     - ss
     - 1.32
     - -20
     - wcs
   * - ss_hot_low
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_cold_high
     - ff
     - 1.32
     - -20
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs
   * - ss_bcs
     - ss
     - 1.08
     - -20
     - bcs
   * - sf
     - sf
     - 1.2
     - 27
     - typical
   * - fs
     - fs
     - 1.2
     - 27
     - typical

``make crossings`` ran clock, startup and restorer_loop at every crossing in one command, then
tune at every crossing in a second, four corners at a time with one ngspice process each
(``JQR_JOBS=1``). The target now also runs the source's own testbench (isrc) in the first command;
its figures at the crossings are in ``doc/source.rst``.

.. code-block:: sh

   signoff sim tb/corners/crossings.toml clock startup restorer_loop \
     --corner ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,ff_wcs,ss_bcs,sf,fs --samples 0 -j 4
   JQR_JOBS=1 signoff sim tb/corners/crossings.toml tune \
     --corner ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,ff_wcs,ss_bcs,sf,fs --samples 0 -j 4

``CROSSINGS="..."`` on the make line narrows the corners, and ``CORNERS_JOBS`` sets the number of
runs at a time (``make crossings CORNERS_JOBS=4`` made the figures below). The first command gave,
on the extracted core:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ff_wcs
     - ss_bcs
     - sf
     - fs
   * - frequency at code 4, 0.6 V (MHz)
     - 57.00
     - 55.97
     - 63.74
     - 64.88
     - 60.31
     - 60.86
     - 60.11
     - 60.21
   * - output swing (% of VDD)
     - 101.3
     - 101.6
     - 100.6
     - 100.8
     - 100.4
     - 102.2
     - 100.9
     - 101.1
   * - output duty (%)
     - 50.86
     - 50.92
     - 51.00
     - 50.98
     - 50.93
     - 51.11
     - 51.33
     - 50.68
   * - supply power (mW)
     - 0.293
     - 0.235
     - 0.259
     - 0.345
     - 0.366
     - 0.233
     - 0.274
     - 0.273
   * - VRING (V)
     - 0.605
     - 0.582
     - 0.480
     - 0.509
     - 0.481
     - 0.604
     - 0.540
     - 0.560
   * - mirror VSD - VDSAT, least over the last cycles (mV)
     - 92
     - 64
     - 34
     - 60
     - 70
     - 56
     - 63
     - 64
   * - cascode VSD - VDSAT, least over the last cycles (mV)
     - 360
     - 89
     - 227
     - 491
     - 430
     - 158
     - 294
     - 280
   * - filter resistor leakage drop (mV)
     - 0.20
     - 0.22
     - 0.59
     - 0.38
     - 0.66
     - 0.14
     - 0.48
     - 0.24
   * - start-up from EN, worst of four enables (us)
     - 0.271
     - 0.179
     - 0.129
     - 0.191
     - 0.244
     - 0.131
     - 0.194
     - 0.165
   * - largest frequency error 2 us after an enable edge (%)
     - 0.18
     - 0.11
     - 0.17
     - 0.08
     - 0.52
     - 0.15
     - 0.29
     - 0.05
   * - longest time to settle within 1% after an enable edge (us)
     - 0.83
     - 0.89
     - 0.64
     - 0.63
     - 0.71
     - 0.80
     - 0.71
     - 0.77
   * - restorer loop unity-gain frequency (MHz)
     - 3.89
     - 4.16
     - 7.82
     - 7.09
     - 4.12
     - 6.78
     - 5.33
     - 5.20
   * - restorer loop phase margin (deg)
     - 66.9
     - 72.1
     - 71.9
     - 67.2
     - 73.2
     - 65.2
     - 69.0
     - 69.9

The start-up figures are the worst of the startup testbench's four enable edges: after a long
disable, after EN-low pulses of 30 ns and 300 ns while running, and 4 us after a 1 us supply ramp.
Each error is taken against the steady frequency of a separate enabled run at the same corner.
The largest voltage across an off bank switch is not printed by the clock testbench on the
extracted core (``tool_nested_probe`` in ``signoff/pending``); ``signoff/core.toml`` holds it at
the three sign-off corners.

Every row that this command prints was met at every crossing: swing 100.4% of VDD or more (ff_wcs),
start-up 0.271 us or less (ss_cold_high), frequency error 2 us after an enable edge 0.52% or less
(ff_wcs), supply power 0.366 mW or less (ff_wcs; the power row is stated at typical and only
printed here), restorer loop crossover 7.82 MHz or lower (ff_hot_low) with 65.2 degrees of phase
margin or more (ss_bcs). The error 2 us after EN is largest at ff_wcs, where fast, leaky gates meet
the high rhigh corner: the filter resistor's leakage drop (0.66 mV) is the largest there, and it
rebuilds through 600 kOhm and 34 pF (about 20 us) after the bypass lets go. The mirror's headroom is
least at ff_hot_low (34 mV over VDSAT) and the cascode's at ss_hot_low (89 mV).

The second command, the trim search at every crossing, gave on the extracted core:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ff_wcs
     - ss_bcs
     - sf
     - fs
   * - code and VTUNE for 64 MHz
     - 2, 0.754 V
     - 2, 0.706 V
     - 4, 0.591 V
     - 4, 0.625 V
     - 4, 0.473 V
     - 3, 0.662 V
     - 3, 0.635 V
     - 3, 0.642 V
   * - 64 MHz inside the live window (MHz)
     - 4.33
     - 5.15
     - 4.81
     - 6.41
     - 4.85
     - 6.85
     - 6.88
     - 6.88
   * - live window of the chosen code (V)
     - 0.39 to 0.90
     - 0.33 to 0.90
     - 0.30 to 0.81
     - 0.30 to 0.87
     - 0.30 to 0.81
     - 0.39 to 0.90
     - 0.30 to 0.90
     - 0.33 to 0.90
   * - fine-tuning gain at 64 MHz (MHz/V)
     - 32.0
     - 29.8
     - 31.0
     - 33.6
     - 30.2
     - 31.7
     - 32.4
     - 31.0
   * - output duty at 64 MHz (%)
     - 51.15
     - 51.01
     - 50.94
     - 50.84
     - 51.13
     - 51.31
     - 51.03
     - 51.04
   * - frequency pushing at 64 MHz (%/V)
     - 1.72
     - 1.63
     - 2.04
     - 2.10
     - 2.27
     - 1.77
     - 1.92
     - 1.73
   * - largest code step over the fine ranges (%)
     - 66.0
     - 62.5
     - 42.4
     - 39.6
     - 52.3
     - 54.1
     - 47.4
     - 52.4

Every tune row was met at every crossing: 64 MHz 4.33 MHz or more inside the chosen code's live
window (ss_cold_high), fine gain 29.8 to 33.6 MHz/V, duty 50.84 to 51.31%, pushing 2.27 %/V or less
(ff_wcs) and the largest code step 66.0% of the fine ranges or less (ss_cold_high), against 70%.
A first run of this command, on the source before its enable change, stopped at ff_hot_low: its
pushing run, with the source at 1.32 V and EN still at the fixture's 1.08 V, held no steady clock
(``doc/failures.rst``, "Enable taken at the driver's level"). Every figure on this page comes from
the runs after that change.

Transitions
-----------

Each event happens while the oscillator runs at the corner's 64 MHz setting, the code and VTUNE
that the tune testbench prints at that corner. The testbench ``tb/transitions.sp`` drives the
events as the fixture does: CODE and EN through sg13g2_buf_2 with 100 ps input edges, and VTUNE
through 10 kOhm with 10 pF. Every run starts enabled from the operating point with one ring node
held low for the operating point only, and the event comes 200 ns later.

.. list-table::
   :header-rows: 1

   * - event
     - drive
     - record after the event
   * - 1 to 4
     - code 3 to 4, 4 to 3, 0 to 7 and 7 to 0, VTUNE at the setting
     - 0.6 us
   * - 5 and 6
     - EN low for 30 ns and for 300 ns, at the setting
     - 2 us after EN rises again
   * - 7 and 8
     - VTUNE source stepped from 0.3 to 0.9 V and back, code at the setting
     - 1 us

Each run first simulates the new state alone, enabled from the operating point and as long as the
event's record. Its last eight cycles are the reference frequency, so the slow drift of the source
after the operating point, common to both runs, cancels. The post (``quietring.transitions``)
reads the event and the states before and after it from the recorded drives and prints:

- runts: high or low times under 30% of the shorter of the median periods of the four cycles on
  either side, so that a step in frequency is not taken for one;
- missing cycles: rising-edge periods over 1.5 times the longer of those medians, each counted as
  the periods it spans less one (a clock that stops counts the periods to the end of the record);
- settling: the time from the event to the end of the last cycle more than 1% from the reference,
  with at least eight cycles inside the band after it.

Pulses are judged from three reference periods before a code or tuning step. OUT is held low while
EN is low, so after an EN pulse they are judged from the start time (the first of eight full-swing
cycles after EN rises, as in the startup testbench), and settling is counted from the rising edge
of EN.

``make transitions`` first runs tune at ss_cold and ff_hot (``JQR_JOBS=1 signoff sim
tb/corners/crossings.toml tune --corner ff_hot,ss_cold --samples 0 -j 2``) and keeps its output in
``build/work-crossings/setting.log`` until the circuit, the search or the configuration changes.
It then runs the eight events at each corner with that setting:

.. code-block:: sh

   signoff sim tb/corners/crossings.toml transitions --corner ss_cold --at code=2 --at vtune=0.7471 \
     --at event=1,2,3,4,5,6,7,8 --samples 0 -j 2
   signoff sim tb/corners/crossings.toml transitions --corner ff_hot --at code=5 --at vtune=0.4657 \
     --at event=1,2,3,4,5,6,7,8 --samples 0 -j 2

The tune runs on the extracted core put 64 MHz at code 2 and 0.7471 V at ss_cold (63.997 MHz,
4.55 MHz inside the live window of 0.39 to 0.90 V) and at code 5 and 0.4657 V at ff_hot (64.001 MHz,
4.57 MHz inside 0.30 to 0.81 V). ``make transitions CORNERS_JOBS=2`` gave, on the extracted core:

.. list-table::
   :header-rows: 1

   * - event
     - ss_cold settling (ns)
     - ff_hot settling (ns)
   * - code 3 to 4
     - 20
     - 14
   * - code 4 to 3
     - 18
     - 13
   * - code 0 to 7
     - 20
     - 14
   * - code 7 to 0
     - 1
     - 3
   * - EN low 30 ns
     - 916
     - 701
   * - EN low 300 ns
     - 830
     - 583
   * - VTUNE 0.3 to 0.9 V
     - 377
     - 249
   * - VTUNE 0.9 to 0.3 V
     - 185
     - 339

No event gave a runt pulse or a missing cycle after the point from which it is judged, at either
corner. A code step settles within one or two cycles, so the charge that the bank moves onto the
ring nodes does not disturb VRING for long. A tuning step follows the 100 ns time constant of the
fixture's VTUNE filter. After an EN pulse the first cycles from the start time run up to about 9% slow at
ss_cold (the figure below) while the mirror gate recovers from its step, and the frequency settles within
1% 0.58 to 0.92 us after EN rises; 2 us after EN it lies within 0.24% of the reference
(``final_error_pct``).

From the disable edge to the start time, OUT does the following in the four EN-pulse runs (read
from their records, ``build/work-crossings/transitions/*/spec/transitions/*event_[56]*/event.txt``).
OUT was high at the disable edge in all four, and it fell 0.71 ns (ss_cold) or 0.32 ns (ff_hot)
after the edge, so the high pulse in flight is cut short; because EN is asynchronous, that last
pulse can be a runt of any width. OUT then stays below a tenth of VDD, with no rising edge, while
EN is low (``pulses_while_disabled`` 0, ``out_low_after_disable_ns`` 0.81 and 0.38 ns). When EN
rises, the restorer's output goes high 0.25 to 7.8 ns later and stays high 48 to 94 ns, until the
first ring edge reaches the restorer; it then runs at full swing. The start time, the first of
eight full-swing cycles at the steady period, falls 83.1 and 84.0 ns after the enable edge at
ss_cold, with one rising edge before it, and 86.7 and 117.1 ns at ff_hot, with two.

.. figure:: transition_worst.png

   The longest transition, EN low for 30 ns at ss_cold: OUT with EN offset above it, and the
   frequency error of every cycle against the reference from the start time on, with the 1% band
   and the settling time marked (``make transitions``, extracted core).

Mismatch
--------

``make mismatch`` runs two short testbenches under 20 fixed-seed mismatch samples at each corner's
64 MHz setting (the same ``setting.log`` as the transitions): ``start`` (``tb/corners/start.sp``,
an enabled reference run, then EN rising after a long disable, recorded to 1.2 us) for the start-up
time, and ``duty`` (``tb/corners/duty.sp``, 250 ns enabled from the operating point) for the output
duty. The 2 us error after EN needs the full startup testbench, which the census does not run.

.. code-block:: sh

   signoff sim tb/corners/crossings.toml start duty --corner ss_cold --at code=2 --at vtune=0.7471 \
     --samples 20 -j 2
   signoff sim tb/corners/crossings.toml start duty --corner ff_hot --at code=5 --at vtune=0.4657 \
     --samples 20 -j 2

``make mismatch CORNERS_JOBS=2`` gave, on the extracted core (the worst value is the largest start
time, and the duty furthest from 50%):

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - samples
     - mean
     - sigma
     - worst
     - limit
   * - start-up from EN (us)
     - ss_cold
     - 20
     - 0.237
     - 0.0058
     - 0.247
     - at most 2
   * - start-up from EN (us)
     - ff_hot
     - 20
     - 0.134
     - 0.0049
     - 0.142
     - at most 2
   * - output duty (%)
     - ss_cold
     - 20
     - 51.57
     - 0.094
     - 51.76
     - 45 to 55
   * - output duty (%)
     - ff_hot
     - 20
     - 50.85
     - 0.14
     - 51.09
     - 45 to 55

Every sample met the start-up and duty limits. The frequency of the enabled runs spread from 63.53
to 64.41 MHz at ss_cold (sigma 0.25 MHz) and from 63.66 to 64.29 MHz at ff_hot (sigma 0.18 MHz), at
a fixed setting. An earlier pass of this target, on the source before its enable change
(``doc/failures.rst``), ran all its samples but its census step stopped with an error, because it
read the corner together with the setting (``ss_cold code=2.0 vtune=0.7471``) and so found no
sample at ``ss_cold``; the census now takes the first word, and the table above is the target's
own output after that fix.

Run time
--------

The three targets ran side by side on this machine's 8 cores: ``make crossings CORNERS_JOBS=4``
beside the setting's tune (two ngspice), then beside ``make transitions CORNERS_JOBS=2`` and ``make
mismatch CORNERS_JOBS=2``. CPU time is user plus system time of the whole make command, ngspice
included, from ``time``.

.. list-table::
   :header-rows: 1

   * - run
     - wall time
     - CPU time
   * - ``make crossings CORNERS_JOBS=4`` (benches 17 min 47 s, then tune)
     - 54 min 43 s
     - 208 min 41 s
   * - the 64 MHz setting (tune at ss_cold and ff_hot, ``build/work-crossings/setting.log``)
     - 16 min 23 s
     - 31 min 54 s
   * - ``make transitions CORNERS_JOBS=2``, after the setting
     - 18 min 28 s
     - 34 min 57 s
   * - ``make mismatch CORNERS_JOBS=2``, after the setting
     - 28 min 23 s
     - 56 min 22 s
