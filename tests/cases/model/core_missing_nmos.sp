* made-up flat core whose fourth stage has lost its nMOS
.subckt jqr_core VRING VTUNE CODE2 CODE1 CODE0 TAP VSS
X1 TAP n5 VRING VRING sg13_lv_pmos w=7u l=0.45u
X2 VRING n5 TAP VRING sg13_lv_pmos w=7u l=0.45u
X3 TAP n5 VSS VSS sg13_lv_nmos w=7u l=0.6u
X4 n2 TAP VRING VRING sg13_lv_pmos w=7u l=0.45u
X5 VSS TAP n2 VSS sg13_lv_nmos w=7u l=0.6u
X6 n3 n2 VRING VRING sg13_lv_pmos w=7u l=0.45u
X7 n3 n2 VSS VSS sg13_lv_nmos w=7u l=0.6u
X8 n4 n3 VRING VRING sg13_lv_pmos w=7u l=0.45u
X10 n5 n4 VRING VRING sg13_lv_pmos w=7u l=0.45u
X11 n5 n4 VSS VSS sg13_lv_nmos w=7u l=0.6u
X12 VTUNE TAP VTUNE VTUNE sg13_lv_pmos w=9u l=1u
X13 TAP xbank_p1 cap_cmim l=8u w=8u
Cw0 TAP VSS 1.5e-15
.ends jqr_core
