restorer self-bias loop, broken at the feedback resistor
.include ../ip/restorer.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}

* ring node mean through an inverter-like source impedance
vring ring 0 0.27
rring ring in 5k

xenable en enb vdd 0 jqr_restorer_enable
xcoupling in a jqr_restorer_coupling
xinput a fb en enb vdd 0 jqr_restorer_input
xbuffer fb mid out vdd 0 jqr_restorer_buffer

* output load: four inverter inputs and 20 fF of wire
xload1 load1 out vdd 0 sg13g2_inv_1
xload2 load2 out vdd 0 sg13g2_inv_1
xload3 load3 out vdd 0 sg13g2_inv_1
xload4 load4 out vdd 0 sg13g2_inv_1
cwire out 0 20f

* loop break between fb and the feedback line, closed at dc
* voltage and current are injected in turn and combined, so no replica load is needed at the break
xfeedback a return 0 jqr_restorer_feedback
vinject return fb dc 0 ac 1
iinject 0 fb dc 0 ac 0

.control
op

* voltage injection
ac dec 50 1k 10g
set voltage_plot = $curplot

* current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 1k 10g

* loop gain from both injections
let voltage_ratio = -{$voltage_plot}.v(fb)/{$voltage_plot}.v(return)
let load_current = -i(vinject)
let current_ratio = (1 - load_current)/load_current
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac loop_gain_db find loop_db at=1k
let unity_hz = -1
meas ac unity_hz when loop_db=0 fall=1
if unity_hz < 0
  echo "error: the loop gain never falls through 0 dB"
  quit 1
end
meas ac phase_at_unity find loop_phase at=unity_hz
let phase_margin = 180 + phase_at_unity
let unity = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin"
echo "unity_mhz = $&unity"
.endc
.end
