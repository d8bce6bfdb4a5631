# ----------------------------------------------------------------------------
# synth_seq.tcl: sequencer synthesis to sky130_fd_sc_hd cells
# ----------------------------------------------------------------------------

yosys -import

set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang rtl/mimro_seq.sv
synth -top mimro_seq -flatten

# Registers and latches first, then the gates
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr build/seq/mimro_seq.v
