.subckt JQR_A in out vdd vss
R0 in out 2k
.ends
