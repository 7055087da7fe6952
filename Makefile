RTL := rtl/acquire.sv rtl/clock_gate.sv rtl/reset_release.sv
COSIM_RTL := rtl/acquire_cosim.sv
BUILD := build
COSIM_DIR := $(BUILD)/cosim
COSIM_LIBRARY := $(COSIM_DIR)/acquire_cosim.so
CONFIG := signoff/assilo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all cosim layout lint logic flow unit demo crossings test mismatch-corners model-corners model-records datasheet clean

# the demo and the tests build through this target
all: cosim layout

cosim: $(COSIM_LIBRARY)

# vlnggen names its output after the first argument ending in .v and ignores .sv names,
# so the wrapper is linked in under a .v name and Verilator is told that .v is SystemVerilog.
$(COSIM_LIBRARY): $(COSIM_RTL) $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../$(COSIM_RTL) $(COSIM_DIR)/acquire_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- +systemverilogext+v --top-module acquire_cosim \
		acquire_cosim.v $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || (tail -40 vlnggen.log; exit 1)
	test -f $(COSIM_LIBRARY) || (tail -40 $(COSIM_DIR)/vlnggen.log; exit 1)

LAYOUT := $(BUILD)/layout/assilo_core.gds $(BUILD)/layout/tail_dac.gds $(BUILD)/layout/tail_dac_parallel.spice
PYTHON_EXE ?= python3

layout: $(LAYOUT)

$(BUILD)/layout/assilo_core.gds: layout/core.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/core.py $@

$(BUILD)/layout/tail_dac.gds: layout/tail_dac.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/tail_dac.py $@

# The DAC is simulated from Magic's netlist with its parallel fingers merged, which runs about five
# times faster than one device per finger and gives the same figures. A layout that does not match
# its schematic leaves no merged netlist rather than stopping the build, so that signoff's lvs check
# reports it and every bench on the DAC fails for want of the netlist.
$(BUILD)/layout/tail_dac_parallel.spice: $(BUILD)/layout/tail_dac.gds layout/parallel.py
	rm -f $@ $(BUILD)/layout/tail_dac.spice
	signoff extract signoff/tail_dac.toml tail_dac -D parallel= --out $(BUILD)/layout/extract --to $(BUILD)/layout \
		|| echo "tail_dac: the layout does not match its schematic, no merged netlist written"
	test ! -f $(BUILD)/layout/tail_dac.spice || $(PYTHON) layout/parallel.py $(BUILD)/layout/tail_dac.spice $@

lint:
	yosys -q -p "read_slang $(RTL); synth -top acquire"
	verilator --lint-only -Wall --top-module acquire $(RTL)
	verilator --lint-only -Wall --top-module acquire_cosim $(COSIM_RTL) $(RTL)

# The logic and flow benches of signoff/assilo.toml, on their own. signoff runs them in CI.
logic:
	tests/run_logic.sh

flow:
	flow/run.sh

unit:
	$(PYTHON) -m unittest discover -s tests -p "test_*.py"

# ngspice writes its progress line only when the run ends, so the demo reports the minutes spent
# against the expected total every 30 s, for at most four hours, and then waits for the run.
DEMO_DIR := $(BUILD)/demo
DEMO_UPDATES := 480
DEMO_STOP := $(shell awk '$$1 == "tran" {print $$3}' benches/system.sp)
DEMO_MINUTES := 15

demo: all
	@echo "system bench at tt: $(DEMO_STOP)s of the whole circuit, about $(DEMO_MINUTES) minutes on one core"
	@rm -rf $(DEMO_DIR); mkdir -p $(DEMO_DIR); start=$$(date +%s); \
	signoff sim $(CONFIG) system --corner tt --samples 0 --out $(DEMO_DIR) > $(DEMO_DIR).log 2>&1 & run=$$!; \
	for update in $$(seq $(DEMO_UPDATES)); do \
		sleep 30; kill -0 $$run 2>/dev/null || break; \
		echo "running for $$(( ($$(date +%s) - start) / 60 )) of about $(DEMO_MINUTES) min"; \
	done; \
	wait $$run; status=$$?; cat $(DEMO_DIR).log; \
	echo "demo took $$(( ($$(date +%s) - start) / 60 )) min"; exit $$status

# Each block's shortest bench at the crossings of the supply, temperature and passive ranges,
# outside CI. The figures land in $(BUILD)/crossings/spec/table.md and values.csv.
CROSSINGS_CONFIG := crossings/assilo_crossings.toml
CROSSINGS_CORNERS := ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high
CROSSINGS_BENCHES := comparator tail_dac tail_dac_wake powerdown wake pushing lock
CROSSINGS_JOBS ?= 3

