* leaf a: a divider and a load
.subckt jqr_a IN OUT VDD VSS
R1 IN OUT 1k  ; series
R2 OUT VSS
+ 1k
C1 OUT VSS 10f $ load
.ends jqr_a
