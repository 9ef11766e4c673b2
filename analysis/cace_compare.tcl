#!/usr/bin/env tclsh
# Figures of the CACE datasheet on the schematic against sign-off's figures of the same rows

package require csv

namespace eval cace_compare {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]


    # points as sign-off's where, corner, vdd and the suffix of CACE's parameter
    variable points {
        tt_27           tt_27  3.3 ""
        ff_125          ff_125 3.3 ""
        {tt_27 vdd=3.0} tt_27  3.0 _vdd
    }

    # CACE parameter family and result, sign-off row, bench
    variable figures {
        vx_vy_gain     gain_1k  vx_vy_gain     same
        vx_vy_gain     bw       bw_voltage     same
        vx_vy_gain     gain_dc  vx_vy_gain     differs
        iz_ix_gain     gain_1k  iz_ix_gain     same
        iz_ix_gain     bw       bw_current     same
        iz_ix_gain     gain_dc  iz_ix_gain     differs
        rx             rx_1k    rx             same
        rx             rx_slope rx             differs
        supply_current idd      supply_current same
        noise          vn_1k    noise          same
        noise          vn_band  noise_band     same
        noise_half     vn_half  noise_band_ecg same
    }

    # The DC slopes (gain_dc, rx_slope) are taken over a sweep where sign-off measures at
    # 1 kHz, so they differ by the curvature of the sweep and the reactive part at 1 kHz.
    variable tolerances {same 1e-4 differs 0.02}
    variable classes {same "the same bench" differs "a different bench"}
}
source [file join $cace_compare::here cace.tcl]

# Sign-off figures of several values.csv files as one dict in the form values::load gives,
# and the file of every (row, where)
proc cace_compare::load_signoff {files} {
    set figures [dict create]
    set origin [dict create]
    set index 0
    foreach file $files {
        incr index
        dict for {row netlists} [values::load $file] {
            dict for {netlist wheres} $netlists {
                dict for {where value} $wheres {
                    set key [list $row $where]
                    if {[dict exists $origin $key] && [lindex [dict get $origin $key] 0] != $index} {
                        error "sign-off's $row at $where is given twice, in [file tail [lindex [dict get $origin $key] 1]] and [file tail $file]"
                    }
                    dict set origin $key [list $index $file]
                    dict set figures $row $netlist $where $value
                }
            }
        }
    }
    list $figures $origin
}

# one sign-off figure, or "" when sign-off has none
proc cace_compare::signoff_value {figures origin row where} {
    if {![dict exists $origin [list $row $where]]} { return "" }
    set file [file tail [lindex [dict get $origin [list $row $where]] 1]]
    foreach netlist [dict keys [dict get $figures $row]] {
        if {$netlist ne "schematic" && [dict exists $figures $row $netlist $where]} {
            error "sign-off's $row at $where in $file has a figure on the $netlist netlist, and CACE ran the schematic"
        }
    }
    set value [values::at $figures $row schematic $where]
    if {$value == 0} { error "sign-off's $row at $where in $file is zero, so no relative difference can be taken" }
    return $value
}

# every figure at every point, as a list of dicts
proc cace_compare::compare {cace signoff origin} {
    variable points
    variable figures
    variable tolerances
    set checks {}
    foreach {where corner vdd suffix} $points {
        foreach {family result row bench} $figures {
            set parameter $family$suffix
            set key [list schematic $parameter $result $corner [expr {double($vdd)}] {}]
            set cace_value [expr {[dict exists $cace $key] ? [dict get $cace $key] : ""}]
            set signoff_value [signoff_value $signoff $origin $row $where]
            set tolerance [dict get $tolerances $bench]
            set check [dict create point $where figure $parameter.$result row $row bench $bench \
                tolerance $tolerance cace $cace_value signoff $signoff_value difference "" pass 0]
            if {$cace_value ne "" && $signoff_value ne ""} {
                set difference [expr {($cace_value - $signoff_value) / abs($signoff_value)}]
                dict set check difference $difference
                dict set check pass [expr {abs($difference) <= $tolerance}]
            }
            lappend checks $check
        }
    }
    return $checks
}

# the compared figure of a bench class that differs most, first wins ties
proc cace_compare::worst {checks bench} {
    set found ""
    foreach check $checks {
        if {[dict get $check bench] ne $bench || [dict get $check difference] eq ""} continue
        if {$found eq "" || abs([dict get $check difference]) > abs([dict get $found difference])} { set found $check }
    }
    return $found
}

