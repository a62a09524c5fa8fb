* made-up source in the shape of an extracted netlist: three cascode fingers, a clamp and a mirror
.subckt jqr_isrc IREF EN VRING VDD VSS
X0 VRING vcasc drain VDD sg13_lv_pmos w=4u l=0.5u
X1 drain vcasc VRING VDD sg13_lv_pmos w=4u l=0.5u
X2 VRING vcasc drain VDD sg13_lv_pmos w=4u l=0.5u
X3 VRING enb VSS VSS sg13_lv_nmos w=2u l=0.13u
X4 drain vgate VDD VDD sg13_lv_pmos w=18u l=1.5u
.ends jqr_isrc
