flutail hand-over bench with large inputs
.include $ROOT/spice/flutail_analog.spice

* supplies; the bench buffers and the output load have their own
VDD VDD 0 {vdd}
VIO vio 0 {vdd}

* inputs 250 mV apart at the ends of the common-mode range through the
* search and the hand-over, swapped at 1 us and back at 1.5 us; the control
* block runs it twice, once for each sign
Vp inp_src 0 pwl(0 0.9 1u 0.9 1.001u 0.65 1.5u 0.65 1.501u 0.9)
Vn inn_src 0 pwl(0 0.65 1u 0.65 1.001u 0.9 1.5u 0.9 1.501u 0.65)
Rp inp_src INP 10k
Rn inn_src INN 10k

xdut VDD 0 IBIAS EN VCM INP INN cal eq trim0 trim1 trim2 trim3 trim4 trim5 trim6 rdy cmp OUT flutail_analog

* output load: one cell input and 20 fF
xout_load out_load OUT vio 0 sg13g2_inv_1
Cout OUT 0 20f

.options method=gear reltol=1e-4
.include $ROOT/benches/search.inc

.control
let errors = 0
let tpd_ns = 0
let half = $supply / 2
foreach sign 1 -1
  if $sign < 0
    alter @vp[pwl] = [ 0 0.65 1u 0.65 1.001u 0.9 1.5u 0.9 1.501u 0.65 ]
    alter @vn[pwl] = [ 0 0.9 1u 0.9 1.001u 0.65 1.5u 0.65 1.501u 0.9 ]
  end
  save v(OUT) v(INP) v(INN) v(rdy)
  tran 1n 2u
  let vdiff = v(inp) - v(inn)

  * OUT right 50 ns after RDY and before each swap, then the delays of both swaps
  meas tran ready when v(rdy)=$&half rise=1
  let first_check = ready + 50n
  meas tran out_ready find v(out) at=$&first_check
  meas tran out_first find v(out) at=0.99u
  meas tran out_second find v(out) at=1.49u
  meas tran out_last find v(out) at=1.99u
  let expected = $sign gt 0
  let errors = errors + ((out_ready gt half) ne expected) + ((out_first gt half) ne expected)
  let errors = errors + ((out_second gt half) eq expected) + ((out_last gt half) ne expected)
  if $sign > 0
    meas tran tpd_swap trig vdiff val=0 td=0.9u fall=1 targ v(out) val=$&half td=0.9u fall=1
    meas tran tpd_back trig vdiff val=0 td=1.4u rise=1 targ v(out) val=$&half td=1.4u rise=1
  else
    meas tran tpd_swap trig vdiff val=0 td=0.9u rise=1 targ v(out) val=$&half td=0.9u rise=1
    meas tran tpd_back trig vdiff val=0 td=1.4u fall=1 targ v(out) val=$&half td=1.4u fall=1
  end
  let tpd_ns = max(tpd_ns, max(tpd_swap, tpd_back) * 1e9)
  destroy all
end
print errors tpd_ns
.endc
.end
