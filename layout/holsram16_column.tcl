# ============================================================================
# holsram16_column.tcl: drawn column, sixteen cells between periphery blocks
# ============================================================================
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/holsram16_column.tcl
# Writes build/layout/holsram16_column.gds. Units um, origin at the column's
# lower left; layout/FLOORPLAN.md is the contract with the periphery.

source layout/holsram16_periph.tcl

# Every rail of the periphery comes from periphery_rail, n-well taps under
# VDD and substrate taps under VSS: record each one's cell, net and height
# for the straps' via1.
rename periphery_rail column_periphery_rail
proc periphery_rail {kind width y} {
    global column_rails
    set net [expr {$kind eq "nsd" ? "VDD" : "VSS"}]
    lappend column_rails([cellname list self]) $net $y
    column_periphery_rail $kind $width $y
}
# box values below are read in Magic's internal unit
units internal

# column
set width 6.30
set pitch 1.30
set rows  16
set x_bl  1.16
set x_blb [expr {$width - $x_bl}]
set middle [expr {$width / 2.0}]
# tap row between the array and a periphery block
set tap_height 1.40

# um to Magic's internal unit (5 nm), so that every edge is on the grid
proc column_unit {v} {
    return "[expr {round($v * 200)}]i"
}

proc column_paint {layer x1 y1 x2 y2} {
    box [column_unit $x1] [column_unit $y1] [column_unit $x2] [column_unit $y2]
    paint $layer
}

