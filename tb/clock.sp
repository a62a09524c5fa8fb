clock: the whole oscillator at code 4 and 0.6 V tuning, started enabled
.include ../ip/vco.sp
.include fixture.sp

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
ven en_drive 0 {vdd}
vcode2 code2_drive 0 {vdd}
vcode1 code1_drive 0 0
vcode0 code0_drive 0 0
vtune vtune_source 0 0.6
vreference reference_on 0 1

xbench en_drive code2_drive code1_drive code0_drive vtune_source reference_on out vdd vdd_load 0 jqr_bench

* one ring node held low for the operating point breaks the ring's symmetry
.ic v(xbench.xdut.tap)=0

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vdd) v(xbench.xdut.vring) v(xbench.xdut.tap)
+ v(xbench.xdut.xsource.vdiode) v(xbench.xdut.xsource.vgate)
+ v(xbench.xdut.xcore.xbank.p11) v(xbench.xdut.xcore.xbank.p10) v(xbench.xdut.xcore.xbank.p21)
+ v(xbench.xdut.xcore.xbank.p20) v(xbench.xdut.xcore.xbank.p31) v(xbench.xdut.xcore.xbank.p30)
+ v(xbench.xdut.xcore.xbank.p41) v(xbench.xdut.xcore.xbank.p40) v(xbench.xdut.xcore.xbank.p51)
+ v(xbench.xdut.xcore.xbank.p50)
save @n.xbench.xdut.xsource.xmirror.nsg13_lv_pmos[vds] @n.xbench.xdut.xsource.xmirror.nsg13_lv_pmos[vdss]
save @n.xbench.xdut.xsource.xcascode.nsg13_lv_pmos[vds] @n.xbench.xdut.xsource.xcascode.nsg13_lv_pmos[vdss]
tran 100p 500n
wrdata clock.txt v(out) i(vdd) v(xbench.xdut.vring) v(xbench.xdut.tap)

* off bank plates at code 4 (groups 1 and 0 of every node)
let off_plate = max(v(xbench.xdut.xcore.xbank.p11), v(xbench.xdut.xcore.xbank.p10))
let off_plate = max(off_plate, max(v(xbench.xdut.xcore.xbank.p21), v(xbench.xdut.xcore.xbank.p20)))
let off_plate = max(off_plate, max(v(xbench.xdut.xcore.xbank.p31), v(xbench.xdut.xcore.xbank.p30)))
let off_plate = max(off_plate, max(v(xbench.xdut.xcore.xbank.p41), v(xbench.xdut.xcore.xbank.p40)))
let off_plate = max(off_plate, max(v(xbench.xdut.xcore.xbank.p51), v(xbench.xdut.xcore.xbank.p50)))
let off_switch_max = vecmax(off_plate)
echo "off_switch_max_v = $&off_switch_max"

* source headroom and gate leakage drop at the last time point
let last = length(time) - 1
let margin_mirror = (@n.xbench.xdut.xsource.xmirror.nsg13_lv_pmos[vds][last] - @n.xbench.xdut.xsource.xmirror.nsg13_lv_pmos[vdss][last]) * 1000
let margin_cascode = (@n.xbench.xdut.xsource.xcascode.nsg13_lv_pmos[vds][last] - @n.xbench.xdut.xsource.xcascode.nsg13_lv_pmos[vdss][last]) * 1000
let leak_drop = abs(v(xbench.xdut.xsource.vdiode)[last] - v(xbench.xdut.xsource.vgate)[last]) * 1000
echo "source_mirror_margin_mv = $&margin_mirror"
echo "source_cascode_margin_mv = $&margin_cascode"
echo "filter_leak_drop_mv = $&leak_drop"
.endc

.end
