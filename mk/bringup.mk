# Bring-up library: unit tests on a fake register file, and its bench against the model

SW_FLAGS       := -O2 -Wall -Wextra -Werror -Isw
SW_BUILD       := build/sw
BRINGUP_BUILD  ?= build/bringup

.PHONY: sw-unit bringup

# once as C and once as C++, since the header serves both
sw-unit:
	mkdir -p $(SW_BUILD)
	gcc -x c -std=c99 -pedantic $(SW_FLAGS) sw/sadring.c sw/tests/test_sadring.c -o $(SW_BUILD)/test_sadring_c
	g++ -x c++ -std=c++17 $(SW_FLAGS) sw/sadring.c sw/tests/test_sadring.c -o $(SW_BUILD)/test_sadring_cxx
	$(SW_BUILD)/test_sadring_c
	$(SW_BUILD)/test_sadring_cxx

# The library is compiled as C++ here, because the harness stops a case that runs
# past its budget by throwing through the library's frames. Verilator's link rule
# doesn't depend on the library's object, so the old binary is removed first.
bringup:
	mkdir -p $(BRINGUP_BUILD)/include
	cp model/sadring_params_tt.svh $(BRINGUP_BUILD)/include/sadring_params.svh
	g++ -x c++ -std=c++17 $(SW_FLAGS) -c sw/sadring.c -o $(BRINGUP_BUILD)/sadring.o
	rm -f $(BRINGUP_BUILD)/obj_dir/sadring_bringup
	$(VERILATOR) --cc --exe --build --timing -j 2 --timescale 1ps/1fs --top-module sadring_bringup_top \
	    -Wno-ZERODLY -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC -Wno-REALCVT +incdir+$(BRINGUP_BUILD)/include +incdir+model \
	    -CFLAGS "-O2 -I$(abspath sw)" --Mdir $(BRINGUP_BUILD)/obj_dir -o sadring_bringup \
	    $(RTL_SOURCES) $(MODEL_BLOCKS) sw/bench/sadring_bringup_top.sv $(abspath sw/bench/bringup.cpp) \
	    $(abspath $(BRINGUP_BUILD)/sadring.o)
	$(BRINGUP_BUILD)/obj_dir/sadring_bringup
