margins: the source devices' saturation margins in the whole oscillator, on the schematic
.include ../../ip/vco.sp
.include ../fixture.sp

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
* device probes need the schematic source (signoff sim --schematic)
save v(xbench.xdut.vring)
save @n.xbench.xdut.xsource.xmirror.nsg13_lv_pmos[vds] @n.xbench.xdut.xsource.xmirror.nsg13_lv_pmos[vdss]
save @n.xbench.xdut.xsource.xcascode.nsg13_lv_pmos[vds] @n.xbench.xdut.xsource.xcascode.nsg13_lv_pmos[vdss]
tran 100p 500n

* source headroom, worst over the steady cycles
let mirror_margin = (@n.xbench.xdut.xsource.xmirror.nsg13_lv_pmos[vds] - @n.xbench.xdut.xsource.xmirror.nsg13_lv_pmos[vdss]) * 1000
let cascode_margin = (@n.xbench.xdut.xsource.xcascode.nsg13_lv_pmos[vds] - @n.xbench.xdut.xsource.xcascode.nsg13_lv_pmos[vdss]) * 1000
meas tran source_mirror_margin_mv min mirror_margin from=300n to=500n
meas tran source_cascode_margin_mv min cascode_margin from=300n to=500n
meas tran vring_v avg v(xbench.xdut.vring) from=300n to=500n
echo "source_mirror_margin_mv = $&source_mirror_margin_mv"
echo "source_cascode_margin_mv = $&source_cascode_margin_mv"
echo "vring_v = $&vring_v"
.endc

.end
