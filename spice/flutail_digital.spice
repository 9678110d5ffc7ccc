.subckt flutail_digital VDD VSS CLK EN cmp cal eq trim0 trim1 trim2 trim3 trim4 trim5 trim6 rdy

* core supply switch
xheader VDD VSS EN vddl flutail_power

* clock gate
* clk stops at the first gate while EN is low, so no cell toggles in power-down.
* the latch only opens while clock_in is low; EN falling during a high phase
* cuts that phase short, while the reset is already asserted.
xclock_stop clock_in CLK EN VDD VSS sg13g2_and2_1
xclock_latch clock_enable EN clock_in EN VDD VSS sg13g2_dllrq_1
xclock_and gclk clock_in clock_enable VDD VSS sg13g2_and2_1

* reset synchroniser
xreset_tie reset_high VDD VSS sg13g2_tiehi
xreset_first reset_first reset_first_bar gclk reset_high EN VDD VSS sg13g2_dfrbp_1
xreset_second rst_n rst_n_bar gclk reset_first EN VDD VSS sg13g2_dfrbp_1

* switched core
xctrl gclk rst_n cmp_core cal_core eq_core trim0_core trim1_core trim2_core trim3_core trim4_core trim5_core trim6_core rdy_core vddl VSS flutail_ctrl

* input isolation
xcmp_isolate cmp_core cmp EN VDD VSS sg13g2_and2_1

* output isolation
xcal_isolate cal cal_core EN VDD VSS sg13g2_and2_1
xeq_isolate eq eq_core EN VDD VSS sg13g2_and2_1
xtrim0_isolate trim0 trim0_core EN VDD VSS sg13g2_and2_1
xtrim1_isolate trim1 trim1_core EN VDD VSS sg13g2_and2_1
xtrim2_isolate trim2 trim2_core EN VDD VSS sg13g2_and2_1
xtrim3_isolate trim3 trim3_core EN VDD VSS sg13g2_and2_1
xtrim4_isolate trim4 trim4_core EN VDD VSS sg13g2_and2_1
xtrim5_isolate trim5 trim5_core EN VDD VSS sg13g2_and2_1
xtrim6_isolate trim6 trim6_core EN VDD VSS sg13g2_and2_1
xrdy_isolate rdy rdy_core EN VDD VSS sg13g2_and2_1
.ends
