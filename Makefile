# Baolift make targets

PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: startup sizing test signoff check crossings layout layout-plot

# Start-up of the whole circuit at typical
startup:
	signoff sim signoff/baolift.toml startup --corner tt --samples 0

# Pump sizes from the charge-conservation analysis
sizing:
	$(PYTHON) -m baolift.sizing

# Pump core layout: build/layout/baolift_core.gds and its .mag cells
layout:
	$(MAGIC) layout/baolift_core.tcl

# Plot of the core layout, doc/baolift_core_layout.png (generated, committed)
layout-plot: layout
	$(PYTHON_EXE) layout/plot_core.py

# Python tests
test:
	$(PYTHON) -m pytest -v tests

# Sign-off of every configuration
signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
		tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	done

check: sizing test layout signoff
