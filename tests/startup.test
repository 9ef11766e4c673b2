# Start-up figures of the startup bench: the end-of-window current and the equilibria

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root xschem tb ccii startup.tcl]

set cases [file join $root tests cases]
set sizes [file join $cases startup sizes.tcl]

# A run folder holding the given transient output. The cases drive the replica chain with
# 0.2 V at 4 uA (50 kOhm), so the design current of 5 uA reads 0.25 V on RS.
proc run_folder {name tran} {
    set dir [scratch startup_$name]
    if {$tran ne ""} { file copy [file join $::cases startup_$tran.txt] [file join $dir startup_tran.txt] }
    return $dir
}

proc figure {tran key {corner tt_27}} {
    dict get [startup::figures [run_folder $tran $tran] $corner $::sizes] $key
}

# end of the window

test startup-pass "every ramp and both starts at the design current" -body {
    list [figure pass started] [figure pass equilibria] [figure pass iref_ratio_1m]
} -result {1 1 1.0000}

test startup-edge "every conveyor settles at 0.901 of the design current" -body {
    list [figure edge started] [figure edge iref_ratio_10u] [figure edge equilibria]
} -result {1 0.9010 1}

test startup-low "every conveyor settles at 0.899 of the design current" -body {
    list [figure low started] [figure low iref_ratio_10u] [figure low equilibria]
} -result {0 0.8990 1}

test startup-low-first "the 1 us ramp at 0.899 at the end of its window, settling later" -body {
    list [figure low_1u started] [figure low_1u iref_ratio_1u] [figure low_1u equilibria]
} -result {0 0.8990 1}

test startup-low-last "the 1 ms ramp at 0.899 at the end of its window" -body {
    list [figure low_1m started] [figure low_1m iref_ratio_1m] [figure low_1m equilibria]
} -result {0 0.8990 1}

test startup-time "t_start of the 10 us ramp, 0.9 of 5 uA between 1 uA at 5 us and 5 uA at 20 us" -body {
    expr {abs([figure pass t_start] - 1.8125e-5) < 1e-9}
} -result 1

test startup-replica "the replica chain at 40 kOhm turns 0.25 V on RS into 6.25 uA" -body {
    list [figure replica iref_ratio_1u] [figure replica started]
} -result {1.2500 1}

# equilibria

test startup-zero-stays "the zero start stays at no current" -body {
    list [figure zero_stays equilibria] [figure zero_stays started] [figure zero_stays iref_ratio_10u]
} -result {2 0 1.0000}

test startup-full-stays "the full start stays at no current, the zero start starts" -body {
    list [figure full_stays equilibria] [figure full_stays started]
} -result {2 0}

test startup-never "nothing starts: one equilibrium, the zero state" -body {
    list [figure never equilibria] [figure never started] [figure never iref_ratio_1u]
} -result {1 0 0.0000}

test startup-zero-below "a start ending at 0.98 % of the design current joins the zero state" -body {
    figure zero_below equilibria
} -result 2

test startup-zero-above "a start ending at 1.02 % of the design current is a state of its own" -body {
    list [figure zero_above equilibria] [figure zero_above started]
} -result {3 0}

test startup-apart-zero-high "the zero start settles 1.1 % above the others" -body {
    list [figure apart_zero_high equilibria] [figure apart_zero_high started]
} -result {2 0}

test startup-apart-full-high "the full start settles 1.1 % above the others" -body {
    list [figure apart_full_high equilibria] [figure apart_full_high started]
} -result {2 0}

test startup-near "the zero start settles 0.9 % above the others" -body {
    list [figure near equilibria] [figure near started]
} -result {1 1}

test startup-equilibria-order "the count does not depend on the order of the end currents" -body {
    set counts {}
    foreach currents {{0 5e-6 5.045e-6 1e-7} {1e-7 5.045e-6 5e-6 0} {5e-6 1e-7 0 5.045e-6}} {
        lappend counts [startup::equilibria $currents 5e-8 5e-8]
    }
    set counts
} -result {3 3 3}

