The current source: headroom and noise
======================================

jqr_isrc feeds the ring 200 uA from a 1:20 PMOS mirror of the 10 uA reference, with a cascode
on top and the mirror gate filtered by 600 kOhm and 34 pF. Both the mirror and the reference
diode carry source degeneration made of identical rppd units (w 2 um, l 40 um, 5.2 kOhm at tt):
one unit under the diode and twenty in parallel under the mirror, so the ratio is set by matched
units as well as by matched transistors. The drop is 52 mV at tt, and gm R of the mirror is 0.62.

Degeneration divides the mirror's own channel, gate and flicker noise by (1 + gm R)^2, about 2.6,
and adds the resistors' own noise, which tends to 4kT/R once gm R exceeds one. For the same noise
it costs less headroom than a lower gm/ID, because the mirror keeps its small VDSAT. A lower gm/ID
lowers the channel noise only in proportion to gm, and the level shift makes every millivolt of
extra mirror overdrive come off the cascode: gm/ID 9 would lower the channel term by a quarter,
while 52 mV of degeneration lowers the whole mirror term by about two thirds.

Output noise at 1 MHz
---------------------

The row ``source_noise`` of ``signoff/isrc.toml`` holds the source's output current noise at
1 MHz at 40 pA^2/Hz or less (4e-23 A^2/Hz) with VRING held at 0.55 V, EN high and the fixture's
reference, in ``tb/isrc.sp``. ``make source-noise`` splits it by device from one ``.noise`` run
of the schematic (``quietring/noise_split.py``). At tt, before and after the degeneration (the
source of revision 7977b8c, run with ``--source``, and the current one):

.. list-table::
   :header-rows: 1

   * - contribution (pA^2/Hz)
     - without degeneration
     - with degeneration
   * - mirror channel
     - 43.93
     - 15.32
   * - degeneration resistors
     - none
     - 10.70
   * - mirror gate
     - 9.37
     - 3.25
   * - mirror flicker
     - 6.88
     - 2.40
   * - filter resistor
     - 2.39
     - 0.81
   * - level shift
     - 0.64
     - 0.21
   * - reference diode
     - 0.56
     - 0.19
   * - other devices
     - 0.25
     - 0.07
   * - total
     - 64.02
     - 32.95

The same runs give 59.57 and 70.68 pA^2/Hz at ss_cold and ff_hot without the degeneration, and
27.86 and 39.54 with it. The model's source term at 1 MHz (``source_noise_term``) follows the
same change.

Headroom
--------

From VDD down to VRING the current passes the degeneration, the mirror and the cascode, so
VDD - VRING is the sum of the degeneration drop and the two VSD. The mirror's VSD is set by the
rppd level shift in the reference branch (VSG of the mirror plus the 0.2 V shift, less VSG of the
cascode), so it follows the corner and not VRING. Whatever is left goes to the cascode, and the
degeneration drop comes straight off the cascode's margin. The tightest cases are the cascode at
ss, 85 C and 1.08 V (ss_hot_low), where VRING is high and VDD low, and the mirror at ff, 85 C
(ff_hot and ff_hot_low), where the bcs level shift is smallest. More degeneration would lower the
noise further but take the cascode under 30 mV at ss_hot_low.

The table below comes from two runs of the schematic: ``make margins`` (the whole oscillator at
code 4 and 0.6 V, ``tb/corners/margins.sp`` with ``--schematic``, the source devices' VSD and VDSAT
averaged, and the margins taken as the least VSD - VDSAT, over the last 150 ns) and the source's
own testbench at every corner of ``tb/corners/crossings.toml`` (``signoff sim
tb/corners/crossings.toml isrc``). The output compliance is how far above 0.65 V, the highest VRING
of the plan, VRING can rise before the current falls by 0.1%.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ff_wcs
     - ss_bcs
     - sf
     - fs
   * - VDD (V)
     - 1.20
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.20
     - 1.20
   * - VRING (V)
     - 0.549
     - 0.604
     - 0.481
     - 0.605
     - 0.582
     - 0.481
     - 0.509
     - 0.481
     - 0.604
     - 0.540
     - 0.560
   * - VDD - VRING (mV)
     - 651
     - 476
     - 839
     - 715
     - 498
     - 599
     - 811
     - 839
     - 476
     - 660
     - 640
   * - degeneration drop (mV)
     - 52
     - 57
     - 48
     - 57
     - 58
     - 48
     - 47
     - 58
     - 47
     - 52
     - 52
   * - mirror VSD (mV)
     - 227
     - 234
     - 221
     - 238
     - 251
     - 218
     - 204
     - 255
     - 201
     - 227
     - 228
   * - mirror VDSAT (mV)
     - 163
     - 145
     - 183
     - 145
     - 186
     - 183
     - 144
     - 183
     - 145
     - 162
     - 163
   * - mirror margin (mV)
     - 63
     - 88
     - 36
     - 92
     - 63
     - 34
     - 59
     - 70
     - 55
     - 62
     - 63
   * - cascode VSD (mV)
     - 371
     - 185
     - 570
     - 420
     - 188
     - 334
     - 560
     - 526
     - 228
     - 381
     - 360
   * - cascode VDSAT (mV)
     - 130
     - 114
     - 150
     - 113
     - 151
     - 150
     - 113
     - 150
     - 114
     - 130
     - 130
   * - cascode margin (mV)
     - 237
     - 67
     - 415
     - 303
     - 31
     - 179
     - 444
     - 371
     - 112
     - 241
     - 226
   * - output noise at 1 MHz (pA^2/Hz)
     - 33.0
     - 27.9
     - 39.5
     - 27.9
     - 34.6
     - 39.4
     - 31.7
     - 34.9
     - 31.7
     - 33.0
     - 32.9
   * - output compliance above 0.65 V (mV)
     - 188
     - 83
     - 278
     - 302
     - 52
     - 72
     - 315
     - 268
     - 107
     - 189
     - 188

Both margins are 30 mV or more at every corner and crossing: the least are 34 mV for the mirror
(ff_hot_low) and 31 mV for the cascode (ss_hot_low). The noise stays at 39.5 pA^2/Hz or less
everywhere. Without the degeneration the same cascode margin was 89 mV and the noise 64 to
71 pA^2/Hz at the three corners. A drawn source has no transistor that a testbench can probe by
name, so the margins are kept on the schematic and the compliance, measured at the port, stands
for them on the extracted source.

The drawn source
----------------

``layout/isrc.py`` draws the source: the mirror as one row of identical units with the diode's unit
at its centre and a dummy at each end, the cascode as a second such row around its reference
unit, the degeneration units in one row with the diode's unit in the middle, and the filter's four
MIMs as one 2 x 2 array. Extracted (``signoff/isrc.toml``, CI run), its noise at 1 MHz is 32.99,
27.89 and 39.60 pA^2/Hz at tt, ss_cold and ff_hot, and its output compliance 188.5, 82.9 and
279.4 mV, within 0.1 pA^2/Hz and 1 mV of the schematic.

The degeneration also raises the reference diode's impedance, which sets how fast the filtered
gate follows the diode while the bypass is on, so the gate recovers more slowly from a short
disable. In the whole oscillator the frequency error 2 us after a 30 ns EN-low pulse is 0.34% at
ss_cold and 0.48% at ff_hot (CI, startup, drawn), against at most 0.18% before the degeneration
and the 1% of ``enable_error``.
