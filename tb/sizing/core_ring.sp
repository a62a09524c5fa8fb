core ring: frequency and VRING against code and VTUNE at 200 uA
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
save v(tap) v(vring) v(xdut.xbank.p12)
let ftab = vector(24) * 0
let vtab = vector(24) * 0
let swtab = vector(24) * 0
let target = 64
let platemax = 0
let platemin = 10

* VRING settles within 10 ns, so three periods after 25 ns are enough
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  let column = 0
  foreach vt 0.3 0.6 0.9
    alterparam vtune = $vt
    reset
    tran 20p 0.14u
    let tper = 0
    meas tran vring_avg avg v(vring) from=25n to=0.14u
    let half = vring_avg / 2
    meas tran tper trig v(tap) val=$&half rise=1 td=25n targ v(tap) val=$&half rise=4 td=25n
    meas tran vmax max v(tap) from=25n to=0.14u
    meas tran vmin min v(tap) from=25n to=0.14u
    meas tran pmax max v(xdut.xbank.p12) from=25n to=0.14u
    meas tran pmin min v(xdut.xbank.p12) from=25n to=0.14u
    let fmhz = 0
    if tper > 0
      let fmhz = 3 / tper / 1e6
    end
    let swing = (vmax - vmin) / vring_avg * 100
    let vmv = $vt * 1000
    set tag = "c{$c}_v$&vmv"
    echo "f_mhz_{$tag} = $&fmhz"
    echo "vring_v_{$tag} = $&vring_avg"
    echo "swing_pct_{$tag} = $&swing"
    let slot = 3 * $c + const.column
    let const.ftab[slot] = fmhz
    let const.vtab[slot] = vring_avg
    let const.swtab[slot] = swing
    let const.column = const.column + 1
    if $c < 4
      let const.platemax = max(const.platemax, pmax)
      let const.platemin = min(const.platemin, pmin)
    end
    destroy all
  end
end

* coarse ratio, fine ranges and steps
let ratio = ftab[1] / ftab[22]
echo "coarse_ratio = $&ratio"
let worst = 0
let margin = -100
let best = -1
let c = 0
while c < 8
  let fine = ftab[3*c] - ftab[3*c+2]
  let cn = c
  echo "fine_mhz_c$&cn = $&fine"
  let edge = min(ftab[3*c] - target, target - ftab[3*c+2])
  if edge > margin
    let margin = edge
    let best = c
  end
  if c < 7
    let finenext = ftab[3*c+3] - ftab[3*c+5]
    let step = ftab[3*c+1] - ftab[3*c+4]
    let share = step / min(fine, finenext)
    echo "step_share_c$&cn = $&share"
    if share > worst
      let worst = share
    end
  end
  let c = c + 1
end
echo "worst_step_share = $&worst"
echo "target_code = $&best"
echo "target_margin_mhz = $&margin"
let vmin_ring = vecmin(vtab)
let vmax_ring = vecmax(vtab)
echo "vring_min_v = $&vmin_ring"
echo "vring_max_v = $&vmax_ring"
let swmin = vecmin(swtab)
echo "swing_min_pct = $&swmin"
echo "off_plate_max_v = $&platemax"
echo "off_plate_min_v = $&platemin"
.endc
.end
