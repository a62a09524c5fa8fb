vco_duty: the whole drawn oscillator at code 4 and 0.6 V tuning, started enabled
.include ../ip/vco.sp
.include fixture.sp

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
ven en_drive 0 {vdd}
vcode2 code2_drive 0 {vdd}
vcode1 code1_drive 0 0
vtune vtune_source 0 0.6
vreference reference_on 0 1

* CODE0 falls from the operating point's code 5 to code 4 at 1 ns. The ring's only DC solution has
* its five nodes equal, and the bank step kicks it off that point, so no net inside the drawn IP
* is set or probed.
vcode0 code0_drive 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

xbench en_drive code2_drive code1_drive code0_drive vtune_source reference_on out vdd vdd_load 0 jqr_bench

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vdd)
* the restorer's self-bias moves the duty by under 0.25 points from 300 to 600 ns at ss_cold
tran 100p 600n 300n
wrdata vco_duty.txt v(out) i(vdd)
.endc

.end
