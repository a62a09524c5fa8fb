.subckt block A B
X0 A B cap_cmim l=8u w=8u
.ends block
