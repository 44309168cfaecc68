bertap power-up: the supply ramped from 0 V, RST held for 50 ns after it, then lock
.include ../circuits/bertap.spice

* The supply rises from 0 V in ramp, with RST high from the start, and EN rises once the supply
* is up. RST falls 50 ns later, the shortest reset that the pins allow. The rows allow 200 ns
* from RST falling to lock, and the run goes on for the eight locked periods that confirm a lock
* at that limit (23 ns at the slowest ring).
.param ramp=1n reset=50n
.param stop={ramp+reset+230n}

* A long ramp switches nothing until EN rises, so its steps may grow up to 1 ns. While the ring
* runs its edges keep every step far shorter than that.
.param maxstep={min(max(ramp/1000, 50p), 1n)}

* SUPPLY AND CONTROLS
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1
venable enable_source 0 pwl(0 0 {ramp} 0 {ramp+100p} {vdd})
renable enable_source en 1k
vreset reset_source 0 pwl(0 0 {ramp} {vdd} {ramp+reset} {vdd} {ramp+reset+100p} 0)
rreset reset_source rst 1k

* CORE
xcore en rst clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 vdd 0 bertap

.include tap_loads.inc

.save v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) v(xcore.fb) v(xcore.ref) v(rst)

* Edges within 0.4% of a 5 ps step at a third of its cost, as in the loop bench. Nothing here
* sets an initial condition: the operating point at 0 V leaves every node at 0 V.
.options klu trtol=1
.tran 2p {stop} 0 {maxstep}

.control
set num_threads=1
run
let fb = v(xcore.fb)
let ref = v(xcore.ref)
write powerup.raw v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) fb ref v(rst)
quit
.endc
.end