# The cells of one check: CACE, sign-off, difference, tolerance, status. They are built
# with if, because expr would turn a formatted number back into its own form.
proc cace_compare::cells {check} {
    set cells {}
    foreach side {cace signoff} {
        set value [dict get $check $side]
        if {$value eq ""} { lappend cells missing } else { lappend cells [format %.7g $value] }
    }
    set difference [dict get $check difference]
    if {$difference eq ""} { lappend cells - } else { lappend cells [format %+.2e $difference] }
    lappend cells [format %.0e [dict get $check tolerance]]
    if {[dict get $check pass]} { lappend cells pass } else { lappend cells FAIL }
}

# the worst of each class as sentences
proc cace_compare::worst_lines {checks} {
    variable tolerances
    variable classes
    set lines {}
    foreach {bench tolerance} $tolerances {
        set found [worst $checks $bench]
        set label "worst on [dict get $classes $bench] (tolerance [format %.0e $tolerance])"
        if {$found eq ""} {
            lappend lines "$label: no figure compared"
            continue
        }
        lappend lines [format "%s: %+.2e for %s against %s at %s" $label [dict get $found difference] \
            [dict get $found figure] [dict get $found row] [dict get $found point]]
    }
    return $lines
}

proc cace_compare::summary {checks} {
    variable points
    variable figures
    set passed 0
    foreach check $checks { incr passed [dict get $check pass] }
    format "%d figures at %d points, %d passed, %d failed" [expr {[llength $figures] / 4}] \
        [expr {[llength $points] / 4}] $passed [expr {[llength $checks] - $passed}]
}

proc cace_compare::text {checks} {
    set lines {}
    foreach check $checks {
        lassign [cells $check] cace signoff difference tolerance status
        lappend lines [format "cace_compare: %-13s %-22s %-14s %13s %13s %9s %5s %s" [dict get $check point] \
            [dict get $check figure] [dict get $check row] $cace $signoff $difference $tolerance $status]
    }
    foreach line [worst_lines $checks] { lappend lines "cace_compare: $line" }
    lappend lines "cace_compare: [summary $checks]"
    join $lines \n
}

# a path from the project root where it lies inside
proc cace_compare::relative {file} {
    variable root
    set file [file normalize $file]
    if {[string first $root/ $file] == 0} { return [string range $file [string length $root/] end] }
    return $file
}

proc cace_compare::markdown {checks cace_file signoff_files} {
    set command "-cace [relative $cace_file]"
    foreach file $signoff_files { append command " -signoff [relative $file]" }
    set lines [list "<!-- generated by analysis/cace_compare.tcl under make datasheet; do not edit -->" "" \
        "## Comparison with sign-off" "" \
        "CACE's figures on the schematic against sign-off's at the same points, from `analysis/cace_compare.tcl $command`." ""]
    lappend lines "| Point | Figure | Sign-off row | CACE | Sign-off | Difference | Tolerance | Status |"
    lappend lines "|---|---|---|---:|---:|---:|---:|---|"
    foreach check $checks {
        set row [list [dict get $check point] [dict get $check figure] [dict get $check row] {*}[cells $check]]
        lappend lines "| [join $row { | }] |"
    }
    lappend lines ""
    foreach line [worst_lines $checks] { lappend lines "[string toupper $line 0 0]." "" }
    lappend lines "[string toupper [summary $checks] 0 0]."
    join $lines \n
}

proc cace_compare::main {argv} {
    set usage "usage: cace_compare.tcl -cace FILE -signoff FILE ?-signoff FILE ...? ?-out FILE.md?"
    if {[llength $argv] % 2} { error $usage }
    set options [dict create]
    set signoff_files {}
    foreach {key value} $argv {
        if {$key ni {-cace -signoff -out} || $value eq ""} { error $usage }
        if {$key eq "-signoff"} {
            lappend signoff_files $value
            continue
        }
        if {[dict exists $options $key]} { error "$key is given twice" }
        dict set options $key $value
    }
    if {![dict exists $options -cace] || ![llength $signoff_files]} { error $usage }

    set cace [cace::load_results [dict get $options -cace]]
    lassign [load_signoff $signoff_files] signoff origin
    set checks [compare $cace $signoff $origin]
    puts [text $checks]

    if {[dict exists $options -out]} {
        set f [open [dict get $options -out] w]
        puts $f [markdown $checks [dict get $options -cace] $signoff_files]
        close $f
    }
    set failed 0
    foreach check $checks { incr failed [expr {![dict get $check pass]}] }
    return [expr {$failed == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cace_compare::main $argv} ok]} {
        puts "cace_compare: $ok"
        exit 1
    }
    exit [expr {$ok ? 0 : 1}]
}
