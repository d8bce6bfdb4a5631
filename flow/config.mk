# ----------------------------------------------------------------------------
# config.mk: ORFS design settings for the sequencer
# ----------------------------------------------------------------------------

export DESIGN_NAME     = mimro_seq
export DESIGN_NICKNAME = mimro_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(MIMRO_ROOT)/rtl/mimro_seq.sv
export SDC_FILE           = $(MIMRO_ROOT)/flow/mimro_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, repaired and reported together (named in run.sh)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(MIMRO_SLOW_LIB)
export FAST_LIB_FILES = $(MIMRO_FAST_LIB)

# floorplan
export DIE_AREA       = 0 0 80 80
export CORE_AREA      = 5.52 5.44 74.52 73.44
export PLACE_DENSITY  = 0.40

# The inputs come straight from the macro's pins, as in the synthesized
# netlist that the macro simulates, so no port buffers are added.
export DONT_BUFFER_PORTS = 1

# The clock-gating latches must close no later than their AND gates open.
# Insertion-delay balancing would put delay buffers on the latches' clock
# only, so it is left out. Every cycle switches the tree, so only the data
# register's clock (16 sinks) gets one, of clkbuf_4 and smaller cells. CLK
# drives the two latches and two AND gates, and the access clock seven
# flops, without buffers. CTS_ARGS replaces the whole argument list, so the
# buffer list goes inside it.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
                  -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} \
                  -root_buf sky130_fd_sc_hd__clkbuf_4 -clk_nets write_clk

# The delay cells and reset gate of the RTL are marked dont_touch before the
# floorplan, because its buffer removal and the later repairs would take
# them out or resize them.
export POST_SYNTH_TCL = $(MIMRO_ROOT)/flow/dont_touch.tcl

# Timing repair. The hold repair cannot buffer a net that starts at a port,
# and it fails when it tries, so it is asked for no hold margin above 0: the
# RTL's delay cells give the input paths their hold.
export HOLD_SLACK_MARGIN  = 0.0
export SETUP_SLACK_MARGIN = 0.05

# per-corner slack and arrival reports after the final extraction
export POST_FINAL_REPORT_TCL = $(MIMRO_ROOT)/flow/final_report.tcl
