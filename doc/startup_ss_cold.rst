Start-up at ss_cold
===================

The whole oscillator starts at ss_cold (ss, 1.08 V, -20 C, wcs passives) with code 2 and VTUNE 0.746
V, the 64 MHz setting that the trim search found at this corner. EN is held low from the operating
point, so VRING and every ring node start at 0 V, and rises at 100 ns through the fixture's driver,
as at the first enable edge of the startup testbench. The start time and the error come from
``quietring.measure`` on OUT, the error against a separate run at the same setting that starts
enabled from the operating point.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - view
     - drawn leaves: core and restorer extracted, source extracted with fingers merged (jqr_isrc merged, jqr_core extracted, jqr_restorer extracted)
   * - start time after the enable edge (us)
     - 0.234
   * - frequency error 2 us after the enable edge, against the enabled run (%)
     - 0.254
   * - time to settle within 1% (us)
     - 0.252
   * - frequency of the enabled run (MHz)
     - 63.999

.. image:: startup_ss_cold.png

The left column shows the whole record as the band between the least and greatest value, the right
column the first part. The grey line is the enable edge and the red line the start, the first of
eight full-swing cycles at the steady period. The waveforms stay in the build folder. The record was
made by ``make startup-waveform``, which runs:

.. code-block:: sh

   python3 -m quietring.records startup --netlist build/records/vco.sp --work build/records/startup --corner 'ss_cold ss 1.08 -20 wcs' --code 2 --vtune 0.7464 --rst doc/startup_ss_cold.rst --png doc/startup_ss_cold.png --made-by 'make startup-waveform'
