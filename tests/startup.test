# Start-up figures of the startup bench: the end-of-window current and the loop equilibria

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root xschem tb ccii startup.tcl]

set cases [file join $root tests cases startup]
set sizes [file join $cases sizes.tcl]

# a run folder holding the given transient and loop outputs
proc run_folder {name tran loop} {
    set dir [scratch startup_$name]
    if {$tran ne ""} { file copy [file join $::cases $tran] [file join $dir startup_tran.txt] }
    if {$loop ne ""} { file copy [file join $::cases $loop] [file join $dir startup_loop.txt] }
    return $dir
}

proc figure {name tran loop key {corner tt_27}} {
    dict get [startup::figures [run_folder $name $tran $loop] $corner $::sizes] $key
}

# end of the window

test startup-pass "every ramp at the design current and one equilibrium" -body {
    figure pass tran_pass.txt loop_one.txt started
} -result 1

test startup-low-10u "the 10 us ramp ends at 0.899 of the design current" -body {
    list [figure low_10u tran_low_10u.txt loop_one.txt started] \
        [figure low_10u tran_low_10u.txt loop_one.txt iref_ratio_10u]
} -result {0 0.8990}

test startup-edge-10u "the 10 us ramp ends at 0.901 of the design current" -body {
    list [figure edge_10u tran_edge_10u.txt loop_one.txt started] \
        [figure edge_10u tran_edge_10u.txt loop_one.txt iref_ratio_10u]
} -result {1 0.9010}

test startup-low-first "the low ramp first" -body {
    figure low_1u tran_low_1u.txt loop_one.txt started
} -result 0

test startup-low-last "the low ramp last" -body {
    figure low_1m tran_low_1m.txt loop_one.txt started
} -result 0

test startup-time "t_start of the 10 us ramp, 0.9 of 5 uA between 1 uA at 5 us and 5 uA at 20 us" -body {
    expr {abs([figure time tran_pass.txt loop_one.txt t_start] - 1.8125e-5) < 1e-9}
} -result 1

# equilibria

test startup-one "one crossing, the loop returning 1 uA at no test current" -body {
    figure one tran_pass.txt loop_one.txt equilibria
} -result 1

test startup-one-reversed "the same sweep given from the top down" -body {
    figure one_reversed tran_pass.txt loop_one_reversed.txt equilibria
} -result 1

test startup-zero-below "the loop returns 0.98 % of the design current at no test current" -body {
    list [figure zero_below tran_pass.txt loop_zero_below.txt equilibria] \
        [figure zero_below tran_pass.txt loop_zero_below.txt started]
} -result {2 0}

test startup-zero-above "the loop returns 1.02 % of the design current at no test current" -body {
    figure zero_above tran_pass.txt loop_zero_above.txt equilibria
} -result 1

test startup-three "three crossings" -body {
    list [figure three tran_pass.txt loop_three.txt equilibria] \
        [figure three tran_pass.txt loop_three.txt started]
} -result {3 0}

test startup-three-reversed "three crossings, the sweep from the top down" -body {
    figure three_reversed tran_pass.txt loop_three_reversed.txt equilibria
} -result 3

# bad input

test startup-no-zero "a loop sweep that does not start at zero test current" -body {
    figure no_zero tran_pass.txt loop_no_zero.txt equilibria
} -returnCodes error -result "startup: the loop sweep starts at 2e-06 A, not at 0"

test startup-loop-missing "no loop output" -body {
    figure loop_missing tran_pass.txt "" started
} -returnCodes error -result "startup: no output file startup_loop.txt"

test startup-tran-missing "no transient output" -body {
    figure tran_missing "" loop_one.txt started
} -returnCodes error -result "startup: no output file startup_tran.txt"

test startup-loop-garbled "a loop value that is no number" -body {
    figure loop_garbled tran_pass.txt loop_garbled.txt started
} -returnCodes error -result "startup: startup_loop.txt line 2: '4e-6q' is not a number"

test startup-tran-garbled "a transient value that is no number" -body {
    figure tran_garbled tran_garbled.txt loop_one.txt started
} -returnCodes error -result "startup: startup_tran.txt line 3: '5e-6x' is not a number"

test startup-tran-columns "a transient row with a column missing" -body {
    figure tran_columns tran_columns.txt loop_one.txt started
} -returnCodes error -result "startup: startup_tran.txt line 4 has 5 columns, not 6"

test startup-tran-short "a transient that stops before the last window ends" -body {
    figure tran_short tran_short.txt loop_one.txt started
} -returnCodes error -result "startup: the transient ends at 1e-3 s, before 0.0012 s"

test startup-corner "a corner that the sizes file does not list" -body {
    figure corner tran_pass.txt loop_one.txt started ff_125
} -returnCodes error -result "startup: the sizes file gives no reference current at corner 'ff_125'"

test startup-no-folder "run without a run folder" -body {
    set status [catch {exec env -u SIGNOFF_DIR SIGNOFF_CORNER=tt_27 [info nameofexecutable] \
        [file join $root xschem tb ccii startup.tcl] 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {startup: no run folder (SIGNOFF_DIR or -dir)}}

test startup-script "the script prints the figures as name = value" -body {
    set dir [run_folder script tran_pass.txt loop_one.txt]
    exec env SIGNOFF_DIR=$dir SIGNOFF_CORNER=tt_27 [info nameofexecutable] \
        [file join $root xschem tb ccii startup.tcl] -sizes $sizes
} -match glob -result "iref_ratio_1u = 1.0000\n*equilibria = 1\nt_start = 1.8125e-05\nstarted = 1"

cleanupTests
