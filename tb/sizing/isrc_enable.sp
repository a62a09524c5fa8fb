isrc enable: power-up settling against enable delay, and the gate step at a settled enable edge
.include corner.lib
.include ../../ip/isrc.sp
.param delay=10u
.param tfinal=60u
.option method=gear reltol=1e-4

* bench: supply and reference ramp together in 1 us, ring stand-in is 2.75 kOhm with 5 pF
xsource irefpin en vring vdd 0 jqr_isrc
vdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 {1u + delay} 0 {1u + delay + 1n} {vdd} {1u + tfinal} {vdd} {1u + tfinal + 1n} 0 {3u + tfinal} 0 {3u + tfinal + 1n} {vdd})
vpin irefpin iref 0
iref iref 0 pwl(0 0 1u 10u)
rref iref 0 5meg
cref iref 0 1p
vsense vring load 0
rload load 0 2.75k
cload load 0 5p

.control
* settled reference: long delay, then a 2 us low pulse on EN and the tail after it
alterparam delay = 20u
alterparam tfinal = 100u
reset
tran 2n 144u 0 20n
let iring = i(vsense) * 1e6
meas tran ifinal avg iring from=98u to=100u
meas tran vbefore find v(xsource.vgate) at=100.99u
meas tran vlow min v(xsource.vgate) from=103u to=105u
meas tran vhigh max v(xsource.vgate) from=103u to=105u
meas tran vafter find v(xsource.vgate) at=105u
meas tran iedge2 find iring at=105u
meas tran istandby avg i(vdd) from=102u to=103u
meas tran vclamp max v(vring) from=102u to=103u
let step = (vafter - vbefore) * 1000
let kick = max(abs(vhigh - vbefore), abs(vlow - vbefore)) * 1000
let err2 = (iedge2 / ifinal - 1) * 100
meas tran iedge5 find iring at=108u
meas tran iedge10 find iring at=113u
meas tran iedge20 find iring at=123u
meas tran iedge40 find iring at=143u
let err5 = (iedge5 / ifinal - 1) * 100
let err10 = (iedge10 / ifinal - 1) * 100
let err20 = (iedge20 / ifinal - 1) * 100
let err40 = (iedge40 / ifinal - 1) * 100
echo "ring_final_ua = $&ifinal"
echo "gate_step_mv = $&step"
echo "gate_kick_peak_mv = $&kick"
echo "toggle_err_2us_pct = $&err2"
echo "toggle_err_5us_pct = $&err5"
echo "toggle_err_10us_pct = $&err10"
echo "toggle_err_20us_pct = $&err20"
echo "toggle_err_40us_pct = $&err40"
let standby = -istandby * 1e6
let clampmv = vclamp * 1000
echo "standby_ua = $&standby"
echo "vring_disabled_mv = $&clampmv"
set ifinal = "$&ifinal"
destroy all

* power-up with the enable delay swept
foreach d 1000 1500 2000 2500 3000 4000 6000
  alterparam delay = $d{n}
  alterparam tfinal = 40u
  reset
  let tedge = 1e-6 + $d * 1e-9
  let tstop = tedge + 6e-6
  let t2 = tedge + 2e-6
  set tedge = "$&tedge"
  set tstop = "$&tstop"
  set t2 = "$&t2"
  tran 2n $tstop 0 20n
  let err = abs(i(vsense) * 1e6 / $ifinal - 1) * 100
  meas tran err2 find err at=$t2
  meas tran tlast when err=1 cross=last
  let tsettle = (tlast - $tedge) * 1e6
  echo "powerup_err_2us_pct_delay{$d}ns = $&err2"
  echo "powerup_settle_us_delay{$d}ns = $&tsettle"
  destroy all
end
.endc
.end
