* the analog blocks as in flutail_analog, with the core's and the DAC's
* ground returns and the load's supply brought out to measure the tail,
* trim and first-stage currents
xswitch VDD 0 EN cal INP INN VCM inp_g inn_g flutail_cal_switch
xbias VDD 0 IBIAS EN vbd vba vbt vcas pd flutail_bias
xcore core_ground inp_g inn_g d1 d2 x y y vba csr flutail_core
xloop VDD 0 vbd IBIAS pd x y csr flutail_loop
xload vdd_load 0 EN eq d1 d2 flutail_load
xtrim VDD trim_ground vbt vcas pd d1 d2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 flutail_trim
xstage2 VDD 0 pd IBIAS d2 s2 flutail_stage2
xrestore VDD 0 s2 rdy cmp OUT flutail_restore

* output load: one cell input
xout_load out_load OUT vio 0 sg13g2_inv_1

* current returns
Vtail core_ground 0 0
Vtrim trim_ground 0 0
Vload VDD vdd_load 0
