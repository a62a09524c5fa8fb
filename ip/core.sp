.subckt jqr_core VRING VTUNE CODE2 CODE1 CODE0 TAP VSS
.ends
