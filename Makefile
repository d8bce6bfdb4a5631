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

.PHONY: all cells seq variants test signoff check clean accuracy reset-sweep

all: cells seq variants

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
# Sequencer, synthesized to kit cells and written as SPICE
# ----------------------------------------------------------------------------

seq: build/seq/mimro_seq.spice

build/seq/mimro_seq.v: rtl/mimro_seq.sv scripts/synth_seq.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp LIBERTY=$(LIBERTY_TT) yosys -q -l build/seq/yosys.log -c scripts/synth_seq.tcl

build/seq/mimro_seq.spice: build/seq/mimro_seq.v scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py --cells $(CELL_SPICE) build/seq/mimro_seq.v $@

# ----------------------------------------------------------------------------
# Bench variants of the top level
# ----------------------------------------------------------------------------

variants: build/bench/mimro_weak.spice build/bench/mimro_split.spice

build/bench/mimro_weak.spice: circuits/make_mimro.py circuits/column.spice
	$(PYTHON) circuits/make_mimro.py --weak $@

build/bench/mimro_split.spice: circuits/make_mimro.py
	$(PYTHON) circuits/make_mimro.py --split $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff lock
	signoff run signoff/mimro.toml

# The test command of the README
check: test signoff

# ----------------------------------------------------------------------------
# Records run by hand, outside CI
# ----------------------------------------------------------------------------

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
