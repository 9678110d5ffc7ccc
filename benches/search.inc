* the search of flutail_ctrl, played on flutail_analog by the control block
* below through kit buffers at its 10 MHz timing. Each trial is a transient
* of its own, which starts from the operating point with the code before it
* and eq low, so it carries no charge over from the last trial's end. It
* takes its code and eq at 10 ns with cal high, and cmp is read at 310 ns,
* where the synchroniser samples it. The deck that includes this gives VDD,
* vio and xdut.
Ven en_src 0 {vdd}
Vcal cal_src 0 pwl(0 {vdd})
Veq eq_src 0 pwl(0 0 10n 0 11n {vdd} 110n {vdd} 111n 0)
Vrdy rdy_src 0 pwl(0 0)
xen_buffer EN en_src vio 0 sg13g2_buf_1
xcal_buffer cal cal_src vio 0 sg13g2_buf_1
xeq_buffer eq eq_src vio 0 sg13g2_buf_1
xrdy_buffer rdy rdy_src vio 0 sg13g2_buf_1
Vt0 t0_src 0 pwl(0 0)
Vt1 t1_src 0 pwl(0 0)
Vt2 t2_src 0 pwl(0 0)
Vt3 t3_src 0 pwl(0 0)
Vt4 t4_src 0 pwl(0 0)
Vt5 t5_src 0 pwl(0 0)
Vt6 t6_src 0 pwl(0 0)
xt0_buffer trim0 t0_src vio 0 sg13g2_buf_1
xt1_buffer trim1 t1_src vio 0 sg13g2_buf_1
xt2_buffer trim2 t2_src vio 0 sg13g2_buf_1
xt3_buffer trim3 t3_src vio 0 sg13g2_buf_1
xt4_buffer trim4 t4_src vio 0 sg13g2_buf_1
xt5_buffer trim5 t5_src vio 0 sg13g2_buf_1
xt6_buffer trim6 t6_src vio 0 sg13g2_buf_1

* bias current and calibration reference
Ibias 0 IBIAS 1u
Vcm vcm_src 0 0.8
Rcm vcm_src VCM 1k

.control
op
set supply = $&v(vdd)
destroy all

* seven trials from the most significant bit, from the reset code 64;
* a 1 on cmp keeps the bit, as in flutail_ctrl
let previous = 64
let code = 64
let bit = 64
let failed = 0
while bit >= 1
  foreach j 0 1 2 3 4 5 6
    let before = (floor(previous / 2^$j) - 2 * floor(previous / 2^($j + 1))) * $supply
    let after = (floor(code / 2^$j) - 2 * floor(code / 2^($j + 1))) * $supply
    alter @vt{$j}[pwl] = [ 0 $&before 10n $&before 11n $&after ]
  end
  save v(cmp)
  tran 1n 310n
  let reading = -1
  let reading = v(cmp)[length(v(cmp)) - 1]
  let keep = reading gt $supply / 2
  let lost = reading lt -0.5
  set keep = $&keep
  set lost = $&lost
  destroy all
  let failed = failed + $lost
  let previous = code
  let code = code - bit * (1 - $keep)
  let bit = floor(bit / 2)
  let code = code + bit
end
echo "search code: $&code"
if failed > 0
  echo "error: cmp was not read in $&failed trials"
  quit 1
end

* hand-over: the last decision, cal low and eq for one cycle, rdy 500 ns
* later; every run after this repeats it from the operating point with the
* last trial's code
foreach j 0 1 2 3 4 5 6
  let before = (floor(previous / 2^$j) - 2 * floor(previous / 2^($j + 1))) * $supply
  let after = (floor(code / 2^$j) - 2 * floor(code / 2^($j + 1))) * $supply
  alter @vt{$j}[pwl] = [ 0 $&before 10n $&before 11n $&after ]
end
alter @vcal[pwl] = [ 0 $supply 10n $supply 11n 0 ]
alter @vrdy[pwl] = [ 0 0 510n 0 511n $supply ]
let trim_code = code
print trim_code
.endc
