# ----------------------------------------------------------------------------
# Makefile: MIMRO build, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIBERTY_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETS  := $(CELLS:%=build/cells/%.spice)

# xschem wants a writable ~/.xschem, so it gets a home of its own
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all cells seq layout extract plot variants test signoff check clean records sense-trip input-timing crossings accuracy reset-sweep

all: cells seq layout extract variants

# ----------------------------------------------------------------------------
# Leaf cells, netlisted from xschem
# ----------------------------------------------------------------------------

cells: $(CELL_NETS)

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory' \
	    --rcfile $(XSCHEMRC) -o build/cells $<
	@test -s $@

# ----------------------------------------------------------------------------
# Sequencer, synthesized, then placed and routed by the flow
# ----------------------------------------------------------------------------

FLOW_RESULTS := build/flow/results/sky130hd/mimro_seq/base
FLOW_SOURCES := rtl/mimro_seq.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh flow/*.sp) \
                scripts/flow_cells.py scripts/flow_wlen.py scripts/flow_report.py

seq: build/seq/mimro_seq.v build/seq/mimro_seq_synth.spice build/seq/mimro_seq.spice

build/seq/mimro_seq.v: rtl/mimro_seq.sv scripts/synth_seq.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp LIBERTY=$(LIBERTY_TT) yosys -q -l build/seq/yosys.log -c scripts/synth_seq.tcl

# synthesized netlist, kept for the comparison of make seq-compare
build/seq/mimro_seq_synth.spice: build/seq/mimro_seq.v scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py --cells $(CELL_SPICE) build/seq/mimro_seq.v $@

# The routed netlist with each net's extracted capacitance is the one that
# every deck includes.
build/seq/mimro_seq.spice: build/flow/done scripts/flow_netlist.py scripts/seq_netlist.py
	@mkdir -p build/seq
	$(PYTHON) scripts/flow_netlist.py --cells $(CELL_SPICE) --spef $(FLOW_RESULTS)/6_final.spef \
	    --caps build/seq/routed_caps.spice $(FLOW_RESULTS)/6_final.v build/seq/routed.v
	$(PYTHON) scripts/seq_netlist.py --cells $(CELL_SPICE) --caps build/seq/routed_caps.spice \
	    build/seq/routed.v $@

# ----------------------------------------------------------------------------
# Column and driver layouts, drawn by one Magic script and extracted by signoff
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := column row_driver pch_driver sae_driver
DRAWN_GDS := $(DRAWN:%=build/layout/%.gds)

layout: $(DRAWN_GDS)

$(DRAWN_GDS) &: layout/column.tcl layout/drivers.tcl
	@mkdir -p build/layout
	rm -f $(DRAWN_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl > build/layout/magic.log 2>&1
	@for gds in $(DRAWN_GDS); do test -s $$gds || { echo "missing $$gds"; exit 1; }; done

extract: $(DRAWN:%=build/extracted/%.spice)

build/extracted/column.spice: build/layout/column.gds circuits/column.spice signoff/column.toml $(CELL_NETS)
	signoff extract signoff/column.toml column
	@test -s $@

build/extracted/%_driver.spice: build/layout/%_driver.gds signoff/column.toml $(CELL_NETS)
	signoff extract signoff/column.toml $*_driver
	@test -s $@

plot: doc/column_layout.png

doc/column_layout.png: build/layout/column.gds scripts/plot_layout.py
	$${PYTHON_EXE:-$(PYTHON)} scripts/plot_layout.py build/layout/column.gds $@

# ----------------------------------------------------------------------------
# Bench variants of the top level
# ----------------------------------------------------------------------------

variants: build/bench/mimro_weak.spice build/bench/mimro_split.spice

build/bench/mimro_weak.spice: circuits/make_mimro.py build/extracted/column.spice
	$(PYTHON) circuits/make_mimro.py --weak $@

build/bench/mimro_split.spice: circuits/make_mimro.py
	$(PYTHON) circuits/make_mimro.py --split $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

# Six jobs at most: a whole-macro run holds 3.6 GB (pattern_fast at tt,
# with the drawn drivers and the routed sequencer), so seven at once ran out
# of the machine's 24 GB (doc/failures.rst 8.22); six leave about 2.4 GB.
SIGNOFF_JOBS ?= 6

# Every tool's heap on transparent huge pages, which the kernel gives only
# on request. It is set for ngspice: a whole-macro run spends most of its
# time in device loads spread over 3.6 GB, and takes about 12 % less CPU
# with the same results (doc/failures.rst 8.26).
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1

signoff: all
	signoff lock
	signoff run -j $(SIGNOFF_JOBS) signoff/mimro.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/column.toml

# The test command of the README
check: test signoff

# ----------------------------------------------------------------------------
# Records run by hand, outside CI (doc/sense_trip.rst, doc/input_timing.rst)
# ----------------------------------------------------------------------------

records: sense-trip input-timing crossings

sense-trip: cells
	@mkdir -p build/records
	for corner in tt ss ff sf fs; do \
	    signoff sim signoff/mimro.toml sense_trip --corner $$corner --at temp=0,70 || exit 1; \
	    signoff sim signoff/mimro.toml sense_trip --corner $$corner --at vdd=1.1,1.3 --at temp=0,70 || exit 1; \
	done > build/records/sense_trip.log; status=$$?; cat build/records/sense_trip.log; exit $$status

input-timing: seq
	@mkdir -p build/records
	for corner in ss tt ff; do \
	    signoff sim signoff/mimro.toml input_timing --corner $$corner --at temp=0,70 -j $(RECORD_JOBS) || exit 1; \
	    signoff sim signoff/mimro.toml input_timing --corner $$corner --at vdd=1.1 --at temp=0,70 -j $(RECORD_JOBS) || exit 1; \
	done > build/records/input_timing.log; status=$$?; cat build/records/input_timing.log; exit $$status

# Each block's shortest bench at the crossings the ranges allow
CROSSINGS := block_column block_decoder block_timer sense_trip readpath_mc
RECORD_JOBS ?= 2

crossings: all
	@mkdir -p build/records
	# every bench runs even when one misses, and the target fails at the end
	status=0; for bench in $(CROSSINGS); do \
	    signoff sim signoff/mimro.toml $$bench --corner ss --at vdd=1.1,1.62 --at temp=0 -j $(RECORD_JOBS) || status=1; \
	    signoff sim signoff/mimro.toml $$bench --corner ff --at vdd=1.1,1.62 --at temp=70 -j $(RECORD_JOBS) || status=1; \
	done > build/records/crossings.log 2>&1; cat build/records/crossings.log; exit $$status

# CI options against reltol 1e-4, side by side in doc/accuracy.rst. The pattern
# bench takes about 12 minutes a run with the CI options and 25 with reltol
# 1e-4; ACCURACY_BENCHES=access_fast runs the access part alone.
ACCURACY_BENCHES ?= access_fast pattern_fast
ACCURACY_CORNERS ?= tt ff
ACCURACY_DIR     := build/accuracy

accuracy: all
	@mkdir -p $(ACCURACY_DIR)
	sed -e 's/^options = "\(.*\)"$$/options = "\1 reltol=1e-4"/' -e 's/^include = .*/&\nname = "mimro"/' \
	    signoff/mimro.toml > $(ACCURACY_DIR)/mimro.toml
	grep -q 'reltol=1e-4' $(ACCURACY_DIR)/mimro.toml
	# signoff sim exits non-zero on a missed row as well, so a run that gave no
	# figure is caught by the record writer instead
	for bench in $(ACCURACY_BENCHES); do for corner in $(ACCURACY_CORNERS); do \
	    signoff sim signoff/mimro.toml $$bench --corner $$corner -j 1 \
	        --out $(ACCURACY_DIR)/ci_$${bench}_$$corner; \
	    signoff sim $(ACCURACY_DIR)/mimro.toml $$bench --corner $$corner -j 1 \
	        --out $(ACCURACY_DIR)/fine_$${bench}_$$corner; \
	done; done
	$(PYTHON) benches/make_benches.py --accuracy $(ACCURACY_DIR) doc/accuracy.rst

