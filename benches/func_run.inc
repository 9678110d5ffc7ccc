* inputs: -3 mV at 0.8 V up to the first decision, then 160 ns levels
* of +-3 mV and +-20 mV at 0.8 V, 0.65 V and 0.9 V, each with 1 ns edges
Vp inp_src 0 pwl(0 0.7985 5.8u 0.7985 5.801u 0.8015 5.96u 0.8015 5.961u 0.79 6.12u 0.79 6.121u 0.81 6.28u 0.81
+ 6.281u 0.6485 6.44u 0.6485 6.441u 0.6515 6.6u 0.6515 6.601u 0.64 6.76u 0.64 6.761u 0.66 6.92u 0.66
+ 6.921u 0.8985 7.08u 0.8985 7.081u 0.9015 7.24u 0.9015 7.241u 0.89 7.4u 0.89 7.401u 0.91)
Vn inn_src 0 pwl(0 0.8015 5.8u 0.8015 5.801u 0.7985 5.96u 0.7985 5.961u 0.81 6.12u 0.81 6.121u 0.79 6.28u 0.79
+ 6.281u 0.6515 6.44u 0.6515 6.441u 0.6485 6.6u 0.6485 6.601u 0.66 6.76u 0.66 6.761u 0.64 6.92u 0.64
+ 6.921u 0.9015 7.08u 0.9015 7.081u 0.8985 7.24u 0.8985 7.241u 0.91 7.4u 0.91 7.401u 0.89)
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
tran 1n 7.6u 0 200p
let vdiff = v(inp) - v(inn)
let idd = -i(vdd)
meas tran iavg avg idd from=5.8u to=7.6u
let iactive_ua = iavg * 1e6
let code = v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5) + 64*v(trim6)
meas tran code_end find code at=7.5u
meas tran supply find v(vdd) at=7.5u
let trim_code = floor(code_end / supply + 0.5)
print iactive_ua trim_code
set wr_singlescale
set wr_vecnames
wrdata func.txt v(en) v(rdy) v(out) vdiff
let cmp = v(xdut.cmp)
wrdata calibration.txt v(en) v(rdy) cmp code
.endc
