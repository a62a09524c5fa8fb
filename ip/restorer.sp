.subckt jqr_restorer_coupling IN A
XC1 IN A cap_cmim w=5u l=5u  ; 37.5 fF, A swings 0.36 V for a 0.55 V ring swing at tt, IN load 28 fF
.ends jqr_restorer_coupling

.subckt jqr_restorer_feedback A FB VSS
* tee: a short arm to A, the MIM to VSS, a long arm to FB, one meander each so the line capacitance is spread
XR1 A T VSS rhigh w=0.5u l=40u  ; 130 kohm at tt, all the input sees at 64 MHz, one segment of the line's unit
XCT T VSS cap_cmim w=20u l=20u  ; 600 fF, 4.1 kohm at 64 MHz holds T still; with the long arm a 0.41 MHz pole, crossover 3.7 to 8.1 MHz
XR2 T M1 VSS rhigh w=0.5u l=40u  ; 650 kohm in five segments at tt, sets that pole with XCT; segments as XR1 so the line capacitance is spread
XR3 M1 M2 VSS rhigh w=0.5u l=40u  ; as XR2
XR4 M2 M3 VSS rhigh w=0.5u l=40u  ; as XR2
XR5 M3 M4 VSS rhigh w=0.5u l=40u  ; as XR2
XR6 M4 FB VSS rhigh w=0.5u l=40u  ; as XR2
.ends jqr_restorer_feedback

.subckt jqr_restorer_input A FB EN ENB VDD VSS
XMPH PS ENB VDD VDD sg13_lv_pmos w=4u l=0.13u  ; header, about 1.25x XMP1 so trip stays centred
XMP1 FB A PS VDD sg13_lv_pmos w=3.2u l=0.13u  ; p/n 1.6 puts trip at vdd/2 at tt, within 4 mV at ss_cold and ff_hot
XMN1 FB A NS VSS sg13_lv_nmos w=2u l=0.13u  ; gain 17 at 42 uA idle (tt), 19 at 5 uA (ss_cold), pole above 200 MHz into 8 fF at every corner
XMNF NS EN VSS VSS sg13_lv_nmos w=2u l=0.13u  ; footer, same width as XMN1
XMNP FB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; holds FB low when disabled, no speed needed
.ends jqr_restorer_input

.subckt jqr_restorer_enable EN ENB VDD VSS
XMP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; drives two gates, minimum practical size
XMN ENB EN VSS VSS sg13_lv_nmos w=0.4u l=0.13u  ; as XMP
.ends jqr_restorer_enable

.subckt jqr_restorer_buffer FB MID OUT VDD VSS
XMP2 MID FB VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; small, to load FB lightly (under 1 fF)
XMN2 MID FB VSS VSS sg13_lv_nmos w=0.4u l=0.13u  ; as XMP2
XMP3 OUT MID VDD VDD sg13_lv_pmos w=2u l=0.13u  ; four inv_1 and 20 fF (about 35 fF) with a 200 ps 10-90 edge at tt
XMN3 OUT MID VSS VSS sg13_lv_nmos w=1.3u l=0.13u  ; as XMP3
.ends jqr_restorer_buffer

.subckt jqr_restorer IN EN OUT VDD VSS
XCOUPLING IN A jqr_restorer_coupling
XINPUT A FB EN ENB VDD VSS jqr_restorer_input
XFEEDBACK A FB VSS jqr_restorer_feedback
XENABLE EN ENB VDD VSS jqr_restorer_enable
XBUFFER FB MID OUT VDD VSS jqr_restorer_buffer
.ends jqr_restorer
