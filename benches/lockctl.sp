bertap_lockctl count, arm, boost, gating and lost-lock recovery
.include ../circuits/bertap_lockctl.spice
.include ../circuits/bertap_gate.spice

* BENCH DRIVER, two inverters
.subckt lockctl_bench_drv IN OUT VDD VSS
XM1p mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1n mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2p OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2n OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* GATED BENCH DRIVER, NAND then inverter
.subckt lockctl_bench_gdrv IN GATE OUT VDD VSS
XM1p mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2p mid GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1n mid IN stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2n stack GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3p OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3n OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* PFD ARM INPUT, the load on ARM
.subckt lockctl_bench_armload A VDD VSS
XMp y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

Vdd vdd 0 {vdd}

* CONTROL INPUTS through 1 kOhm
* RST until 5 ns, cold start at 8.5 ns, wake at 52.5 ns, wake without MID at 62.5 ns, wake
* without REF at 148.5 ns
Vrst rstsrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Ven ensrc 0 pwl(0 0 8.4n 0 8.5n {vdd} 48.3n {vdd} 48.4n 0 52.4n 0 52.5n {vdd} 58.3n {vdd} 58.4n 0
+ 62.4n 0 62.5n {vdd} 144.3n {vdd} 144.4n 0 148.4n 0 148.5n {vdd})
Rrst rstsrc rst 1k
Ren ensrc en 1k
* GT, as the supply switch drives it: high once EN has been low for 3.5 ns, low at EN's rise
Vgt gtsrc 0 pwl(0 {vdd} 8.4n {vdd} 8.5n 0 51.9n 0 52n {vdd} 52.4n {vdd} 52.5n 0 61.9n 0 62n {vdd}
+ 62.4n {vdd} 62.5n 0 147.9n 0 148n {vdd} 148.4n {vdd} 148.5n 0)
Rgt gtsrc gt 1k

* CLOCKS, the ring leads REF by a stage, MID lags REF by D/2 = 0.9 ns and is held low from 58 ns
* to 100 ns, and REF stops at 144 ns
Vring ringsrc 0 pulse(0 {vdd} 0.9n 100p 100p 0.9n 2n)
Vref refsrc 0 pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
Vmid midsrc 0 pulse(0 {vdd} 1.9n 100p 100p 0.9n 2n)
Vrefgate refgate 0 pwl(0 {vdd} 144n {vdd} 144.1n 0)
Vmidgate midgate 0 pwl(0 {vdd} 58n {vdd} 58.1n 0 100n 0 100.1n {vdd})
Xdring ringsrc ring vdd 0 lockctl_bench_drv
Xdref refsrc refgate ref vdd 0 lockctl_bench_gdrv
Xdmid midsrc midgate mid vdd 0 lockctl_bench_gdrv

