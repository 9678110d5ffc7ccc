flutail function bench
.include $ROOT/benches/func_dut.inc

* bias current and calibration reference, settled before EN
Ibias 0 IBIAS 1u
Vcm vcm_src 0 0.8
Rcm vcm_src VCM 1k

.include $ROOT/benches/func_run.inc
.end
