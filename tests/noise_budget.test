# Noise budget of the half circuit: noise output, device grouping, worst corner and the bench

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root analysis noise_budget.tcl]

set budget_cases [file join $root tests cases]

proc budget_case {name} { file join $::budget_cases noise_budget_$name }

# device powers in uV^2, rounded, greatest first
proc budget_powers {result} {
    lmap pair [budget::sorted [dict get $result devices]] {
        list [lindex $pair 0] [format %.3f [expr {[lindex $pair 1] * 1e12}]]
    }
}

# grouping

test noise-budget-grouping "device totals grouped by schematic name, sources and output noise left out" -body {
    budget_powers [budget::shares [budget::read_raw [budget_case small.txt]]]
} -result {{MNR1 36.000} {MN6 25.000} {RX 4.000} {RB1 1.000}}

test noise-budget-total "the total is inoise_total squared" -body {
    format %.3f [expr {[dict get [budget::shares [budget::read_raw [budget_case small.txt]]] total] * 1e12}]
} -result 66.000

test noise-budget-repeated-names "both flicker sources of a device are read, in file order" -body {
    set found {}
    foreach {name value} [budget::read_raw [budget_case small.txt]] {
        if {[string match *xmn6.nsg13_hv_nmos_flicker $name]} { lappend found $value }
    }
    return $found
} -result {0.0e+00 2.9e-06 4.0e-06}

test noise-budget-device-name "schematic names from flattened paths" -body {
    list [budget::device_name n.xdut.xref.xmnr1.nsg13_hv_nmos] [budget::device_name n.xdut.xmp10.nsg13_hv_pmos] \
        [budget::device_name n.xdut.xref.xrb6.nr1] [budget::device_name rx]
} -result {MNR1 MP10 RB6 RX}

test noise-budget-device-name-bad "a path without a subcircuit instance" -body {
    budget::device_name n.dut.nsg13_hv_nmos
} -returnCodes error -result "budget: no schematic device in 'n.dut.nsg13_hv_nmos'"

# greatest share and worst corner, unequal values in both orders

test noise-budget-order-file "the larger device first in the file" -body {
    budget_powers [budget::shares [budget::read_raw [budget_case order.txt]]]
} -result {{MN6 16.000} {MNR1 9.000}}

test noise-budget-order-ab "the greater share second" -body {
    lmap pair [budget::sorted {MN6 1e-12 MP8 2e-12}] { lindex $pair 0 }
} -result {MP8 MN6}

test noise-budget-order-ba "the greater share first" -body {
    lmap pair [budget::sorted {MN6 2e-12 MP8 1e-12}] { lindex $pair 0 }
} -result {MN6 MP8}

test noise-budget-worst-ab "the worst corner second" -body {
    budget::worst {tt_27 2.1e-10 ff_125 3.3e-10}
} -result ff_125

test noise-budget-worst-ba "the worst corner first" -body {
    budget::worst {tt_27 3.3e-10 ff_125 2.1e-10}
} -result tt_27

test noise-budget-worst-none "no corners" -body {
    budget::worst {}
} -returnCodes error -result "budget: no corners to choose from"

# garbled and missing noise output

test noise-budget-missing "no noise output file" -body {
    budget::read_raw [budget_case absent.txt]
} -returnCodes error -result "budget: no noise output noise_budget_absent.txt"

test noise-budget-garbled "a value that is no number" -body {
    budget::read_raw [budget_case garbled.txt]
} -returnCodes error -result "budget: noise_budget_garbled.txt: '6.0e-06x' of inoise_total_n.xdut.xref.xmnr1.nsg13_hv_nmos is not a number"

test noise-budget-short "two values missing at the end" -body {
    budget::read_raw [budget_case short.txt]
} -returnCodes error -result "budget: noise_budget_short.txt holds 14 values for 16 variables"

test noise-budget-count "a header that counts one variable more than it lists" -body {
    budget::read_raw [budget_case count.txt]
} -returnCodes error -result "budget: noise_budget_count.txt lists 16 variables, its header says 17"

test noise-budget-points "a spectrum in place of the integrated plot" -body {
    budget::read_raw [budget_case points.txt]
} -returnCodes error -result "budget: noise_budget_points.txt holds 2 points, not the one of an integrated noise plot"

test noise-budget-not-raw "a file that is no raw file" -body {
    budget::read_raw [budget_case values.csv]
} -returnCodes error -result "budget: noise_budget_values.csv is not an ASCII raw file of ngspice"

test noise-budget-no-devices "a noise run without the per-device summary" -body {
    budget::shares [budget::read_raw [budget_case no_devices.txt]]
} -returnCodes error -result "budget: no device vectors in the noise output"

test noise-budget-no-total "no inoise_total" -body {
    budget::shares [budget::read_raw [budget_case no_total.txt]]
} -returnCodes error -result "budget: no inoise_total in the noise output"

test noise-budget-misaligned "devices that do not add up to inoise_total" -body {
    budget::shares [budget::read_raw [budget_case misaligned.txt]]
} -returnCodes error -result "budget: the devices add up to 6.6e-11 V^2, inoise_total is 6e-11 V^2"

