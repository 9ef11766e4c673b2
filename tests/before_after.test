# Before-and-after table of the conveyor's design note, and the layout picture

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root analysis before_after.tcl]

set cases [file join $root tests cases]
set script [file join $root analysis before_after.tcl]

# exit status and the last line the script prints
proc run_script {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex [split $output \n] end]
}

# Run on two values files of tests/cases with the small configuration, into a fresh note.
# Returns the note's path and leaves the exit status and last line in ::last.
proc run_case {name schematic extracted args} {
    set doc [file join [scratch before_after_$name] ccii.md]
    file copy [file join $::cases before_after_doc.md] $doc
    set ::last [run_script -schematic [file join $::cases $schematic] -extracted [file join $::cases $extracted] \
        -config [file join $::cases before_after_own.toml] -doc $doc -commit abc1234 {*}$args]
    return $doc
}

# table lines of a note as a dict: row -> {kind bound schematic where extracted where change}
proc table {doc} {
    set rows [dict create]
    foreach line [split [read_text $doc] \n] {
        if {![regexp {^\| `([^`]+)` \|(.*)\|$} $line -> row rest]} continue
        dict set rows $row [lmap cell [split $rest |] { string trim $cell }]
    }
    return $rows
}

proc row {doc name} { dict get [table $doc] $name }

# rows

test before_after-rows "conveyor rows only, binding first, then the specification's stretch rows, then our own" -body {
    lmap row [before_after::rows [file join $cases before_after_own.toml]] { list [lindex $row 1] [dict get [lindex $row 0] name] }
} -result {{binding vx_vy_gain} {binding iz_ix_gain} {binding offset_sigma} {binding supply_current} {stretch bw_voltage} {stretch area} {stretch noise_band} {own psrr_50} {own psrr_1k}}

test before_after-rows-signoff "the committed configuration and the limits file it includes" -body {
    set rows [before_after::rows [file join $root signoff acamp.toml]]
    list [llength $rows] [lmap row [lrange $rows 0 8] { dict get [lindex $row 0] name }] [lindex $rows end 1]
} -result {33 {vx_vy_gain iz_ix_gain rx offset_sigma iz_ix_sigma supply_current offset_typical startup offset_corners} own}

test before_after-no-include "a configuration that includes no limits file fails" -body {
    set doc [file join [scratch before_after_no_include] ccii.md]
    file copy [file join $cases before_after_doc.md] $doc
    run_script -schematic [file join $cases before_after_schematic.csv] -extracted [file join $cases before_after_extracted.csv] \
        -config [file join $cases before_after_no_include.toml] -doc $doc -commit abc1234
} -result {1 {before_after: FAIL, before_after_no_include.toml includes 0 limits files, not one}}

# the table, with figures just inside on the schematic and just past on the extracted netlist

test before_after-table "figures just inside and just past each bound" -body {
    set doc [run_case table before_after_schematic.csv before_after_extracted.csv]
    list $last {*}[dict values [dict map {name cells} [table $doc] { list $name {*}$cells }]]
} -result {{0 {before_after: 9 rows, written into ccii.md}} {vx_vy_gain binding {at least 0.98 V/V} {0.9801 V/V} ss_125 {0.9799 V/V (missed)} ss_125 {-0.0002 V/V}} {iz_ix_gain binding {0.99 to 1.01 A/A} {0.9901 A/A} ss_125 {1.0101 A/A (missed)} tt_27 {+0.02 A/A}} {offset_sigma binding {at most 2 mV} {1.99 mV} {tt_27, sigma of 30 samples} {2.01 mV (missed)} {tt_27, sigma of 30 samples} {+20 uV}} {supply_current binding {at most 150 uA} {149.9 uA} ss_125 {150.1 uA (missed)} ss_125 {+200 nA}} {bw_voltage stretch {at least 5 MHz} {5.01 MHz} ss_125 {not measured} {} {}} {area stretch {at most 40000 um2} {not measured} {} {38000 um2} - {}} {noise_band stretch none {3.1 uV to 4 uV} {tt_27 to ss_125} {3.2 uV to 4.1 uV} {tt_27 to ss_125} {least +100 nV, greatest +100 nV}} {psrr_50 own {at least 60 dB} {60.1 dB} ss_125 {59.9 dB (missed)} ss_125 {-0.2 dB}} {psrr_1k own none {64 dB to 67.9 dB} {tt_27 to ss_125} {63.5 dB to 67 dB} {tt_27 to ss_125} {least -0.5 dB, greatest -0.9 dB}}}

test before_after-low-past "a row with both bounds, just below its lower one" -body {
    lrange [row [run_case low_past before_after_schematic.csv before_after_low_past.csv] iz_ix_gain] 4 6
} -result {{0.9899 A/A (missed)} ss_125 {-0.0002 A/A}}

test before_after-unmeasured "a corner without a figure is counted, a row without any is not measured" -body {
    set doc [run_case unmeasured before_after_schematic.csv before_after_unmeasured.csv]
    list [lrange [row $doc supply_current] 4 5] [lrange [row $doc bw_voltage] 4 6]
} -result {{{72.4 uA (1 corner not measured)} tt_27} {{not measured} {} {}}}

# the worst of two corners, and the least and greatest, in either order

foreach order {ab ba} {
    test before_after-order-$order "the worst corner is picked with the corners in order $order" -body {
        set doc [run_case order_$order before_after_order_$order.csv before_after_order_$order.csv]
        lmap name {iz_ix_gain supply_current noise_band} { list $name {*}[lrange [row $doc $name] 2 6] }
    } -result {{iz_ix_gain {0.9905 A/A} ss_125 {0.9903 A/A} ss_125 {-0.0002 A/A}} {supply_current {109.8 uA} ss_125 {120 uA} tt_27 {+10.2 uA}} {noise_band {3.1 uV to 4 uV} {tt_27 to ss_125} {3.3 uV to 4.2 uV} {ss_125 to tt_27} {least +200 nV, greatest +200 nV}}}
}

test before_after-both-bounds "with both bounds the least margin wins, not the greatest figure" -body {
    set spec [dict create name iz_ix_gain min 0.99 max 1.01]
    dict get [before_after::figure $spec [dict create tt_27 1.0093 ss_125 0.9905 ff_125 1.0]] where
} -result ss_125

# which netlist comes from which file

test before_after-both-netlists "schematic rows from the first file, extracted rows from the second" -body {
    lrange [row [run_case both before_after_both_first.csv before_after_both_second.csv] supply_current] 2 6
} -result {{70 uA} tt_27 {100 uA} tt_27 {+30 uA}}

test before_after-no-side "a file without a conveyor figure on its netlist fails" -body {
    run_case no_side before_after_schematic.csv before_after_schematic.csv
    set last
} -result {1 {before_after: FAIL, values: tests/cases/before_after_schematic.csv holds no conveyor figure on the extracted netlist}}

test before_after-configured "a figure on an unknown netlist fails" -body {
    run_case configured before_after_schematic.csv before_after_configured.csv
    set last
} -result {1 {before_after: FAIL, values: tests/cases/before_after_configured.csv holds supply_current on the netlist 'configured', which is neither schematic nor extracted}}

# input that cannot be read fails, and the note stays as it was

foreach {name schematic extracted message} [list \
    garbled before_after_schematic.csv before_after_garbled.csv \
        "values: before_after_garbled.csv line 3: '109.8u' is not a number" \
    missing before_after_schematic.csv before_after_none.csv \
        "values: no file [file join $cases before_after_none.csv]"] {
    test before_after-$name "a $name values file fails and leaves the note" -body {
        set doc [run_case $name $schematic $extracted]
        list $last [expr {[read_text $doc] eq [read_text [file join $cases before_after_doc.md]]}]
    } -result [list [list 1 "before_after: FAIL, $message"] 1]
}

test before_after-usage "an unknown option fails" -body {
    run_script -values x
} -result {1 {before_after: FAIL, usage: before_after.tcl ?-schematic FILE? ?-extracted FILE? ?-config FILE? ?-doc FILE? ?-commit ID?}}

# the note

test before_after-splice "only the lines between the markers change, and a second run changes nothing" -body {
    set doc [run_case splice before_after_schematic.csv before_after_extracted.csv]
    set first [read_text $doc]
    run_script -schematic [file join $cases before_after_schematic.csv] -extracted [file join $cases before_after_extracted.csv] \
        -config [file join $cases before_after_own.toml] -doc $doc -commit abc1234
    set lines [split $first \n]
    list [lrange $lines 0 6] [lrange $lines end-8 end] [expr {[read_text $doc] eq $first}]
} -result [list {{# Test} {} {The design in a sentence.} {} {## Before and after extraction} {} {<!-- before_after: begin -->}} \
    [list "" "Schematic figures from `tests/cases/before_after_schematic.csv` and extracted figures from `tests/cases/before_after_extracted.csv`, at commit abc1234 (table written by analysis/before_after.tcl)." "" "<!-- before_after: end -->" "" "## Open points" "" "Text after the table." ""] 1]

foreach {name message} {
    no_begin    "ccii.md holds the marker '<!-- before_after: begin -->' 0 times, not once"
    doubled     "ccii.md holds the marker '<!-- before_after: begin -->' 2 times, not once"
    no_end      "ccii.md holds the marker '<!-- before_after: end -->' 0 times, not once"
    doubled_end "ccii.md holds the marker '<!-- before_after: end -->' 2 times, not once"
    reversed    "ccii.md: the end marker stands before the begin marker"
    inline      "ccii.md line 3: the marker '<!-- before_after: begin -->' is not on a line of its own"
} {
    test before_after-doc-$name "a note with markers $name fails and is left as it was" -body {
        set doc [file join [scratch before_after_doc_$name] ccii.md]
        file copy [file join $cases before_after_doc_$name.md] $doc
        set before [read_text $doc]
        set status [run_script -schematic [file join $cases before_after_schematic.csv] \
            -extracted [file join $cases before_after_extracted.csv] -config [file join $cases before_after_own.toml] \
            -doc $doc -commit abc1234]
        list $status [expr {[read_text $doc] eq $before}] [glob -nocomplain -directory [file dirname $doc] *.new]
    } -result [list [list 1 "before_after: FAIL, $message"] 1 {}]
}

# Two rows of the committed sign-off figures of 717ebd0 against extracted figures made up for
# this test. The expected cells were worked out by reading both files: rx is greatest at
# ss_125 on both (1756.579 and 1890.4 Ohm, 133.821 Ohm apart), and vy_low runs from
# 0.8650411 V at fs_m40 to 1.178111 V at sf_125 on the schematic and from 0.8801 V to
# 1.1903 V at the same corners on the extracted netlist (ends 15.06 mV and 12.19 mV up).

test before_after-717ebd0 "rx and vy_low of 717ebd0, compared with the files by hand" -body {
    set doc [file join [scratch before_after_717ebd0] ccii.md]
    file copy [file join $cases before_after_doc.md] $doc
    set status [run_script -schematic [file join $root tests fixtures values_717ebd0.csv] \
        -extracted [file join $cases before_after_717ebd0_layout.csv] -doc $doc -commit 717ebd0]
    set lines [split [read_text $doc] \n]
    list $status [lsearch -inline $lines "| `rx` *"] [lsearch -inline $lines "| `vy_low` *"] [lsearch -inline $lines "| `vx_vy_gain` *"]
} -result {{0 {before_after: 33 rows, written into ccii.md}} {| `rx` | binding | at most 3000 Ohm | 1757 Ohm | ss_125 | 1890 Ohm | ss_125 | +133.8 Ohm |} {| `vy_low` | own | none | 865 mV to 1.178 V | fs_m40 to sf_125 | 880.1 mV to 1.19 V | fs_m40 to sf_125 | least +15.06 mV, greatest +12.19 mV |} {| `vx_vy_gain` | binding | at least 0.98 V/V | 0.98711 V/V | fs_m40 | not measured |  |  |}}

# the layout picture

proc picture {args} {
    set code [catch {exec klayout -b -r [file join $::root layout lib picture.py] {*}$args 2>@1} output]
    return [list $code [lindex [split [string trim $output] \n] 0]]
}

test picture-cell "a small two-level layout gives a PNG under 200 kB" -body {
    set dir [scratch before_after_picture]
    exec klayout -b -r [file join $cases before_after_picture_cell.py] -rd out=[file join $dir cell.gds]
    set result [picture -rd gds=[file join $dir cell.gds] -rd out=[file join $dir cell.png] -rd size=600]
    set f [open [file join $dir cell.png] rb]
    set header [read $f 8]
    close $f
    list $result [expr {$header eq "\x89PNG\r\n\x1a\n"}] [expr {[file size [file join $dir cell.png]] < 200 * 1024}]
} -match glob -result {{0 {picture: wrote *cell.png of picture_top, 600 pixels on its longer side, * bytes}} 1 1}

test picture-missing "a GDS that is not there fails" -body {
    picture -rd gds=[file join $root build test before_after_picture none.gds] -rd out=[file join $root build test before_after_picture none.png]
} -result [list 1 "picture: no GDS [file join $root build test before_after_picture none.gds]"]

test picture-garbled "a file that is no layout fails" -body {
    set dir [file join $root build test before_after_picture]
    set f [open [file join $dir garbled.gds] w]
    puts $f "not a layout"
    close $f
    picture -rd gds=[file join $dir garbled.gds] -rd out=[file join $dir garbled.png]
} -match glob -result {1 {picture: cannot read *garbled.gds: *}}

test picture-no-out "a call without the picture's file fails" -body {
    picture -rd gds=[file join $root build test before_after_picture cell.gds]
} -result {1 {picture: no -rd out=FILE.png given}}

cleanupTests
