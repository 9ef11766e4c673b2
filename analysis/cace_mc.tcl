#!/usr/bin/env tclsh
# Sigma of the conveyor's Monte Carlo rows from a CACE run, with its 95 % confidence interval

package require math::statistics
source [file join [file dirname [file normalize [info script]]] cace.tcl]

namespace eval cace_mc {
    variable confidence 0.95
}

# The p quantile of the chi-square distribution with df degrees of freedom, by bisection
proc cace_mc::chi_square {p df} {
    if {$p <= 0 || $p >= 1 || $df < 1} { error "no chi-square quantile for p $p and $df degrees of freedom" }
    set low 0.0
    set high [expr {$df + 20.0 * sqrt(2.0 * $df) + 20}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[math::statistics::cdf-chisquare $df $middle] < $p} { set low $middle } else { set high $middle }
    }
    expr {($low + $high) / 2}
}

# Sample sigma, mean and the interval of sigma at the confidence level
proc cace_mc::interval {values} {
    variable confidence
    set n [llength $values]
    lassign [cace::sigma $values] sigma mean
    set tail [expr {(1 - $confidence) / 2}]
    set low [expr {$sigma * sqrt(($n - 1) / [chi_square [expr {1 - $tail}] [expr {$n - 1}]])}]
    set high [expr {$sigma * sqrt(($n - 1) / [chi_square $tail [expr {$n - 1}]])}]
    list $sigma $mean $low $high
}

# Monte Carlo figures of a results.csv: {parameter result} -> list of {iteration value}
proc cace_mc::load {file} {
    set found [dict create]
    set sources {}
    dict for {key value} [cace::load_results $file] {
        lassign $key source parameter result corner vdd iteration
        if {$iteration eq ""} continue
        if {$source ni $sources} { lappend sources $source }
        dict lappend found [list $parameter $result] [list $iteration $value]
    }
    if {[llength $sources] != 1} { error "[file tail $file] holds Monte Carlo runs of [llength $sources] netlists, not one" }
    list [lindex $sources 0] $found
}

# One line per Monte Carlo row: row samples statistic value low high limit status
proc cace_mc::rows {figures config} {
    set lines {}
    foreach row [before_after::rows $config] {
        lassign $row spec kind
        if {![dict exists $spec samples]} continue
        lassign [split [dict get $spec figure] .] bench figure
        set parameter ""
        foreach {name other column} $cace::monte_carlo {
            if {$other eq $bench && $column eq $figure} { set parameter $name }
        }
        if {$parameter eq ""} continue
        set name [dict get $spec name]
        if {![dict exists $figures [list $parameter $figure]]} { error "no Monte Carlo run of $parameter $figure for row $name" }
        set values [lmap pair [dict get $figures [list $parameter $figure]] { lindex $pair 1 }]
        lassign [interval $values] sigma mean low high
        set statistic [expr {[dict exists $spec statistic] ? [dict get $spec statistic] : "sigma"}]
        if {$statistic eq "sigma/mean"} {
            foreach variable {sigma low high} { set $variable [expr {[set $variable] / $mean}] }
        } elseif {$statistic ne "sigma"} {
            error "row $name: statistic $statistic is not sigma or sigma/mean"
        }
        set limit [dict get $spec max]
        set status [expr {$high <= $limit ? "met, the interval too" : ($sigma <= $limit ? "met, the interval reaches past the limit" : "missed")}]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        lappend lines [list $name $kind [llength $values] $statistic $sigma $low $high $limit $status $unit]
    }
    if {![llength $lines]} { error "no Monte Carlo row of the specification has runs here" }
    return $lines
}

proc cace_mc::main {argv} {
    variable confidence
    set options [dict create -config [file join $cace::root signoff acamp.toml] -commit ""]
    foreach {key value} $argv {
        if {$key ni {-results -config -seconds -jobs -commit -out -plots}} { error "unknown option $key" }
        dict set options $key $value
    }
    foreach key {-results -seconds -jobs} {
        if {![dict exists $options $key]} { error "usage: cace_mc.tcl -results FILE -seconds S -jobs J ?-commit C? ?-config FILE? ?-out FILE.md? ?-plots PREFIX?" }
    }
    foreach key {-seconds -jobs} {
        if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 0} { error "$key takes a whole number" }
    }
    set commit [dict get $options -commit]
    if {$commit eq "" && [catch {exec git -C $cace::root rev-parse --short HEAD 2>@1} commit]} { error "no -commit given and git names none" }
    if {$commit ne "" && ![catch {exec git -C $cace::root status --porcelain --untracked-files=no 2>@1} changes] && $changes ne ""} {
        append commit " with changes"
    }

    lassign [load [dict get $options -results]] source figures
    set lines [rows $figures [dict get $options -config]]
    set samples [lindex $lines 0 2]
    set seconds [dict get $options -seconds]
    set jobs [dict get $options -jobs]

    set table [list "<!-- generated by analysis/cace_mc.tcl under make mc; do not edit -->" "" \
        "### Monte Carlo, $samples runs on the $source netlist" "" \
        "| Row | Kind | Samples | Statistic | Value | [expr {round($confidence * 100)}] % interval | Limit | Unit | Status |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach line $lines {
        lassign $line name kind count statistic sigma low high limit status unit
        lappend table [format "| `%s` | %s | %d | %s | %.4g | %.4g to %.4g | %.4g | %s | %s |" $name $kind $count $statistic $sigma $low $high $limit $unit $status]
        puts [format "cace_mc: %s %s of %d runs %.4g, interval %.4g to %.4g, limit %.4g: %s" $name $statistic $count $sigma $low $high $limit $status]
    }
    set timing "$samples runs each of [llength $lines] Monte Carlo parameters on the $source netlist took $seconds s with $jobs jobs (make mc at commit $commit)."
    lappend table "" $timing
    if {[dict exists $options -plots]} {
        set prefix [dict get $options -plots]
        lappend table "" "!\[Vx - Vy over $samples runs\](${prefix}mc_offset.png)" "!\[Iz/Ix over $samples runs\](${prefix}mc_iz_ix.png)"
    }
    puts "cace_mc: $timing"
    if {[dict exists $options -out]} {
        results::write_file [dict get $options -out] "[join $table \n]\n"
    }
    expr {![llength [lsearch -all -index 8 $lines missed]]}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cace_mc::main $argv} passed]} {
        puts "cace_mc: FAIL, $passed"
        exit 1
    }
    exit [expr {$passed ? 0 : 1}]
}
