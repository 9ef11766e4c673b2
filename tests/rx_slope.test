# Rx slope comparison and the values.csv reader

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root analysis rx_slope.tcl]

set cases [file join $root tests cases]
set limits [file join $cases rx_slope_limits.toml]

# exit status and the last line the script prints
proc run_script {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root analysis rx_slope.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex [split $output \n] end]
}

# a case with the hand value of Rx at tt_27 from the table rx_slope_hand_HAND.tsv
proc run_case {name {hand 1500}} {
    run_script -values [file join $::cases rx_slope_$name.csv] -limits $::limits \
        -hand [file join $::cases rx_slope_hand_$hand.tsv]
}

test rx-slope-pass "three corners within the tolerance" -body {
    run_case pass
} -result {0 {rx_slope: 3 corners and Rx by hand, 4 checks, 4 passed, 0 failed}}

test rx-slope-inside "0.49 % on either side passes" -body {
    run_case inside 1000
} -result {0 {rx_slope: 3 corners and Rx by hand, 4 checks, 4 passed, 0 failed}}

test rx-slope-past-high "0.51 % above fails" -body {
    run_case past_high 1000
} -result {1 {rx_slope: 3 corners and Rx by hand, 4 checks, 3 passed, 1 failed}}

test rx-slope-past-low "0.51 % below fails" -body {
    run_case past_low 1000
} -result {1 {rx_slope: 3 corners and Rx by hand, 4 checks, 3 passed, 1 failed}}

test rx-slope-double "a slope twice the AC value fails" -body {
    run_case double
} -result {1 {rx_slope: 3 corners and Rx by hand, 4 checks, 3 passed, 1 failed}}

test rx-slope-sign "a slope of the wrong sign fails" -body {
    run_case sign
} -result {1 {rx_slope: 3 corners and Rx by hand, 4 checks, 3 passed, 1 failed}}

test rx-slope-layout "the layout netlist is compared on its own" -body {
    run_case layout 1550
} -result {1 {rx_slope: 6 corners and Rx by hand, 8 checks, 7 passed, 1 failed}}

# the worst corner, with the larger difference in either place
test rx-slope-worst-ab "the worst difference is the larger one, second corner" -body {
    lindex [lindex [rx_slope::compare [values::load [file join $cases rx_slope_worst_ab.csv]] {tt_27 ss_m40 ff_125}] 0] end
} -result {rx_slope: worst -0.3000 % at ss_m40 on the schematic netlist, tolerance 0.50 %}

test rx-slope-worst-ba "the worst difference is the larger one, first corner" -body {
    lindex [lindex [rx_slope::compare [values::load [file join $cases rx_slope_worst_ba.csv]] {tt_27 ss_m40 ff_125}] 0] end
} -result {rx_slope: worst +0.3000 % at tt_27 on the schematic netlist, tolerance 0.50 %}

# input that cannot be read fails
foreach {name message} {
    missing_corner "rx_slope: FAIL, values: row rx_slope has no figure at ff_125 on the schematic netlist"
    missing_row    "rx_slope: FAIL, values: no row rx_slope"
    garbled        "rx_slope: FAIL, values: rx_slope_garbled.csv line 3: '1.7k' is not a number"
    short_line     "rx_slope: FAIL, values: rx_slope_short_line.csv line 3 has 4 fields, not 5"
    not_measured   "rx_slope: FAIL, values: row rx_slope was not measured at ss_m40 on the schematic netlist"
    no_header      "rx_slope: FAIL, values: rx_slope_no_header.csv does not start with the header row,where,value,unit,netlist"
    empty          "rx_slope: FAIL, values: rx_slope_empty.csv holds no figures"
} {
    test rx-slope-$name "$name fails" -body {
        run_case $name
    } -result [list 1 $message]
}

