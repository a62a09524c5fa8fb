isrc operating point: ring current, ratio, saturation margins, gate leakage and output noise
.include corner.lib
.include ../../ip/isrc.sp

* bench: ideal 10 uA reference sink and a held ring supply
xsource irefpin en vring vdd 0 jqr_isrc
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpin irefpin iref 0
iref iref 0 dc 10u ac 1
rref iref 0 5meg
cref iref 0 1p
vring held 0 0.55
vsense vring held 0
hout iout 0 vsense 1

.control
op
let vnominal = v(vdd)
set nominal = "$&vnominal"
destroy op1
set supplies = ( $nominal 1.08 1.32 )
set rings = ( 0.46 0.55 0.65 )
let errmax = 0
let mmin = 1e6
let cmin = 1e6
let leakmax = 0
foreach supply $supplies
  foreach ringv $rings
    alter vdd dc = $supply
    alter ven dc = $supply
    alter vring dc = $ringv
    op
    let ring = i(vsense) * 1e6
    let ratio = i(vsense) / (20 * i(vpin))
    let err = (ratio - 1) * 100
    let mmirror = (@n.xsource.xmirror.nsg13_lv_pmos[vds] - @n.xsource.xmirror.nsg13_lv_pmos[vdss]) * 1000
    let mcascode = (@n.xsource.xcascode.nsg13_lv_pmos[vds] - @n.xsource.xcascode.nsg13_lv_pmos[vdss]) * 1000
    let leak = (v(xsource.vgate) - v(xsource.vdiode)) * 1000
    let stack = (@n.xsource.xmirror.nsg13_lv_pmos[vdss] + @n.xsource.xcascode.nsg13_lv_pmos[vdss]) * 1000 + 60
    let stmv = $supply * 1000
    let rmv = $ringv * 1000
    set tag = "vdd{$&stmv}_vring{$&rmv}"
    echo "ring_ua_$tag = $&ring"
    echo "ratio_err_pct_$tag = $&err"
    echo "margin_mirror_mv_$tag = $&mmirror"
    echo "margin_cascode_mv_$tag = $&mcascode"
    echo "stack_needed_mv_$tag = $&stack"
    if abs(err) > errmax
      let errmax = abs(err)
    end
    if mmirror < mmin
      let mmin = mmirror
    end
    if mcascode < cmin
      let cmin = mcascode
    end
    if abs(leak) > leakmax
      let leakmax = abs(leak)
    end
    destroy op1
  end
end
echo "ratio_err_max_pct = $&errmax"
echo "margin_mirror_min_mv = $&mmin"
echo "margin_cascode_min_mv = $&cmin"
echo "leak_drop_mv = $&leakmax"

* noise at the corner supply and mid ring voltage
alter vdd dc = $nominal
alter ven dc = $nominal
alter vring dc = 0.55
op
let gmid_mirror = @n.xsource.xmirror.nsg13_lv_pmos[gm] / @n.xsource.xmirror.nsg13_lv_pmos[ids]
let gmid_cascode = @n.xsource.xcascode.nsg13_lv_pmos[gm] / @n.xsource.xcascode.nsg13_lv_pmos[ids]
echo "gmid_mirror = $&gmid_mirror"
echo "gmid_cascode = $&gmid_cascode"
noise v(iout) iref lin 1 1e6 1e6
let s = onoise_spectrum^2
echo "s_i_1m = $&s"
.endc
.end