test startup-settle-inside "the zero start moves by 0.9 % over the last window" -body {
    figure settle_inside equilibria
} -result 1

test startup-settle-past "the zero start moves by 1.1 % over the last window, so nothing has started" -body {
    list [figure settle_past started] [figure settle_past unsettled] [dict exists [startup::figures [run_folder settle_past settle_past] tt_27 $::sizes] equilibria]
} -result {0 1 0}

# bad input

test startup-missing "no transient output" -body {
    figure "" started
} -returnCodes error -result "startup: no output file startup_tran.txt"

test startup-empty "an empty transient output" -body {
    figure empty started
} -returnCodes error -result "startup: startup_tran.txt holds fewer than two points"

test startup-garbled "a transient value that is no number" -body {
    figure garbled started
} -returnCodes error -result "startup: startup_tran.txt line 3: '0.25x' is not a number"

test startup-columns "a transient row with a column missing" -body {
    figure columns started
} -returnCodes error -result "startup: startup_tran.txt line 4 has 12 columns, not 14"

test startup-short "a transient that stops before the last window ends" -body {
    figure short started
} -returnCodes error -result "startup: the transient ends at 1e-3 s, before 0.0012 s"

test startup-no-current "a replica chain that carries no current" -body {
    figure no_current started
} -returnCodes error -result "startup: the replica chain reads 0.2 V at 0 A, not a resistance"

test startup-corner "a corner that the sizes file does not list" -body {
    figure pass started ff_125
} -returnCodes error -result "startup: the sizes file gives no reference current at corner 'ff_125'"

test startup-no-folder "run without a run folder" -body {
    set status [catch {exec env -u SIGNOFF_DIR SIGNOFF_CORNER=tt_27 [info nameofexecutable] \
        [file join $root xschem tb ccii startup.tcl] 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {startup: no run folder (SIGNOFF_DIR or -dir)}}

test startup-script "the script prints the figures as name = value" -body {
    set dir [run_folder script pass]
    exec env SIGNOFF_DIR=$dir SIGNOFF_CORNER=tt_27 [info nameofexecutable] \
        [file join $root xschem tb ccii startup.tcl] -sizes $sizes
} -match glob -result "iref_ratio_1u = 1.0000\n*equilibria = 1\nt_start = 1.8125e-05\nstarted = 1"

# ramps and starts given on the command line, as sign-off gives them to its two benches

proc script {tran args} {
    set dir [run_folder $tran $tran]
    set code [catch {exec [info nameofexecutable] [file join $::root xschem tb ccii startup.tcl] \
        -dir $dir -corner tt_27 -sizes $::sizes {*}$args 2>@1} output]
    list $code $output
}

# the pass case cut in two, each half giving the figures of the whole
test startup-bench-two-ramps "two ramps and both starts" -body {
    script two_ramps -ramps {1u 1e-6 10u 10e-6}
} -result {0 {iref_ratio_1u = 1.0000
t_start_1u = 4.5e-06
iref_ratio_10u = 1.0000
t_start_10u = 1.8125e-05
equilibria = 1
t_start = 1.8125e-05
started = 1}}

test startup-bench-slow "one ramp that never settles and no start: no equilibria" -body {
    script slow -ramps {1m 1e-3} -starts {}
} -result {0 {iref_ratio_1m = 1.0000
t_start_1m = 0.0011
started = 1}}

test startup-bench-odd-ramps "ramps given without their time fail" -body {
    lindex [split [lindex [script slow -ramps {1m}] 1] \n] 0
} -result {startup: -ramps must be pairs of tag and ramp time, got '1m'}

test startup-bench-garbled-ramps "a ramp time that is no number fails" -body {
    lindex [split [lindex [script slow -ramps {1m soon}] 1] \n] 0
} -result {startup: the 1m ramp takes 'soon', not a time in s}

test startup-bench-odd-options "an option without its value fails" -body {
    lindex [script slow -ramps] 0
} -result 1

cleanupTests
