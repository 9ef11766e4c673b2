# Structure check on synthetic layouts from tests/cases/structure_cases.py

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# PYTHON_EXE is the Python that carries the klayout module
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} { set python $env(PYTHON_EXE) }
set check [file join $root checks structure.py]

# Run a program; returns its exit status (-1 when it could not start or was killed) and output.
proc run_program {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status -1
        lassign [dict get $options -errorcode] kind pid code
        if {$kind eq "CHILDSTATUS"} { set status $code }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

proc structure {args} {
    run_program $::python $::check --gds $::case_dir --schematic $::case_dir {*}$args
}

set case_dir [scratch structure_cases]
set generated [run_program $python [file join $root tests cases structure_cases.py] $case_dir]

test structure-klayout "the Python in PYTHON_EXE imports klayout.db" -body {
    run_program $python -c "import klayout.db"
} -result {0 {}}

test structure-generator "the case generator runs to its end" -body {
    lassign $generated status output
    list $status [string match "structure_cases: * cases in *" [lindex [split $output \n] end]]
} -result {0 1}

test structure-generator-usage "the case generator refuses a call without its folder" -body {
    lassign [run_program $python [file join $root tests cases structure_cases.py]] status output
    list $status [string match "*usage: structure_cases.py OUTDIR*" $output]
} -result {2 1}

# Name, verdict, and patterns that each must match the verdict's summary or one of its reasons.
# A ring must carry the devices' body net and tie their own well, and A A B B is a matched pair
# whose centroids lie 2.2 um apart, so those three cases must fail too.
set structure_cases {
    {pair_good PASS {"6 elements, 1 matched sets, worst centroid distance 0.0000 um, 1 rows ended by dummies, 1 rings"}}
    {pair_ring_gap FAIL {"no closed p+ ring around the NMOS fingers (6 of them*"}}
    {pair_ring_three_sides FAIL {"the p+ ring around * has no contact on its top side"}}
    {pair_ring_unlabelled FAIL {"the p+ ring around * is tied to no labelled net"}}
    {pair_ring_on_drain FAIL {"*p+ ring*"}}
    {pair_no_dummy_left FAIL {"no end dummy left of the matched fingers in the row at y = 0.500 um"}}
    {pair_no_dummy_right FAIL {"no end dummy right of the matched fingers in the row at y = 0.500 um"}}
    {pair_dummy_far FAIL {"no end dummy left of the matched fingers*"}}
    {pair_dummy_out_5nm PASS {"*1 rows ended by dummies*"}}
    {pair_dummy_out_10nm FAIL {"no end dummy left of the matched fingers*"}}
    {pair_shift_b_5nm FAIL {"centroids of XMA and XMB differ by (0.0050, 0.0000) um, not on one grid point"}}
    {pair_shift_b_5nm_ba FAIL {"centroids of XMA and XMB differ by (0.0050, 0.0000) um, not on one grid point"}}
    {pair_shift_a_5nm FAIL {"centroids of XMA and XMB differ by (0.0050, 0.0000) um, not on one grid point"}}
    {pair_shift_a_5nm_ba FAIL {"centroids of XMA and XMB differ by (0.0050, 0.0000) um, not on one grid point"}}
    {pair_shift_b_3nm FAIL {"centroids of XMA and XMB differ by (0.0030, 0.0000) um, not on one grid point"}}
    {pair_shift_b_2nm PASS {"*worst centroid distance 0.0020 um*"}}
    {pair_side_by_side FAIL {"centroids of XMA and XMB differ by*"}}
    {trio_shift_b2_c5 FAIL {
        "*worst centroid distance 0.0050 um*"
        "centroids of XMA and XMC differ by (0.0050, 0.0000) um*"
        "centroids of XMB and XMC differ by (0.0030, 0.0000) um*"}}
    {trio_shift_b5_c2 FAIL {
        "*worst centroid distance 0.0050 um*"
        "centroids of XMA and XMB differ by (0.0050, 0.0000) um*"
        "centroids of XMB and XMC differ by (0.0030, 0.0000) um*"}}
    {pmos_good PASS {"*1 matched sets*1 rows ended by dummies, 1 rings"}}
    {pmos_no_nring FAIL {"no closed n-well ring around the PMOS fingers (6 of them*"}}
    {pmos_well_island FAIL {"*n-well ring*"}}
    {iso_good PASS {"*1 matched sets*1 rows ended by dummies, 2 rings"}}
    {iso_no_nring FAIL {"no closed n-well ring around the isolated p-well fingers*"}}
    {res_good PASS {"6 elements, 1 matched sets, worst centroid distance 0.0000 um, 1 rows ended by dummies, 0 rings"}}
    {res_no_dummy FAIL {"no end dummy left of the matched fingers*"}}
    {bad_no_gds FAIL {"no layout *bad_no_gds.gds"}}
    {bad_garbled_gds FAIL {"cannot read *bad_garbled_gds.gds: *"}}
    {bad_no_schematic FAIL {"no schematic *bad_no_schematic.spice"}}
    {bad_resistor_line FAIL {"*bad_resistor_line.spice:*: cannot parse 'R1 a b 1k'"}}
    {bad_bogus_line FAIL {"*bad_bogus_line.spice:*: cannot parse 'bogus'"}}
    {bad_other_subckt FAIL {"*bad_other_subckt.spice: no subcircuit bad_other_subckt"}}
    {bad_other_cell FAIL {"*bad_other_cell.gds has no cell bad_other_cell"}}
    {bad_ring_only FAIL {"no transistor or resistor found in *bad_ring_only.gds"}}
    {bad_unmatched FAIL {
        "hv_nmos finger at * with gate GB between S and DB matches no schematic device"
        "schematic device XMB has no finger in the layout"}}
}

# Verdict of one cell from the check's output: the word, and the summary followed by the reasons.
proc verdict {output cell} {
    set word ""
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^structure: (\S+): (PASS|FAIL) \((.*)\)$} $line -> name found summary] && $name eq $cell} {
            set word $found
            lappend lines $summary
        } elseif {$word ne "" && [regexp {^structure:   (.*)$} $line -> reason]} {
            lappend lines $reason
        } elseif {$word ne ""} {
            break
        }
    }
    list $word $lines
}

