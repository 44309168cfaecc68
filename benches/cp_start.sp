charge pump bias start-up: the supply ramped from 0 V with the bias enabled by RST
.include ../circuits/bertap_cp.spice
.include ../circuits/bertap_ctrl.spice

* The bias must be at its running values when RST falls, 50 ns after the supply is up.
.param ramp=1n reset=50n

* A long ramp switches nothing, so its steps may grow with it.
.csparam stop={ramp+reset} maxstep={min(max(ramp/1000, 50p), 5n)}

* SUPPLY AND CONTROLS
* Every control follows the supply as a logic level would. BIAS and RSTC are high through the
* reset, as the lock control drives them while RST is high, and CPEN is low.
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1
vhigh high_s 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vlow low_s 0 0
rbias high_s bias 1k
rrstc high_s rstc 1k
rupb high_s upb 1k
rdnb high_s dnb 1k
rcpen low_s cpen 1k
rup low_s up 1k
rdn low_s dn 1k
rboost low_s boost 1k

* PUMP AND CONTROL NODE
xcp up upb dn dnb cpen bias boost vctrl hold hold vdd 0 bertap_cp
xctrl vctrl rstc hold vdd 0 bertap_ctrl

.control
set num_threads=1
save v(xcp.vcn) v(xcp.vcp) v(xcp.nr) v(xcp.pg) vctrl hold

* RUNNING VALUES at full supply, with no initial condition
op
let vcn_dc = v(xcp.vcn)
let vcp_dc = v(xcp.vcp)
let nr_dc = v(xcp.nr)
let pg_dc = v(xcp.pg)
print vcn_dc vcp_dc nr_dc pg_dc
set vcn_running = $&vcn_dc
set vcp_running = $&vcp_dc
set nr_running = $&nr_dc
set pg_running = $&pg_dc

* POWER-UP, from every node at 0 V
tran 10p $&stop 0 $&maxstep
let last = length(time) - 1
let vcn_start_err_pct = 100*abs(v(xcp.vcn)[last] - $vcn_running)/$vcn_running
let vcp_start_err_pct = 100*abs(v(xcp.vcp)[last] - $vcp_running)/$vcp_running
let nr_start_err_pct = 100*abs(v(xcp.nr)[last] - $nr_running)/$nr_running
let pg_start_err_pct = 100*abs(v(xcp.pg)[last] - $pg_running)/$pg_running
let hold_start_mv = 1000*abs(v(hold)[last] - v(vctrl)[last])
print vcn_start_err_pct vcp_start_err_pct nr_start_err_pct pg_start_err_pct hold_start_mv
.endc
.end
