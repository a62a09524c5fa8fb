isrc pmos tables: gm/ID, current density, vdsat, gate leakage and unit noise against length
.include corner.lib
.param length=1u
.param width=4u
.param fingers=1
.param vgate=-0.5

* unit at the mirror drain bias (source at 0, vsd 0.2 V)
* fingers stay near 4 um because the model loses current on single fingers much wider than 10 um
xmp d g 0 0 sg13_lv_pmos w={width} l={length} ng={fingers}
vd dsense 0 -0.2
vsense d dsense 0
hsense iout 0 vsense 1
vg g 0 {vgate} ac 1

.control
set units = ( 0.5 1 1.5 2 4 )
foreach l $units
  alterparam length = $l{u}
  alterparam width = 4u
  alterparam fingers = 1
  reset
  save @n.xmp.nsg13_lv_pmos[gm] @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[vdss] @n.xmp.nsg13_lv_pmos[ige] v(g)
  dc vg -0.2 -0.8 -0.005
  let lnm = $l * 1000
  set ltag = "$&lnm"
  let gmid = @n.xmp.nsg13_lv_pmos[gm] / abs(@n.xmp.nsg13_lv_pmos[ids])
  let jua = abs(@n.xmp.nsg13_lv_pmos[ids]) / 4 * 1e6
  let vdsat = abs(@n.xmp.nsg13_lv_pmos[vdss])
  let jleak = abs(@n.xmp.nsg13_lv_pmos[ige]) / (4 * $l) * 1e12

  * mirror target gm/ID 12, cascode target 18
  unlet vg12 j12 vdsat12 leak12 vg18 j18 vdsat18 leak65
  meas dc vg12 find v(g) when gmid=12
  meas dc j12 find jua when gmid=12
  meas dc vdsat12 find vdsat when gmid=12
  meas dc leak12 find jleak when gmid=12
  meas dc vg18 find v(g) when gmid=18
  meas dc j18 find jua when gmid=18
  meas dc vdsat18 find vdsat when gmid=18
  meas dc leak65 find jleak when v(g)=-0.65
  let vsg12 = -vg12 * 1000
  let vsg18 = -vg18 * 1000
  let vdsat12mv = vdsat12 * 1000
  let vdsat18mv = vdsat18 * 1000
  echo "vsg_mv_gmid12_l$ltag = $&vsg12"
  echo "j_ua_per_um_gmid12_l$ltag = $&j12"
  echo "vdsat_mv_gmid12_l$ltag = $&vdsat12mv"
  echo "leak_pa_per_um2_gmid12_l$ltag = $&leak12"
  echo "leak_pa_per_um2_vsg650_l$ltag = $&leak65"
  echo "vsg_mv_gmid18_l$ltag = $&vsg18"
  echo "j_ua_per_um_gmid18_l$ltag = $&j18"
  echo "vdsat_mv_gmid18_l$ltag = $&vdsat18mv"

  * unit of the 1:20 mirror at 10 uA and gm/ID 12, noise at 1 MHz
  let wunit = 10 / j12
  let area20 = 20 * wunit * $l
  let nunit = ceil(wunit / 4)
  set wunit = "$&wunit"
  set nunit = "$&nunit"
  set area20 = "$&area20"
  set vgunit = "$&vg12"
  alterparam width = $wunit{u}
  alterparam fingers = $nunit
  alterparam vgate = $vgunit
  reset
  op
  let s_th = @n.xmp.nsg13_lv_pmos[sid]
  let iunit = abs(@n.xmp.nsg13_lv_pmos[ids]) * 1e6
  set s_th = "$&s_th"
  set iunit = "$&iunit"
  noise v(iout) vg lin 1 1e6 1e6
  let s20 = 20 * onoise_spectrum^2
  let s20th = 20 * $s_th
  let s20fl = s20 - s20th
  echo "w_unit_um_l$ltag = $wunit"
  echo "i_unit_ua_l$ltag = $iunit"
  echo "mirror_area_um2_l$ltag = $area20"
  echo "s_mirror_1m_l$ltag = $&s20"
  echo "s_mirror_flicker_1m_l$ltag = $&s20fl"
  echo "s_mirror_thermal_1m_l$ltag = $&s20th"
  destroy all
end
.endc
.end
