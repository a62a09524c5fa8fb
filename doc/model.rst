Frequency and phase-noise model
===============================

The model (``quietring/model.py``, with its simulations in ``quietring/modelbench.py``) is the
``model`` testbench of ``signoff/jinquietring.toml``. At every corner it simulates jqr_isrc,
jqr_core and jqr_restorer as signoff supplies them, so it reads the same corner's extracted core,
and it takes every parameter from its own runs at that corner. The phase noise that it prints is an
estimate: ngspice has no periodic noise analysis, and its devices are silent in a transient, so
each term comes from ``.noise`` at a bias taken from the oscillation.

Operating point
---------------

The model first runs the whole oscillator in the testbench fixture at code 3 and 0.6 V (the start
run), and reads the ring current as the sum of the channel currents of the source's pMOS with a
channel end on VRING (the cascode's fingers), found by their connections in the netlist that is
simulated. From the
start run it takes the rise of the middle ring node, holds every ring node at its value at eight
points of that rise, and takes the node's small-signal capacitance at 64 MHz at each code (at
0.6 V) and at each tuning voltage from 0.3 to 0.9 V (at code 3). The change in the node's charge
from the start run's setting, added to the charge per node and cycle that the start run measured,
predicts the frequency of every code and tuning voltage. The code whose predicted range holds
64 MHz with the most margin is chosen, and the tuning voltage is read from its predicted curve.
A transient at that setting follows; if it is more than 0.25% from 64 MHz, the prediction is
scaled by the measured ratio for a second run, and a secant step gives a third. The run nearest
64 MHz is the operating point, and every figure below is taken there.

From the operating point's transient the model measures the frequency (rising crossings of the
middle node at VRING/2), the ring current, VRING, the swing of every node, each node's crossings
with their slopes and stage delays, the restorer's first-inverter output crossings, and the
channel current of every ring transistor. The ring transistors are found in the netlist that is
simulated: a stage's transistors have their gate on the previous ring node and a channel end on
their own node.

Equations
---------

The ring runs from a fixed current, so its frequency follows charge balance:

.. math::

   f = \frac{I_{ring} (1 - k_{cross})}{N Q_{node}}, \qquad N = 5 \qquad (1)

:math:`Q_{node}` is the charge that a stage's PMOS delivers to its node in one cycle, taken over
the half period in which the stage's input is below VRING/2:

.. math::

   Q_{node} = \int_{v_{k-1} < V_{RING}/2} \sum_j C_{kj}(t) \frac{dv_j}{dt} \, dt \qquad (2)

:math:`C_{kj}` is the small-signal capacitance matrix of the ring nodes at the oscillation
frequency, taken at 48 snapshots of one cycle with every node held at its value of that instant and
driven in proportion to its slope, so the coupling to neighbours that swing the other way (Miller)
is counted. A DC or slow capacitance would count an off bank unit as its whole MIM. At 64 MHz the
unit's plate follows the node through the off switch, and the small-signal run sees only what
the ring sees. :math:`k_{cross}` is the share of the PMOS charge that does not charge the node in
that half period (through current, leakage, and conduction that starts before the input crosses
VRING/2):

.. math::

   k_{cross} = 1 - \frac{\sum_k \int_{v_{k-1} < V_{RING}/2} (i_{p,k} - i_{n,k}) \, dt}
                        {\sum_k \int i_{p,k} \, dt} \qquad (3)

The frequency error printed is :math:`|f_{model} / f_{transient} - 1|`. Note that :math:`I_{ring}`
and :math:`k_{cross}` come from the same transient, so the comparison tests the capacitance of
(2), taken from small-signal runs, against the charge that the stages deliver in the transient.
That capacitance and the node slopes are what the noise terms below rest on.

