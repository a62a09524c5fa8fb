Temperature drift
=================

Written by ``make drift`` (``quietring/drift.py``); do not edit.

Each process is trimmed at 27 C, 1.2 V and typical passives by the trim search (the tune testbench),
and that code and VTUNE are then held while the temperature moves from -20 to 85 C at the same
supply and passives. The frequency comes from the drift testbench, 250 ns enabled from the operating
point, over the last steady cycles of OUT. The reference is the fixture's ideal 10 uA sink, so it
does not drift. The view is drawn leaves: core and restorer extracted, source extracted with fingers
merged.

.. list-table::
   :header-rows: 1

   * - process
     - code
     - VTUNE (V)
     - f of the trim search (MHz)
     - f of the drift testbench at 27 C (MHz)
   * - tt
     - 3
     - 0.6448
     - 63.999
     - 63.999
   * - ss
     - 3
     - 0.5835
     - 64.001
     - 64.001
   * - ff
     - 4
     - 0.5502
     - 63.999
     - 63.999

Frequency at each temperature, in MHz, with the deviation from the process's own 27 C value in ppm:

.. list-table::
   :header-rows: 1

   * - temperature (C)
     - tt (MHz, ppm)
     - ss (MHz, ppm)
     - ff (MHz, ppm)
   * - -20
     - 64.469 (+7342)
     - 64.711 (+11090)
     - 64.365 (+5714)
   * - 0
     - 64.258 (+4049)
     - 64.394 (+6141)
     - 64.203 (+3177)
   * - 27
     - 63.999 (+0)
     - 64.001 (+0)
     - 63.999 (+0)
   * - 45
     - 63.836 (-2553)
     - 63.761 (-3761)
     - 63.862 (-2150)
   * - 65
     - 63.655 (-5369)
     - 63.511 (-7669)
     - 63.687 (-4877)
   * - 85
     - 63.465 (-8344)
     - 63.274 (-11369)
     - 63.462 (-8394)

.. list-table::
   :header-rows: 1

   * - process
     - least-squares slope (ppm/C)
     - spread over the range (ppm)
     - spread (%)
   * - tt
     - -148.1
     - 15686
     - 1.57
   * - ss
     - -213.8
     - 22459
     - 2.25
   * - ff
     - -130.9
     - 14108
     - 1.41

VRING, the ring's floating supply, at the same runs:

.. list-table::
   :header-rows: 1

   * - temperature (C)
     - tt (V)
     - ss (V)
     - ff (V)
   * - -20
     - 0.558
     - 0.605
     - 0.508
   * - 0
     - 0.555
     - 0.602
     - 0.505
   * - 27
     - 0.549
     - 0.597
     - 0.499
   * - 45
     - 0.545
     - 0.593
     - 0.494
   * - 65
     - 0.539
     - 0.588
     - 0.488
   * - 85
     - 0.533
     - 0.583
     - 0.481

The frequency at tt and 27 C, at the tt setting, with the reference current scaled:

.. list-table::
   :header-rows: 1

   * - reference (uA)
     - frequency (MHz)
   * - 9.50
     - 61.5827
   * - 10.50
     - 66.3775

Near 64 MHz at tt and 27 C the frequency moves 4.795 MHz for every uA of reference current, which is
0.240 MHz for every uA of ring current through the source's 1:20 mirror, so a change of 1% in the
reference moves the frequency by 0.75%. A real reference's temperature coefficient adds to the drift
above through df/dI: a reference that drifts by 100 ppm/C adds about 75 ppm/C.

.. image:: drift.png

The page and the figure were written by ``make drift``, whose last step runs:

.. code-block:: sh

   python3 -m quietring.drift --corners tb/drift/drift.corners.toml --setting build/work-drift/setting.log --reference build/work-drift/reference.log --temperature build/work-drift/temperature/tt.log --temperature build/work-drift/temperature/ss.log --temperature build/work-drift/temperature/ff.log --rst doc/drift.rst --png doc/drift.png --made-by 'make drift'
