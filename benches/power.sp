bertap power: the core wired as in bertap.spice with one supply for each block, locked at the corner
.include ../circuits/bertap_ring.spice
.include ../circuits/bertap_isobuf.spice
.include ../circuits/bertap_dline.spice
.include ../circuits/bertap_pfd.spice
.include ../circuits/bertap_lockctl.spice
.include ../circuits/bertap_cp.spice
.include ../circuits/bertap_ctrl.spice
.include ../circuits/bertap_sw.spice
.include ../circuits/bertap_gate.spice

.param enable_on=2n reset_off=52n stop=450n

* CONTROLS
venable enable_source 0 pwl(0 0 {enable_on} 0 {enable_on+100p} {vdd})
vreset reset_source 0 pwl(0 {vdd} {reset_off} {vdd} {reset_off+100p} 0)
.include split_core.inc

.ic v(vctrl)=0
.save i(vsupply_ring) i(vsupply_isobuf) i(vmeter_line) i(vsupply_sw) i(vsupply_pfd) i(vsupply_lockctl) i(vsupply_cp) i(vsupply_ctrl)
.options klu
.tran 2p {stop} 0 20p
.meas tran ring_mw avg par('-i(vsupply_ring)*vdd*1000') from={stop-200n} to={stop}
.meas tran isobuf_mw avg par('-i(vsupply_isobuf)*vdd*1000') from={stop-200n} to={stop}
.meas tran line_mw avg par('i(vmeter_line)*vdd*1000') from={stop-200n} to={stop}
.meas tran sw_mw avg par('-(i(vsupply_sw)+i(vmeter_line))*vdd*1000') from={stop-200n} to={stop}
.meas tran pfd_mw avg par('-i(vsupply_pfd)*vdd*1000') from={stop-200n} to={stop}
.meas tran lockctl_mw avg par('-i(vsupply_lockctl)*vdd*1000') from={stop-200n} to={stop}
.meas tran cp_mw avg par('-i(vsupply_cp)*vdd*1000') from={stop-200n} to={stop}
.meas tran ctrl_mw avg par('-i(vsupply_ctrl)*vdd*1000') from={stop-200n} to={stop}
.meas tran total_mw param='ring_mw+isobuf_mw+line_mw+sw_mw+pfd_mw+lockctl_mw+cp_mw+ctrl_mw'
.end
