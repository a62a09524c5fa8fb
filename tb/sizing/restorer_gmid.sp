restorer first-stage tables: trip point, gain and output pole against width, length and p/n ratio
.include corner.lib
.param wn=2u ratio=1.6 length=0.13u
.param cout=8f

vsup vdd 0 {vdd}
xmn a a 0 0 sg13_lv_nmos w={wn} l={length}
xmp a a vdd vdd sg13_lv_pmos w={wn*ratio} l={length}

* one feedback segment, probed at 1 V
xseg r1 0 0 rhigh w=0.5u l=40u
vseg r1 0 1

.control
* width and length at p/n = 1.6
foreach l 0.13 0.2 0.3 0.5
  alterparam length = $l{u}
  let lnm = $l * 1000
  set ltag = "$&lnm"
  foreach w 0.5 1 2 4
    alterparam wn = $w{u}
    reset
    op
    set tag = "w{$w}_l{$ltag}"
    let trip = v(a) * 1000
    let ids = @n.xmn.nsg13_lv_nmos[ids] * 1e6
    let gm = @n.xmn.nsg13_lv_nmos[gm] + @n.xmp.nsg13_lv_pmos[gm]
    let gds = @n.xmn.nsg13_lv_nmos[gds] + @n.xmp.nsg13_lv_pmos[gds]
    let cin = 1e15 * (@n.xmn.nsg13_lv_nmos[cgg] + @n.xmp.nsg13_lv_pmos[cgg])
    let gain = gm / gds
    let gmid = gm / (@n.xmn.nsg13_lv_nmos[ids] * 2)
    let pole = gds / (2 * pi * 8e-15) / 1e6
    let gbw = gm / (2 * pi * 8e-15) / 1e6
    echo "trip_mv_$tag = $&trip"
    echo "current_ua_$tag = $&ids"
    echo "gain_$tag = $&gain"
    echo "gmid_$tag = $&gmid"
    echo "cin_ff_$tag = $&cin"
    echo "pole_mhz_$tag = $&pole"
    echo "gbw_mhz_$tag = $&gbw"
  end
end

* trip point against p/n ratio at the chosen size
alterparam length = 0.13u
alterparam wn = 2u
foreach k 1.2 1.4 1.6 1.8 2.0 2.5
  alterparam ratio = $k
  reset
  op
  let rtag = $k * 10
  let trip = v(a) * 1000
  let half = v(vdd) * 500
  let skew = trip - half
  echo "trip_skew_mv_ratio$&rtag = $&skew"
end

* feedback segment
let rseg = 1 / abs(i(vseg)) / 1000
let rsheet = 1000 * rseg / (40 / 0.46)
echo "rhigh_segment_kohm = $&rseg"
echo "rhigh_sheet_ohm = $&rsheet"
.endc
.end
