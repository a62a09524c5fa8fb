.include isrc.sp
.include core.sp
.include restorer.sp

.subckt jqr_vco EN IREF VTUNE CODE2 CODE1 CODE0 OUT VDD VSS
xsource IREF EN VRING VDD VSS jqr_isrc
xcore VRING VTUNE CODE2 CODE1 CODE0 TAP VSS jqr_core
xrestorer TAP EN OUT VDD VSS jqr_restorer
.ends jqr_vco
