Design failures
===============

Each entry is a failure met while designing, with its cause and its fix. Figures name the run that
made them and are schematic simulations unless they say extracted.

Source
------

Wide single fingers lose current
   A reference unit drawn as one 42.6 um finger carried 1.6 uA where 10 uA was expected. The
   sg13_lv_pmos model loses current on single fingers much wider than about 10 um. Every source
   device is now split into fingers of 4 to 4.5 um, and the mirror is 20 fingers' worth of the
   reference unit.

Enable kick on a noise-sized filter
   With the filter capacitor sized for noise (34 pF), the mirror's channel charge at the enable edge
   stepped the filtered gate by -24 mV (``make sizing-isrc_enable`` on the source before the delayed
   release was added), and the error decayed with the
   filter's RC over tens of microseconds. About 170 pF would have been needed for a 2 mV step. The
   filter resistor is now bypassed while EN is low and for about 1.4 us after EN rises, so the diode
   absorbs the kick. The step left when the bypass lets go is 0.14 mV at tt and 0.54 mV at ff_hot.

Thick-oxide capacitor in depletion
   A p+ gate on n-well biased 0.4 to 0.6 V below its well is in depletion, not accumulation, and
   gave only about 2.3 fF/um2 with a strong bias dependence. The filter capacitor is cap_cmim.

Level shift on rhigh
   The cascode bias first used an rhigh level shift. Its spread of about 25% and its temperature
   drift took the mirror's saturation margin below 30 mV at ff_hot. The shift is now rppd (20 kOhm),
   which spreads about 10%.

Enable taken at the driver's level
   At the ff_hot_low crossing (ff, 85 C, 1.08 V) the trim search stopped at its pushing run: with
   the source at 1.32 V and EN still from the fixture's 1.08 V driver, the output held no steady
   clock (``make crossings``, extracted core). The cascode's pass gate and cutoff took EN straight
   from the pin. The cutoff's gate sat 0.24 V under its source, and its leakage outran what the pass
   gate, 0.34 V over the bias it passes, could carry back, so the cascode gate rose from 0.73 V to 1.09 V,
   VRING fell from 0.48 V to 0.29 V and the restorer lost the ring. Both now take the enable
   restored to the block's VDD by a second minimum inverter. A rerun of that record with the change
   gave VRING 0.47 to 0.49 V and a full-swing clock. Either change alone was enough (VRING 0.47 V
   with the cutoff moved, 0.47 V with the pass gate moved); both were made.

Source current noise over budget
   ``make sizing-isrc_op`` gave 6.26e-23 A2/Hz at 1 MHz at tt against the plan's 4e-23 (1.9 dB
   over), and 6.40e-23 since the filter resistor was halved. The mirror was 94% of it: 43.9 pA^2/Hz
   of channel noise, 9.4 of gate noise and 6.9 of flicker (``make source-noise``, split in
   ``doc/source.rst``). gm/ID 7 would have brought the channel term to about 39 pA^2/Hz but broke the
   0.40 V stack at ss_cold, and the rppd level shift makes any extra mirror overdrive come off the
   cascode. The source's phase-noise term met its own row (-117.3 dBc/Hz at tt against -115), but
   the budget stayed missed. Source degeneration by matched rppd units fixed it. Three drops were
   run on the schematic: 45 mV (units 35 um long) left 41.9 pA^2/Hz at ff_hot (``make
   sizing-isrc_op CORNER=ff_hot``); 58 mV (45 um) took the cascode's margin to 23.5 mV at ss_hot_low
   (clock testbench at that crossing); 52 mV (40 um) gives 32.95, 27.86 and 39.54 pA^2/Hz at tt,
   ss_cold and ff_hot (``tb/isrc.sp``), with least margins of 34 mV for the mirror (ff_hot_low) and
   31 mV for the cascode (ss_hot_low, ``make margins``). The noise row ``source_noise`` of
   ``signoff/isrc.toml`` holds it from now on.

Bypass fault inside the source-term row
   With the degeneration, the planted filter bypass slip (``tests/faults/filter_bypass.patch``) moved
   the model's source term only to -116.36, -117.32 and -115.92 dBc/Hz at tt, ss_cold and ff_hot
   (CI, drawn), from -120.17, -120.46 and -119.93, so the fault check of ``signoff/jinquietring.toml``
   failed: ``source_noise_term`` then held the term at -115 dBc/Hz. The degeneration lowers the
   diode's noise as well as the mirror's, so the bypassed filter now passes less of it. The row was
   tightened to -117.7 dBc/Hz, the term of a source at the architecture's 4e-23 A^2/Hz budget with
   its df/dI of 0.29 MHz/uA; the design meets it by 2.2 dB or more and the slip fails it at every
   corner. The same slip also fails the source's own noise row in ``signoff/isrc.toml`` (79.3, 57.5
   and 99.4 pA^2/Hz against 40).

