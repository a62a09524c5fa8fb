.subckt jqr_switch PLATE CODE VRING VSS w=1u
XSW PLATE CODE VSS VSS sg13_lv_nmos w={w} l=0.13u ng={max(1,floor(w/1u+0.5))}  ; 700 ohm per unit at tt, Q 37 at 64 MHz
XKEEP PLATE CODE VRING VRING sg13_lv_pmos w=0.15u l=4u  ; off unit 4 fF, a longer keeper adds its own channel
CPLATE PLATE VSS 1f  ; lower plate wire estimate
.ends jqr_switch

.subckt jqr_bank N1 N2 N3 N4 N5 CODE2 CODE1 CODE0 VRING VSS
* node 1
XC120 N1 P12 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC121 N1 P12 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC122 N1 P12 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC123 N1 P12 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS12 P12 CODE2 VRING VSS jqr_switch w=4u  ; 1 um of switch per unit, so every group has the same RC
XC110 N1 P11 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC111 N1 P11 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS11 P11 CODE1 VRING VSS jqr_switch w=2u  ; as the 4-unit switch
XC100 N1 P10 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS10 P10 CODE0 VRING VSS jqr_switch w=1u  ; as the 4-unit switch

* node 2
XC220 N2 P22 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC221 N2 P22 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC222 N2 P22 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC223 N2 P22 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS22 P22 CODE2 VRING VSS jqr_switch w=4u  ; 1 um of switch per unit, so every group has the same RC
XC210 N2 P21 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC211 N2 P21 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS21 P21 CODE1 VRING VSS jqr_switch w=2u  ; as the 4-unit switch
XC200 N2 P20 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS20 P20 CODE0 VRING VSS jqr_switch w=1u  ; as the 4-unit switch

* node 3
XC320 N3 P32 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC321 N3 P32 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC322 N3 P32 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC323 N3 P32 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS32 P32 CODE2 VRING VSS jqr_switch w=4u  ; 1 um of switch per unit, so every group has the same RC
XC310 N3 P31 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC311 N3 P31 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS31 P31 CODE1 VRING VSS jqr_switch w=2u  ; as the 4-unit switch
XC300 N3 P30 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS30 P30 CODE0 VRING VSS jqr_switch w=1u  ; as the 4-unit switch

* node 4
XC420 N4 P42 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC421 N4 P42 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC422 N4 P42 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC423 N4 P42 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS42 P42 CODE2 VRING VSS jqr_switch w=4u  ; 1 um of switch per unit, so every group has the same RC
XC410 N4 P41 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC411 N4 P41 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS41 P41 CODE1 VRING VSS jqr_switch w=2u  ; as the 4-unit switch
XC400 N4 P40 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS40 P40 CODE0 VRING VSS jqr_switch w=1u  ; as the 4-unit switch

* node 5
XC520 N5 P52 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC521 N5 P52 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC522 N5 P52 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC523 N5 P52 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS52 P52 CODE2 VRING VSS jqr_switch w=4u  ; 1 um of switch per unit, so every group has the same RC
XC510 N5 P51 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XC511 N5 P51 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS51 P51 CODE1 VRING VSS jqr_switch w=2u  ; as the 4-unit switch
XC500 N5 P50 cap_cmim w=8u l=8u  ; 97 fF unit, coarse ratio 1.83 at tt
XS50 P50 CODE0 VRING VSS jqr_switch w=1u  ; as the 4-unit switch
.ends jqr_bank
