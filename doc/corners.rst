Corners, transitions and mismatch
=================================

The rows of the specification are held in CI at tt, ss_cold and ff_hot. Three make targets take the
whole oscillator further, outside CI, and their results are recorded on this page: ``make
crossings`` at the crossings of the supply, temperature and process ranges, ``make transitions``
through code, enable and tuning events while running, and ``make mismatch`` under fixed-seed
mismatch. Every figure here names its run and its view. The crossings' clock, startup, restorer_loop
and isrc testbenches and the mismatch census were rerun on the drawn leaves: core and restorer
extracted, source extracted with fingers merged, which is the netlist that the sign-off simulates.
jqr_core and jqr_restorer are taken as Magic extracts them with ``parasitics = "c"``, and jqr_isrc
as Magic extracts it with each device's fingers merged back into one device
(``quietring/merge.py``), all inside the fixture's kit cells. The ``cells.spice`` of every run names
each leaf's view ("extracted by the project" for the source, "extracted by Magic" for the core and
the restorer). The trim search at the crossings and the transitions were not rerun, and keep the
view they were made on, the extracted core inside the schematics of the source and the restorer,
before the source had its degeneration. The source's headroom at the crossings, on the schematic of
the degenerated source, is given in "The current source: headroom and noise", section Headroom.

The targets share the configuration ``tb/corners/crossings.toml``. It includes the sign-off
configuration, so it runs the same cells, views and testbenches, and adds the crossing corners
(``tb/corners/crossings.limits.toml``), the transitions, start and duty testbenches and two
mismatch rows that only print. It lies outside ``signoff/``, so CI never runs it. Every search
and start-up here runs one ngspice at a time (``JQR_JOBS=1``), which takes the tune testbench past
its 45 minutes on this machine, so the configuration sets ``patience = 3``. Each target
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

``make crossings`` runs clock, startup, restorer_loop and isrc at every crossing in one command,
then tune at every crossing in a second, ``CORNERS_JOBS`` corners at a time with one ngspice each
(``JQR_JOBS=1``). ``CROSSINGS="..."`` on the make line narrows the corners. On the drawn leaves
the first command ran as the first step of ``JQR_JOBS=1 make crossings CORNERS_JOBS=3``, with
``JQR_JOBS=1`` in the environment so that the startup testbench also ran one ngspice at a time:

.. code-block:: sh

   signoff sim tb/corners/crossings.toml clock startup restorer_loop isrc \
     --corner ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,ff_wcs,ss_bcs,sf,fs --samples 0 -j 3

It ran before the configuration had its ``patience``. At ff_cold_high the startup testbench's
first four transients took 29.5 minutes, and its 30-minute time-out stopped it in the enabled
reference run, so that corner has no start-up figures from this command. The startup testbench
at ff_cold_high was then rerun alone, after the configuration had its ``patience``, and its
figures fill that column:

.. code-block:: sh

   JQR_JOBS=1 signoff sim tb/corners/crossings.toml startup --corner ff_cold_high --samples 0 -j 1

The two commands gave, on the drawn leaves:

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
     - 56.97
     - 55.92
     - 63.76
     - 64.88
     - 60.32
     - 60.82
     - 60.12
     - 60.17
   * - output swing (% of VDD)
     - 101.2
     - 100.9
     - 100.5
     - 100.6
     - 100.3
     - 101.7
     - 100.7
     - 100.8
   * - output duty (%)
     - 50.73
     - 50.79
     - 50.83
     - 50.77
     - 50.76
     - 51.01
     - 50.94
     - 50.69
   * - supply power (mW)
     - 0.292
     - 0.234
     - 0.259
     - 0.343
     - 0.364
     - 0.233
     - 0.273
     - 0.272
   * - VRING (V)
     - 0.605
     - 0.582
     - 0.480
     - 0.509
     - 0.481
     - 0.604
     - 0.540
     - 0.560
   * - filter resistor leakage drop (mV)
     - 0.21
     - 0.21
     - 0.56
     - 0.39
     - 0.73
     - 0.14
     - 0.48
     - 0.24
   * - start-up from EN, worst of four enables (us)
     - 0.264
     - 0.186
     - 0.118
     - 0.157
     - 0.248
     - 0.127
     - 0.189
     - 0.170
   * - largest frequency error 2 us after an enable edge (%)
     - 0.13
     - 0.21
     - 0.43
     - 0.24
     - 0.42
     - 0.68
     - 0.23
     - 0.26
   * - longest time to settle within 1% after an enable edge (us)
     - 1.09
     - 1.14
     - 0.79
     - 0.81
     - 0.89
     - 1.08
     - 0.90
     - 0.98
   * - restorer loop unity-gain frequency (MHz)
     - 3.93
     - 4.18
     - 7.83
     - 7.11
     - 4.13
     - 6.86
     - 5.38
     - 5.23
   * - restorer loop phase margin (deg)
     - 67.6
     - 72.6
     - 72.3
     - 67.6
     - 73.5
     - 65.4
     - 69.6
     - 70.4
   * - source output current noise at 1 MHz (pA^2/Hz)
     - 27.9
     - 34.7
     - 39.5
     - 31.7
     - 34.9
     - 31.7
     - 33.0
     - 33.0
   * - source output compliance above 0.65 V (mV)
     - 302.4
     - 52.2
     - 71.9
     - 315.9
     - 269.1
     - 107.0
     - 189.1
     - 188.1

