start: the enable edge after a long disable at a given code and tuning voltage, for the mismatch census
.include ../../ip/vco.sp
.include ../fixture.sp

.param code=4 vtune=0.6
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
* EN is en_first until 100 ns, then high
.param en_first=1

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vreference reference_on 0 1
ven en_drive 0 pwl(0 {en_first*vdd} 100n {en_first*vdd} 100.1n {vdd})
vcode2 code2_drive 0 {bit2*vdd}
vcode1 code1_drive 0 {bit1*vdd}
vcode0 code0_drive 0 {bit0*vdd}
vtune vtune_source 0 {vtune}

xbench en_drive code2_drive code1_drive code0_drive vtune_source reference_on out vdd vdd_load 0 jqr_bench

* breaks the ring's symmetry where a run starts enabled
.ic v(xbench.xdut.tap)=0

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(out)

* reference: enabled from the operating point, long enough for eight cycles after its own start
tran 100p 250n
wrdata reference.txt v(out)

* enable after a long disable: the start takes at most 0.23 us at the three corners, so 1.2 us
* holds it with room for a slow sample; the 2 us error needs the full startup testbench
alterparam en_first=0
reset
tran 100p 1.2u
wrdata settled.txt v(out)
.endc

.end
