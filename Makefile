RTL := rtl/acquire.sv rtl/clock_gate.sv rtl/reset_release.sv
COSIM_RTL := rtl/acquire_cosim.sv
BUILD := build
COSIM_DIR := $(BUILD)/cosim
COSIM_LIBRARY := $(COSIM_DIR)/acquire_cosim.so
LOGIC_TEST := $(BUILD)/tests/acquire_test.vvp
CONFIG := signoff/assilo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all cosim layout lint logic-test unit demo test mismatch-corners clean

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

LAYOUT := $(BUILD)/layout/assilo_core.gds
PYTHON_EXE ?= python3

layout: $(LAYOUT)

$(LAYOUT): layout/core.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/core.py $@

lint:
	yosys -q -p "read_slang $(RTL); synth -top acquire"
	verilator --lint-only -Wall --top-module acquire $(RTL)
	verilator --lint-only -Wall --top-module acquire_cosim $(COSIM_RTL) $(RTL)

$(LOGIC_TEST): tests/acquire_test.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s acquire_test tests/acquire_test.sv $(RTL)

logic-test: $(LOGIC_TEST)
	vvp -n $< | tee $(BUILD)/tests/acquire_test.log
	grep -q "^failures = 0$$" $(BUILD)/tests/acquire_test.log

unit:
	$(PYTHON) -m unittest discover -s tests -p "test_*.py"

demo: cosim
	signoff sim $(CONFIG) system --corner tt --samples 0

test: cosim layout lint logic-test unit
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# The dac bench with ten mismatch samples at the slow and fast corners takes about 40 CPU
# minutes, so it stays out of CI. Each sample's figures are listed from its own log.
MISMATCH_DIR := $(BUILD)/mismatch_corners
MISMATCH_FIGURES := f_code0_mhz f_code2_mhz f_code29_mhz f_code31_mhz max_step_pct

mismatch-corners:
	@rm -f $(MISMATCH_DIR)/samples.txt
	@status=0; \
	signoff sim $(CONFIG) dac --corner ss_cold,ff_hot --samples 10 -j 3 --out $(MISMATCH_DIR) || status=1; \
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

clean:
	rm -rf $(BUILD)