Every ring node crosses VRING/2 twice a cycle. The noise current into a node at its crossing comes
from ``.noise`` with every ring node held at its value of that instant (the node itself at
VRING/2), VRING and VTUNE held, and the node's holding source as the output, so it holds every
device on the node: the stage's transistors, the varactor, the bank switches through their MIMs,
the next stage's gate and, at the tap, the restorer's input. The white part :math:`S_w` (thermal
and shot generators) is read at the oscillation frequency and the flicker part :math:`S_f` at each
offset; ngspice names every generator, and those ending in ``_flicker`` (PSP) or ``_1overf`` (the
MIM's series resistor) are the flicker ones. A white current integrates on the node's capacitance
:math:`C` (the node alone driven, at its crossing) over the stage delay :math:`t_d`, from the
input's crossing to the node's, and moves the crossing by that voltage over the transient's slope
:math:`s`:

.. math::

   \sigma_c^2 = \frac{S_w t_d}{2 (C s)^2} \qquad (4)

The ten crossings' errors add up in every period, and white period jitter gives

.. math::

   \mathcal{L}_{white}(\Delta f) = \frac{f^3 \sum_c \sigma_c^2}{\Delta f^2} \qquad (5)

A slow (flicker) current :math:`i` at a crossing moves that crossing by :math:`h i` in every
cycle, :math:`h = t_d / (C s)`, which modulates the frequency:

.. math::

   \mathcal{L}_{flicker}(\Delta f) = \frac{f^4 \sum_c h_c^2 S_{f,c}(\Delta f)}{2 \Delta f^2} \qquad (6)

Each crossing's flicker is counted as if the whole ring current followed it. The ring's supply is
a current, so a slow change in one device's current partly moves VRING instead, and (6) is the
pessimistic side.

The restorer's first inverter retimes every output edge once and does not accumulate. Its output
(FB) is held at half the supply at each of its crossings, with the ring nodes at their values of
that instant, and its white noise (the inverter, the header and footer, and the rhigh tee through
the input node) gives by (4) a floor:

.. math::

   \mathcal{L}_{restorer} = \frac{(2 \pi f)^2 (\sigma_{rise}^2 + \sigma_{fall}^2)}{4 f} \qquad (7)

Its slow noise moves the rising and the falling edge in opposite directions, which modulates the
duty rather than the phase, and is not counted.

The source's output current noise :math:`S_I` comes from ``.noise`` of jqr_isrc alone, with VRING
held at the operating point's mean, EN high and the reference as the fixture draws it (an ideal
10 uA sink with 5 MOhm and 1 pF beside it). It holds the mirror, the cascode, the reference
branch through the gate filter, and the filter resistor's own noise. It modulates the frequency
through :math:`df/dI`, taken from two transients at the operating point with the reference current,
and so the source current, 2% above and below nominal:

.. math::

   \mathcal{L}_{source}(\Delta f) = \frac{(df/dI)^2 S_I(\Delta f)}{2 \Delta f^2}, \qquad
   \frac{df}{dI} = \frac{f_+ - f_-}{I_+ - I_-} \qquad (8)

:math:`S_I` is split into its thermal and flicker parts as above. The estimate is the sum of (5) to
(8). The :math:`1/f^3` corner is where the flicker terms equal the white ones, read at 1 MHz for a
:math:`1/f` flicker law:

.. math::

   f_{corner} = \Delta f \, \frac{\mathcal{L}_{flicker} + \mathcal{L}_{source,flicker}}
                                 {\mathcal{L}_{white} + \mathcal{L}_{source,thermal}} \qquad (9)

Resistor noise
--------------

Before it relies on them, the model checks at every corner that the kit's poly resistors make
thermal noise in ``.noise``: a 130 kOhm rhigh and a 20 kOhm rppd at 0.3 V, each against
:math:`\sqrt{4kT/R}` with R from the operating point. Their ratios were 1.005 and 1.000 at tt, and
the model stops with an error if either leaves 0.9 to 1.1.

Figures and rows
----------------

The bench prints, at each corner: the setting (``code``, ``vtune_v``, ``f_setting_mhz``), the model's
frequency and its error (``freq_model_mhz``, ``freq_error_pct``), the parameters of (1) to (4)
(``ring_current_ua``, ``vring_v``, ``swing_v``, ``node_charge_pc``, ``crowbar_pct``,
``crossing_capacitance_ff``, ``crossing_slope_v_per_ns``, ``stage_delay_ns``), the source's current
and noise (``source_current_ua``, ``source_noise_1m_a2_per_hz``, ``dfdi_mhz_per_ua``), each term at
1 MHz (``pn_stages_1m_dbc_hz`` with its white and flicker parts, ``pn_restorer_1m_dbc_hz``,
``pn_source_thermal_1m_dbc_hz``, ``pn_source_flicker_1m_dbc_hz``, ``pn_source_1m_dbc_hz``), the
corner (``flicker_corner_khz``), the estimate (``pn_1m_dbc_hz``), the transients it ran and its CPU
time (``cpu_s``, ngspice only). It writes every term against offset from 10 kHz to 10 MHz to
``pn_offsets.csv`` in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - row
     - limit
     - figure
   * - ``phase_noise``
     - at most -105 dBc/Hz
     - ``model.pn_1m_dbc_hz`` at every corner
   * - ``phase_noise_typical`` (stretch)
     - at most -112 dBc/Hz
     - ``model.pn_1m_dbc_hz`` at tt
   * - ``model_agreement``
     - at most 3%
     - ``model.freq_error_pct`` at every corner
   * - ``source_noise_term``
     - at most -117.7 dBc/Hz
     - ``model.pn_source_1m_dbc_hz`` at every corner: the term of a source at the architecture's
       4e-23 A^2/Hz budget with its df/dI of 0.29 MHz/uA

