startup: enable edge into a settled reference, then enable after a supply ramp
.include ../ip/vco.sp
.include fixture.sp

* first run: supply and reference settled, EN rises at 100 ns
* second run: VDD and IREF ramp from 0 in 1 us, EN rises 4 us after they are valid
.param supply_start={vdd} enable_at=100n ramp=1u

vdd vdd 0 pwl(0 {supply_start} {ramp} {vdd})
vload vdd_load 0 {vdd}
vreference reference_on 0 pwl(0 {supply_start/vdd} {ramp} 1)
ven en_drive 0 pwl(0 0 {enable_at} 0 {enable_at+100p} {vdd})
vcode2 code2_drive 0 {vdd}
vcode1 code1_drive 0 0
vcode0 code0_drive 0 0
vtune vtune_source 0 0.6

xbench en_drive code2_drive code1_drive code0_drive vtune_source reference_on out vdd vdd_load 0 jqr_bench

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 100p 2.3u
wrdata settled.txt v(out)

alterparam supply_start=0
alterparam enable_at=5u
reset
tran 100p 7.3u
wrdata ramp.txt v(out)
.endc

.end
