startup: enable edges after a long disable, after a supply ramp and after short disable pulses
.include ../ip/vco.sp
.include fixture.sp

* EN is en_first until edge_one, en_second until edge_two, en_third after it
.param supply_start={vdd} ramp=1u
.param en_first=1 en_second=1 en_third=1 edge_one=100n edge_two=1

vdd vdd 0 pwl(0 {supply_start} {ramp} {vdd})
vload vdd_load 0 {vdd}
vreference reference_on 0 pwl(0 {supply_start/vdd} {ramp} 1)
ven en_drive 0 pwl(0 {en_first*vdd} {edge_one} {en_first*vdd} {edge_one+100p} {en_second*vdd}
+ {edge_two} {en_second*vdd} {edge_two+100p} {en_third*vdd})
vcode2 code2_drive 0 {vdd}
vcode1 code1_drive 0 0
vcode0 code0_drive 0 0
vtune vtune_source 0 0.6

xbench en_drive code2_drive code1_drive code0_drive vtune_source reference_on out vdd vdd_load 0 jqr_bench

* breaks the ring's symmetry where a run starts enabled
.ic v(xbench.xdut.tap)=0

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(out)

* reference: enabled from the operating point, as the clock testbench
tran 100p 250n
wrdata reference.txt v(out)

* enable after a long disable, supply and reference settled
alterparam en_first=0
alterparam en_second=1
alterparam en_third=1
reset
tran 100p 2.22u
wrdata settled.txt v(out)

* disable pulses of 30 ns and 300 ns while running
alterparam en_first=1
alterparam en_second=0
alterparam edge_two=130n
reset
tran 100p 2.25u
wrdata pulse30.txt v(out)

alterparam edge_two=400n
reset
tran 100p 2.52u
wrdata pulse300.txt v(out)

* VDD and IREF ramp from 0 in 1 us, EN rises 4 us after they are valid
alterparam supply_start=0
alterparam en_first=0
alterparam en_second=1
alterparam edge_one=5u
alterparam edge_two=1
reset
tran 100p 7.12u
wrdata ramp.txt v(out)
.endc

.end
