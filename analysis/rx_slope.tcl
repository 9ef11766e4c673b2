#!/usr/bin/env tclsh
# Rx from the DC slope against Rx from the AC bench, at every corner

namespace eval rx_slope {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # The two differ by the curvature over the +-1 uA sweep and by the capacitive part
    # at 1 kHz.
    variable tolerance 0.005
}
source [file join $rx_slope::here values.tcl]

# per-corner lines and counts
proc rx_slope::compare {figures corners} {
    variable tolerance
    set lines {}
    set passed 0
    set failed 0
    set worst ""
    foreach netlist [values::netlists $figures rx] {
        foreach corner $corners {
            set ac [values::at $figures rx $netlist $corner]
            set slope [values::at $figures rx_slope $netlist $corner]
            if {$ac <= 0} { error "rx_slope: rx is $ac Ohm at $corner on the $netlist netlist, not a positive resistance" }
            set difference [expr {(double($slope) - $ac) / $ac}]
            set ok [expr {abs($difference) <= $tolerance}]
            incr [expr {$ok ? "passed" : "failed"}]
            lappend lines [format "rx_slope: %-7s %-9s rx_1k %.6g Ohm, rx_slope %.6g Ohm, %+.4f %% %s" \
                $corner $netlist $ac $slope [expr {100 * $difference}] [expr {$ok ? "pass" : "FAIL"}]]
            if {$worst eq "" || abs($difference) > abs([lindex $worst 0])} {
                set worst [list $difference $corner $netlist]
            }
        }
    }
    lassign $worst difference corner netlist
    lappend lines [format "rx_slope: worst %+.4f %% at %s on the %s netlist, tolerance %.2f %%" \
        [expr {100 * $difference}] $corner $netlist [expr {100 * $tolerance}]]
    return [list $lines $passed $failed]
}

proc rx_slope::main {argv} {
    variable root
    set options [dict create -values [file join $root build signoff acamp spec values.csv] \
        -limits [file join $root signoff acamp.limits.toml]]
    foreach {key value} $argv {
        if {![dict exists $options $key] || $value eq ""} { error "usage: rx_slope.tcl ?-values FILE? ?-limits FILE?" }
        dict set options $key $value
    }
    set corners [values::corners [dict get $options -limits]]
    set figures [values::load [dict get $options -values]]
    lassign [compare $figures $corners] lines passed failed
    puts [join $lines \n]
    puts "rx_slope: [expr {$passed + $failed}] corners, $passed passed, $failed failed"
    return [expr {$failed == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rx_slope::main $argv} ok]} {
        puts "rx_slope: FAIL, $ok"
        exit 1
    }
    exit [expr {$ok ? 0 : 1}]
}
