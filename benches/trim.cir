flutail trim bench

* supplies; the bench buffers and the output load have their own
VDD VDD 0 {vdd}
VIO vio 0 {vdd}
.param vcm=0.8

* control inputs through kit buffers: enabled, ready, no calibration
Ven en_src 0 {vdd}
Vcal cal_src 0 0
Veq eq_src 0 0
Vrdy rdy_src 0 {vdd}
xen_buffer EN en_src vio 0 sg13g2_buf_1
xcal_buffer cal cal_src vio 0 sg13g2_buf_1
xeq_buffer eq eq_src vio 0 sg13g2_buf_1
xrdy_buffer rdy rdy_src vio 0 sg13g2_buf_1

* trim code set by the control loop below
Vt0 t0_src 0 0
Vt1 t1_src 0 0
Vt2 t2_src 0 0
Vt3 t3_src 0 0
Vt4 t4_src 0 0
Vt5 t5_src 0 0
Vt6 t6_src 0 0
xt0_buffer trim0 t0_src vio 0 sg13g2_buf_1
xt1_buffer trim1 t1_src vio 0 sg13g2_buf_1
xt2_buffer trim2 t2_src vio 0 sg13g2_buf_1
xt3_buffer trim3 t3_src vio 0 sg13g2_buf_1
xt4_buffer trim4 t4_src vio 0 sg13g2_buf_1
xt5_buffer trim5 t5_src vio 0 sg13g2_buf_1
xt6_buffer trim6 t6_src vio 0 sg13g2_buf_1

Ibias 0 IBIAS 1u
Vcm vcm_src 0 {vcm}
Rcm vcm_src VCM 1k

* differential input about the common mode
Vdiff vdiff 0 0
Bp inp_src 0 v = {vcm} + 0.5 * v(vdiff)
Bn inn_src 0 v = {vcm} - 0.5 * v(vdiff)
Rp inp_src INP 10k
Rn inn_src INN 10k

.include $ROOT/benches/split_ground.inc

* test current into d2 for the first stage's transconductance
Itest 0 d2 dc 0 ac 0

.control
op
set supply = $&v(vdd)
destroy all
echo "# trip point against code, written by benches/trim.cir" > trim.txt
set previous = 0
set before = 0
let code = 0
while code < 128
  let bits = code
  let b0 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let b1 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let b2 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let b3 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let b4 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let b5 = bits - 2 * floor(bits / 2)
  let b6 = floor(bits / 2)
  let level = b0 * $supply
  alter vt0 dc = $&level
  let level = b1 * $supply
  alter vt1 dc = $&level
  let level = b2 * $supply
  alter vt2 dc = $&level
  let level = b3 * $supply
  alter vt3 dc = $&level
  let level = b4 * $supply
  alter vt4 dc = $&level
  let level = b5 * $supply
  alter vt5 dc = $&level
  let level = b6 * $supply
  alter vt6 dc = $&level

  * each dc sweep starts with a full operating point, which costs more
  * than a hundred steps, so one fine sweep about the trip point that the
  * last two codes predict comes first, and a coarse sweep over the whole
  * range only where that finds no crossing
  let fine = 1
  if code > 1
    let centre = 2 * $previous - $before
    let low = centre - 1m
    let high = centre + 1m
    dc vdiff $&low $&high 20u
    meas dc fine find v(vdiff) when v(out)={vdd/2} cross=1
  end
  if fine = 1
    dc vdiff -60m 60m 2m
    meas dc coarse find v(vdiff) when v(out)={vdd/2} cross=1
    let low = coarse - 1.2m
    let high = coarse + 1.2m
    dc vdiff $&low $&high 20u
    meas dc fine find v(vdiff) when v(out)={vdd/2} cross=1
  end
  if fine = 1
    echo "error: no trip point at code $&code"
    quit 1
  end
  let trip_mv = fine * 1000
  echo "$&code $&trip_mv" >> trim.txt
  if code = 64
    set trip64 = $&fine
  end
  set before = $previous
  set previous = $&fine
  destroy all
  let code = code + 1
end

* currents and transconductance at the trip point of code 64
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vt6 dc = $supply
alter vdiff dc = $trip64
op
let tail_ua = i(vtail) * 1e6
let dac_ua = i(vtrim) * 1e6
let iu_na = dac_ua * 1000 / 127
print tail_ua dac_ua iu_na
set unit_na = $&iu_na

* the same rise of d2 from the input and from a current into d2 gives
* the transconductance that turns a unit into an input step
alter vdiff ac = 1
ac lin 1 10 10
let input_gain = real(v(d2))
set input_gain = $&input_gain
destroy all
alter vdiff ac = 0
alter itest ac = 1
ac lin 1 10 10
let gm_us = $input_gain / real(v(d2)) * 1e6
let step_model_mv = 2 * $unit_na / gm_us
print gm_us step_model_mv
.endc
.end
