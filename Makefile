PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SHELL := /bin/bash
comma := ,

# LOGIC
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(HD_LIB)/spice/sky130_fd_sc_hd.spice
CELL_VERILOG := $(HD_LIB)/verilog/primitives.v $(HD_LIB)/verilog/sky130_fd_sc_hd.v
LOGIC_DIR := build/logic

.PHONY: logic logic-test

logic: build/control_cells.spice $(LOGIC_DIR)/control_cosim.vvp

$(LOGIC_DIR)/control.json $(LOGIC_DIR)/control.v &: rtl/control.sv
	mkdir -p $(LOGIC_DIR)
	yosys -q -l $(LOGIC_DIR)/yosys.log -p "read_slang $<; synth -top control -flatten; \
		dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
		stat -liberty $(LIBERTY); write_verilog -noattr $(LOGIC_DIR)/control.v; \
		write_json $(LOGIC_DIR)/control.json"

# The sequencer in kit cells, judged alone by the control_tran bench.
build/control_cells.spice: $(LOGIC_DIR)/control.json scripts/write_logic_spice.py
	$(PYTHON) scripts/write_logic_spice.py --cells $(CELL_SPICE) --name control_cells $< $@

# The sequencer's RTL for d_cosim in the whole-circuit benches (spice/control_cosim.spice).
$(LOGIC_DIR)/control_cosim.vvp: rtl/sim/control_cosim.sv rtl/control.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $@ rtl/sim/control_cosim.sv rtl/control.sv

# The bench runs on the RTL and again on the synthesised cells.
logic-test: rtl/control.sv tests/logic/tb_control.sv $(LOGIC_DIR)/control.v
	iverilog -g2012 -o $(LOGIC_DIR)/tb_rtl.vvp tests/logic/tb_control.sv rtl/control.sv
	vvp -n $(LOGIC_DIR)/tb_rtl.vvp | tee $(LOGIC_DIR)/tb_rtl.log
	grep -qx 'unknown_outputs = 0' $(LOGIC_DIR)/tb_rtl.log
	grep -qx 'sequence_failures = 0' $(LOGIC_DIR)/tb_rtl.log
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(LOGIC_DIR)/tb_gates.vvp \
		tests/logic/tb_control.sv $(LOGIC_DIR)/control.v $(CELL_VERILOG)
	vvp -n $(LOGIC_DIR)/tb_gates.vvp | tee $(LOGIC_DIR)/tb_gates.log
	grep -qx 'unknown_outputs = 0' $(LOGIC_DIR)/tb_gates.log
	grep -qx 'sequence_failures = 0' $(LOGIC_DIR)/tb_gates.log

# VERILOG-A MODEL
# Every simulation of the configuration loads these, so each target that runs signoff needs them.
MODEL_OSDI := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: model
model: $(MODEL_OSDI)

build/model/%.osdi: model/%.va model/gm_law.vams
	mkdir -p build/model
	openvaf $< -o $@

# Records on the model, outside CI: THD against amplitude and a 64-period spectrum at each
# corner, into build/model_records. Each corner's model bench runs first, because the records
# take its fitted cards; every corner runs even where one fails, and the exit status comes last.
.PHONY: model-records
model-records: model
	status=0; \
	for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/tarlin.toml model --corner $$corner --samples 0 || status=1; \
		$(PYTHON) benches/model_records.py --corner $$corner || status=1; \
	done; \
	exit $$status

# SIGN-OFF
# The unknown-output count of the gate-level run is the figure the logic_reset row reads.
.PHONY: logic-reset
logic-reset: logic-test
	grep -x 'unknown_outputs = [0-9]*' $(LOGIC_DIR)/tb_gates.log

# Figures of the review findings R5 and R6 that have no bound: M1 flicker density,
# each device group's share of a unit cell's noise, and the amplifier tail currents.
.PHONY: review-figures
review-figures: model
	signoff sim signoff/tarlin.toml gm_noise --corner tt --samples 0
	signoff sim signoff/tarlin.toml gm_ac --corner tt --samples 0

# Re-lock after mode changes at tt, outside CI: about ten whole-filter transients.
.PHONY: mode-changes
mode-changes: logic model
	signoff sim signoff/tarlin.toml mode_changes --corner tt --samples 0

# Each block's shortest bench once at the crossings of the operating ranges, outside CI,
# into doc/crossings.rst. One signoff sim a corner, so that each verdict names its corner.
# The table is written even where a run fails; the exit status comes last.
CROSSING_BENCHES := devices_op,gm_ac,cm_loop,gm_loop,buffer_thd,biquad_ac,bias_startup,control_tran,tune_lock,tune_lock_1k,loops,startup,filter_10k,filter_1k
CROSSING_CORNERS := ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high
CROSSING_JOBS ?= 4

.PHONY: crossings
crossings: logic model
	status=0; rm -rf build/crossings; mkdir -p build/crossings; \
	for corner in $(subst $(comma), ,$(CROSSING_CORNERS)); do \
		signoff sim crossings/tarlin_crossings.toml $(subst $(comma), ,$(CROSSING_BENCHES)) -j $(CROSSING_JOBS) \
			--corner $$corner --samples 0 --out build/crossings/$$corner 2>&1 | tee build/crossings/$$corner.log; \
		[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	$(PYTHON) scripts/crossings_table.py build/crossings doc/crossings.rst \
		--benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS) \
		--run "make crossings at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches || echo ' with uncommitted changes')" \
		|| status=1; \
	exit $$status

.PHONY: test run plots clean
test: logic model
	$(PYTHON) -m pytest -q tests
	signoff run signoff/tarlin.toml

# Main job: the whole filter at the typical corner in both ranges, then the plots.
# Both ranges run and the plots are written even where a row misses; the exit status comes last.
run: logic model
	status=0; \
	signoff sim signoff/tarlin.toml filter_10k --corner tt --samples 0 || status=1; \
	signoff sim signoff/tarlin.toml filter_1k --corner tt --samples 0 || status=1; \
	$(PYTHON) scripts/plots.py build/signoff/tarlin.sim.filter_10k/spec/filter_10k/tt \
		build/signoff/tarlin.sim.filter_1k/spec/filter_1k/tt doc/plots || status=1; \
	exit $$status

clean:
	rm -rf build
