.subckt bertap_lockctl EN RST RING REF MID UP DN ARM CPEN BIAS BOOST RSTC RSTI RECOV DONECLRB ARMCLRB VDD VSS

* The gating sequence's block (bertap_gate) takes RSTI and RECOV and returns the clears of the
* done and ARM flops.

* INPUT GATES
Xinen EN enb VDD VSS bertap_lockctl_fastinv
Xinrst RST rstb VDD VSS bertap_lockctl_inv
Xrsti rstb rsti VDD VSS bertap_lockctl_inv
Xinref REF refb VDD VSS bertap_lockctl_ingate
Xrefi refb refi VDD VSS bertap_lockctl_fastinvbig
Xinmid MID midb VDD VSS bertap_lockctl_ingate
* MID sees a second gate here because FB has its second one in the PFD
Xinmiddummy MID mid_dummy VDD VSS bertap_lockctl_ingate
Xinup UP upb VDD VSS bertap_lockctl_ingate
Xindn DN dnb VDD VSS bertap_lockctl_ingate

* CLEAR
Xclr enb rsti recov clrb VDD VSS bertap_lockctl_fastnor3
Xextclr enb rsti extclrb VDD VSS bertap_lockctl_nor2
Xextclri extclrb extclr VDD VSS bertap_lockctl_inv

* REF COUNT, four after a cold start and one at a wake
* The cold/warm choice is made ahead of the last flop, so done follows the
* REF edge by one clock-to-Q delay and is ready before a close MID edge.
Xcount1 VDD refi clrb s1 s1b VDD VSS bertap_lockctl_dff
Xcount2 s1 refi clrb s2 s2b VDD VSS bertap_lockctl_dff
Xcount3 s2 refi clrb s3 s3b VDD VSS bertap_lockctl_dff
Xdoned s3b cold doned VDD VSS bertap_lockctl_nand2
Xdone doned refi DONECLRB done doneb VDD VSS bertap_lockctl_fastdff

* ARM on the MID edge, rising once done is set and falling once done has cleared, so it never
* cuts a comparison short; GT, RST or a recovery clear it at once
Xarm done midb ARMCLRB ARM armb VDD VSS bertap_lockctl_armff

* CHARGE PUMP ENABLE
* CPEN rises with the clear's release, but at a clear it falls only after ARM has held the phase
* detector in reset for two long-channel gate delays, so the last comparison ends on a running
* pump, whatever the phase of EN against REF.
XMad1p armd1 ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, longer than the phase detector's reset path
XMad1n armd1 ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, longer than the phase detector's reset path
XMad2p armd armd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, longer than the phase detector's reset path
XMad2n armd armd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, longer than the phase detector's reset path
Xcpen1 clrb armd cpenb VDD VSS bertap_lockctl_fastnor2
Xcpen2 cpenb CPEN VDD VSS bertap_lockctl_fastinvbig
* The pump's bias runs while CPEN or RST is high, so it settles during the power-up reset.
* It falls with CPEN, one gate after cpenb.
Xbias cpenb rstb BIAS VDD VSS bertap_lockctl_fastnand2

* LOST-LOCK RECOVERY
* A second REF edge after the count trips the recovery latch if it comes before
* ARM has held for the trip delay: the line is then longer than two periods, or
* MID came so soon before that REF edge that the phase detector, still in
* reset, would lose it and pair the next REF edge with an early FB. The trip
* delay, armd and two more inverters, outlasts the detector's release (0.61 ns
* after ARM against 0.24 ns at typical). The latch holds RSTC while a ripple
* counter takes 32 REF edges.
* The ripple can take a whole period to settle, so its end is resampled on REF
* and RSTC always falls just after a REF edge, well clear of the next count.
* The resample adds one or two edges, 33 or 34 in all.
XMtd1p armt1 armd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, the trip's margin past the detector's release
XMtd1n armt1 armd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, the trip's margin past the detector's release
XMtd2p armt armt1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, the trip's margin past the detector's release
XMtd2n armt armt1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, the trip's margin past the detector's release
Xtripd doneb armt tripd VDD VSS bertap_lockctl_nor2
Xtrip tripd refi extclrb trip tripb VDD VSS bertap_lockctl_dff
Xrecov recovb recsync extclr recov VDD VSS bertap_lockctl_nor3
Xrecovb trip watchtrip recov recovb VDD VSS bertap_lockctl_nor3

