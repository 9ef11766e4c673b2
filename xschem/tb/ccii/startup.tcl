#!/usr/bin/env tclsh
# Start-up figures from the startup bench's output: the reference current after each supply
# ramp against the corner's design current, and the equilibria of the broken reference loop.
#
# tclsh xschem/tb/ccii/startup.tcl ?-dir DIR? ?-corner NAME? ?-sizes FILE?
# (sign-off runs it with SIGNOFF_DIR and SIGNOFF_CORNER set)

namespace eval startup {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]

    # supply ramps of the bench, in the order of its wrdata columns (s)
    variable ramps {1u 1e-6 10u 10e-6 1m 1e-3}
    variable window 200e-6

    # started: at least this share of the design current at the end of every window
    variable share 0.9

    # the loop's own current at zero test current, below this share of the design current,
    # makes the zero state an equilibrium
    variable zero_share 0.01
}
source [file join $startup::root sizing sizes.tcl]

# Rows of numbers of a wrdata file; each row must have the given number of columns.
proc startup::read_rows {file columns} {
    if {![file readable $file]} { error "startup: no output file [file tail $file]" }
    set f [open $file]
    set text [read $f]
    close $f
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            error "startup: [file tail $file] line $number has [llength $row] columns, not $columns"
        }
        foreach value $row {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "startup: [file tail $file] line $number: '$value' is not a number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} { error "startup: [file tail $file] holds fewer than two points" }
    return $rows
}

# Value of column index at time t, linear between points; the rows must reach t.
proc startup::value_at {rows index t} {
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $t} {
            if {$previous eq "" || $time == $t} { return [lindex $row $index] }
            set t0 [lindex $previous 0]
            set v0 [lindex $previous $index]
            set v1 [lindex $row $index]
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($time - $t0)}]
        }
        set previous $row
    }
    error "startup: the transient ends at [lindex $previous 0] s, before [format %g $t] s"
}

# First time at which column index reaches level, or "" if it never does.
proc startup::first_reach {rows index level} {
    set previous ""
    foreach row $rows {
        set value [lindex $row $index]
        if {$value >= $level} {
            if {$previous eq ""} { return [lindex $row 0] }
            set t0 [lindex $previous 0]
            set v0 [lindex $previous $index]
            return [expr {$t0 + ([lindex $row 0] - $t0) * ($level - $v0) / ($value - $v0)}]
        }
        set previous $row
    }
    return ""
}

# Equilibria of the broken loop: sign changes of the returned current less the test current
# over the sweep, and the zero state where the loop returns almost nothing at no test current.
# rows: test current and returned current, in either order of the sweep.
proc startup::equilibria {rows threshold} {
    set rows [lsort -real -index 0 $rows]
    lassign [lindex $rows 0] first_test first_returned
    if {$first_test != 0} { error "startup: the loop sweep starts at [format %g $first_test] A, not at 0" }

    # the zero state stands apart, so its own sign does not count as a crossing too
    set count 0
    if {abs($first_returned) < $threshold} {
        incr count
        set rows [lrange $rows 1 end]
    }
    set sign 0
    foreach row $rows {
        lassign $row test returned
        set excess [expr {$returned - $test}]
        if {$excess == 0} continue
        set now [expr {$excess > 0 ? 1 : -1}]
        if {$sign != 0 && $now != $sign} { incr count }
        set sign $now
    }
    return $count
}

# The figures as a list of name and value.
proc startup::figures {dir corner sizes_file} {
    variable ramps
    variable window
    variable share
    variable zero_share
    set currents [dict get [sizes::read $sizes_file] iref_corners]
    if {![dict exists $currents $corner]} {
        error "startup: the sizes file gives no reference current at corner '$corner'"
    }
    set design [dict get $currents $corner]

    # wrdata writes the time scale before every vector
    set count [expr {[llength $ramps] / 2}]
    set rows {}
    foreach row [read_rows [file join $dir startup_tran.txt] [expr {2 * $count}]] {
        set out [list [lindex $row 0]]
        for {set k 0} {$k < $count} {incr k} { lappend out [lindex $row [expr {2 * $k + 1}]] }
        lappend rows $out
    }

    set started 1
    set result {}
    set index 1
    foreach {tag ramp} $ramps {
        set end [format %.9g [expr {$ramp + $window}]]
        set ratio [expr {[value_at $rows $index $end] / $design}]
        set reached [first_reach $rows $index [expr {$share * $design}]]
        if {$ratio < $share} { set started 0 }
        lappend result iref_ratio_$tag [format %.4f $ratio]
        if {$reached ne ""} { lappend result t_start_$tag [format %.6g $reached] }
        if {$tag eq "10u"} { set t_start $reached }
        incr index
    }
    set loop [read_rows [file join $dir startup_loop.txt] 2]
    set found [equilibria $loop [expr {$zero_share * $design}]]
    if {$found != 1} { set started 0 }
    lappend result equilibria $found
    if {$t_start ne ""} { lappend result t_start [format %.6g $t_start] }
    lappend result started $started
    return $result
}

proc startup::main {argv} {
    global env
    variable root
    set options [dict create -dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}] \
        -corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}] \
        -sizes [file join $root sizing ccii_sizes.tcl]]
    foreach {key value} $argv {
        if {![dict exists $options $key]} { error "usage: startup.tcl ?-dir DIR? ?-corner NAME? ?-sizes FILE?" }
        dict set options $key $value
    }
    dict with options {}
    if {${-dir} eq ""} { error "startup: no run folder (SIGNOFF_DIR or -dir)" }
    if {${-corner} eq ""} { error "startup: no corner (SIGNOFF_CORNER or -corner)" }
    foreach {name value} [figures ${-dir} ${-corner} ${-sizes}] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {startup::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
