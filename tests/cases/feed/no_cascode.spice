* made-up source in the shape of an extracted netlist: three cascode fingers, a clamp and a mirror
.subckt jqr_isrc IREF EN VRING VDD VSS
X3 VRING enb VSS VSS sg13_lv_nmos w=2u l=0.13u
X4 drain vgate VDD VDD sg13_lv_pmos w=18u l=1.5u
.ends jqr_isrc
