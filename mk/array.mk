# Drawn array: alias rejection on mismatch seeds, outside CI

ALIAS_MISMATCH_OUT ?= build/alias_mismatch

.PHONY: alias-mismatch

# nominal run and two mismatch seeds of the alias deck at tt
alias-mismatch: rtl layout
	$(PYTHON) scripts/alias_mismatch.py --corner tt --seeds 1,2 --out $(ALIAS_MISMATCH_OUT)
