# ----------------------------------------------------------------------------
# dont_touch.tcl: keeps the RTL's delay cells and reset gate
# ----------------------------------------------------------------------------

set kept 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if { [string match sky130_fd_sc_hd__dlygate* $master] || [string match sky130_fd_sc_hd__clkdlybuf* $master]
         || [$inst getName] eq "reset_gate" } {
        $inst setDoNotTouch 1
        incr kept
    }
}

# four address, sixteen data, WEN, two for RST_N and the reset gate
if { $kept != 24 } {
    error "dont_touch: $kept delay cells and gates found, 24 expected"
}
puts "dont_touch: $kept cells kept"
