Corners, transitions and mismatch
=================================

The rows of the specification are held in CI at tt, ss_cold and ff_hot. Three make targets take the
whole oscillator further, outside CI, and their results are recorded on this page: ``make
crossings`` at the crossings of the supply, temperature and process ranges, ``make transitions``
through code, enable and tuning events while running, and ``make mismatch`` under fixed-seed
mismatch. Every figure here is a schematic simulation: the targets pass ``--schematic``, so every
block runs as its transistor schematic even where a layout exists.

The targets share the configuration ``tb/corners/crossings.toml``. It includes the sign-off
configuration, so it runs the same cells and testbenches, and adds the crossing corners
(``tb/corners/crossings.limits.toml``), the transitions and duty testbenches and two mismatch rows
that only print. It lies outside ``signoff/``, so CI never runs it. Every run uses at most
``CORNERS_JOBS`` (2) ngspice processes, and each target writes its table to
``build/work-crossings/TARGET/results.rst``.

The tables below come from the circuit as it stood while the source, the restorer and the tuning
window were being reworked, at fewer corners than the targets run, and are made again by the same
targets once that work is in:

.. list-table::
   :header-rows: 1

   * - target
     - corners run
     - corners of the target
   * - crossings
     - clock and restorer_loop at all eight crossings, startup and tune at ss_hot_low and
       ff_cold_high
     - all eight crossings
   * - transitions
     - ss_cold and ff_hot
     - ss_cold and ff_hot
   * - mismatch
     - ss_cold, 20 samples
     - ss_cold and ff_hot, 20 samples each

The crossings ran before the filter bypass of the source was made firm and its filter resistor
halved. The transitions and mismatch runs came after that change.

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

``make crossings`` runs clock, startup and restorer_loop at every crossing in one command and then
tune two corners at a time, each with one ngspice process (``JQR_JOBS=1``):

.. code-block:: sh

   signoff sim tb/corners/crossings.toml clock startup restorer_loop --corner CORNERS --samples 0 --schematic -j 2
   JQR_JOBS=1 signoff sim tb/corners/crossings.toml tune --corner TWO_CORNERS --samples 0 --schematic -j 2

``CROSSINGS="..."`` on the make line narrows the corners.

The clock and restorer_loop figures at all eight crossings come from that first command run
without startup (``signoff sim tb/corners/crossings.toml clock restorer_loop --corner
ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,ff_wcs,ss_bcs,sf,fs --samples 0 -j 2``, schematic).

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
     - 59.03
     - 57.79
     - 64.77
     - 66.10
     - 60.89
     - 63.25
     - 61.52
     - 62.02
   * - output swing (% of VDD)
     - 101.3
     - 101.2
     - 100.6
     - 100.8
     - 100.5
     - 102.9
     - 101.0
     - 101.0
   * - output duty (%)
     - 50.93
     - 50.99
     - 50.61
     - 50.47
     - 50.77
     - 51.07
     - 51.43
     - 50.35
   * - supply power (mW)
     - 0.291
     - 0.234
     - 0.255
     - 0.337
     - 0.356
     - 0.233
     - 0.270
     - 0.270
   * - VRING (V)
     - 0.605
     - 0.582
     - 0.479
     - 0.508
     - 0.479
     - 0.604
     - 0.539
     - 0.560
   * - mirror VSD - VDSAT (mV)
     - 94
     - 66
     - 37
     - 61
     - 72
     - 56
     - 68
     - 65
   * - cascode VSD - VDSAT (mV)
     - 366
     - 96
     - 233
     - 494
     - 434
     - 160
     - 313
     - 284
   * - filter resistor leakage drop (mV)
     - 0.38
     - 0.32
     - 1.28
     - 1.02
     - 2.06
     - 0.25
     - 1.00
     - 0.45
   * - largest voltage across an off bank switch (V)
     - 1.16
     - 1.11
     - 0.90
     - 0.97
     - 0.91
     - 1.15
     - 1.02
     - 1.08
   * - restorer loop phase margin (deg)
     - 68.3
     - 69.0
     - 71.2
     - 70.0
     - 74.1
     - 64.4
     - 69.5
     - 69.8
   * - restorer loop unity-gain frequency (MHz)
     - 35.3
     - 39.1
     - 67.2
     - 58.5
     - 39.5
     - 52.7
     - 47.1
     - 46.4

