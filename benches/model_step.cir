flutail model bench, transistor step
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/flutail_analog.spice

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

* input from 20 mV below the trip point of the code to 20 mV above and back,
* with 1 ns edges, through 10 kOhm, about the common mode vcm
Vstep step 0 dc -20m pwl(0 -20m 20n -20m 21n 20m 220n 20m 221n -20m)
Bp inp_src 0 v = {vcm} + 0.5 * ({trip} + v(step))
Bn inn_src 0 v = {vcm} - 0.5 * ({trip} + v(step))
Rp inp_src INP 10k
Rn inn_src INN 10k

xdut VDD 0 IBIAS EN VCM INP INN cal eq trim0 trim1 trim2 trim3 trim4 trim5 trim6 rdy cmp OUT flutail_analog

* output load: one cell input and 20 fF
xout_load out_load OUT vio 0 sg13g2_inv_1
Cout OUT 0 20f

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 300n
let vdiff = v(inp_src) - v(inn_src)
wrdata step.txt vdiff v(out)
.endc
.end
