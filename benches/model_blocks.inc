* the analog blocks of flutail_analog at trim code 64, with the bench around them

* supplies; the bench buffers and the output load have their own
VDD VDD 0 {vdd}
VIO vio 0 {vdd}

* control inputs through kit buffers: enabled, ready, no calibration
Ven en_src 0 {vdd}
Vcal cal_src 0 0
Veq eq_src 0 0
Vrdy rdy_src 0 {vdd}
xen_buffer EN en_src vio 0 sg13g2_buf_1
xcal_buffer cal cal_src vio 0 sg13g2_buf_1
xeq_buffer eq eq_src vio 0 sg13g2_buf_1
xrdy_buffer rdy rdy_src vio 0 sg13g2_buf_1

* trim code 64
Vt0 t0_src 0 0
Vt6 t6_src 0 {vdd}
xt0_buffer trim0 t0_src vio 0 sg13g2_buf_1
xt1_buffer trim1 t0_src vio 0 sg13g2_buf_1
xt2_buffer trim2 t0_src vio 0 sg13g2_buf_1
xt3_buffer trim3 t0_src vio 0 sg13g2_buf_1
xt4_buffer trim4 t0_src vio 0 sg13g2_buf_1
xt5_buffer trim5 t0_src vio 0 sg13g2_buf_1
xt6_buffer trim6 t6_src vio 0 sg13g2_buf_1

Ibias 0 IBIAS 1u
Vcm vcm_src 0 0.8
Rcm vcm_src VCM 1k

* differential input about 0.8 V, set by each deck on node vdiff
Bp inp_src 0 v = 0.8 + 0.5 * v(vdiff)
Bn inn_src 0 v = 0.8 - 0.5 * v(vdiff)
Rp inp_src INP 10k
Rn inn_src INN 10k

.include split_ground.inc

* output load: one cell input, as in split_ground.inc, and 20 fF
Cout OUT 0 20f
