duty: the whole oscillator at a given code, tuning voltage and reference scale, started enabled
.include ../../ip/vco.sp
.include ../fixture.sp

.param code=4 vtune=0.6 iref=1
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
ven en_drive 0 {vdd}
vcode2 code2_drive 0 {bit2*vdd}
vcode1 code1_drive 0 {bit1*vdd}
vcode0 code0_drive 0 {bit0*vdd}
vtune vtune_source 0 {vtune}
* the fixture's 10 uA reference scaled by iref
vreference reference_on 0 {iref}

xbench en_drive code2_drive code1_drive code0_drive vtune_source reference_on out vdd vdd_load 0 jqr_bench

* one ring node held low for the operating point breaks the ring's symmetry
.ic v(xbench.xdut.tap)=0

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vdd) v(xbench.xdut.vring)
tran 100p 250n
wrdata clock.txt v(out) i(vdd) v(xbench.xdut.vring)
.endc

.end
