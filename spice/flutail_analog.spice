* flutail analog top

.subckt flutail_analog VDD VSS IBIAS EN VCM INP INN cal eq trim0 trim1 trim2 trim3 trim4 trim5 trim6 rdy cmp OUT

* inputs
xswitch VDD VSS EN cal INP INN VCM inp_g inn_g flutail_cal_switch

* bias and replica tail loop
* IBIAS is the nMOS gate line itself, so stage 2 and the loop sink take it directly
xbias VDD VSS IBIAS EN vbd vba vbt vcas pd flutail_bias
xcore VSS inp_g inn_g d1 d2 x y y vba csr flutail_core
xloop VDD VSS vbd IBIAS pd x y csr flutail_loop

* first stage load and trim
xload VDD VSS EN eq d1 d2 flutail_load
xtrim VDD VSS vbt vcas pd d1 d2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 flutail_trim

* second stage and output
xstage2 VDD VSS pd IBIAS d2 s2 flutail_stage2
xrestore VDD VSS s2 rdy cmp OUT flutail_restore

.ends
