ring device tables: threshold, gm/ID and current density against length
.include corner.lib
.param length=0.13u
.param vgate=0.55

xmn dn gn 0 0 sg13_lv_nmos w=1u l={length}
xmp dp gp 0 0 sg13_lv_pmos w=1u l={length}
vdn dn 0 0.275
vgn gn 0 {vgate}
vdp dp 0 -0.275
vgp gp 0 {-vgate}

.control
foreach l 0.13 0.2 0.3 0.45 0.6 1 2
  alterparam length = $l{u}
  let lnm = $l * 1000
  set ltag = "$&lnm"
  foreach vg 0.45 0.55 0.65
    alterparam vgate = $vg
    reset
    op
    let vmv = $vg * 1000
    set vtag = "$&vmv"
    let jn = abs(@n.xmn.nsg13_lv_nmos[ids]) * 1e6
    let jp = abs(@n.xmp.nsg13_lv_pmos[ids]) * 1e6
    let gmidn = @n.xmn.nsg13_lv_nmos[gm] / @n.xmn.nsg13_lv_nmos[ids]
    let gmidp = @n.xmp.nsg13_lv_pmos[gm] / @n.xmp.nsg13_lv_pmos[ids]
    echo "jn_ua_per_um_l{$ltag}_vg{$vtag} = $&jn"
    echo "jp_ua_per_um_l{$ltag}_vg{$vtag} = $&jp"
    echo "gmid_n_l{$ltag}_vg{$vtag} = $&gmidn"
    echo "gmid_p_l{$ltag}_vg{$vtag} = $&gmidp"
  end
  let vthn = @n.xmn.nsg13_lv_nmos[vth]
  let vthp = @n.xmp.nsg13_lv_pmos[vth]
  echo "vthn_l{$ltag} = $&vthn"
  echo "vthp_l{$ltag} = $&vthp"
end
.endc
.end
