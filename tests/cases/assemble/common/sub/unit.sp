.subckt jqr_unit P Q size=1
C1 P Q {size*5f}
R1 P Q 10k
.ends
