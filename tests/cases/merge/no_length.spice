.subckt block A G VDD
X0 A G VDD VDD sg13_lv_pmos w=4u
.ends block
