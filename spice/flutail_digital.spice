.subckt flutail_digital VDD VSS CLK EN cmp cal eq trim0 trim1 trim2 trim3 trim4 trim5 trim6 rdy

* core supply switch
xheader VDD VSS EN vddl flutail_power

* clock gate
* clk stops at the first gate while EN is low, so no cell toggles in power-down.
* the latch only opens while clock_in is low; EN falling during a high phase
* cuts that phase short, while the reset is already asserted.
xclock_stop clock_in CLK EN VDD VSS sg13g2_and2_1
xclock_latch clock_enable EN clock_in EN VDD VSS sg13g2_dllrq_1
xclock_and clock_gated clock_in clock_enable VDD VSS sg13g2_and2_1

* clock buffer
* gclk reaches the 19 flops of flutail_ctrl (72 fF with its wire), so a buf_4,
* the flow's own clock buffer, drives it. it sits on vddl, where it leaks
* nothing in power-down.
xclock_buffer gclk clock_gated vddl VSS sg13g2_buf_4

* reset synchroniser
xreset_tie reset_high VDD VSS sg13g2_tiehi
xreset_first reset_first reset_first_bar clock_gated reset_high EN VDD VSS sg13g2_dfrbp_1
xreset_second rst_n rst_n_bar clock_gated reset_first EN VDD VSS sg13g2_dfrbp_1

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

* wire loads
* 1 fF for each cell input on a net, the rule of scripts/logic_spice.tcl,
* which loads the nets that enter flutail_ctrl. an output port counts as one
* input.
xwire_clk CLK VSS cparasitic C=1f
xwire_clock_in clock_in VSS cparasitic C=2f
xwire_clock_enable clock_enable VSS cparasitic C=1f
xwire_clock_gated clock_gated VSS cparasitic C=3f
xwire_en EN VSS cparasitic C=17f
xwire_reset_high reset_high VSS cparasitic C=1f
xwire_reset_first reset_first VSS cparasitic C=1f
xwire_cmp cmp VSS cparasitic C=1f
xwire_cal cal VSS cparasitic C=1f
xwire_eq eq VSS cparasitic C=1f
xwire_trim0 trim0 VSS cparasitic C=1f
xwire_trim1 trim1 VSS cparasitic C=1f
xwire_trim2 trim2 VSS cparasitic C=1f
xwire_trim3 trim3 VSS cparasitic C=1f
xwire_trim4 trim4 VSS cparasitic C=1f
xwire_trim5 trim5 VSS cparasitic C=1f
xwire_trim6 trim6 VSS cparasitic C=1f
xwire_rdy rdy VSS cparasitic C=1f
.ends
