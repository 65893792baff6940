# ============================================================================
# gates_to_spice.tcl: gate netlist to SPICE of kit cells
# ============================================================================
# Usage: tclsh generators/gates_to_spice.tcl NETLIST.v KIT.spice KIT.lib OUT.sp SUBCKT PORTS
# Reads one flat module of kit cells, as the flow's write_verilog or Yosys's
# write_verilog -noattr -noexpr gives it. Bus ports become one pin per bit,
# lowest bit first (addr[2] is addr2). The kit's bulk and supply pins go to
# VDD and VSS, and so do the constants 1'b1 and 1'b0, so the output holds X
# instances only. Cells whose kit subcircuit holds no device (fill, tap)
# are left out; decaps, diodes and tie cells stay. An output pin left open
# gets a node of its own; the Liberty tells outputs from inputs. PORTS
# lists the module's ports in the order of the subcircuit's pins, as the
# benches instantiate it: the flow's write_verilog sorts them by name.

proc fail {message} {
    puts stderr "gates_to_spice: error: $message"
    exit 1
}

if {[llength $argv] != 6} {
    fail "usage: tclsh gates_to_spice.tcl NETLIST.v KIT.spice KIT.lib OUT.sp SUBCKT PORTS"
}
lassign $argv netlist_path kit_path liberty_path out_path subckt_name port_order

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Kit pin order
# ----------------------------------------------------------------------------

set rails {VGND VSS VNB VSS VPWR VDD VPB VDD}
array set kit_pins {}
array set kit_devices {}
set cell ""
foreach line [split [slurp $kit_path] "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> cell pins]} {
        set kit_pins($cell) [regexp -all -inline {\S+} $pins]
        set kit_devices($cell) 0
    } elseif {[regexp -nocase {^\s*\.ends} $line]} {
        set cell ""
    } elseif {$cell ne "" && [regexp -nocase {^\s*[xmrcd]} $line]} {
        incr kit_devices($cell)
    }
}
if {[array size kit_pins] == 0} {
    fail "$kit_path holds no .subckt line"
}

# output pins of each kit cell
set outputs [dict create]
set cell ""
set pin ""
foreach line [split [slurp $liberty_path] "\n"] {
    if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> cell]} {
        set pin ""
    } elseif {[regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $line -> pin]} {
    } elseif {$pin ne "" && [regexp {^\s*direction\s*:\s*"?output"?} $line]} {
        dict lappend outputs $cell $pin
    }
}
if {[dict size $outputs] == 0} {
    fail "$liberty_path names no output pin"
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

set text [slurp $netlist_path]
regsub -all {/\*.*?\*/} $text "" text
regsub -all {//[^\n]*} $text "" text

set modules [regexp -all -inline {\mmodule\s} $text]
if {[llength $modules] != 1} {
    fail "$netlist_path must hold exactly one module, not [llength $modules]"
}
if {![regexp {\mmodule\s+(\S+)\s*\(([^;]*)\)\s*;(.*)\mendmodule} $text -> module_name port_list body]} {
    fail "$netlist_path: no module header"
}

proc identifier {word} {
    set word [string trim $word]
    if {[string index $word 0] eq "\\"} {
        set word [string range $word 1 end]
    }
    return $word
}

# statements end in ';'; declarations first
set width [dict create]
set direction [dict create]
set aliases [dict create]
set instances {}
foreach statement [split $body ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq ""} {
        continue
    }
    if {[regexp {^(input|output|inout|wire|reg)\s+(?:\[(\d+):(\d+)\]\s+)?(.+)$} $statement -> kind high low names]} {
        foreach name [split $names ","] {
            set name [identifier $name]
            if {$kind in {wire reg}} {
                continue
            }
            if {$kind eq "inout"} {
                fail "inout port $name is not supported"
            }
            dict set direction $name $kind
            if {$high ne ""} {
                dict set width $name [list $high $low]
            }
        }
    } elseif {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
        dict set aliases [identifier $left] [identifier $right]
    } elseif {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance connections]} {
        set pins [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $connections] {
            dict set pins $pin [identifier $net]
        }
        lappend instances [list $cell [identifier $instance] $pins]
    } else {
        fail "$netlist_path: cannot read '$statement'"
    }
}

# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

proc bit_name {net} {
    if {[regexp {^(.+)\[(\d+)\]$} $net -> base index]} {
        set net "$base$index"
    }
    regsub -all {[^A-Za-z0-9_]} $net "_" net
    return $net
}

