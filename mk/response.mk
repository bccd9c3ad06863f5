# Swept response against the formula and the model, outside CI

RESPONSE_OUT ?= build/response

.PHONY: response

# the tone groups on the transistors and every tone on the model at tt, two runs at a time
response: rtl layout
	$(PYTHON) scripts/response.py --corner tt --jobs 2 --out $(RESPONSE_OUT) --png doc/response_tt.png
