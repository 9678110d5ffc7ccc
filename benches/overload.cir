flutail common-mode overload bench
.include $ROOT/spice/flutail_analog.spice

* supplies; the bench buffers and the output load have their own
VDD VDD 0 {vdd}
VIO vio 0 {vdd}

* inputs 20 mV about 0 V differential at 0.8 V, which is enough because the
* calibrated residual is under 1 mV; INN stays at 0.8 V except where both move
* excursions of 1 us from 0.7 us, 1.5 us apart, each returning to the other
* side: both to VSS twice, both to 0.2 V twice, INP to VDD, INP to VSS, both
* to VDD twice; INP alone leaves from the side that it forces
Vp inp_src 0 pwl(0 0.82 0.7u 0.82 0.701u 0 1.7u 0 1.701u 0.78 2.2u 0.78 2.201u 0 3.2u 0 3.201u 0.82
+ 3.7u 0.82 3.701u 0.2 4.7u 0.2 4.701u 0.78 5.2u 0.78 5.201u 0.2 6.2u 0.2 6.201u 0.82
+ 6.7u 0.82 6.701u {vdd} 7.7u {vdd} 7.701u 0.78 8.2u 0.78 8.201u 0 9.2u 0 9.201u 0.82
+ 9.7u 0.82 9.701u {vdd} 10.7u {vdd} 10.701u 0.78 11.2u 0.78 11.201u {vdd} 12.2u {vdd} 12.201u 0.82)
Vn inn_src 0 pwl(0 0.8 0.7u 0.8 0.701u 0 1.7u 0 1.701u 0.8 2.2u 0.8 2.201u 0 3.2u 0 3.201u 0.8
+ 3.7u 0.8 3.701u 0.2 4.7u 0.2 4.701u 0.8 5.2u 0.8 5.201u 0.2 6.2u 0.2 6.201u 0.8
+ 9.7u 0.8 9.701u {vdd} 10.7u {vdd} 10.701u 0.8 11.2u 0.8 11.201u {vdd} 12.2u {vdd} 12.201u 0.8)
Rp inp_src INP 10k
Rn inn_src INN 10k

xdut VDD 0 IBIAS EN VCM INP INN cal eq trim0 trim1 trim2 trim3 trim4 trim5 trim6 rdy cmp OUT flutail_analog

* output load: one cell input and 20 fF
xout_load out_load OUT vio 0 sg13g2_inv_1
Cout OUT 0 20f

.options method=gear reltol=1e-4
.include $ROOT/benches/search.inc

.control
save v(OUT) v(INP) v(INN) v(xdut.y)
tran 1n 12.7u
let half = $supply / 2
let errors = 0
let tpd_ns = 0

* OUT high before the first excursion
meas tran out_start find v(out) at=0.69u
let errors = errors + (out_start lt half)

* with both inputs out of range OUT can take either state, which depends on
* the code, so each such excursion returns once to each side; a case whose
* excursion already left OUT on the new side has no decision to time, and
* every excursion needs at least one timed decision
let timed_cases = 0
foreach k 0 1 2 3 4 5 6 7
  let back = 1.7005u + $k * 1.5u
  let before = back - 1n
  let check = back + 0.49u
  let rising = $k - 2 * floor($k / 2)
  meas tran out_back find v(out) at=$&before
  let timed = (out_back gt half) ne rising
  let timed_cases = timed_cases + timed

  * last entry into the new state, so a glitch on the common-mode edge does
  * not count; a missing one leaves settled at -1
  let settled = -1
  if rising > 0
    meas tran settled when v(out)=$&half rise=last from=$&back to=$&check
  else
    meas tran settled when v(out)=$&half fall=last from=$&back to=$&check
  end
  meas tran out_end find v(out) at=$&check
  let wrong = (out_end gt half) ne rising
  let delay = 0
  if settled > 0
    let delay = settled - back
  end
  if settled < 0
    if timed > 0
      let wrong = 1
      let delay = 1u
    end
  end
  let errors = errors + wrong
  let delay_ns = delay * 1e9
  let tpd_ns = max(tpd_ns, delay_ns)
  echo "case $k: delay $&delay_ns ns, timed $&timed, wrong $&wrong"

  * groups: both to VSS (0, 1), to 0.2 V (2, 3), INP alone (4), (5), both to VDD (6, 7)
  let closes = ($k eq 1) + ($k eq 3) + ($k eq 4) + ($k eq 5) + ($k eq 7)
  if closes > 0
    if timed_cases < 1
      echo "case $k: no decision timed for this excursion"
      let errors = errors + 1
      let tpd_ns = max(tpd_ns, 1000)
    end
    let timed_cases = 0
  end
end
meas tran y_peak max v(xdut.y) from=0.7u to=12.7u
print errors tpd_ns
.endc
.end
