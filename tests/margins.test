# Saturation margin check on the sizing run's operating point

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set cases [file join $root tests cases]
set check [file join $root checks margins.tcl]

# exit status and every line the script prints
proc run_all {args} {
    set status [catch {exec [info nameofexecutable] $::check {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [split $output \n]
}

# the same without the VDS differences
proc run_check {args} {
    lassign [run_all {*}$args] status lines
    list $status [lsearch -all -inline -not $lines "margins: VDS difference *"]
}

proc run_case {table {netlist netlist}} {
    run_check -oppoint [file join $::cases margins_$table.tsv] -netlist [file join $::cases margins_$netlist.spice] \
        -pairs {MN1 MP2}
}

# the bar

test margins-inside "0.101 V passes" -body {
    run_case inside
} -result {0 {{margins: least 0.1010 V, MN1 at tt_27} {margins: PASS}}}

test margins-past "0.099 V fails" -body {
    run_case past
} -result {1 {{margins: MN1 at tt_27 has 0.0990 V, below 0.1 V} {margins: least 0.0990 V, MN1 at tt_27} {margins: FAIL, 1 of 2 margins below 0.1 V}}}

test margins-own-bar "the bar is an option" -body {
    run_check -oppoint [file join $cases margins_inside.tsv] -netlist [file join $cases margins_netlist.spice] -least 0.2 \
        -pairs {MN1 MP2}
} -result {1 {{margins: MN1 at tt_27 has 0.1010 V, below 0.2 V} {margins: least 0.1010 V, MN1 at tt_27} {margins: FAIL, 1 of 2 margins below 0.2 V}}}

# the least margin, unequal values in both orders

test margins-least-ab "two failures, the least first" -body {
    run_case least_ab
} -result {1 {{margins: MN1 at tt_27 has 0.0500 V, below 0.1 V} {margins: MP2 at ff_125 has 0.0800 V, below 0.1 V} {margins: least 0.0500 V, MN1 at tt_27} {margins: FAIL, 2 of 4 margins below 0.1 V}}}

test margins-least-ba "two failures, the least second" -body {
    run_case least_ba
} -result {1 {{margins: MN1 at tt_27 has 0.0800 V, below 0.1 V} {margins: MP2 at ff_125 has 0.0500 V, below 0.1 V} {margins: least 0.0500 V, MP2 at ff_125} {margins: FAIL, 2 of 4 margins below 0.1 V}}}

test margins-judged-ab "two passing devices, the least first" -body {
    run_case judged_ab
} -result {0 {{margins: least 0.2000 V, MN1 at tt_27} {margins: PASS}}}

test margins-judged-ba "two passing devices, the least second" -body {
    run_case judged_ba
} -result {0 {{margins: least 0.2000 V, MP2 at tt_27} {margins: PASS}}}

test margins-equal "of two equal margins the first is named" -body {
    run_case equal
} -result {0 {{margins: least 0.2000 V, MP2 at tt_27} {margins: PASS}}}

# diodes

test margins-diode "a diode below the bar is not judged" -body {
    run_case diode
} -result {0 {{margins: least 0.3000 V, MN1 at tt_27} {margins: PASS}}}

test margins-only-diodes "a table of diodes alone has nothing to judge" -body {
    run_case diode diodes
} -result {1 {{margins: FAIL, no device to judge, the table holds only diodes}}}

# input that cannot be judged fails

foreach {table netlist message} {
    column   netlist "margins_column.tsv has no column margin"
    garbled  netlist "margins_garbled.tsv line 4: '0.4o00' is not a number"
    fields   netlist "margins_fields.tsv line 4 has 6 fields, not 7"
    empty    netlist "margins_empty.tsv holds no rows"
    stranger netlist "the netlist holds no device MN9 (table line 5)"
    unlisted netlist "MP2 has no row at tt_27"
    inside   no_mos  "margins_no_mos.spice holds no MOS device"
    inside   twice   "margins_twice.spice holds MN1 twice, in amp and in bias"
} {
    test margins-$table-$netlist "$table against $netlist fails" -body {
        run_case $table $netlist
    } -result [list 1 [list "margins: FAIL, $message"]]
}

test margins-no-table "a table that is not there fails" -body {
    run_case none
} -result [list 1 [list "margins: FAIL, no table [file join $cases margins_none.tsv]"]]

test margins-no-netlist "a netlist that is not there fails" -body {
    run_case inside none
} -result [list 1 [list "margins: FAIL, no netlist [file join $cases margins_none.spice]"]]

test margins-usage "a table alone fails" -body {
    run_check -oppoint [file join $cases margins_inside.tsv]
} -result {1 {{margins: FAIL, usage: margins.tcl -oppoint FILE -netlist FILE ?-least V? ?-pairs {FIRST SECOND ...}?}}}

test margins-bar-garbled "a bar that is not a number fails" -body {
    run_check -oppoint [file join $cases margins_inside.tsv] -netlist [file join $cases margins_netlist.spice] -least 0.1V
} -result {1 {{margins: FAIL, the least margin '0.1V' is not a number}}}

test margins-bar-nan "a bar of NaN fails" -body {
    run_check -oppoint [file join $cases margins_inside.tsv] -netlist [file join $cases margins_netlist.spice] -least NaN
} -result {1 {{margins: FAIL, the least margin 'NaN' is not a number}}}

# VDS differences of the pairs, printed without a bound

proc run_pairs {table pairs} {
    lassign [run_all -oppoint [file join $::cases margins_$table.tsv] -netlist [file join $::cases margins_netlist.spice] \
        -pairs $pairs] status lines
    list $status [lsearch -all -inline $lines "margins: VDS difference *"] [lindex $lines end]
}

test margins-pairs-ab "the first device above at tt_27 and below at ff_125" -body {
    run_pairs pairs {MN1 MP2}
} -result {0 {{margins: VDS difference at tt_27, MN1 - MP2 +5.0 mV} {margins: VDS difference at ff_125, MN1 - MP2 -1.0 mV}} {margins: PASS}}

test margins-pairs-ba "the pair in the other order changes both signs" -body {
    run_pairs pairs {MP2 MN1}
} -result {0 {{margins: VDS difference at tt_27, MP2 - MN1 -5.0 mV} {margins: VDS difference at ff_125, MP2 - MN1 +1.0 mV}} {margins: PASS}}

test margins-pairs-missing "a device of a pair without a row at one corner fails" -body {
    lindex [run_pairs pairs_missing {MN1 MD3}] end
} -result {margins: FAIL, margins_pairs_missing.tsv has no row for MD3 at ff_125}

test margins-pairs-odd "an odd list of pair devices fails" -body {
    lindex [run_pairs pairs {MN1 MP2 MD3}] end
} -result {margins: FAIL, usage: margins.tcl -oppoint FILE -netlist FILE ?-least V? ?-pairs {FIRST SECOND ...}?}

test margins-pairs-no-vds "a table without VDS fails" -body {
    lindex [run_pairs no_vds {MN1 MP2}] end
} -result {margins: FAIL, margins_no_vds.tsv has no column vds}

# The committed design may pass or fail; we hold only the verdict and the least margin
# to a reading of our own.
test margins-committed "the committed table against the committed netlist" -body {
    set diodes {}
    set f [open [file join $root xschem ccii.spice]]
    foreach line [split [read $f] \n] {
        if {[regexp {^X(\S+) (\S+) (\S+) } $line -> name drain gate] && $drain eq $gate} { lappend diodes $name }
    }
    close $f
    set least ""
    set f [open [file join $root sizing oppoint.tsv]]
    foreach line [lrange [split [string trim [read $f]] \n] 3 end] {
        lassign [split $line \t] corner device - - - - margin
        if {$device ni $diodes && ($least eq "" || $margin < [lindex $least 0])} { set least [list $margin $device $corner] }
    }
    close $f

    lassign [run_check -oppoint [file join $root sizing oppoint.tsv] -netlist [file join $root xschem ccii.spice]] status lines
    lassign [lrange $lines end-1 end] found verdict
    list [expr {$status == ($verdict eq "margins: PASS" ? 0 : 1)}] [regexp {^margins: (PASS$|FAIL, )} $verdict] \
        [expr {$found eq [format "margins: least %.4f V, %s at %s" {*}$least]}] [expr {[llength $diodes] > 0}]
} -result {1 1 1 1}

cleanupTests
