# CACE datasheet figures against sign-off's

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set cases [file join $root tests cases]
set script [file join $root analysis cace_compare.tcl]
set signoff [lmap point {tt_27 ff_125 vdd} { file join $cases cace_compare_signoff_$point.csv }]

# exit status and every line the script prints
proc run_script {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [split $output \n]
}

# the CACE results cace_compare_NAME.csv against the three sign-off files, or against
# sign-off files of its own; exit status and last line
proc run_case {name {signoff ""}} {
    if {$signoff eq ""} { set signoff $::signoff }
    set arguments [list -cace [file join $::cases cace_compare_$name.csv]]
    foreach file $signoff { lappend arguments -signoff $file }
    lassign [run_script {*}$arguments] status lines
    list $status [lindex $lines end]
}

# sign-off files with the tt_27 one replaced by cace_compare_signoff_NAME.csv
proc with_tt_27 {name} {
    lreplace $::signoff 0 0 [file join $::cases cace_compare_signoff_$name.csv]
}

test cace-compare-pass "every figure at every point agrees, rcx lines are passed over" -body {
    run_case pass
} -result {0 {cace_compare: 12 figures at 3 points, 36 passed, 0 failed}}

# same bench, 1e-4, idd at ff_125; another bench, 2 %, rx_slope at 3.0 V
foreach {name status counts} {
    same_inside_high    0 {36 passed, 0 failed}
    same_past_high      1 {35 passed, 1 failed}
    same_inside_low     0 {36 passed, 0 failed}
    same_past_low       1 {35 passed, 1 failed}
    differs_inside_high 0 {36 passed, 0 failed}
    differs_past_high   1 {35 passed, 1 failed}
    differs_inside_low  0 {36 passed, 0 failed}
    differs_past_low    1 {35 passed, 1 failed}
} {
    test cace-compare-$name "tolerance case $name" -body {
        run_case $name
    } -result [list $status "cace_compare: 12 figures at 3 points, $counts"]
}

test cace-compare-rx-double "Rx doubled at every point fails rx_1k and rx_slope" -body {
    run_case rx_double
} -result {1 {cace_compare: 12 figures at 3 points, 30 passed, 6 failed}}

test cace-compare-iz-swapped "Iz/Ix of the wrong sense fails gain_1k and gain_dc" -body {
    run_case iz_swapped
} -result {1 {cace_compare: 12 figures at 3 points, 30 passed, 6 failed}}

test cace-compare-ff-as-tt "ff_125 figures that are tt_27's fail where the corners are apart" -body {
    # The gains move by less than 1e-4 between the two corners and still pass.
    lassign [run_script -cace [file join $cases cace_compare_ff_as_tt.csv] \
        -signoff [lindex $signoff 0] -signoff [lindex $signoff 1] -signoff [lindex $signoff 2]] status lines
    set failed [lmap line [lsearch -all -inline $lines "* FAIL"] { lindex $line 2 }]
    list $status [lsort -unique [lmap line [lsearch -all -inline $lines "* FAIL"] { lindex $line 1 }]] $failed [lindex $lines end]
} -result {1 ff_125 {vx_vy_gain.bw iz_ix_gain.bw rx.rx_1k rx.rx_slope supply_current.idd noise.vn_1k noise.vn_band noise_half.vn_half} {cace_compare: 12 figures at 3 points, 28 passed, 8 failed}}

test cace-compare-no-noise-half "a parameter CACE did not run fails at every point and is named" -body {
    lassign [run_script -cace [file join $cases cace_compare_no_noise_half.csv] \
        -signoff [lindex $signoff 0] -signoff [lindex $signoff 1] -signoff [lindex $signoff 2]] status lines
    set missing [lmap line [lsearch -all -inline $lines "* missing *"] { lrange $line end-6 end-5 }]
    list $status $missing [lindex $lines end]
} -result {1 {{noise_half.vn_half noise_band_ecg} {noise_half.vn_half noise_band_ecg} {noise_half_vdd.vn_half noise_band_ecg}} {cace_compare: 12 figures at 3 points, 33 passed, 3 failed}}

test cace-compare-rcx-only "a figure that only the rcx netlist has is missing" -body {
    run_case rcx_only
} -result {1 {cace_compare: 12 figures at 3 points, 35 passed, 1 failed}}

test cace-compare-signoff-no-row "a figure missing from sign-off fails" -body {
    run_case pass [with_tt_27 no_row]
} -result {1 {cace_compare: 12 figures at 3 points, 35 passed, 1 failed}}

