charge pump up-down current mismatch, one mismatch sample
.include ../circuits/bertap_cp.spice
.include ../circuits/bertap_ctrl.spice
.param mc_mm_switch=1

vsupply vdd 0 {vdd}
vctrl vctrl 0 1.0
vup up_s 0 dc {vdd}
vupb upb_s 0 dc 0
vdn dn_s 0 dc 0
vdnb dnb_s 0 dc {vdd}
ven en_s 0 {vdd}
vbst bst_s 0 0
rup up_s up 1k
rupb upb_s upb 1k
rdn dn_s dn 1k
rdnb dnb_s dnb 1k
ren en_s en 1k
rbst bst_s bst 1k
xcp up upb dn dnb en en bst vctrl hold hold vdd 0 bertap_cp
xctrl vctrl 0 hold vdd 0 bertap_ctrl

.control
set num_threads=1
save i(vctrl) vdd
op
let vd = v(vdd)
set vdv = $&vd
let iup = i(vctrl)
set iupv = $&iup
alter vup dc=0
alter vupb dc=$vdv
alter vdn dc=$vdv
alter vdnb dc=0
op
let idn = -i(vctrl)
let iup_minus_idn_pct = ($iupv - idn)/(0.5*($iupv + idn))*100
let iup_ua = $iupv*1e6
print iup_minus_idn_pct iup_ua
.endc
.end