test noise-budget-sum-inside "devices 0.09 % above inoise_total squared" -body {
    format %.3f [expr {[dict get [budget::shares [budget::read_raw [budget_case sum_inside.txt]]] total] * 1e12}]
} -result 65.941

test noise-budget-sum-past "devices 0.11 % above inoise_total squared" -body {
    budget::shares [budget::read_raw [budget_case sum_past.txt]]
} -returnCodes error -result "budget: the devices add up to 6.6e-11 V^2, inoise_total is 6.593e-11 V^2"

# corners

test noise-budget-corner "process, temperature and rppd corner of a name" -body {
    list [budget::corner ss_m40] [budget::corner ff_125] [budget::corner sf_27]
} -result {{process ss temp -40 res wcs} {process ff temp 125 res bcs} {process sf temp 27 res typ}}

test noise-budget-corner-bad "a name of no corner" -body {
    budget::corner nokit_27
} -returnCodes error -result "budget: 'nokit_27' is not a corner name (tt_27, ss_m40, ...)"

test noise-budget-corners "fifteen corners" -body {
    llength [budget::corners]
} -result 15

# bench figures and the comparison

test noise-budget-bench "vn_half of each corner from a values file with a Monte Carlo row" -body {
    budget::bench [budget_case values.csv]
} -result {tt_27 6.3286e-6 ff_125 1.810864e-5}

test noise-budget-bench-missing "no values file" -body {
    budget::bench [budget_case absent.csv]
} -returnCodes error -match glob -result "budget: no values file *noise_budget_absent.csv (run signoff sim on the noise bench)"

test noise-budget-bench-header "a values file with another header" -body {
    budget::bench [budget_case values_header.csv]
} -returnCodes error -result "values: noise_budget_values_header.csv does not start with the header row,where,value,unit,netlist"

test noise-budget-bench-garbled "a figure that is no number" -body {
    budget::bench [budget_case values_garbled.csv]
} -returnCodes error -result "values: noise_budget_values_garbled.csv line 2: '1.46430x70162e-05' is not a number"

test noise-budget-bench-no-row "no noise_band_ecg figures" -body {
    budget::bench [budget_case values_no_row.csv]
} -returnCodes error -result "budget: noise_budget_values_no_row.csv has no noise_band_ecg figures"

test noise-budget-compare-inside "the budget 0.99 % above the bench" -body {
    format %.4f [budget::compare tt_27 [expr {1.0099 * 1e-10}] 1e-5]
} -result 1.0099

test noise-budget-compare-high "the budget 1.01 % above the bench" -body {
    budget::compare tt_27 [expr {1.0101 * 1e-10}] 1e-5
} -returnCodes error -result "budget: at tt_27 the budget gives 1.01e-10 V^2, the bench vn_half^2 is 1e-10 V^2"

test noise-budget-compare-low "the budget 1.01 % below the bench" -body {
    budget::compare tt_27 [expr {0.9899 * 1e-10}] 1e-5
} -returnCodes error -result "budget: at tt_27 the budget gives 9.899e-11 V^2, the bench vn_half^2 is 1e-10 V^2"

# ngspice

test noise-budget-ngspice-fails "ngspice stops on a missing include" -body {
    budget::simulate [scratch noise_budget_fails] "* missing include\n.include /nonexistent/ccii.spice\n.end\n"
} -returnCodes error -match glob -result "budget: ngspice failed in *noise_budget_fails: *"

test noise-budget-ngspice-error "an error inside the control block, after which ngspice exits 0" -body {
    budget::simulate [scratch noise_budget_error] \
        "* control error\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet v = nothere\n.endc\n.end\n"
} -returnCodes error -match glob -result "budget: ngspice in *noise_budget_error: Error*"

test noise-budget-ngspice-no-output "a run that writes no noise output" -body {
    budget::simulate [scratch noise_budget_no_output] "* no output\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result "budget: ngspice wrote no integrated.raw in *noise_budget_no_output"

test noise-budget-run "the budget at tt_27 against the bench figure" -body {
    set output [exec [info nameofexecutable] [file join $root analysis noise_budget.tcl] \
        -values [budget_case values.csv] -out [scratch noise_budget_run] tt_27]
    set lines [split $output \n]
    list [lindex $lines 0] [lindex [lindex $lines 2] 0] [expr {abs([lindex [lindex $lines 2] 3] - 1) < 0.01}] \
        [lindex [lindex $lines 6] 0]
} -result {{# generated by analysis/noise_budget.tcl from ngspice noise runs of the half circuit; do not edit} tt_27 1 MNR1}

test noise-budget-run-off "a bench figure 5 % above the budget" -body {
    set status [catch {exec [info nameofexecutable] [file join $root analysis noise_budget.tcl] \
        -values [budget_case values_off.csv] -out [scratch noise_budget_run_off] tt_27 2>@1} output]
    list $status [string match "budget: at tt_27 the budget gives *" $output]
} -result {1 1}

cleanupTests