# a box and its mirror image about the column's centre line
proc column_pair {layer x1 y1 x2 y2} {
    global width
    column_paint $layer $x1 $y1 $x2 $y2
    column_paint $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# via1 from a rail or stub onto an edge strap, both edges; the strap is
# narrower than the via, so the via gets a metal2 pad
proc column_strap_via {net y} {
    set x [expr {$net eq "VSS" ? 0.0 : 0.34}]
    column_pair via1 $x [expr {$y - 0.13}] [expr {$x + 0.26}] [expr {$y + 0.13}]
    column_pair metal2 $x [expr {$y - 0.16}] [expr {$x + 0.26}] [expr {$y + 0.16}]
}

proc column_label {name layer x1 y1 x2 y2} {
    box [column_unit $x1] [column_unit $y1] [column_unit $x2] [column_unit $y2]
    label $name c $layer
}

# one generator device turned a quarter, gate poly horizontal, its gate
# centred on x y; no gate contacts, the poly is drawn here
proc column_device {kind w x y} {
    global column_devices
    set key $kind$w
    if {![info exists column_devices($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 column_new \
            w $w l 0.15 nf 1 guard 0 topc 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0 full_metal 0
        set column_devices($key) [instance list celldef column_new]
        select cell column_new
        delete
    }
    getcell $column_devices($key) 90 child 0 0 \
        parent [column_unit $x] [column_unit $y]
}

# ----------------------------------------------------------------------------
# cell: VSS and VDD contacts on the lower edge (y 0), BL and BLB contacts on
# the upper edge (y = pitch); the row above is the mirror image, so that each
# edge's contacts are shared. Every gate lies 0.22 from its edge, so the
# edge runs through the middle of the shared contact. Left half t (node Q),
# right half c (node QB).
load column_cell
set top $pitch
foreach x [list 1.37 [expr {$width - 1.37}]] {column_device n 0.84 $x 0.22}
foreach x [list 1.16 [expr {$width - 1.16}]] {column_device n 0.42 $x [expr {$top - 0.22}]}
foreach x [list 2.65 [expr {$width - 2.65}]] {column_device p 0.42 $x 0.22}
column_paint nwell 2.13 0 [expr {$width - 2.13}] $top

# node between pull-down and access
column_pair ndiff 0.95 0.585 1.37 0.715
column_pair locali 1.00 0.355 1.30 0.945

# access gate out to its wordline contact
column_pair poly 0.45 [expr {$top - 0.295}] 0.95 [expr {$top - 0.145}]
column_pair poly 0.45 0.66 0.78 [expr {$top - 0.145}]
column_pair polycont 0.53 0.71 0.70 0.88
column_pair locali 0.53 0.625 0.70 0.965
column_pair mcon 0.53 0.71 0.70 0.88
column_pair metal1 0.47 0.68 0.76 0.91

# inverter gate, pull-down to pull-up, contact between them
column_pair poly 1.79 0.145 2.44 0.295
column_pair poly 1.92 0.145 2.25 0.42
column_pair polycont 2.00 0.20 2.17 0.37
column_pair locali 2.00 0.115 2.17 0.455

# Q on li1 across to the gate of half c
column_paint locali 1.00 0.72 [expr {$width - 2.00}] 0.89
column_paint locali 2.56 0.355 2.74 0.89
column_paint locali [expr {$width - 2.17}] 0.115 [expr {$width - 2.00}] 0.89

# QB on metal1 across to the gate of half t
column_paint mcon 2.00 0.20 2.17 0.37
column_paint mcon [expr {$width - 2.735}] 0.355 [expr {$width - 2.565}] 0.525
column_paint mcon [expr {$width - 1.70}] 0.355 [expr {$width - 1.53}] 0.525
column_paint metal1 1.94 0.17 2.23 0.40
column_paint metal1 1.94 0.325 [expr {$width - 1.47}] 0.555

# wordline
column_paint metal1 0 0.71 $width 0.88

# VSS to the outer straps
column_pair mcon 0.95 -0.085 1.12 0.085
column_pair metal1 0 -0.16 1.18 0.16
column_strap_via VSS 0

# VDD to the centre strap
column_paint locali 2.42 -0.085 [expr {$width - 2.42}] 0.085
column_paint mcon [expr {$middle - 0.085}] -0.085 [expr {$middle + 0.085}] 0.085
column_paint metal1 [expr {$middle - 0.16}] -0.16 [expr {$middle + 0.16}] 0.16
column_paint via1 [expr {$middle - 0.13}] -0.13 [expr {$middle + 0.13}] 0.13

# BL and BLB up to metal2
column_pair mcon [expr {$x_bl - 0.085}] [expr {$top - 0.085}] [expr {$x_bl + 0.085}] [expr {$top + 0.085}]
column_pair metal1 [expr {$x_bl - 0.16}] [expr {$top - 0.13}] [expr {$x_bl + 0.16}] [expr {$top + 0.13}]
column_pair via1 [expr {$x_bl - 0.13}] [expr {$top - 0.13}] [expr {$x_bl + 0.13}] [expr {$top + 0.13}]

# ----------------------------------------------------------------------------
# tap row under the array (the one over it is its mirror image): substrate
# taps under the n-type strips, an n-well tap in the middle, a VSS rail and
# a VDD rail on metal1; y 0 is the array's edge.
load column_taps
column_pair psd 0.94 -0.84 1.80 -0.43
column_pair psc 1.06 -0.72 1.68 -0.55
column_pair locali 0.98 -0.72 1.76 -0.55
column_pair mcon 1.285 -0.72 1.455 -0.55
column_paint metal1 0 -0.80 $width -0.47
column_strap_via VSS -0.635

column_paint nwell 2.13 -1.02 [expr {$width - 2.13}] 0
column_paint nsd 2.50 -0.84 [expr {$width - 2.50}] -0.43
column_paint nsc 2.62 -0.72 [expr {$width - 2.62}] -0.55
column_paint locali 2.54 -0.72 [expr {$width - 2.54}] -0.55
column_paint locali [expr {$middle - 0.085}] -1.235 [expr {$middle + 0.085}] -0.55
column_paint mcon [expr {$middle - 0.085}] -1.235 [expr {$middle + 0.085}] -1.065
column_paint metal1 0 -1.30 $width -1.00
column_strap_via VDD -1.15
column_paint via1 [expr {$middle - 0.13}] -1.28 [expr {$middle + 0.13}] -1.02

# ----------------------------------------------------------------------------
# column, bottom to top: sense amplifier, write driver, tap row, 16 rows
# (row 0 nearest the sense amplifier, odd rows upside down), tap row,
# precharge
load holsram16_column
set below [list [holsram16_senseamp $width $x_bl $x_blb] \
    [holsram16_writedrv $width $x_bl $x_blb]]
set above [holsram16_precharge $width $x_bl $x_blb]

# heights from each block's abutment box
proc column_height {cell} {
    load $cell
    set height [expr {[lindex [property FIXED_BBOX] 3] / 200.0}]
    load holsram16_column
    return $height
}

set y 0
set placed {}
foreach block $below {
    getcell $block child 0 0 parent 0i [column_unit $y]
    lappend placed $block $y
    set y [expr {$y + [column_height $block]}]
}
set array_bottom [expr {$y + $tap_height}]
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2 == 0} {
        getcell column_cell child 0 0 \
            parent 0i [column_unit [expr {$array_bottom + $row * $pitch}]]
    } else {
        getcell column_cell v child 0 0 \
            parent 0i [column_unit [expr {$array_bottom + ($row + 1) * $pitch}]]
    }
}
set array_top [expr {$array_bottom + $rows * $pitch}]
getcell column_taps child 0 0 parent 0i [column_unit $array_bottom]
getcell column_taps v child 0 0 parent 0i [column_unit $array_top]
set y [expr {$array_top + $tap_height}]
getcell $above child 0 0 parent 0i [column_unit $y]
lappend placed $above $y
set high [expr {$y + [column_height $above]}]

# The precharge's n-well starts just over its lower edge: join the tap
# row's well to it, since two wells that close would break the well spacing.
column_paint nwell 2.13 [expr {$array_top + 1.0}] [expr {$width - 2.13}] [expr {$y + 0.3}]

# metal2: bitlines between the blocks, VDD in the middle of the array,
# straps at the edges over the whole column
foreach x [list $x_bl $x_blb] {
    column_paint metal2 [expr {$x - 0.13}] [expr {$array_bottom - $tap_height}] \
        [expr {$x + 0.13}] [expr {$array_top + $tap_height}]
}
column_paint metal2 [expr {$middle - 0.15}] [expr {$array_bottom - 1.34}] \
    [expr {$middle + 0.15}] [expr {$array_top + 1.34}]
column_pair metal2 0 0 0.20 $high
column_pair metal2 0.40 0 0.60 $high

# each block's rails onto the straps of their net, its pins copied up
foreach {block base} $placed {
    foreach {net y} $column_rails($block) {
        column_strap_via $net [expr {$base + $y}]
    }
    load $block
    select top cell
    select area
    set pins {}
    foreach entry [lindex [what -list] 1] {
        lassign $entry name layer
        if {$name in {BL BLB VDD VSS}} continue
        findlabel $name
        lappend pins $name $layer [box values]
    }
    load holsram16_column
    foreach {name layer area} $pins {
        lassign $area x1 y1 x2 y2
        set x1 [expr {$x1 / 200.0}]
        set x2 [expr {$x2 / 200.0}]
        set y1 [expr {$y1 / 200.0 + $base}]
        set y2 [expr {$y2 / 200.0 + $base}]
        column_paint $layer $x1 $y1 $x2 $y2
        column_label $name $layer $x1 $y1 $x2 $y2
    }
}

# ports
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_bottom + $row * $pitch + ($row % 2 == 0 ? 0.795 : $pitch - 0.795)}]
    column_label WL$row metal1 0 [expr {$y - 0.085}] 0.30 [expr {$y + 0.085}]
}
set y [expr {$array_top + 1.0}]
column_label BL metal2 [expr {$x_bl - 0.13}] $y [expr {$x_bl + 0.13}] [expr {$y + 0.3}]
column_label BLB metal2 [expr {$x_blb - 0.13}] $y [expr {$x_blb + 0.13}] [expr {$y + 0.3}]
column_label VSS metal2 0 $y 0.20 [expr {$y + 0.3}]
column_label VDD metal2 0.40 $y 0.60 [expr {$y + 0.3}]

file mkdir build/layout
select top cell
gds write build/layout/holsram16_column.gds
quit -noprompt
