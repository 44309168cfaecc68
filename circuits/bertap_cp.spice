.subckt bertap_cp UP UPB DN DNB CPEN BIAS BOOST VCTRL HOLD SENSE VDD VSS

* ENABLE SEQUENCE
* CPEN releases the switches and BIAS closes the cuts. BIAS is CPEN or RST, so the bias and
* the hold buffer also run while RST holds the control node at VDD, and after power-up they
* settle during the reset instead of during the first comparisons. When both fall together,
* RUN falls two gates after CPEN and the cuts six gates after BIAS, so every switch is back on
* HOLD before any current stops. At wake the cuts close at once and RUN follows about 12 ns
* later, once the bias and the buffer have settled.
XMC1P C1 CPEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first stage
XMC1N C1 CPEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage
XMC2P C2 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts the release timer
XMC2N C2 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the release timer
XMK1P K1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the cuts behind RUN
XMK1N K1 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the cuts behind RUN
XMK2P K2 K1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the cuts behind RUN
XMK2N K2 K1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the cuts behind RUN
XMC3P C3 K2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the cuts behind RUN
XMC3N C3 K2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the cuts behind RUN
XMC4P C4 C3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the cuts behind RUN
XMC4N C4 C3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the cuts behind RUN
XMEN1 ENB C4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the cut gates
XMEN2 ENB C4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the cut gates
XMEN3 EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the cut gates
XMEN4 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the cut gates

* SWITCH RELEASE
XRDR C2 DLR VSS sky130_fd_pr__res_high_po w=0.35 l=160 $ release delay with XCDR
XCDR DLR VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ release delay with XRDR
XMR1P DRB DLR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow input, small to limit crowbar current
XMR1N DRB DLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow input, small to limit crowbar current
XMR1Q DLR C1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the delay at once when CPEN falls
* Without pulses RUN is set by a second, later timer.
XMRLP DON DRB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ timer done
XMRLN DON DRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ timer done
XRDL DON DLL VSS sky130_fd_pr__res_high_po w=0.35 l=160 $ late delay with XCDL
XCDL DLL VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ late delay with XRDL
XMRLQ DLL C1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the delay at once when CPEN falls
XMRMP DLB DLL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow input, small to limit crowbar current
XMRMN DLB DLL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow input, small to limit crowbar current
XMRNP RSEL DLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ late set
XMRNN RSEL DLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ late set
* RUN is set during a pulse and reaches the drivers through a 0.7 ns delay, so the release
* always lands between two pulses and never cuts one short.
XMR2P RS1 DRB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor stack
XMR3P RSET UPC RS1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor stack
XMR2N RSET DRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor pull-down
XMR3N RSET UPC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor pull-down, small load on UPC
XMR4P UAD UPA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, UPA sees the load of UPC
XMR4N UAD UPA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, UPA sees the load of UPC
XMR12P DAD DNA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, the DN side sees the load of the UP side
XMR12N DAD DNA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, the DN side sees the load of the UP side
XMR13P DCD DNC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, the DN side sees the load of the UP side
XMR13N DCD DNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, the DN side sees the load of the UP side
XMR5P RL1 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch nor, reset by C1
XMR6P RUN0 RUNQ RL1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch nor
XMR5N RUN0 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch nor, reset by C1
XMR6N RUN0 RUNQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch nor
XMR7P RL2 RSET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch nor3, set during a pulse
XMR7Q RL4 RSEL RL2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch nor3, set by the late timer
XMR8P RUNQ RUN0 RL4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch nor3
XMR7N RUNQ RSET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch nor3, set during a pulse
XMR7M RUNQ RSEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch nor3, set by the late timer
XMR8N RUNQ RUN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch nor3
XMRD1P RD1 RUN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release delay
XMRD1N RD1 RUN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release delay
XMRD2P RD2 RD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release delay
XMRD2N RD2 RD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release delay
XMRD3P RD3 RD2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release delay
XMRD3N RD3 RD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release delay
XMRD4P RD4 RD3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release delay
XMRD4N RD4 RD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release delay
XMRD5P RD5 RD4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release delay
XMRD5N RD5 RD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release delay
XMR9P RL3 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nor, RUN still falls at once with CPEN
XMR10P RUN RD5 RL3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nor, drives the nand gates
XMR9N RUN C1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, RUN still falls at once with CPEN
XMR10N RUN RD5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, drives the nand gates
XMR11P RUNB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the nor gates
XMR11N RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the nor gates

