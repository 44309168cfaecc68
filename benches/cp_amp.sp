charge pump hold buffer: loop gain and phase margin, broken at the sense input
.include ../circuits/bertap_cp.spice
.include ../circuits/bertap_ctrl.spice

* The sense input takes its DC from HOLD through a large L and its AC through a large C, so the
* loop gain is -v(hold)/v(sense) with the real HOLD load and the 2 pF control node in place.
vsupply vdd 0 {vdd}
vbias bias 0 1.0
rbias bias vctrl 1k
lbreak hold sense 1meg
vinject inject 0 dc 0 ac 1
cinject inject sense 1

* PUMP INPUTS, RUNNING AND IDLE
vup up_source 0 0
vupb upb_source 0 {vdd}
vdn dn_source 0 0
vdnb dnb_source 0 {vdd}
ven en_source 0 {vdd}
vboost boost_source 0 0
vreset reset_source 0 0
rup up_source up 1k
rupb upb_source upb 1k
rdn dn_source dn 1k
rdnb dnb_source dnb 1k
ren en_source en 1k
rboost boost_source boost 1k
rreset reset_source reset 1k

xcp up upb dn dnb en en boost vctrl hold sense vdd 0 bertap_cp
xctrl vctrl reset hold vdd 0 bertap_ctrl
Cwire_hold hold 0 10f

.control
set num_threads=1
save hold sense
ac dec 50 1k 10g
let loop = -v(hold)/v(sense)
let mag = db(loop)
let ph = 180*cph(loop)/pi
meas ac ugf when mag=0 fall=1
meas ac phase_at_ugf find ph at=ugf
meas ac dc_gain_db find mag at=1k
let phase_margin_deg = 180 + phase_at_ugf
let unity_gain_mhz = ugf/1e6
print phase_margin_deg unity_gain_mhz dc_gain_db
.endc
.end
