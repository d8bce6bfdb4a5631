#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh: sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Liberty corners, ss_100C_1v60 and ff_n40C_1v95
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export MIMRO_SLOW_LIB=$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export MIMRO_FAST_LIB=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export MIMRO_FLOW_WORK=$work

# decoder's enable and predecoder delays at each corner, for the settle checks
rm -rf "$work"
mkdir -p "$work/spice"
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > "$work/spice/.spiceinit"
python3 "$root/scripts/flow_cells.py" "$work/spice/cells.spice" "$root"/build/cells/*.spice
python3 "$root/scripts/flow_wlen.py" "$work/spice"
MIMRO_GO_TO_WLEN_SLOW_NS=$(cat "$work/spice/go_to_wlen_slow_ns.txt")
MIMRO_GO_TO_WLEN_FAST_NS=$(cat "$work/spice/go_to_wlen_fast_ns.txt")
MIMRO_PA_ALLOWANCE_SLOW_NS=$(cat "$work/spice/pa_allowance_slow_ns.txt")
MIMRO_PA_ALLOWANCE_FAST_NS=$(cat "$work/spice/pa_allowance_fast_ns.txt")
MIMRO_PB_ALLOWANCE_SLOW_NS=$(cat "$work/spice/pb_allowance_slow_ns.txt")
MIMRO_PB_ALLOWANCE_FAST_NS=$(cat "$work/spice/pb_allowance_fast_ns.txt")
export MIMRO_GO_TO_WLEN_SLOW_NS MIMRO_GO_TO_WLEN_FAST_NS
export MIMRO_PA_ALLOWANCE_SLOW_NS MIMRO_PA_ALLOWANCE_FAST_NS
export MIMRO_PB_ALLOWANCE_SLOW_NS MIMRO_PB_ALLOWANCE_FAST_NS

# synthesis to detailed route, two threads
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        MIMRO_ROOT="$root" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# setup and hold each input needs on the routed layout
if ! openroad -no_init -exit -threads 2 "$root/flow/input_needs.tcl" > "$work/input_needs.log" 2>&1; then
    tail -n 20 "$work/input_needs.log" >&2
    echo "run.sh: input_needs.tcl failed, see $work/input_needs.log" >&2
    exit 1
fi

# figures from the flow's own reports
python3 "$root/scripts/flow_report.py" "$work"
