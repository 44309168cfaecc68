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
ileak xcore.vctrl 0 {leak}

* SAMPLERS AND TEST-LOGIC INPUTS
Xload0 clk0 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload1 clk1 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload2 clk2 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload3 clk3 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload4 clk4 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload5 clk5 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload6 clk6 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload7 clk7 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload8 clk8 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload9 clk9 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload10 clk10 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload11 clk11 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload12 clk12 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload13 clk13 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload14 clk14 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Xload15 clk15 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Ctest0 tst0 0 1.68f
Ctest1 tst1 0 1.68f
Ctest2 tst2 0 1.68f
Ctest3 tst3 0 1.68f
Ctest4 tst4 0 1.68f
Ctest5 tst5 0 1.68f
Ctest6 tst6 0 1.68f
Ctest7 tst7 0 1.68f
Ctest8 tst8 0 1.68f
Ctest9 tst9 0 1.68f
Ctest10 tst10 0 1.68f
Ctest11 tst11 0 1.68f
Ctest12 tst12 0 1.68f
Ctest13 tst13 0 1.68f
Ctest14 tst14 0 1.68f
Ctest15 tst15 0 1.68f
