.subckt bertap_ctrl VCTRL RSTC HOLD VDD VSS

* LOOP CAPACITOR
XC1 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ quarter of 2 pF
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ quarter of 2 pF
XC3 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ quarter of 2 pF
XC4 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ quarter of 2 pF

* RESET T-SWITCH
XMI1 RSTB RSTC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both reset gates
XMI2 RSTB RSTC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both reset gates
XMR1 MID RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reset within 50 ns at slow_cold
XMR2 VCTRL RSTB MID VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the upper device
XMH1 MID RSTB HOLD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties MID to HOLD while RSTC is low
XMH2 MID RSTC HOLD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes HOLD above 1.2 V
XMHR HOLD RSTB MID VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ HOLD to MID during reset, since the buffer takes 100 ns to slew there at slow
.ends
