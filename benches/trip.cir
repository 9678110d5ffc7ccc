flutail calibrated trip point bench
.include $ROOT/spice/flutail_analog.spice

* one deck for two benches: cal reads the ramp at 0.8 V, and again at the far
* end of the temperature range; cmshift reads the three at the corner's own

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

* the temperature that each analysis runs at, as a node voltage
Btemper temper_probe 0 v=temper

.options method=gear reltol=1e-4
.include $ROOT/benches/search.inc

.control
* the corner's temperature, from the .temp line that signoff writes
if $?temp eq 0
  echo "error: the deck has no .temp line, so the far temperature is unknown"
  quit 1
end

save v(OUT) v(INP) v(INN) v(temper_probe) v(cal) v(rdy) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
tran 1n 7.46u
let whole = v(inp) - v(inn)
let output = v(out)
set wr_singlescale
set wr_vecnames

* the probe must agree with the corner's temperature
let seen_temp = v(temper_probe)[0]
if abs(seen_temp - $temp) gt 0.01
  echo "error: the analysis ran at $&seen_temp C, the deck sets $temp C"
  quit 1
end
set far_temp = 85
if $temp gt 27
  set far_temp = -40
end

* hand-over: code before and after, cal and rdy at the start and the end;
* values that the second run compares are kept as variables, because a
* vector lives in the plot of its run
let half = $supply / 2
let last = length(time) - 1
let start_code = 0
let end_code = 0
foreach j 0 1 2 3 4 5 6
  let start_code = start_code + 2^$j * (v(trim$j)[0] gt half)
  let end_code = end_code + 2^$j * (v(trim$j)[last] gt half)
end
let handover = (v(cal)[0] gt half) * (v(cal)[last] lt half) * (v(rdy)[0] lt half) * (v(rdy)[last] gt half)
let rdy_time = vecmin(time + (v(rdy) lt half))
set start_code = $&start_code
set rdy_time = $&rdy_time
echo "hand-over from code $&start_code to $&end_code, rdy at $&rdy_time s"
if handover eq 0 or end_code ne trim_code or rdy_time gt 1
  echo "error: the hand-over did not end at the search code $&trim_code"
  quit 1
end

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

* the 0.8 V ramp again at the far temperature; devices are not parsed
* again, so the sample keeps its mismatch, and the sources replay the
* hand-over with the same code
option temp=$far_temp
tran 1n 2.86u
let whole = v(inp) - v(inn)
let output = v(out)
let seen_temp = v(temper_probe)[0]
if abs(seen_temp - $far_temp) gt 0.01
  echo "error: the second run is at $&seen_temp C, not at $far_temp C"
  quit 1
end
let half = $supply / 2
let last = length(time) - 1
let start_code = 0
let end_code = 0
foreach j 0 1 2 3 4 5 6
  let start_code = start_code + 2^$j * (v(trim$j)[0] gt half)
  let end_code = end_code + 2^$j * (v(trim$j)[last] gt half)
end
let handover = (v(cal)[0] gt half) * (v(cal)[last] lt half) * (v(rdy)[0] lt half) * (v(rdy)[last] gt half)
let rdy_time = vecmin(time + (v(rdy) lt half))
echo "at $far_temp C: hand-over from code $&start_code to $&end_code, rdy at $&rdy_time s"
if handover eq 0 or start_code ne $start_code or end_code ne trim_code or abs(rdy_time - $rdy_time) gt 2e-9
  echo "error: the hand-over at $far_temp C differs from the first run"
  quit 1
end
let window = (time ge 0.81u) * (time le 2.86u)
let vdiff = whole * window + vecmin(whole) * (1 - window)
let out = output * window
wrdata trip_0.8_far.txt vdiff out
.endc
.end
