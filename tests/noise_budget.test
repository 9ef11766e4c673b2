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

test noise-budget-sum-below-inside "devices 0.09 % below inoise_total squared" -body {
    format %.3f [expr {[dict get [budget::shares [budget::read_raw [budget_case sum_below_inside.txt]]] total] * 1e12}]
} -result 66.059

test noise-budget-sum-below-past "devices 0.11 % below inoise_total squared" -body {
    budget::shares [budget::read_raw [budget_case sum_below_past.txt]]
} -returnCodes error -result "budget: the devices add up to 6.6e-11 V^2, inoise_total is 6.607e-11 V^2"

test noise-budget-no-device "a device and its source left out of the noise output" -body {
    budget::shares [budget::read_raw [budget_case no_device.txt]]
} -returnCodes error -result "budget: the devices add up to 6.5e-11 V^2, inoise_total is 6.6e-11 V^2"

test noise-budget-garbled-variable "a variable line with a space for its last tab" -body {
    budget::read_raw [budget_case garbled_variable.txt]
} -returnCodes error -result "budget: noise_budget_garbled_variable.txt: unparsed variable line '\t12\tv(inoise_total_rx) voltage'"

# corners, supply and resistor corner from the configuration

test noise-budget-config "corners of the limits file, then those of the configuration" -body {
    budget::configuration [budget_case config.toml]
} -result {tt_27 {process tt temp 27 res typ vdd 3.3} ss_m40 {process ss temp -40 res wcs vdd 3.0}\
    ff_125 {process ff temp 125 res bcs vdd 3.6} tt_85 {process tt temp 85 res typ vdd 3.3}}

test noise-budget-config-signoff "every corner of the specification reaches the budget" -body {
    set corners [budget::configuration [file join $root signoff acamp.toml]]
    list [expr {[dict keys $corners] eq [values::corners [file join $root signoff acamp.limits.toml]]}] \
        [dict get $corners ss_m40]
} -result {1 {process ss temp -40 res wcs vdd 3.3}}

test noise-budget-corner "a corner by its name" -body {
    budget::corner [budget::configuration [budget_case config.toml]] ff_125
} -result {process ff temp 125 res bcs vdd 3.6}

test noise-budget-corner-bad "a name of no corner" -body {
    budget::corner [budget::configuration [budget_case config.toml]] nokit_27
} -returnCodes error -result "budget: the configuration names no corner 'nokit_27'"

test noise-budget-deck "MOS and resistor sections, temperature and supply of the corner in the deck" -body {
    set corner [budget::corner [budget::configuration [budget_case config.toml]] ss_m40]
    set lines [lrange [split [budget::deck ss_m40 $corner [file join $root xschem ccii.spice]] \n] 1 4]
    lmap line $lines { lmap word $line { file tail $word } }
} -result {{.lib cornerMOShv.lib mos_ss} {.lib cornerRES.lib res_wcs} {.temp -40} {.param vdd=3.0}}

test noise-budget-config-missing "a configuration that is not there" -body {
    budget::configuration [budget_case absent.toml]
} -returnCodes error -result "budget: no configuration [budget_case absent.toml]"

test noise-budget-config-no-include "an include that is not there" -body {
    budget::configuration [budget_case no_include.toml]
} -returnCodes error -result "budget: noise_budget_no_include.toml includes tests/cases/noise_budget_absent_limits.toml, which is not there"

test noise-budget-config-no-corners "no corner list in either file" -body {
    budget::configuration [budget_case no_corners.toml]
} -returnCodes error -result "values: noise_budget_no_corners_limits.toml and noise_budget_no_corners.toml name no corner"

test noise-budget-config-no-res "a corner without its resistor corner" -body {
    budget::configuration [budget_case no_res.toml]
} -returnCodes error -result "budget: corner ss_m40 in noise_budget_no_res_limits.toml has no res (resistor corner)"

test noise-budget-config-vdd "a supply that is no number" -body {
    budget::configuration [budget_case vdd.toml]
} -returnCodes error -result "budget: corner ss_m40 in noise_budget_vdd_limits.toml has vdd '3,3', not a number"

test noise-budget-config-twice "a corner given again in the configuration" -body {
    budget::configuration [budget_case twice.toml]
} -returnCodes error -result "values: corner ss_m40 is given twice, in noise_budget_limits.toml line 12 and noise_budget_twice.toml line 5"

test noise-budget-config-unparsed "a line of a corner table that is no key and value" -body {
    values::corner_tables [list [budget_case unparsed_limits.toml]]
} -returnCodes error -result "values: noise_budget_unparsed_limits.toml line 8: unparsed line in a \[\[corner\]\] table: temp 27"

test noise-budget-config-no-name "a corner table without a name" -body {
    values::corner_tables [list [budget_case no_name_limits.toml]]
} -returnCodes error -result "values: noise_budget_no_name_limits.toml line 11: a \[\[corner\]\] table without name"

# command line, stopped before any ngspice run

proc budget_script {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root analysis noise_budget.tcl] {*}$args 2>@1} output]
    list $status [lindex [split $output \n] 0]
}

test noise-budget-run-config "a corner of -config reaches the bench figures" -body {
    budget_script -config [budget_case config.toml] -values [budget_case values.csv] -out [scratch noise_budget_run_config] tt_85
} -result {1 {budget: noise_budget_values.csv has no vn_half at tt_85}}

test noise-budget-run-no-config "a -config that is not there" -body {
    budget_script -config [budget_case absent.toml] tt_27
} -result [list 1 "budget: no configuration [budget_case absent.toml]"]

test noise-budget-run-no-corner "a corner that the configuration does not name" -body {
    budget_script -config [budget_case config.toml] -values [budget_case values.csv] nokit_27
} -result {1 {budget: the configuration names no corner 'nokit_27'}}

test noise-budget-option-no-value "an option without its value" -body {
    budget::main {-config}
} -returnCodes error -result "budget: option -config needs a value"

test noise-budget-option-unknown "an unknown option" -body {
    budget::main {-limits x}
} -returnCodes error -result "budget: unknown option '-limits'"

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

test noise-budget-compare-low-inside "the budget 0.99 % below the bench" -body {
    format %.4f [budget::compare tt_27 [expr {0.9901 * 1e-10}] 1e-5]
} -result 0.9901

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