Weak filter bypass at ss_cold
   The first bypass, a 4 um PMOS between the diode and the filtered gate, had only 0.54 V of gate
   drive at ss_cold and 11.6 kOhm of on-resistance (``make sizing-isrc_bypass CORNER=ss_cold``), so
   the gate step left by a 30 ns disable pulse settled with about 650 ns. The frequency was within 1%
   only 1.21 us after re-enable (startup testbench, ss_cold, schematic). The bypass is now 40 um,
   1.2 kOhm at ss_cold, and the time constant is set by the diode's own 7.5 kOhm (294 ns). The same
   pulse now settles within 1% in 0.88 us.

Charge of the wide bypass at release
   The 40 um bypass dropped its channel charge and gate overlap charge onto the 34 pF filter when it
   let go. With a half-size dummy driven one stage before the bypass, the ring current was still
   -0.44% off 2 us after a re-enable at ff_hot (``make sizing-isrc_enable``, ``toggle_err_2us_pct``),
   because the dummy turned on while the bypass still conducted and the filter side, not the diode,
   takes nearly all the channel charge of a fast edge. The dummy is now driven one stage after the
   bypass, and the bypass gate rises through a weak pull-up over about 200 ns, so most of the channel
   charge drains to the diode while the channel still conducts. The residue is -0.13% at ff_hot and
   +0.17% at ss_cold.

Filter leakage tail
   The bypass removes the filter's leakage drop while EN is low, and the drop rebuilds through the
   filter after the bypass lets go. With 1.2 MOhm the frequency was 0.39% high 2 us after a long
   disable at ss_cold against a separate enabled run (startup testbench, schematic), with a time
   constant of about 41 us. The filter resistor is now 600 kOhm, which halves both the drop (0.19,
   0.33 and 0.55 mV at ss_cold, tt and ff_hot, ``make sizing-isrc_op``) and the time constant
   (20 us). The resistor's noise raises the source's output noise from 6.26e-23 to 6.40e-23 A2/Hz at
   1 MHz at tt.

Ring and bank
-------------

Coarse span with 85 fF units
   Bank units of 85 fF per node gave f(code 0)/f(code 7) of only 1.67 to 1.72 at 0.6 V once
   64 MHz sat at code 3 or 4 (``make sizing-core_ring``). The unit is now 8 um by 8 um, 97 fF at
   tt, for a span of 1.85 (1.83 after the varactor grew, below).

Code step too large at ss_cold
   The tune testbench at ss_cold gave a largest code step of 70.08% of the narrower fine range
   (from code 0 to code 1 at 0.3 V), against the 70% of the ``coarse_step`` row. The varactor's
   live window is narrowest there, so its fine range shrinks while the bank step does not. The
   varactor grew from 32 um to 36 um, which gave 63.7% at ss_cold and raised the fine gain from
   29.4 to 32.0 MHz/V (``signoff sim signoff/jinquietring.toml tune --corner ss_cold``).

