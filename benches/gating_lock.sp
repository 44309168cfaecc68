bertap gating sweep, cold start left running
.include ../circuits/bertap.spice
.include loop_core.inc

* TIMELINE
* As the loop bench up to EN's fall, which each phase of the sweep then makes from this state.
venable enable_source 0 pwl(0 0 50n 0 50.1n {vdd})
vreset reset_source 0 pwl(0 {vdd} 52n {vdd} 52.1n 0)
.ic v(xcore.vctrl)=0

.options klu trtol=1
.save v(xcore.ref) v(xcore.vctrl) v(en)
.tran 2p 290n 0 50p

.control
set num_threads=1
run
let ref = v(xcore.ref)
let vctrl = v(xcore.vctrl)
write lock.raw ref vctrl v(en)
wrnodev locked.ic
quit
.endc
.end
