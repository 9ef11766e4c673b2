# CACE datasheet and corner library written from the specification

package require tcltest
package require yaml
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set cases [file join $root tests cases]
set script [file join $root analysis cace_datasheet.tcl]

# exit status and last line of a run writing into build/test/cace_datasheet/NAME
proc run_script {name args} {
    set out [scratch cace_datasheet/$name]
    set status [catch {exec [info nameofexecutable] $::script -out $out {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex [split $output \n] end]
}

# the datasheet a run wrote, parsed
proc sheet {name} {
    yaml::yaml2dict -file [file join $::root build test cace_datasheet $name ccii.yaml]
}

# a configuration that includes the limits case cace_datasheet_NAME.toml
proc config_of {name} {
    set file [file join $::root build test cace_datasheet config_$name.toml]
    file mkdir [file dirname $file]
    set f [open $file w]
    puts $f "include = \"tests/cases/cace_datasheet_$name.toml\"\nname = \"acamp\""
    close $f
    return $file
}

test cace-datasheet-limits "the limits of the specification stand in the datasheet" -body {
    run_script limits
    set parameters [dict get [sheet limits] parameters]
    list [dict get $parameters supply_current spec idd maximum value] \
        [dict get $parameters vx_vy_gain spec gain_1k minimum value] \
        [dict get $parameters iz_ix_gain spec gain_1k minimum value] [dict get $parameters iz_ix_gain spec gain_1k maximum value] \
        [dict get $parameters supply_current_vdd spec idd maximum value] \
        [dict get $parameters offset_mc spec offset_sigma maximum value] \
        [dict get $parameters iz_ix_mc spec iz_ix_sigma maximum value] \
        [dict get $parameters supply_current conditions] [dict get $parameters supply_current_vdd conditions]
} -result {0.00015 0.98 0.99 1.01 0.00015 0.002 0.005 {corner {enumerate {tt ss ff sf fs}} temperature {enumerate {27 -40 125}}} {vdd {enumerate {3.0 3.6}}}}

test cace-datasheet-only-mc "-only mc writes the Monte Carlo parameters alone" -body {
    run_script only_mc -only mc -samples 3
    set parameters [dict get [sheet only_mc] parameters]
    list [dict keys $parameters] [dict get $parameters offset_mc conditions iterations enumerate] \
        [dict get $parameters offset_mc tool ngspice variables] [dict get $parameters iz_ix_mc tool ngspice variables]
} -result {{offset_mc iz_ix_mc} {1 2 3} {offset {} {} {} {}} {{} gain_1k {} {}}}

test cace-datasheet-typical "-corners typical writes no supply points and no corner or temperature conditions" -body {
    run_script typical -corners typical
    set parameters [dict get [sheet typical] parameters]
    set conditions [dict create]
    dict for {name parameter} $parameters {
        if {[dict exists $parameter conditions]} { dict set conditions $name [dict get $parameter conditions] }
    }
    list [dict keys $parameters] [dict keys $conditions] \
        [lsort -unique [lmap {name condition} $conditions { dict exists $condition temperature }]] \
        [lsort -unique [lmap {name condition} $conditions { dict get $condition corner }]]
} -result {{vx_vy_gain rx iz_ix_gain supply_current noise noise_half psrr offset_mc iz_ix_mc} {offset_mc iz_ix_mc} 0 {{typical tt_mismatch}}}

test cace-datasheet-pass "a limits case of two processes at two temperatures" -body {
    set written [run_script pass -config [config_of pass]]
    set out [file join $root build test cace_datasheet pass]
    set library [split [read_text [file join $out corners.spice]] \n]
    list $written [dict get [sheet pass] parameters vx_vy_gain conditions] \
        [lsearch -all -inline $library ".lib *"] [lsearch -all -inline $library "*RES*"]
} -result [list [list 0 "cace_datasheet: wrote [file join $root build test cace_datasheet pass ccii.yaml]"] \
    {corner {enumerate {tt ss}} temperature {enumerate {27 -40}}} \
    {{.lib tt} {.lib cornerMOSlv.lib mos_tt} {.lib cornerMOShv.lib mos_tt} {.lib cornerRES.lib res_typ} {.lib cornerCAP.lib cap_typ} {.lib cornerHBT.lib hbt_typ} {.lib cornerDIO.lib dio_tt} {.lib ss} {.lib cornerMOSlv.lib mos_ss} {.lib cornerMOShv.lib mos_ss} {.lib cornerRES.lib res_wcs} {.lib cornerCAP.lib cap_typ} {.lib cornerHBT.lib hbt_typ} {.lib cornerDIO.lib dio_tt} {.lib tt_mismatch} {.lib cornerMOSlv.lib mos_tt_mismatch} {.lib cornerMOShv.lib mos_tt_mismatch} {.lib cornerRES.lib res_typ_mismatch} {.lib cornerCAP.lib cap_typ_mismatch} {.lib cornerHBT.lib hbt_typ_mismatch} {.lib cornerDIO.lib dio_tt}} \
    {{.lib cornerRES.lib res_typ} {.lib cornerRES.lib res_wcs} {.lib cornerRES.lib res_typ_mismatch}}]

# corner sets that CACE cannot run as a product of its conditions
foreach {name message} {
    not_product "3 corners are not every process (tt, ss) at every temperature (27, -40)"
    rppd        "cace_datasheet_rppd.toml line 11: rppd corner wcs at tt, where another corner has typ"
    misnamed    "cace_datasheet_misnamed.toml line 25: corner ss_40 is not named ss_m40"
    supplies    "the corners stand at 2 supplies, not one"
} {
    test cace-datasheet-$name "corner case $name fails" -body {
        run_script $name -config [config_of $name]
    } -result [list 1 "cace_datasheet: FAIL, cace: $message"]
}

foreach {name arguments message} {
    samples {-samples 1}     "-samples must be a whole number of 2 or more, not 1"
    corners {-corners bad}   "-corners takes all or typical, not bad"
    only    {-only dc}       "cace: -only takes all or mc, not dc"
    unknown {-sample 30}     "unknown option -sample"
} {
    test cace-datasheet-usage-$name "option $arguments fails" -body {
        run_script usage_$name {*}$arguments
    } -result [list 1 "cace_datasheet: FAIL, $message"]
}

cleanupTests
