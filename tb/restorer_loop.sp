restorer self-bias loop, broken at the feedback resistor
.include ../ip/restorer.sp

vsup vdd 0 {vdd}
ven en 0 {vdd}

* ring node mean through an inverter-like source impedance
vring ring 0 0.27
rring ring in 5k

xenable en enb vdd 0 jqr_restorer_enable
xcoupling in a jqr_restorer_coupling
xinput a fb en enb vdd 0 jqr_restorer_input
xbuffer fb mid out vdd 0 jqr_restorer_buffer

* loop break: the inductor keeps the dc point, the capacitor injects the test signal
xfeedback a test 0 jqr_restorer_feedback
lbreak fb test 1e6
cbreak test drive 1
vdrive drive 0 dc 0 ac 1

* replica of the load fb saw through the feedback resistor
xfeedbackr ar fb 0 jqr_restorer_feedback
xcouplingr in ar jqr_restorer_coupling
xinputr ar fbr en enb vdd 0 jqr_restorer_input
xbufferr fbr midr outr vdd 0 jqr_restorer_buffer

.control
op
ac dec 50 1k 10g
let loop = -v(fb)/v(test)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac loop_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let phase_margin = 180 + phase_at_unity
let unity = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin"
echo "unity_mhz = $&unity"
.endc
.end
