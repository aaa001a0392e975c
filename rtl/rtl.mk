# Controller RTL: lint, testbench, synthesis check and the d_cosim library

RTL_DIR     := rtl
COSIM_DIR   := build/cosim
RTL_BUILD   := build/rtl
RTL_SOURCES := $(RTL_DIR)/sar_ctrl.sv $(RTL_DIR)/sar_reset_weights.svh

.PHONY: cosim rtl-lint rtl-test rtl-synth ctrl-reset ctrl-bench

cosim: $(COSIM_DIR)/sar_ctrl_cosim.so

# vlnggen names its library after the first argument ending in .v and always exits with 0,
# so the wrapper is linked under a .v name and the library is checked for afterwards.
$(COSIM_DIR)/sar_ctrl_cosim.so: $(RTL_DIR)/sar_ctrl_cosim.sv $(RTL_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../$(RTL_DIR)/sar_ctrl_cosim.sv $(COSIM_DIR)/sar_ctrl_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -sv --top-module sar_ctrl_cosim -I../../$(RTL_DIR) \
		../../$(RTL_DIR)/sar_ctrl.sv sar_ctrl_cosim.v > vlnggen.log 2>&1
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

rtl-lint:
	verilator --lint-only -Wall -I$(RTL_DIR) --top-module sar_ctrl_cosim \
		$(RTL_DIR)/sar_ctrl_cosim.sv $(RTL_DIR)/sar_ctrl.sv

rtl-test: rtl-lint cosim
	mkdir -p $(RTL_BUILD)
	cd tests/rtl && ngspice -b cosim_frames.cir > ../../$(RTL_BUILD)/cosim_frames.log 2>&1 \
		|| { cat ../../$(RTL_BUILD)/cosim_frames.log; exit 1; }
	grep -E '^(samp.* expected|valid rises|strobes in|dither d0|code msb|code_held at|cosim_frames:)' $(RTL_BUILD)/cosim_frames.log
	iverilog -g2012 -Wall -I$(RTL_DIR) -o $(RTL_BUILD)/sar_ctrl_tb.vvp \
		tests/rtl/sar_ctrl_tb.sv $(RTL_DIR)/sar_ctrl.sv
	vvp -n $(RTL_BUILD)/sar_ctrl_tb.vvp > $(RTL_BUILD)/sar_ctrl_tb.log; cat $(RTL_BUILD)/sar_ctrl_tb.log
	grep -q '^[1-9][0-9]* passed, 0 failed$$' $(RTL_BUILD)/sar_ctrl_tb.log

# Reset test in Icarus, the ctrl_reset bench of signoff/adc.toml
ctrl-reset:
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -I$(RTL_DIR) -o $(RTL_BUILD)/sar_ctrl_reset_tb.vvp \
		tests/rtl/sar_ctrl_reset_tb.sv $(RTL_DIR)/sar_ctrl.sv
	vvp -n $(RTL_BUILD)/sar_ctrl_reset_tb.vvp

# abc can hang with a long TMPDIR
rtl-synth:
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/yosys.log \
		-p "read_slang $(RTL_DIR)/sar_ctrl.sv; synth -top sar_ctrl; stat"
	grep -E '^ +[0-9]+ +cells' $(RTL_BUILD)/yosys.log | tail -1

# Controller testbench around the real-number blocks, the ctrl_bench bench of signoff/adc.toml
CTRL_BENCH := build/ctrl_bench
CTRL_BENCH_SOURCES := $(RTL_SOURCES) model/sampler_model.sv model/array_model.sv \
	model/comparator_model.sv model/ctrl_bench.sv

ctrl-bench: $(CTRL_BENCH)/Vctrl_bench
	@start=$$(date +%s); $(CTRL_BENCH)/Vctrl_bench +verilator+quiet; status=$$?; \
		echo "run time $$(($$(date +%s) - start)) s"; exit $$status

$(CTRL_BENCH)/Vctrl_bench: $(CTRL_BENCH_SOURCES)
	rm -rf $(CTRL_BENCH)
	mkdir -p $(CTRL_BENCH)
	verilator --binary --timing --build-jobs 1 -O3 -I$(RTL_DIR) \
		--top-module ctrl_bench --Mdir $(CTRL_BENCH) $(filter %.sv,$^) > $(CTRL_BENCH)/build.log 2>&1 \
		|| { cat $(CTRL_BENCH)/build.log; exit 1; }
