ring varactor: gate to VTUNE capacitance at 64 MHz against gate bias
.include corner.lib
.param width=36u
.param length=1u
.param vbias=0

xvar tune gate tune tune sg13_lv_pmos w={width} l={length} ng=4
vtune tune 0 0.6
vgate gate 0 dc {0.6+vbias} ac 1

.control
let omega = 2 * pi * 64e6
foreach vb -0.9 -0.8 -0.7 -0.6 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5
  alterparam vbias = $vb
  reset
  ac lin 1 64meg 64meg
  let cff = -imag(i(vgate)) / omega * 1e15
  let vmv = abs($vb) * 1000
  set tag = "$&vmv"
  if $vb < 0
    echo "cvar_ff_vgb_minus{$tag} = $&cff"
  else
    echo "cvar_ff_vgb{$tag} = $&cff"
  end
  destroy all
end
.endc
.end