* BOOST ENABLE
XMBS1 BSTB BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XMBS2 BSTB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XMBS3 BSTB BOOST BN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand stack
XMBS4 BN EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand stack
XMBS5 BST BSTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the nfet boost switch
XMBS6 BST BSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the nfet boost switch

* SWITCH DRIVERS
* Four identical input inverters, so UP, UPB, DN and DNB see the same load. The nand and nor
* gates behind them hold every switch on HOLD while RUN is low. Both steering instants of a
* side come from edges of one kind (falls on the source side, rises on the sink side), so the
* charge per pulse does not follow the pfet to nfet strength over the corners.
XMUA1 UPA UPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matching area
XMUA2 UPA UPB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matching area
XMUC1 UPC UP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matching area
XMUC2 UPC UP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matching area
XMDA1 DNA DNB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matching area
XMDA2 DNA DNB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matching area
XMDC1 DNC DN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matching area
XMDC2 DNC DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matching area
XMUG1 UPG UPA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow rise, trimmed for zero net charge with the phase detector's own pulses near lock, in a deck of the phase detector and pump at the lock voltage and period that is not kept
XMUG2 UPG RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch on HOLD
XMUG3 UPG UPA UGN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack, fast fall
XMUG4 UGN RUN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack
XMUH1 UHP RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.3 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ stack, slow rise
XMUH2 UPBG UPC UHP VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.3 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ stack
XMUH3 UPBG UPC VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast fall, as fast as the nand stack
XMUH4 UPBG RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the switch on HOLD
XMDG1 DGP RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=7.8 l=0.3 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ stack, fast rise, trimmed with XMUG1 for equal up and down charge
XMDG2 DNG DNC DGP VDD sky130_fd_pr__pfet_01v8 w=7.8 l=0.3 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ stack
XMDG3 DNG DNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow fall
XMDG4 DNG RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the switch on HOLD
XMDH1 DNBG DNA VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast rise, as fast as the nor stack
XMDH2 DNBG RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch on HOLD
XMDH3 DNBG DNA DHN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack, slow fall
XMDH4 DHN RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack

* REFERENCE
* Every branch is cut while gated and no diode can drain its own bus, so the mirror gate
* buses keep their running values and the currents are right again as soon as the cuts close.
XMRS RTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the reference while gated, long for leakage
XRREF RTOP NR VSS sky130_fd_pr__res_high_po w=0.35 l=106 $ sets the reference current
XMNRC NR VCN NRK VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the sink cascode
XMNRK NRK EN NRS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one finger of the sink cut
XMNR NRS NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nfet unit diode
XMNLC1 PG VCN NLK VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the sink cascode
XMNLK1 NLK EN NLS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one finger of the sink cut
XMNLC2 PG VCN NLK VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the sink cascode
XMNLK2 NLK EN NLS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one finger of the sink cut
XMNLC3 PG VCN NLK VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the sink cascode
XMNLK3 NLK EN NLS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one finger of the sink cut
XMNLC4 PG VCN NLK VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the sink cascode
XMNLK4 NLK EN NLS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one finger of the sink cut
XMNL1 NLS NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ units into the pfet diode, several to lower their mismatch
XMNL2 NLS NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ units into the pfet diode, several to lower their mismatch
XMNL3 NLS NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ units into the pfet diode, several to lower their mismatch
XMNL4 NLS NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ units into the pfet diode, several to lower their mismatch
XMPDC1 PG VCP PDK VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the source cascode
XMPDK1 PDK ENB PDS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the source cut
XMPDC2 PG VCP PDK VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the source cascode
XMPDK2 PDK ENB PDS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the source cut
XMPDC3 PG VCP PDK VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the source cascode
XMPDK3 PDK ENB PDS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the source cut
XMPDC4 PG VCP PDK VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the source cascode
XMPDK4 PDK ENB PDS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the source cut
XMPD1 PDS PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pfet diode unit, several to lower their mismatch
XMPD2 PDS PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pfet diode unit, several to lower their mismatch
XMPD3 PDS PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pfet diode unit, several to lower their mismatch
XMPD4 PDS PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pfet diode unit, several to lower their mismatch

