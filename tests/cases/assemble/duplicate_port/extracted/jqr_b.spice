* jqr_b, flat
.subckt jqr_b a b c c vss
R0 a b 10k
C0 a b 10f
R1 b c 10k
C1 b c 5f
R2 c vss 1k
Cw0 a vss 0.3f
.ends jqr_b
