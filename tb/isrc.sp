isrc: output current noise at 1 MHz and output compliance of the source alone
.include ../ip/isrc.sp

* reference as the fixture draws it: an ideal 10 uA sink with 5 MOhm and 1 pF beside it
iref iref 0 dc 10u
rref iref 0 5meg
cref iref 0 1p

xdut iref en vring vdd 0 jqr_isrc
vdd vdd 0 {vdd}
ven en 0 {vdd}
vring vring 0 0.55
hsense sense 0 vring 1

* noise input on an island of its own, so it adds nothing at the output
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k

.control
op
let current = i(vring) * 1e6
echo "current_ua = $&current"
noise v(sense) vnoise lin 2 1e6 1.001e6
setplot noise1
let density = onoise_spectrum[0]^2 * 1e24
echo "noise_1m_pa2_hz = $&density"

* compliance: how far above 0.65 V the ring supply can rise before the current falls by 0.1%
setplot const
dc vring 0.65 1.2 0.001
let ring = i(vring)
let drop = (ring[0] - ring) / ring[0]
meas dc compliance_v when drop=1e-3 cross=1
if compliance_v > 0
  let compliance = (compliance_v - 0.65) * 1000
  echo "compliance_mv = $&compliance"
else
  echo "error: the current never falls by 0.1% below 1.2 V"
  quit 1
end
.endc
.end
