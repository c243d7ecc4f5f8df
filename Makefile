# Baolift make targets

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: startup sizing test signoff check crossings

# Start-up of the whole circuit at typical
startup:
	signoff sim signoff/baolift.toml startup --corner tt --samples 0

# Pump sizes from the charge-conservation analysis
sizing:
	$(PYTHON) -m baolift.sizing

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

check: sizing test signoff
