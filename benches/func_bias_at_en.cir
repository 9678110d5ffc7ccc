flutail function bench, bias and calibration reference switched with EN
.include $ROOT/benches/func_dut.inc

* bias current at the pin rule's slowest, rising from 0 at the EN edge
* through the largest line, and the calibration reference on at that edge
Cline IBIAS 0 2p
Ibias 0 IBIAS pwl(0 0 320n 0 520n 0.8u)
Vcm vcm_src 0 pwl(0 0 320n 0 320.1n 0.8)
Rcm vcm_src VCM 1k

.include $ROOT/benches/func_run.inc
.end
