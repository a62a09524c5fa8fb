isrc bypass: on-resistance of the filter bypass and the gate's settling time constant while disabled
.include corner.lib
.include ../../ip/isrc.sp

* bench: ideal 10 uA reference sink, EN low, a test current into the filtered gate
xsource irefpin en vring vdd 0 jqr_isrc
vdd vdd 0 {vdd}
ven en 0 0
vpin irefpin iref 0
iref iref 0 dc 10u
rref iref 0 5meg
cref iref 0 1p
vring vring 0 0
itest 0 xsource.vgate dc 0

.control
let gate0 = 0
let diode0 = 0
op
let const.gate0 = v(xsource.vgate)
let const.diode0 = v(xsource.vdiode)
alter itest dc = 100n
op
let rbypass = ((v(xsource.vgate) - v(xsource.vdiode)) - (gate0 - diode0)) / 100n
let rdiode = (v(xsource.vdiode) - diode0) / 100n
let tau = (rbypass + rdiode) * 34p * 1e9
let vsg = v(vdd) - diode0
echo "bypass_source_v = $&diode0"
echo "bypass_ohm = $&rbypass"
echo "diode_ohm = $&rdiode"
echo "gate_tau_ns = $&tau"
.endc
.end