Coarse span at ff_hot (open, three attempts)
   The ``coarse_span`` row of ``signoff/core.toml`` asks f(code 0) / f(code 7) of at least 1.8 at
   0.6 V. The drawn core gives 1.778 at tt, 1.955 at ss_cold and 1.615 at ff_hot (extracted, about
   62 fF of wiring per node), against 1.836, 2.039 and 1.654 on the schematic. At ff_hot the MIM is
   about 10% under typical (bcs) while the stage's MOS capacitance is not. Each attempt below was a
   run of ``tb/sizing/core_ring.sp`` on the schematic at ff_hot and ss_cold, with the sizes changed
   in a copy of the netlists:

   1. Unit 9 um and varactor 46 um (both about +27%): span 1.761 at ff_hot. The whole plan moves
      down, so 64 MHz sits at code 2 at ss_cold, and the gain at 64 MHz reaches 40.7 MHz/V at ff_hot
      (``doc/attempts/coarse_span_1.txt``).
   2. Unit 10 um and varactor 56 um: span 1.868 at ff_hot, but 64 MHz falls to code 1 at ss_cold and
      codes 3 to 7 lie below 51 MHz there, so a fast die has no code to spare. The gain at 64 MHz is
      46.6 MHz/V at ff_hot and 49.9 MHz/V at ss_cold (``doc/attempts/coarse_span_2.txt``).
   3. Smaller stage devices to cut the fixed load (nMOS 21 um by 0.45 um, pMOS 75 um by 0.4 um), with
      unit 9 um and varactor 46 um: span 1.903 at ff_hot, 64 MHz at code 4, VRING 0.619 V at
      ss_cold. The varactor's gain grows with its size, so the gain at 64 MHz rises to 41.5 MHz/V at
      ff_hot, over the 40 MHz/V of the ``kvco`` row (``doc/attempts/coarse_span_3.txt``). With unit
      8.5 um and varactor 40 or 42 um the span is 1.855 or 1.838 on the schematic (about 1.81 or
      1.79 once the wiring is added), the largest code step at ss_cold rises from 52.5% to 58.3% or
      55.6% in the same testbench (about 68 to 72% in the trim search), and the gain rises by 11 to
      17%.

   ``make attempts`` reruns the three attempts from their patches in ``tb/attempts/`` (each applied
   to a copy of ``ip/`` and ``tb/``, with ``tb/sizing/core_ring.sp`` and ``tb/sizing/core_gain.sp``
   on the schematic core at ff_hot and ss_cold) and writes the records in ``doc/attempts/``; the
   figures above are from those records. The intermediate sizes of the third attempt (8.5 um, 40
   and 42 um) were not recorded as patches.

   With 200 uA and VRING at most 0.65 V at ss_cold, the span at ff_hot, the gain at 64 MHz and the
   code step at ss_cold are traded against each other, and no sizing tried meets all three with any
   margin. The sizes were kept, since 64 MHz lies inside a live window at every corner with 4.5 MHz or
   more to spare (tune testbench, extracted core). The row stays in ``signoff/pending`` with 1.615 at
   ff_hot, and ``signoff/core.toml`` names the three records as its ``out_of_reach``, so it stays
   printed as unmet.

Layout
------

Drain via enclosure at the first pMOS finger
   The first drawing put the output Metal2 bar from the leftmost nMOS drain, so the pMOS drain further
   left lacked its Metal2 end enclosure (M2.c1). The bar now starts at the leftmost drain of either
   device.

Coupling between ring straps
   With the full-height input and output straps 1.0 um apart, extraction put 9.2 fF between
   neighbouring ring nodes. Moving them 1.5 um apart brought it to 6.1 to 7.2 fF.

Switch riser too close to a code riser
   After that move a switch's Metal2 source riser came within 0.08 um of the neighbouring code riser's
   via stack (M2.b). The source riser now sits 0.3 um further right.

Source's vgate drop off its TopMetal1 bar
   The TopVia1 that takes the filter's vgate down between the two lower MIMs sat 1 um above the
   centre line of the 2 um TopMetal1 bar that joins their top plates, so half of it stood outside
   the bar (TV1.d, at (78, 39.605) in ``jqr_isrc`` and (127.5, 45.405) in ``jqr_vco``). Signoff's drc
   of ``signoff/isrc.toml`` passed it, because the kit's deck measures the enclosure only of a via
   inside TopMetal1. The via now sits on the bar's centre line, 0.79 um inside either edge, and
   ``make rules`` fails any contact or via that is not wholly inside the layers below and above it.

Top
---

VSS strap too close to the source's delay MIM
   The first floorplan left 1.0 um between the bottom VSS strap and the source, which put the strap
   1.58 um from the delay MIM's TopMetal1 plate against the 1.64 um of TM1.b (drc of
   ``signoff/vco.toml``). The gap is now 1.2 um.

Power pins cut short in the abstract
   With the TopVia1s inside the TopMetal1 straps, Magic's ``lef write -hide`` wrote VSS only from
   x = 132.31 to 184.69 um and VDD from 133.15 to 165.85 um, the span between the two via columns
   around each label. Every TopVia1 now sits in a tab off a clear band, and both pins run along the
   whole edge.

Port commands ignored by Magic
   In ``-dnull`` mode every ``port`` command of the abstract script printed "Box must be present" and
   did nothing, while Magic still exited 0, so the pins carried no direction or use. ``layout/lef.tcl``
   now selects the top cell after loading it and exits non-zero on a missing cell or label.

Abstract built after the check that needs it
   signoff's lvs of ``signoff/vco.toml`` takes the port order from the listed LEF and stopped with "there
   is no file build/layout/jqr_vco.lef". ``make setup`` now runs ``make lef``.

Duty of the whole IP measured from an enable edge
   The first duty testbench of the flattened IP started from an enable edge. The restorer's self-bias
   starts from FB held low, so at ss_cold the duty was still 53.18% at 1 us, 51.82% at 1.5 us and
   51.41% at 2 us, at about 8 minutes of CPU a corner. The testbench now starts enabled from the
   operating point and steps CODE0 from code 5 to code 4 at 1 ns, which moves the balanced ring off
   its DC point without setting a net inside the IP. Its duty moves 0.23 points from 300 to 600 ns at
   ss_cold and 0.13 at tt.