foreach entry $structure_cases {
    lassign $entry name outcome patterns
    test structure-$name "structure $outcome: $name" -body {
        lassign [structure $name] status output
        if {[string match "*Traceback*" $output] || [string match "*check crashed*" $output]} {
            return "crashed: $output"
        }
        lassign [verdict $output $name] word lines
        set matched [lmap pattern $patterns {
            expr {[lsearch -glob $lines $pattern] >= 0 ? $pattern : [continue]}
        }]
        list $word $status [expr {[llength $matched] == [llength $patterns] ? $patterns : $lines}]
    } -result [list $outcome [expr {$outcome eq "FAIL"}] $patterns]
}

# the last line and the exit status of a run over several cells
proc last_line {cells} {
    lassign [structure {*}$cells] status output
    list $status [lindex [split [string trim $output] \n] end]
}

test structure-count-pass-fail "a passing cell, then a failing one" -body {
    last_line {pair_good pair_ring_gap}
} -result {1 {structure: 2 cells, 1 passed, 1 failed}}

test structure-count-fail-pass "a failing cell, then a passing one" -body {
    last_line {pair_ring_gap pair_good}
} -result {1 {structure: 2 cells, 1 passed, 1 failed}}

test structure-count-pass "two passing cells" -body {
    last_line {pair_good res_good}
} -result {0 {structure: 2 cells, 2 passed, 0 failed}}

test structure-count-bad "a cell that cannot be checked counts as failed" -body {
    last_line {bad_no_gds pair_good bad_garbled_gds}
} -result {1 {structure: 3 cells, 1 passed, 2 failed}}

test structure-count-verdicts "one verdict line a cell, in the order given" -body {
    lassign [structure pair_ring_gap pair_good bad_no_gds] status output
    lmap line [split $output \n] {
        expr {[regexp {^structure: (\S+): (PASS|FAIL) } $line -> name word] ? "$name $word" : [continue]}
    }
} -result {{pair_ring_gap FAIL} {pair_good PASS} {bad_no_gds FAIL}}

test structure-no-cell "a call without a cell fails" -body {
    lassign [structure] status output
    list [expr {$status != 0}] [string match "*cells, * passed*" $output]
} -result {1 0}

test structure-grid "a 2 nm centroid offset fails on a 4 nm grid" -body {
    lassign [structure --grid 0.004 pair_shift_b_2nm] status output
    list $status [lindex [verdict $output pair_shift_b_2nm] 0]
} -result {1 FAIL}

# The conveyor drawn by its generator, and copies with one end dummy or one ring cut out
set ccii_dir [scratch structure_ccii]
set ccii_built [run_program env ACAMP_GDS=$ccii_dir magic -dnull -noconsole -rcfile $magicrc \
    [file join $root layout cells ccii.tcl] < /dev/null]
set ccii_netlist [run_program tclsh [file join $root xschem netlist.tcl] -subckt [file join $root xschem ccii.sch] \
    [file join $ccii_dir ccii.spice]]
set ccii_copies [run_program $python [file join $root tests cases structure_ccii.py] [file join $ccii_dir ccii.gds] $ccii_dir]
foreach copy {ccii_no_dummy ccii_no_ring} {
    catch {file copy -force [file join $ccii_dir ccii.spice] [file join $ccii_dir $copy ccii.spice]}
}

proc structure_ccii {folder} {
    lassign [run_program $::python $::check --gds $folder --schematic $folder ccii] status output
    list $status [verdict $output ccii]
}

test structure-ccii-built "the conveyor's layout, its schematic netlist and the two copies are made" -body {
    list [lindex $ccii_built 0] [lindex $ccii_netlist 0] [lindex $ccii_copies 0]
} -result {0 0 0}

test structure-ccii "the conveyor passes" -body {
    lassign [structure_ccii $ccii_dir] status found
    lassign $found word lines
    list $status $word [string match "* matched sets, worst centroid distance 0.0000 um, * rows ended by dummies, * rings" [lindex $lines 0]]
} -result {0 PASS 1}

test structure-ccii-no-dummy "the conveyor with the end dummy left of the Z mirror's first finger cut out fails" -body {
    lassign [structure_ccii [file join $ccii_dir ccii_no_dummy]] status found
    lassign $found word lines
    list $status $word [llength [lsearch -all -glob $lines "no end dummy left of the matched fingers in the row at y = *"]]
} -result {1 FAIL 1}

test structure-ccii-no-ring "the conveyor with the p+ ring round the NMOS Z mirror cut out fails" -body {
    lassign [structure_ccii [file join $ccii_dir ccii_no_ring]] status found
    lassign $found word lines
    list $status $word [llength [lsearch -all -glob $lines "no closed p+ ring around the NMOS fingers (32 of them, *"]]
} -result {1 FAIL 1}

cleanupTests