# RST_N moved across a write of word 9 at three corners, into doc/reset_sweep.rst
RESET_POSITIONS ?= 0.1,0.3,0.6,1.0,1.5
RESET_DIR       := build/reset_sweep
RESET_JOBS      ?= 3

reset-sweep: all
	-signoff sim signoff/mimro.toml reset_readback --corner ss,tt,ff --at reset_ns=$(RESET_POSITIONS) \
	    -j $(RESET_JOBS) --out $(RESET_DIR)
	$(PYTHON) benches/make_benches.py --reset-sweep $(RESET_DIR) doc/reset_sweep.rst

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Standby current by block, a record outside CI (doc/failures.rst 8.11)
# ----------------------------------------------------------------------------

.PHONY: standby-shares

standby-shares: all
	@mkdir -p build/records
	signoff sim signoff/mimro.toml standby_shares --corner ff --at temp=70 --at vdd=1.3 \
	    > build/records/standby_shares.log 2>&1; status=$$?; cat build/records/standby_shares.log; exit $$status

# ----------------------------------------------------------------------------
# Model record run by hand (doc/model.rst)
# ----------------------------------------------------------------------------

.PHONY: model-march

# parameters of the tt model bench run, the same file logic_bench reads
MODEL_PARAMS ?= tests/cases/model_params_tt.txt