* CASCODE BIAS
XMCN1 CNS PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit of current
XMCNK VCN ENB CNS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cut while gated
XMCNL VCN EN CND VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cut while gated, so the diode cannot drain VCN
XMCNQ VCN ENB CND VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cut while gated, passes VCN at the slow corner
XMCN2 CND VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third of the unit W/L, leaves the units 0.3 V
XMCP1 CPS NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one unit of current
XMCPK VCP EN CPS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cut while gated
XMCPL VCP ENB CPD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cut while gated, so the diode cannot drain VCP
XMCPQ VCP EN CPD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cut while gated, passes VCP at the slow corner
XMCP2 CPD VCP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of the unit W/L, leaves the units 0.3 V
* The bus capacitors hold the cascode gates while gated. Each returns to the rail that turns
* its cascodes on, so a fast power-up lifts VCN toward VDD and leaves VCP near VSS, and every
* branch can conduct from the start.
XCVN VCN VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ steadies the cascode bus while the cascode sources float
XCVP VCP VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ steadies the cascode bus while the cascode sources float

* START-UP
* With VCN low no branch conducts, the resistor pulls NR up to RTOP and the bias can rest there
* however slowly the supply rises. XMSN then lifts VCN, since only in that state does NR stand
* above VCN. Running, NR sits 0.14 to 0.24 V below it. After a fast power-up the pfet diode
* carries no current yet and PG sits near VDD, so XMSR charges NR, which the resistor alone
* takes about 25 ns to bring up at slow_cold. Running, PG is at most 0.15 V above NR (fast_hot).
* Both draw from RTOP, which is cut while gated.
XMSN RTOP NR VCN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the escape overshoots little
XMSR RTOP PG NR VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NR up within 10 ns at slow_cold, long for subthreshold current when running

* CHARGE PUMP
* Four units a side, four times the reference: about 27 uA at slow_cold and 49 uA at fast.
* With eight units the loop gain at slow_cold came near 2 per comparison, since the line
* moves about 25 ps per mV there, and the locked line chattered by 7.6 ps against 5 ps.
XMPS1 SPU PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit, 1:1 with the pfet diode units
XMPS2 SPU PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit, 1:1 with the pfet diode units
XMPS3 SPU PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit, 1:1 with the pfet diode units
XMPS4 SPU PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit, 1:1 with the pfet diode units
XMPC1 SPC ENB SPU VDD sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cut while gated, behind the cascode to keep SP small
XMPC2 SPC ENB SPU VDD sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cut while gated, behind the cascode to keep SP small
XMPC3 SPC ENB SPU VDD sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cut while gated, behind the cascode to keep SP small
XMPC4 SPC ENB SPU VDD sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cut while gated, behind the cascode to keep SP small
XMPSC1 SP VCP SPC VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode finger, keeps SP and SN small against the steering
XMPSC2 SP VCP SPC VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode finger, keeps SP and SN small against the steering
XMPSC3 SP VCP SPC VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode finger, keeps SP and SN small against the steering
XMPSC4 SP VCP SPC VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode finger, keeps SP and SN small against the steering
XMNS1 SNU NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit, 1:1 with the nfet diode
XMNS2 SNU NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit, 1:1 with the nfet diode
XMNS3 SNU NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit, 1:1 with the nfet diode
XMNS4 SNU NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit, 1:1 with the nfet diode
XMNC1 SNC EN SNU VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cut while gated, behind the cascode to keep SN small
XMNC2 SNC EN SNU VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cut while gated, behind the cascode to keep SN small
XMNC3 SNC EN SNU VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cut while gated, behind the cascode to keep SN small
XMNC4 SNC EN SNU VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cut while gated, behind the cascode to keep SN small
XMNSC1 SN VCN SNC VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode finger, keeps SP and SN small against the steering
XMNSC2 SN VCN SNC VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode finger, keeps SP and SN small against the steering
XMNSC3 SN VCN SNC VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode finger, keeps SP and SN small against the steering
XMNSC4 SN VCN SNC VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode finger, keeps SP and SN small against the steering

