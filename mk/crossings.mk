# Range crossings, outside CI

CROSSINGS_CONFIG := crossings/rapsic_crossings.toml
CROSSINGS := ss_cold_hv ff_hot_lv ss_low_rc ff_high_rc
CROSSINGS_BENCHES := gm_cmfb ota_loop phases comparator_offset dac_step startup thd
CROSSINGS_OUT := build/crossings
CROSSINGS_JOBS := 3

.PHONY: crossings

# each block's shortest bench at every crossing, one sim per crossing, then the table
# A failed row does not stop the loop: the script records it, and fails only on a run with no figure.
crossings: rtl layout
	@mkdir -p $(CROSSINGS_OUT)
	@for corner in $(CROSSINGS); do \
		echo "== $(SIGNOFF) sim $(CROSSINGS_CONFIG) at $$corner"; \
		$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner --samples 0 \
			-j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)/$$corner > $(CROSSINGS_OUT)/$$corner.log 2>&1; \
		echo "signoff sim exited $$?"; \
	done
	$(PYTHON) scripts/crossings.py --config $(CROSSINGS_CONFIG) --runs $(CROSSINGS_OUT) \
		--corners "$(CROSSINGS)" --benches "$(CROSSINGS_BENCHES)" --doc doc/crossings.md