* RING WATCHDOG
* A control node drooped below threshold starves the first stage too, so REF
* never comes and cannot trip the latch. Eight falling ring edges after the
* clear without ARM trip it instead. The cold start arms within five periods.
* The counter is held clear while ARM is high, so it is idle once locked.
Xwatchn clrb armb watchn VDD VSS bertap_lockctl_smallnand2
Xwatchrb watchn watchrb VDD VSS bertap_lockctl_smallinv
Xwatchck RING watchrb watchck VDD VSS bertap_lockctl_smallnand2
Xwatch0 watch0b watchck watchrb watch0 watch0b VDD VSS bertap_lockctl_smalldff
Xwatch1 watch1b watch0b watchrb watch1 watch1b VDD VSS bertap_lockctl_smalldff
Xwatch2 watch2b watch1b watchrb watch2 watch2b VDD VSS bertap_lockctl_smalldff
Xwatch3 watch3b watch2b watchrb watchtrip watch3b VDD VSS bertap_lockctl_smalldff
Xripple0 rip0b refi recov rip0 rip0b VDD VSS bertap_lockctl_dff
Xripple1 rip1b rip0b recov rip1 rip1b VDD VSS bertap_lockctl_dff
Xripple2 rip2b rip1b recov rip2 rip2b VDD VSS bertap_lockctl_dff
Xripple3 rip3b rip2b recov rip3 rip3b VDD VSS bertap_lockctl_dff
Xripple4 rip4b rip3b recov rip4 rip4b VDD VSS bertap_lockctl_dff
Xripple5 rip5b rip4b recov recend rip5b VDD VSS bertap_lockctl_dff
Xrecsync recend refi recov recsync recsyncb VDD VSS bertap_lockctl_dff

* RESET SWITCH DRIVE
Xrstc rsti recov rstcb VDD VSS bertap_lockctl_nor2
Xrstco rstcb RSTC VDD VSS bertap_lockctl_invbig

* COLD FLAG, set by RST or a recovery, cleared when the boost ends
Xcoldb rsti recov cold coldb VDD VSS bertap_lockctl_nor3
Xcold ARM keepb coldb cold VDD VSS bertap_lockctl_aoi21

* BOOST
* DN is delayed by two long-channel inverters and sampled on the UP edge. The
* boost ends at the first comparison where DN leads UP by less than the delay.
* UP can be a 100 ps pulse, too short to clock a flop, so its clock is UP or'ed
* with a copy delayed by four inverters, which keeps the rising edge.
XMdl1p dnd dnb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the boost threshold delay
XMdl1n dnd dnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the boost threshold delay
XMdl2p dnbd dnd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the boost threshold delay
XMdl2n dnbd dnd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the boost threshold delay
Xupd1 upb upd1 VDD VSS bertap_lockctl_inv
Xupd2 upd1 upd2 VDD VSS bertap_lockctl_inv
Xupd3 upd2 upd3 VDD VSS bertap_lockctl_inv
Xupd4 upd3 upd4 VDD VSS bertap_lockctl_inv
Xupck upb upd4 upck VDD VSS bertap_lockctl_nand2
Xkeep dnbd upck ARM keepb keepbb VDD VSS bertap_lockctl_dff
Xboost ARM cold keepbb boostn VDD VSS bertap_lockctl_nand3
Xboosto boostn BOOST VDD VSS bertap_lockctl_invbig
.ends


* LOGIC CELLS
* Away from the fast path below, the lock control has a whole REF period or more for each step,
* so its logic cells take 0.2 um pfets: with 0.15 um pfets the gated lock control drew 9.9 uA at
* fast_hot, with these and the fast path below about 1.4 uA (`make gated-current`). The input gates keep
* 0.15 um, as the phase detector's, so REF, MID and FB see the same loads.
.subckt bertap_lockctl_ingate A Y VDD VSS
XMp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard input gate
XMn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ standard input gate
.ends


.subckt bertap_lockctl_inv A Y VDD VSS
XMp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, fan-out of a few gates
XMn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, fan-out of a few gates
.ends


.subckt bertap_lockctl_invbig A Y VDD VSS
XMp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output or clock tree, about 10 fF
XMn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output or clock tree, about 10 fF
.ends


.subckt bertap_lockctl_nor2 A B Y VDD VSS
XMp1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack, matches the inverter
XMp2 Y B m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack, matches the inverter
XMn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, matches the inverter
XMn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, matches the inverter
.ends


