* made-up extracted netlist: a three-finger pMOS (one finger drawn the other way round),
* a two-finger nMOS with another gate, a MIM and wiring capacitance
.subckt block A B G VDD VSS
X0 A G VDD VDD sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=4u l=0.5u pre_layout=0
X1 VDD G A VDD sg13_lv_pmos ad=3p pd=12u as=1p ps=4u w=4u l=0.5u pre_layout=0
X2 A G VDD VDD sg13_lv_pmos ad=1p pd=4u as=0.5p ps=2u w=4u l=0.5u pre_layout=0
X3 B A VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 B A VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X5 B G VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X6 A B cap_cmim l=8u w=8u
Cw0 A B 1.5e-15
.ends block
