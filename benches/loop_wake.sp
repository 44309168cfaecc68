bertap loop, wake from the end of the gated run
.include ../circuits/bertap.spice
.include loop_core.inc
.include gated.ic

* The wake window takes the periods that start 20 to 60 ns after EN rises, and the last of them
* ends within a slow period after that.
venable enable_source 0 pwl(0 0 1n 0 1.1n {vdd})
vreset reset_source 0 0

.options klu trtol=1
.save v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) v(xcore.fb) v(xcore.ref) v(xcore.vctrl) v(en)
.tran 2p 66n 0 50p uic

.control
set num_threads=1
run
let fb = v(xcore.fb)
let ref = v(xcore.ref)
let vctrl = v(xcore.vctrl)
write wake.raw v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) fb ref vctrl v(en)
quit
.endc
.end
