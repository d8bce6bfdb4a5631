# ----------------------------------------------------------------------------
# drivers.tcl: row, PCH_N and SAE driver layouts
# ----------------------------------------------------------------------------

# Sourced by column.tcl, whose drawing helpers, strip and port_label it uses.

# ----------------------------------------------------------------------------
# Row driver: one row of the array's pitch, outputs on the row lines
# ----------------------------------------------------------------------------

# An n strip below and a p strip above, with one gap between them for the
# gate bars, the input pads and the drain bars in li. Fingers are no wider
# than the strips, which the 4.3 um pitch keeps to 1.75 um (n) and 0.65 um
# (p). Inner nets that pass another stage run on a metal1 track along the n
# contacts; the outputs leave on the bit cell's row lines at the right edge.

# strip heights of a driver row from its n strip top and its height
proc driver_rows {n_top height} {
    global rd
    set rd(n_top)    $n_top
    set rd(gap)      [expr {$n_top + 0.35}]
    set rd(p_bottom) [expr {$n_top + 0.7}]
    set rd(n_row)    [expr {$n_top - 0.21}]
    set rd(p_row)    [expr {$n_top + 0.91}]
    set rd(height)   $height
}

array set row_line {WWL 0.66 RWL 1.03 RFOOT 1.40}

# gate poly from a strip into the gap bar
proc gate_to_gap {kind x} {
    global rd
    if {$kind eq "n"} {
        vertical poly $x $rd(n_top) [expr {$rd(gap) + 0.075}] 0.15
    } else {
        vertical poly $x [expr {$rd(gap) - 0.075}] $rd(p_bottom) 0.18
    }
}

proc gap_bar {layer x1 x2} {
    global rd
    set half [expr {$layer eq "poly" ? 0.075 : 0.085}]
    r $layer [expr {$x1 - $half}] [expr {$rd(gap) - $half}] [expr {$x2 + $half}] [expr {$rd(gap) + $half}]
}

# li from a gap pad down to the metal1 track along the n contacts
proc pad_to_track {x} {
    global rd
    vertical li $x [expr {$rd(n_row) - 0.085}] $rd(gap) 0.17
    square mcon $x $rd(n_row) 0.17
}

proc n_track {x1 x2} {
    global rd
    r metal1 [expr {$x1 - 0.16}] [expr {$rd(n_row) - 0.13}] [expr {$x2 + 0.16}] [expr {$rd(n_row) + 0.13}]
}

# metal1 pad on a gap pad, for an input port
proc input_pad {x} {
    global rd
    square mcon $x $rd(gap) 0.17
    r metal1 [expr {$x - 0.13}] [expr {$rd(gap) - 0.16}] [expr {$x + 0.13}] [expr {$rd(gap) + 0.16}]
}

# Inverter of nn n fingers and np p fingers from x0, sources at even
# contacts, drains at odd ones, input pad at pad_x. Returns the x of the
# n drains.
proc inverter {x0 nn wn np wp pad_x} {
    global rd pads
    foreach kind {n p} count [list $nn $np] w [list $wn $wp] {
        set items {}
        for {set j 0} {$j <= $count} {incr j} {
            lappend items [expr {$j % 2 ? "D" : "S"}]
            if {$j < $count} { lappend items [list G $w] }
        }
        set base [expr {$kind eq "n" ? $rd(n_top) : $rd(p_bottom)}]
        set dir  [expr {$kind eq "n" ? -1 : 1}]
        strip $kind $x0 0.35 $base $dir $items
    }

    set fingers [expr {max($nn, $np)}]
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$x0 + 0.35 + 0.7 * $k}]
        if {$k < $nn} { gate_to_gap n $x }
        if {$k < $np} { gate_to_gap p $x }
    }
    set last_gate [expr {$x0 + 0.35 + 0.7 * ($fingers - 1)}]
    gap_bar poly [expr {min($pad_x, $x0 + 0.35)}] [expr {max($pad_x, $last_gate)}]
    lappend pads $pad_x $rd(gap)

    set drains {}
    set last_drain 0
    for {set j 0} {$j <= $fingers} {incr j} {
        set x [expr {$x0 + 0.7 * $j}]
        if {$j % 2 == 0} {
            if {$j <= $nn} { vertical li $x 0.2 $rd(n_row) 0.17 }
            if {$j <= $np} { vertical li $x $rd(p_row) [expr {$rd(height) - 0.2}] 0.17 }
        } else {
            set y1 [expr {$j <= $nn ? $rd(n_row) : $rd(gap)}]
            set y2 [expr {$j <= $np ? $rd(p_row) : $rd(gap)}]
            vertical li $x $y1 $y2 0.17
            if {$j <= $nn} { lappend drains $x }
            set last_drain $x
        }
    }
    gap_bar li [expr {$x0 + 0.7}] $last_drain
    return $drains
}

