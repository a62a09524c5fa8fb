* bench fixture around jqr_vco

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt jqr_bench EN_DRIVE CODE2_DRIVE CODE1_DRIVE CODE0_DRIVE VTUNE_SOURCE REFERENCE_ON OUT VDD VDD_LOAD VSS

* reference: ideal 10 uA sink with its source impedance, scaled by REFERENCE_ON (1 V for on)
giref IREF VSS REFERENCE_ON VSS 10u
rref IREF VSS 5meg
cref IREF VSS 1p

* tuning line through its source impedance
rtune VTUNE_SOURCE VTUNE 10k
ctune VTUNE VSS 10p

* enable and code drivers, on the load supply
xbuffer_en EN EN_DRIVE VDD_LOAD VSS sg13g2_buf_2
xbuffer_code2 CODE2 CODE2_DRIVE VDD_LOAD VSS sg13g2_buf_2
xbuffer_code1 CODE1 CODE1_DRIVE VDD_LOAD VSS sg13g2_buf_2
xbuffer_code0 CODE0 CODE0_DRIVE VDD_LOAD VSS sg13g2_buf_2

xdut EN IREF VTUNE CODE2 CODE1 CODE0 OUT VDD VSS jqr_vco

* output load: four inverter inputs, each inverter with a fan-out of one
xload1 LOAD1 OUT VDD_LOAD VSS sg13g2_inv_1
xload2 LOAD2 OUT VDD_LOAD VSS sg13g2_inv_1
xload3 LOAD3 OUT VDD_LOAD VSS sg13g2_inv_1
xload4 LOAD4 OUT VDD_LOAD VSS sg13g2_inv_1
xfanout1 FANOUT1 LOAD1 VDD_LOAD VSS sg13g2_inv_1
xfanout2 FANOUT2 LOAD2 VDD_LOAD VSS sg13g2_inv_1
xfanout3 FANOUT3 LOAD3 VDD_LOAD VSS sg13g2_inv_1
xfanout4 FANOUT4 LOAD4 VDD_LOAD VSS sg13g2_inv_1
cwire OUT VSS 20f

.ends jqr_bench
