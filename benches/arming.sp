bertap arming: a wake armed from a held control voltage, judged on the locked line delay
.include ../circuits/bertap.spice

.param enable_on=2n stop=200n vstart=0.9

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

* A held control voltage that sets the line delay at wake, and a clear cold flag, so the lock
* control arms after one REF edge as it does at every wake.
.ic v(xcore.vctrl)={vstart} v(xcore.xlockctl.cold)=0 v(xcore.xlockctl.coldb)={vdd}
.save v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) v(xcore.fb) v(xcore.ref)
.options klu
.tran 2p {stop} 0 20p

.control
set num_threads=1
run
let fb = v(xcore.fb)
let ref = v(xcore.ref)
write arming.raw v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) fb ref
.endc
.end
