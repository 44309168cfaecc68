bertap loop, cold start and locked window
.include ../circuits/bertap.spice
.include loop_core.inc

* TIMELINE
* RST holds the control node at VDD for 52 ns from power-up, and the converter enables the core
* 2 ns before RST falls. Lock must come within 200 ns of RST falling, and the ripple window
* (16 periods, 48 ns at the slowest ring) follows it, so EN falls at 300 ns. The run goes on
* for 20 ns while the ring stops.
venable enable_source 0 pwl(0 0 50n 0 50.1n {vdd} 300n {vdd} 300.1n 0)
vreset reset_source 0 pwl(0 {vdd} 52n {vdd} 52.1n 0)
.ic v(xcore.vctrl)=0

* Edges within 0.4% of a 5 ps step at a third of its cost.
.options klu trtol=1
.save v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) v(xcore.fb) v(xcore.ref) v(xcore.vctrl) v(xcore.hold) v(en) v(rst) v(supply) i(vsupply)
.tran 2p 320n 0 50p

.control
set num_threads=1
run
let supply_power = -v(supply)*i(vsupply)
meas tran power_w avg supply_power from=200n to=300n
let power_mw = 1000*power_w
echo "power_mw = $&power_mw"
let fb = v(xcore.fb)
let ref = v(xcore.ref)
let vctrl = v(xcore.vctrl)
let hold = v(xcore.hold)
write lock.raw v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) fb ref vctrl hold v(en) v(rst)
wrnodev lock.ic
quit
.endc
.end
