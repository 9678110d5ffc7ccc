* the analog blocks of flutail_analog at one trim code, with the bench around them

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

* trim code, from the parameter code
Vt0 t0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 t5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vt6 t6_src 0 {vdd*(floor(code/64)-2*floor(code/128))}
xt0_buffer trim0 t0_src vio 0 sg13g2_buf_1
xt1_buffer trim1 t1_src vio 0 sg13g2_buf_1
xt2_buffer trim2 t2_src vio 0 sg13g2_buf_1
xt3_buffer trim3 t3_src vio 0 sg13g2_buf_1
xt4_buffer trim4 t4_src vio 0 sg13g2_buf_1
xt5_buffer trim5 t5_src vio 0 sg13g2_buf_1
xt6_buffer trim6 t6_src vio 0 sg13g2_buf_1

Ibias 0 IBIAS 1u
Vcm vcm_src 0 0.8
Rcm vcm_src VCM 1k

* differential input about the common mode vcm, set by each deck on node vdiff
Bp inp_src 0 v = {vcm} + 0.5 * v(vdiff)
Bn inn_src 0 v = {vcm} - 0.5 * v(vdiff)
Rp inp_src INP 10k
Rn inn_src INN 10k

.include split_ground.inc

* output load: one cell input, as in split_ground.inc, and 20 fF
Cout OUT 0 20f
