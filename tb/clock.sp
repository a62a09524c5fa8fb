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
tran 100p 300n
wrdata clock.txt v(out) i(vdd) v(xbench.xdut.vring) v(xbench.xdut.tap)

* gate leakage drop across the filter resistor, worst over the steady cycles
let leak = abs(v(xbench.xdut.xsource.vdiode) - v(xbench.xdut.xsource.vgate)) * 1000
meas tran filter_leak_drop_mv max leak from=150n to=300n
echo "filter_leak_drop_mv = $&filter_leak_drop_mv"
.endc

.end