The start-up figures are the worst of the startup testbench's four enable edges: after a long
disable, after EN-low pulses of 30 ns and 300 ns while running, and 4 us after a 1 us supply ramp.
Each error is taken against the steady frequency of a separate enabled run at the same corner.
The largest voltage across an off bank switch is not printed by the clock testbench on the
extracted core (``tool_nested_probe`` in ``signoff/pending``). ``signoff/core.toml`` holds it at
the three sign-off corners. The source's VSD and VDSAT cannot be probed in its extracted netlist,
so the margins that the earlier record printed here are kept on the schematic ("The current
source: headroom and noise", section Headroom), and the source's output compliance at its port
stands for them on the drawn source.

Every row that these commands print was met at every crossing: swing 100.3% of VDD or more (ff_wcs),
start-up 0.264 us or less (ss_cold_high), frequency error 2 us after an enable edge 0.68% or less
(ss_bcs, after the 30 ns EN-low pulse), supply power 0.364 mW or less (ff_wcs; the power row is
stated at typical and only printed here), restorer loop crossover 7.83 MHz or lower (ff_hot_low)
with 65.4 degrees of phase margin or more (ss_bcs). The source's output noise at 1 MHz stays at 39.5
pA^2/Hz or less (ff_hot_low), and its output compliance is least at ss_hot_low (52 mV) and
ff_hot_low (72 mV), as on the schematic.

Against the earlier record (extracted core inside the schematic source and restorer, before the
source's degeneration), the frequency, power and VRING agree within 0.05 MHz, 0.002 mW and 1 mV at
every crossing, the swing within 0.7% of VDD, and the restorer loop within 0.7 degrees and 0.08 MHz.
The duty is up to 0.4 points nearer 50% (sf), and the start-up differs by 0.034 us at most
(ff_cold_high, 0.157 against 0.191 us). The error 2 us after an enable edge has grown after the 30
ns EN-low pulse: 0.68% at ss_bcs, 0.43% at ff_hot_low and 0.26% at fs, against 0.15%, 0.17% and
0.05% before, while ff_wcs went from 0.52% to 0.42%. The time to settle within 1% is 0.79 to 1.14
us, against 0.63 to 0.89 us. The degeneration raises the reference diode's impedance, so the
filtered mirror gate recovers more slowly after the bypass, as the CI run of revision aa3cbbd also
shows on the drawn leaves at ss_cold and ff_hot (0.34% and 0.48% after a 30 ns pulse). Every error
stays within the 1% of ``enable_error``.

The second command of ``make crossings``, the trim search at every crossing, was not rerun on the
drawn leaves. It was started at six crossings (without sf and fs, to end within the record's time) and stopped after
40 minutes, with 54 to 65 of the 78 transients of the first three crossings done, and it left no
figures. The table below is the earlier record's, on the extracted core inside the schematic
source and restorer, before the source's degeneration. On the drawn leaves the search was rerun
at ss_cold and ff_hot only (section Transitions), where it agrees with the earlier record within
0.001 V at ss_cold and picks code 4 in place of code 5 at ff_hot. The earlier record gave:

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

In the earlier record every tune row was met at every crossing: 64 MHz 4.33 MHz or more inside the
chosen code's live window (ss_cold_high), fine gain 29.8 to 33.6 MHz/V, duty 50.84 to 51.31%,
pushing 2.27 %/V or less (ff_wcs) and the largest code step 66.0% of the fine ranges or less
(ss_cold_high), against 70%. A first run of this command, on the source before its enable change,
stopped at ff_hot_low: its pushing run, with the source at 1.32 V and EN still at the fixture's 1.08
V, held no steady clock (``doc/failures.rst``, "Enable taken at the driver's level"). Every figure
on this page comes from the runs after that change.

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
``make mismatch`` takes the same setting. On the drawn leaves, that command (``make
build/work-crossings/setting.log CORNERS_JOBS=2``) put 64 MHz at code 2 and 0.7464 V at ss_cold
(63.999 MHz, 4.57 MHz inside the live window of 0.39 to 0.90 V, 32.2 MHz/V) and at code 4 and
0.5994 V at ff_hot (64.000 MHz, 4.56 MHz inside 0.30 to 0.81 V, 30.6 MHz/V), in 77 transients at
each corner. On the extracted core inside the schematic source and restorer it had given code 2
and 0.7471 V at ss_cold and code 5 and 0.4657 V at ff_hot.

The transitions below were not rerun on the drawn leaves. They come from ``make transitions
CORNERS_JOBS=2`` on the extracted core inside the schematics of the source and the restorer,
before the source's degeneration, at that earlier setting:

.. code-block:: sh

   signoff sim tb/corners/crossings.toml transitions --corner ss_cold --at code=2 --at vtune=0.7471 \
     --at event=1,2,3,4,5,6,7,8 --samples 0 -j 2
   signoff sim tb/corners/crossings.toml transitions --corner ff_hot --at code=5 --at vtune=0.4657 \
     --at event=1,2,3,4,5,6,7,8 --samples 0 -j 2

They gave, on the extracted core:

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
   and the settling time marked (``make transitions``, extracted core inside the schematic source
   and restorer, not rerun on the drawn leaves).

Mismatch
--------

``make mismatch`` runs two short testbenches under 20 fixed-seed mismatch samples at each corner's
64 MHz setting (the same ``setting.log`` as the transitions): ``start`` (``tb/corners/start.sp``,
an enabled reference run, then EN rising after a long disable, recorded to 1.2 us) for the start-up
time, and ``duty`` (``tb/corners/duty.sp``, 250 ns enabled from the operating point) for the output
duty. The 2 us error after EN needs the full startup testbench, which the census does not run.

.. code-block:: sh

   signoff sim tb/corners/crossings.toml start duty --corner ss_cold --at code=2 --at vtune=0.7464 \
     --samples 20 -j 2
   signoff sim tb/corners/crossings.toml start duty --corner ff_hot --at code=4 --at vtune=0.5994 \
     --samples 20 -j 2

``make mismatch CORNERS_JOBS=2`` gave, on the drawn leaves (the worst value is the largest start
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
     - 0.238
     - 0.0071
     - 0.251
     - at most 2
   * - start-up from EN (us)
     - ff_hot
     - 20
     - 0.133
     - 0.0069
     - 0.142
     - at most 2
   * - output duty (%)
     - ss_cold
     - 20
     - 51.56
     - 0.11
     - 51.74
     - 45 to 55
   * - output duty (%)
     - ff_hot
     - 20
     - 50.67
     - 0.16
     - 50.92
     - 45 to 55

Every sample met the start-up and duty limits. The frequency of the enabled runs spread from 63.67
to 64.45 MHz at ss_cold (sigma 0.19 MHz) and from 63.71 to 64.37 MHz at ff_hot (sigma 0.16 MHz), at
a fixed setting. The earlier census, on the extracted core inside the schematic source and
restorer before the source's degeneration, at code 2 and 0.7471 V and at code 5 and 0.4657 V, gave
worst start-up times of 0.247 and 0.142 us, worst duties of 51.76% and 51.09%, and frequency sigmas
of 0.25 and 0.18 MHz. An earlier pass of the target on the source before its enable change
(``doc/failures.rst``) ran all its samples, but its census step stopped with an error because it
read the corner together with the setting (``ss_cold code=2.0 vtune=0.7471``) and so found no
sample at ``ss_cold``. The census now takes the first word.

Run time
--------

The runs on the drawn leaves shared this machine's 8 cores with other work, and never ran more than
five ngspice at once between them: the first command of ``make crossings CORNERS_JOBS=3`` beside the
setting's tune (two ngspice), then ``make mismatch CORNERS_JOBS=2`` beside the other records. One
ngspice runs each transient on one thread, and a transient of the whole oscillator on the drawn
leaves took 30 to 45 s for 250 ns. CPU time is user plus system time of the whole command, ngspice
included, from ``time``, except for the first command of ``make crossings``, whose time was read
from its process because the make around it was stopped before the trim searches.

.. list-table::
   :header-rows: 1

   * - run
     - wall time
     - CPU time
   * - the 64 MHz setting (``make build/work-crossings/setting.log CORNERS_JOBS=2``, tune at ss_cold
       and ff_hot, 77 transients each)
     - 52 min 8 s
     - 101 min 35 s
   * - the same, first attempt, stopped by the tune testbench's 45-minute time-out
     - 45 min 7 s
     - 89 min 15 s
   * - ``make crossings CORNERS_JOBS=3``, first command (clock, startup, restorer_loop and isrc at
       eight crossings)
     - 77 min 1 s
     - 179 min 52 s
   * - startup at ff_cold_high, rerun alone
     - 27 min 10 s
     - 27 min 12 s
   * - ``make crossings``, second command (tune), stopped with no figures
     - 40 min 15 s
     - not measured
   * - ``make mismatch CORNERS_JOBS=2``, after the setting
     - 82 min 31 s
     - 164 min 22 s

The earlier record, on the extracted core inside the schematic source and restorer, took 54 min
43 s for the whole of ``make crossings CORNERS_JOBS=4``, 16 min 23 s for the setting, 18 min 28 s
for ``make transitions CORNERS_JOBS=2`` and 28 min 23 s for ``make mismatch CORNERS_JOBS=2``.
