# The regression set, its schematics and the sign-off configuration agree

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root layout cells regression_cells.tcl]

proc config_cells {} {
    set f [open [file join $::root signoff acamp.toml]]
    set text [read $f]
    close $f
    if {![regexp {\[library\]\s*cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "no cells list under \[library\] in signoff/acamp.toml"
    }
    return [regexp -all -inline {[A-Za-z0-9_]+} $list]
}

test regression-listed "every regression cell is a cell of the sign-off configuration, and no other" -body {
    set names [lmap entry $regression_cells { lindex $entry 0 }]
    set listed [config_cells]
    list [expr {[lsort $names] eq [lsort $listed]}] [expr {[llength [lsort -unique $names]] == [llength $names]}]
} -result {1 1}

test regression-netlist-devices "a typed-out schematic holds both devices and every dummy" -body {
    set dir [scratch netlist]
    exec tclsh [file join $root xschem regression netlist.tcl] $dir
    set f [open [file join $dir dp_n_w5_l2_f4.spice]]
    set lines [split [read $f] \n]
    close $f
    lmap line $lines { expr {[string match X* $line] ? $line : [continue]} }
} -result {{XMA DA GA S VSS sg13_hv_nmos w=20u l=2u ng=4} {XMB DB GB S VSS sg13_hv_nmos w=20u l=2u ng=4} {XDL1 DA S S VSS sg13_hv_nmos w=5u l=2u ng=1} {XDL2 S S S VSS sg13_hv_nmos w=5u l=2u ng=1} {XDR1 DA S S VSS sg13_hv_nmos w=5u l=2u ng=1} {XDR2 S S S VSS sg13_hv_nmos w=5u l=2u ng=1}}

test regression-netlist-usage "the netlister refuses to run without an output folder" -body {
    list [catch {exec tclsh [file join $root xschem regression netlist.tcl]} message] [string match *usage* $message]
} -result {1 1}

cleanupTests