# Tap rails along the bottom (VSS) and top (VDD) edges, shared with a
# mirrored neighbour. The well spills 0.18 um over the top edge to enclose
# the tap when the cell stands alone.
proc driver_rails {w} {
    global rd
    set h $rd(height)
    r psubdiff 0.2 0 [expr {$w - 0.2}] 0.33
    r li 0 0 $w 0.37
    r metal1 0 0 $w 0.345
    r nsubdiff 0.2 [expr {$h - 0.33}] [expr {$w - 0.2}] $h
    r li 0 [expr {$h - 0.37}] $w $h
    r metal1 0 [expr {$h - 0.345}] $w $h
    r nwell 0 [expr {$rd(p_bottom) - 0.18}] $w [expr {$h + 0.18}]
    for {set x 0.5} {$x < $w - 0.3} {set x [expr {$x + 1.0}]} {
        square psubdiffcont $x 0.185 0.17
        square mcon $x 0.185 0.17
        square nsubdiffcont $x [expr {$h - 0.185}] 0.17
        square mcon $x [expr {$h - 0.185}] 0.17
    }
}

proc supply_ports {w} {
    global rd
    set h $rd(height)
    port_label VDD metal1 0 [expr {$h - 0.345}] 0.3 $h
    port_label VSS metal1 0 0 0.3 0.345
}

# n drains down to a row line, which runs to the right edge
proc row_output {net drains} {
    global rd row_line
    set y $row_line($net)
    foreach x $drains {
        vertical li $x [expr {$y - 0.085}] $rd(n_row) 0.17
        square mcon $x $y 0.17
    }
    r metal1 [expr {[lindex $drains 0] - 0.16}] [expr {$y - 0.115}] $rd(width) [expr {$y + 0.115}]
}

load row_driver
driver_rows 2.35 4.3
set rd(width) 40.3
set channels {}
set pads {}
set ox 0
set oy 0

# stage positions
set x_wwl   0.6
set x_nand  8.4
set x_rwl   13.3
set x_fg    16.9
set x_rfoot 26.0

# WWL inverter, its pad on the right where SELW arrives
set pad_wwl [expr {$x_wwl + 0.7 * 8 + 0.45}]
row_output WWL [inverter $x_wwl 4 1.0 8 0.5 $pad_wwl]

# Both NAND gates in one block, sharing the PA gates and their VSS contact.
# Each n stack is one finger of the full width, since a split stack would
# leave two middle nodes.
strip n $x_nand 0.35 $rd(n_top) -1 {SELW {PBW 1.7} - {PA 1.7} VSS {PA 1.7} - {PBR 1.7} SELR}
strip p [expr {$x_nand - 0.7}] 0.35 $rd(p_bottom) 1 \
    {SELW {PBW 0.525} VDD {PBW 0.525} SELW {PA 0.63} VDD {PA 0.63} SELR {PBR 0.525} VDD {PBR 0.525} SELR}
foreach offset {0.35 1.05 1.75 2.45} {
    gate_to_gap n [expr {$x_nand + $offset}]
}
foreach offset {-0.35 0.35 1.05 1.75 2.45 3.15} {
    gate_to_gap p [expr {$x_nand + $offset}]
}
foreach {net pad first last} {PBW -1.15 -1.15 0.35 PA 1.4 1.05 1.75 PBR 3.9 2.45 3.9} {
    gap_bar poly [expr {$x_nand + $first}] [expr {$x_nand + $last}]
    lappend pads [expr {$x_nand + $pad}] $rd(gap)
    input_pad [expr {$x_nand + $pad}]
}
foreach {net n_x p_x1 p_x2} {SELW 0 -0.7 0.7 SELR 2.8 2.1 3.5} {
    vertical li [expr {$x_nand + $n_x}] $rd(n_row) $rd(gap) 0.17
    foreach x [list $p_x1 $p_x2] {
        vertical li [expr {$x_nand + $x}] $rd(gap) $rd(p_row) 0.17
    }
    gap_bar li [expr {$x_nand + $p_x1}] [expr {$x_nand + $p_x2}]
    square mcon [expr {$x_nand + $n_x}] $rd(n_row) 0.17
}
vertical li [expr {$x_nand + 1.4}] 0.2 $rd(n_row) 0.17
foreach offset {0 1.4 2.8} {
    vertical li [expr {$x_nand + $offset}] $rd(p_row) [expr {$rd(height) - 0.2}] 0.17
}

