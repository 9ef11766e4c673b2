# Finger generator: refusals, row split, region nets and read-back of a drawn device

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root tests cases fingers_params.tcl]
source [file join $root layout primitives fingers.tcl]

# refusals and drawn cases, each into its own folder, in one Magic run
set script {
    source layout/primitives/fingers.tcl
}
foreach entry $fingers_cases {
    lassign $entry name outcome params
    set dir [file join $root build test fingers_params $name]
    append script [string map [list @name@ fingers_$name @dir@ [list $dir] @params@ [list $params]] {
        file delete -force @dir@
        set code [catch {draw::cell @name@ @dir@ [list fingers::draw {*}@params@]} message]
        puts "RESULT @name@ $code [file exists [file join @dir@ @name@.gds]] [list $message]"
    }]
}
set found [results [magic_run fingers_params $script]]

foreach entry $fingers_cases {
    lassign $entry name outcome params pattern
    test fingers-$name "fingers $outcome: $params" -body {
        if {![dict exists $found fingers_$name]} { return "no result" }
        lassign [dict get $found fingers_$name] code written message
        if {$outcome eq "refuse"} {
            set result [list $code $written [string match $pattern $message]]
        } else {
            set result [list $code $written]
        }
        if {$result ni {{1 0 1} {0 1}}} { lappend result $message }
        set result
    } -result [expr {$outcome eq "refuse" ? {1 0 1} : {0 1}}]
}

# row split

test split-even "six fingers in three rows are two a row" -body {
    fingers::split 6 3
} -result {2 2 2}

test split-one-extra "seven fingers in three rows: the one extra finger goes to the bottom row" -body {
    fingers::split 7 3
} -result {3 2 2}

test split-two-extra "eight fingers in three rows: the two extra fingers go to the two bottom rows" -body {
    fingers::split 8 3
} -result {3 3 2}

test split-one-a-row "as many rows as fingers" -body {
    list [fingers::split 1 1] [fingers::split 4 4]
} -result {1 {1 1 1 1}}

# region nets

test regions-one "one finger: a dummy on S, the finger, a dummy on D" -body {
    fingers::region_nets 1
} -result {S S D D}

test regions-odd "an odd count ends in a drain, so the right dummy sits on D" -body {
    fingers::region_nets 5
} -result {S S D S D S D D}

test regions-even "an even count ends in a source, so both dummies sit on S" -body {
    fingers::region_nets 6
} -result {S S D S D S D S S}

test regions-count "a row of n fingers has n + 3 regions" -body {
    lmap count {1 2 3 8} { llength [fingers::region_nets $count] }
} -result {4 5 6 11}

# read-back: five fingers in two rows, three below and two above

set readback_dir [file join $root build test fingers_readback]
set output [magic_run fingers_readback [string map [list @dir@ [list $readback_dir]] {
    source layout/primitives/fingers.tcl
    file delete -force @dir@
    draw::cell rb_n @dir@ {
        set device [fingers::draw device sg13_hv_nmos w 1 l 0.5 fingers 5 rows 2]
        dict for {net shape} [dict get $device terminals] { draw::pin $net {*}$shape }
    }
    puts "DRAWN [list [dict get $device rows]] [list [dict map {net centres} [dict get $device vias] { llength $centres }]]"
    extract path @dir@
    extract all
}]]
set drawn ""
regexp -line {^DRAWN (.*)$} $output -> drawn

proc readback {} {
    set ext [file join $::readback_dir rb_n.ext]
    if {![file exists $ext]} { error "no extraction $ext: $::output" }
    return [ext_devices $ext]
}

test readback-rows "the device reports three fingers in the bottom row, two above, and a Via1 a row on each strap" -body {
    set drawn
} -result {{3 2} {S 2 D 2 G 2}}

test readback-fingers "five fingers on G between S and D, every one 1 um by 0.5 um" -body {
    set fingers {}
    foreach device [readback] {
        lassign $device x gate terms w l
        if {$gate eq "G"} {
            lappend fingers [list [lsort $terms] [format %.3f/%.3f $w $l]]
        }
    }
    list [llength $fingers] [lsort -unique $fingers]
} -result {5 {{{D S} 1.000/0.500}}}

test readback-dummies "four dummies, each with gate and both sides on one net: D at the odd row's right end, S elsewhere" -body {
    set dummies {}
    foreach device [readback] {
        lassign $device x gate terms
        if {$gate ne "G"} {
            lappend dummies [expr {[llength [lsort -unique [list $gate {*}$terms]]] == 1 ? $gate : "open: $gate $terms"}]
        }
    }
    lsort $dummies
} -result {D S S S}

# the typed-out schematic lists the device alone, since LVS drops the shorted dummies

proc instances {cell} {
    set f [open [file join $::netlist_dir $cell.spice]]
    set lines [split [read $f] \n]
    close $f
    lmap line $lines { expr {[regexp {^(X|\.subckt)} $line] ? $line : [continue]} }
}

set netlist_dir [scratch fingers_netlist]
exec tclsh [file join $root xschem regression netlist.tcl] $netlist_dir

test netlist-nmos "an nmos finger cell is one device of all its fingers, body on VSS" -body {
    instances fg_n_w2_l1_f5
} -result {{.subckt fg_n_w2_l1_f5 D G S VSS} {XM D G S VSS sg13_hv_nmos w=10u l=1u ng=5}}

test netlist-pmos "a pmos finger cell has its n-well B as body and a port of its own" -body {
    instances fg_p_w2_l1_f7_r3
} -result {{.subckt fg_p_w2_l1_f7_r3 D G S B VSS} {XM D G S B sg13_hv_pmos w=14u l=1u ng=7}}

cleanupTests
