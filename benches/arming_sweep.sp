bertap arming sweep: a warm wake with the line held at a starting delay, through to lock
.include ../circuits/bertap.spice

* The held control voltage starts the line at start ring periods. Each corner gives it as a
* quadratic in ln(start/1.7) (arm_v0, arm_v1, arm_v2, from make arming-table). The rows
* allow 200 ns from EN to lock, and the run goes on for the eight locked periods that confirm a
* lock at that limit (23 ns at the slowest ring).
.param start=1.7 enable_on=2n stop=230n
.param s={start} v0={arm_v0} v1={arm_v1} v2={arm_v2}
.param vstart={v0 + v1*ln(s/1.7) + v2*ln(s/1.7)*ln(s/1.7)}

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

* The cold flag is clear, as at every wake, so the lock control arms after one REF edge.
.ic v(xcore.vctrl)={vstart} v(xcore.xlockctl.cold)=0 v(xcore.xlockctl.coldb)={vdd}
.save v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) v(xcore.fb) v(xcore.ref) v(en)

* A 20 ps step with the simulator's own truncation tolerance, as in make arming, at half the cost
* of the loop bench's trtol=1. The rows judge the line delay to 2% and each phase to period/32.
.options klu
.tran 2p {stop} 0 20p

.control
set num_threads=1
run
let fb = v(xcore.fb)
let ref = v(xcore.ref)
write arming_sweep.raw v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) fb ref v(en)
quit
.endc
.end
