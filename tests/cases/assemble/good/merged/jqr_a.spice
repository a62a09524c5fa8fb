* jqr_a, flat, its two load fingers merged
.subckt jqr_a IN OUT VDD VSS
R0 IN OUT 1k
R1 OUT VSS 1k
C0 OUT VSS 10f
Cw0 IN VSS 0.2f
.ends jqr_a
