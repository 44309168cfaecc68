control node reset from 0 V and 5 us hold
.include ../circuits/bertap_cp.spice
.include ../circuits/bertap_ctrl.spice

vsupply vdd 0 {vdd}

* RSTC from a minimum inverter pair, as the lock control drives it
vrst rst_s 0 pulse(0 {vdd} 0 100p 100p 50n 1)
rrst rst_s rst_r 1k
xmd1 rst_b rst_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 rst_b rst_r 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd3 rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4 rst rst_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pump down to about 1.0 V after the reset, then gate the pump; the bench
* stops DN at 1.0 V so every corner holds a lock-like VCTRL
ven en_s 0 pulse(0 {vdd} 60n 100p 100p 30n 1)
bdn dn_s 0 v={vdd}*(time>65n)*(time<88n)*0.5*(1+tanh((v(vctrl)-1.0)/0.01))
bdnb dnb_s 0 v={vdd}-v(dn_s)
vup up_s 0 0
vupb upb_s 0 {vdd}
vbst bst_s 0 0
ren en_s en 1k
rdn dn_s dn 1k
rdnb dnb_s dnb 1k
rup up_s up 1k
rupb upb_s upb 1k
rbst bst_s bst 1k

xcp up upb dn dnb en en bst vctrl hold hold vdd 0 bertap_cp
xctrl vctrl rst hold vdd 0 bertap_ctrl
.ic v(vctrl)=0

.control
set num_threads=1
save vctrl hold vdd
tran 1p 6.1u 0 50p
meas tran vc_reset find v(vctrl) at=50n
meas tran vd find v(vdd) at=50n
let reset_short_mv = abs(vd-vc_reset)*1e3
print reset_short_mv
meas tran vc_gate find v(vctrl) at=90n
meas tran vc_start find v(vctrl) at=1.1u
meas tran vc_end find v(vctrl) at=6.1u
meas tran hold_end find v(hold) at=6.1u
let hold_droop_mv = abs(vc_start-vc_end)*1e3
let gating_step_mv = abs(vc_gate-vc_start)*1e3
let hold_vctrl_v = vc_end
let hold_offset_mv = (hold_end-vc_end)*1e3
print hold_droop_mv gating_step_mv hold_vctrl_v hold_offset_mv
.endc
.end
