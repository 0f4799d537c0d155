# Logic: lint, self-checking bench, Icarus reset test and the d_cosim library

RTL_SOURCES    := $(sort $(wildcard rtl/*.sv))
RTL_BUILD      := build/rtl
COSIM_BUILD    := build/cosim
COSIM_NAME     ?= sadring_cosim
COSIM_PARAMS   ?=
VERILATOR      ?= verilator
IVERILOG       ?= iverilog
VVP            ?= vvp
NGSPICE        ?= ngspice

.PHONY: rtl-lint rtl-test rtl-reset cosim-lib cosim-check

rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module sadring_logic $(RTL_SOURCES)
	$(VERILATOR) --lint-only -Wall --top-module sadring_cosim benches/cosim/sadring_cosim.sv $(RTL_SOURCES)

# The bench closes the logic around the real-number model at the committed typical
# parameters, and prints failures, listed misses and cases; a non-zero exit marks a
# run that broke.
MODEL_BLOCKS := $(filter-out model/sadring_model_bench.sv,$(sort $(wildcard model/sadring_model_*.sv)))

rtl-test:
	mkdir -p $(RTL_BUILD)/include
	cp model/sadring_params_tt.svh $(RTL_BUILD)/include/sadring_params.svh
	$(VERILATOR) --binary --timing -j 2 --timescale 1ps/1fs --top-module sadring_bench \
	    -Wno-ZERODLY -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC -Wno-REALCVT +incdir+$(RTL_BUILD)/include +incdir+model \
	    --Mdir $(RTL_BUILD)/bench_obj_dir -o sadring_bench \
	    $(RTL_SOURCES) $(MODEL_BLOCKS) tests/rtl/sadring_bench.sv
	$(RTL_BUILD)/bench_obj_dir/sadring_bench

rtl-reset:
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s sadring_reset -o $(RTL_BUILD)/reset.vvp $(RTL_SOURCES) tests/rtl/sadring_reset.sv
	$(VVP) -n $(RTL_BUILD)/reset.vvp

# vlnggen names its output after an argument ending in .v, and ours end in
# .sv, so it writes a bare ".so", which is renamed here.
cosim-lib:
	rm -rf $(COSIM_BUILD)/$(COSIM_NAME)_work
	mkdir -p $(COSIM_BUILD)/$(COSIM_NAME)_work
	cd $(COSIM_BUILD)/$(COSIM_NAME)_work && $(NGSPICE) -b vlnggen -- --top-module sadring_cosim $(COSIM_PARAMS) \
	    $(abspath benches/cosim/sadring_cosim.sv) $(abspath $(RTL_SOURCES))
	test -f $(COSIM_BUILD)/$(COSIM_NAME)_work/.so
	mv $(COSIM_BUILD)/$(COSIM_NAME)_work/.so $(COSIM_BUILD)/$(COSIM_NAME).so

cosim-check:
	$(MAKE) -f $(firstword $(MAKEFILE_LIST)) cosim-lib COSIM_NAME=sadring_cosim_check \
	    COSIM_PARAMS="-GPRESET_STATE=4 -GPRESET_ENABLE=1 -GPRESET_RATIO=8 -GPRESET_BAND=5 -GPRESET_CODE=151"
	cd benches/cosim && $(NGSPICE) -b check.sp > $(abspath $(COSIM_BUILD))/check.log 2>&1
	grep -q "^cosim_order = 1" $(COSIM_BUILD)/check.log
