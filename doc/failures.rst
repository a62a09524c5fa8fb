Design failures
===============

Each entry is a failure met while designing, with its cause and its fix. Figures name the run that
made them; all are schematic simulations.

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

Source current noise over budget (open)
   ``make sizing-isrc_op`` gives 6.26e-23 A2/Hz at 1 MHz at tt against the plan's 4e-23 (1.9 dB
   over). The model puts the mirror's own thermal noise alone at 5.7e-23, about 0.9 times 2qI at
   gm/ID 12. gm/ID 7 would bring that term to about 3.9e-23 but breaks the 0.40 V stack at
   ss_cold. With df/dI of 0.29 MHz/uA the source term is still about -115.8 dBc/Hz, inside the
   model's -115 dBc/Hz goal. The figure is checked again when the model is built.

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

Coarse span at ff_hot (open)
   At ff_hot the MIM capacitance is about 10% lower (bcs) and the span is 1.65 against the plan's
   1.8 (``make sizing-core_ring CORNER=ff_hot``, with the 36 um varactor; 1.67 with the 32 um one).
   64 MHz is still inside code 5's range there with 5.6 MHz of margin (tune testbench). Larger
   units raise the code step at ss_cold, which the wider varactor only just brought under 70%, so
   the span and the step must be traded together with the base node load. The row on the span
   comes with the drawn core's configuration, so the case stands in ``signoff/pending``.

Restorer
--------

Feedback resistor too long
   A feedback resistor longer than 520 kOhm took the self-bias loop's phase margin below 60
   degrees at ss_cold, because the rhigh line's distributed capacitance adds phase inside the
   loop. The resistor is four 130 kOhm segments. The loop's unity-gain frequency (32 to 69 MHz,
   ``restorer_loop``) then lies near the 64 MHz signal, which the restorer still restores from
   25 mV of input at every corner.

Measurement
-----------

Restorer wake-up pulse taken as a clock cycle
   The first startup run reported a start time of 0.34 ns. The restorer's output rises as soon as
   EN releases it and stays high about 60 ns until the ring reaches it, and that full-swing pulse
   counted as the first cycle. A full-swing cycle must now also have a period within 20% of the
   final one. The same run then gave 84 ns at tt.
