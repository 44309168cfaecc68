bertap mismatch: one mismatch sample of the whole core, locked from near its typical control voltage
.include ../circuits/bertap.spice

* The kit's mismatch models are loaded for each sample that a row draws.
.param mc_mm_switch=1
.param enable_on=2n reset_off=1n stop=80n vstart=0.88

* SUPPLY AND CONTROLS
vsupply supply 0 {vdd}
rsupply supply vdd 1
venable enable_source 0 pwl(0 0 {enable_on} 0 {enable_on+100p} {vdd})
renable enable_source en 1k
vreset reset_source 0 pwl(0 {vdd} {reset_off} {vdd} {reset_off+100p} 0)
rreset reset_source rst 1k

* CORE
xcore en rst clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 vdd 0 bertap

.include tap_loads.inc

* A short RST sets the cold flag. From above its typical lock value the control node settles
* within about 0.1% of the final line delay by 60 ns at typical, and the measure takes the last
* eight periods before 80 ns. A stop at 100 ns gave every spacing sigma within 0.13% of T/16.
.ic v(xcore.vctrl)={vstart}
* The pump's bias buses and HOLD start at their running values at typical (the node voltages
* that the loop bench's lock run writes at its end), as they stand after the 50 ns power-up
* reset; the short RST here leaves them no time to settle.
.ic v(xcore.hold)={vstart} v(xcore.xcp.nr)=0.717 v(xcore.xcp.pg)=0.694 v(xcore.xcp.vcn)=0.999 v(xcore.xcp.vcp)=0.394
.save v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) v(xcore.fb) v(xcore.ref)
.options klu
.tran 2p {stop} 0 20p

.control
set num_threads=1
run
let fb = v(xcore.fb)
let ref = v(xcore.ref)
write mismatch.raw v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) fb ref
.endc
.end