model-march:
	$(PYTHON) scripts/model_march.py $(MODEL_PARAMS) doc/model.rst

# ----------------------------------------------------------------------------
# Datasheet plots from a sign-off run's spec folder
# ----------------------------------------------------------------------------

SPEC_DIR ?= build/signoff/mimro/spec

.PHONY: datasheet-plots

datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py $(SPEC_DIR) doc

# ----------------------------------------------------------------------------
# Sequencer flow, reset test and netlist comparison (doc/flow.rst)
# ----------------------------------------------------------------------------

.PHONY: flow logic-reset seq-compare settle-lv flow-loads

# The flow bench reads the reports of this run rather than running the
# flow again.
flow: build/flow/done

build/flow/done: $(CELL_NETS) $(FLOW_SOURCES)
	bash flow/run.sh
	touch $@

logic-reset: seq
	bash tests/logic/run_reset.sh

# Routed against synthesized sequencer in ngspice, a record run by hand
seq-compare: flow
	@mkdir -p build/records
	$(PYTHON) scripts/flow_compare.py build/seq_compare > build/records/seq_compare.log; \
	    status=$$?; cat build/records/seq_compare.log; exit $$status

# Low-voltage settle margin of the routed sequencer in ngspice, a record run
# by hand, because the kit has no Liberty at 1.1 V
settle-lv: flow
	@mkdir -p build/records
	$(PYTHON) scripts/flow_settle_lv.py build/settle_lv > build/records/settle_lv.log; \
	    status=$$?; cat build/records/settle_lv.log; exit $$status

# Gate loads of the sequencer's outputs for the SDC, a record run by hand
LOADS_DIR := build/flow_loads

flow-loads: cells
	@mkdir -p $(LOADS_DIR)
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > $(LOADS_DIR)/.spiceinit
	$(PYTHON) scripts/flow_cells.py $(LOADS_DIR)/cells.spice build/cells/*.spice
	sed -e 's#@MODELS@#$(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice#' \
	    -e 's#@CELLS@#$(CURDIR)/$(LOADS_DIR)/cells.spice#' flow/loads.sp > $(LOADS_DIR)/loads.sp
	cd $(LOADS_DIR) && ngspice -b loads.sp > loads.log 2>&1; status=$$?; \
	    grep '^c_' loads.log; exit $$status
