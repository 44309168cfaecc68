.subckt bertap_ring EN OUT VDD VSS

* GATING STAGE
Xnand EN OUT n1 VDD VSS bertap_ring_nand

* INVERTER STAGES
Xstage1 n1 n2 VDD VSS bertap_ring_inverter
Xstage2 n2 n3 VDD VSS bertap_ring_inverter
Xstage3 n3 n4 VDD VSS bertap_ring_inverter
Xstage4 n4 n5 VDD VSS bertap_ring_inverter
Xstage5 n5 n6 VDD VSS bertap_ring_inverter
Xstage6 n6 n7 VDD VSS bertap_ring_inverter
Xstage7 n7 n8 VDD VSS bertap_ring_inverter
Xstage8 n8 n9 VDD VSS bertap_ring_inverter
Xstage9 n9 n10 VDD VSS bertap_ring_inverter
Xstage10 n10 n11 VDD VSS bertap_ring_inverter
Xstage11 n11 n12 VDD VSS bertap_ring_inverter
Xstage12 n12 n13 VDD VSS bertap_ring_inverter
Xstage13 n13 n14 VDD VSS bertap_ring_inverter
Xstage14 n14 OUT VDD VSS bertap_ring_inverter
.ends bertap_ring

* Most of a stage delay is the poly resistor into the MIM capacitor, because that RC moves far
* less over corners than a gate delay and keeps the ring inside 300 to 800 MHz.
.subckt bertap_ring_inverter IN OUT VDD VSS
XMP drive IN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for equal edges
XMN drive IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, so the gate is the smaller share of the stage delay
XR drive OUT VSS sky130_fd_pr__res_high_po w=0.35 l=2.3 $ length trimmed for 511 MHz at typical
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ smallest square, dominates the stage node
Cwire_out OUT VSS 1f
.ends bertap_ring_inverter

* Same drive and same RC load as an inverter stage, so the gating stage is no faster or slower.
.subckt bertap_ring_nand A B OUT VDD VSS
XMPA drive A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one pfet alone pulls up, as in the inverter
XMPB drive B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one pfet alone pulls up, as in the inverter
XMNA drive A mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series match one inverter nfet
XMNB mid B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series match one inverter nfet
XR drive OUT VSS sky130_fd_pr__res_high_po w=0.35 l=2.3 $ as the inverter stage
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as the inverter stage
Cwire_out OUT VSS 1f
.ends bertap_ring_nand
