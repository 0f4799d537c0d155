#!/bin/bash
# Usage: flow/workload.sh RUN_FOLDER   (after the flow's finish step)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(cd "$1" && pwd)
: "${FLOW_HOME:?must name the OpenROAD flow scripts}"
cells=$FLOW_HOME/platforms/asap7/verilog/stdcell
work=$run/workload
rm -rf "$work"
mkdir -p "$work/include"
cp "$root/model/sadring_params_tt.svh" "$work/include/sadring_params.svh"
models=$(ls "$root"/model/sadring_model_*.sv | grep -v '/sadring_model_bench\.sv$')

# The routed netlist is a model of its own, without timing: the kit's combinational
# cells, whose specify blocks Verilator drops, and flow/sadring_dff.v for the flip-flop,
# so the run is zero-delay. The clock tree's dummy loads leave their outputs open
# (PINMISSING). The netlist is evaluated only some 20,000 times, so its C++ is built
# without optimization, which halves the build.
verilator --cc --build -j 2 --trace --trace-underscore --timescale 1ps/1fs --prefix Vsadring_routed \
    --top-module sadring_logic -Wno-SPECIFYIGN -Wno-PINMISSING --Mdir "$work/routed" \
    -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0" \
    $(ls "$cells"/asap7sc7p5t_*_RVT_TT_*.v | grep -v '_SEQ_') "$root/flow/sadring_dff.v" \
    "$run/results/asap7/sadring_logic/base/6_final.v" "$root/flow/sadring_routed.vlt" \
    > "$work/routed.log" 2>&1 || { tail -40 "$work/routed.log"; exit 1; }

# the closed loop around the model, with flow/sadring_logic_gates.sv in the logic's place
verilator --cc --exe --build --timing -j 2 --timescale 1ps/1fs --top-module sadring_power_top \
    -Wno-ZERODLY -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC -Wno-REALCVT \
    +incdir+"$work/include" +incdir+"$root/model" --Mdir "$work/loop" -o sadring_power \
    -CFLAGS "-I$work/routed" $models "$root/flow/sadring_logic_gates.sv" "$root/flow/sadring_power_top.sv" \
    "$root/flow/sadring_power_main.cpp" "$work/routed/libVsadring_routed.a" "$work/routed/libverilated.a" \
    > "$work/loop.log" 2>&1 || { tail -40 "$work/loop.log"; exit 1; }

"$work/loop/sadring_power" "$work/whole.vcd" > "$work/workload.log" 2>&1 \
    || { tail -20 "$work/workload.log"; exit 1; }
python3 "$root/flow/vcd_window.py" "$work"