Startup and tune ran at two crossings (``make crossings CROSSINGS="ss_hot_low ff_cold_high"``,
schematic). The start-up figures are the worst of the four enables of the startup testbench.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_hot_low
     - ff_cold_high
   * - start-up from EN (us)
     - 0.076
     - 0.113
   * - largest frequency error 2 us after EN (%)
     - 0.065
     - 0.285
   * - longest time to settle within 1% after EN (us)
     - 0.86
     - 0.57
   * - code and VTUNE for 64 MHz
     - 3, 0.585 V
     - 5, 0.536 V
   * - 64 MHz inside the live window (MHz)
     - 6.30
     - 6.98
   * - fine-tuning gain at 64 MHz (MHz/V)
     - 29.4
     - 34.1
   * - output duty at 64 MHz (%)
     - 51.16
     - 50.39
   * - frequency pushing at 64 MHz (%/V)
     - 1.09
     - 2.42
   * - largest code step over fine range (%)
     - 60.2
     - 40.0

Every row of the specification was met at every crossing that ran. The power row is stated at
typical and is only printed here. The filter resistor's leakage drop is largest at ff_wcs (2.06 mV,
fast leaky gates with the high rhigh corner), more than at ff_hot, and still under the 3 mV that the
source was sized for. The mirror's headroom is least at ff_hot_low (37 mV) and the restorer loop's
phase margin at ss_bcs (64.4 degrees). The restorer loop crosses over at 35 to 67 MHz, near the
signal, as it does at the three sign-off corners.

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
tb/corners/crossings.toml tune --corner ff_hot,ss_cold --samples 0 --schematic -j 2``) and keeps
its output in ``build/work-crossings/setting.log`` until the circuit, the search or the
configuration changes. It then runs the eight events at each corner with that setting:

.. code-block:: sh

   signoff sim tb/corners/crossings.toml transitions --corner ss_cold --at code=3 --at vtune=0.6386 \
     --at event=1,2,3,4,5,6,7,8 --samples 0 --schematic -j 2
   signoff sim tb/corners/crossings.toml transitions --corner ff_hot --at code=5 --at vtune=0.5121 \
     --at event=1,2,3,4,5,6,7,8 --samples 0 --schematic -j 2

The setting was code 3 at 0.6386 V at ss_cold and code 5 at 0.5121 V at ff_hot. No event gave a
runt pulse or a missing cycle after the point from which it is judged.

.. list-table::
   :header-rows: 1

   * - event
     - ss_cold settling (ns)
     - ff_hot settling (ns)
   * - code 3 to 4
     - 17
     - 14
   * - code 4 to 3
     - 19
     - 13
   * - code 0 to 7
     - 16
     - 12
   * - code 7 to 0
     - 18
     - 4
   * - EN low 30 ns
     - 903
     - 702
   * - EN low 300 ns
     - 817
     - 582
   * - VTUNE 0.3 to 0.9 V
     - 383
     - 256
   * - VTUNE 0.9 to 0.3 V
     - 190
     - 359

A code step settles within one or two cycles at both corners, so the charge that the bank moves
onto the ring nodes does not disturb VRING for long. A tuning step follows the 100 ns time
constant of the fixture's VTUNE filter. After an EN pulse the first cycles from the start time run
6 to 14% slow, and the frequency settles within 1% only 0.6 to 0.9 us after EN rises.

From the disable edge to the start time, OUT does the following at both corners. The EN edge
ends the high pulse in flight after 2.8 ns (ss_cold) or 3.2 ns (ff_hot), and OUT falls 0.8 ns or
0.4 ns after the edge and stays low, with no pulse, while EN is low. When EN rises, OUT goes high
within 0.8 ns and stays high for 50 to 74 ns until the first ring edge reaches the restorer, then
runs at full swing, and the start time falls 83 to 88 ns after the enable edge with one (ss_cold)
or two (ff_hot) rising edges before it. Because EN is asynchronous, the pulse cut at the disable
edge can be a runt of any width.

.. figure:: transition_worst.png

   The longest transition, EN low for 30 ns at ss_cold: OUT with EN offset above it, and the
   frequency error of every cycle against the reference from the start time on, with the 1% band
   and the settling time marked (``make transitions``, schematic).

Mismatch
--------

MISMATCH_RESULTS

Run time
--------

CPU time is user plus system time of the whole make command, ngspice included, on this machine with
two ngspice processes at a time.

.. list-table::
   :header-rows: 1

   * - run
     - wall time
     - CPU time
   * - clock and restorer_loop at eight crossings (one ``signoff sim``)
     - 1 min 18 s
     - 2 min 19 s
   * - ``make crossings CROSSINGS="ss_hot_low ff_cold_high"``
     - 18 min 24 s
     - 33 min 44 s
   * - ``make transitions``, with tune at two corners for the setting
     - 25 min 55 s
     - 48 min 15 s
   * - ``make mismatch MISMATCH_CORNERS=ss_cold``
     - MISMATCH_WALL
     - MISMATCH_CPU

At these rates a whole ``make crossings`` at eight corners takes about 2.5 h of CPU (one startup run
takes about 6 min and one tune corner about 13 min), and ``make mismatch`` at both corners about
4.5 h, most of it the startup testbench's five transients in each of the 42 runs.
