flutail model bench, stage 2 and restorer
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.include $ROOT/benches/model_blocks.inc

* input held at the trip point; a current of the first stage's signal at
* 20 mV (amp) drives d2 up through balance and back, which gives the
* charge capacitance of d2 on each side of balance and the stage delays
Vdiff vdiff 0 {trip}
Vshape shape 0 dc -1 pwl(0 -1 20n -1 21n 1 220n 1 221n -1)
Bstep 0 d2 i = {amp} * v(shape)

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 300n
wrdata stage2.txt v(shape) v(d2) v(out)
.endc
.end
