# Nodal solution of the nullor equivalent and its comparison with the nullor bench

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root analysis nullor.tcl]

set cases [file join $root tests cases]
set limits [file join $cases nullor_limits.toml]
set script [file join $root analysis nullor.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs([lindex $a 0] - [lindex $b 0]) <= $tolerance && abs([lindex $a 1] - [lindex $b 1]) <= $tolerance}
}

# exit status and output of the script
proc run_with {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}

proc run_script {file {limits ""}} {
    if {$limits eq ""} { set limits $::limits }
    run_with -values [file join $::cases $file] -limits $limits
}

proc last_line {text} { lindex [split $text \n] end }

proc check_case {file corner} {
    nullor::check [values::load [file join $::cases $file]] $corner schematic
}

# nodal solver

test nullor-inverting "nullor op-amp between 1 kOhm and 4.7 kOhm, 1 V in" -body {
    # The grounded nullator holds n at 0 and the grounded norator drops the law at out,
    # so 1 mA through R1 goes on through R2 and vout = -4.7 V.
    set circuit {
        {current n {1e-3 0}} {resistor n 0 1e3} {resistor n out 4.7e3}
        {nullator n 0} {norator out 0}
    }
    set voltages [nullor::solve $circuit]
    list [near [dict get $voltages out] {-4.7 0}] [near [dict get $voltages n] {0 0}]
} -result {1 1}

test nullor-ccii-real "CCII+ between 9 kOhm and 100 kOhm, Rz 100 kOhm, Cz 0" -body {
    # ix = 1 V / (9k + 1k) = 0.1 mA, and Z draws it from 100k || 100k, so vz = -5 V
    near [nullor::predict 1e3 100e3 0 9e3 100e3 1e3] {-5 0}
} -result 1

test nullor-ccii-complex "CCII+ with the admittance of Cz equal to that of Rz" -body {
    # Z sees 1e-5 S + 1e-5 (1 + j) S = (2 + j) 1e-5 S, that is (40 - 20j) kOhm, over 10 kOhm
    set cz [expr {1.0 / (2 * acos(-1) * 1e3 * 100e3)}]
    near [nullor::predict 1e3 100e3 $cz 9e3 100e3 1e3] {-4 2}
} -result 1

test nullor-current-copy "1 uA into X comes out of the resistor on Z, and X sits at Rx ix" -body {
    set circuit [list {current x {1e-6 0}} {resistor z 0 1e3}]
    lappend circuit {*}[nullor::ccii dut 0 x z 1500 1e15 0 1e3]
    set voltages [nullor::solve $circuit]
    list [near [dict get $voltages z] {-1e-3 0} 1e-12] [near [dict get $voltages x] {1.5e-3 0} 1e-12]
} -result {1 1}

test nullor-voltage-copy "Xi follows Y with X open" -body {
    set circuit [list {current y {1e-3 0}} {resistor y 0 1e3} {resistor z 0 1e3}]
    lappend circuit {*}[nullor::ccii dut y x z 1500 1e9 0 1e3]
    set voltages [nullor::solve $circuit]
    list [near [dict get $voltages dut.xi] {1 0}] [near [dict get $voltages x] {1 0}] [near [dict get $voltages z] {0 0}]
} -result {1 1 1}

test nullor-unpaired "a nullator without a norator" -body {
    nullor::solve {{current a {1 0}} {resistor a b 1} {resistor b 0 1} {nullator a b}}
} -returnCodes error -result "nullor: the reduced matrix has 2 rows and 1 columns; nullators and norators do not pair up"

test nullor-singular "a nullator and a norator across the same resistor" -body {
    nullor::solve {{current a {1 0}} {resistor a b 1} {nullator a b} {norator a b}}
} -returnCodes error -result "nullor: nodes a and b (tied by a nullator) float: no conductance to ground"

test nullor-floating-norator "an op-amp whose output touches only its norator" -body {
    nullor::solve {{current n {1e-3 0}} {resistor n 0 1e3} {nullator n 0} {norator out 0}}
} -returnCodes error -result "nullor: node out floats: no conductance to ground"

test nullor-floating-pair "two resistors in series with no path to ground" -body {
    nullor::solve {{current a {1 0}} {resistor a 0 1} {resistor b c 1} {resistor c d 1}}
} -returnCodes error -result "nullor: nodes b, c and d float: no conductance to ground"

test nullor-no-feedback "an op-amp with a load on its output but no feedback" -body {
    # The load ties out to ground, but the norator takes over the current law at out,
    # so nothing sets its voltage.
    nullor::solve {
        {current c {1 0}} {resistor c 0 1} {resistor d 0 1} {nullator c d}
        {resistor out 0 1} {norator out 0}
    }
} -returnCodes error -result "nullor: node out floats: no current law fixes its voltage"

