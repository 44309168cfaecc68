* SUPPLIES
vsupply_ring vdd_ring 0 {vdd}
vsupply_isobuf vdd_isobuf 0 {vdd}
vsupply_sw vdd_sw 0 {vdd}
vsupply_pfd vdd_pfd 0 {vdd}
vsupply_lockctl vdd_lockctl 0 {vdd}
vsupply_cp vdd_cp 0 {vdd}
vsupply_ctrl vdd_ctrl 0 {vdd}
* The line's current, from the switch's header into the line
vmeter_line vddl vdd_line 0

* CONTROLS
renable enable_source en 1k
rreset reset_source rst 1k

* CORE, WIRED AS THE TOP
xring enr ring vdd_ring 0 bertap_ring
xisobuf ring line_in vdd_isobuf 0 bertap_isobuf
xline line_in vctrl clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 ref mid fb vdd_line 0 bertap_dline
xsw en vddl gt clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 ref mid fb vdd_sw 0 bertap_sw
xpfd ref fb arm up upb dn dnb vdd_pfd 0 bertap_pfd
xlockctl en rst line_in ref mid up dn arm cpen bias boost rstc rsti recov doneclrb armclrb vdd_lockctl 0 bertap_lockctl
xcp up upb dn dnb cpen bias boost vctrl hold hold vdd_cp 0 bertap_cp
xctrl vctrl rstc hold vdd_ctrl 0 bertap_ctrl
* the gating sequence's block, on the lock control's supply
xgate en gt rsti recov enr doneclrb armclrb vdd_lockctl 0 bertap_gate
Cwire_ring ring 0 2f
Cwire_line_in line_in 0 5f
Cwire_watch line_in 0 3f
Cwire_ref ref 0 5f
Cwire_fb fb 0 5f
Cwire_mid mid 0 5f
Cwire_up up 0 3f
Cwire_upb upb 0 3f
Cwire_dn dn 0 3f
Cwire_dnb dnb 0 3f
Cwire_arm arm 0 3f
Cwire_cpen cpen 0 3f
Cwire_bias bias 0 3f
Cwire_boost boost 0 3f
Cwire_rstc rstc 0 5f
Cwire_vctrl vctrl 0 20f
Cwire_hold hold 0 10f
Cwire_gt gt 0 10f
Cwire_vddl vddl 0 50f

.include tap_loads.inc
