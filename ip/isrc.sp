.subckt jqr_isrc IREF EN VRING VDD VSS
.ends
