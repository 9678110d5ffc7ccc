flutail replica loop bench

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
Vin in_src 0 {vcm}
Rp in_src INP 10k
Rn in_src INN 10k
* the analog blocks as in flutail_analog, with the loop opened between the
* common-gate drain (y) and the tail gates (ygate)
xswitch VDD 0 EN cal INP INN VCM inp_g inn_g flutail_cal_switch
xbias VDD 0 IBIAS EN vbd vba vbt vcas pd flutail_bias
xcore 0 inp_g inn_g d1 d2 x ygate y vba csr flutail_core
xloop VDD 0 vbd IBIAS pd x y csr flutail_loop
xload VDD 0 EN eq d1 d2 flutail_load
xtrim VDD 0 vbt vcas pd d1 d2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 flutail_trim
xstage2 VDD 0 pd IBIAS d2 s2 flutail_stage2
xrestore VDD 0 s2 rdy cmp OUT flutail_restore
xout_load out_load OUT vio 0 sg13g2_inv_1

* loop break: closed for the operating point, open for the small signal
Lbreak y ygate 1e6
Cinject ygate inject 1
Vinject inject 0 dc 0 ac 1

.control
ac dec 40 10k 1g
let gain = -v(y) / v(ygate)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac dc_gain_db find gain_db at=10k
meas ac unity_hz when gain_db=0
meas ac phase_unity find phase when gain_db=0
let pm_deg = 180 + phase_unity
print pm_deg
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_db phase
.endc
.end
