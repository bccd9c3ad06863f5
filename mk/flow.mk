# Logic through the stock OpenROAD flow

PYTHON ?= python3

# place and route into build/flow, then print the bench's figures
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py
