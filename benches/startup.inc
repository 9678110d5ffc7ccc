* supplies; the bench buffers and the output load have their own
VDD VDD 0 pwl(0 0 2u {vdd})
VIO vio 0 {vdd}

* supply ramp with EN low, then EN at 3 us
Ven en_src 0 pwl(0 0 3u 0 3.001u {vdd})
Vcal cal_src 0 0
Veq eq_src 0 0
Vrdy rdy_src 0 {vdd}
xen_buffer EN en_src vio 0 sg13g2_buf_1
xcal_buffer cal cal_src vio 0 sg13g2_buf_1
xeq_buffer eq eq_src vio 0 sg13g2_buf_1
xrdy_buffer rdy rdy_src vio 0 sg13g2_buf_1

* trim code 64; every unit of the DAC conducts whatever the code
Vt0 t0_src 0 0
Vt6 t6_src 0 {vdd}
xt0_buffer trim0 t0_src vio 0 sg13g2_buf_1
xt1_buffer trim1 t0_src vio 0 sg13g2_buf_1
xt2_buffer trim2 t0_src vio 0 sg13g2_buf_1
xt3_buffer trim3 t0_src vio 0 sg13g2_buf_1
xt4_buffer trim4 t0_src vio 0 sg13g2_buf_1
xt5_buffer trim5 t0_src vio 0 sg13g2_buf_1
xt6_buffer trim6 t6_src vio 0 sg13g2_buf_1

* bias current at the pin rule's slowest: 20 % low, rising from 0 at the EN
* edge over the rule's rise time
.param ibias_final=0.8u ibias_rise=0.2u
Ibias 0 IBIAS pwl(0 0 3u 0 {3u + ibias_rise} {ibias_final})

* calibration reference and inputs
Vcm vcm_src 0 0.8
Rcm vcm_src VCM 1k
Vin in_src 0 0.8
Rp in_src INP 10k
Rn in_src INN 10k

.include $ROOT/benches/split_ground.inc

.control
tran 1n 5u
let tail = i(vtail)
let dac = i(vtrim)
meas tran tail_final avg tail from=4.8u to=5u
meas tran dac_final avg dac from=4.8u to=5u
meas tran supply_final avg i(vdd) from=4.8u to=5u
meas tran tail_ramp_max max tail from=0 to=2.9u
meas tran en_time when v(en)={vdd/2} rise=1
let tail_error = abs(tail / tail_final - 1)
let dac_error = abs(dac / dac_final - 1)
meas tran tail_settled when tail_error=0.02 fall=last
meas tran dac_settled when dac_error=0.02 fall=last
let settle_us = (max(tail_settled, dac_settled) - en_time) * 1e6
let tail_ua = tail_final * 1e6
let dac_ua = dac_final * 1e6
let ramp_tail_ua = tail_ramp_max * 1e6
let analog_ua = -supply_final * 1e6
print tail_ua dac_ua ramp_tail_ua analog_ua settle_us
.endc
