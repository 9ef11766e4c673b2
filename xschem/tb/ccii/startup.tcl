#!/usr/bin/env tclsh
# Start-up figures from the startup bench's output: the reference current after each supply
# ramp against the corner's design current, and the equilibria that the conveyors settle in.
#
# tclsh xschem/tb/ccii/startup.tcl ?-dir DIR? ?-corner NAME? ?-sizes FILE? ?-ramps LIST? ?-starts LIST?
# (sign-off runs it with SIGNOFF_DIR and SIGNOFF_CORNER set, once for startup and once for
# startup_slow)

namespace eval startup {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]

    # supply ramps of the bench, in the order of its wrdata columns (s); -ramps gives a bench's own
    variable ramps {1u 1e-6 10u 10e-6 1m 1e-3}
    variable window 200e-6

    # conveyors started at full supply, after the ramps in the file (-starts)
    variable starts {zero full}

    # ramps that have settled by the end of the transient; the 1 ms ramp has not had the time
    variable settled {1u 10u}

    # started: at least this share of the design current at the end of every window
    variable share 0.9

    # an end state under this share of the design current is the zero state
    variable zero_share 0.01

    # end states closer than this share of the design current are one equilibrium, and a state
    # that still moves by more over the last window has not settled
    variable same_share 0.01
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

# Resistance of the replica R_B chain from its drive voltage and the source's branch current,
# which ngspice counts into the positive terminal.
proc startup::replica_ohm {voltage current} {
    if {$voltage <= 0 || $current >= 0} {
        error "startup: the replica chain reads [format %g $voltage] V at [format %g $current] A, not a resistance"
    }
    return [expr {$voltage / -$current}]
}

# Number of equilibria among settled end currents. The loop of a flat cell cannot be broken, so
# the bench starts conveyors from the zero state, fully on and on ramps, and lets each settle;
# every current under zero_level is the zero state, and the others are one equilibrium while the
# gap to the next one up stays within same.
proc startup::equilibria {currents zero_level same} {
    set zero 0
    set others {}
    foreach current $currents {
        if {abs($current) < $zero_level} {
            set zero 1
        } else {
            lappend others $current
        }
    }
    set count $zero
    set previous ""
    foreach current [lsort -real $others] {
        if {$previous eq "" || $current - $previous > $same} { incr count }
        set previous $current
    }
    return $count
}

# The figures as a list of name and value.
proc startup::figures {dir corner sizes_file} {
    variable ramps
    variable window
    variable starts
    variable settled
    variable share
    variable zero_share
    variable same_share
    set currents [dict get [sizes::read $sizes_file] iref_corners]
    if {![dict exists $currents $corner]} {
        error "startup: the sizes file gives no reference current at corner '$corner'"
    }
    set design [dict get $currents $corner]

    # wrdata writes the time scale before every vector: V(RS) of each ramp and each start,
    # then the replica's drive voltage and current
    set names {}
    foreach {tag ramp} $ramps { lappend names "the $tag ramp" }
    foreach start $starts { lappend names "the $start start" }
    set count [llength $names]
    set raw {}
    foreach row [read_rows [file join $dir startup_tran.txt] [expr {2 * ($count + 2)}]] {
        set out [list [lindex $row 0]]
        for {set k 0} {$k < $count + 2} {incr k} { lappend out [lindex $row [expr {2 * $k + 1}]] }
        lappend raw $out
    }
    lassign [lrange [lindex $raw end] end-1 end] drive branch
    set ohm [replica_ohm $drive $branch]

    # reference current of every conveyor, V(RS) over the chain
    set rows {}
    foreach row $raw {
        set out [list [lindex $row 0]]
        foreach voltage [lrange $row 1 $count] { lappend out [expr {$voltage / $ohm}] }
        lappend rows $out
    }

    set started 1
    set t_start ""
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

    # every end state that counts must have settled, so that it is an equilibrium
    set columns {}
    set index 1
    foreach {tag ramp} $ramps {
        if {$tag in $settled} { lappend columns $index }
        incr index
    }
    foreach start $starts { lappend columns $index; incr index }
    if {![llength $columns]} {
        lappend result started $started
        return $result
    }
    set last [lindex $rows end 0]
    set before [format %.9g [expr {$last - $window}]]
    # A conveyor still moving at the end, as one that leaves the zero state on leakage alone,
    # proves no equilibrium, so the bench counts it as not started rather than stop.
    set same [expr {$same_share * $design}]
    set ends {}
    set unsettled 0
    foreach index $columns {
        set now [value_at $rows $index $last]
        set then [value_at $rows $index $before]
        if {abs($now - $then) > $same} {
            puts stderr "startup: [lindex $names [expr {$index - 1}]] has not settled,\
                [format %.4g $then] A at [format %g $before] s and [format %.4g $now] A at [format %g $last] s"
            incr unsettled
        }
        lappend ends $now
    }
    if {$unsettled} {
        lappend result unsettled $unsettled
        if {$t_start ne ""} { lappend result t_start [format %.6g $t_start] }
        lappend result started 0
        return $result
    }
    set found [equilibria $ends [expr {$zero_share * $design}] $same]
    if {$found != 1} { set started 0 }
    lappend result equilibria $found
    if {$t_start ne ""} { lappend result t_start [format %.6g $t_start] }
    lappend result started $started
    return $result
}

proc startup::main {argv} {
    global env
    variable root
    variable ramps
    variable starts
    set options [dict create -dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}] \
        -corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}] \
        -sizes [file join $root sizing ccii_sizes.tcl] -ramps $ramps -starts $starts]
    set usage "usage: startup.tcl ?-dir DIR? ?-corner NAME? ?-sizes FILE? ?-ramps {TAG SECONDS ...}? ?-starts {NAME ...}?"
    if {[llength $argv] % 2} { error $usage }
    foreach {key value} $argv {
        if {![dict exists $options $key]} { error $usage }
        dict set options $key $value
    }
    dict with options {}
    if {[catch {llength ${-ramps}}] || [llength ${-ramps}] % 2 || [llength ${-ramps}] == 0} {
        error "startup: -ramps must be pairs of tag and ramp time, got '${-ramps}'"
    }
    foreach {tag seconds} ${-ramps} {
        if {![string is double -strict $seconds] || $seconds <= 0} {
            error "startup: the $tag ramp takes '$seconds', not a time in s"
        }
    }
    set ramps ${-ramps}
    set starts ${-starts}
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
