flutail tail current against input common mode

* supplies; the bench buffers have their own
VDD VDD 0 {vdd}
VIO vio 0 {vdd}

* enabled, ready, no calibration, code 64
Ven en_src 0 {vdd}
Vcal cal_src 0 0
Veq eq_src 0 0
Vt0 t0_src 0 0
Vt6 t6_src 0 {vdd}
xen_buffer EN en_src vio 0 sg13g2_buf_1
xcal_buffer cal cal_src vio 0 sg13g2_buf_1
xeq_buffer eq eq_src vio 0 sg13g2_buf_1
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

* both inputs at the swept common mode
Vin in_src 0 0.8
Rp in_src INP 10k
Rn in_src INN 10k

* first stage with the replica loop, as in flutail_analog; the pair's
* drains are brought out through zero sources to read the tail current
xswitch VDD 0 EN cal INP INN VCM inp_g inn_g flutail_cal_switch
xbias VDD 0 IBIAS EN vbd vba vbt vcas pd flutail_bias
xcore 0 inp_g inn_g pair1 pair2 x y y vba csr flutail_core
xloop VDD 0 vbd IBIAS pd x y csr flutail_loop
xload VDD 0 EN eq d1 d2 flutail_load
xtrim VDD 0 vbt vcas pd d1 d2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 flutail_trim
xstage2 VDD 0 pd IBIAS d2 s2 flutail_stage2
Vpair1 d1 pair1 0
Vpair2 d2 pair2 0

* the same first stage with its tail gate held at the loop's value at 0.8 V
xcore_fixed 0 inp_g inn_g fixed_pair1 fixed_pair2 fixed_x gate fixed_y vba fixed_csr flutail_core
xloop_fixed VDD 0 vbd IBIAS pd fixed_x fixed_y fixed_csr flutail_loop
xload_fixed VDD 0 EN eq fixed_d1 fixed_d2 flutail_load
xtrim_fixed VDD 0 vbt vcas pd fixed_d1 fixed_d2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 flutail_trim
xstage2_fixed VDD 0 pd IBIAS fixed_d2 fixed_s2 flutail_stage2
Vfixed1 fixed_d1 fixed_pair1 0
Vfixed2 fixed_d2 fixed_pair2 0
Vgate gate 0 0.6

.options method=gear reltol=1e-4
.control
op
let gate_v = v(y)
alter vgate dc = gate_v
let tail_ua = (i(vpair1) + i(vpair2)) * 1e6
print gate_v tail_ua
dc vin 0.4 1.0 10m
let tail_loop_ua = (i(vpair1) + i(vpair2)) * 1e6
let tail_fixed_ua = (i(vfixed1) + i(vfixed2)) * 1e6
set wr_singlescale
set wr_vecnames
wrdata tail_cm.txt tail_loop_ua tail_fixed_ua
.endc
.end
