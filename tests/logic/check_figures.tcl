# Check named figures in an ngspice log against limits
# Each limit is name:min:max, and an empty min or max leaves that side open.

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh check_figures.tcl LABEL LOG NAME:MIN:MAX ..."
    exit 2
}
set label [lindex $argv 0]
set log_path [lindex $argv 1]
set limits [lrange $argv 2 end]

if {[catch {open $log_path r} channel]} {
    puts "FAIL: $label, cannot read $log_path"
    exit 1
}
set figures [dict create]
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
while {[gets $channel line] >= 0} {
    if {[regexp "^\\s*(\\w+)\\s*=\\s*($number)\\s*$" $line -> name value]} {
        dict set figures $name $value
    }
}
close $channel

set passed 0
set failed 0
foreach limit $limits {
    lassign [split $limit :] name low high
    if {![dict exists $figures $name]} {
        puts "$name missing from $log_path: FAIL"
        incr failed
        continue
    }
    set value [dict get $figures $name]
    set ok 1
    if {$low ne "" && $value < $low} {
        set ok 0
    }
    if {$high ne "" && $value > $high} {
        set ok 0
    }
    set range "[expr {$low eq {} ? {open} : $low}] .. [expr {$high eq {} ? {open} : $high}]"
    puts [format "%s = %.4g (limits %s): %s" $name $value $range [expr {$ok ? "pass" : "FAIL"}]]
    if {$ok} {
        incr passed
    } else {
        incr failed
    }
}

if {$failed == 0} {
    puts "PASS: $label"
} else {
    puts "FAIL: $label"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
