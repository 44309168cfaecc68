bertap loop, 5 us gated from the end of the locked run
.include ../circuits/bertap.spice
.include loop_core.inc
.include lock.ic
venable enable_source 0 0
vreset reset_source 0 0

* Nothing switches here, so a 5 ns step serves.
.options klu
.save i(vsupply) v(xcore.vctrl)
.tran 5n 4.98u 0 5n uic

.control
set num_threads=1
run
let supply_current = -i(vsupply)
meas tran gated_idd avg supply_current from=3.98u to=4.98u
let gated_idd_ua = 1e6*gated_idd
echo "gated_idd_ua = $&gated_idd_ua"
let droop = 1000*(v(xcore.vctrl)[0]-v(xcore.vctrl)[length(v(xcore.vctrl))-1])
echo "gated_droop_mv = $&droop"
wrnodev gated.ic
quit
.endc
.end
