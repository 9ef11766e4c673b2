# Results table of the conveyor in README.md

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root analysis results.tcl]

set cases [file join $root tests cases]
set script [file join $root analysis results.tcl]

# exit status and the last line the script prints
proc run_script {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex [split $output \n] end]
}

# Run on a values file of tests/cases with the small limits, into a fresh README. Returns
# the README's path and leaves the exit status and last line in ::last.
proc run_case {name values args} {
    set readme [file join [scratch results_$name] README.md]
    file copy [file join $::cases results_readme.md] $readme
    set ::last [run_script -values [file join $::cases $values] \
        -limits [file join $::cases results_limits.toml] -config [file join $::cases results_own.toml] \
        -readme $readme -commit abc1234 {*}$args]
    return $readme
}

# table lines of a README as a dict: row -> {limit worst where status}
proc table {readme} {
    set rows [dict create]
    foreach line [split [read_text $readme] \n] {
        if {![regexp {^\| `([^`]+)` \|(.*)\|$} $line -> row rest]} continue
        dict set rows $row [lmap cell [split $rest |] { string trim $cell }]
    }
    return $rows
}

proc row {readme name} { dict get [table $readme] $name }

# rows and formatting

test results-rows "conveyor rows with a bound, the specification's first" -body {
    lmap spec [results::rows [list [file join $cases results_limits.toml] [file join $cases results_own.toml]]] {
        dict get $spec name
    }
} -result {vx_vy_gain iz_ix_gain offset_sigma supply_current bw_voltage area psrr_50}

test results-rows-signoff "the rows of the committed specification and configuration" -body {
    lmap spec [results::rows [list [file join $root signoff acamp.limits.toml] [file join $root signoff acamp.toml]]] {
        dict get $spec name
    }
} -result {vx_vy_gain iz_ix_gain rx offset_sigma iz_ix_sigma supply_current offset_typical startup offset_corners bw_voltage bw_current area ix_low ix_high startup_slow noise_band_ecg psrr_50}

test results-spec-keys "every key of a spec table is read with its kind" -body {
    set spec [lindex [results::specs [file join $cases results_limits.toml]] 2]
    list [dict get $spec name] [dict get $spec samples] [dict get $spec corners] [dict get $spec max] [dict get $spec statistic]
} -result {offset_sigma 30.0 tt_27 0.002 sigma}

test results-quantity "figures with a unit prefix, ratios with five digits" -body {
    lmap {value unit} {0.0015429562660352301 V 0.00010979342232 A 57474200.0 Hz 1756.6 Ohm 1.8108640628e-05 V
        0.9871074 V/V 1.000096 A/A 42.41344 dB 40000 um2 0.0012541 1 9999.6 Ohm 0 V -1.2e-4 A} {
        results::text $value $unit
    }
} -result {{1.543 mV} {109.8 uA} {57.47 MHz} {1757 Ohm} {18.11 uV} {0.98711 V/V} {1.0001 A/A} {42.41 dB} {40000 um2} 0.0012541 {10 kOhm} {0 V} {-120 uA}}

test results-limit "limits in words" -body {
    lmap spec [results::rows [list [file join $cases results_limits.toml] [file join $cases results_own.toml]]] {
        results::limit $spec
    }
} -result {{at least 0.98 V/V} {0.99 to 1.01 A/A} {at most 2 mV} {at most 150 uA} {at least 5 MHz} {at most 40000 um2} {at least 60 dB}}

# just inside and just past each limit

test results-inside "every row just inside its limit is met" -body {
    set readme [run_case inside results_inside.csv]
    list $last [dict map {name cells} [table $readme] { lrange $cells 1 3 }]
} -result {{0 {results: 7 rows, 6 met, 0 missed, 1 not measured, written into README.md}} {vx_vy_gain {{0.9801 V/V} ss_125 {met (binding, schematic only)}} iz_ix_gain {{1.0099 A/A} ss_125 {met (binding, schematic only)}} offset_sigma {{1.99 mV} {tt_27, sigma of 30 samples} {met (binding, schematic only)}} supply_current {{149.9 uA} ss_125 {met (binding, schematic only)}} bw_voltage {{5.01 MHz} ss_125 {met (stretch, schematic only)}} area {{} {} {not measured (stretch)}} psrr_50 {{60.1 dB} ss_125 {met (stretch, schematic only)}}}}

test results-past "every row just past its limit is missed" -body {
    set readme [run_case past results_past.csv]
    list $last [dict map {name cells} [table $readme] { lrange $cells 1 3 }]
} -result {{0 {results: 7 rows, 0 met, 6 missed, 1 not measured, written into README.md}} {vx_vy_gain {{0.9799 V/V} ss_125 {missed (binding, schematic only)}} iz_ix_gain {{1.0101 A/A} ss_125 {missed (binding, schematic only)}} offset_sigma {{2.01 mV} {tt_27, sigma of 30 samples} {missed (binding, schematic only)}} supply_current {{150.1 uA} ss_125 {missed (binding, schematic only)}} bw_voltage {{4.99 MHz} ss_125 {missed (stretch, schematic only)}} area {{} {} {not measured (stretch)}} psrr_50 {{59.9 dB} ss_125 {missed (stretch, schematic only)}}}}

test results-low-inside "a row with both limits, just above its lower one" -body {
    lrange [row [run_case low_inside results_low_inside.csv] iz_ix_gain] 1 3
} -result {{0.9901 A/A} ss_125 {met (binding, schematic only)}}

test results-low-past "a row with both limits, just below its lower one" -body {
    lrange [row [run_case low_past results_low_past.csv] iz_ix_gain] 1 3
} -result {{0.9899 A/A} ss_125 {missed (binding, schematic only)}}

test results-at-limit "a figure equal to its limit is met" -body {
    set readme [run_case at_limit results_at_limit.csv]
    list [lindex [row $readme vx_vy_gain] 3] [lindex [row $readme supply_current] 3]
} -result {{met (binding, schematic only)} {met (binding, schematic only)}}

# the worst of two corners, in either order

foreach order {ab ba} {
    test results-order-$order "the worst corner is picked with the corners in order $order" -body {
        dict map {name cells} [table [run_case order_$order results_order_$order.csv]] { lrange $cells 1 2 }
    } -result {vx_vy_gain {{0.9871 V/V} ss_125} iz_ix_gain {{0.9905 A/A} ss_125} offset_sigma {{1.543 mV} {tt_27, sigma of 30 samples}} supply_current {{109.8 uA} ss_125} bw_voltage {{57.47 MHz} ss_125} area {{} {}} psrr_50 {{42.4 dB} ss_125}}
}

test results-both-limits "with both limits the least margin wins, not the greatest figure" -body {
    set spec [dict create name iz_ix_gain min 0.99 max 1.01]
    set figures [dict create iz_ix_gain [dict create schematic [dict create tt_27 1.0093 ss_125 0.9905 ff_125 1.0]]]
    dict get [results::worst $spec $figures] where
} -result ss_125

# other netlists and missing figures

test results-layout "figures on both netlists name the worst one's netlist" -body {
    lrange [row [run_case layout results_layout.csv] supply_current] 1 3
} -result {{120 uA} {ss_125 (layout)} {met (binding, schematic and layout)}}

test results-not-measured "a figure not measured is counted, a row without figures is not measured" -body {
    set readme [run_case not_measured results_not_measured.csv]
    list [lrange [row $readme supply_current] 1 3] [lrange [row $readme bw_voltage] 1 3] [lrange [row $readme psrr_50] 1 3]
} -result {{{72.4 uA} tt_27 {met, 1 figure not measured (binding, schematic only)}} {{} {} {not measured (stretch)}} {{} {} {not measured (stretch)}}}

# the committed sign-off figures of 717ebd0

test results-717ebd0 "the table of the sign-off figures of 717ebd0" -body {
    set readme [file join [scratch results_717ebd0] README.md]
    file copy [file join $cases results_readme.md] $readme
    set status [run_script -values [file join $root tests fixtures values_717ebd0.csv] -readme $readme \
        -commit 717ebd0 -command "env HOME= bash .ci/run"]
    set rows [table $readme]
    list $status {*}[lmap name {vx_vy_gain rx supply_current offset_corners noise_band_ecg psrr_50 area} {
        list $name {*}[lrange [dict get $rows $name] 1 3]
    }]
} -result {{0 {results: 17 rows, 12 met, 3 missed, 2 not measured, written into README.md}} {vx_vy_gain {0.98711 V/V} fs_m40 {met (binding, schematic only)}} {rx {1757 Ohm} ss_125 {met (binding, schematic only)}} {supply_current {109.8 uA} ff_125 {met (binding, schematic only)}} {offset_corners {96.64 mV} sf_125 {missed (stretch, schematic only)}} {noise_band_ecg {18.11 uV} ff_125 {missed (stretch, schematic only)}} {psrr_50 {42.41 dB} ss_m40 {missed (stretch, schematic only)}} {area {} {} {not measured (stretch)}}}

# the README

test results-splice "only the lines between the markers change, and a second run changes nothing" -body {
    set readme [run_case splice results_inside.csv -command "env HOME= bash .ci/run"]
    set first [read_text $readme]
    run_script -values [file join $cases results_inside.csv] -limits [file join $cases results_limits.toml] \
        -config [file join $cases results_own.toml] -readme $readme -commit abc1234 -command "env HOME= bash .ci/run"
    set lines [split $first \n]
    list [lrange $lines 0 4] [lrange $lines end-6 end-1] [lindex $lines end-7] [expr {[read_text $readme] eq $first}]
} -result {{{# Test} {} {The design in a sentence.} {} {<!-- begin results table, written by analysis/results.tcl -->}} {{} {<!-- end results table -->} {} {## Set-up} {} {Text after the table.}} {Figures of `env HOME= bash .ci/run` at commit abc1234 (table written by analysis/results.tcl).} 1}

foreach {name message} {
    no_markers   "README.md holds the marker '<!-- begin results table, written by analysis/results.tcl -->' 0 times, not once"
    doubled      "README.md holds the marker '<!-- begin results table, written by analysis/results.tcl -->' 2 times, not once"
    doubled_end  "README.md holds the marker '<!-- end results table -->' 2 times, not once"
    no_end       "README.md holds the marker '<!-- end results table -->' 0 times, not once"
    reversed     "README.md: the end marker stands before the begin marker"
    inline       "README.md line 3: the marker '<!-- begin results table, written by analysis/results.tcl -->' is not on a line of its own"
} {
    test results-readme-$name "README $name fails and is left as it was" -body {
        set readme [file join [scratch results_readme_$name] README.md]
        file copy [file join $cases results_readme_$name.md] $readme
        set before [read_text $readme]
        set status [run_script -values [file join $cases results_inside.csv] -limits [file join $cases results_limits.toml] \
            -config [file join $cases results_own.toml] -readme $readme -commit abc1234]
        list $status [expr {[read_text $readme] eq $before}] [glob -nocomplain -directory [file dirname $readme] *.new]
    } -result [list [list 1 "results: FAIL, $message"] 1 {}]
}

test results-readme-missing "a README that is not there fails" -body {
    set readme [file join [scratch results_readme_missing] README.md]
    list [run_script -values [file join $cases results_inside.csv] -limits [file join $cases results_limits.toml] \
        -config [file join $cases results_own.toml] -readme $readme -commit abc1234] [file exists $readme]
} -result [list [list 1 "results: FAIL, no README [file join $root build test results_readme_missing README.md]"] 0]

# input that cannot be read fails, and the README stays as it was

proc failing_case {name args} {
    set readme [file join [scratch results_$name] README.md]
    file copy [file join $::cases results_readme.md] $readme
    set status [run_script -readme $readme -commit abc1234 {*}$args]
    list $status [expr {[read_text $readme] eq [read_text [file join $::cases results_readme.md]]}]
}

test results-garbled-values "a figure that is not a number fails" -body {
    failing_case garbled_values -values [file join $cases results_garbled.csv] \
        -limits [file join $cases results_limits.toml] -config [file join $cases results_own.toml]
} -result {{1 {results: FAIL, values: results_garbled.csv line 5: '109.8u' is not a number}} 1}

test results-no-values "a values file that is not there fails" -body {
    failing_case no_values -values [file join $cases results_none.csv] \
        -limits [file join $cases results_limits.toml] -config [file join $cases results_own.toml]
} -result [list [list 1 "results: FAIL, values: no file [file join $cases results_none.csv]"] 1]

test results-no-limits "a limits file that is not there fails" -body {
    failing_case no_limits -values [file join $cases results_inside.csv] \
        -limits [file join $cases results_none.toml] -config [file join $cases results_own.toml]
} -result [list [list 1 "results: FAIL, no spec file [file join $cases results_none.toml]"] 1]

foreach {name message} {
    garbled      "results_garbled.toml line 8: unparsed line in a \[\[spec\]\] table: max 150e-6"
    unknown_key  "results_unknown_key.toml line 8: unknown key mx in a \[\[spec\]\] table"
    string_bound "results_string_bound.toml line 8: max is a string, not a number"
    twice        "row supply_current is given twice in results_limits.toml and results_twice.toml"
} {
    test results-toml-$name "a configuration with $name fails" -body {
        failing_case toml_$name -values [file join $cases results_inside.csv] \
            -limits [file join $cases results_limits.toml] -config [file join $cases results_$name.toml]
    } -result [list [list 1 "results: FAIL, $message"] 1]
}

test results-usage "an unknown option fails" -body {
    run_script -value x
} -result {1 {results: FAIL, usage: results.tcl ?-values FILE? ?-limits FILE? ?-config FILE? ?-readme FILE? ?-commit ID? ?-command TEXT?}}

# the commit named without -commit

test results-commit "HEAD's short hash, marked dirty for a change to a tracked file other than README.md" -body {
    set folder [scratch results_git]
    set git [list git -C $folder -c user.name=tests -c user.email=tests@localhost]
    exec {*}$git init -q
    foreach file {README.md notes.txt} {
        set f [open [file join $folder $file] w]
        puts $f one
        close $f
    }
    exec {*}$git add README.md notes.txt
    exec {*}$git commit -q -m one
    set head [exec git -C $folder rev-parse --short HEAD]
    set clean [results::commit $folder]
    set f [open [file join $folder README.md] a]
    puts $f two
    close $f
    set readme_only [results::commit $folder]
    set f [open [file join $folder notes.txt] a]
    puts $f two
    close $f
    set dirty [results::commit $folder]
    list [expr {$clean eq $head}] [expr {$readme_only eq $head}] [expr {$dirty eq "$head-dirty"}]
} -result {1 1 1}

test results-no-git "no -commit outside a git work tree fails" -body {
    set folder [scratch results_no_git]
    set env(GIT_CEILING_DIRECTORIES) [file dirname $folder]
    set code [catch {results::commit $folder} message]
    unset env(GIT_CEILING_DIRECTORIES)
    list $code [string match "no -commit given and git names none: *" $message]
} -result {1 1}

cleanupTests