crossings: layout
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 \
		-j $(CROSSINGS_JOBS) --out $(BUILD)/crossings

test: all lint unit
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# The dac bench with twenty mismatch samples at the slow and fast corners takes about 2.3 CPU hours
# (42 runs of 2 to 4.5 minutes), so it stays out of CI. Each sample's figures are listed from its own log.
MISMATCH_DIR := $(BUILD)/mismatch_corners
MISMATCH_FIGURES := f_code0_mhz f_code2_mhz f_code29_mhz f_code31_mhz max_step_pct

mismatch-corners: layout
	@rm -f $(MISMATCH_DIR)/samples.txt
	@status=0; \
	signoff sim $(CONFIG) dac --corner ss_cold,ff_hot --samples 20 -j 3 --out $(MISMATCH_DIR) || status=1; \
	for run in $(MISMATCH_DIR)/spec/dac/*_sample_*; do \
		line=$$(basename $$run); \
		for name in $(MISMATCH_FIGURES); do \
			value=$$(sed -n "s/^$$name = //p" $$run/post.log); \
			test -n "$$value" || { echo "$$run: no $$name"; exit 1; }; \
			line="$$line $$value"; \
		done; \
		echo "$$line" >> $(MISMATCH_DIR)/samples.txt; \
	done; \
	test -s $(MISMATCH_DIR)/samples.txt || exit 1; \
	echo "run $(MISMATCH_FIGURES)"; \
	sort -V $(MISMATCH_DIR)/samples.txt; \
	exit $$status

# The model bench at the three corners, outside CI, writes the parameter lists that
# model/corners.svh holds for the logic's bench and the model records (about 30 CPU minutes).
MODEL_RUN := $(BUILD)/model_run

model-corners: layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out $(MODEL_RUN)
	$(PYTHON) model/write_corners.py --run $(MODEL_RUN) --output model/corners.svh

# Frequency against code and supply, read from the model's OUT, and the lock range against code,
# at each corner's parameters in model/corners.svh.
MODEL_RECORDS := $(BUILD)/model_records

model-records: model/corners.svh model/records_bench.sv model/assilo_model.sv
	rm -rf $(MODEL_RECORDS)
	mkdir -p $(MODEL_RECORDS)
	iverilog -g2012 -Wall -I model -o $(MODEL_RECORDS)/records_bench.vvp -s records_bench \
		model/records_bench.sv model/assilo_model.sv
	vvp -n $(MODEL_RECORDS)/records_bench.vvp +out=$(MODEL_RECORDS) | tee $(MODEL_RECORDS)/records_bench.log
	grep -q "^failures = 0$$" $(MODEL_RECORDS)/records_bench.log
	for corner in tt ss_cold ff_hot; do \
		test $$(wc -l < $(MODEL_RECORDS)/$${corner}_frequency.csv) -eq 161 || exit 1; \
		test $$(wc -l < $(MODEL_RECORDS)/$${corner}_lock_range.csv) -eq 33 || exit 1; \
	done

# The datasheet's curves, outside CI: the dac, wake and pushing benches at the three corners (about
# 55 CPU minutes), then one plot from each bench's run folder and one from the model's lock-range
# records, which `make model-records` writes into $(MODEL_RECORDS). A missing run or record fails.
DATASHEET_DIR := $(BUILD)/datasheet
DATASHEET_JOBS ?= 3
MODEL_RECORDS := $(BUILD)/model_records

datasheet: layout
	@status=0; \
	for bench in dac wake pushing; do \
		rm -rf $(DATASHEET_DIR)/$$bench; \
		signoff sim $(CONFIG) $$bench --corner tt,ss_cold,ff_hot --samples 0 -j $(DATASHEET_JOBS) \
			--out $(DATASHEET_DIR)/$$bench || status=1; \
	done; \
	$(PYTHON) doc/plot_trim.py $(DATASHEET_DIR)/dac doc/trim_frequency.png || status=1; \
	$(PYTHON) doc/plot_wake.py $(DATASHEET_DIR)/wake doc/wake.png || status=1; \
	$(PYTHON) doc/plot_pushing.py $(DATASHEET_DIR)/pushing doc/supply_pushing.png || status=1; \
	$(PYTHON) doc/plot_lock_range.py $(MODEL_RECORDS) doc/lock_range.png || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
