restorer driven by a ring-like waveform: duty, swing, current, settling and minimum input
.include corner.lib
.include ../../ip/restorer.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param amp=0.55 fin=64e6 ten=50n enabled=0

vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}
ven en 0 dc {vdd} pwl(0 {enabled*vdd} {ten} {enabled*vdd} {ten+100p} {vdd})

* ring node: sine from 0 to amp, starting at enable, through an inverter-like 5 kohm
vring ring 0 dc {amp/2} ac 1 sin({amp/2} {amp/2} {fin} {ten} 0 -90)
rring ring in 5k

xdut in en out vdd 0 jqr_restorer

* four inv_1 inputs, each driving another inv_1, plus 20 fF of wire
cwire out 0 20f
xload1 y1 out vdd 0 sg13g2_inv_1
xload2 y2 out vdd 0 sg13g2_inv_1
xload3 y3 out vdd 0 sg13g2_inv_1
xload4 y4 out vdd 0 sg13g2_inv_1
xnext1 z1 y1 vdd 0 sg13g2_inv_1
xnext2 z2 y2 vdd 0 sg13g2_inv_1
xnext3 z3 y3 vdd 0 sg13g2_inv_1
xnext4 z4 y4 vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4

.control
* full swing at 64 MHz, measured once the self-bias has settled after enable
tran 20p 2u
let vhalf = v(half)[0]
meas tran m.rise_a when v(xdut.fb)=v(half) rise=1 td=1.85u
let rise_a = {m.rise_a}
meas tran m.fall_a when v(xdut.fb)=v(half) fall=1 td=$&rise_a
meas tran m.rise_b when v(xdut.fb)=v(half) rise=2 td=1.85u
meas tran m.out_rise_a when v(out)=v(half) rise=1 td=1.85u
let out_rise_a = {m.out_rise_a}
meas tran m.out_fall_a when v(out)=v(half) fall=1 td=$&out_rise_a
meas tran m.out_rise_b when v(out)=v(half) rise=2 td=1.85u
meas tran m.out_max max v(out) from=1.85u to=2u
meas tran m.out_min min v(out) from=1.85u to=2u
meas tran m.a_max max v(xdut.a) from=1.85u to=2u
meas tran m.a_min min v(xdut.a) from=1.85u to=2u
meas tran m.supply avg i(vsup) from=1.85u to=2u
meas tran m.t10 when v(out)='0.2*vhalf' rise=1 td=1.85u
meas tran m.t90 when v(out)='1.8*vhalf' rise=1 td=1.85u
let duty_fb = 100*({m.fall_a}-rise_a)/({m.rise_b}-rise_a)
let duty_out = 100*({m.out_fall_a}-out_rise_a)/({m.out_rise_b}-out_rise_a)
let swing = 50*({m.out_max}-{m.out_min})/vhalf
let a_swing = 1000*({m.a_max}-{m.a_min})
let supply = -1e6*{m.supply}
let edge = 1e12*({m.t90}-{m.t10})
echo "duty_fb_pct = $&duty_fb"
echo "duty_out_pct = $&duty_out"
echo "swing_pct = $&swing"
echo "a_swing_mv = $&a_swing"
echo "supply_ua = $&supply"
echo "out_rise_10_90_ps = $&edge"

* disabled, before the enable edge
meas tran m.off_supply avg i(vsup) from=20n to=45n
meas tran m.off_out max v(out) from=20n to=45n
let off_supply = -1e9*{m.off_supply}
let off_out = 1000*{m.off_out}
echo "disabled_supply_na = $&off_supply"
echo "disabled_out_mv = $&off_out"

* settling after enable: first cycle whose fb duty is within 1 point of the final one
let settle = -1
let k = 1
while k <= 110
  meas tran m.cycle_rise when v(xdut.fb)=v(half) rise=$&k td=50n
  let cycle_rise = {m.cycle_rise}
  meas tran m.cycle_fall when v(xdut.fb)=v(half) fall=1 td=$&cycle_rise
  let cycle_fall = {m.cycle_fall}
  meas tran m.cycle_next when v(xdut.fb)=v(half) rise=1 td=$&cycle_fall
  let cycle_duty = 100*(cycle_fall-cycle_rise)/({m.cycle_next}-cycle_rise)
  if settle < 0
    if abs(cycle_duty - duty_fb) < 1
      let settle = 1e9*(cycle_rise - 50e-9)
    end
  end
  let k = k + 1
end
echo "settle_ns = $&settle"

* input load at the idle point
op
ac lin 1 64e6 64e6
let load = 1e15*imag(-i(vring)/v(in))/(2*pi*64e6)
echo "in_load_ff = $&load"

* smallest ring swing that still gives a full-swing output near 50 % duty
* each run starts enabled from its operating point, so the self-bias need not slew from 0 V first
set restored = 0
alterparam enabled = 1
foreach amp_mv 200 100 50 25 12 6
  alterparam amp = $amp_mv{m}
  reset
  tran 20p 1u
  meas tran m.sweep_max max v(out) from=0.85u to=1u
  meas tran m.sweep_min min v(out) from=0.85u to=1u
  meas tran m.sweep_avg avg v(out) from=0.85u to=1u
  let sweep_vdd = v(vdd)[0]
  let sweep_swing = ({m.sweep_max}-{m.sweep_min})/sweep_vdd
  let sweep_mean = {m.sweep_avg}/sweep_vdd
  if sweep_swing > 0.9 & sweep_mean > 0.45 & sweep_mean < 0.55
    set restored = $amp_mv
  end
end
echo "min_amplitude_mv = $restored"
.endc
.end