test nullor-unknown "an element the solver does not know" -body {
    nullor::solve {{inductor a 0 1e-3}}
} -returnCodes error -result "nullor: unknown element 'inductor a 0 1e-3'"

# comparisons

test nullor-pass "two corners of the sign-off run pass" -body {
    set result [run_script nullor_pass.csv]
    list [lindex $result 0] [last_line [lindex $result 1]]
} -result {0 {nullor: 2 corners, 2 passed, 0 failed}}

test nullor-wrong-sense "a CCII- (vz/vs positive, Iz/Ix -1) fails against the nullor" -body {
    set check [check_case nullor_wrong_sense.csv tt_27]
    set result [run_script nullor_wrong_sense.csv]
    list [dict get $check vz_pass] [dict get $check gain_pass] [lindex $result 0] [last_line [lindex $result 1]]
} -result {0 1 1 {nullor: 2 corners, 0 passed, 2 failed}}

test nullor-half "vz/vs at half the prediction with Iz/Ix 0.5" -body {
    set check [check_case nullor_half.csv tt_27]
    list [dict get $check vz_pass] [dict get $check gain_pass] [last_line [lindex [run_script nullor_half.csv] 1]]
} -result {0 1 {nullor: 2 corners, 1 passed, 1 failed}}

test nullor-layout "the layout's Iz/Ix at half fails although the schematic passes" -body {
    set result [run_script nullor_layout.csv]
    list [lindex $result 0] [llength [lsearch -all [split [lindex $result 1] \n] "* layout: *(FAIL, within 0.001)"]] \
        [last_line [lindex $result 1]]
} -result {1 2 {nullor: 2 corners, 0 passed, 2 failed}}

# Hand cases: Rx 2.5 kOhm, Rz 9.9 MOhm and Cz 0 predict -(100k || 9.9M)/(10k + 2.5k) = -7.92.

test nullor-vz-inside "vz/vs 1.0199 and 0.9801 times the prediction" -body {
    set high [check_case nullor_vz_inside.csv tt_27]
    set low [check_case nullor_vz_inside.csv ss_125]
    list [near [list [dict get $high predicted] 0] {-7.92 0}] [dict get $high vz_pass] [dict get $low vz_pass] \
        [lindex [run_script nullor_vz_inside.csv] 0]
} -result {1 1 1 0}

test nullor-vz-past "vz/vs 1.0201 and 0.9799 times the prediction" -body {
    set high [check_case nullor_vz_past.csv tt_27]
    set low [check_case nullor_vz_past.csv ss_125]
    list [dict get $high vz_pass] [dict get $low vz_pass] [dict get $high gain_pass] [lindex [run_script nullor_vz_past.csv] 0]
} -result {0 0 1 1}

test nullor-gain-inside "the ratio 0.0009 below and above Iz/Ix" -body {
    set above [check_case nullor_gain_inside.csv tt_27]
    set below [check_case nullor_gain_inside.csv ss_125]
    list [dict get $above gain_pass] [dict get $below gain_pass] [lindex [run_script nullor_gain_inside.csv] 0]
} -result {1 1 0}

test nullor-gain-past "the ratio 0.0011 below and above Iz/Ix" -body {
    set above [check_case nullor_gain_past.csv tt_27]
    set below [check_case nullor_gain_past.csv ss_125]
    list [dict get $above gain_pass] [dict get $below gain_pass] [dict get $above vz_pass] \
        [lindex [run_script nullor_gain_past.csv] 0]
} -result {0 0 1 1}

test nullor-gain-sign "vz/vs of a CCII+ while the izix bench finds Iz/Ix of -1" -body {
    set check [check_case nullor_gain_sign.csv tt_27]
    list [dict get $check vz_pass] [dict get $check gain_pass] [last_line [lindex [run_script nullor_gain_sign.csv] 1]]
} -result {1 0 {nullor: 2 corners, 1 passed, 1 failed}}

# worst corner

test nullor-worst-first "the first corner lies farther off" -body {
    set lines [split [lindex [run_script nullor_worst_first.csv] 1] \n]
    lrange $lines end-2 end-1
} -result {{worst against the nullor: ratio 1.005 at tt_27 schematic} {worst against Iz/Ix: +5.00e-04 at tt_27 schematic}}

test nullor-worst-last "the last corner lies farther off, below" -body {
    set lines [split [lindex [run_script nullor_worst_last.csv] 1] \n]
    lrange $lines end-2 end-1
} -result {{worst against the nullor: ratio 0.995 at ss_125 schematic} {worst against Iz/Ix: -5.00e-04 at ss_125 schematic}}