.subckt bertap_lockctl_nor3 A B C Y VDD VSS
XMp1 m1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack, control timing only
XMp2 m2 B m1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack, control timing only
XMp3 Y C m2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack, control timing only
XMn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, matches the inverter
XMn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, matches the inverter
XMn3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, matches the inverter
.ends


.subckt bertap_lockctl_nand2 A B Y VDD VSS
XMp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device, matches the inverter
XMp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device, matches the inverter
XMn1 Y A m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack, matches the inverter
XMn2 m B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack, matches the inverter
.ends


.subckt bertap_lockctl_nand3 A B C Y VDD VSS
XMp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device, matches the inverter
XMp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device, matches the inverter
XMp3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device, matches the inverter
XMn1 Y A m1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack, control timing only
XMn2 m1 B m2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack, control timing only
XMn3 m2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack, control timing only
.ends


* MINIMUM CELLS
* The watchdog runs only until ARM and sits off, with the full supply across
* most pfets, whenever the core is gated. Its pfets are 0.2 um long to cut
* that leakage.
.subckt bertap_lockctl_smallinv A Y VDD VSS
XMp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
XMn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends


.subckt bertap_lockctl_smallnand2 A B Y VDD VSS
XMp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
XMp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
XMn1 Y A m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMn2 m B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends


.subckt bertap_lockctl_smallnor2 A B Y VDD VSS
XMp1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
XMp2 Y B m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
XMn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends


* Counter flop, as bertap_lockctl_dff in minimum cells. QB is the slave's
* feedback inverter, which saves an output stage.
.subckt bertap_lockctl_smalldff D CK RB Q QB VDD VSS

* CLOCK AND RESET
Xckn CK ckn VDD VSS bertap_lockctl_smallinv
Xckp ckn ckp VDD VSS bertap_lockctl_smallinv
Xr RB r VDD VSS bertap_lockctl_smallinv

* MASTER, open while CK is low
XMt1n D ckn m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMt1p D ckp m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate, low leakage
Xm2 m1 RB m2 VDD VSS bertap_lockctl_smallnand2
Xmf m2 mf VDD VSS bertap_lockctl_smallinv
XMt2n mf ckp m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback pass gate, no contention
XMt2p mf ckn m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback pass gate, low leakage

* SLAVE, open while CK is high
XMt3n m2 ckp s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMt3p m2 ckn s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate, low leakage
Xq s1 r Q VDD VSS bertap_lockctl_smallnor2
Xsf Q QB VDD VSS bertap_lockctl_smallinv
XMt4n QB ckn s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback pass gate, no contention
XMt4p QB ckp s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback pass gate, low leakage
.ends


* Y = not((A and B) or C)
.subckt bertap_lockctl_aoi21 A B C Y VDD VSS
XMp1 m C VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack, matches the inverter
XMp2 Y A m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack, matches the inverter
XMp3 Y B m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack, matches the inverter
XMn1 Y A n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack, matches the inverter
XMn2 n B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack, matches the inverter
XMn3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, matches the inverter
.ends


* Rising-edge master-slave flop with an active-low asynchronous reset that
* clears both latches, so a release with CK high still waits for a full edge.
.subckt bertap_lockctl_dff D CK RB Q QB VDD VSS

* CLOCK AND RESET
Xckn CK ckn VDD VSS bertap_lockctl_inv
Xckp ckn ckp VDD VSS bertap_lockctl_inv
Xr RB r VDD VSS bertap_lockctl_inv

* MASTER, open while CK is low
XMt1n D ckn m1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate into one NAND input
XMt1p D ckp m1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate into one NAND input
Xm2 m1 RB m2 VDD VSS bertap_lockctl_nand2
Xmf m2 mf VDD VSS bertap_lockctl_inv
XMt2n mf ckp m1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback pass gate, no contention
XMt2p mf ckn m1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback pass gate, no contention

* SLAVE, open while CK is high
XMt3n m2 ckp s1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate into one NOR input
XMt3p m2 ckn s1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate into one NOR input
Xq s1 r Q VDD VSS bertap_lockctl_nor2
Xsf Q sf VDD VSS bertap_lockctl_inv
XMt4n sf ckn s1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback pass gate, no contention
XMt4p sf ckp s1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback pass gate, no contention
Xqb Q QB VDD VSS bertap_lockctl_inv
.ends


