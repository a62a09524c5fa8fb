.subckt jqr_restorer IN EN OUT VDD VSS
.ends
