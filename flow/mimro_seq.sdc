# ----------------------------------------------------------------------------
# mimro_seq.sdc: sequencer constraints, fast mode at 50 MHz
# ----------------------------------------------------------------------------

# clock
set period 20.0
create_clock -name clk -period $period [get_ports clk]

# on-chip variation, early and late, cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# every pin is driven through 300 ohm, as in the macro's benches
set_drive 0.3 [all_inputs]

# ----------------------------------------------------------------------------
# Inputs, fast-mode pin limits from the CLK pin edge
# ----------------------------------------------------------------------------

# An input is stable from its setup limit before the CLK pin edge to its
# hold limit after it, so -max is the period less the setup and -min is the
# hold. The chip's own flops drive every input, so every hold is 0. A, D,
# WEN and RST_N reach their registers through the RTL's delay cells, so
# their setups carry that delay. RST_N's limits are its recovery and
# removal.
#                 port        setup
set pin_limits {
                  cen         0.95
                  wen         0.9
                  a[*]        0.7
                  d[*]        0.8
                  rst_n       1.7
}
foreach {port setup} $pin_limits {
    set_input_delay -clock clk -max [expr {$period - $setup}] [get_ports $port]
    set_input_delay -clock clk -min 0.0 [get_ports $port]
}

# RST_N's direct input of the reset gate only ever asserts the reset at
# once. The release waits for the delayed input, so the direct path has no
# removal check.
set_false_path -hold -through [get_pins reset_gate/A]

# SAE_RET and DONE come back from the transistor-level timer, unrelated to
# the clock. They only clear the go flop, so they keep a bound on the clear
# path and no hold check.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {sae_ret done}]
set_false_path -hold -from [get_ports {sae_ret done}]

# ----------------------------------------------------------------------------
# Outputs, gate loads in the macro
# ----------------------------------------------------------------------------

# Input charge of the decoder, timer and write-driver gates on each output,
# rising, tt, 1.8 V, 25 C (make flow-loads), rounded up to 0.1 fF. The macro
# puts no wire on these nets.
#                 port        pF
set out_loads {
                  go          0.0123
                  rd          0.0264
                  wr          0.0120
                  a_q[0]      0.0151
                  a_q[1]      0.0165
                  a_q[2]      0.0054
                  a_q[3]      0.0060
                  d_q[*]      0.0033
}
foreach {port load} $out_loads {
    set_load $load [get_ports $port]
}

# ----------------------------------------------------------------------------
# Address and flags before WLEN
# ----------------------------------------------------------------------------

# WLEN rises after GO through the decoder's transistor-level enable delay.
# RD and WR meet WLEN at the P-line gates and are checked against GO's rise
# with that delay. A_Q passes the predecoder first, so A_Q[3:2] (PB lines, at
# the P-line gates) get the delay less the slowest PB line, and A_Q[1:0] (PA
# lines, at the row drivers) get GO to PBR less the slowest PA line. The
# limits come from flow/run.sh. The repair sees the shorter of the two
# corners' limits, and the final report sets each corner's own.
proc min_corner { name } {
    return [expr {min($::env(MIMRO_${name}_SLOW_NS), $::env(MIMRO_${name}_FAST_NS))}]
}
#                 ports              limit
set settle_limits [list \
                  {rd wr}            [min_corner GO_TO_WLEN] \
                  {a_q[0] a_q[1]}    [min_corner PA_ALLOWANCE] \
                  {a_q[2] a_q[3]}    [min_corner PB_ALLOWANCE]]
foreach {ports limit} $settle_limits {
    foreach port $ports {
        set_data_check -rise_from [get_ports go] -to [get_ports $port] -setup [expr {-$limit}]
    }
}