# worst of each class, the larger difference second and first
foreach {name same differs} {
    ab "-6.00e-05 for supply_current.idd against supply_current at ff_125" "+1.50e-02 for rx_vdd.rx_slope against rx at tt_27 vdd=3.0"
    ba "+6.00e-05 for rx.rx_1k against rx at tt_27" "-1.50e-02 for vx_vy_gain.gain_dc against vx_vy_gain at tt_27"
} {
    test cace-compare-worst-$name "the worst difference of each class, order $name" -body {
        lassign [run_script -cace [file join $cases cace_compare_worst_$name.csv] \
            -signoff [lindex $signoff 0] -signoff [lindex $signoff 1] -signoff [lindex $signoff 2]] status lines
        list $status {*}[lrange $lines end-2 end-1]
    } -result [list 0 "cace_compare: worst on the same bench (tolerance 1e-04): $same" \
        "cace_compare: worst on a different bench (tolerance 2e-02): $differs"]
}

# input that cannot be read fails
foreach {name message} {
    garbled     "cace_compare_garbled.csv line 7: value '1.85k' is not a number"
    short_line  "cace_compare_short_line.csv line 10 has 7 fields, not 8"
    header      "cace_compare_header.csv does not start with the header source,parameter,result,corner,temperature,vdd,iteration,value"
    twice       "cace_compare_twice.csv line 31 repeats rx rx_1k at ff_125, vdd 3.3 V on the schematic netlist, first given on line 22"
    temperature "cace_compare_temperature.csv line 19: corner ff_125 but temperature 27 C"
    empty       "cace_compare_empty.csv holds no figures"
} {
    test cace-compare-$name "CACE results that are $name fail" -body {
        run_case $name
    } -result [list 1 "cace_compare: $message"]
}

test cace-compare-no-cace "a CACE results file that is not there fails" -body {
    run_case none
} -result [list 1 "cace_compare: no CACE results file [file join $cases cace_compare_none.csv]"]

test cace-compare-no-signoff "a sign-off file that is not there fails" -body {
    run_case pass [with_tt_27 none]
} -result [list 1 "cace_compare: values: no file [file join $cases cace_compare_signoff_none.csv]"]

test cace-compare-signoff-garbled "a sign-off value that is not a number fails" -body {
    run_case pass [with_tt_27 garbled]
} -result {1 {cace_compare: values: cace_compare_signoff_garbled.csv line 4: '1.75k' is not a number}}

foreach {name message} {
    layout "sign-off's rx at tt_27 in cace_compare_signoff_layout.csv has a figure on the layout netlist, and CACE ran the schematic"
    both   "sign-off's rx at tt_27 in cace_compare_signoff_both.csv has a figure on the layout netlist, and CACE ran the schematic"
    zero   "sign-off's noise_band at tt_27 in cace_compare_signoff_zero.csv is zero, so no relative difference can be taken"
} {
    test cace-compare-signoff-$name "sign-off file $name fails" -body {
        run_case pass [with_tt_27 $name]
    } -result [list 1 "cace_compare: $message"]
}

test cace-compare-signoff-repeat "a (row, where) in two sign-off files fails" -body {
    run_case pass [concat $signoff [list [file join $cases cace_compare_signoff_repeat.csv]]]
} -result {1 {cace_compare: sign-off's rx at tt_27 is given twice, in cace_compare_signoff_tt_27.csv and cace_compare_signoff_repeat.csv}}

foreach {name arguments} {
    no-signoff {-cace x.csv}
    odd        {-cace x.csv -signoff}
    unknown    {-cace x.csv -signof y.csv}
} {
    test cace-compare-usage-$name "a command line without its files fails" -body {
        lassign [run_script {*}$arguments] status lines
        list $status [lindex $lines end]
    } -result {1 {cace_compare: usage: cace_compare.tcl -cace FILE -signoff FILE ?-signoff FILE ...? ?-out FILE.md?}}
}

test cace-compare-markdown "-out writes the table with every figure" -body {
    set file [file join [scratch cace_compare] ff_as_tt.md]
    run_script -cace [file join $cases cace_compare_ff_as_tt.csv] \
        -signoff [lindex $signoff 0] -signoff [lindex $signoff 1] -signoff [lindex $signoff 2] -out $file
    set lines [split [read_text $file] \n]
    list [string match "<!-- generated by analysis/cace_compare.tcl *" [lindex $lines 0]] \
        [lsearch -exact $lines "| Point | Figure | Sign-off row | CACE | Sign-off | Difference | Tolerance | Status |"] \
        [llength [lsearch -all $lines "| tt_27 | *"]] [llength [lsearch -all $lines "| ff_125 | *"]] \
        [llength [lsearch -all $lines "| tt_27 vdd=3.0 | *"]] \
        [llength [lsearch -all $lines "* | FAIL |"]] \
        [lsearch -inline $lines "| ff_125 | rx.rx_1k | *"] [lindex $lines end-1]
} -result {1 6 12 12 12 8 {| ff_125 | rx.rx_1k | rx | 1847.47 | 1746.124 | +5.80e-02 | 1e-04 | FAIL |} {12 figures at 3 points, 28 passed, 8 failed.}}

cleanupTests
