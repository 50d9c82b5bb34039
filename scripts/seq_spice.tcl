# Yosys JSON netlist of the sequencer to a SPICE subcircuit on kit cells
package require json

set usage "usage: tclsh seq_spice.tcl NETLIST.json CELLS.spice OUT.sp"
if {[llength $argv] != 3} {
    puts stderr $usage
    exit 2
}
lassign $argv json_path cells_path out_path

set top healm_seq
set subckt_ports {VDD VSS CLK PD BIAS_EN BIAS_EN_N FG_RESET FG_RESET_N TUNE TUNE_N PLATE PLATE_N READY}
set supply_pins {VPWR VDD VPB VDD VGND VSS VNB VSS}

proc fail {message} {
    puts stderr "seq_spice: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} [string trimleft $name "\\"] "_" clean
    return $clean
}

# Kit cell definitions
# Each entry keeps the pin order of the .subckt line and the whole definition.
set cell_text [split [read_text $cells_path] "\n"]
set kit_pins [dict create]
set kit_body [dict create]
set current ""
foreach line $cell_text {
    if {$current eq "" && [regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
        set current $name
        set body [list $line]
        set header_open 1
        dict set kit_pins $name $pins
        continue
    }
    if {$current eq ""} {
        continue
    }
    lappend body $line
    if {$header_open && [string match "+*" $line]} {
        dict append kit_pins $current " [string range $line 1 end]"
    } else {
        set header_open 0
    }
    if {[regexp -nocase {^\.ends\M} $line]} {
        dict set kit_body $current [join $body "\n"]
        set current ""
    }
}
if {[dict size $kit_body] == 0} {
    fail "no .subckt definitions found in $cells_path"
}

# Yosys netlist
set netlist [json::json2dict [read_text $json_path]]
if {![dict exists $netlist modules $top]} {
    fail "module $top not found in $json_path"
}
set module [dict get $netlist modules $top]

# Net names
# Port bits take the port name, other public nets their Yosys name and the rest n and the bit number.
set bit_name [dict create]
set used_names [dict create VDD 1 VSS 1]
dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    if {[llength $bits] != 1} {
        fail "port $port is [llength $bits] bits wide; only single-bit ports are supported"
    }
    set bit [lindex $bits 0]
    if {$bit in {0 1} || ![string is integer -strict $bit]} {
        fail "port $port is tied to the constant $bit"
    }
    if {[dict exists $bit_name $bit]} {
        fail "ports $port and [dict get $bit_name $bit] share one net"
    }
    dict set bit_name $bit $port
    dict set used_names $port 1
}

set wanted [lsort [lrange $subckt_ports 2 end]]
set found [lsort [dict keys [dict get $module ports]]]
if {$wanted ne $found} {
    fail "netlist ports {$found} differ from the subcircuit ports {$wanted}"
}

dict for {name info} [dict get $module netnames] {
    if {[dict exists $info hide_name] && [dict get $info hide_name]} {
        continue
    }
    set bits [dict get $info bits]
    set index 0
    foreach bit $bits {
        if {$bit ni {0 1} && [string is integer -strict $bit] && ![dict exists $bit_name $bit]} {
            set candidate [spice_name $name]
            if {[llength $bits] > 1} {
                append candidate "_$index"
            }
            if {$candidate eq "" || [dict exists $used_names $candidate]} {
                set candidate "n$bit"
            }
            dict set bit_name $bit $candidate
            dict set used_names $candidate 1
        }
        incr index
    }
}

# Yosys numbers real nets from 2 and writes the constants as the strings 0, 1, x and z.
proc net_of {bit} {
    global bit_name
    switch -- $bit {
        0 {return VSS}
        1 {return VDD}
    }
    if {![string is integer -strict $bit]} {
        fail "undefined constant $bit in the netlist"
    }
    if {![dict exists $bit_name $bit]} {
        dict set bit_name $bit "n$bit"
    }
    return [dict get $bit_name $bit]
}

# Instances
set instance_lines {}
set cells_used [dict create]
set serial 0
set open_pins 0
foreach name [lsort -dictionary [dict keys [dict get $module cells]]] {
    set cell [dict get $module cells $name]
    set type [dict get $cell type]
    if {![dict exists $kit_pins $type]} {
        fail "cell $name has type $type, which has no kit .subckt"
    }
    dict set cells_used $type 1
    set connections [dict get $cell connections]
    # Yosys lists directions only for connected pins, so open pins take theirs
    # from the blackbox module that read_liberty made for the kit cell.
    set directions [dict create]
    if {[dict exists $netlist modules $type ports]} {
        dict for {pin info} [dict get $netlist modules $type ports] {
            dict set directions $pin [dict get $info direction]
        }
    }
    if {[dict exists $cell port_directions]} {
        set directions [dict merge $directions [dict get $cell port_directions]]
    }
    foreach pin [dict keys $connections] {
        if {[lsearch -exact [dict get $kit_pins $type] $pin] < 0} {
            fail "cell $name ($type) connects pin $pin, which the kit .subckt lacks"
        }
    }
    set nodes {}
    foreach pin [dict get $kit_pins $type] {
        if {[dict exists $supply_pins $pin]} {
            lappend nodes [dict get $supply_pins $pin]
        } elseif {[dict exists $connections $pin]} {
            set bits [dict get $connections $pin]
            if {[llength $bits] != 1} {
                fail "cell $name pin $pin has [llength $bits] bits"
            }
            lappend nodes [net_of [lindex $bits 0]]
        } elseif {![dict exists $directions $pin] || [dict get $directions $pin] ne "output"} {
            fail "cell $name ($type) leaves pin $pin open, and only outputs may be"
        } else {
            lappend nodes "open[incr open_pins]"
        }
    }
    if {[string match {$*} $name]} {
        set instance "Xu[incr serial]"
    } else {
        set instance "X[spice_name $name]"
    }
    lappend instance_lines "$instance [join $nodes] $type"
}

# Output
set out [open $out_path w]
puts $out "* Generated by scripts/seq_spice.tcl from the Yosys netlist [file tail $json_path]; do not edit"
puts $out ""
puts $out ".subckt $top [join $subckt_ports]"
foreach line $instance_lines {
    puts $out $line
}
puts $out ".ends $top"
puts $out ""
puts $out "* Kit cells used above, copied from [file tail $cells_path]"
foreach type [lsort [dict keys $cells_used]] {
    puts $out ""
    puts $out [dict get $kit_body $type]
}
close $out

puts "seq_spice: wrote $out_path with [llength $instance_lines] instances of [dict size $cells_used] kit cells"
