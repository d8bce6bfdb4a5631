# ----------------------------------------------------------------------------
# column.tcl: MIMRO bit column layout, 16 cells with periphery
# ----------------------------------------------------------------------------

# Dimensions are in um. Column lines are metal2 (vertical), row lines metal1
# (horizontal), local wiring li.

# Column pitch and column-line positions
set width   5.4
set height  4.3
set column  {WBL 0.415 VSS 1.5 VDD 2.2 WBLB 3.295 RBL 4.965}

units microns

# Cells are saved and found in build/layout only: the kit's search path
# holds an unrelated write_driver.
set root [pwd]
file mkdir build/layout
cd build/layout
path search .

# start from empty cells, since load would read an earlier run's views
foreach cell {bitcell8t precharge sense write_driver column row_driver pch_driver sae_driver} {
    file delete -force $cell.mag
}

array set track $column

# precharge gate and write data on a free track between WBLB and RBL
set track(PCH_N) 4.1
set track(D)     4.1

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# ox and oy move a group drawn in another group's coordinates
set ox 0
set oy 0

proc r {layer x1 y1 x2 y2} {
    global ox oy
    box values [expr {$x1 + $ox}]um [expr {$y1 + $oy}]um [expr {$x2 + $ox}]um [expr {$y2 + $oy}]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    r $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tag {layer x y text} {
    global ox oy
    set x [expr {$x + $ox}]
    set y [expr {$y + $oy}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# diffusion contact with an li pad stretched along y
proc dcontact {type x y} {
    square $type $x $y 0.17
    r li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# poly contact with poly and li pads stretched along x
proc pcontact {x y} {
    r poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    square polycont $x $y 0.17
    r li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# li to metal1 to metal2, metal pads stretched along y
proc via_stack {x y} {
    square mcon $x $y 0.17
    r metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
    r metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# metal1 stub at y from an li point at x to the metal2 track of net
proc stub {x y net} {
    global track low high
    set to $track($net)
    if {![info exists low($net)] || $y < $low($net)} { set low($net) $y }
    if {![info exists high($net)] || $y > $high($net)} { set high($net) $y }
    set left  [expr {min($x, $to) - 0.16}]
    set right [expr {max($x, $to) + 0.16}]
    square mcon $x $y 0.17
    r metal1 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
    square via1 $to $y 0.26
}

# metal2 track of net over y1..y2, labelled at its middle
proc track_line {net y1 y2} {
    global track
    set x $track($net)
    r metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    tag metal2 $x [expr {($y1 + $y2) / 2.0}] $net
}

# ----------------------------------------------------------------------------
# Periphery stack: one device or tap a slot, wired by metal1 stubs
# ----------------------------------------------------------------------------

# Each device lies along x (source contact, gate, drain contact) with its
# source stub below the diffusion, drain stub through it and gate stub above,
# so the three stubs never cross.

set stack_x 2.6

proc device {kind drain gate source w l} {
    global cursor stack_x
    set x0 $stack_x
    set y0 [expr {$cursor + 0.35}]
    set diff   [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
    set gatel  [expr {$kind eq "p" ? "pfet" : "nfet"}]
    set ctype  [expr {$kind eq "p" ? "pdiffc" : "ndiffc"}]
    set x1 [expr {$x0 + 0.6 + $l}]
    set yc [expr {$y0 + $w / 2.0}]
    set gx1 [expr {$x0 + 0.3}]
    set gx2 [expr {$gx1 + $l}]
    set gc [expr {($gx1 + $gx2) / 2.0}]

    # diffusion and gate
    r $diff $x0 $y0 $x1 [expr {$y0 + $w}]
    r poly $gx1 [expr {$y0 - 0.13}] $gx2 [expr {$y0 + $w + 0.2}]
    r $gatel $gx1 $y0 $gx2 [expr {$y0 + $w}]

    # source, down to its stub
    set sx [expr {$x0 + 0.145}]
    square $ctype $sx $yc 0.17
    r li [expr {$sx - 0.085}] [expr {$y0 - 0.285}] [expr {$sx + 0.085}] [expr {$yc + 0.165}]
    stub $sx [expr {$y0 - 0.2}] $source

    # drain
    set dx [expr {$x1 - 0.145}]
    dcontact $ctype $dx $yc
    stub $dx $yc $drain

    # gate contact above the diffusion
    set gy [expr {$y0 + $w + 0.325}]
    pcontact $gc $gy
    stub $gc $gy $gate

    set cursor [expr {$y0 + $w + 0.65}]
}

proc tap {kind net} {
    global cursor stack_x
    set x0 $stack_x
    set y0 [expr {$cursor + 0.1}]
    set diff  [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set ctype [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    set cx [expr {$x0 + 0.39}]
    set cy [expr {$y0 + 0.165}]
    r $diff $x0 $y0 [expr {$x0 + 0.78}] [expr {$y0 + 0.33}]
    square $ctype $cx $cy 0.17
    r li [expr {$cx - 0.165}] [expr {$cy - 0.085}] [expr {$cx + 0.165}] [expr {$cy + 0.085}]
    stub $cx $cy $net
    set cursor [expr {$y0 + 0.6}]
}

# n-well over a group of p devices drawn from y1 to y2
proc well {y1 y2} {
    global stack_x
    r nwell [expr {$stack_x - 0.6}] $y1 [expr {$stack_x + 1.6}] $y2
}

# ----------------------------------------------------------------------------
# Bit cell: VSS tap at the bottom edge, VDD tap at the top edge
# ----------------------------------------------------------------------------

load bitcell8t
set h $height
set w $width

# substrate and well taps, shared with the mirrored neighbour
r psubdiff 0.2 0 [expr {$w - 0.2}] 0.33
r li 0 0 $w 0.37
r nwell 0 3.07 $w $h
r nsubdiff 0.2 [expr {$h - 0.33}] [expr {$w - 0.2}] $h
r li 0 [expr {$h - 0.37}] $w $h
for {set x 0.5} {$x < $w - 0.5} {set x [expr {$x + 1.0}]} {
    square psubdiffcont $x 0.185 0.17
    square nsubdiffcont $x [expr {$h - 0.185}] 0.17
}

# storage pull-downs and write access, one diffusion
r ndiff 0.27 1.55 3.44 2.15
r ndiff 0.27 2.15 0.97 2.19
r ndiff 2.74 2.15 3.44 2.19

# pull-ups
r pdiff 0.40 3.25 3.31 3.67

# read stack, low-threshold
r ndiff 4.0 1.62 5.11 2.04

# gates
r poly 0.57 0.66 0.72 2.32
r poly 2.99 0.66 3.14 2.32
r poly 1.05 1.42 1.35 3.1
r poly 0.7 3.1 1.7 3.80
r poly 2.36 1.42 2.66 3.1
r poly 2.01 3.1 3.01 3.80
r poly 4.30 1.49 4.45 2.5
r poly 4.66 1.03 4.81 2.17
r poly 2.345 2.84 2.675 3.1
pcontact 0.645 0.66
pcontact 3.065 0.66
pcontact 1.33 2.5
pcontact 2.51 2.84
pcontact 4.375 2.5
pcontact 4.735 1.03

# channels, painted last so the poly does not override them
r nfet 0.57 1.55 0.72 2.19
r nfet 1.05 1.55 1.35 2.15
r nfet 2.36 1.55 2.66 2.15
r nfet 2.99 1.55 3.14 2.19
r pfet 0.7 3.25 1.7 3.67
r pfet 2.01 3.25 3.01 3.67
r nfetlvt 4.30 1.62 4.45 2.04
r nfetlvt 4.66 1.62 4.81 2.04

# diffusion contacts
dcontact ndiffc 0.415 1.85
dcontact ndiffc 0.895 1.85
dcontact ndiffc 1.855 1.85
dcontact ndiffc 2.815 1.85
dcontact ndiffc 3.295 1.85
dcontact ndiffc 4.145 1.83
dcontact ndiffc 4.965 1.83
dcontact pdiffc 0.545 3.46
dcontact pdiffc 1.855 3.46
dcontact pdiffc 3.165 3.46

# storage nodes, cross-coupled in li
r li 0.81 1.685 0.98 2.925
r li 0.46 2.755 2.675 2.925
r li 0.46 2.755 0.63 3.625
r li 2.73 1.685 2.90 2.585
r li 1.165 2.415 4.54 2.585
r li 3.08 2.415 3.25 3.625

# supply straps to the taps
r li 1.77 0.2 1.94 1.85
r li 1.77 3.46 1.94 [expr {$h - 0.2}]

# read foot strap
r li 4.06 1.315 4.23 1.85

# row lines
r metal1 0 0.545 $w 0.775
r metal1 0 0.915 $w 1.145
r metal1 0 1.285 $w 1.515
square mcon 0.645 0.66 0.17
square mcon 3.065 0.66 0.17
square mcon 4.735 1.03 0.17
square mcon 4.145 1.40 0.17

# column lines, RBL at minimum width to lighten it
foreach {net x} $column {
    set half [expr {$net eq "RBL" ? 0.07 : 0.13}]
    r metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $h
}
via_stack 0.415 1.85
via_stack 3.295 1.85
via_stack 4.965 1.83
via_stack 1.5 0.185
via_stack 2.2 [expr {$h - 0.185}]

# supply pads reach the edge, where the mirrored neighbour's pad joins them
r metal1 1.37 0 1.63 0.345
r metal1 2.07 [expr {$h - 0.345}] 2.33 $h

# port labels
tag metal1 0.1 0.66 WWL
tag metal1 0.1 1.03 RWL
tag metal1 0.1 1.40 RFOOT
foreach {net x} $column {
    tag metal2 $x [expr {$h / 2.0}] $net
}
tag li 0.895 2.5 Q
tag li 3.165 3.0 QB
tag ndiff 4.555 1.83 RN
save bitcell8t

# ----------------------------------------------------------------------------
# Precharge
# ----------------------------------------------------------------------------

load precharge
set cursor 0
tap n VDD
device p RBL PCH_N VDD 0.84 0.15
tap n VDD
well -0.3 [expr {$cursor + 0.3}]
set top [expr {$cursor + 0.4}]
foreach net {RBL VDD PCH_N} { track_line $net 0 $top }
set pre_height $top
save precharge

# ----------------------------------------------------------------------------
# Sense flop: master, slave and the SAE and RST inverters in three rows
# ----------------------------------------------------------------------------

# Standard-cell style rows: n devices below, p devices above, gates on a
# common 0.7 um grid and drains shared along each strip. Inner nets stay in li
# and short metal1 in the gap between the strips; SAE, SAEB, RST and RST_N
# reach their gates on metal1 lines below the n strip and above the p strip,
# from metal2 lanes that run up the column.

# vertical poly contact with an li pad
proc pad {x y} {
    r poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    square polycont $x $y 0.17
    r li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

proc vertical {layer x y1 y2 width} {
    r $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# metal1 line at y with an mcon at each li point
proc line {y x1 x2 points} {
    r metal1 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}]
    foreach x $points { square mcon $x $y 0.17 }
}

# metal2 wire of net from y1 to y2, labelled
proc wire {net x y1 y2} {
    vertical metal2 $x $y1 $y2 0.26
    tag metal2 $x [expr {($y1 + $y2) / 2.0}] $net
}

# Diffusion strip along x. Items alternate source or drain nets ("-" for no
# contact) and {gate width} pairs, spaced by step. base is the edge facing the
# gap and dir points away from it. Where widths differ, the step sits 0.09 um
# from the contact toward the narrow gate (poly.7 and poly.4 both hold).
proc strip {kind x0 step base dir items} {
    global channels
    set diff  [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
    set ctype [expr {$kind eq "p" ? "pdiffc" : "ndiffc"}]
    set gatel [expr {$kind eq "p" ? "pfet" : "nfet"}]
    set l     [expr {$kind eq "p" ? 0.18 : 0.15}]
    set last  [expr {[llength $items] - 1}]
    for {set i 1} {$i < $last} {incr i 2} {
        set w [lindex $items $i 1]
        set xg [expr {$x0 + $i * $step}]
        set left  [expr {$xg - $step - ($i == 1 ? 0.145 : 0.09)}]
        set right [expr {$xg + $step + ($i == $last - 1 ? 0.145 : 0.09)}]
        set y1 [expr {min($base, $base + $dir * $w)}]
        set y2 [expr {max($base, $base + $dir * $w)}]
        r $diff $left $y1 $right $y2
        r poly [expr {$xg - $l / 2}] [expr {$y1 - 0.13}] [expr {$xg + $l / 2}] [expr {$y2 + 0.13}]
        lappend channels [list $gatel [expr {$xg - $l / 2}] $y1 [expr {$xg + $l / 2}] $y2]
    }
    set cy [expr {$base + $dir * 0.21}]
    for {set i 0} {$i <= $last} {incr i 2} {
        if {[lindex $items $i] ne "-"} {
            set x [expr {$x0 + $i * $step}]
            square $ctype $x $cy 0.17
            r li [expr {$x - 0.085}] [expr {$cy - 0.165}] [expr {$x + 0.085}] [expr {$cy + 0.165}]
        }
    }
}

# supply rail: tap strip, li and metal1, contacts at the given x
proc rail {kind x1 x2 y points} {
    set diff  [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set ctype [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    r $diff  $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    r li     $x1 [expr {$y - 0.185}] $x2 [expr {$y + 0.185}]
    r metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    foreach x $points {
        square $ctype $x $y 0.17
        square mcon $x $y 0.17
    }
}

load sense

# Flop row heights, the same in each of the three rows
set vss_rail  0.185
set level(d)  0.72
set level(c)  1.17
set level(b)  1.62
set level(a)  2.07
set n_top     3.2
set gap_low   3.52
set gap_high  3.97
set p_bottom  4.35
set level(A)  6.8
set level(B)  7.25
set vdd_rail  7.815
set n_contact [expr {$n_top - 0.21}]
set p_contact [expr {$p_bottom + 0.21}]
set row_pitch 8.58

# Vertical metal2 tracks in column coordinates. VSS, VDD and RBL are the
# column lines; M2 carries the master's output up to the slave row.
array set lane {RST 2.6 RST_N 3.1 M2 3.6 SAE 4.1 SAEB 4.6 Q 5.09}

# Each row keeps the x coordinates of the flop laid out as a single row
# (master from 0.45, slave from 5.35, inverters from 5.5) and is moved by ox
# into the column. at gives a lane's x in those coordinates.
proc at {net} {
    global lane ox
    return [expr {$lane($net) - $ox}]
}

# poly contacts and channels, painted after the poly so it does not override them
proc finish_row {} {
    global pads channels
    foreach {x y} $pads { pad $x $y }
    foreach channel $channels { r {*}$channel }
    set pads {}
    set channels {}
}

proc row_well {bottom top {spill 0}} {
    global ox width
    r nwell [expr {-$ox - $spill}] $bottom [expr {$width - $ox + $spill}] $top
}

set channels {}
set pads {}

# ----------------------------------------------------------------------------
# Row 1: input inverter and master latch
# ----------------------------------------------------------------------------

set ox 0
set oy 0
strip n 0.45 0.35 $n_top -1 {VSS {RBL 0.42} SN {SAEB 0.42} M1 {SAE 0.42} MF {M2 0.42} VSS {RST 0.42} M2 {M1 0.42} VSS}
strip p 0.45 0.35 $p_bottom 1 {VDD {RBL 1.57} SN {SAE 0.53} M1 {SAEB 0.53} MF {M2 0.53} VDD {RST 1.05} - {M1 1.05} M2}

# Gates shared by both strips, contacted in the gap or below. Above a gap
# contact the poly takes the p gate's length, so no notch is left under the
# p gate.
proc shared_gates {points} {
    global n_top gap_low p_bottom pads
    foreach {x y} $points {
        set middle [expr {max($y, $gap_low)}]
        vertical poly $x [expr {min($y, $n_top)}] $middle 0.15
        vertical poly $x $middle $p_bottom 0.18
        lappend pads $x $y
    }
}

# transmission gates, n gates contacted below and p gates above
proc split_gates {lower upper} {
    global n_top p_bottom pads
    foreach {x y} $lower {
        vertical poly $x $y $n_top 0.15
        lappend pads $x $y
    }
    foreach {x y} $upper {
        vertical poly $x $p_bottom $y 0.18
        lappend pads $x $y
    }
}

shared_gates [list 2.9 $gap_low 4.3 $gap_high 0.8 $level(d) 3.6 $level(c)]
split_gates [list 1.5 $level(b) 2.2 $level(a)] [list 1.5 $level(A) 2.2 $level(B)]

# drains joined across the gap
foreach x {1.15 1.85 2.55} {
    vertical li $x $n_contact $p_contact 0.17
}

# M2 in li, up to the slave row on its lane; M1 in metal1
r li 2.815 [expr {$gap_low - 0.085}] 4.735 [expr {$gap_low + 0.085}]
vertical li 3.95 $n_contact $gap_low 0.17
vertical li 4.65 $gap_low $p_contact 0.17
via_stack [at M2] $gap_low
line $gap_high 1.85 4.3 {1.85 4.3}

# supplies
foreach x {0.45 3.25 4.65} {
    vertical li $x [expr {$vss_rail + 0.1}] $n_contact 0.17
}
foreach x {0.45 3.25} {
    vertical li $x $p_contact [expr {$vdd_rail - 0.1}] 0.17
}
rail p 0.2 5.2 $vss_rail {0.5 1.5 2.5 3.5 4.5}
rail n 0.2 5.2 $vdd_rail {0.7 1.7 2.7 3.7 4.7}
row_well [expr {$p_bottom - 0.18}] [expr {$vdd_rail + 0.385}]
via_stack 1.5 $vss_rail
via_stack 2.2 $vdd_rail

# gate lines
line $level(d) 0.8 4.965 {0.8}
line $level(c) [at RST] 3.6 {3.6}
line $level(b) 1.5 [at SAEB] {1.5}
line $level(a) 2.2 [at SAE] {2.2}
line $level(A) 1.5 [at SAE] {1.5}
line $level(B) 2.2 [at SAEB] {2.2}
square via1 4.965 $level(d) 0.26
foreach {net side} {RST c SAEB b SAE a SAE A SAEB B} {
    square via1 [at $net] $level($side) 0.26
}

# inner net names
foreach {net x} {SN 1.15 M1 1.85 MF 2.55} {
    tag li $x [expr {$gap_low + 0.2}] $net
}
tag li 3.3 $gap_low M2
tag pdiff 3.95 [expr {$p_bottom + 0.3}] X1
finish_row

# ----------------------------------------------------------------------------
# Row 2: slave latch and output inverter
# ----------------------------------------------------------------------------

# The output inverter sits 0.27 um (the diffusion spacing) from the slave's
# last contact, not on the 0.35 um grid, so the row fits the column. Its well
# spills 0.02 um past both column edges, where it merges with the
# neighbour's, to enclose the p diffusion by 0.18 um.
set ox -5.02
set oy $row_pitch
strip n 5.35 0.35 $n_top -1 {M2 {SAE 0.64} S1 {SAEB 0.42} SF {S2 0.42} VSS {RST_N 0.84} - {S1 0.84} S2}
strip p 5.35 0.35 $p_bottom 1 {M2 {SAEB 0.80} S1 {SAE 0.53} SF {S2 0.53} VDD {RST_N 0.80} S2 {S1 0.80} VDD}
strip n 9.41 0.35 $n_top -1 {VSS {S2 0.84} Q}
strip p 9.41 0.35 $p_bottom 1 {VDD {S2 2.10} Q}

shared_gates [list 7.1 $gap_low 9.76 $gap_low 8.5 $gap_high 7.8 $level(c)]
split_gates [list 5.7 $level(a) 6.4 $level(b)] [list 5.7 $level(B) 6.4 $level(A)]

foreach x {5.35 6.05 6.75 10.11} {
    vertical li $x $n_contact $p_contact 0.17
}

# M2 from its lane, S2 in li, S1 in metal1
line $gap_low 5.35 [at M2] {5.35}
square via1 [at M2] $gap_low 0.26
r li 7.015 [expr {$gap_low - 0.085}] 9.845 [expr {$gap_low + 0.085}]
vertical li 8.15 $gap_low $p_contact 0.17
vertical li 8.85 $n_contact $gap_low 0.17
line $gap_high 6.05 8.5 {6.05 8.5}
via_stack 10.11 $gap_high

foreach x {7.45 9.41} {
    vertical li $x [expr {$vss_rail + 0.1}] $n_contact 0.17
}
foreach x {7.45 8.85 9.41} {
    vertical li $x $p_contact [expr {$vdd_rail - 0.1}] 0.17
}
rail p 5.22 10.22 $vss_rail {5.52 6.52 7.52 8.52 9.52}
rail n 5.22 10.22 $vdd_rail {5.72 6.72 7.72 8.72 9.72}
row_well [expr {$p_bottom - 0.18}] [expr {$vdd_rail + 0.385}] 0.02
via_stack [expr {1.5 - $ox}] $vss_rail
via_stack [expr {2.2 - $ox}] $vdd_rail

line $level(c) 7.8 [at RST_N] {7.8}
line $level(b) 6.4 [at SAEB] {6.4}
line $level(a) 5.7 [at SAE] {5.7}
line $level(A) 6.4 [at SAE] {6.4}
line $level(B) 5.7 [at SAEB] {5.7}
foreach {net side} {RST_N c SAEB b SAE a SAE A SAEB B} {
    square via1 [at $net] $level($side) 0.26
}

foreach {net x} {S1 6.05 SF 6.75} {
    tag li $x [expr {$gap_low + 0.2}] $net
}
tag li 7.6 $gap_low S2
tag ndiff 8.15 [expr {$n_top - 0.2}] X2
finish_row

# ----------------------------------------------------------------------------
# Row 3: SAE and RST inverters
# ----------------------------------------------------------------------------

# drawn at the single-row flop's heights above its first row
set ox -2.9
set oy $row_pitch
set vss_rail0  8.765
set n_top0     9.65
set gap0       9.97
set p_bottom0  10.35
set vdd_rail0  11.865
strip n 5.5 0.5 $n_top0 -1 {RST {RST_N 0.42} VSS {SAE 0.42} SAEB}
strip p 5.5 0.5 $p_bottom0 1 {RST {RST_N 0.53} VDD {SAE 1.05} SAEB}
foreach x {6.0 7.0} {
    vertical poly $x $n_top0 $gap0 0.15
    vertical poly $x $gap0 $p_bottom0 0.18
    lappend pads $x $gap0
}
foreach x {5.5 7.5} {
    vertical li $x [expr {$n_top0 - 0.21}] [expr {$p_bottom0 + 0.21}] 0.17
}
vertical li 6.5 [expr {$vss_rail0 + 0.1}] [expr {$n_top0 - 0.21}] 0.17
vertical li 6.5 [expr {$p_bottom0 + 0.21}] [expr {$vdd_rail0 - 0.1}] 0.17
foreach x {5.5 6.0 7.0 7.5} {
    via_stack $x $gap0
}
rail p 3.1 8.1 $vss_rail0 {3.4 4.4 5.4 6.4 7.4}
rail n 3.1 8.1 $vdd_rail0 {3.6 4.6 5.6 6.6 7.6}
row_well [expr {$p_bottom0 - 0.18}] [expr {$vdd_rail0 + 0.385}]
via_stack [expr {1.5 - $ox}] $vss_rail0
via_stack [expr {2.2 - $ox}] $vdd_rail0
set top [expr {$row_pitch + $vdd_rail0 + 0.535}]
finish_row

# ----------------------------------------------------------------------------
# Lanes
# ----------------------------------------------------------------------------

set ox 0
set oy 0
set row2 $row_pitch
set row3 [expr {$row_pitch + $gap0}]
wire VSS   1.5  0 $top
wire VDD   2.2  0 $top
wire RBL   4.965 0 [expr {$level(d) + 0.2}]
wire RST   $lane(RST)   [expr {$level(c) - 0.2}] [expr {$row3 + 0.2}]
wire RST_N $lane(RST_N) [expr {$row2 + $level(c) - 0.2}] $top
wire M2    $lane(M2)    [expr {$gap_low - 0.2}] [expr {$row2 + $gap_low + 0.2}]
wire SAE   $lane(SAE)   [expr {$level(a) - 0.2}] $top
wire SAEB  $lane(SAEB)  [expr {$level(b) - 0.2}] [expr {$row3 + 0.2}]
wire Q     $lane(Q)     [expr {$row2 + $gap_high - 0.2}] $top
set rbl_end [expr {$level(d) + 0.2}]

set sense_height $top
array set sense_port [list RST_N $lane(RST_N) SAE $lane(SAE) Q $lane(Q)]
save sense

# ----------------------------------------------------------------------------
# Write driver: p devices on top, in the array's well
# ----------------------------------------------------------------------------

load write_driver
set cursor 0
tap p VSS
device n WBLB D    VSS 0.84 0.15
device n WBL  WBLB VSS 0.84 0.15
tap p VSS
set cursor [expr {$cursor + 1.0}]
set well_bottom [expr {$cursor - 0.1}]
tap n VDD
device p WBLB D    VDD 1.57 0.18
device p WBL  WBLB VDD 1.57 0.18
tap n VDD
set top [expr {$cursor + 0.4}]
well $well_bottom $top
foreach net {WBL WBLB VDD VSS D} { track_line $net 0 $top }
set wd_top $top
save write_driver

# ----------------------------------------------------------------------------
# Column: write driver, 16 cells mirrored in pairs, precharge and sense
# ----------------------------------------------------------------------------

load column

# write driver below row 0, its well joined to row 0's
set wd_height $wd_top
getcell write_driver child 0 0 parent 0 [expr {-$wd_height}]um
identify xwd

# even rows flipped, so VSS lies on the shared edge of each pair
for {set row 0} {$row < 16} {incr row} {
    if {$row % 2 == 0} {
        getcell bitcell8t v child 0 0 parent 0 [expr {($row + 1) * $height}]um
    } else {
        getcell bitcell8t child 0 0 parent 0 [expr {$row * $height}]um
    }
    identify xcell$row
}
set array_top [expr {16 * $height}]

# well closing the array ends
r nwell 0 [expr {-0.4}] $width 0
r nwell 0 $array_top $width [expr {$array_top + 0.4}]

# precharge well joined to the array's top well
set pre_base [expr {$array_top + 0.3}]
getcell precharge child 0 0 parent 0 ${pre_base}um
identify xpre
set pre_top [expr {$pre_base + $pre_height}]

set sense_base [expr {$pre_top + 0.5}]
getcell sense child 0 0 parent 0 ${sense_base}um
identify xsense
set sense_top [expr {$sense_base + $sense_height}]
set column_top $sense_top

# column lines: supplies over the whole height, write bitlines from the
# driver to the array top, read bitline from the array to the sense input
set reach(VDD)  [list [expr {-$wd_height}] $column_top]
set reach(VSS)  [list [expr {-$wd_height}] $column_top]
set reach(WBL)  [list [expr {-$wd_height}] $array_top]
set reach(WBLB) [list [expr {-$wd_height}] $array_top]
set reach(RBL)  [list 0 [expr {$sense_base + $rbl_end}]]
foreach {net x} $column {
    lassign $reach($net) y1 y2
    set half [expr {$net eq "RBL" ? 0.07 : 0.13}]
    r metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# ports, in the order of the schematic
set ports {}
for {set row 0} {$row < 16} {incr row} { lappend ports WWL$row }
for {set row 0} {$row < 16} {incr row} { lappend ports RWL$row }
for {set row 0} {$row < 16} {incr row} { lappend ports RFOOT$row }
lappend ports PCH_N SAE D Q RST_N VDD VSS

proc port_label {net layer x1 y1 x2 y2} {
    global port_index
    r $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make [incr port_index]
}

set port_index 0
for {set row 0} {$row < 16} {incr row} {
    set base [expr {$row * $height}]
    # row line heights, mirrored on even rows
    foreach {kind y} {WWL 0.66 RWL 1.03 RFOOT 1.40} {
        set yy [expr {$row % 2 == 0 ? $base + $height - $y : $base + $y}]
        set line($kind$row) $yy
    }
}
foreach net $ports {
    if {[info exists line($net)]} {
        set y $line($net)
        port_label $net metal1 0 [expr {$y - 0.115}] 0.3 [expr {$y + 0.115}]
    } elseif {$net eq "D"} {
        set x $track(D)
        port_label D metal2 [expr {$x - 0.13}] [expr {-$wd_height}] [expr {$x + 0.13}] [expr {-$wd_height + 0.3}]
    } elseif {$net eq "PCH_N"} {
        set x $track($net)
        port_label $net metal2 [expr {$x - 0.13}] [expr {$pre_top - 0.3}] [expr {$x + 0.13}] $pre_top
    } elseif {$net in {VDD VSS}} {
        set x $track($net)
        port_label $net metal2 [expr {$x - 0.13}] [expr {$column_top - 0.3}] [expr {$x + 0.13}] $column_top
    } else {
        set x $sense_port($net)
        port_label $net metal2 [expr {$x - 0.13}] [expr {$sense_top - 0.3}] [expr {$x + 0.13}] $sense_top
    }
}

save column
gds write $root/build/layout/column.gds

# ----------------------------------------------------------------------------
# Driver cells
# ----------------------------------------------------------------------------

source $root/layout/drivers.tcl

cd $root
quit -noprompt