* Flop for ARM, clocked by the inverted MID straight from its input gate to
* save two stages, with a strong output NOR that drives ARM itself.
.subckt bertap_lockctl_armff D CKN RB Q QB VDD VSS

* CLOCK AND RESET
Xckp CKN ckp VDD VSS bertap_lockctl_fastinv
Xr RB r VDD VSS bertap_lockctl_fastinv

* MASTER, open while CKN is high
XMt1n D CKN m1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate into one NAND input
XMt1p D ckp m1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate into one NAND input
Xm2 m1 RB m2 VDD VSS bertap_lockctl_fastnand2
Xmf m2 mf VDD VSS bertap_lockctl_fastinv
XMt2n mf ckp m1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback pass gate, no contention
XMt2p mf CKN m1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback pass gate, no contention

* SLAVE, open while CKN is low
XMt3n m2 ckp s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the strong NOR
XMt3p m2 CKN s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the strong NOR
XMqp1 qm r VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two-high stack drives ARM and six gates
XMqp2 Q s1 qm VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two-high stack drives ARM and six gates
XMqn1 Q s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ARM falls at once on a clear
XMqn2 Q r VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ARM falls at once on a clear
Xsf Q sf VDD VSS bertap_lockctl_fastinv
XMt4n sf CKN s1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback pass gate, no contention
XMt4p sf ckp s1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback pass gate, no contention
Xqb Q QB VDD VSS bertap_lockctl_fastinv
.ends


* FAST CELLS
* REF to done to ARM must settle within half the shortest line, 0.8 ns at slow_cold, so the
* done and ARM flops and REF's clock buffer keep 0.15 um pfets; with the 0.2 um cells done
* came 0.69 ns after REF there and missed MID. The gating path (EN's input gate, the clear,
* CPEN and BIAS) keeps them too: with 0.2 um cells there the gating step at slow_cold rose from
* 0.32 to 0.56 mV. Both are cleared while gated.

.subckt bertap_lockctl_fastinv A Y VDD VSS
XMp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, fan-out of a few gates, fast path
XMn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, fan-out of a few gates, fast path
.ends

.subckt bertap_lockctl_fastinvbig A Y VDD VSS
XMp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output or clock tree, about 10 fF, fast path
XMn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output or clock tree, about 10 fF, fast path
.ends

.subckt bertap_lockctl_fastnand2 A B Y VDD VSS
XMp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device, matches the inverter, fast path
XMp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device, matches the inverter, fast path
XMn1 Y A m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack, matches the inverter, fast path
XMn2 m B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack, matches the inverter, fast path
.ends

.subckt bertap_lockctl_fastnor2 A B Y VDD VSS
XMp1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack, matches the inverter, fast path
XMp2 Y B m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack, matches the inverter, fast path
XMn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, matches the inverter, fast path
XMn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, matches the inverter, fast path
.ends

.subckt bertap_lockctl_fastnor3 A B C Y VDD VSS
XMp1 m1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack, control timing only, fast path
XMp2 m2 B m1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack, control timing only, fast path
XMp3 Y C m2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack, control timing only, fast path
XMn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, matches the inverter, fast path
XMn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, matches the inverter, fast path
XMn3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, matches the inverter, fast path
.ends

.subckt bertap_lockctl_fastdff D CK RB Q QB VDD VSS

* CLOCK AND RESET
Xckn CK ckn VDD VSS bertap_lockctl_fastinv
Xckp ckn ckp VDD VSS bertap_lockctl_fastinv
Xr RB r VDD VSS bertap_lockctl_fastinv

* MASTER, open while CK is low
XMt1n D ckn m1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate into one NAND input
XMt1p D ckp m1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate into one NAND input
Xm2 m1 RB m2 VDD VSS bertap_lockctl_fastnand2
Xmf m2 mf VDD VSS bertap_lockctl_fastinv
XMt2n mf ckp m1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback pass gate, no contention
XMt2p mf ckn m1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback pass gate, no contention

* SLAVE, open while CK is high
XMt3n m2 ckp s1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate into one NOR input
XMt3p m2 ckn s1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate into one NOR input
Xq s1 r Q VDD VSS bertap_lockctl_fastnor2
Xsf Q sf VDD VSS bertap_lockctl_fastinv
XMt4n sf ckn s1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback pass gate, no contention
XMt4p sf ckp s1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback pass gate, no contention
Xqb Q QB VDD VSS bertap_lockctl_fastinv
.ends