* PFD PULSES
* After the REF edge at 17 + 2k ns DN leads UP by 600, 550, 500, 450, 400,
* 360, 330, 300, 270, 240, 210, 180 and 150 ps, then UP leads by 100 and
* 200 ps. Both fall together 100 ps after the later one rises. Long DN leads
* follow at 55, 57, 139 and 141 ns.
Vup upsrc 0 pwl(
+ 0n 0 17.65n 0 17.7n {vdd} 17.75n {vdd} 17.8n 0 19.65n 0 19.7n {vdd} 19.75n {vdd}
+ 19.8n 0 21.65n 0 21.7n {vdd} 21.75n {vdd} 21.8n 0 23.65n 0 23.7n {vdd} 23.75n {vdd}
+ 23.8n 0 25.65n 0 25.7n {vdd} 25.75n {vdd} 25.8n 0 27.65n 0 27.7n {vdd} 27.75n {vdd}
+ 27.8n 0 29.65n 0 29.7n {vdd} 29.75n {vdd} 29.8n 0 31.65n 0 31.7n {vdd} 31.75n {vdd}
+ 31.8n 0 33.65n 0 33.7n {vdd} 33.75n {vdd} 33.8n 0 35.65n 0 35.7n {vdd} 35.75n {vdd}
+ 35.8n 0 37.65n 0 37.7n {vdd} 37.75n {vdd} 37.8n 0 39.65n 0 39.7n {vdd} 39.75n {vdd}
+ 39.8n 0 41.65n 0 41.7n {vdd} 41.75n {vdd} 41.8n 0 43.55n 0 43.6n {vdd} 43.75n {vdd}
+ 43.8n 0 45.45n 0 45.5n {vdd} 45.75n {vdd} 45.8n 0 55.65n 0 55.7n {vdd} 55.75n {vdd}
+ 55.8n 0 57.65n 0 57.7n {vdd} 57.75n {vdd} 57.8n 0 139.65n 0 139.7n {vdd} 139.75n {vdd}
+ 139.8n 0 141.65n 0 141.7n {vdd} 141.75n {vdd} 141.8n 0)
Vdn dnsrc 0 pwl(
+ 0n 0 17.05n 0 17.1n {vdd} 17.75n {vdd} 17.8n 0 19.1n 0 19.15n {vdd} 19.75n {vdd}
+ 19.8n 0 21.15n 0 21.2n {vdd} 21.75n {vdd} 21.8n 0 23.2n 0 23.25n {vdd} 23.75n {vdd}
+ 23.8n 0 25.25n 0 25.3n {vdd} 25.75n {vdd} 25.8n 0 27.29n 0 27.34n {vdd} 27.75n {vdd}
+ 27.8n 0 29.32n 0 29.37n {vdd} 29.75n {vdd} 29.8n 0 31.35n 0 31.4n {vdd} 31.75n {vdd}
+ 31.8n 0 33.38n 0 33.43n {vdd} 33.75n {vdd} 33.8n 0 35.41n 0 35.46n {vdd} 35.75n {vdd}
+ 35.8n 0 37.44n 0 37.49n {vdd} 37.75n {vdd} 37.8n 0 39.47n 0 39.52n {vdd} 39.75n {vdd}
+ 39.8n 0 41.5n 0 41.55n {vdd} 41.75n {vdd} 41.8n 0 43.65n 0 43.7n {vdd} 43.75n {vdd}
+ 43.8n 0 45.65n 0 45.7n {vdd} 45.75n {vdd} 45.8n 0 55.05n 0 55.1n {vdd} 55.75n {vdd}
+ 55.8n 0 57.05n 0 57.1n {vdd} 57.75n {vdd} 57.8n 0 139.05n 0 139.1n {vdd} 139.75n {vdd}
+ 139.8n 0 141.05n 0 141.1n {vdd} 141.75n {vdd} 141.8n 0)
Xdup upsrc up vdd 0 lockctl_bench_drv
Xddn dnsrc dn vdd 0 lockctl_bench_drv

* DUT AND LOADS
Xdut en rst ring ref mid up dn arm cpen bias boost rstc rsti recov doneclrb armclrb vdd 0 bertap_lockctl
Xgate en gt rsti recov enr doneclrb armclrb vdd 0 bertap_gate
Cenr enr 0 15f $ the ring's gating NAND
Xarmload arm vdd 0 lockctl_bench_armload
Ccpen cpen 0 10f
Cbias bias 0 10f
Cboost boost 0 10f
Crstc rstc 0 10f

.tran 1p 170n 0 20p

.control
set num_threads=1
save vdd en enr ref mid arm cpen boost rstc xdut.done
run

meas tran vsup avg v(vdd) from=1n to=140n
let vh = vsup/2

* REF EDGES
let nref = 71
let refedge = vector(nref)
let i = 0
while i < nref
  let k = i + 1
  meas tran tx when v(ref)=$&vh rise=$&k
  let refedge[i] = tx
  let i = i + 1
end

* COLD START
meas tran ten1 when v(en)=$&vh rise=1
meas tran tarm1 when v(arm)=$&vh rise=1
let tlook = tarm1 - 0.8e-9
meas tran tmid1 when v(mid)=$&vh rise=1 td=$&tlook
let c = (refedge gt ten1) and (refedge lt tarm1)
let cold_refs = mean(c)*length(c)
let cold_arm_ns = tarm1*1e9
let cold_arm_after_mid_ns = (tarm1 - tmid1)*1e9
echo "cold_refs = $&cold_refs"
echo "cold_arm_ns = $&cold_arm_ns"
echo "cold_arm_after_mid_ns = $&cold_arm_after_mid_ns"
meas tran tcpen1 when v(cpen)=$&vh rise=1
let cpen_after_en_ns = (tcpen1 - ten1)*1e9
echo "cpen_after_en_ns = $&cpen_after_en_ns"

