# Range benches whose edges fall outside a shortened sweep: the other figures stay

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root analysis spice.tcl]

# may_fail names of a bench in the sign-off configuration
proc may_fail {bench} {
    set f [open [file join $::root signoff acamp.toml]]
    set text [read $f]
    close $f
    if {![regexp "name = \"$bench\"\\s*\ndeck = \[^\n\]*\nmay_fail = \\\[(\[^\]\]*)\\\]" $text -> names]} {
        error "no may_fail for bench $bench"
    }
    return [lsort [regsub -all {[",]} $names { }]]
}

# Run a committed deck at tt, 27 C with some lines replaced (a string map). Returns the
# printed figures and the names of the failed measures, or an error naming any other
# ngspice error.
proc run_bench {bench replace} {
    set f [open [file join $::root xschem tb ccii $bench.spice]]
    set deck [read $f]
    close $f
    foreach {from to} $replace {
        if {[string first $from $deck] < 0} { error "no '$from' in the $bench deck" }
    }
    set deck [string map $replace $deck]
    set header [join [list "* $bench with a shortened sweep" ".lib cornerMOShv.lib mos_tt" ".lib cornerRES.lib res_typ" \
        ".temp 27" ".param vdd=3.3" ".include [file join $::root xschem ccii.spice]"] \n]
    regsub {^[^\n]*\n} $deck "$header\n" deck
    set log [spice::run [file join $::root build test bench_$bench] $deck $bench]
    lassign [figures $bench $log] values failed
    return [list [lsort -unique [dict keys $values]] $failed]
}

# printed figures of a log as a dict, and the names of the failed measures; any other
# ngspice error is an error
proc figures {bench log} {
    set values [dict create]
    set failed {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} [string trim $line] -> name value]} { dict set values $name $value }
        if {[regexp {^\s*meas \w+ (\w+) .* failed!} $line -> name]} { lappend failed $name }
        if {[regexp {^Error: (.*)$} $line -> text] && ![string match "measure *" $text]} {
            error "$bench: ngspice error: $text"
        }
    }
    return [list $values [lsort -unique $failed]]
}

test bench-vyrange-edge "vyrange without its upper edge still prints the lower one" -body {
    lassign [run_bench vyrange {"dc VY 0.6 2.7 5m" "dc VY 0.6 1.9 5m"}] printed failed
    list $printed $failed [expr {[llength [lmap name $failed { expr {$name in [may_fail vyrange] ? [continue] : $name} }]] == 0}]
} -result {{gain_mid low} {high span} 1}

test bench-ixrange-edge "ixrange without either edge still prints its mid gain" -body {
    lassign [run_bench ixrange {"dc IX 0 400u 1u" "dc IX 0 10u 0.1u" "dc IX 0 -400u -1u" "dc IX 0 -10u -0.1u"}] printed failed
    list $printed $failed [expr {[llength [lmap name $failed { expr {$name in [may_fail ixrange] ? [continue] : $name} }]] == 0}]
} -result {gain_mid {ix_high ix_low} 1}

test bench-zrange-edge "zrange without either edge still prints Rz at mid-rail" -body {
    lassign [run_bench zrange {{dc VHOLD 0 $top 10m} {dc VHOLD 1.2 2.1 10m}}] printed failed
    list [expr {"rz_mid" in $printed}] $failed [expr {[llength [lmap name $failed { expr {$name in [may_fail zrange] ? [continue] : $name} }]] == 0}]
} -result {1 {z_high z_low} 1}

# VDD into Z against the hand value of The CCII+ conveyor (Supply into Z): 70 pA/V, the output
# conductance of the degenerated PMOS cascode at tt_27
test bench-psrr-z "psrr prints its five figures, and psrr_z_50 within 10 % of 70 pA/V" -body {
    set f [open [file join $root xschem tb ccii psrr.spice]]
    set deck [read $f]
    close $f
    set header [join [list "* psrr at tt_27" ".lib cornerMOShv.lib mos_tt" ".lib cornerRES.lib res_typ" \
        ".temp 27" ".param vdd=3.3" ".include [file join $root xschem ccii.spice]"] \n]
    regsub {^[^\n]*\n} $deck "$header\n" deck
    lassign [figures psrr [spice::run [file join $root build test bench_psrr_z] $deck psrr]] values failed
    list [lsort [dict keys $values]] $failed [expr {abs([dict get $values psrr_z_50] / 70e-12 - 1) < 0.1}]
} -result {{psrr_1k psrr_50 psrr_vss_1k psrr_vss_50 psrr_z_50} {} 1}

test bench-figures-garbled "a log with an ngspice error fails" -body {
    list [catch {figures psrr "psrr_50 = 6.4e+01\nError: no such vector iz_vdd"} message] $message
} -result {1 {psrr: ngspice error: no such vector iz_vdd}}

test bench-may-fail-missing "a bench without may_fail is refused" -body {
    list [catch {may_fail psrr} message] $message
} -result {1 {no may_fail for bench psrr}}

cleanupTests
