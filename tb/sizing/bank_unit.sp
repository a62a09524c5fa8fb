bank unit: on and off capacitance of one unit and its switch at 64 MHz
.include corner.lib
.include ../../ip/bank.sp
.param vring=0.55
.param code=1

xcap top plate cap_cmim w=8u l=8u
xswitch plate code ring 0 jqr_switch w=1u
vring ring 0 {vring}
vcode code 0 {code*vdd}
vtop top 0 dc {vring/2} ac 1

.control
let omega = 2 * pi * 64e6
foreach state 1 0
  alterparam code = $state
  reset
  ac lin 1 64meg 64meg
  let y = -i(vtop)
  let cff = imag(y) / omega * 1e15
  let rser = real(1 / y)
  let q = imag(y) / real(y)
  if $state = 1
    echo "unit_on_c_ff = $&cff"
    echo "unit_on_rseries_ohm = $&rser"
    echo "unit_on_q = $&q"
  else
    echo "unit_off_c_ff = $&cff"
    echo "unit_off_q = $&q"
  end
  destroy all
end
op
let plate = v(plate)
echo "unit_off_plate_v = $&plate"
.endc
.end
