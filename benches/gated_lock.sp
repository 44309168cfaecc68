bertap gated current, cold start and locked run of the core with one supply for each block
.include ../circuits/bertap_ring.spice
.include ../circuits/bertap_isobuf.spice
.include ../circuits/bertap_dline.spice
.include ../circuits/bertap_pfd.spice
.include ../circuits/bertap_lockctl.spice
.include ../circuits/bertap_cp.spice
.include ../circuits/bertap_ctrl.spice
.include ../circuits/bertap_sw.spice
.include ../circuits/bertap_gate.spice
.include split_core.inc

* TIMELINE
* As in the loop bench, RST holds the control node at VDD for 52 ns and EN rises 2 ns before RST
* falls. The loop locks within 75 ns of RST at every corner, so EN falls at 150 ns, and the run
* goes on for 20 ns while the ring stops.
venable enable_source 0 pwl(0 0 50n 0 50.1n {vdd} 150n {vdd} 150.1n 0)
vreset reset_source 0 pwl(0 {vdd} 52n {vdd} 52.1n 0)
.ic v(vctrl)=0

.options klu trtol=1
.save v(vctrl)
.tran 2p 170n 0 50p

.control
set num_threads=1
run
meas tran vctrl_gated_v find v(vctrl) at=150n
wrnodev gated_lock.ic
quit
.endc
.end
