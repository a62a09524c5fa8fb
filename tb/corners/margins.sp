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
save v(xbench.xdut.vring) v(vdd) v(xbench.xdut.xsource.msrc)
save @n.xbench.xdut.xsource.xmirror.nsg13_lv_pmos[vds] @n.xbench.xdut.xsource.xmirror.nsg13_lv_pmos[vdss]
save @n.xbench.xdut.xsource.xcascode.nsg13_lv_pmos[vds] @n.xbench.xdut.xsource.xcascode.nsg13_lv_pmos[vdss]
tran 100p 300n

* source headroom, worst over the steady cycles
let mirror_margin = (@n.xbench.xdut.xsource.xmirror.nsg13_lv_pmos[vds] - @n.xbench.xdut.xsource.xmirror.nsg13_lv_pmos[vdss]) * 1000
let cascode_margin = (@n.xbench.xdut.xsource.xcascode.nsg13_lv_pmos[vds] - @n.xbench.xdut.xsource.xcascode.nsg13_lv_pmos[vdss]) * 1000
meas tran source_mirror_margin_mv min mirror_margin from=150n to=300n
meas tran source_cascode_margin_mv min cascode_margin from=150n to=300n
meas tran vring_v avg v(xbench.xdut.vring) from=150n to=300n
echo "source_mirror_margin_mv = $&source_mirror_margin_mv"
echo "source_cascode_margin_mv = $&source_cascode_margin_mv"
echo "vring_v = $&vring_v"

* the stack from VDD to VRING: degeneration drop, mirror and cascode VSD, with each VDSAT
let degeneration = (v(vdd) - v(xbench.xdut.xsource.msrc)) * 1000
let mirror_vsd = @n.xbench.xdut.xsource.xmirror.nsg13_lv_pmos[vds] * 1000
let mirror_vdsat = @n.xbench.xdut.xsource.xmirror.nsg13_lv_pmos[vdss] * 1000
let cascode_vsd = @n.xbench.xdut.xsource.xcascode.nsg13_lv_pmos[vds] * 1000
let cascode_vdsat = @n.xbench.xdut.xsource.xcascode.nsg13_lv_pmos[vdss] * 1000
meas tran degeneration_mv avg degeneration from=150n to=300n
meas tran mirror_vsd_mv avg mirror_vsd from=150n to=300n
meas tran mirror_vdsat_mv avg mirror_vdsat from=150n to=300n
meas tran cascode_vsd_mv avg cascode_vsd from=150n to=300n
meas tran cascode_vdsat_mv avg cascode_vdsat from=150n to=300n
echo "degeneration_mv = $&degeneration_mv"
echo "mirror_vsd_mv = $&mirror_vsd_mv"
echo "mirror_vdsat_mv = $&mirror_vdsat_mv"
echo "cascode_vsd_mv = $&cascode_vsd_mv"
echo "cascode_vdsat_mv = $&cascode_vdsat_mv"
.endc

.end
