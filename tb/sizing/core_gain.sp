core gain: fine-tuning gain at the code and VTUNE that give 64 MHz, at 200 uA
.include corner.lib
.include ../../ip/core.sp
.option method=gear reltol=1e-4
.param code=4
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
let target = 64
let code = 4
let vt = 0.6
let fnow = 0
let vnow = 0
let dnow = 0

let runs = 0

* pick the code whose 0.6 V frequency lies nearest 64 MHz
let fprev = -1
let cprev = -1
let searching = 1
while searching > 0
  alterparam code = $&code
  alterparam vtune = 0.6
  reset
  tran 20p 0.14u
  let tper = 0
  meas tran vring_avg avg v(vring) from=25n to=0.14u
  let half = vring_avg / 2
  meas tran tper trig v(tap) val=$&half rise=1 td=25n targ v(tap) val=$&half rise=4 td=25n
  let const.fnow = 3 / tper / 1e6
  destroy all
  let runs = runs + 1
  if cprev >= 0
    if (fnow - target) * (fprev - target) <= 0
      let searching = 0
      if abs(fprev - target) < abs(fnow - target)
        let code = cprev
        let fnow = fprev
      end
    end
  end
  if searching > 0
    let cprev = code
    let fprev = fnow
    if fnow > target
      let code = code + 1
    else
      let code = code - 1
    end
    if code < 0 | code > 7
      let searching = 0
      let code = cprev
      let fnow = fprev
    end
  end
end

* secant search on VTUNE, starting from 0.6 V and 0.7 V
let va = 0.6
let fa = fnow
let vb = 0.7
let k = 0
while k < 3
  alterparam code = $&code
  alterparam vtune = $&vb
  reset
  tran 20p 0.14u
  let tper = 0
  meas tran vring_avg avg v(vring) from=25n to=0.14u
  let half = vring_avg / 2
  meas tran tper trig v(tap) val=$&half rise=1 td=25n targ v(tap) val=$&half rise=4 td=25n
  let const.fnow = 3 / tper / 1e6
  destroy all
  let runs = runs + 1
  let fb = fnow
  let vnext = vb + (target - fb) * (vb - va) / (fb - fa)
  let vnext = max(0.3, min(0.9, vnext))
  let va = vb
  let fa = fb
  let vb = vnext
  let k = k + 1
end
let vset = vb

* gain from two points 50 mV either side of the setting
let flow = 0
let fhigh = 0
foreach side -1 1
  let vt = vset + $side * 0.05
  alterparam code = $&code
  alterparam vtune = $&vt
  reset
  tran 20p 0.14u
  let tper = 0
  meas tran vring_avg avg v(vring) from=25n to=0.14u
  let half = vring_avg / 2
  meas tran tper trig v(tap) val=$&half rise=1 td=25n targ v(tap) val=$&half rise=4 td=25n
  meas tran trise when v(tap)=$&half rise=2 td=25n
  meas tran tfall when v(tap)=$&half fall=1 td=$&trise
  let fpoint = 3 / tper / 1e6
  let duty = (tfall - trise) / (tper / 3) * 100
  if $side < 0
    let const.flow = fpoint
  else
    let const.fhigh = fpoint
  end
  let const.vnow = vring_avg
  let const.dnow = duty
  destroy all
  let runs = runs + 1
end
let kvco = (flow - fhigh) / 0.1
let fmid = (flow + fhigh) / 2
echo "gain_code = $&code"
echo "gain_vtune_v = $&vset"
echo "gain_f_mhz = $&fmid"
echo "kvco_mhz_per_v = $&kvco"
echo "gain_vring_v = $&vnow"
echo "gain_duty_pct = $&dnow"
echo "gain_runs = $&runs"
.endc
.end
