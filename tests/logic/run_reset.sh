#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_reset.sh: reset test on the RTL and the gate netlists
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/logic_reset
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"

# RTL and synthesized netlist, and any NAME:PATH given on the command line
# (the routed 6_final.v, for example); gate netlists run on the kit's models
runs=("rtl:$root/rtl/mimro_seq.sv" "synthesized:$root/build/seq/mimro_seq.v")
if [ $# -gt 0 ]; then
    runs+=("$@")
fi

total=0
for entry in "${runs[@]}"; do
    name=${entry%%:*}
    source=${entry#*:}
    [ -s "$source" ] || { echo "run_reset.sh: no $source" >&2; exit 1; }
    # the RTL instantiates kit delay cells, so every run takes the kit's models
    models=(-DFUNCTIONAL -DUNIT_DELAY=#1 "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
    if [ "$name" != rtl ]; then
        grep -q '\\a\[0\]' "$source" && models+=(-DSPLIT_PORTS)
    fi
    iverilog -g2012 -o "$work/$name.vvp" -s logic_reset "${models[@]}" \
        "$source" "$root/tests/logic/logic_reset.sv" > "$work/$name.compile.log" 2>&1 || {
        cat "$work/$name.compile.log" >&2; echo "run_reset.sh: $name does not compile" >&2; exit 1; }
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || {
        cat "$work/$name.log" >&2; echo "run_reset.sh: $name simulation failed" >&2; exit 1; }
    count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/$name.log")
    [ -n "$count" ] || { cat "$work/$name.log" >&2; echo "run_reset.sh: $name printed no count" >&2; exit 1; }
    echo "$name: $count unknown output bits after reset"
    total=$((total + count))
done

echo "unknown_outputs = $total"
