bertap line hold: the whole core running with VCTRL held in falling steps, for the arming sweep's table
.include ../circuits/bertap.spice

* VCTRL is held by an ideal source from the start, and falls by vstep at the end of each dwell. A
* dwell holds the longest line of the table (2.4 periods, 6.8 ns at the slowest ring) twice over,
* so each dwell carries whole edges from REF to FB at one control voltage.
.param enable_on=2n dwell=14n vtop=1.05 vstep=0.0125 steps=29
.param stop={enable_on+steps*dwell}

* SUPPLY AND CONTROLS
vsupply supply 0 {vdd}
rsupply supply vdd 1
venable enable_source 0 pwl(0 0 {enable_on} 0 {enable_on+100p} {vdd})
renable enable_source en 1k
vreset rst 0 0

* CORE
xcore en rst clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 vdd 0 bertap

.include tap_loads.inc

* The held control voltage, stronger than the pump
bhold xcore.vctrl 0 v={vtop - vstep*min(floor(max(time - enable_on, 0)/dwell), steps - 1)}

.save v(xcore.fb) v(xcore.ref) v(xcore.vctrl)
.options klu trtol=1
.tran 2p {stop} 0 50p

.control
set num_threads=1
run
let fb = v(xcore.fb)
let ref = v(xcore.ref)
let vctrl = v(xcore.vctrl)
write line_hold.raw fb ref vctrl
quit
.endc
.end
