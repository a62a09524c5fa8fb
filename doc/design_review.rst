Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working concrete
cases by hand against the specification and the kit. A second reading of the plan and the
specification added two cases (R2.1 and R2.2), and a review of the landed schematic, with short
decks of the reviewer's own at ss_cold, tt and ff_hot, found four places where a row passed on a figure
that did not measure what it named (R3.1 to R3.4). A reading of the plan for the drawn source and
restorer against the landed project found nine more (R4.1 to R4.9). Drawing the top and rerunning
the records on the drawn IP brought up eight more (R4.10 to R4.17), entered with their runs. A
reading of the datasheet found one more (R4.18), and a run of the kit's rules on the drawn layout
outside signoff one more (R4.19). Every finding below was fixed in the plan, the circuit, the
layout, the records or the datasheet, except R4.15, which stays inside its limit and is recorded,
and no limit was eased. The last column names the test or run that covers the finding; a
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
     - The startup testbench prints the frequency error 2 us after EN against a separate enabled
       run, and the time to settle within 1% (``settled_error_2us_pct``,
       ``settled_settle_1pct_us``); see R3.2 for how the first figures misled. ``make
       sizing-isrc_enable`` prints the gate step.
   * - DR3
     - The layout fault cannot be caught in a configuration of kind models, which has no DRC, LVS
       or extraction.
     - serious
     - The drawn core gets its own configuration of kind analog (``signoff/core.toml``).
     - The layout fault ``tests/faults/bank_unit_strap.patch`` (one bank unit's strap to its
       switch left out of ``layout/core.py``), rebuilt by ``make layout`` and caught by lvs in
       ``signoff/core.toml``.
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
     - Row ``off_switch_voltage`` of ``signoff/core.toml`` (at most 1.5 V), measured over the steady
       cycles at code 0 on the extracted core at every corner by ``tb/core_span.sp``.
   * - DR6
     - A DC or slow C(V) counts an off bank unit as its whole MIM, so the model would read about
       18% low.
     - serious
     - C(V) from a small-signal .ac at the oscillation frequency.
     - Row ``model_agreement`` at every corner (model bench, extracted core), and ``make
       model-codes`` at codes 0 and 7 at tt (``doc/model_codes.rst``).
   * - DR7
     - Duty and pushing at code 4 and 0.6 V are taken at 55 to 75 MHz instead of 64 MHz.
     - serious
     - The trim search measures duty and pushing at each corner's 64 MHz setting.
     - The tune testbench (rows ``duty`` and ``pushing``).
   * - DR8
     - The planted model fault would not be caught, since an unfiltered mirror still passes
       -105 dBc/Hz.
     - serious
     - The fault drives the filter bypass from the wrong node of its delay chain, so the bypass
       shorts the filter resistor while EN is high (moving the filter capacitor to the diode side
       raised the source term only to -113.5 dBc/Hz, since the mirror's own gate capacitance still
       filters the resistor). A project row holds the model's source term at -115 dBc/Hz or lower.
     - Row ``source_noise_term`` and its fault ``tests/faults/filter_bypass.patch``. The model bench
       at tt printed -117.29 dBc/Hz for the landed source and -110.69 dBc/Hz with the patch
       (``signoff sim signoff/jinquietring.toml model``, extracted core).
   * - DR9
     - Mirror gate leakage times the filter resistance moves the mirror gate by up to 47 mV at
       ff_hot.
     - serious
     - Mirror area from flicker noise only, a MIM filter capacitor, drop at most 3 mV.
     - The clock testbench prints ``filter_leak_drop_mv`` at every corner: 0.43 mV at ff_hot in
       the CI run (extracted core).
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

   * - R3.1
     - The tuning gain folds inside 0.3 to 0.9 V: at ss_cold, code 3, the frequency peaked near
       0.33 V, and at ff_hot, code 5, the gain fell to -6.6 MHz/V above 0.84 V. The rows looked only
       50 mV either side of 64 MHz and at the range's ends, so none saw it.
     - serious
     - The trim search sweeps 0.3 to 0.9 V in 30 mV steps at the chosen code and both neighbours,
       and takes a code's fine range as its live window (one sign of gain, at least 10 MHz/V).
       ``target_in_range`` is taken over the chosen code's window and ``coarse_step`` over the
       windows of the two swept pairs. The windows met every row without widening, so the circuit
       was left as it was.
     - Rows ``target_in_range`` and ``coarse_step`` at every corner (tune testbench, extracted
       core), and ``doc/tuning_gain.png``, the gain against VTUNE at the three corners.
   * - R3.2
     - The error 2 us after EN was taken against the last cycles of the same record, which still
       carried the filter's leakage tail, so 0.37% at ss_cold and 0.58% at ff_hot read as 0.003%.
     - serious
     - The startup testbench opens with a separate enabled run at the same corner and setting, and
       ``quietring.measure.settling`` needs that reference. The filter resistor went from 1.2 MOhm
       to 600 kOhm, which halves both the leakage drop and the tail's time constant (about 20 us).
     - Project row ``enable_error`` (at most 1%) on every enable edge of the startup testbench:
       0.18% at most over the three corners (``signoff sim signoff/jinquietring.toml startup``,
       extracted core).
   * - R3.3
     - A 30 ns EN-low pulse while running left the mirror gate 5.6 mV off, and the weak bypass
       (0.52 V of drive at ss_cold) pulled it back slowly: -6.3% off 0.17 us after re-enable and
       within 1% only after about 1.25 us.
     - serious
     - The bypass is 40 um (1.2 kOhm at ss_cold), so the diode's own 7.5 kOhm sets the time
       constant; a dummy driven one stage after the bypass and a slow bypass release keep its
       channel charge off the filter.
     - EN-low pulses of 30 ns and 300 ns in the startup testbench, each edge held by
       ``enable_error``: 0.17% at most after either pulse over the three corners (extracted
       core). ``make transitions`` runs the same pulses at the 64 MHz setting.
   * - R3.4
     - The restorer's self-bias loop reached unity gain at the coupling's high-pass corner (46, 88
       and 158 MHz at ss_cold, tt and ff_hot), so the first inverter's input at 64 MHz lay 1.8 to
       7.9 dB below the coupling divider, and the phase-margin row could not see it.
     - serious
     - The feedback is a tee: 130 kOhm from the input to a 600 fF MIM to VSS, then 650 kOhm to the
       inverter output. The input sees 130 kOhm at the signal, and the loop crosses over at 3.7,
       5.2 and 8.1 MHz at ss_cold, tt and ff_hot with 67.0, 69.7 and 71.4 degrees of margin.
     - Project row ``restorer_crossover`` (at most 12.8 MHz) beside ``restorer_stability`` at every
       corner; the restorer_loop testbench fails when it finds no crossing. The restorer feedback fault
       still latches the output (held at VDD, swing 0 at every corner) and is caught by
       ``spec:function``.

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
     - Code-step runs (3 to 4, 4 to 3, 0 to 7 and 7 to 0) at ss_cold and ff_hot at the 64 MHz
       setting.
     - ``make transitions`` (runt pulses, missing cycles, time to 1%), results in
       ``doc/corners.rst``.
   * - With EN from a 1.08 V driver and the source at 1.32 V (ff, 85 C), the cascode's cutoff
       leaked its gate up to 1.09 V and the ring starved (found by ``make crossings`` at
       ff_hot_low).
     - The pass gate and the cutoff take the enable restored to the source's VDD.
     - The trim search's pushing run at every crossing (``make crossings``, ``doc/corners.rst``).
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
     - The model bench measures df/dI at every corner from two transients (0.2415 MHz/uA at tt,
       source term -117.29 dBc/Hz); row ``source_noise_term``.
   * - A 30 pF MIM filter takes about 20,000 um2.
     - The filter is 34 pF of cap_cmim (about 22,500 um2), since a thick-oxide capacitor sits in
       depletion at this bias, with 600 kOhm of rhigh (1.2 MOhm in the plan, halved for the
       leakage tail of R3.2).
     - The drawn source takes 31,833 um2 against its budget of 35,000 (``layout/isrc.py`` stops
       over budget; lvs area in ``signoff/isrc.toml``, CI).

