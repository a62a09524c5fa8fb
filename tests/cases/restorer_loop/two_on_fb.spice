* made-up flat restorer in the shape of an extracted netlist
.subckt jqr_restorer IN EN OUT VDD VSS
X0 IN A cap_cmim w=5u l=5u
X1 FB A VSS VSS sg13_lv_nmos w=2u l=0.13u
X2 A T VSS rhigh w=0.5u l=40u
X3 T FB VSS rhigh w=0.5u l=40u
X4 M1 FB VSS rhigh w=0.5u l=40u
X5 T VSS cap_cmim w=20u l=20u
X6 MID FB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X7 OUT MID VSS VSS sg13_lv_nmos w=1.3u l=0.13u
Cw0 FB VSS 1.5e-15
Cw1 A IN 2.0e-16
.ends jqr_restorer
