.subckt bertap_cp UP UPB DN DNB CPEN BOOST VCTRL HOLD SENSE VDD VSS

* ENABLE AND BOOST LOGIC
XMEN1 ENB CPEN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the cut and rail switches
XMEN2 ENB CPEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the cut and rail switches
XMEN3 EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the cut and rail switches
XMEN4 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the cut and rail switches
XMBS1 BSTB BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XMBS2 BSTB CPEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XMBS3 BSTB BOOST BN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand stack
XMBS4 BN CPEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand stack
XMBS5 BST BSTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives six boost switch gates
XMBS6 BST BSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives six boost switch gates

* SWITCH DRIVERS
XMUD1 UPG UP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps UP near 2 fF
XMUD2 UPG UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps UP near 2 fF
XMUD3 UPBG UPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the UP driver
XMUD4 UPBG UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of the UP driver
XMDD1 DNG DNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps DNB near 2 fF
XMDD2 DNG DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps DNB near 2 fF
XMDD3 DNBG DN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the DN driver
XMDD4 DNBG DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of the DN driver

* REFERENCE
XMRS RTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the reference while gated
XRREF RTOP NR VSS sky130_fd_pr__res_high_po w=0.35 l=106 $ sets the reference current
XMNR NR NR NRS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eighth of the sink
XMNL PG NR NRS VSS sky130_fd_pr__nfet_01v8 w=5 l=2.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eighth-current leg, long for mismatch
XMNRS NRS EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stops the diode and leg while gated
XMPD PG PG PRS VDD sky130_fd_pr__pfet_01v8 w=26.5 l=2.4 ad=7.685 as=7.685 pd=53.58 ps=53.58 $ eighth of the source, trimmed for equal up and down current
XMPRS PRS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stops the source diode while gated

* CHARGE PUMP
XMPC SPD ENB SP VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cut while gated, long to keep its leakage under the trickle
XMNC SND EN SN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cut while gated, long to keep its leakage under the trickle
XMPS SPD PG VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=1.2 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ long channel for up-down matching at high VCTRL
XMSPV SP UPG VCTRL VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low drop at VCTRL 1.5 V
XMSPH SP UPBG HOLD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to the VCTRL switch
XMNS SND NR VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2 for mismatch
XMSNV SN DNG VCTRL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low drop at VCTRL 0.6 V
XMSNH SN DNBG HOLD VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to the VCTRL switch

* BOOST UNITS
XMPB1 PB1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ W/L trimmed for one nominal current
XMPE1 PB1 BSTB SP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ boost enable
XMNB1 NB1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ W/L trimmed for one nominal current
XMNE1 NB1 BST SN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost enable
XMTB1 TB1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ buffer tail share for the boost current
XMTE1 TB1 BST TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost enable
XMPB2 PB2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ W/L trimmed for one nominal current
XMPE2 PB2 BSTB SP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ boost enable
XMNB2 NB2 NR VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ W/L trimmed for one nominal current
XMNE2 NB2 BST SN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost enable
XMTB2 TB2 NR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ buffer tail share for the boost current
XMTE2 TB2 BST TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost enable
XMPB3 PB3 PG VDD VDD sky130_fd_pr__pfet_01v8 w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ W/L trimmed for one nominal current
XMPE3 PB3 BSTB SP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ boost enable
XMNB3 NB3 NR VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ W/L trimmed for one nominal current
XMNE3 NB3 BST SN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost enable
XMTB3 TB3 NR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ buffer tail share for the boost current
XMTE3 TB3 BST TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost enable

* HOLD BUFFER
XMI1 X VCTRL TAIL VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide for VCTRL 0.6 V, small so gating steps VCTRL little
XMI2 HOLD SENSE TAIL VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to the VCTRL input, gate on the sense line from HOLD
XML1 X LG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long for gain, narrow so the follower pole stays far above the unity-gain frequency
XML2 HOLD LG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to the diode side
XMF VDD X LG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level shift lifts X above the load diode voltage
XMFB FD NR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower bias, four times the reference for a fast level shift
XMFC FD EN LG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cut while gated
XMT TD NR VSS VSS sky130_fd_pr__nfet_01v8 w=19 l=1 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ tail above the pump current so HOLD can source it
XMTC TD EN TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cut while gated
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ absorbs switching charge, sets the dominant pole near 120 MHz

* TRICKLE BIAS
XMK1 TK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved current limiter
XMK2 TK TK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trickle diode
XMK3 TAIL TK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trickle tail
XMK4 LG TK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ trickle follower bias
.ends
