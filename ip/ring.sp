.subckt jqr_stage IN OUT VTUNE VRING VSS
XMP OUT IN VRING VRING sg13_lv_pmos w=84u l=0.45u ng=12  ; 3.4 uA/um at 0.55 V, gm/ID 9.4, L sets VRING near 0.55 V
XMN OUT IN VSS VSS sg13_lv_nmos w=28u l=0.6u ng=4  ; 17.8 uA/um at 0.55 V, gm/ID 7, gate area adds node charge
XVAR VTUNE OUT VTUNE VTUNE sg13_lv_pmos w=36u l=1u ng=4  ; 0.44 to 0.11 pF at 64 MHz, wide enough that a code step stays under 70% of the fine range at ss_cold
.ends jqr_stage

.subckt jqr_ring VRING VTUNE N1 N2 N3 N4 N5 VSS
XS1 N1 N2 VTUNE VRING VSS jqr_stage
XS2 N2 N3 VTUNE VRING VSS jqr_stage
XS3 N3 N4 VTUNE VRING VSS jqr_stage
XS4 N4 N5 VTUNE VRING VSS jqr_stage
XS5 N5 N1 VTUNE VRING VSS jqr_stage
.ends jqr_ring
