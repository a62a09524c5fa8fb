core tune: tuning curves at codes 0 and 7 in 0.1 V steps, at 200 uA
.include corner.lib
.include ../../ip/core.sp
.option method=gear reltol=1e-4
.param code=0
.param vtune=0.6
.param bit2={floor(code/4)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

xdut vring tune code2 code1 code0 tap 0 jqr_core
iring vdd vring dc 200u
vdd vdd 0 {vdd}
vtune tune 0 {vtune}
vcode2 code2 0 {bit2*vdd}
vcode1 code1 0 {bit1*vdd}
vcode0 code0 0 {bit0*vdd}

* restorer coupling capacitor and input gate, estimate
ctap tap 0 45f

.ic v(xdut.n2)=0

.control
save v(tap) v(vring)
let fprev = 0
let slope = 0
foreach c 0 7
  alterparam code = $c
  let const.fprev = 0
  let const.slope = -1000
  foreach vt 0.3 0.4 0.5 0.6 0.7 0.8 0.9
    alterparam vtune = $vt
    reset
    tran 20p 0.14u
    let tper = 0
    meas tran vring_avg avg v(vring) from=25n to=0.14u
    let half = vring_avg / 2
    meas tran tper trig v(tap) val=$&half rise=1 td=25n targ v(tap) val=$&half rise=4 td=25n
    let fmhz = 3 / tper / 1e6
    let vmv = $vt * 1000
    echo "f_mhz_c{$c}_v$&vmv = $&fmhz"
    if const.fprev > 0
      let const.slope = max(const.slope, (fmhz - const.fprev) / 0.1)
    end
    let const.fprev = fmhz
    destroy all
  end
  echo "max_slope_mhz_per_v_c{$c} = $&slope"
end
.endc
.end
