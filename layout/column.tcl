# ----------------------------------------------------------------------------
# column.tcl: MIMRO bit column layout, 16 cells with periphery
# ----------------------------------------------------------------------------

# Dimensions are in um. Column lines are metal2 (vertical), row lines metal1
# (horizontal), local wiring li.

# Column pitch and column-line positions
set width   10.8
set height  4.3
set column  {WBL 0.415 VSS 1.5 VDD 2.2 WBLB 3.295 RBL 4.965}

# Periphery tracks, right of the device stack. RBL keeps its column
# position. Neighbouring tracks belong to different stages, or one of them is
# static during a read (RST, RST_N), because coupling between the flop's
# complementary nodes slowed it. PCH_N and D lie in other cells than RST.
set tracks {M1 S2 RBL M2 RST S1 RST_N SN X2 X1 SF MF SAE Q SAEB}

units microns

# Cells are saved and found in build/layout only: the kit's search path
# holds an unrelated write_driver.
set root [pwd]
file mkdir build/layout
cd build/layout
path search .

# start from empty cells, since load would read an earlier run's views
foreach cell {bitcell8t precharge sense write_driver column} {
    file delete -force $cell.mag
}

array set track $column
set index 0
foreach net $tracks {
    if {$net ne "RBL"} {
        set track($net) [expr {4.065 + 0.45 * $index}]
    }
    incr index
}
set track(PCH_N) $track(RST)
set track(D)     $track(RST)

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    r $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tag {layer x y text} {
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

# li to metal1 to metal2, metal1 pad stretched along y
proc via_stack {x y} {
    square mcon $x $y 0.17
    r metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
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

# metal2 track of net over the span of its stubs
proc track_span {net} {
    global low high
    track_line $net [expr {$low($net) - 0.2}] [expr {$high($net) + 0.2}]
}

# n-well around the p devices drawn between well_begin and well_end; the
# margins keep 0.34 um to the n diffusion and 0.13 um to the p taps around it
proc well_begin {} {
    global cursor well_start
    set well_start [expr {$cursor - 0.1}]
}

proc well_end {} {
    global cursor well_start
    well $well_start [expr {$cursor - 0.05}]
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

# column lines
foreach {net x} $column {
    r metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $h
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
# Sense flop: one stack, stage by stage, tracks on its right
# ----------------------------------------------------------------------------

# Each stage places its n devices, then its p devices in a well of their own,
# so every inner net's track spans one or two stages only and every stub runs
# right from the stack. RBL reaches the input inverter at the bottom.

load sense
array unset low
array unset high
set cursor 0

# input inverter
tap p VSS
device n SN   RBL   VSS 0.42 0.15
well_begin
tap n VDD
device p SN   RBL   VDD 1.57 0.18
well_end
set rbl_end [expr {$cursor - 0.1}]

# SAE and reset inverters
device n SAEB SAE   VSS 0.42 0.15
device n RST  RST_N VSS 0.42 0.15
well_begin
device p SAEB SAE   VDD 1.05 0.18
device p RST  RST_N VDD 0.53 0.18
tap n VDD
well_end

# master: pass gate, inverter with reset, feedback
tap p VSS
device n SN   SAEB  M1  0.42 0.15
device n M2   M1    VSS 0.42 0.15
device n M2   RST   VSS 0.42 0.15
device n MF   M2    VSS 0.42 0.15
device n MF   SAE   M1  0.42 0.15
well_begin
tap n VDD
device p M1   SAE   SN  0.53 0.18
device p X1   RST   VDD 1.05 0.18
device p M2   M1    X1  1.05 0.18
device p MF   M2    VDD 0.53 0.18
device p M1   SAEB  MF  0.53 0.18
well_end

# slave: pass gate, NAND with reset, feedback
tap p VSS
device n M2   SAE   S1  0.64 0.15
device n S2   S1    X2  0.84 0.15
device n X2   RST_N VSS 0.84 0.15
device n SF   S2    VSS 0.42 0.15
device n SF   SAEB  S1  0.42 0.15
well_begin
tap n VDD
device p S1   SAEB  M2  0.80 0.18
device p S2   S1    VDD 0.80 0.18
device p S2   RST_N VDD 0.80 0.18
device p SF   S2    VDD 0.53 0.18
device p S1   SAE   SF  0.53 0.18
well_end

# output inverter
device n Q    S2    VSS 0.84 0.15
tap p VSS
well_begin
tap n VDD
device p Q    S2    VDD 2.10 0.18
well_end
set top [expr {$cursor + 0.4}]

foreach net {SAE SN SAEB RST_N RST M1 X1 M2 MF S1 S2 X2 SF Q} {
    track_span $net
    set sense_high($net) [expr {$high($net) + 0.2}]
}
track_line RBL 0 $rbl_end
track_line VSS 0 $top
track_line VDD 0 $top
set sense_height $top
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

set sense_base [expr {$pre_top + 1.0}]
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
    r metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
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
        set x $track($net)
        set y [expr {$sense_base + $sense_high($net)}]
        port_label $net metal2 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] $y
    }
}

save column
cd $root
gds write build/layout/column.gds
quit -noprompt