# The PA pad fills the space between its two gates, which would otherwise
# leave notches narrower than the poly spacing.
r poly [expr {$x_nand + 0.975}] [expr {$rd(gap) - 0.165}] [expr {$x_nand + 1.825}] [expr {$rd(gap) + 0.165}]

# SELW back to the WWL inverter, SELR on to the RWL and FG inverters
set pad_rwl [expr {$x_rwl - 0.45}]
set pad_fg  [expr {$x_fg - 0.45}]
pad_to_track $pad_wwl
n_track $pad_wwl $x_nand
foreach x [list $pad_rwl $pad_fg] { pad_to_track $x }
n_track [expr {$x_nand + 2.8}] $pad_fg

row_output RWL [inverter $x_rwl 2 1.5 4 0.625 $pad_rwl]

# FG inverter, its drain bar running on to the RFOOT inverter's pad
set pad_rfoot [expr {$x_rfoot - 0.45}]
inverter $x_fg 1 1.25 12 0.625 $pad_fg
gap_bar li [expr {$x_fg + 0.7}] $pad_rfoot

# RFOOT inverter: 20 n fingers of 1.5 um for the read currents of 16 cells
row_output RFOOT [inverter $x_rfoot 20 1.5 4 0.625 $pad_rfoot]

finish_row

driver_rails $rd(width)

# ports in the order of the schematic
set port_index 0
foreach net {PA PBR PBW} offset {1.4 3.9 -1.15} {
    set x [expr {$x_nand + $offset}]
    port_label $net metal1 [expr {$x - 0.13}] [expr {$rd(gap) - 0.16}] [expr {$x + 0.13}] [expr {$rd(gap) + 0.16}]
}
foreach net {WWL RWL RFOOT} {
    set y $row_line($net)
    port_label $net metal1 [expr {$rd(width) - 0.3}] [expr {$y - 0.115}] $rd(width) [expr {$y + 0.115}]
}
supply_ports $rd(width)
save row_driver
gds write $root/build/layout/row_driver.gds

# ----------------------------------------------------------------------------
# PCH_N driver: NOR of GO and DRWL, then the PCH_N inverter
# ----------------------------------------------------------------------------

load pch_driver
driver_rows 2.6 6.4
set channels {}
set pads {}
set x_nor 0.9
set x_inv 3.8
set w 5.6

# p stack in one strip, n pair sharing the PCH contact
strip n $x_nor 0.35 $rd(n_top) -1 {VSS {GO 0.6} PCH {DRWL 0.6} VSS}
strip p $x_nor 0.35 $rd(p_bottom) 1 {VDD {GO 1.88} - {DRWL 1.88} PCH}
foreach offset {0.35 1.05} {
    set x [expr {$x_nor + $offset}]
    gate_to_gap n $x
    gate_to_gap p $x
}
set pad_go   [expr {$x_nor - 0.45}]
set pad_drwl [expr {$x_nor + 1.85}]
gap_bar poly $pad_go [expr {$x_nor + 0.35}]
gap_bar poly [expr {$x_nor + 1.05}] $pad_drwl
lappend pads $pad_go $rd(gap) $pad_drwl $rd(gap)
input_pad $pad_go
input_pad $pad_drwl
vertical li [expr {$x_nor + 0.7}] $rd(n_row) $rd(gap) 0.17
vertical li [expr {$x_nor + 1.4}] $rd(gap) $rd(p_row) 0.17
gap_bar li [expr {$x_nor + 0.7}] [expr {$x_nor + 1.4}]
foreach offset {0 1.4} {
    vertical li [expr {$x_nor + $offset}] 0.2 $rd(n_row) 0.17
}
vertical li $x_nor $rd(p_row) [expr {$rd(height) - 0.2}] 0.17

# PCH to the inverter on the n contact track
set pad_inv [expr {$x_inv - 0.45}]
square mcon [expr {$x_nor + 0.7}] $rd(n_row) 0.17
pad_to_track $pad_inv
n_track [expr {$x_nor + 0.7}] $pad_inv
inverter $x_inv 2 1.0 2 2.5 $pad_inv
finish_row

# PCH_N port on the output's drain in the gap
set x_out [expr {$x_inv + 0.7}]
input_pad $x_out
driver_rails $w

