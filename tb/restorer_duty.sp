restorer_duty: output duty of the restorer alone, its input a 64 MHz trapezoid through 2 kohm
.include ../ip/restorer.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=15.625n
.param edge=1.6n

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
ven en 0 {vdd}

* ring-like drive: 0 to 0.48 V, 50% duty at mid-level, through a stage's output impedance
vdrive drive 0 pulse(0 0.48 0 {edge} {edge} {period/2-edge} {period})
rdrive drive in 2k

xdut in en out vdd 0 jqr_restorer

* output load on its own supply: four inverter inputs, each inverter with a fan-out of one
xload1 load1 out vdd_load 0 sg13g2_inv_1
xload2 load2 out vdd_load 0 sg13g2_inv_1
xload3 load3 out vdd_load 0 sg13g2_inv_1
xload4 load4 out vdd_load 0 sg13g2_inv_1
xfanout1 fanout1 load1 vdd_load 0 sg13g2_inv_1
xfanout2 fanout2 load2 vdd_load 0 sg13g2_inv_1
xfanout3 fanout3 load3 vdd_load 0 sg13g2_inv_1
xfanout4 fanout4 load4 vdd_load 0 sg13g2_inv_1
cwire out 0 20f

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(out)
* 2 us lets the self-bias settle through the tee's 0.4 MHz pole. At ss_cold, the slowest corner, the
* duty of the last eight cycles moves by under 0.01 points between 1.5 and 2 us, both in the record.
tran 10p 2u 1.3u 20p
wrdata restorer_duty.txt v(out)
.endc

.end
