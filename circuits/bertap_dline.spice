* STARVED INVERTER
.subckt bertap_dline_inverter IN OUT VCTRL VDD VSS
XM1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ free rise, traded between minimum delay and power
XM2 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, wide enough to leave the fall to the starver
XM3 TAIL VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ starver, 1.4 um2 for mismatch, short for a fast line at VCTRL = VDD
.ends

* DELAY STAGE
* The first inverter carries a copy of the tap driver input so that both
* inverters see the same load and rise and fall delays stay equal.
.subckt bertap_dline_stage IN OUT VCTRL VDD VSS
X1 IN HALF VCTRL VDD VSS bertap_dline_inverter
X2 HALF OUT VCTRL VDD VSS bertap_dline_inverter
XM1 DUMMY HALF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the tap driver input
XM2 DUMMY HALF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the tap driver input
Cwire_half HALF VSS 1f $ stage node route
Cwire_out OUT VSS 1f $ stage node route
Cwire_dummy DUMMY VSS 1f $ dummy output route, 0.94 fF in the drawn line
.ends

* TAP DRIVER
* The stage output falls slowly and rises fast. The ratio of the main inverter
* is set to bring the clock duty back to 50% at the lock point. Every tap drives a loop
* output, so each stage sees the same gates, but only REF, MID and FB are loaded: the
* spare outputs' swing reaches DRIVE only through the small gate-drain overlap.
.subckt bertap_dline_tap IN MAIN TEST LOOP VDD VSS
XM1 DRIVE IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends every clock high; 2 um for the 4 um of output pfet gates and the inverted line input, which set the duty
XM2 DRIVE IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts every rising clock; 2 um for mismatch, since the tap drivers carried about 60% of the spacing variance (adjacent spacings correlated at -0.31 over 20 samples)
XM3 MAIN DRIVE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts every rising clock out; at 1.25 um it carried 30% of the spacing variance
XM4 MAIN DRIVE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sampler and route, ratio with XM3 sets the duty
XM5 TEST DRIVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one flip-flop D pin
XM6 TEST DRIVE VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one flip-flop D pin
XM7 LOOP DRIVE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the main output, so REF and FB keep the phases' timing
XM8 LOOP DRIVE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the main output, so REF and FB keep the phases' timing
Cwire_main MAIN VSS 3f $ clock route
.ends

.subckt bertap_dline IN VCTRL CLK0 CLK1 CLK2 CLK3 CLK4 CLK5 CLK6 CLK7 CLK8 CLK9 CLK10 CLK11 CLK12 CLK13 CLK14 CLK15
+ TST0 TST1 TST2 TST3 TST4 TST5 TST6 TST7 TST8 TST9 TST10 TST11 TST12 TST13 TST14 TST15 REF MID FB VDD VSS

* STAGES
* S17 only loads S16.
XS0 IN TAP0 VCTRL VDD VSS bertap_dline_stage
XS1 TAP0 TAP1 VCTRL VDD VSS bertap_dline_stage
XS2 TAP1 TAP2 VCTRL VDD VSS bertap_dline_stage
XS3 TAP2 TAP3 VCTRL VDD VSS bertap_dline_stage
XS4 TAP3 TAP4 VCTRL VDD VSS bertap_dline_stage
XS5 TAP4 TAP5 VCTRL VDD VSS bertap_dline_stage
XS6 TAP5 TAP6 VCTRL VDD VSS bertap_dline_stage
XS7 TAP6 TAP7 VCTRL VDD VSS bertap_dline_stage
XS8 TAP7 TAP8 VCTRL VDD VSS bertap_dline_stage
XS9 TAP8 TAP9 VCTRL VDD VSS bertap_dline_stage
XS10 TAP9 TAP10 VCTRL VDD VSS bertap_dline_stage
XS11 TAP10 TAP11 VCTRL VDD VSS bertap_dline_stage
XS12 TAP11 TAP12 VCTRL VDD VSS bertap_dline_stage
XS13 TAP12 TAP13 VCTRL VDD VSS bertap_dline_stage
XS14 TAP13 TAP14 VCTRL VDD VSS bertap_dline_stage
XS15 TAP14 TAP15 VCTRL VDD VSS bertap_dline_stage
XS16 TAP15 TAP16 VCTRL VDD VSS bertap_dline_stage
XS17 TAP16 TAP17 VCTRL VDD VSS bertap_dline_stage

* TAP DRIVERS
XT0 TAP0 CLK0 TST0 REF VDD VSS bertap_dline_tap
XT1 TAP1 CLK1 TST1 LOOP1 VDD VSS bertap_dline_tap
XT2 TAP2 CLK2 TST2 LOOP2 VDD VSS bertap_dline_tap
XT3 TAP3 CLK3 TST3 LOOP3 VDD VSS bertap_dline_tap
XT4 TAP4 CLK4 TST4 LOOP4 VDD VSS bertap_dline_tap
XT5 TAP5 CLK5 TST5 LOOP5 VDD VSS bertap_dline_tap
XT6 TAP6 CLK6 TST6 LOOP6 VDD VSS bertap_dline_tap
XT7 TAP7 CLK7 TST7 LOOP7 VDD VSS bertap_dline_tap
XT8 TAP8 CLK8 TST8 MID VDD VSS bertap_dline_tap
XT9 TAP9 CLK9 TST9 LOOP9 VDD VSS bertap_dline_tap
XT10 TAP10 CLK10 TST10 LOOP10 VDD VSS bertap_dline_tap
XT11 TAP11 CLK11 TST11 LOOP11 VDD VSS bertap_dline_tap
XT12 TAP12 CLK12 TST12 LOOP12 VDD VSS bertap_dline_tap
XT13 TAP13 CLK13 TST13 LOOP13 VDD VSS bertap_dline_tap
XT14 TAP14 CLK14 TST14 LOOP14 VDD VSS bertap_dline_tap
XT15 TAP15 CLK15 TST15 LOOP15 VDD VSS bertap_dline_tap
XT16 TAP16 CLK16 TST16 FB VDD VSS bertap_dline_tap

* LOOP ROUTES
Cwire_ref REF VSS 3f
Cwire_mid MID VSS 3f
Cwire_fb FB VSS 3f
* Spare loop outputs, 1.28 fF each in the drawn line
Cwire_loop1 LOOP1 VSS 1.3f
Cwire_loop2 LOOP2 VSS 1.3f
Cwire_loop3 LOOP3 VSS 1.3f
Cwire_loop4 LOOP4 VSS 1.3f
Cwire_loop5 LOOP5 VSS 1.3f
Cwire_loop6 LOOP6 VSS 1.3f
Cwire_loop7 LOOP7 VSS 1.3f
Cwire_loop9 LOOP9 VSS 1.3f
Cwire_loop10 LOOP10 VSS 1.3f
Cwire_loop11 LOOP11 VSS 1.3f
Cwire_loop12 LOOP12 VSS 1.3f
Cwire_loop13 LOOP13 VSS 1.3f
Cwire_loop14 LOOP14 VSS 1.3f
Cwire_loop15 LOOP15 VSS 1.3f

* TAP 16 LOADS
XC16 CLK16 VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ same 10 fF sampler as CLK0 to CLK15
XMT1 VSS TST16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ with XMT2 about 1.7 fF, one D pin
XMT2 VDD TST16 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with XMT1 about 1.7 fF, one D pin

.ends
