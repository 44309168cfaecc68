.include bertap_ring.spice
.include bertap_isobuf.spice
.include bertap_dline.spice
.include bertap_pfd.spice
.include bertap_lockctl.spice
.include bertap_cp.spice
.include bertap_ctrl.spice
.include bertap_sw.spice
.include bertap_gate.spice

.subckt bertap EN RST CLK0 CLK1 CLK2 CLK3 CLK4 CLK5 CLK6 CLK7 CLK8 CLK9 CLK10 CLK11 CLK12 CLK13 CLK14 CLK15
+ TST0 TST1 TST2 TST3 TST4 TST5 TST6 TST7 TST8 TST9 TST10 TST11 TST12 TST13 TST14 TST15 VDD VSS

* CLOCK PATH
Xring enr ring VDD VSS bertap_ring
Xisobuf ring line_in VDD VSS bertap_isobuf
Xline line_in vctrl CLK0 CLK1 CLK2 CLK3 CLK4 CLK5 CLK6 CLK7 CLK8 CLK9 CLK10 CLK11 CLK12 CLK13 CLK14 CLK15
+ TST0 TST1 TST2 TST3 TST4 TST5 TST6 TST7 TST8 TST9 TST10 TST11 TST12 TST13 TST14 TST15 ref mid fb vddl VSS bertap_dline

* SUPPLY SWITCH, the line on VDDL while EN is high, every output clamped low while it is low
Xsw EN vddl gt CLK0 CLK1 CLK2 CLK3 CLK4 CLK5 CLK6 CLK7 CLK8 CLK9 CLK10 CLK11 CLK12 CLK13 CLK14 CLK15
+ TST0 TST1 TST2 TST3 TST4 TST5 TST6 TST7 TST8 TST9 TST10 TST11 TST12 TST13 TST14 TST15 ref mid fb VDD VSS bertap_sw

* LOOP
Xpfd ref fb arm up upb dn dnb VDD VSS bertap_pfd
Xlockctl EN RST line_in ref mid up dn arm cpen bias boost rstc rsti recov doneclrb armclrb VDD VSS bertap_lockctl
Xcp up upb dn dnb cpen bias boost vctrl hold hold VDD VSS bertap_cp
Xctrl vctrl rstc hold VDD VSS bertap_ctrl

* GATING SEQUENCE, EN into the ring and the clears of done and ARM; instanced last, so every
* other device keeps its place, and its mismatch draw, in the flattened netlist
Xgate EN gt rsti recov enr doneclrb armclrb VDD VSS bertap_gate

* ROUTES
Cwire_ring ring VSS 2f
Cwire_line_in line_in VSS 5f
Cwire_watch line_in VSS 3f $ branch to the lock control's watchdog
Cwire_ref ref VSS 5f $ REF and FB routes matched
Cwire_fb fb VSS 5f
Cwire_mid mid VSS 5f
Cwire_up up VSS 3f
Cwire_upb upb VSS 3f
Cwire_dn dn VSS 3f
Cwire_dnb dnb VSS 3f
Cwire_arm arm VSS 3f
Cwire_cpen cpen VSS 3f
Cwire_bias bias VSS 3f
Cwire_boost boost VSS 3f
Cwire_rstc rstc VSS 5f
Cwire_vctrl vctrl VSS 20f $ runs along the whole line
Cwire_hold hold VSS 10f
Cwire_gt gt VSS 10f $ runs along the line to every clamp
Cwire_vddl vddl VSS 50f $ the line's switched rail
.ends bertap
