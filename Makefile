# Baolift make targets

PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: startup sizing test signoff check crossings modes layout layout-plot extract logic \
	power-up model-records trim-records datasheet-runs datasheet

# Start-up of the whole circuit at typical
startup:
	signoff sim signoff/baolift.toml startup --corner tt --samples 0

# Pump sizes from the charge-conservation analysis
sizing:
	$(PYTHON) -m baolift.sizing

# Pump core layout: build/layout/baolift_core.gds and its .mag cells
layout:
	$(MAGIC) layout/baolift_core.tcl

# Extracted core for the whole-circuit benches, with its fingers merged
# (build/layout/baolift_core.sim.spice, generated)
extract: layout
	signoff extract signoff/baolift_core.toml baolift_core
	$(PYTHON) -m baolift.fingers build/extracted/baolift_core.spice build/layout/baolift_core.sim.spice

# Plot of the core layout, doc/baolift_core_layout.png (generated, committed)
layout-plot: layout
	$(PYTHON_EXE) layout/plot_core.py

# Control logic through the stock flow, then its gate-level netlist
# (build/ctrl/baolift_ctrl.spice, generated)
logic:
	bash flow/run.sh build/flow
	$(PYTHON) -m baolift.gatelevel rtl/baolift_ctrl.sv \
		build/flow/results/sky130hd/baolift_ctrl/base/final_cells.v build/ctrl/baolift_ctrl.spice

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

check: sizing test extract logic signoff

# Block benches at the crossings of the ranges, outside CI
CROSSING_CORNERS := ss_cold_hv ff_hot_lv ss_cold_rc_high ss_hot_rc_high ff_hot_rc_low
CROSSING_BENCHES := divider comparator clkgate clkgen rail rail_load
crossings:
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		echo "signoff sim crossings/baolift_crossings.toml $$bench --corner $$corner --samples 0"; \
		signoff sim crossings/baolift_crossings.toml $$bench --corner $$corner --samples 0 \
			> build/crossings/$$bench.$$corner.log 2>&1; \
		grep "^$$bench $$corner:\|^row " build/crossings/$$bench.$$corner.log; \
	done; done

# Mode sequences of the whole circuit, outside CI
MODE_CORNERS ?= ff_hot
MODE_BENCHES := startup_code0 startup_code31 en_early clk_stop load_release vdd_ramp
modes:
	@mkdir -p build/crossings
	@for corner in $(MODE_CORNERS); do for bench in $(MODE_BENCHES); do \
		echo "signoff sim crossings/baolift_crossings.toml $$bench --corner $$corner --samples 0"; \
		signoff sim crossings/baolift_crossings.toml $$bench --corner $$corner --samples 0 \
			> build/crossings/$$bench.$$corner.log 2>&1; \
		grep "^$$bench $$corner:" build/crossings/$$bench.$$corner.log; \
	done; done

# Start-up after a 20 ns vdd ramp at ss_cold, with en raised at several waits after the ramp,
# outside CI: the least wait from power-up to en of the datasheet
POWER_UP_WAITS := 1u,2u,2.5u,3u,4u
power-up:
	@mkdir -p build/crossings
	signoff sim crossings/baolift_crossings.toml power_up --corner ss_cold --samples 0 \
		--at en_wait=$(POWER_UP_WAITS) -j 5 --out build/crossings/power_up \
		> build/crossings/power_up.log 2>&1; grep "^power_up " build/crossings/power_up.log

# Long records on the model, outside CI: the model bench at every corner, two at a time,
# then 1 ms of ripple with comparator noise at 0, 100 and 200 uA from each run's parameters
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
model-records:
	@mkdir -p build/model
	@printf '%s\n' $(MODEL_CORNERS) | xargs -P 2 -I CORNER sh -c '\
		echo "signoff sim signoff/baolift.toml model --corner CORNER --samples 0 -j 1 --out build/model/CORNER"; \
		signoff sim signoff/baolift.toml model --corner CORNER --samples 0 -j 1 --out build/model/CORNER \
			> build/model/CORNER.log 2>&1; \
		grep "^model CORNER:" build/model/CORNER.log'
	$(PYTHON) -m baolift.records ripple $(MODEL_CORNERS)

# Trim yield over 1000 model parts drawn from the sigmas of the trim_yield bench's 30 samples
trim-records:
	@mkdir -p build/model
	signoff sim signoff/baolift.toml trim_yield --corner tt --samples 30 -j 2 --out build/model/trim \
		> build/model/trim.log 2>&1; grep "^trim_yield\|^row " build/model/trim.log
	$(PYTHON) -m baolift.records trim build/model/trim

# Waveform runs for the datasheet's plots, outside CI, two at a time
# signoff sim exits non-zero on a missed row too, so a run counts as done when the log
# holds the bench's figures, and the plots need nothing more.
DATASHEET_RUNS := startup:tt startup:ss_cold startup:ss_hot startup:ff_hot ripple:tt
datasheet-runs: extract
	@mkdir -p build/datasheet
	@git rev-parse --short HEAD > build/datasheet/commit
	@echo $(DATASHEET_RUNS) | tr ' ' '\n' | tr ':' ' ' | xargs -P 2 -L 1 sh -c '\
		log=build/datasheet/$${0}_$$1.log; \
		echo "signoff sim signoff/baolift.toml $$0 --corner $$1 --samples 0 --out build/datasheet/$${0}_$$1"; \
		signoff sim signoff/baolift.toml $$0 --corner $$1 --samples 0 -j 1 \
			--out build/datasheet/$${0}_$$1 > $$log 2>&1; \
		grep "^$$0 $$1: [a-z_]*=" $$log \
			|| { echo "$$0 $$1 did not run, see $$log"; exit 255; }'

# User guide doc/datasheet.rst and its plots, from the last sign-off and the waveform runs
datasheet:
	$(PYTHON) -m baolift.datasheet $(if $(COMMIT),--commit $(COMMIT)) $(if $(LEAVE_OUT),--leave-out $(LEAVE_OUT))