Drawing the source and the restorer
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R4.1
     - Extraction renumbers devices and splits every finger into a device of its own, so the clock
       testbench's probes of the mirror's and cascode's ``[vds]`` and ``[vdss]`` and the model's
       ring current, read as the cascode's ``[ids]``, stop the run once the source is drawn and
       void function, power, freq_sigma and every model row.
     - serious
     - No testbench reads a device of a drawn block by name. The model sums the channel currents
       of the source's pMOS with a channel end on VRING, found by their connections
       (``quietring.modelbench.feed_transistors``). The source's headroom is measured at its port
       as output compliance by ``tb/isrc.sp``, and the device margins stay on the schematic
       (``make margins``, ``make sizing-isrc_op``).
     - Every model row at the three corners on the drawn source (CI); ``tests/test_fixture.py``
       (cascode fingers found, none found); ``doc/source.rst``.
   * - R4.2
     - A net inside a sub-instance of a drawn block resolves only with that block at the deck's
       top (``v(xdut.xcore.xbank.p11)`` fails), and the restorer has sub-instances.
     - minor
     - Testbenches of the whole oscillator probe only nets of a drawn block's own level (VRING,
       TAP, the restorer's A and FB, the source's vdiode and vgate). The restorer's own testbench
       instantiates it at the deck's top.
     - The clock and model testbenches on three drawn leaves (CI); ``tool_nested_probe`` in
       ``signoff/pending`` for the off-switch voltage.
   * - R4.3
     - ``tb/restorer_loop.sp`` opened the loop by instantiating the restorer's sub-blocks, so on a
       drawn restorer it would still have run the schematic, without its wire loads.
     - serious
     - The restorer_loop testbench is a command (``quietring/restorer_loop.py``) that flattens
       whatever view signoff supplies, finds the one rhigh with a terminal on FB and opens the loop
       there.
     - ``restorer_stability`` and ``restorer_crossover`` on the extracted restorer (CI);
       ``tests/test_restorer_loop.py`` (schematic, flat extraction, no tee end, two on FB).
   * - R4.4
     - The filter bypass and restorer feedback patches edited the schematics only, and a drawn
       block is simulated from its layout, so neither slip would have reached the simulation.
     - serious
     - Each patch edits the schematic and the layout script alike, and its fault is rebuilt by
       ``make layout`` (the bypass fault by ``make layout merged``), so the patched copy still
       passes lvs and fails its row.
     - The faults check of ``signoff/jinquietring.toml`` (CI).
   * - R4.5
     - The startup testbench ran five transients in one deck, about 19 minutes a corner in CI, and
       drawing the source roughly doubles the MOS count of every transient of the whole
       oscillator.
     - serious
     - The startup testbench is a command (``quietring/startup.py``) that runs each enable edge in a
       run folder of its own, ``JQR_JOBS`` at a time. The drawn source is simulated from its
       extraction with each device's fingers merged back into one device
       (``quietring/merge.py``), which keeps Magic's wiring capacitance: at tt the clock testbench
       gave 60.340 MHz against 60.338 MHz from Magic's netlist, in 21 s of CPU instead of 35 s.
       The clock transient is 300 ns.
     - Run times of the startup testbench in the README; ``tests/test_merge.py``.
   * - R4.6
     - The source's output noise (64 pA^2/Hz at 1 MHz at tt, 71 at ff_hot) missed the
       architecture's 40, and the least margins were 34 mV on the mirror (ff_hot_low) and 89 mV on
       the cascode (ss_hot_low), with the level shift making extra mirror overdrive come off the
       cascode.
     - serious
     - Source degeneration by matched rppd units, 52 mV at tt, which lowers the mirror's noise by
       (1 + gm R)^2 and costs the cascode's margin alone.
     - Row ``source_noise`` of ``signoff/isrc.toml`` (at most 40 pA^2/Hz, drawn source);
       ``doc/source.rst`` (noise and margins at every corner and crossing, schematic).
   * - R4.7
     - The trim search, the model testbench and the records each wrote the same fixture deck.
     - minor
     - One deck writer, ``quietring/fixture.py``, used by all of them and by the startup command.
     - ``tests/test_fixture.py``.
   * - R4.8
     - The README said the source's white noise dominates below about 200 kHz, while its plotted
       thermal term falls about 38 dB a decade from 10 to 100 kHz and about 20 dB a decade above
       1 MHz.
     - minor
     - The README says what the plot shows.
     - README, Results.
   * - R4.9
     - On a fresh clone ``make run`` stopped at once (no layout, no gdstk) and ran the 20-minute
       trim search.
     - minor
     - ``make run`` and ``make test`` set up the Python packages, the generated netlist, the
       layouts and the merged source first; ``make run`` runs the clock and the start-up at tt,
       and ``make trim`` the trim search.
     - ``make run`` on a fresh clone.
   * - R4.10
     - The three blocks' GDS files reuse kit cell names (vss_tie, via_m1_m4) for cells that
       differ, so a top that read them as they are would have merged unlike cells under one name.
     - serious
     - ``layout/vco.py`` renames each block's kit cells after the block as it reads them.
     - lvs of ``signoff/vco.toml``, 149 devices and 9 ports matched on the flattened IP (CI vco).
   * - R4.11
     - TAP loads N1 alone, so every femtofarad of the top's TAP wire skews the ring.
     - minor
     - TAP is a 19.6 um, 2 um wide TopMetal1 wire straight from the restorer's IN plate to the first
       tile's N1 strap. It adds 2.51 fF: 65.73 fF of wiring on the net in the top's extraction,
       against 62.08 fF on TAP in the core alone and 1.13 fF on IN in the restorer alone.
     - pex of ``signoff/vco.toml`` and ``signoff extract`` of the core and the restorer; duty row
       ``vco_duty`` on the flattened IP (51.00, 51.45 and 50.69% at tt, ss_cold and ff_hot, CI vco).
   * - R4.12
     - Magic's abstract cut each power pin down to the span between the two TopVia1 columns around
       its label (VSS 52 um of a 317 um strap), and in ``-dnull`` mode ignored every ``port``
       command ("Box must be present") while exiting 0, so the pins had no direction or use.
     - serious
     - Every TopVia1 sits in a tab off a clear TopMetal1 band, and ``layout/lef.tcl`` selects the
       top cell before the port commands and exits non-zero on a missing cell or label.
     - The lef check of ``signoff/vco.toml`` (9 pins, no metal outside a PIN or OBS, CI vco); the
       pin table of the datasheet, read from ``build/layout/jqr_vco.lef``.
   * - R4.13
     - A flattened top gives no nested net to probe, so the clock testbench and its post, which read
       VRING inside the IP and hold one ring node at 0 V for the operating point, cannot run on it.
     - minor
     - ``tb/vco_duty.sp`` records OUT and the supply current alone and starts the ring by stepping
       CODE0 from code 5 to code 4 at 1 ns; the post's ``vco`` mode reads those two columns and
       stops on a missing one.
     - ``vco_duty`` in ``signoff/vco.toml`` (CI vco); ``tests/test_post_vco.py``.
   * - R4.14
     - After an enable edge the restorer's self-bias settles slowly from FB held low: on the
       flattened IP at ss_cold the duty was 53.18% 1 us after the edge, 51.82% at 1.5 us and 51.41%
       at 2 us.
     - minor
     - The datasheet's enable sequence gives the duty's settling after EN rises; the duty row runs
       from the enabled operating point.
     - Duty testbench from an enable edge on the flattened IP at ss_cold, run once while the top's
       testbench was written (not kept in CI).
   * - R4.15
     - With the source degenerated and drawn, the frequency error 2 us after an enable edge rose to
       0.68% at the worst crossing (ss_bcs, after a 30 ns EN-low pulse), from 0.52% (ff_wcs) on the
       extracted core before the degeneration, and the settling within 1% to 1.14 us.
     - minor
     - None needed: the error stays inside the 1% of ``enable_error`` at every crossing. The
       datasheet's enable sequence gives the drawn figures.
     - ``make crossings`` on the drawn blocks (``doc/corners.rst``, Crossings).
   * - R4.16
     - A clock for a sensor hub is trimmed once, so its drift over temperature at a held setting
       matters to the integrator and was not recorded. Trimmed at 27 C and held, the drawn IP moves
       -148, -214 and -131 ppm/C at tt, ss and ff (1.57, 2.25 and 1.41% from -20 to 85 C) with an
       ideal reference.
     - minor
     - The drift record, and df/dI (4.795 MHz per uA of IREF at tt, so 1% of reference current
       moves the frequency by 0.75%) so that a real reference's temperature coefficient can be
       added.
     - ``make drift`` (``doc/drift.rst``, drawn); the datasheet's section on temperature drift.
   * - R4.17
     - With the drawn source the records' searches, which run one ngspice at a time, passed
       signoff's 45-minute time-out on a shared 8-core machine (the 64 MHz setting at ss_cold and
       ff_hot, and the startup testbench at ff_cold_high past its 30 minutes).
     - minor
     - ``patience = 3`` in the records' configurations outside ``signoff/``
       (``tb/corners/crossings.toml``, ``tb/drift/drift.toml``); the CI configurations are
       unchanged.
     - ``make crossings``, ``make mismatch`` and ``make drift`` on the drawn blocks.
   * - R4.18
     - After a short EN-low pulse OUT rose up to 8.8 ns after EN, past the stated 8 ns; the IREF
       note omitted the sink's needs.
     - minor
     - Datasheet: enable sequence, IREF note.
     - Flattened IP, ss_cold, disable edge swept; run once.
   * - R4.19
     - The source's vgate TopVia1 stood half off its TopMetal1 bar (TV1.d), in ``jqr_isrc`` and the
       top, and the kit's deck passed it.
     - minor
     - The via on the bar's centre line; a cut rule in ``layout/rules.py``.
     - ``make rules`` on every block; ``tests/test_rules.py``.
