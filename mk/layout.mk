# Sampler layout from its klayout.db script

PYTHON_EXE ?= python3
LAYOUT_GDS := build/layout/sampler.gds

.PHONY: layout layout-image
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/sampler.py layout/kit.py
	$(PYTHON_EXE) layout/sampler.py --gds $@

# picture for the documents, committed
layout-image: layout/sampler.py layout/kit.py
	$(PYTHON_EXE) layout/sampler.py --gds $(LAYOUT_GDS) --png doc/sampler_layout.png

# sign-off reads the drawn sampler
signoff: layout

# capacitor totals and ratio errors of the extracted array
.PHONY: sampler-caps
sampler-caps: layout
	signoff extract signoff/sampler.toml sampler
	python3 scripts/sampler_caps.py build/extracted/sampler.spice
