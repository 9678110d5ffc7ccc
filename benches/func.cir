flutail function bench
.include $ROOT/spice/flutail.spice
.include $ROOT/spice/flutail_analog.spice
.include $ROOT/spice/flutail_digital.spice
.include $ROOT/build/logic/flutail_ctrl.spice

* supplies; the bench buffers and the output load have their own
VDD VDD 0 {vdd}
VIO vio 0 {vdd}

* the comparator ahead of every bench cell, so that a mismatch seed gives
* its devices the same draws as in the decks on flutail_analog
xdut VDD 0 INP INN VCM IBIAS EN CLK OUT RDY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 flutail

* clock and enable through kit buffers
* the buffers' inputs switch in 100 ps, as from a kit cell. a 1 ns ramp held
* the first stage in mid-swing while the solver's step grew, and the step that
* then spanned the logic's clock edge failed for good.
Vclk clk_src 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Ven en_src 0 pwl(0 0 320n 0 320.1n {vdd})
xclk_buffer CLK clk_src vio 0 sg13g2_buf_2
xen_buffer EN en_src vio 0 sg13g2_buf_2

* bias current and calibration reference, settled before EN
Ibias 0 IBIAS 1u
Vcm vcm_src 0 0.8
Rcm vcm_src VCM 1k

* inputs: -3 mV at 0.8 V up to the first decision, then 200 ns levels
* of +-3 mV and +-20 mV at 0.8 V, 0.65 V and 0.9 V, each with 1 ns edges
Vp inp_src 0 pwl(0 0.7985 6.2u 0.7985 6.201u 0.8015 6.4u 0.8015 6.401u 0.79 6.6u 0.79 6.601u 0.81 6.8u 0.81
+ 6.801u 0.6485 7.0u 0.6485 7.001u 0.6515 7.2u 0.6515 7.201u 0.64 7.4u 0.64 7.401u 0.66 7.6u 0.66
+ 7.601u 0.8985 7.8u 0.8985 7.801u 0.9015 8.0u 0.9015 8.001u 0.89 8.2u 0.89 8.201u 0.91)
Vn inn_src 0 pwl(0 0.8015 6.2u 0.8015 6.201u 0.7985 6.4u 0.7985 6.401u 0.81 6.6u 0.81 6.601u 0.79 6.8u 0.79
+ 6.801u 0.6515 7.0u 0.6515 7.001u 0.6485 7.2u 0.6485 7.201u 0.66 7.4u 0.66 7.401u 0.64 7.6u 0.64
+ 7.601u 0.9015 7.8u 0.9015 7.801u 0.8985 8.0u 0.8985 8.001u 0.91 8.2u 0.91 8.201u 0.89)
Rp inp_src INP 10k
Rn inn_src INN 10k

* output load: one cell input and 20 fF
xout_load out_load OUT vio 0 sg13g2_inv_1
Cout OUT 0 20f

* the step stays at most 200 ps. a time point that fails to converge is
* retried from its diverged iterate by the compiled models, so a longer step
* or reltol 1e-3 stops the run at some corner.
.options method=gear reltol=1e-4 klu
.control
save v(VDD) v(EN) v(RDY) v(OUT) v(INP) v(INN) i(VDD) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4) v(TRIM5) v(TRIM6) v(xdut.cmp)
tran 1n 8.4u 0 200p
let vdiff = v(inp) - v(inn)
let idd = -i(vdd)
meas tran iavg avg idd from=6.2u to=8.4u
let iactive_ua = iavg * 1e6
let code = v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5) + 64*v(trim6)
meas tran code_end find code at=8.3u
meas tran supply find v(vdd) at=8.3u
let trim_code = floor(code_end / supply + 0.5)
print iactive_ua trim_code
set wr_singlescale
set wr_vecnames
wrdata func.txt v(en) v(rdy) v(out) vdiff
let cmp = v(xdut.cmp)
wrdata calibration.txt v(en) v(rdy) cmp code
.endc
.end
