.subckt bertap_isobuf IN OUT VDD VSS
XMP1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, the only load the ring sees
XMN1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, the only load the ring sees
XMP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharp edge into the first line stage
XMN2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ sharp edge into the first line stage
.ends bertap_isobuf
