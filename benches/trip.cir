flutail calibrated trip point bench
.include $ROOT/spice/flutail_analog.spice

* one deck for two benches: cal reads the ramp at 0.8 V, cmshift all three

* supplies; the bench buffers and the output load have their own
VDD VDD 0 {vdd}
VIO vio 0 {vdd}

* inputs: -6 mV, then at 0.8 V, 0.65 V and 0.9 V a ramp up to +6 mV and back,
* 1 us each way; the common mode moves while the input is low
Vp inp_src 0 pwl(0 0.797 0.86u 0.797 1.86u 0.803 2.86u 0.797 2.96u 0.647 3.16u 0.647 4.16u 0.653 5.16u 0.647
+ 5.26u 0.897 5.46u 0.897 6.46u 0.903 7.46u 0.897)
Vn inn_src 0 pwl(0 0.803 0.86u 0.803 1.86u 0.797 2.86u 0.803 2.96u 0.653 3.16u 0.653 4.16u 0.647 5.16u 0.653
+ 5.26u 0.903 5.46u 0.903 6.46u 0.897 7.46u 0.903)
Rp inp_src INP 10k
Rn inn_src INN 10k

xdut VDD 0 IBIAS EN VCM INP INN cal eq trim0 trim1 trim2 trim3 trim4 trim5 trim6 rdy cmp OUT flutail_analog

* output load: one cell input and 20 fF
xout_load out_load OUT vio 0 sg13g2_inv_1
Cout OUT 0 20f

.options method=gear reltol=1e-4
.include $ROOT/benches/search.inc

.control
save v(OUT) v(INP) v(INN)
tran 1n 7.46u
let whole = v(inp) - v(inn)
let output = v(out)
set wr_singlescale
set wr_vecnames

* one file for each common mode, the rest of the run, common-mode steps
* included, held at the lowest input of the run
let window = (time ge 0.81u) * (time le 2.86u)
let vdiff = whole * window + vecmin(whole) * (1 - window)
let out = output * window
wrdata trip_0.8.txt vdiff out
let window = (time ge 3.11u) * (time le 5.16u)
let vdiff = whole * window + vecmin(whole) * (1 - window)
let out = output * window
wrdata trip_0.65.txt vdiff out
let window = time ge 5.41u
let vdiff = whole * window + vecmin(whole) * (1 - window)
let out = output * window
wrdata trip_0.9.txt vdiff out
.endc
.end
