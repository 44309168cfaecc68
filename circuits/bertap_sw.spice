* SUPPLY SWITCH
* A pfet header feeds the delay line and its tap drivers from VDDL and cuts them off while EN is
* low, when their minimum-length pfets would otherwise leak about 20 uA at fast_hot. GT is high
* while gated: it holds the header off and clamps every clock, test and loop output low, the
* level at which the line rests. The driver stays on VDD with its pfets at L 0.25, so it leaks
* almost nothing in either state.
.subckt bertap_sw EN VDDL GT CLK0 CLK1 CLK2 CLK3 CLK4 CLK5 CLK6 CLK7 CLK8 CLK9 CLK10 CLK11 CLK12 CLK13 CLK14 CLK15
+ TST0 TST1 TST2 TST3 TST4 TST5 TST6 TST7 TST8 TST9 TST10 TST11 TST12 TST13 TST14 TST15 REF MID FB VDD VSS

* GATE DRIVER
* GT falls within a few gates of EN rising, so the rail is back before the ring's first edge
* reaches the line. It rises only once EN has been low for 4.1 ns (fast_hot) to 8.6 ns
* (slow_cold), after the ring's last edges have left the line, so the line never runs its last
* edges on a falling rail and the clamps never fight a tap driver. EN sees one small gate.
XMi1p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the only load on EN, long for leakage
XMi1n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the only load on EN
XMi2p en2 enb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the NOR and the delay, long for leakage
XMi2n en2 enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the NOR and the delay
XRh en2 rc VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ hold-off delay with XCh, past the ring's last edges after the EN delay into the ring
XCh rc VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ hold-off delay with XRh, about 75 fF
XMi3p rcb rc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ senses the slow RC node, small
XMi3n rcb rc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ senses the slow RC node, small
XMi4p end rcb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the delayed edge, long for leakage
XMi4n end rcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sharpens the delayed edge
* GT = not (EN or EN delayed)
XMg1p gm en2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two-high stack raises the header gate in about 1 ns, no hurry
XMg2p GT end gm VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two-high stack raises the header gate in about 1 ns, no hurry
XMg1n GT en2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ turns the header on within about 0.3 ns of EN, before the first ring edge reaches the line
XMg2n GT end VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ GT is already low whenever this one opens

* HEADER
XMh VDDL GT VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.25 ad=87 as=87 pd=600.58 ps=600.58 $ about 12 ohm, some 15 mV at the line's running current; L 0.25 leaks under 0.2 uA at fast_hot

* RAIL DECOUPLING
XCd VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, holds VDDL through each tap edge's current; MIM, so no leakage

* OUTPUT CLAMPS, each output held low while gated. The header leaves the tap driver
* nothing to fight with, so the smallest nfet serves, and it adds about 0.4 fF to each output.
XMc0 CLK0 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc1 CLK1 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc2 CLK2 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc3 CLK3 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc4 CLK4 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc5 CLK5 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc6 CLK6 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc7 CLK7 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc8 CLK8 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc9 CLK9 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc10 CLK10 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc11 CLK11 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc12 CLK12 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc13 CLK13 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc14 CLK14 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMc15 CLK15 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the clock low
XMt0 TST0 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt1 TST1 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt2 TST2 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt3 TST3 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt4 TST4 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt5 TST5 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt6 TST6 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt7 TST7 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt8 TST8 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt9 TST9 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt10 TST10 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt11 TST11 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt12 TST12 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt13 TST13 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt14 TST14 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMt15 TST15 GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, holds the test output low
XMlref REF GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the clocks, so REF, MID and FB stay matched
XMlmid MID GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the clocks, so REF, MID and FB stay matched
XMlfb FB GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the clocks, so REF, MID and FB stay matched
.ends bertap_sw
