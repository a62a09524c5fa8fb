.include sub/unit.sp

.SUBCKT jqr_b A B
+ C VSS
XU1 A B jqr_unit size=2
xu2 B
* a comment between a line and its continuation
+ C JQR_UNIT size = 1
R1 C VSS r={2*500}
.ENDS jqr_b
