# Rapsic front end

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all main test setup pytest signoff pending mismatch offset-agreement review strobe-shift operation datasheet-plots cpu-rate ci-cost profile requests clean

all: main

include mk/rtl.mk
include mk/crossings.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk
include mk/array.mk
include mk/response.mk

# main job: the whole IP at tt, the spectrum of the thd run and the alias run's tones
main: setup rtl layout
	$(SIGNOFF) sim signoff/rapsic.toml thd alias --corner tt -j 2 --out build/main
	$(PYTHON) scripts/plot_spectrum.py build/main/spec/thd/tt build/main/spec/alias/tt build/plots/spectrum_tt.png

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: setup rtl pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

# every configuration, whole, side by side
signoff: rtl
	@rm -rf build/logs && mkdir -p build/logs
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		echo "== $(SIGNOFF) run $$config, log in build/logs/$$name.log"; \
		( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		echo "== $(SIGNOFF) run $$config"; \
		cat build/logs/$$name.log; \
		code=$$(cat build/logs/$$name.status 2>/dev/null || echo missing); \
		echo "== exit status $$code"; \
		[ "$$code" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# offset, comparator offset and DAC step of 40 mismatch seeds at ss_cold, with the worst seed for the calibrate bench
mismatch: rtl layout
	$(PYTHON) scripts/mismatch.py --corner ss_cold --samples 40 --out-record tests/cases/mismatch_ss_cold.toml --out-worst tests/cases/worst_seed.toml

# offset before trim from the short deck and from the channel deck with the logic, worst seed and seed 7 at ss_cold
offset-agreement: rtl layout
	$(SIGNOFF) sim signoff/rapsic.toml offset_agreement --corner ss_cold --out build/offset_agreement

# runs that the design review asks for, outside CI
review: rtl layout
	$(PYTHON) scripts/review.py

# calibration at ss_cold with the comparator strobe moved 1 us late and early, each patched into a copy
strobe-shift: rtl layout
	$(PYTHON) scripts/strobe_shift.py

# clock stop and reset pulse while running, and the settled interval inside valid, at tt
operation: rtl layout
	$(SIGNOFF) sim signoff/rapsic.toml operation --corner tt --out build/operation

# model response and the yield run's residuals, from the last signoff run
datasheet-plots: model
	$(PYTHON) scripts/plot_model.py --run build/signoff/rapsic --out doc

# CPU time of a full-channel transient per simulated ms, against the fixed yardstick deck
cpu-rate: rtl layout
	$(PYTHON) scripts/cpu_rate.py

# time points, Newton iterations and CPU split of 200 us of the channel at tt, with the logic and from sources
profile: rtl layout
	$(SIGNOFF) sim signoff/rapsic.toml profile profile_sourced --corner tt --out build/profile
	@for bench in profile profile_sourced; do echo "== $$bench"; cat build/profile/spec/$$bench/tt/post.log; done

# the logic's requests of a calibrated channel, for decks that skip the search (committed)
requests:
	$(PYTHON) scripts/requests.py --stop 1.7e-3

# CPU time of `make test` by configuration and bench, sampled from its processes
ci-cost:
	$(PYTHON) scripts/cpu_watch.py --out build/ci_cost.tsv -- $(MAKE) test

clean:
	rm -rf build
