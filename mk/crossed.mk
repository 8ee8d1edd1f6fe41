# ------------------------------------------------------------------
# crossed.mk: block benches at the crossed corners
# ------------------------------------------------------------------

CROSSED         := tests/cases/crossed.toml
CROSSED_CORNERS := fs_cold_low,sf_cold_low,fs_hot_high,sf_hot_high,ff_hot_low,ss_cold_high,ss_cold_rclow,ff_hot_rchigh
CROSSED_BENCHES := stability startup frontend backend
CROSSED_JOBS    ?= 4

.PHONY: crossed

# Outside CI: eight corners of four block benches take about 100 CPU-minutes.
# Every bench runs even where an earlier one misses a row, and the target
# fails at the end if any did.
crossed: all
	@status=0; for bench in $(CROSSED_BENCHES); do \
		signoff sim $(CROSSED) $$bench --corner $(CROSSED_CORNERS) \
			-j $(CROSSED_JOBS) --out $(BUILD)/crossed/$$bench || status=1; \
	done; exit $$status
