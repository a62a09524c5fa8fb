* made-up core in the schematic's hierarchy, for the ring transistor search
.subckt stage IN OUT VTUNE VRING VSS
xmp OUT IN VRING VRING sg13_lv_pmos w=84u l=0.45u ng=12
xmn OUT IN VSS VSS sg13_lv_nmos w=28u l=0.6u ng=4
xvar VTUNE OUT VTUNE VTUNE sg13_lv_pmos w=36u l=1u ng=4
.ends stage

.subckt ring VRING VTUNE N1 N2 N3 N4 N5 VSS
xs1 N1 N2 VTUNE VRING VSS stage
xs2 N2 N3 VTUNE VRING VSS stage
xs3 N3 N4 VTUNE VRING VSS stage
xs4 N4 N5 VTUNE VRING VSS stage
xs5 N5 N1 VTUNE VRING VSS stage
.ends ring

.subckt jqr_core VRING VTUNE CODE2 CODE1 CODE0 TAP VSS
xring VRING VTUNE TAP N2 N3 N4
+ N5 VSS ring
xswitch P1 CODE0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xunit TAP P1 cap_cmim w=8u l=8u
.ends jqr_core
