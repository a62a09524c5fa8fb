.include ring.sp
.include bank.sp

.subckt jqr_core VRING VTUNE CODE2 CODE1 CODE0 TAP VSS
XRING VRING VTUNE TAP N2 N3 N4 N5 VSS jqr_ring
XBANK TAP N2 N3 N4 N5 CODE2 CODE1 CODE0 VRING VSS jqr_bank
.ends jqr_core
