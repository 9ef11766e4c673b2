#!/usr/bin/env tclsh
# Rx from the DC slope against Rx from the AC bench at every corner, and Rx against its hand
# value at the typical corner

namespace eval rx_slope {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # The two differ by the curvature over the +-1 uA sweep and by the capacitive part
    # at 1 kHz.
    variable tolerance 0.005

    # Rx by hand, 1/(gm3 + gm4) of MN4 and MP3 at the sizing run's operating point, leaves
    # out the followers' gds and the extracted wiring.
    variable hand_corner tt_27
    variable hand_tolerance 0.05
}
source [file join $rx_slope::here values.tcl]
source [file join $rx_slope::root checks margins.tcl]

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

# rx_ohm of one corner from the sizing run's table of corners, read as the margin check
# reads the sizing run's tables
proc rx_slope::hand_value {file corner} {
    lassign [margins::parse $file {corner rx_ohm}] header rows
    set corner_index [lsearch -exact $header corner]
    set index [lsearch -exact $header rx_ohm]
    foreach row $rows {
        set fields [lindex $row 1]
        if {[lindex $fields $corner_index] ne $corner} continue
        set value [lindex $fields $index]
        if {$value <= 0} { error "[file tail $file]: rx_ohm at $corner is $value, not a positive resistance" }
        return [expr {double($value)}]
    }
    error "[file tail $file] has no row $corner"
}

# the measured rx at the hand corner against the hand value, on every netlist
proc rx_slope::compare_hand {figures hand} {
    variable hand_corner
    variable hand_tolerance
    set lines {}
    set passed 0
    set failed 0
    foreach netlist [values::netlists $figures rx] {
        set ac [values::at $figures rx $netlist $hand_corner]
        set difference [expr {($ac - $hand) / $hand}]
        set ok [expr {abs($difference) <= $hand_tolerance}]
        incr [expr {$ok ? "passed" : "failed"}]
        lappend lines [format "rx_slope: %-7s %-9s rx_1k %.6g Ohm against 1/(gm3 + gm4) %.6g Ohm by hand, %+.2f %% %s, tolerance %.0f %%" \
            $hand_corner $netlist $ac $hand [expr {100 * $difference}] [expr {$ok ? "pass" : "FAIL"}] [expr {100 * $hand_tolerance}]]
    }
    return [list $lines $passed $failed]
}

proc rx_slope::main {argv} {
    variable root
    variable hand_corner
    set options [dict create -values [file join $root build signoff acamp spec values.csv] \
        -limits [file join $root signoff acamp.limits.toml] -hand [file join $root sizing corners.tsv]]
    foreach {key value} $argv {
        if {![dict exists $options $key] || $value eq ""} { error "usage: rx_slope.tcl ?-values FILE? ?-limits FILE? ?-hand FILE?" }
        dict set options $key $value
    }
    set corners [values::corners [dict get $options -limits]]
    set figures [values::load [dict get $options -values]]
    set hand [hand_value [dict get $options -hand] $hand_corner]
    lassign [compare $figures $corners] lines passed failed
    lassign [compare_hand $figures $hand] hand_lines hand_passed hand_failed
    puts [join [concat $lines $hand_lines] \n]
    set checks [expr {$passed + $failed + $hand_passed + $hand_failed}]
    puts "rx_slope: [expr {$passed + $failed}] corners and Rx by hand, $checks checks, [expr {$passed + $hand_passed}] passed, [expr {$failed + $hand_failed}] failed"
    return [expr {$failed + $hand_failed == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rx_slope::main $argv} ok]} {
        puts "rx_slope: FAIL, $ok"
        exit 1
    }
    exit [expr {$ok ? 0 : 1}]
}
