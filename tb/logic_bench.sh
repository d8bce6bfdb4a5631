#!/bin/sh
# ----------------------------------------------------------------------------
# logic_bench.sh: runs the self-checking bench in Icarus
# ----------------------------------------------------------------------------

set -e
out=${SIGNOFF_DIR:-build/logic_bench}
params=${LOGIC_BENCH_PARAMS:-tests/cases/model_params_tt.txt}
mkdir -p "$out"

# the RTL instantiates kit delay cells, so the kit's models are compiled too
models=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$out/logic_bench.vvp" tb/logic_bench.sv model/mimro_model.sv rtl/mimro_seq.sv \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v"
status=0
vvp -n "$out/logic_bench.vvp" "+params=$params" > "$out/logic_bench.log" 2>&1 || status=$?
cat "$out/logic_bench.log"

# a run that stopped early or never counted its failures fails
if [ "$status" -ne 0 ] || grep -q "FATAL" "$out/logic_bench.log" \
    || ! grep -q "^failures = [0-9]*$" "$out/logic_bench.log"; then
    echo "logic_bench did not run to its end" >&2
    exit 1
fi