set ports {}
foreach port [split $port_list ","] {
    lappend ports [identifier $port]
}
if {[lsort $ports] ne [lsort $port_order]} {
    fail "$netlist_path has the ports [lsort $ports], not [lsort $port_order]"
}

set pins_out {}
foreach port $port_order {
    if {![dict exists $direction $port]} {
        fail "port $port has no direction"
    }
    if {[dict exists $width $port]} {
        lassign [dict get $width $port] high low
        set first [expr {min($high, $low)}]
        set last  [expr {max($high, $low)}]
        for {set index $first} {$index <= $last} {incr index} {
            lappend pins_out "$port$index"
        }
    } else {
        lappend pins_out $port
    }
}

# assigns: each group of joined nets takes the name of its port bit or
# constant; two of those in one group would need a device, so they fail
proc rank {name} {
    global pins_out
    if {$name in {VDD VSS}} {
        return 2
    }
    return [expr {$name in $pins_out}]
}
proc constant_or_bit {net} {
    switch -- $net {
        "1'b0" { return VSS }
        "1'b1" { return VDD }
    }
    if {[regexp {^[0-9]*'} $net]} {
        fail "constant $net on a single-bit net"
    }
    return [bit_name $net]
}
set group [dict create]
proc root {name} {
    global group
    while {[dict exists $group $name]} {
        set name [dict get $group $name]
    }
    return $name
}
foreach {left right} $aliases {
    set one [root [constant_or_bit $left]]
    set two [root [constant_or_bit $right]]
    if {$one eq $two} {
        continue
    }
    if {[rank $one] > 0 && [rank $two] > 0} {
        fail "assign $left = $right joins two ports or a port and a constant"
    }
    if {[rank $one] >= [rank $two]} {
        dict set group $two $one
    } else {
        dict set group $one $two
    }
}
proc spice_net {net} {
    return [root [constant_or_bit $net]]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

set lines {}
lappend lines "* [string repeat = 76]"
lappend lines "* [file tail $out_path]: $module_name as sky130_fd_sc_hd cells"
lappend lines "* [string repeat = 76]"
lappend lines "* Generated by generators/gates_to_spice.tcl from [file tail $netlist_path];"
lappend lines "* do not edit."
lappend lines ""

set header ".subckt $subckt_name"
foreach pin [concat $pins_out {VDD VSS}] {
    if {[string length "$header $pin"] > 78} {
        lappend lines $header
        set header "+"
    }
    append header " $pin"
}
lappend lines $header

set cells_used [dict create]
set cells_dropped [dict create]
set used [dict create]
foreach entry [lsort -index 1 -dictionary $instances] {
    lassign $entry cell instance pins
    if {![info exists kit_pins($cell)]} {
        fail "cell $cell of instance $instance is not in $kit_path"
    }
    if {$kit_devices($cell) == 0} {
        dict incr cells_dropped $cell
        continue
    }
    regsub -all {[^A-Za-z0-9_]} $instance "_" name
    set nodes {}
    foreach pin $kit_pins($cell) {
        if {[dict exists $rails $pin]} {
            lappend nodes [dict get $rails $pin]
        } elseif {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
            set node [spice_net [dict get $pins $pin]]
            lappend nodes $node
            dict set used $node 1
            dict unset pins $pin
        } elseif {[dict exists $outputs $cell] && $pin in [dict get $outputs $cell]} {
            lappend nodes "open_${name}_$pin"
            dict unset pins $pin
        } else {
            fail "instance $instance leaves input $pin of $cell open"
        }
    }
    if {[dict size $pins] > 0} {
        fail "instance $instance names pins [dict keys $pins] that $cell lacks"
    }
    lappend lines "X$name [join $nodes " "] $cell"
    dict incr cells_used $cell
}
lappend lines ".ends $subckt_name"

foreach pin $pins_out {
    if {![dict exists $used $pin]} {
        fail "port bit $pin reaches no cell"
    }
}

if {[catch {open $out_path w} channel]} {
    fail "cannot write $out_path"
}
puts $channel [join $lines "\n"]
close $channel

set total 0
dict for {cell count} $cells_used {
    incr total $count
}
puts "gates_to_spice: $total instances of [dict size $cells_used] cells in $out_path"
dict for {cell count} $cells_dropped {
    puts "gates_to_spice: left out $count $cell, which holds no device"
}
