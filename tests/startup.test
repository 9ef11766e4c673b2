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

# MP1 with drain and source swapped, an equivalent netlist that once stopped on a too small
# time step: the committed deck must give it the figures of the committed netlist

source [file join $root analysis spice.tcl]

# the committed netlist with MP1's drain and source swapped, written under build/test
proc swapped_netlist {committed} {
    set text [read_text $committed]
    if {[regsub -all -line {^XMP1 VSS Y A A } $text {XMP1 A Y VSS A } text] != 1} {
        error "startup: [file tail $committed] has no single line 'XMP1 VSS Y A A', so MP1 cannot be swapped"
    }
    set file [file join [scratch startup_swapped_netlist] ccii_mp1_swapped.spice]
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    return $file
}

# first line of an ngspice log that tells of an error or an aborted analysis, or ""
proc spice_problem {log} {
    foreach line [split $log \n] {
        if {[regexp {(doAnalyses: .*|Timestep too small.*)} $line -> text]} { return [string trim $text] }
        if {[regexp -nocase {^\s*error\M} $line] || [string match "*simulation(s) aborted*" $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Figures of the committed startup deck on a netlist at a corner, for the 10 us ramp and the
# zero start as sign-off's post line gives them.
proc swapped_run {corner netlist} {
    set headers {ff_m40 {mos_ff res_bcs -40} fs_27 {mos_fs res_typ 27}}
    if {![dict exists $headers $corner]} { error "startup: no corner header for '$corner'" }
    lassign [dict get $headers $corner] mos res temperature
    set f [open [file join $::root xschem tb ccii startup.spice]]
    set deck [read $f]
    close $f
    set header [join [list "* startup on [file tail $netlist] at $corner" ".lib cornerMOShv.lib $mos" \
        ".lib cornerRES.lib $res" ".temp $temperature" ".param vdd=3.3" ".include $netlist"] \n]
    set deck "$header\n[string range $deck [expr {[string first \n $deck] + 1}] end]"

    set dir [file join $::root build test startup_[file rootname [file tail $netlist]]_$corner]
    set failed [catch {spice::run $dir $deck startup} log]
    if {$failed && [file readable [file join $dir deck.log]]} {
        set f [open [file join $dir deck.log]]
        set log [read $f]
        close $f
    }
    set problem [spice_problem $log]
    if {$failed || $problem ne ""} {
        error "startup: ngspice on [file tail $netlist] at $corner: [expr {$problem ne "" ? $problem : $log}]"
    }

    set ramps $startup::ramps
    set starts $startup::starts
    set startup::ramps {10u 10e-6}
    set startup::starts zero
    try {
        startup::figures $dir $corner [file join $::root sizing ccii_sizes.tcl]
    } finally {
        set startup::ramps $ramps
        set startup::starts $starts
    }
}

# Figures of the swapped run that stray from the committed run's: the counts must be equal,
# the others within 1 %.
proc swapped_differences {committed swapped} {
    set differences {}
    foreach name [lsort -unique [concat [dict keys $committed] [dict keys $swapped]]] {
        if {![dict exists $swapped $name]} { lappend differences "$name in the committed run only"; continue }
        if {![dict exists $committed $name]} { lappend differences "$name in the swapped run only"; continue }
        set old [dict get $committed $name]
        set new [dict get $swapped $name]
        foreach value [list $old $new] {
            if {![string is double -strict $value]} { error "startup: $name is '$value', not a number" }
        }
        if {$name in {started equilibria unsettled} ? $old != $new : abs($new - $old) > 0.01 * abs($old)} {
            lappend differences "$name $old, swapped $new"
        }
    }
    return $differences
}

test startup-swapped-netlist "the swapped netlist differs from the committed one in MP1's line alone" -body {
    set old [split [read_text [file join $root xschem ccii.spice]] \n]
    set new [split [read_text [swapped_netlist [file join $root xschem ccii.spice]]] \n]
    list [expr {[llength $old] == [llength $new]}] [lmap a $old b $new { if {$a eq $b} continue; list $a $b }]
} -match glob -result {1 {{{XMP1 VSS Y A A *} {XMP1 A Y VSS A *}}}}

test startup-swapped-no-mp1 "a netlist without the MP1 line cannot be swapped" -body {
    set file [file join [scratch startup_swapped_no_mp1] ccii.spice]
    set f [open $file w]
    puts -nonewline $f [regsub -all -line {^XMP1 .*$} [read_text [file join $root xschem ccii.spice]] {}]
    close $f
    swapped_netlist $file
} -returnCodes error -result "startup: ccii.spice has no single line 'XMP1 VSS Y A A', so MP1 cannot be swapped"

test startup-swapped-within "t_start 0.99 % late and a ratio 0.99 % low are the same figures" -body {
    swapped_differences {iref_ratio_10u 1.0000 t_start 1e-5 equilibria 1 started 1} \
        {iref_ratio_10u 0.9901 t_start 1.0099e-5 equilibria 1 started 1}
} -result {}

test startup-swapped-late "t_start 1.01 % late" -body {
    swapped_differences {t_start 1e-5 started 1} {t_start 1.0101e-5 started 1}
} -result {{t_start 1e-5, swapped 1.0101e-5}}

test startup-swapped-early "t_start 1.01 % early" -body {
    swapped_differences {t_start 1e-5 started 1} {t_start 0.9899e-5 started 1}
} -result {{t_start 1e-5, swapped 0.9899e-5}}

test startup-swapped-counts "started and equilibria must be equal in both orders" -body {
    list [swapped_differences {equilibria 1 started 1} {equilibria 2 started 0}] \
        [swapped_differences {equilibria 2 started 0} {equilibria 1 started 1}]
} -result {{{equilibria 1, swapped 2} {started 1, swapped 0}} {{equilibria 2, swapped 1} {started 0, swapped 1}}}

test startup-swapped-unsettled "a swapped run that has not settled has other figures" -body {
    swapped_differences {equilibria 1 started 1} {unsettled 1 started 0}
} -result {{equilibria in the committed run only} {started 1, swapped 0} {unsettled in the swapped run only}}

test startup-swapped-garbled "a figure that is no number" -body {
    swapped_differences {t_start 1e-5} {t_start soon}
} -returnCodes error -result "startup: t_start is 'soon', not a number"

test startup-swapped-timestep "a transient that stops on a too small time step is a failed run" -body {
    spice_problem [read_text [file join $cases startup_swapped_timestep.txt]]
} -result {doAnalyses: TRAN:  Timestep too small; time = 2.28251e-06, timestep = 6.25e-19: trouble with node "xdut1.s5"}

test startup-swapped-no-netlist "a run on a netlist that is not there fails" -body {
    swapped_run ff_m40 [file join $cases nothing.spice]
} -returnCodes error -result "startup: ngspice on nothing.spice at ff_m40: Error: Could not find include file [file join $cases nothing.spice]"

test startup-swapped-corner "a corner without a header" -body {
    swapped_run tt_27 [file join $root xschem ccii.spice]
} -returnCodes error -result "startup: no corner header for 'tt_27'"

foreach corner {ff_m40 fs_27} {
    test startup-swapped-$corner "the swapped netlist starts as the committed one at $corner" -body {
        set committed [file join $root xschem ccii.spice]
        swapped_differences [swapped_run $corner $committed] [swapped_run $corner [swapped_netlist $committed]]
    } -result {}
}

test startup-swapped-restored "the runs leave the ramps and starts of the bench as they were" -body {
    list $startup::ramps $startup::starts
} -result {{1u 1e-6 10u 10e-6 1m 1e-3} {zero full}}

cleanupTests
