bertap ring: free-running frequency, with the isolation buffer and the delay line at its shortest as load
.include ../circuits/bertap_ring.spice
.include ../circuits/bertap_isobuf.spice
.include ../circuits/bertap_dline.spice

vsupply vdd 0 {vdd}
venable enable_source 0 pwl(0 0 1n 0 1.1n {vdd})
renable enable_source en 1k
vcontrol control_source 0 {vdd}
rcontrol control_source vctrl 1k

xring en ring vdd 0 bertap_ring
xisobuf ring line_in vdd 0 bertap_isobuf
xline line_in vctrl clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 ref mid fb vdd 0 bertap_dline
Cwire_ring ring 0 2f
Cwire_line_in line_in 0 5f
Cvctrl vctrl 0 2p

* LOOP INPUTS
xref_gate1 ref ref_dummy1 vdd 0 bertap_bench_input
xref_gate2 ref ref_dummy2 vdd 0 bertap_bench_input
xmid_gate1 mid mid_dummy1 vdd 0 bertap_bench_input
xmid_gate2 mid mid_dummy2 vdd 0 bertap_bench_input
xfb_gate1 fb fb_dummy1 vdd 0 bertap_bench_input
xfb_gate2 fb fb_dummy2 vdd 0 bertap_bench_input

.include tap_loads.inc

.subckt bertap_bench_input in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bertap_bench_input

.save v(ring) v(ref) v(fb)
.tran 2p 35n 0 20p
.meas tran five_periods trig v(ring) val={vdd/2} rise=3 targ v(ring) val={vdd/2} rise=8
.meas tran freq_mhz param='5e-6/five_periods'
.meas tran line_min_delay trig v(ref) val={vdd/2} rise=3 targ v(fb) val={vdd/2} rise=3
.meas tran line_min_periods param='5*line_min_delay/five_periods'
.end