# Both tie files hold Rx 2.5 kOhm, Rz 9.9 MOhm and Cz 0 at both corners. In the opposite
# file, vz/vs at ss_125 is written to 17 digits so that its ratio lies exactly as far below 1
# as the one at tt_27 lies above, and Iz/Ix is set so that the two differences to it are
# also exact opposites.

test nullor-tie-equal "equal figures at both corners, in both corner orders" -body {
    set forward [split [lindex [run_script nullor_tie_equal.csv] 1] \n]
    set reversed [split [lindex [run_script nullor_tie_equal.csv [file join $cases nullor_limits_reversed.toml]] 1] \n]
    list [lrange $forward end-2 end-1] [lrange $reversed end-2 end-1]
} -result {{{worst against the nullor: ratio 1.005 at tt_27 schematic} {worst against Iz/Ix: +5.00e-04 at tt_27 schematic}} {{worst against the nullor: ratio 1.005 at ss_125 schematic} {worst against Iz/Ix: +5.00e-04 at ss_125 schematic}}}

test nullor-tie-opposite "ratios 1.005 and 0.995, Iz/Ix differences +5e-4 and -5e-4, in both corner orders" -body {
    set above [check_case nullor_tie_opposite.csv tt_27]
    set below [check_case nullor_tie_opposite.csv ss_125]
    set exact [expr {[dict get $above vz_difference] == -[dict get $below vz_difference] &&
        [dict get $above gain_difference] == -[dict get $below gain_difference]}]
    set forward [split [lindex [run_script nullor_tie_opposite.csv] 1] \n]
    set reversed [split [lindex [run_script nullor_tie_opposite.csv [file join $cases nullor_limits_reversed.toml]] 1] \n]
    list $exact [lrange $forward end-2 end-1] [lrange $reversed end-2 end-1]
} -result {1 {{worst against the nullor: ratio 1.005 at tt_27 schematic} {worst against Iz/Ix: +5.00e-04 at tt_27 schematic}} {{worst against the nullor: ratio 0.995 at ss_125 schematic} {worst against Iz/Ix: -5.00e-04 at ss_125 schematic}}}

# bad input

test nullor-no-file "a values file that does not exist" -body {
    run_script nullor_none.csv
} -match glob -result "1 {values: no file *nullor_none.csv}"

test nullor-garbled "a value that is no number" -body {
    run_script nullor_garbled.csv
} -result "1 {values: nullor_garbled.csv line 6: '-8.67x' is not a number}"

test nullor-no-corner "Rz missing at one corner fails that corner" -body {
    lassign [run_script nullor_no_corner.csv] status output
    set lines [split $output \n]
    list $status [lsearch -inline $lines "ss_125 *"] [last_line $output]
} -result {1 {ss_125 schematic: cannot check: values: row nullor_rz has no figure at ss_125 on the schematic netlist} {nullor: 2 corners, 1 passed, 1 failed}}

test nullor-rz-zero "Rz of zero at ss_125" -body {
    lassign [run_script nullor_rz_zero.csv] status output
    list $status [lsearch -inline [split $output \n] "ss_125 *"] [last_line $output]
} -result {1 {ss_125 schematic: cannot check: nullor: Rz 0.0 Ohm is not positive} {nullor: 2 corners, 1 passed, 1 failed}}

test nullor-rz-negative "Rz of -9.9 MOhm at tt_27" -body {
    lassign [run_script nullor_rz_negative.csv] status output
    list $status [lsearch -inline [split $output \n] "tt_27 *"] [last_line $output]
} -result {1 {tt_27 schematic: cannot check: nullor: Rz -9900000.0 Ohm is not positive} {nullor: 2 corners, 1 passed, 1 failed}}

test nullor-rx-zero "Rx of zero at ss_125" -body {
    lassign [run_script nullor_rx_zero.csv] status output
    list $status [lsearch -inline [split $output \n] "ss_125 *"] [last_line $output]
} -result {1 {ss_125 schematic: cannot check: nullor: Rx 0.0 Ohm is not positive} {nullor: 2 corners, 1 passed, 1 failed}}

test nullor-no-row "no Cz at all" -body {
    run_script nullor_no_row.csv
} -result "1 {values: no row nullor_cz}"

test nullor-no-limits "a limits file that does not exist" -body {
    run_script nullor_pass.csv [file join $cases nullor_none.toml]
} -match glob -result "1 {values: no limits file *nullor_none.toml}"

test nullor-bad-option "an option the script does not take" -body {
    run_with -value x
} -result {1 {usage: nullor.tcl ?-values FILE? ?-limits FILE?}}

cleanupTests
