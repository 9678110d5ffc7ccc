flutail power-down bench
.include $ROOT/spice/flutail.spice
.include $ROOT/spice/flutail_analog.spice
.include $ROOT/spice/flutail_digital.spice
.include $ROOT/build/logic/flutail_ctrl.spice

* supplies; the bench buffers and the output load have their own
VDD VDD 0 {vdd}
VIO vio 0 {vdd}

* clock runs throughout
* EN falls first 370 ns after RDY, then in the second trial of the next
* enable (code 32), where cmp is high at ff_hot without mismatch. the next
* enable starts as the first window closes.
Vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Ven en_src 0 pwl(0 0 320n 0 321n {vdd} 6.02u {vdd} 6.021u 0 7.22u 0 7.221u {vdd} 9.32u {vdd} 9.321u 0)
xclk_buffer CLK clk_src vio 0 sg13g2_buf_2
xen_buffer EN en_src vio 0 sg13g2_buf_2

* bias current off only while EN is low, calibration reference always on
Ibias 0 IBIAS pwl(0 1u 6.07u 1u 6.08u 0 7.22u 0 7.221u 1u 9.37u 1u 9.38u 0)
Vcm vcm_src 0 0.8
Rcm vcm_src VCM 1k

* input -3 mV through the hand-over and -20 mV from 150 ns after RDY; a
* hand-over with 20 mV stopped the solver, so the large input waits for RDY
Vp inp_src 0 pwl(0 0.7985 5.8u 0.7985 5.801u 0.79)
Vn inn_src 0 pwl(0 0.8015 5.8u 0.8015 5.801u 0.81)
Rp inp_src INP 10k
Rn inn_src INN 10k

xdut VDD 0 INP INN VCM IBIAS EN CLK OUT RDY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 flutail

* output load: one cell input and 20 fF
xout_load out_load OUT vio 0 sg13g2_inv_1
Cout OUT 0 20f

* the step stays at most 200 ps. a time point that fails to converge is
* retried from its diverged iterate by the compiled models, so a longer step
* or reltol 1e-3 stops the run at some corner.
.options method=gear reltol=1e-4 klu
.control
save v(VDD) v(EN) v(OUT) v(RDY) v(xdut.cmp) v(xdut.cal) i(VDD) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4) v(TRIM5) v(TRIM6)
tran 1n 10.52u 0 200p
let idd = -i(vdd)
let code = v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5) + 64*v(trim6)

* state just before each entry
meas tran supply find v(vdd) at=6.0u
meas tran out_first find v(out) at=6.0u
meas tran rdy_first find v(rdy) at=6.0u
meas tran cmp_second find v(xdut.cmp) at=9.3u
meas tran cal_second find v(xdut.cal) at=9.3u
meas tran code_second find code at=9.3u

* current 0.8 us to 1.2 us after each entry
meas tran ipd_first avg idd from=6.82u to=7.22u
meas tran ipd_second avg idd from=10.12u to=10.52u

let out_first_v = out_first
let rdy_first_v = rdy_first
let cmp_second_v = cmp_second
let cal_second_v = cal_second
let trial_code = floor(code_second / supply + 0.5)
let ipd_first_na = ipd_first * 1e9
let ipd_second_na = ipd_second * 1e9
let ipd_na = max(ipd_first_na, ipd_second_na)
print out_first_v rdy_first_v cmp_second_v cal_second_v trial_code ipd_first_na ipd_second_na ipd_na
.endc
.end
