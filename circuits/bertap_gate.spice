* GATING SEQUENCE
* Sets the order in which the loop stops when EN falls. The done flag clears first, 0.31 ns after
* EN at slow_cold. ARM then falls on the next MID edge, half a period clear of any comparison, so
* every comparison ends whole. EN reaches the ring's gating NAND only after done has cleared, so at
* least one MID edge always follows that clear, and the FB edge of the ring's last REF edge meets a
* detector already held in reset. The NAND can only hold back a falling edge of its output, a
* rising REF edge, so gating never makes an early REF edge. Where no MID edge follows EN (the
* ring already stopped, or a lost lock), GT, high once EN has been low for 4.1 to 8.6 ns, clears
* ARM. RST and the lost-lock recovery clear both at once.
* The top cell instances this block after all others.
.subckt bertap_gate EN GT RSTI RECOV ENR DONECLRB ARMCLRB VDD VSS

* EN INTO THE RING
* Longer than the done flag's clear and a flop's setup at every corner, and short enough that the
* ring's last edges leave the line before GT clamps it.
XMd1p enbd EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, slow charge of the next gate sets the delay
XMd1n enbd EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, slow charge of the next gate sets the delay
XMd2p ENR enbd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ large gate loads the first stage, drives the NAND's 8 um of gate
XMd2n ENR enbd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ large gate loads the first stage, drives the NAND's 8 um of gate

* DONE FLAG CLEAR, NOR3 of EN low, RST and the recovery
* One flop's clear alone on this NOR, so done falls a gate sooner than the shared clear.
XMe1p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast path, as the lock control's EN gate
XMe1n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast path, as the lock control's EN gate
XMc1p dm1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack, fast path
XMc2p dm2 RSTI dm1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack, fast path
XMc3p DONECLRB RECOV dm2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack, fast path
XMc1n DONECLRB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device pulls the clear down at EN's fall
XMc2n DONECLRB RSTI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device
XMc3n DONECLRB RECOV VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device

* ARM CLEAR, NOR3 of GT, RST and the recovery
XMa1p am1 GT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack, releases ARM's clear within a few gates of EN rising
XMa2p am2 RSTI am1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack
XMa3p ARMCLRB RECOV am2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack
XMa1n ARMCLRB GT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device
XMa2n ARMCLRB RSTI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device
XMa3n ARMCLRB RECOV VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, takes ARM down at once on a lost lock
.ends bertap_gate
