core_span: coarse span of the core alone, f(code 0) / f(code 7) at 0.6 V tuning
.include ../ip/core.sp
.include ../ip/restorer.sp

.param code=0
.param bit2={floor(code/4)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

vdd vdd 0 {vdd}

* ring supply: 200 uA behind the output impedance of jqr_isrc, so that VRING settles and moves as
* under the real source. An ngspice AC run of ip/isrc.sp (schematic, tt) with VRING held at 0.55 V
* gave 2.5 MOhm at 1 kHz and 0.26 to 0.35 pF between 64 and 10 MHz.
iring vdd vring dc 200u
rring vdd vring 2.5meg
cring vdd vring 0.3p

* tuning line through the fixture's source impedance
vtune tune_source 0 0.6
rtune tune_source vtune 10k
ctune vtune 0 10p

vcode2 code2 0 {bit2*vdd}
vcode1 code1 0 {bit1*vdd}
vcode0 code0 0 {bit0*vdd}

xdut vring vtune code2 code1 code0 tap 0 jqr_core

* the tap's own load: the restorer, enabled, driving four inverter inputs and wire (about 35 fF)
xrestorer tap vdd out vdd 0 jqr_restorer
cout out 0 35f

* one ring node held low for the operating point starts the ring
.ic v(tap)=0

.option method=gear reltol=1e-4

.control
save v(tap) v(vring)
* lower plates of the bank groups, every one off at code 0
save v(xdut.xbank.p12) v(xdut.xbank.p11) v(xdut.xbank.p10) v(xdut.xbank.p22) v(xdut.xbank.p21) v(xdut.xbank.p20) v(xdut.xbank.p32) v(xdut.xbank.p31) v(xdut.xbank.p30) v(xdut.xbank.p42) v(xdut.xbank.p41) v(xdut.xbank.p40) v(xdut.xbank.p52) v(xdut.xbank.p51) v(xdut.xbank.p50)
let fcode = vector(2)
let vcode = vector(2)

* four periods after 60 ns, where VRING has settled at both codes
alterparam code = 0
reset
tran 50p 200n
meas tran vring_low avg v(vring) from=60n to=200n
let half_low = vring_low / 2
meas tran period_low trig v(tap) val=$&half_low rise=1 td=60n targ v(tap) val=$&half_low rise=5 td=60n
let const.fcode[0] = 4 / period_low / 1e6
let const.vcode[0] = vring_low

* largest voltage across an off switch over the steady cycles
let off_plate = v(xdut.xbank.p12)
let off_plate = off_plate + (v(xdut.xbank.p11) - off_plate) * (v(xdut.xbank.p11) gt off_plate)
let off_plate = off_plate + (v(xdut.xbank.p10) - off_plate) * (v(xdut.xbank.p10) gt off_plate)
let off_plate = off_plate + (v(xdut.xbank.p22) - off_plate) * (v(xdut.xbank.p22) gt off_plate)
let off_plate = off_plate + (v(xdut.xbank.p21) - off_plate) * (v(xdut.xbank.p21) gt off_plate)
let off_plate = off_plate + (v(xdut.xbank.p20) - off_plate) * (v(xdut.xbank.p20) gt off_plate)
let off_plate = off_plate + (v(xdut.xbank.p32) - off_plate) * (v(xdut.xbank.p32) gt off_plate)
let off_plate = off_plate + (v(xdut.xbank.p31) - off_plate) * (v(xdut.xbank.p31) gt off_plate)
let off_plate = off_plate + (v(xdut.xbank.p30) - off_plate) * (v(xdut.xbank.p30) gt off_plate)
let off_plate = off_plate + (v(xdut.xbank.p42) - off_plate) * (v(xdut.xbank.p42) gt off_plate)
let off_plate = off_plate + (v(xdut.xbank.p41) - off_plate) * (v(xdut.xbank.p41) gt off_plate)
let off_plate = off_plate + (v(xdut.xbank.p40) - off_plate) * (v(xdut.xbank.p40) gt off_plate)
let off_plate = off_plate + (v(xdut.xbank.p52) - off_plate) * (v(xdut.xbank.p52) gt off_plate)
let off_plate = off_plate + (v(xdut.xbank.p51) - off_plate) * (v(xdut.xbank.p51) gt off_plate)
let off_plate = off_plate + (v(xdut.xbank.p50) - off_plate) * (v(xdut.xbank.p50) gt off_plate)
meas tran off_switch_max max off_plate from=60n to=200n
echo "off_switch_max_v = $&off_switch_max"

alterparam code = 7
reset
tran 50p 200n
meas tran vring_high avg v(vring) from=60n to=200n
let half_high = vring_high / 2
meas tran period_high trig v(tap) val=$&half_high rise=1 td=60n targ v(tap) val=$&half_high rise=5 td=60n
let const.fcode[1] = 4 / period_high / 1e6
let const.vcode[1] = vring_high

let f_code0 = const.fcode[0]
let f_code7 = const.fcode[1]
let span = f_code0 / f_code7
let vring0 = const.vcode[0]
let vring7 = const.vcode[1]
echo "f_code0_mhz = $&f_code0"
echo "f_code7_mhz = $&f_code7"
echo "vring_code0_v = $&vring0"
echo "vring_code7_v = $&vring7"
echo "coarse_span = $&span"
.endc

.end
