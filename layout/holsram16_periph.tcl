# ============================================================================
# holsram16_periph.tcl: precharge, write driver and sense amplifier layout
# ============================================================================
# Sourced by the column's assembly in Magic with the kit's magicrc. Each
# block proc takes the column's width and its BL and BLB x centres (um),
# draws the cell of the block's name with its lower left corner at 0 0,
# loads the caller's cell back and returns the block's cell name.
# Devices come from the kit's generators without guard rings; the wells,
# taps and rails are painted here across the whole width.

# paint one box
proc periphery_paint {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# horizontal and vertical wires: centre line and half width
proc periphery_across {layer x1 x2 y half} {
    periphery_paint $layer [expr {min($x1, $x2)}] [expr {$y - $half}] \
        [expr {max($x1, $x2)}] [expr {$y + $half}]
}
proc periphery_along {layer x y1 y2 half} {
    periphery_paint $layer [expr {$x - $half}] [expr {min($y1, $y2)}] \
        [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# one generator device, its diffusion centred on cx cy
# The generator centres the gate's poly on the device's origin and places
# the instance by its bounding box: without one of the gate contacts the
# diffusion sits 0.155 um (nfet) or 0.18 um (pfet) off the origin.
proc periphery_device {kind name w l cx cy args} {
    set shift [expr {$kind eq "n" ? 0.155 : 0.18}]
    set options [dict create topc 1 botc 1 {*}$args]
    set y [expr {$cy + $shift * ([dict get $options topc] - [dict get $options botc])}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name \
        w $w l $l nf 1 guard 0 {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent $cx $y
    identify $name
}

# rectangles centred on x y, each given as layer, half width, half height
proc periphery_centred {x y shapes} {
    foreach {layer half_x half_y} $shapes {
        periphery_paint $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
            [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

# metal1 to metal2
proc periphery_via1 {x y} {
    periphery_centred $x $y {metal1 0.16 0.13 metal2 0.16 0.13 via1 0.13 0.13}
}

# metal2 to metal3
proc periphery_via2 {x y} {
    periphery_centred $x $y {metal2 0.14 0.185 metal3 0.165 0.165 via2 0.14 0.14}
}

# local interconnect to metal1
proc periphery_contact {x y} {
    periphery_centred $x $y {locali 0.165 0.085 metal1 0.145 0.115 viali 0.085 0.085}
}

# metal1 to metal3
proc periphery_stack {x y} {
    periphery_via1 $x $y
    periphery_via2 $x $y
}

# tap row under a full-width metal1 rail, centred on y
# kind psd (substrate) or nsd (n-well); the rail is 0.48 um high.
proc periphery_rail {kind width y} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    periphery_paint $kind 0.3 [expr {$y - 0.17}] [expr {$width - 0.3}] \
        [expr {$y + 0.17}]
    periphery_paint $contact 0.42 [expr {$y - 0.085}] [expr {$width - 0.42}] \
        [expr {$y + 0.085}]
    periphery_paint locali 0.34 [expr {$y - 0.165}] [expr {$width - 0.34}] \
        [expr {$y + 0.165}]
    periphery_paint viali 0.42 [expr {$y - 0.085}] [expr {$width - 0.42}] \
        [expr {$y + 0.085}]
    periphery_paint metal1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
    periphery_pin [expr {$kind eq "psd" ? "VSS" : "VDD"}] metal1 \
        0 [expr {$y - 0.24}] 0.48 [expr {$y + 0.24}]
}

# each block is drawn in its own cell, in um, and the caller's cell and
# units are restored after it
proc periphery_begin {cell} {
    set state [list [units] [cellname list self]]
    units microns
    load $cell
    return $state
}
proc periphery_end {state width height} {
    periphery_outline $width $height
    load [lindex $state 1]
    units {*}[lindex $state 0]
}

# control line shared by all columns: metal3 across the block from a
# metal1 pad at x y, labelled at the left edge
proc periphery_control {name x y width} {
    periphery_stack $x $y
    periphery_paint metal3 0 [expr {$y - 0.165}] $width [expr {$y + 0.165}]
    periphery_pin $name metal3 0 [expr {$y - 0.165}] 0.33 [expr {$y + 0.165}]
}

# abutment box: the block's full width and height
proc periphery_outline {width height} {
    box 0 0 $width $height
    units internal
    property FIXED_BBOX [box values]
    units microns
}

# port label on a box already painted
proc periphery_pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# precharge: BL and BLB enter at the bottom edge
# VDD rail and n-well taps below the row, PRE_B on the gates above it.
proc holsram16_precharge {width x_bl x_blb} {
    set state [periphery_begin holsram16_precharge]
    set middle [expr {($x_bl + $x_blb) / 2.0}]
    set rail 0.6
    set bottom 1.05
    set gate [expr {$bottom + 1.32}]
    set top [expr {$gate + 0.6}]

    periphery_paint nwell 0 0.1 $width [expr {$top - 0.3}]
    periphery_rail nsd $width $rail

    # pull-ups outside, equaliser between
    periphery_device p pull_bl 1.0 0.15 [expr {$middle - 1.0}] \
        [expr {$bottom + 0.5}] botc 0
    periphery_device p equaliser 0.5 0.15 $middle [expr {$bottom + 0.25}] botc 0
    periphery_device p pull_blb 1.0 0.15 [expr {$middle + 1.0}] \
        [expr {$bottom + 0.5}] botc 0

    # sources down to the rail
    foreach side {-1 1} {
        set x [expr {$middle + $side * 1.22}]
        periphery_paint metal1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] \
            [expr {$bottom + 0.5}]
    }

    # BL and BLB: bar under the drains, metal2 from the edge
    foreach side {-1 1} line [list $x_bl $x_blb] name {BL BLB} {
        set inner [expr {$middle + $side * 0.105}]
        set outer [expr {$middle + $side * 0.895}]
        periphery_paint metal1 [expr {min($inner, $outer)}] [expr {$bottom - 0.06}] \
            [expr {max($inner, $outer)}] [expr {$bottom + 0.26}]
        set landing [expr {$middle + $side * 0.5}]
        periphery_via1 $landing [expr {$bottom + 0.1}]
        periphery_paint metal2 [expr {$line - 0.13}] 0 [expr {$line + 0.13}] \
            [expr {$bottom + 0.23}]
        periphery_paint metal2 [expr {min($line, $landing) - 0.15}] \
            [expr {$bottom - 0.03}] [expr {max($line, $landing) + 0.15}] \
            [expr {$bottom + 0.23}]
        periphery_pin $name metal2 [expr {$line - 0.13}] 0 [expr {$line + 0.13}] 0.3
    }

    # PRE_B: gate pads joined on metal1, metal3 across
    periphery_paint metal1 [expr {$middle - 1.145}] [expr {$gate - 0.115}] \
        [expr {$middle + 1.145}] [expr {$gate + 0.115}]
    periphery_paint metal1 [expr {$middle - 0.145}] [expr {$bottom + 0.705}] \
        [expr {$middle + 0.145}] [expr {$gate + 0.115}]
    periphery_control PRE_B $middle $gate $width
    periphery_end $state $width $top
    return [lindex [info level 0] 0]
}

# ----------------------------------------------------------------------------
# write driver: BL and BLB pass from the top edge to the bottom edge
# One row, enable devices inside at the bitlines, data devices outside;
# VSS rail and substrate taps below, WDEN on the inner gates' lower contacts.
proc holsram16_writedrv {width x_bl x_blb} {
    set state [periphery_begin holsram16_writedrv]
    set middle [expr {($x_bl + $x_blb) / 2.0}]
    set rail 0.6
    set row 2.45
    set enable [expr {$row - 1.275}]
    set data [expr {$row + 1.275}]
    set top [expr {$data + 0.6}]

    periphery_rail psd $width $rail
    foreach side {-1 1} line [list $x_bl $x_blb] name {BL BLB} \
            inner {enable_bl enable_blb} outer {data_bl data_blb} pin {DB D} {
        periphery_device n $inner 2.0 0.15 [expr {$middle + $side * 0.5}] $row topc 0
        periphery_device n $outer 2.0 0.15 [expr {$middle + $side * 1.5}] $row botc 0
        # source down to the rail
        set x [expr {$middle + $side * 1.72}]
        periphery_paint metal1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] $row
        # series node
        set x1 [expr {$middle + $side * 0.605}]
        set x2 [expr {$middle + $side * 1.395}]
        periphery_paint metal1 [expr {min($x1, $x2)}] [expr {$row - 0.5}] \
            [expr {max($x1, $x2)}] [expr {$row + 0.5}]
        # bitline onto the enable drain
        set landing [expr {$middle + $side * 0.28}]
        periphery_via1 $landing $row
        periphery_paint metal2 [expr {$line - 0.13}] 0 [expr {$line + 0.13}] $top
        periphery_paint metal2 [expr {min($line, $landing) - 0.15}] \
            [expr {$row - 0.13}] \
            [expr {max($line, $landing) + 0.15}] [expr {$row + 0.13}]
        periphery_pin $name metal2 [expr {$line - 0.13}] [expr {$top - 0.3}] \
            [expr {$line + 0.13}] $top
        # data gate pin
        set x [expr {$middle + $side * 1.5}]
        periphery_paint metal1 [expr {$x - 0.145}] [expr {$data - 0.115}] \
            [expr {$x + 0.145}] [expr {$top - 0.3}]
        periphery_pin $pin metal1 [expr {$x - 0.145}] [expr {$top - 0.6}] \
            [expr {$x + 0.145}] [expr {$top - 0.3}]
    }

    # WDEN: inner gates joined on metal1, metal3 across
    periphery_paint metal1 [expr {$middle - 0.645}] [expr {$enable - 0.115}] \
        [expr {$middle + 0.645}] [expr {$enable + 0.115}]
    periphery_control WDEN $middle $enable $width
    periphery_end $state $width $top
    return [lindex [info level 0] 0]
}

# ----------------------------------------------------------------------------
# sense amplifier: BL and BLB enter at the top edge
# From the top: the local sae buffer (one band of five gate columns, PMOS
# under NMOS), isolation, latch PMOS, latch NMOS, tail, then the logic in
# two bands of gate columns (a PMOS and an NMOS in each, their gates joined
# in local interconnect between the rows). Every gate contact is in local
# interconnect only, so that metal1 drains pass beside it.
# The latch pairs and the tail are mirrored about the centre line, each
# pair between dummies (PMOS tied to VDD, NMOS to VSS), so that SA and SAB
# see the same neighbours; FIRE comes down from the buffer on both sides.
# The VDD rails (y 6.55, 22.71, 28.25) and the VSS rails (y 0.6, 11.9,
# 36.54) are joined by the column's power straps.
proc holsram16_senseamp {width x_bl x_blb} {
    set state [periphery_begin holsram16_senseamp]
    set middle [expr {($x_bl + $x_blb) / 2.0}]
    set top 37.14

    # rails, wells
    foreach {kind y} {psd 0.6 nsd 6.55 psd 11.9 nsd 22.71 nsd 28.25 psd 36.54} {
        periphery_rail $kind $width $y
    }
    periphery_paint nwell 0 3.3 $width 9.0
    periphery_paint nwell 0 20.46 $width 32.68

    # -- output band: NAND2 latch and output inverter --
    # column, NMOS, PMOS, PMOS width, NMOS and PMOS strip nets left to right
    set band {
        -2 output_n     output_p     1.68 {DOUT VSS}  {DOUT VDD}
        -1 latch_qb_n1  latch_qb_p1  0.84 {QB nqb}    {QB VDD}
         0 latch_qb_n2  latch_qb_p2  0.84 {nqb VSS}   {VDD QB}
         1 latch_q_n2   latch_q_p2   0.84 {VSS nq}    {Q VDD}
         2 latch_q_n1   latch_q_p1   0.84 {nq Q}      {VDD Q}
    }
    foreach {column n p p_width n_nets p_nets} $band {
        set x [expr {$middle + $column}]
        periphery_device n $n 0.84 0.15 $x 1.5 botc 0 viagate 0
        periphery_device p $p $p_width 0.15 $x [expr {4.37 + $p_width / 2.0}] topc 0 \
            viagate 0
        periphery_along locali $x 2.195 4.05 0.165
        foreach side {-1 1} net $n_nets {
            if {$net eq "VSS"} {
                periphery_along metal1 [expr {$x + $side * 0.22}] 0.6 1.5 0.115
            }
        }
        foreach side {-1 1} net $p_nets {
            if {$net eq "VDD"} {
                periphery_along metal1 [expr {$x + $side * 0.22}] 4.58 6.55 0.115
            }
        }
    }
    # series nodes, joined sources
    periphery_across metal1 [expr {$middle - 0.78}] [expr {$middle - 0.22}] 1.5 0.3
    periphery_across metal1 [expr {$middle + 1.22}] [expr {$middle + 1.78}] 1.5 0.3
    periphery_paint metal1 [expr {$middle + 0.105}] 0.6 [expr {$middle + 0.895}] 1.2
    periphery_across metal1 [expr {$middle - 0.78}] [expr {$middle - 0.22}] 5.0 0.15
    periphery_across metal1 [expr {$middle + 1.22}] [expr {$middle + 1.78}] 5.0 0.15
    # drains through the gap: DOUT, QB, Q
    foreach column {-2.22 -1.22 2.22} {
        periphery_along metal1 [expr {$middle + $column}] 1.5 4.58 0.115
    }
    # QB from the second drain at y 3.6, Q from the second drain at y 3.1
    periphery_along metal1 [expr {$middle + 0.22}] 3.6 4.58 0.115
    periphery_across metal1 [expr {$middle + 0.335}] [expr {$middle - 1.7}] 3.6 0.115
    periphery_along metal1 [expr {$middle + 0.78}] 3.1 4.58 0.115
    periphery_across metal1 [expr {$middle + 2.22}] [expr {$middle - 0.3}] 3.1 0.115
    # gates QB, RESB, Q, QB, SETB: column, contact x, y
    foreach {column x y} {-2 -1.7 3.6  -1 -0.7 2.6  0 -0.3 3.1  1 1.3 3.6  2 1.75 2.6} {
        periphery_across locali [expr {$middle + $column}] [expr {$middle + $x}] $y \
            0.085
        periphery_contact [expr {$middle + $x}] $y
    }
    # QB onto the Q gate of the other NAND
    periphery_via1 [expr {$middle + 0.1}] 3.6
    periphery_via1 [expr {$middle + 1.3}] 3.6
    periphery_across metal2 [expr {$middle + 0.1}] [expr {$middle + 1.3}] 3.6 0.13
    periphery_pin DOUT metal1 [expr {$middle - 2.335}] 2.9 [expr {$middle - 2.105}] 3.3

    # -- sensing band: node inverters, SAE-gated set and reset --
    # column, NMOS, PMOS, their widths, strip nets left to right
    set band {
        -2.5 sense_a_n  sense_a_p  0.42 0.84 {RA VSS}     {RA VDD}
        -1.5 reset_n2   reset_p2   0.84 0.42 {VSS nres}   {RESB VDD}
        -0.5 reset_n1   reset_p1   0.84 0.42 {nres RESB}  {VDD RESB}
         0.5 set_n1     set_p1     0.84 0.42 {SETB nset}  {SETB VDD}
         1.5 set_n2     set_p2     0.84 0.42 {nset VSS}   {VDD SETB}
         2.5 sense_b_n  sense_b_p  0.42 0.84 {VSS RB}     {VDD RB}
    }
    foreach {column n p n_width p_width n_nets p_nets} $band {
        set x [expr {$middle + $column}]
        periphery_device n $n $n_width 0.15 $x [expr {10.55 + $n_width / 2.0}] topc 0 \
            viagate 0
        periphery_device p $p $p_width 0.15 $x [expr {7.85 - $p_width / 2.0}] botc 0 \
            viagate 0
        periphery_along locali $x 8.17 10.275 0.165
        foreach side {-1 1} net $n_nets {
            if {$net eq "VSS"} {
                periphery_along metal1 [expr {$x + $side * 0.22}] 10.76 11.9 0.115
            }
        }
        foreach side {-1 1} net $p_nets {
            if {$net eq "VDD"} {
                periphery_along metal1 [expr {$x + $side * 0.22}] 6.55 7.64 0.115
            }
        }
    }
    foreach side {-1 1} {
        # series node, joined supplies
        periphery_across metal1 [expr {$middle + $side * 0.72}] \
            [expr {$middle + $side * 1.28}] 10.97 0.3
        periphery_across metal1 [expr {$middle + $side * 1.72}] \
            [expr {$middle + $side * 2.28}] 11.6 0.15
        periphery_across metal1 [expr {$middle + $side * 0.72}] \
            [expr {$middle + $side * 1.28}] 6.95 0.4
        # RA, RB and RESB, SETB through the gap
        periphery_along metal1 [expr {$middle + $side * 2.72}] 7.64 10.76 0.115
        periphery_along metal1 [expr {$middle + $side * 0.28}] 7.64 10.97 0.115
        # RESB, SETB from the second drain at y 8.3
        periphery_along metal1 [expr {$middle + $side * 1.72}] 7.64 8.3 0.115
        periphery_across metal1 [expr {$middle + $side * 1.835}] \
            [expr {$middle + $side * 0.28}] 8.3 0.115
        # RA, RB onto the NAND gates at y 9.8
        periphery_across metal1 [expr {$middle + $side * 2.72}] \
            [expr {$middle + $side * 0.8}] 9.8 0.115
        # gates SA, SAE, RA (mirrored SAB, SAE, RB): column, contact x, y
        foreach {column x y} {2.5 2.2 9.3  1.5 1.2 8.8  0.5 0.8 9.8} {
            periphery_across locali [expr {$middle + $side * $column}] \
                [expr {$middle + $side * $x}] $y 0.085
            periphery_contact [expr {$middle + $side * $x}] $y
        }
        periphery_via1 [expr {$middle + $side * 2.2}] 9.3
        periphery_via1 [expr {$middle + $side * 1.2}] 8.8
        # RESB, SETB down to the output band
        periphery_via1 [expr {$middle + $side * 0.28}] 8.3
        set landing [expr {$side < 0 ? -0.7 : 1.75}]
        periphery_via1 [expr {$middle + $landing}] 2.6
        periphery_along metal2 [expr {$middle + $side * 0.28}] 8.3 6.55 0.1
        periphery_across metal2 [expr {$middle + $side * 0.28}] \
            [expr {$middle + $landing}] 6.55 0.1
        periphery_along metal2 [expr {$middle + $landing}] 6.55 2.6 0.1
        # SA, SAB from the latch
        periphery_along metal2 [expr {$middle + $side * 0.87}] 9.3 23.7 0.1
        periphery_across metal2 [expr {$middle + $side * 0.87}] \
            [expr {$middle + $side * 2.2}] 9.3 0.13
    }
    # FIRE to the set and reset gates
    periphery_across metal2 [expr {$middle - 1.2}] [expr {$middle + 1.2}] 8.8 0.13
    periphery_along metal2 $middle 8.8 12.475 0.1

    # -- tail: two halves of 2.0 um mirrored about one shared TAIL strip --
    # No gate contacts from the generator: at 0.44 um apart their heads
    # would break the poly spacing, so one poly bar joins both gates below.
    foreach name {tail_a tail_b} side {-1 1} {
        periphery_device n $name 2.0 0.15 [expr {$middle + $side * 0.22}] 13.8 \
            topc 0 botc 0 viagate 0
    }
    periphery_paint poly [expr {$middle - 0.295}] 12.28 [expr {$middle + 0.295}] 12.70
    periphery_centred $middle 12.475 {polycont 0.085 0.085 locali 0.165 0.085}
    periphery_contact $middle 12.475
    periphery_stack $middle 12.475
    # FIRE on metal3 between the two lines from the buffer
    periphery_paint metal3 [expr {$middle - 2.55}] 12.31 [expr {$middle + 2.55}] 12.64
    # sources down to VSS, TAIL up to the latch sources
    foreach side {-1 1} {
        periphery_along metal1 [expr {$middle + $side * 0.44}] 11.9 13.8 0.115
        periphery_along metal1 [expr {$middle + $side * 0.28}] 15.12 17.08 0.115
    }
    periphery_along metal1 $middle 13.8 15.12 0.115
    periphery_across metal1 [expr {$middle - 0.28}] [expr {$middle + 0.28}] 15.12 0.115

    # -- latch: NMOS pair 3.36/0.3, PMOS pair 1.0/0.15, dummies outside --
    # Sources inside, drains outside, each device the mirror image of its
    # partner; the dummies keep the gate pitch on the outer side.
    foreach name {dummy_n_left latch_na latch_nb dummy_n_right} \
            pname {dummy_p_left latch_pa latch_pb dummy_p_right} \
            column {-1.725 -0.575 0.575 1.725} {
        set x [expr {$middle + $column}]
        periphery_device n $name 3.36 0.3 $x 17.08 botc 0 viagate 0
        periphery_device p $pname 1.0 0.15 $x 21.71 topc 0 viagate 0
    }
    foreach side {-1 1} {
        set x [expr {$middle + $side * 1.725}]
        # dummies: gate tied to both strips in local interconnect
        periphery_paint locali [expr {$x - 0.38}] 18.56 [expr {$x + 0.38}] 19.12
        periphery_paint locali [expr {$x - 0.305}] 20.805 [expr {$x + 0.305}] 21.41
        periphery_along metal1 [expr {$x + $side * 0.295}] 11.9 17.08 0.115
        periphery_along metal1 [expr {$x + $side * 0.22}] 21.71 22.71 0.115
        # gates joined between the rows, sources up to VDD
        set x [expr {$middle + $side * 0.575}]
        periphery_along locali $x 19.035 20.89 0.165
        periphery_along metal1 [expr {$middle + $side * 0.355}] 21.71 22.71 0.115
        # drains onto SA and SAB
        periphery_via1 [expr {$middle + $side * 0.87}] 17.08
        periphery_via1 [expr {$middle + $side * 0.795}] 21.71
    }
    # cross-coupling, both on metal1 and 1.445 um long, each 0.95 um from
    # its row, which keeps TAIL off the lower one: SA onto the B gates, SAB
    # onto the A gates
    foreach gate {0.575 -0.575} drain {-0.87 0.87} y {19.71 20.26} {
        periphery_contact [expr {$middle + $gate}] $y
        periphery_across metal1 [expr {$middle + $gate}] [expr {$middle + $drain}] $y 0.115
        periphery_via1 [expr {$middle + $drain}] $y
    }

    # -- isolation: BL to SA, BLB to SAB, ISO on the upper contacts --
    periphery_device p isolation_a 4.0 0.15 [expr {$middle - 1.09}] 25.26 botc 0 \
        viagate 0
    periphery_device p isolation_b 4.0 0.15 [expr {$middle + 1.09}] 25.26 botc 0 \
        viagate 0
    foreach side {-1 1} line [list $x_bl $x_blb] name {BL BLB} {
        periphery_via1 [expr {$middle + $side * 0.87}] 23.7
        set landing [expr {$middle + $side * 1.31}]
        periphery_via1 $landing 26.8
        periphery_along metal2 $line 26.8 $top 0.13
        periphery_across metal2 [expr {$line + $side * 0.13}] $landing 26.8 0.13
        periphery_pin $name metal2 [expr {$line - 0.13}] [expr {$top - 0.3}] \
            [expr {$line + 0.13}] $top
    }
    periphery_across locali [expr {$middle - 1.09}] [expr {$middle + 1.09}] 27.58 \
        0.085
    periphery_contact $middle 27.58
    periphery_via1 $middle 27.58
    # ISO up to the buffer in metal2
    periphery_along metal2 $middle 27.58 33.48 0.1

    # -- sae buffer: SAEN = not SAE, ISO = not SAEN, FIREB = NAND (SAE,
    # ISO), FIRE = not FIREB --
    # column x, NMOS and PMOS names, widths, NMOS and PMOS lengths, strip
    # nets left to right; PMOS tops at y 32.07, NMOS bottoms at y 34.77.
    # The ISO and FIRE pull-ups are off in standby, 0.20 um long as in
    # the decoder (doc/notes/standby_amplifier_leakage.md).
    set band {
        1.05 buffer_n  buffer_p  0.84 0.42 0.15 0.15 {SAEN VSS}    {SAEN VDD}
        2.15 iso_n     iso_p     0.42 2.52 0.3  0.2  {VSS ISO}     {VDD ISO}
        3.25 fire_a_n  fire_b_p  1.26 0.84 0.15 0.15 {FIREB nfire} {FIREB VDD}
        4.25 fire_b_n  fire_a_p  1.26 0.84 0.15 0.15 {nfire VSS}   {fireb VDD}
        5.28 fire_n    fire_p    0.84 3.36 0.15 0.2  {VSS FIRE}    {VDD FIRE}
    }
    foreach {x n p n_width p_width n_length p_length n_nets p_nets} $band {
        set n_strip [expr {$n_length / 2.0 + 0.145}]
        set p_strip [expr {$p_length / 2.0 + 0.145}]
        periphery_device n $n $n_width $n_length $x [expr {34.77 + $n_width / 2.0}] \
            topc 0 viagate 0
        periphery_device p $p $p_width $p_length $x [expr {32.07 - $p_width / 2.0}] \
            botc 0 viagate 0
        periphery_along locali $x 32.39 34.495 0.165
        foreach side {-1 1} net $n_nets {
            set strip [expr {$x + $side * $n_strip}]
            if {$net eq "VSS"} {
                periphery_along metal1 $strip [expr {34.77 + $n_width / 2.0}] 36.54 0.115
            } elseif {$net in {SAEN ISO FIREB FIRE}} {
                periphery_along metal1 $strip 31.98 34.98 0.115
            }
        }
        foreach side {-1 1} net $p_nets {
            set strip [expr {$x + $side * $p_strip}]
            if {$net eq "VDD"} {
                periphery_along metal1 $strip 28.25 [expr {32.07 - $p_width / 2.0}] 0.115
            } elseif {$net in {SAEN ISO FIREB FIRE}} {
                periphery_along metal1 $strip 31.98 34.98 0.115
            }
        }
    }
    # series node of the NAND
    periphery_across metal1 3.47 4.03 [expr {34.77 + 0.63}] 0.3
    # FIREB: the second PMOS drain (fireb above), then onto the FIRE
    # inverter's gate
    periphery_along metal1 4.03 31.98 33.08 0.115
    periphery_across metal1 3.03 4.03 32.68 0.115
    periphery_across metal1 4.03 4.85 33.08 0.115
    periphery_across locali 5.28 4.85 33.08 0.085
    periphery_contact 4.85 33.08
    # SAEN onto the ISO inverter's gate
    periphery_across metal1 0.83 1.75 33.08 0.115
    periphery_across locali 2.15 1.75 33.08 0.085
    periphery_contact 1.75 33.08
    # ISO onto the NAND's second gate, in metal2 over FIREB
    periphery_across locali 3.25 3.6 33.48 0.085
    periphery_contact 3.6 33.48
    periphery_via1 2.45 33.48
    periphery_via1 3.6 33.48
    periphery_across metal2 2.45 3.6 33.48 0.13
    # FIRE to metal3, down both sides to the tail and the set and reset gates
    periphery_across metal1 4.6 5.525 32.68 0.115
    periphery_stack 4.6 32.68
    periphery_across metal3 [expr {$middle - 2.55}] [expr {$middle + 2.55}] 32.68 0.165
    foreach side {-1 1} {
        periphery_along metal3 [expr {$middle + $side * 2.4}] 12.31 32.845 0.15
    }
    # SAE on the first inverter's gate and the NAND's first gate
    periphery_across locali 1.05 1.59 33.88 0.085
    periphery_contact 1.59 33.88
    periphery_contact 4.25 33.88
    periphery_stack 4.25 33.88
    periphery_control SAE 1.59 33.88 $width

    periphery_end $state $width $top
    return [lindex [info level 0] 0]
}
