* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1

* CONTROLS
renable enable_source en 1k
rreset reset_source rst 1k

* CORE
xcore en rst clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 vdd 0 bertap

* Bench leakage on the control node, zero unless a run asks for it.
.param leak=0
ileak xcore.vctrl 0 {leak}

.include tap_loads.inc