* BOOST
meas tran tboost1 when v(boost)=$&vh rise=1
meas tran tboostf when v(boost)=$&vh fall=1
let boost_after_arm_ns = (tboost1 - tarm1)*1e9
let boost_end_ns = tboostf*1e9
compose lead values 600 550 500 450 400 360 330 300 270 240 210 180 150 (-100) (-200)
let cmp = floor((tboostf - 17e-9)/2e-9)
let boost_end_lead_ps = lead[cmp]
let boost_last_kept_lead_ps = lead[cmp - 1]
echo "boost_after_arm_ns = $&boost_after_arm_ns"
echo "boost_end_ns = $&boost_end_ns"
echo "boost_end_cmp = $&cmp"
echo "boost_end_lead_ps = $&boost_end_lead_ps"
echo "boost_last_kept_lead_ps = $&boost_last_kept_lead_ps"

* GATING
meas tran tenf1 when v(en)=$&vh fall=1
meas tran tarmf1 when v(arm)=$&vh fall=1
meas tran tcpenf1 when v(cpen)=$&vh fall=1
let arm_fall_ns = (tarmf1 - tenf1)*1e9
let cpen_fall_ns = (tcpenf1 - tenf1)*1e9
meas tran tmidf1 when v(mid)=$&vh rise=1 td=$&tenf1
let arm_fall_after_mid_ns = (tarmf1 - tmidf1)*1e9
echo "arm_fall_ns = $&arm_fall_ns"
echo "arm_fall_after_mid_ns = $&arm_fall_after_mid_ns"
meas tran tdonef1 when v(xdut.done)=$&vh fall=1 td=$&tenf1
meas tran tenrf1 when v(enr)=$&vh fall=1
let done_fall_ns = (tdonef1 - tenf1)*1e9
let enr_fall_ns = (tenrf1 - tenf1)*1e9
echo "done_fall_ns = $&done_fall_ns"
echo "enr_fall_ns = $&enr_fall_ns"
echo "cpen_fall_ns = $&cpen_fall_ns"

* WAKE
meas tran ten2 when v(en)=$&vh rise=2
meas tran tarm2 when v(arm)=$&vh rise=2
let tlook = tarm2 - 0.8e-9
meas tran tmid2 when v(mid)=$&vh rise=1 td=$&tlook
let c = (refedge gt ten2) and (refedge lt tarm2)
let wake_refs = mean(c)*length(c)
let wake_arm_after_mid_ns = (tarm2 - tmid2)*1e9
echo "wake_refs = $&wake_refs"
echo "wake_arm_after_mid_ns = $&wake_arm_after_mid_ns"
meas tran wake_boost_max max v(boost) from=50n to=60n

* RECOVERY
meas tran ten3 when v(en)=$&vh rise=3
meas tran trstcr when v(rstc)=$&vh rise=1 td=10n
meas tran trstcf when v(rstc)=$&vh fall=1 td=$&trstcr
let c = (refedge gt ten3) and (refedge lt trstcr)
let recov_trip_refs = mean(c)*length(c)
let c = (refedge gt trstcr) and (refedge lt trstcf)
let recov_refs = mean(c)*length(c)
let recov_start_ns = trstcr*1e9
let recov_ns = (trstcf - trstcr)*1e9
echo "recov_trip_refs = $&recov_trip_refs"
echo "recov_start_ns = $&recov_start_ns"
echo "recov_ns = $&recov_ns"
echo "recov_refs = $&recov_refs"
meas tran recov_arm_max max v(arm) from=$&trstcr to=$&trstcf
meas tran recov_cpen_max max v(cpen) from=$&trstcr to=$&trstcf
meas tran tarm3 when v(arm)=$&vh rise=3
let c = (refedge gt trstcf) and (refedge lt tarm3)
let recov_cold_refs = mean(c)*length(c)
let recov_arm_ns = tarm3*1e9
echo "recov_cold_refs = $&recov_cold_refs"
echo "recov_arm_ns = $&recov_arm_ns"
meas tran tboost2 when v(boost)=$&vh rise=2
let recov_boost_after_arm_ns = (tboost2 - tarm3)*1e9
echo "recov_boost_after_arm_ns = $&recov_boost_after_arm_ns"

* RING WATCHDOG
* Eight ring periods and the ripple's settling, with no REF edge
meas tran ten4 when v(en)=$&vh rise=4
meas tran trstcr2 when v(rstc)=$&vh rise=2
let c = (refedge gt ten4) and (refedge lt trstcr2)
let watch_refs = mean(c)*length(c)
let watch_start_ns = (trstcr2 - ten4)*1e9
echo "watch_refs = $&watch_refs"
echo "watch_start_ns = $&watch_start_ns"
.endc

.end