# Rx against its hand value at tt_27 (rx 1500 Ohm in the case)
foreach {hand status checks verdict} {
    1430 0 {4 passed, 0 failed} "+4.90 % pass"
    1428 1 {3 passed, 1 failed} "+5.04 % FAIL"
    1578 0 {4 passed, 0 failed} "-4.94 % pass"
    1580 1 {3 passed, 1 failed} "-5.06 % FAIL"
    3000 1 {3 passed, 1 failed} "-50.00 % FAIL"
    750  1 {3 passed, 1 failed} "+100.00 % FAIL"
} {
    test rx-slope-hand-$hand "rx 1500 Ohm against $hand Ohm by hand" -body {
        set status [catch {exec [info nameofexecutable] [file join $root analysis rx_slope.tcl] \
            -values [file join $cases rx_slope_pass.csv] -limits $limits \
            -hand [file join $cases rx_slope_hand_$hand.tsv] 2>@1} output]
        regsub {\nchild process exited abnormally$} $output {} output
        set lines [split $output \n]
        list $status [string match "*$verdict*" [lsearch -inline $lines "*by hand*"]] [string match "*, $checks" [lindex $lines end]]
    } -result [list $status 1 1]
}

foreach {name message} {
    garbled   "rx_slope: FAIL, rx_slope_hand_garbled.tsv line 3: '1.5k' is not a number"
    negative  "rx_slope: FAIL, rx_slope_hand_negative.tsv: rx_ohm at tt_27 is -1500, not a positive resistance"
    no_row    "rx_slope: FAIL, rx_slope_hand_no_row.tsv has no row tt_27"
    no_column "rx_slope: FAIL, rx_slope_hand_no_column.tsv has no column rx_ohm"
} {
    test rx-slope-hand-$name "a table of corners that is $name fails" -body {
        run_case pass $name
    } -result [list 1 $message]
}

test rx-slope-hand-no-file "a table of corners that is not there fails" -body {
    run_case pass none
} -result [list 1 "rx_slope: FAIL, no table [file join $cases rx_slope_hand_none.tsv]"]

test rx-slope-rx-zero "an AC Rx of zero fails" -body {
    run_case rx_zero
} -result {1 {rx_slope: FAIL, rx_slope: rx is 0.0 Ohm at ss_m40 on the schematic netlist, not a positive resistance}}

test rx-slope-rx-negative "a negative AC Rx fails" -body {
    run_case rx_negative
} -result {1 {rx_slope: FAIL, rx_slope: rx is -1700.0 Ohm at ss_m40 on the schematic netlist, not a positive resistance}}

test rx-slope-no-file "a values file that is not there fails" -body {
    run_case none
} -result [list 1 "rx_slope: FAIL, values: no file [file join $cases rx_slope_none.csv]"]

test rx-slope-no-limits "a limits file that is not there fails" -body {
    run_script -values [file join $cases rx_slope_pass.csv] -limits [file join $cases none.toml]
} -result [list 1 "rx_slope: FAIL, values: no limits file [file join $cases none.toml]"]

test rx-slope-no-corners "a limits file without corners fails" -body {
    run_script -values [file join $cases rx_slope_pass.csv] -limits [file join $cases rx_slope_pass.csv]
} -result {1 {rx_slope: FAIL, values: rx_slope_pass.csv names no corner}}

test rx-slope-usage "an unknown option fails" -body {
    run_script -value x
} -result {1 {rx_slope: FAIL, usage: rx_slope.tcl ?-values FILE? ?-limits FILE? ?-hand FILE?}}

test values-repeat "a figure given twice fails" -body {
    set file [file join [scratch values_repeat] values.csv]
    set f [open $file w]
    puts $f "row,where,value,unit,netlist\nrx,tt_27,1500,Ohm,schematic\nrx,tt_27,1501,Ohm,schematic"
    close $f
    list [catch {values::load $file} message] $message
} -result {1 {values: values.csv line 3 repeats rx at tt_27 on the schematic netlist}}

test values-quoted "a quoted where field with a comma is one field" -body {
    set file [file join [scratch values_quoted] values.csv]
    set f [open $file w]
    puts $f "row,where,value,unit,netlist\noffset_sigma,\"tt_27, sigma of 30 samples\",0.0015,V,schematic"
    close $f
    values::at [values::load $file] offset_sigma schematic "tt_27, sigma of 30 samples"
} -result 0.0015

test values-nan "a NaN is not a figure" -body {
    set file [file join [scratch values_nan] values.csv]
    set f [open $file w]
    puts $f "row,where,value,unit,netlist\nrx,tt_27,nan,Ohm,schematic"
    close $f
    list [catch {values::load $file} message] $message
} -result {1 {values: values.csv line 2: 'nan' is not a number}}

cleanupTests
