bertap gating sweep, EN falling at one phase against REF
.include ../circuits/bertap.spice
.include loop_core.inc
.include locked.ic

* The bench script sets en_fall so that EN crosses half the supply at the wanted lead on a REF
* edge. The run ends 20 ns after EN falls, as the loop bench's locked run does.
.param en_fall=3n
venable enable_source 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall+100p} 0)
vreset reset_source 0 0

.options klu trtol=1
.save v(xcore.ref) v(xcore.vctrl) v(en)
.tran 2p {en_fall+20n} 0 50p uic

.control
set num_threads=1
run
let ref = v(xcore.ref)
let vctrl = v(xcore.vctrl)
write gate.raw ref vctrl v(en)
wrnodev lock.ic
quit
.endc
.end
