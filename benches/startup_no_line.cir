flutail start-up bench without a bias line

.include $ROOT/benches/startup.inc
.end