Restorer
--------

Feedback resistor too long
   A feedback resistor longer than 520 kOhm took the self-bias loop's phase margin below 60
   degrees at ss_cold, because the rhigh line's distributed capacitance adds phase inside the
   loop. The resistor was four 130 kOhm segments.

Self-bias loop crossing over at the signal
   With that line the input saw 520 kOhm divided by one plus the first inverter's gain, so the
   loop reached unity gain at the coupling's high-pass corner: 46 MHz at ss_cold, 88 MHz at tt and
   158 MHz at ff_hot, and the first inverter's input at 64 MHz lay 1.8 to 7.9 dB below the coupling
   divider. A first repair, a single ten-segment line of 1.3 MOhm with a 216 fF coupling MIM, gave an
   output duty of 45.87% at ss_cold at the 64 MHz setting (tune testbench, extracted core), near the
   45% limit. The line is now a tee: 130 kOhm from the input to a 600 fF MIM to VSS, and 650 kOhm from
   there to the inverter output, with the 37.5 fF coupling kept. The MIM holds the tee's middle at
   signal frequencies, so the input sees 130 kOhm undivided, and the loop crosses over at 3.7, 5.2 and
   8.1 MHz at ss_cold, tt and ff_hot with 67.0, 69.7 and 71.4 degrees of margin (``restorer_loop``,
   now by double injection at the break, with the output loaded by four inverters). The duty at the
   64 MHz setting at ss_cold is 51.58% (code 2, 0.747 V; tune testbench of ``signoff run``, extracted core).

Measurement
-----------

Clock post without VRING
   The clock post raised a KeyError on a record without the nested VRING probe, which a flattened top
   cannot give. It now stops with a clear error on a missing column, and its ``vco`` mode reads OUT and
   the supply current alone (``tests/test_post_vco.py``).

Fine range taken at the range's ends
   The trim search first judged a code's fine range by its frequencies at 0.3 and 0.9 V and the gain
   by 50 mV either side of 64 MHz. A sweep in 15 mV steps found the gain changing sign near 0.33 V at
   ss_cold (code 3: 70.522, 70.540, 70.545 and 70.484 MHz at 0.300, 0.315, 0.330 and 0.360 V) and
   falling to 5 to 7 MHz/V above 0.84 V at ff_hot, which no row saw. The trim search now sweeps the
   chosen code and both neighbours in 30 mV steps and takes the margin and the code step over each
   code's live window. With the extracted core the windows start at 0.36 to 0.39 V at ss_cold and end
   at 0.81 to 0.84 V at ff_hot, and every row is met without widening them.

Settling measured against its own record
   The startup testbench took the steady frequency from the last cycles of its own 2.3 us record,
   which still carried the filter's leakage tail, and reported 0.003% 2 us after EN. Against a separate
   enabled run the same record was 0.37% off at ss_cold and 0.58% at ff_hot. The startup testbench now
   opens with an enabled reference run, and ``quietring.measure.settling`` needs that reference.

Restorer wake-up pulse taken as a clock cycle
   The first startup run reported a start time of 0.34 ns. The restorer's output rises as soon as
   EN releases it and stays high about 60 ns until the ring reaches it, and that full-swing pulse
   counted as the first cycle. A full-swing cycle must now also have a period within 20% of the
   final one. The same run then gave 84 ns at tt.

Mismatch census without its samples
   The first ``make mismatch`` at both corners ran all its samples, then its census step stopped:
   ``startup_mismatch at ss_cold has 0 samples, not 20``. The runs at a 64 MHz setting name their
   place ``ss_cold code=2.0 vtune=0.7471 sample 1``, and the census took the whole text before
   ``sample`` as the corner. It now takes the first word, and ``tests/test_transitions.py`` holds a
   case with the setting in the name.

Model
-----

Model frequency 3.8% high at ff_hot
   The model's first charge balance counted as crowbar only the current that flowed through a
   stage's PMOS and NMOS at once (the smaller of the two). It agreed with the transient within 0.97%
   at tt and 0.16% at ss_cold, but gave 66.47 against 64.01 MHz at ff_hot (3.84%), over the 3% of
   ``model_agreement``. The stage transistors' channel currents in the same transient showed the
   cause: at ff_hot the PMOS turns on while its input is still above VRING/2, and the charge it
   delivers then lies outside the half period over which (2) integrates the node's capacitive
   current (0.615 pC in the window against 0.635 pC through the PMOS per cycle, in the search's
   transient at code 4 and 0.605 V). k_cross is now the
   share of the PMOS charge that does not reach the node within that window, which counts the early
   conduction, the leakage and the through current alike. The error is then 0.87% at ff_hot.
