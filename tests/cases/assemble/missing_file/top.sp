.include ../common/leaf_a.sp
.include ../common/leaf_c.sp

.subckt jqr_top IN OUT VDD VSS
XA IN MID VDD VSS jqr_a
.ends jqr_top
