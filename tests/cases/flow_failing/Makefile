finish run:
	@echo "[ERROR GRT-0118] Routing congestion too high."; exit 1
