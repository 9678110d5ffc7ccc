flutail start-up bench

* the bias line at its largest
Cline IBIAS 0 2p

.include $ROOT/benches/startup.inc
.end
