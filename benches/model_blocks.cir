flutail model bench, block runs
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.include $ROOT/benches/model_blocks.inc

Vdiff vdiff 0 0

* current into d2 for its impedance
Itest 0 d2 dc 0 ac 0

.control
echo "# block runs of the model bench, written by benches/model_blocks.cir" > blocks.txt

* trip point of the code
dc vdiff -60m 60m 2m
meas dc coarse find v(vdiff) when v(out)={vdd/2} cross=1
let low = coarse - 1.2m
let high = coarse + 1.2m
dc vdiff $&low $&high 20u
meas dc fine find v(vdiff) when v(out)={vdd/2} cross=1
set trip = $&fine
echo "trip $trip" >> blocks.txt
destroy all

* d2 at the trip point and 20 mV either side, and the currents
alter vdiff dc = $trip
op
set balance = $&v(d2)
echo "balance $balance" >> blocks.txt
let load = i(vload)
echo "load $&load" >> blocks.txt
echo "dac $&i(vtrim)" >> blocks.txt
let floor = v(xloop.vfl)
echo "floor $&floor" >> blocks.txt
destroy all
let input = $trip - 20m
alter vdiff dc = $&input
op
set level_low = $&v(d2)
echo "level_low $level_low" >> blocks.txt
destroy all
let input = $trip + 20m
alter vdiff dc = $&input
op
set level_high = $&v(d2)
echo "level_high $level_high" >> blocks.txt
destroy all

* d2 against the input, taken at its source behind the 10 kOhm as in the
* step deck, then against a current into d2
alter vdiff dc = $trip
alter vdiff ac = 1
foreach frequency 10 1meg
  ac lin 1 $frequency $frequency
  let response = v(d2) / v(vdiff)
  let f0 = real(frequency)
  let re0 = real(response)
  let im0 = imag(response)
  echo "input $&f0 $&re0 $&im0" >> blocks.txt
  destroy all
end
alter vdiff ac = 0
alter itest ac = 1
foreach frequency 10 1meg
  ac lin 1 $frequency $frequency
  let f0 = real(frequency)
  let re0 = real(v(d2))
  let im0 = imag(v(d2))
  echo "current $&f0 $&re0 $&im0" >> blocks.txt
  destroy all
end
alter itest ac = 0
.endc
.end