set port_index 0
foreach net {GO DRWL PCH_N} x [list $pad_go $pad_drwl $x_out] {
    port_label $net metal1 [expr {$x - 0.13}] [expr {$rd(gap) - 0.16}] [expr {$x + 0.13}] [expr {$rd(gap) + 0.16}]
}
supply_ports $w
save pch_driver
gds write $root/build/layout/pch_driver.gds

# ----------------------------------------------------------------------------
# SAE driver: NAND of DONE and RD, then the SAE inverter
# ----------------------------------------------------------------------------

# The n stack is two stacks in parallel with their middle nodes (X) joined
# in li below the strip, and the DONE gates 4 um wide, as in the schematic.

load sae_driver
driver_rows 4.6 8.4
set channels {}
set pads {}
set x_nand 0.9
set x_inv 4.5
set w 13.3

strip n $x_nand 0.35 $rd(n_top) -1 {VSS {RD 2.0} X {DONE 4.0} SAE_N {DONE 4.0} X {RD 2.0} VSS}
strip p $x_nand 0.35 $rd(p_bottom) 1 {VDD {RD 1.0} SAE_N {DONE 1.0} VDD}
foreach offset {0.35 1.05} {
    set x [expr {$x_nand + $offset}]
    gate_to_gap n $x
    gate_to_gap p $x
}
foreach offset {1.75 2.45} {
    gate_to_gap n [expr {$x_nand + $offset}]
}

# DONE gates joined in poly, RD gates in metal1 over the gap
set pad_rd1  [expr {$x_nand - 0.45}]
set pad_rd2  [expr {$x_nand + 2.45}]
set pad_done [expr {$x_nand + 1.95}]
gap_bar poly $pad_rd1 [expr {$x_nand + 0.35}]
gap_bar poly [expr {$x_nand + 1.05}] $pad_done
lappend pads $pad_rd1 $rd(gap) $pad_rd2 $rd(gap) $pad_done $rd(gap)
foreach x [list $pad_rd1 $pad_rd2] { square mcon $x $rd(gap) 0.17 }
r metal1 [expr {$pad_rd1 - 0.16}] [expr {$rd(gap) - 0.16}] [expr {$pad_rd2 + 0.16}] [expr {$rd(gap) + 0.16}]

# DONE input above the gap, beside the p strip
vertical li $pad_done $rd(gap) [expr {$rd(p_row) + 0.085}] 0.17
square mcon $pad_done $rd(p_row) 0.17
r metal1 [expr {$pad_done - 0.13}] [expr {$rd(p_row) - 0.16}] [expr {$pad_done + 0.13}] [expr {$rd(p_row) + 0.16}]

# SAE_N in the gap, X below the strip
vertical li [expr {$x_nand + 0.7}] $rd(gap) $rd(p_row) 0.17
vertical li [expr {$x_nand + 1.4}] $rd(n_row) $rd(gap) 0.17
gap_bar li [expr {$x_nand + 0.7}] [expr {$x_nand + 1.4}]
set x_bar 0.65
foreach offset {0.7 2.1} {
    vertical li [expr {$x_nand + $offset}] [expr {$x_bar - 0.085}] $rd(n_row) 0.17
}
r li [expr {$x_nand + 0.615}] [expr {$x_bar - 0.085}] [expr {$x_nand + 2.185}] [expr {$x_bar + 0.085}]
foreach offset {0 2.8} {
    vertical li [expr {$x_nand + $offset}] 0.2 $rd(n_row) 0.17
}
foreach offset {0 1.4} {
    vertical li [expr {$x_nand + $offset}] $rd(p_row) [expr {$rd(height) - 0.2}] 0.17
}

# SAE_N to the inverter on the n contact track
set pad_inv [expr {$x_inv - 0.45}]
square mcon [expr {$x_nand + 1.4}] $rd(n_row) 0.17
pad_to_track $pad_inv
n_track [expr {$x_nand + 1.4}] $pad_inv
inverter $x_inv 1 4.0 12 2.5 $pad_inv
finish_row

set x_out [expr {$x_inv + 0.7}]
input_pad $x_out
driver_rails $w

set port_index 0
port_label DONE metal1 [expr {$pad_done - 0.13}] [expr {$rd(p_row) - 0.16}] [expr {$pad_done + 0.13}] [expr {$rd(p_row) + 0.16}]
foreach net {RD SAE} x [list $pad_rd1 $x_out] {
    port_label $net metal1 [expr {$x - 0.13}] [expr {$rd(gap) - 0.16}] [expr {$x + 0.13}] [expr {$rd(gap) + 0.16}]
}
supply_ports $w
save sae_driver
gds write $root/build/layout/sae_driver.gds
