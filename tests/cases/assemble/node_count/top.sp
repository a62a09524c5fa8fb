.include ../common/leaf_a.sp
.include ../common/leaf_b.sp

.subckt jqr_top IN OUT VDD VSS
XA IN MID VDD VSS jqr_a
XB MID OUT VSS jqr_b
.ends jqr_top
