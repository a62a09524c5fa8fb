.subckt jqr_isrc IREF EN VRING VDD VSS

* reference branch
xdiode xref vdiode dsrc VDD sg13_lv_pmos w=18u l=1.5u ng=4      ; mirror unit, gm/ID 12 at 10 uA (0.55 uA/um), L from flicker
xcasref vdiode IREF xref VDD sg13_lv_pmos w=20u l=0.5u ng=5      ; cascode unit, gm/ID 18 at 10 uA (0.48 uA/um)
xshift vdiode IREF VSS rppd w=1u l=77u                           ; 20 kOhm, 0.2 V puts mirror vsd 60 mV over vdsat, rppd spreads only 10 %

* gate filter
xfilter vdiode vgate VSS rhigh w=0.5u l=203u                     ; 600 kOhm, 8 kHz corner, leakage drop and its 20 us tail half those of 1.2 MOhm
xcap1 vgate VDD cap_cmim w=75u l=75u                             ; 8.4 pF, no gate leakage
xcap2 vgate VDD cap_cmim w=75u l=75u                             ; 8.4 pF
xcap3 vgate VDD cap_cmim w=75u l=75u                             ; 8.4 pF
xcap4 vgate VDD cap_cmim w=75u l=75u                             ; 8.4 pF, 34 pF keeps resistor noise near 2e-24 A2/Hz

* filter bypass, held on about 1.4 us past the enable edge so the diode absorbs the mirror kick
xbypass vdiode hold vgate vdiode sg13_lv_pmos w=40u l=0.13u ng=10   ; 1.2 kOhm at ss_cold with 0.54 V of drive, under the diode's 7.5 kOhm
xdummy vgate holdb vgate vdiode sg13_lv_pmos w=20u l=0.13u ng=5     ; half of xbypass, cancels its gate overlap feedthrough at release

* bypass release delay
xdelayp delayr enb VDD VDD sg13_lv_pmos w=1u l=0.13u             ; minimum size, rhigh sets the rise
xdelayr delayr delay VSS rhigh w=0.5u l=338u                     ; 1 MOhm with 2 pF, 1.4 us to half supply
xdelayn delay enb VSS VSS sg13_lv_nmos w=1u l=0.13u              ; fast reset when disabled
xdelayc delay VSS cap_cmim w=36.5u l=36.5u                       ; 2 pF
xsharp1p delayb delay VDD VDD sg13_lv_pmos w=1u l=0.13u          ; minimum inverter, squares the ramp
xsharp1n delayb delay VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; minimum inverter
xsharp2p hold delayb VDD VDD sg13_lv_pmos w=0.15u l=12u          ; weak pull-up, xbypass turns off over about 200 ns and most of its channel charge drains to the diode
xsharp2n hold delayb VSS VSS sg13_lv_nmos w=1u l=0.13u           ; turns xbypass on within a few ns of the disable edge
xsharp3p holdb hold VDD VDD sg13_lv_pmos w=1u l=0.13u            ; one stage later, so xdummy turns on only once xbypass is off
xsharp3n holdb hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; as xsharp3p

* 1:20 mirror and cascode
* source degeneration: one rppd unit under the diode and twenty under the mirror, so the ratio
* is set by matched units. 52 mV at tt gives gm R of 0.62, which divides the mirror's own noise
* by 2.6 while the resistors add 4kT/R; more drop would take the cascode under 30 mV at ss, 85 C, 1.08 V
xdegen dsrc VDD VSS rppd w=2u l=40u                              ; 5.2 kOhm, 52 mV at 10 uA
xdegen1 msrc VDD VSS rppd w=2u l=40u                             ; as xdegen
xdegen2 msrc VDD VSS rppd w=2u l=40u                             ; as xdegen
xdegen3 msrc VDD VSS rppd w=2u l=40u                             ; as xdegen
xdegen4 msrc VDD VSS rppd w=2u l=40u                             ; as xdegen
xdegen5 msrc VDD VSS rppd w=2u l=40u                             ; as xdegen
xdegen6 msrc VDD VSS rppd w=2u l=40u                             ; as xdegen
xdegen7 msrc VDD VSS rppd w=2u l=40u                             ; as xdegen
xdegen8 msrc VDD VSS rppd w=2u l=40u                             ; as xdegen
xdegen9 msrc VDD VSS rppd w=2u l=40u                             ; as xdegen
xdegen10 msrc VDD VSS rppd w=2u l=40u                            ; as xdegen
xdegen11 msrc VDD VSS rppd w=2u l=40u                            ; as xdegen
xdegen12 msrc VDD VSS rppd w=2u l=40u                            ; as xdegen
xdegen13 msrc VDD VSS rppd w=2u l=40u                            ; as xdegen
xdegen14 msrc VDD VSS rppd w=2u l=40u                            ; as xdegen
xdegen15 msrc VDD VSS rppd w=2u l=40u                            ; as xdegen
xdegen16 msrc VDD VSS rppd w=2u l=40u                            ; as xdegen
xdegen17 msrc VDD VSS rppd w=2u l=40u                            ; as xdegen
xdegen18 msrc VDD VSS rppd w=2u l=40u                            ; as xdegen
xdegen19 msrc VDD VSS rppd w=2u l=40u                            ; as xdegen
xdegen20 msrc VDD VSS rppd w=2u l=40u                            ; as xdegen
* fingers stay at 4 to 4.5 um because the model loses current on single fingers much wider than 10 um
xmirror drain vgate msrc VDD sg13_lv_pmos w=360u l=1.5u ng=80    ; 20 units of xdiode, 540 um2 for 7e-24 A2/Hz flicker at 1 MHz
xcascode VRING vcasc drain VDD sg13_lv_pmos w=400u l=0.5u ng=100 ; 20 units of xcasref, vdsat 0.13 V leaves headroom

* enable
* the pass gate and the cutoff take the enable restored to this block's VDD. With EN from a 1.08 V
* driver and VDD at 1.32 V (ff, 85 C), the cutoff's gate sat 0.24 V under its source and the pass
* gate's 0.34 V over the bias it passes; the cutoff's leakage won and the cascode gate rose to 1.09 V
xpass IREF eni vcasc VSS sg13_lv_nmos w=1u l=0.13u               ; connects cascode gate while enabled
xcutoff vcasc eni VDD VDD sg13_lv_pmos w=1u l=0.13u             ; cuts the cascode off while disabled
xclamp VRING enb VSS VSS sg13_lv_nmos w=2u l=0.13u               ; holds the ring supply low while disabled
xinvp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u                   ; minimum inverter
xinvn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u                 ; minimum inverter
xinv2p eni enb VDD VDD sg13_lv_pmos w=1u l=0.13u                 ; minimum inverter, full-swing enable at VDD
xinv2n eni enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u               ; minimum inverter
.ends jqr_isrc
