bertap gated current, each block's supply current 5 us after the locked core is gated
.include ../circuits/bertap_ring.spice
.include ../circuits/bertap_isobuf.spice
.include ../circuits/bertap_dline.spice
.include ../circuits/bertap_pfd.spice
.include ../circuits/bertap_lockctl.spice
.include ../circuits/bertap_cp.spice
.include ../circuits/bertap_ctrl.spice
.include ../circuits/bertap_sw.spice
.include ../circuits/bertap_gate.spice
.include split_core.inc
.include gated_lock.ic
venable enable_source 0 0
vreset reset_source 0 0

* Nothing switches here, so a 5 ns step serves, and the window is the loop bench's own.
.options klu
.save i(vsupply_ring) i(vsupply_isobuf) i(vmeter_line) i(vsupply_sw) i(vsupply_pfd) i(vsupply_lockctl) i(vsupply_cp) i(vsupply_ctrl)
.tran 5n 4.98u 0 5n uic

.control
set num_threads=1
run
meas tran ring_current avg i(vsupply_ring) from=3.98u to=4.98u
let ring_ua = -1e6*ring_current
echo "ring_ua = $&ring_ua"
meas tran isobuf_current avg i(vsupply_isobuf) from=3.98u to=4.98u
let isobuf_ua = -1e6*isobuf_current
echo "isobuf_ua = $&isobuf_ua"
meas tran line_current avg i(vmeter_line) from=3.98u to=4.98u
let line_ua = 1e6*line_current
echo "line_ua = $&line_ua"
meas tran sw_current avg i(vsupply_sw) from=3.98u to=4.98u
let sw_ua = -1e6*sw_current - line_ua
echo "sw_ua = $&sw_ua"
meas tran pfd_current avg i(vsupply_pfd) from=3.98u to=4.98u
let pfd_ua = -1e6*pfd_current
echo "pfd_ua = $&pfd_ua"
meas tran lockctl_current avg i(vsupply_lockctl) from=3.98u to=4.98u
let lockctl_ua = -1e6*lockctl_current
echo "lockctl_ua = $&lockctl_ua"
meas tran cp_current avg i(vsupply_cp) from=3.98u to=4.98u
let cp_ua = -1e6*cp_current
echo "cp_ua = $&cp_ua"
meas tran ctrl_current avg i(vsupply_ctrl) from=3.98u to=4.98u
let ctrl_ua = -1e6*ctrl_current
echo "ctrl_ua = $&ctrl_ua"
let total_ua = ring_ua + isobuf_ua + line_ua + sw_ua + pfd_ua + lockctl_ua + cp_ua + ctrl_ua
echo "total_ua = $&total_ua"
quit
.endc
.end