Results
-------

The CI run of revision 7e0b61f printed, with all three blocks drawn (the core and the restorer as Magic extracts
them, the source with its fingers merged):

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - setting found (code, VTUNE)
     - 3, 0.6447 V
     - 2, 0.7425 V
     - 4, 0.5984 V
   * - frequency of the transient (MHz)
     - 63.982
     - 64.110
     - 64.010
   * - frequency of the model, (1) (MHz)
     - 64.189
     - 63.976
     - 64.552
   * - error (%)
     - 0.32
     - 0.21
     - 0.85
   * - ring current (uA)
     - 201.42
     - 200.68
     - 202.19
   * - VRING (V)
     - 0.5495
     - 0.6051
     - 0.4813
   * - node charge per cycle, (2) (pC)
     - 0.6234
     - 0.6268
     - 0.6062
   * - k_cross, (3) (%)
     - 0.67
     - 0.09
     - 3.22
   * - node capacitance at the crossings, mean (fF)
     - 954
     - 830
     - 1157
   * - slope at the crossings, mean (V/ns)
     - 0.354
     - 0.429
     - 0.263
   * - stage delay, mean (ns)
     - 1.563
     - 1.560
     - 1.562
   * - df/dI (MHz/uA)
     - 0.2415
     - 0.2540
     - 0.2268
   * - source current noise at 1 MHz (A\ :sup:`2`/Hz)
     - 3.30e-23
     - 2.79e-23
     - 3.96e-23
   * - stages, white (5) and flicker (6) (dBc/Hz)
     - -118.43, -124.84
     - -118.99, -124.76
     - -117.68, -125.04
   * - stages in all (dBc/Hz)
     - -117.54
     - -117.97
     - -116.95
   * - restorer, (7) (dBc/Hz)
     - -146.08
     - -147.93
     - -143.21
   * - source thermal and flicker, (8) (dBc/Hz)
     - -120.50, -131.50
     - -120.82, -131.42
     - -120.22, -131.76
   * - source in all (dBc/Hz)
     - -120.17
     - -120.46
     - -119.93
   * - :math:`1/f^3` corner, (9) (kHz)
     - 171
     - 195
     - 143
   * - phase noise at 1 MHz, estimate (dBc/Hz)
     - -115.65
     - -116.03
     - -115.17
   * - transients run
     - 4
     - 4
     - 5
   * - CPU time of the ngspice runs (s)
     - 117
     - 125
     - 131

The source's degeneration brought its current noise to the architecture's budget (4e-23 A2/Hz) at
every corner and its term from about -117.3 to about -120.2 dBc/Hz, so the stages now set the
estimate at 1 MHz.

``make phase-noise`` runs the same model on the netlist that ``quietring/assemble.py`` writes (the
core and the restorer from ``signoff extract``, the source extracted with its fingers merged) and
plots every term against offset from 10 kHz to 10 MHz
(``doc/phase_noise.png``, ``doc/phase_noise.csv``). ``make model-codes`` runs it at codes 0 and 7
and 0.6 V at tt in place of the search, where the off bank units weigh most and least
(``doc/model_codes.rst``): 0.17% at code 0 (87.0 MHz) and 0.56% at code 7 (49.0 MHz).

Faults
------

The planted fault ``tests/faults/filter_bypass.patch`` drives the filter bypass from delayb, one
inverter early in its delay chain, so the bypass shorts the filter resistor while EN is high; it
patches the source's schematic and its layout script alike. With it applied to a copy of the
project, the CI run's fault check printed a source term of -116.36, -117.32 and -115.92 dBc/Hz at
tt, ss_cold and ff_hot (source current noise 7.96e-23 A2/Hz at tt), and an estimate of -113.90,
-114.62 and -113.40 dBc/Hz. The degeneration lowers the reference diode's noise as well as the
mirror's, so the slip moves the term by only 3 to 4 dB. ``source_noise_term`` at -117.7 dBc/Hz
catches it at every corner; ``phase_noise`` at -105 dBc/Hz has more margin than this slip takes.
