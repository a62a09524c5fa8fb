.include ../common/leaf_a.sp
.INCLUDE "../common/leaf_b.sp"

.subckt jqr_top IN OUT VDD VSS
XA IN MID VDD VSS jqr_a
xb MID OUT
+ TAP VSS JQR_B
.ends jqr_top
