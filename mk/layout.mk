# Sampler and OTA layouts from their klayout.db scripts

PYTHON_EXE ?= python3
LAYOUT_GDS := build/layout/sampler.gds
OTA_GDS := build/layout/ota.gds
OTA_CHANNEL := build/extracted/ota_channel.spice

.PHONY: layout layout-image
layout: $(LAYOUT_GDS) $(OTA_GDS) $(OTA_CHANNEL)

$(LAYOUT_GDS): layout/sampler.py layout/kit.py
	$(PYTHON_EXE) layout/sampler.py --gds $@

$(OTA_GDS): layout/ota.py layout/kit.py
	$(PYTHON_EXE) layout/ota.py --gds $@

# pictures for the documents, committed
layout-image: layout/sampler.py layout/ota.py layout/kit.py
	$(PYTHON_EXE) layout/sampler.py --gds $(LAYOUT_GDS) --png doc/sampler_layout.png
	$(PYTHON_EXE) layout/ota.py --gds $(OTA_GDS) --png doc/ota_layout.png

# The channel simulates the OTA's extraction with its parallel fingers merged, as LVS merges them,
# which costs 5% of CPU over the schematic where Magic's finger-by-finger netlist cost 20%.
$(OTA_CHANNEL): $(OTA_GDS) scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/ota.toml ota
	$(PYTHON) scripts/merge_fingers.py build/extracted/ota.spice --out $@

# sign-off reads the drawn sampler and OTA
signoff: layout

# capacitor totals and ratio errors of the extracted array
.PHONY: sampler-caps
sampler-caps: layout
	signoff extract signoff/sampler.toml sampler
	python3 scripts/sampler_caps.py build/extracted/sampler.spice
