# Range crossings, outside CI

CROSSINGS_CONFIG := crossings/rapsic_crossings.toml
CROSSINGS := ss_cold_hv ff_hot_lv ss_low_rc ff_high_rc
CROSSINGS_BENCHES := gm_cmfb ota_loop phases comparator_offset dac_step startup thd
CROSSINGS_OUT := build/crossings
CROSSINGS_JOBS := 4
CROSSINGS_EMPTY :=
CROSSINGS_SPACE := $(CROSSINGS_EMPTY) $(CROSSINGS_EMPTY)

# every combination of process, temperature, supply and passives, for the THD row
# The four crossings are among them and run thd with their other benches. The hot points at
# 1.62 V keep the least margin, so they come first.
RANGE_POINTS := \
	fs_hot_lv_low_rc fs_hot_lv_high_rc ss_hot_lv_low_rc ss_hot_lv_high_rc \
	ff_hot_lv ff_high_rc sf_hot_lv_low_rc sf_hot_lv_high_rc \
	fs_hot_hv_low_rc fs_hot_hv_high_rc ss_hot_hv_low_rc ss_hot_hv_high_rc \
	ff_hot ff_hot_hv_high_rc sf_hot_hv_low_rc sf_hot_hv_high_rc \
	fs_cold_lv_low_rc fs_cold_lv_high_rc ss_low_rc ss_cold \
	ff_cold_lv_low_rc ff_cold_lv_high_rc sf_cold_lv_low_rc sf_cold_lv_high_rc \
	fs_cold_hv_low_rc fs_cold_hv_high_rc ss_cold_hv_low_rc ss_cold_hv \
	ff_cold_hv_low_rc ff_cold_hv_high_rc sf_cold_hv_low_rc sf_cold_hv_high_rc

.PHONY: crossings

# one sim per job, CROSSINGS_JOBS at once: the crossings' other benches, then thd at every point
# A failed row does not stop the queue: the script records it, and fails only on a run with no figure.
crossings: rtl layout
	@rm -rf $(CROSSINGS_OUT) && mkdir -p $(CROSSINGS_OUT)/logs
	@{ for corner in $(CROSSINGS); do echo "$(subst $(CROSSINGS_SPACE),+,$(filter-out thd,$(CROSSINGS_BENCHES))) $$corner"; done; \
	   for point in $(RANGE_POINTS); do echo "thd $$point"; done; } > $(CROSSINGS_OUT)/jobs
	@xargs -P $(CROSSINGS_JOBS) -L 1 sh -c 'benches=$$(echo $$0 | tr + " "); name=$$1.$$(echo $$0 | tr + _); \
		echo "== $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$benches at $$1"; \
		$(SIGNOFF) sim $(CROSSINGS_CONFIG) $$benches --corner $$1 --samples 0 -j 1 \
			--out $(CROSSINGS_OUT)/$$name > $(CROSSINGS_OUT)/logs/$$name.log 2>&1; \
		echo "signoff sim $$benches at $$1 exited $$?"' < $(CROSSINGS_OUT)/jobs
	$(PYTHON) scripts/crossings.py --config $(CROSSINGS_CONFIG) --runs $(CROSSINGS_OUT)/logs \
		--corners "$(CROSSINGS)" --benches "$(CROSSINGS_BENCHES)" --points "$(RANGE_POINTS)" --doc doc/crossings.md