* STEERING
* Transmission gates. The pfet carries the source current and the nfet the sink current; the
* other half of each gate is small, because it only turns on late in a pulse and its extra
* charge showed up as up-down mismatch.
XMSPV SP UPG VCTRL VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ source to VCTRL
XMSPVN SP UPBG VCTRL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source to VCTRL
XMSPH SP UPBG HOLD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ source to HOLD, matched
XMSPHN SP UPG HOLD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source to HOLD, matched
XMSNV SN DNG VCTRL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink from VCTRL
XMSNVP SN DNBG VCTRL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink from VCTRL
XMSNH SN DNBG HOLD VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink from HOLD, matched
XMSNHP SN DNG HOLD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink from HOLD, matched

* BOOST SINK
* The boost only ever pulls VCTRL down, from VDD after a cold start or a recovery. It bypasses
* the cascodes and the steering, so none of its current reaches HOLD. Its limiter follows DN
* through an inverter of its own on DNC, with a twin on UPC, so the steering gates keep their
* trimmed loads. The enable sits on VCTRL, so the pair is a two-high stack of off devices
* while gated.
XMBI1 BKG DNC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ limiter gate, small load on DNC
XMBI2 BKG DNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limiter gate, small load on DNC
XMBI3 UKD UPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy, UPC sees the load of DNC
XMBI4 UKD UPC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, UPC sees the load of DNC
XMBE VCTRL BST BK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost enable, wide so the limiter sets the current, long for leakage
XMBL BK BKG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.36 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limiter, about 125 uA at slow and 400 uA at fast

* HOLD BUFFER
XMT1 TD NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMT2 TD NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail unit
XMTC TD EN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cut while gated, small so EN couples little into TAIL
XMTD TAIL ENB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, cancels the charge of XMTC at each edge
XMI1 XA VCTRL TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, so its channel charge moves VCTRL little at gating
XMI2 XB SENSE TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the VCTRL input
XMLA XAC XA VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ load unit, small for a fast mirror node
XMLB XBC XB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ load unit, small for a fast mirror node
XMOB YBC XB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ turn unit
XMOA1 HAC XA VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ output source unit
XMOA2 HAC XA VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ output source unit
XMOA3 HAC XA VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ output source unit
XMOA4 HAC XA VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ output source unit
XMYN YNC YN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turn diode unit
XMON1 HNC YN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output sink unit
XMON2 HNC YN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output sink unit
XMON3 HNC YN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output sink unit
XMON4 HNC YN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output sink unit
XMLAC XA VCP XAC VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
XMLBC XB VCP XBC VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
XMOBC YN VCP YBC VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
XMOAC HOLD VCP HAC VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode
XMYNC YN VCN YNC VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode
XMONC HOLD VCN HNC VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ dominant pole
XCC VCTRL TD sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ cancels the step of the input's channel charge at gating and wake

* LINE CHARGE
* While the line runs, its starvers spend part of each period in saturation and hold less
* gate charge than when the line stops, so stopping the line pulls VCTRL down by 0.6 mV
* (slow_cold) to 2 mV (fast_hot) and a wake puts it back. This channel vanishes when the
* cuts open and forms again when they close, and tracks the starvers' gate charge over the
* corners, so VCTRL stays flat across gating and wake.
XMLC ENB VCTRL ENB VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.38 ps=4.38 $ sized on the line alone at its lock voltage at the five corners; in the core the steps are then at most 0.41 mV there

* TRICKLE BIAS
XMK1a TKS1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved current limiter, one of a stack
XMK1b TKS2 VSS TKS1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved current limiter, one of a stack
XMK1c TK VSS TKS2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved current limiter, one of a stack
XMK2 TK TK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trickle diode
XMK3 TAIL TK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trickle tail
.ends
