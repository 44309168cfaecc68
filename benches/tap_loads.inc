* SAMPLERS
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

* TEST FLIP-FLOP D PINS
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

