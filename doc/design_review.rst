Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working concrete
cases by hand against the specification and the kit. A second reading of the plan and the
specification added two cases (R2.1 and R2.2). Every finding below was fixed in the plan or the
circuit, and no limit was eased. The last column names the test or run that covers the finding; a
finding whose test comes with a later part says so.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - At ss_cold (1.08 V) with VRING at 0.70 V only 0.38 V is left for a mirror at gm/ID 8 and a
       cascode at 14, which need 0.49 V with margins. One device leaves saturation, so ring
       current follows the supply and pushing fails.
     - serious
     - Mirror at gm/ID 12, cascode at 18, 30 mV margins, stack at most 0.40 V. Ring devices long
       enough to hold VRING at 0.65 V or less at ss_cold. The cascode bias is a resistor level
       shift in the reference branch.
     - The clock testbench prints both VSD - VDSAT margins at every corner. At ss_cold (1.08 V,
       -20 C) the whole oscillator gave 90 mV for the mirror and 127 mV for the cascode with VRING
       at 0.604 V (``signoff run``, schematic). ``make sizing-isrc_op CORNER=ss_cold`` gave a ring
       current of 200.2 to 201.3 uA over 1.08 to 1.32 V and VRING 0.46 to 0.65 V. The pushing row
       at every corner.
   * - DR2
     - At the enable edge the mirror leaves triode and drops about a third of its channel charge
       onto the filtered gate. The gate steps by tens of mV and the error decays with the filter's
       RC, so any testbench that starts at an EN edge reads a biased frequency.
     - serious
     - The mirror is sized from flicker noise and no larger. The filter resistor is bypassed while
       EN is low and for about 1.4 us after EN rises, so the kick is absorbed by the diode instead of
       the filter capacitor. Measurement testbenches start enabled from the operating point with
       ``.ic`` on one ring node.
     - The startup testbench prints the frequency error 2 us after EN and the time to settle
       within 1% (``settled_error_2us_pct``, ``settled_settle_1pct_us``): at most 0.003% and
       0.58 us over the three corners. ``make sizing-isrc_enable`` prints the gate step.
   * - DR3
     - The layout fault cannot be caught in a configuration of kind models, which has no DRC, LVS
       or extraction.
     - serious
     - The drawn core gets its own configuration of kind analog (``signoff/core.toml``).
     - Comes with the drawn core. Listed in ``signoff/pending``.
   * - DR4
     - A stopped clock would crash the waveform measurement, or read as 100% swing if the window
       held the latch transition.
     - serious
     - A missing, empty, cut-off or garbled record is an error. A complete flat record gives
       swing 0 and no frequency with exit 0. Swing is the smallest peak-to-peak of the last eight
       cycles, and a record whose last edge lies more than two periods before its end has no
       clock.
     - ``tests/test_measure.py`` (flat, step then flat, stopping clock, broken files). The
       restorer fault, caught by ``spec:function``.
   * - DR5
     - An off bank unit held at VDD takes its switch to VDD + VRING/2, about 1.6 V at ff_hot,
       above the 1.5 V rating.
     - serious
     - The off plate is held at VRING by a weak PMOS.
     - The clock testbench prints ``off_switch_max_v`` at every corner: 1.15 V at most
       (ss_cold), 0.90 V at ff_hot.
   * - DR6
     - A DC or slow C(V) counts an off bank unit as its whole MIM, so the model would read about
       18% low.
     - serious
     - C(V) from a small-signal .ac at the oscillation frequency.
     - Comes with the model (``model_agreement`` at codes 0 and 7). Listed in ``signoff/pending``.
   * - DR7
     - Duty and pushing at code 4 and 0.6 V are taken at 55 to 75 MHz instead of 64 MHz.
     - serious
     - The trim search measures duty and pushing at each corner's 64 MHz setting.
     - The tune testbench (rows ``duty`` and ``pushing``).
   * - DR8
     - The planted model fault would not be caught, since an unfiltered mirror still passes
       -105 dBc/Hz.
     - serious
     - The fault puts the filter capacitor on the diode side of the resistor, and a project goal
       holds the model's source term at -115 dBc/Hz or lower.
     - Comes with the model. Listed in ``signoff/pending``.
   * - DR9
     - Mirror gate leakage times the filter resistance moves the mirror gate by up to 47 mV at
       ff_hot.
     - serious
     - Mirror area from flicker noise only, a MIM filter capacitor, drop at most 3 mV.
     - The clock testbench prints ``filter_leak_drop_mv`` at every corner: 1.26 mV at ff_hot.
       ``make sizing-isrc_op CORNER=ff_hot`` prints the same drop for the source alone.
   * - R2.1
     - Gaps between adjacent coarse codes can pass every row and still leave a die 2 MHz fast
       unable to reach 64 MHz at ss_cold.
     - serious
     - The trim search prints the largest step between adjacent codes as a share of the narrower
       neighbour's fine range.
     - Project row ``coarse_step`` (tune.step_share_pct at most 70%) at every corner.
   * - R2.2
     - With EN raised soon after power-up the filter capacitor starts discharged, the ring starts
       10 us or more after EN, and no waiting time is specified.
     - serious
     - The filter resistor is bypassed while EN is low, so the filter settles through the diode.
       EN must rise at least 4 us after VDD and IREF are valid.
     - The startup testbench's second run ramps VDD and IREF from 0 in 1 us and raises EN 4 us
       later; its ``t_start_us`` is held by the ``startup`` row.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - finding
     - fix
     - covered by
   * - A transient that starts enabled sits at the ring's metastable point.
     - ``.ic`` on one ring node, without uic.
     - clock and tune testbenches
   * - A code step dumps about VRING x C_bit onto all five nodes at once.
     - Code-step runs (3 to 4 and 4 to 3) at ss_cold and ff_hot.
     - Comes with the corners work. Listed in ``signoff/pending``.
   * - Pushing at typical divided by a frequency at a supply that was not run.
     - Pushing is taken at the 64 MHz setting over 0.24 V.
     - tune testbench
   * - Off-unit parasitics cut f(code 0)/f(code 7) to about 1.75.
     - Unit about 85 fF, with the off state counted.
     - ``make sizing-core_ring``
   * - The trim search needs at least seven transients.
     - Its transients run side by side.
     - tune testbench run count in the README
   * - The varactor's live window moves with its threshold.
     - Coarse overlap budgeted on the live window.
     - ``coarse_step`` row
   * - The fine gain is about 23 to 29 MHz/V, not 20.
     - Budget corrected.
     - ``kvco`` row
   * - A minimum-length restorer inverter idles near subthreshold at ss_cold.
     - Sized for gain and bandwidth at ss_cold.
     - ``restorer_stability`` row at every corner
   * - df/dI is about 0.29 MHz/uA, so the source term is about -116.7 dBc/Hz.
     - Noise budget corrected.
     - Comes with the model.
   * - A 30 pF MIM filter takes about 20,000 um2.
     - The filter is 34 pF of cap_cmim (about 22,500 um2) with 1.2 MOhm of rhigh, since a
       thick-oxide capacitor sits in depletion at this bias.
     - No check yet. The area is counted when the source is drawn.
