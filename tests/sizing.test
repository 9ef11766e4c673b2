# Sizing script, sizes file, and the netlist and layout that read it

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root sizing size.tcl]
source [file join $root layout cells ccii.tcl]

set sizes_file [file join $root sizing ccii_sizes.tcl]
set tables [file join $root sizing tables]

# a copy of the sizes file with one line changed by a regsub
proc edited_sizes {name pattern replacement} {
    set dir [scratch sizing_$name]
    set f [open $::sizes_file]
    set text [read $f]
    close $f
    if {![regsub -line $pattern $text $replacement text]} { error "edited_sizes: no '$pattern' in the sizes file" }
    set copy [file join $dir ccii_sizes.tcl]
    set f [open $copy w]
    puts -nonewline $f $text
    close $f
    return $copy
}

proc conveyor_netlist {sizes} {
    xnetlist::netlist [file join $::root xschem ccii.sch] $sizes 1
}

proc device_line {netlist name} {
    foreach line [split $netlist \n] {
        if {[lindex $line 0] eq "X$name"} { return $line }
    }
    return ""
}

# single source

test sizing-single-source "a width changed in the sizes file changes the netlist and the layout alike" -body {
    set copy [edited_sizes single {^(\s+MN8\s+\{model sg13_hv_nmos w )[0-9.]+} {\1 7.950}]
    set before [device_line [conveyor_netlist $sizes_file] MN8]
    set after [device_line [conveyor_netlist $copy] MN8]
    set nf [dict get [sizes::read $copy] sizes MN8 nf]
    set layout_before [dict get [ccii::block_plan nm [sizes::read $sizes_file]] params]
    set layout_after [dict get [ccii::block_plan nm [sizes::read $copy]] params]
    list [expr {$before ne $after}] [string match "*w=[format %.6g [expr {7.95 * $nf}]]u *" $after] \
        [dict get $layout_before w] [dict get $layout_before widths] \
        [dict get $layout_after w] [dict get $layout_after widths]
} -result {1 1 6.000 {} 7.950 {A 6.000}}

test sizing-netlist-committed "the committed netlist is the one xschem writes with the committed sizes" -body {
    set f [open [file join $root xschem ccii.spice]]
    set committed [read $f]
    close $f
    expr {$committed eq [conveyor_netlist $sizes_file]}
} -result 1

# bad sizes files

test sizing-sizes-missing "a missing sizes file fails" -body {
    conveyor_netlist [file join [scratch sizing_missing] none.tcl]
} -returnCodes error -match glob -result "netlist: no sizes file *none.tcl"

test sizing-sizes-garbled "a sizes file that is no Tcl fails" -body {
    conveyor_netlist [edited_sizes garbled {^set ccii_rb .*$} "set ccii_rb \{units 6"]
} -returnCodes error -match glob -result "sizes: * does not read as a sizes file: *"

test sizing-sizes-device-missing "a device without a size fails" -body {
    conveyor_netlist [edited_sizes device_missing {^\s+MN10 .*$} ""]
} -returnCodes error -match glob -result "sizes: * has no size for MN10"

test sizing-sizes-wrong-model "a device of the wrong kind fails" -body {
    conveyor_netlist [edited_sizes wrong_model {^(\s+MN10\s+\{model )sg13_hv_nmos} {\1sg13_hv_pmos}]
} -returnCodes error -match glob -result "netlist: *: MN10 is a sg13_hv_nmos, the sizes file says sg13_hv_pmos"

test sizing-sizes-bad-width "a width that is no number fails" -body {
    conveyor_netlist [edited_sizes bad_width {^(\s+MN2\s+\{model sg13_hv_nmos w )[0-9.]+} {\1wide}]
} -returnCodes error -match glob -result "sizes: *: MN2 has w 'wide', not a positive number in um"

test sizing-sizes-extra "a size for a device the conveyor does not have fails" -body {
    conveyor_netlist [edited_sizes extra {^(\s+MN2 .*)$} "\\1\n    MX9 {model sg13_hv_nmos w 1 l 1 nf 1}"]
} -returnCodes error -match glob -result "sizes: * sizes MX9, which the conveyor does not have"

test sizing-res-missing "an rppd of the conveyor without a resistor size fails" -body {
    conveyor_netlist [edited_sizes res_missing {^\s+RCN\s+\{w .*$} ""]
} -returnCodes error -match glob -result "netlist: * has no size for the resistor RCN"

test sizing-res-extra "a resistor size for an rppd the conveyor does not have fails" -body {
    conveyor_netlist [edited_sizes res_extra {^(\s+RCN\s+\{w .*)$} "\\1\n    RX9   {w 0.5 l 10}"]
} -returnCodes error -match glob -result "netlist: * sizes the resistor RX9, which the conveyor does not have"

test sizing-res-bad-length "a resistor length that is no positive number fails" -body {
    conveyor_netlist [edited_sizes res_bad_length {^(\s+R5\s+\{w 0.5 l )[0-9.]+} {\1-3}]
} -returnCodes error -match glob -result "sizes: *: resistor R5 has l '-3', not a positive number in um"

test sizing-res-no-width "a resistor without its width fails" -body {
    conveyor_netlist [edited_sizes res_no_width {^(\s+R5\s+\{)w 0.5 } {\1}]
} -returnCodes error -match glob -result "sizes: *: resistor R5 has no w"

# tables and targets

test sizing-table-missing "sizing from a folder without tables fails and writes nothing" -body {
    set dir [scratch sizing_no_tables]
    set out [file join $dir ccii_sizes.tcl]
    list [catch {size::main [list -tables $dir -out $out -work $dir -corners [file join $dir c.tsv]]} message] \
        [string match "gmid: *" $message] [file exists $out]
} -result {1 1 0}

test sizing-target-outside "a gm/ID target outside the table fails with the range" -setup {
    set saved $size::choices
    dict set size::choices source_n gm_id 40
} -body {
    size::from_tables [gmid::load [file join $tables sg13_hv_nmos_tt_27.tsv]] [gmid::load [file join $tables sg13_hv_pmos_tt_27.tsv]]
} -cleanup {
    set size::choices $saved
} -returnCodes error -match glob -result "*40* outside *"

test sizing-resistor-short "a resistance too small for a 1 um rppd fails, one just large enough passes" -body {
    # 1 um at w 0.5 um: 260 Ohm/sq x 1 / 0.506 + 2 x 140 Ohm = 793.8 Ohm
    list [catch {size::resistor 780 0.5} message] $message [dict get [size::resistor 800 0.5] l]
} -result {1 {size: 780 Ohm at w 0.5 um needs an rppd of 0.973 um, below 1 um} 1.010}

test sizing-resistor-hand "the rppd length of 30 kOhm at w 0.5 um is the hand figure, and 20 kOhm at w 2 um" -body {
    # (30000 - 2 x 70 / 0.5) x 0.506 / 260 = 57.84 um; (20000 - 2 x 70 / 2) x 2.006 / 260 = 153.77 um
    list [dict get [size::resistor 30000 0.5] l] [dict get [size::resistor 20000 2] l]
} -result {57.840 153.770}

test sizing-cascode-slice "a mirror whose cascode fingers hold no whole slice at I_CASCODE fails" -setup {
    set saved $size::mirrors
    dict set size::mirrors n nf 8
} -body {
    size::from_tables [gmid::load [file join $tables sg13_hv_nmos_tt_27.tsv]] [gmid::load [file join $tables sg13_hv_pmos_tt_27.tsv]]
} -cleanup {
    set size::mirrors $saved
} -returnCodes error -result "size: MN9 has 8 fingers, no whole number of which carries I_CASCODE at its density"

test sizing-finger-wide "a finger wider than the kit takes fails" -body {
    size::device sg13_hv_pmos 10.5 2 4
} -returnCodes error -result "size: a sg13_hv_pmos finger of 10.500 um lies outside 0.5 to 9.99 um"

test sizing-budget-ratio "a budget whose cascode current is no whole multiple of I_REF fails" -setup {
    set saved_i $size::i_cascode
    set size::i_cascode 3e-6
} -body {
    size::from_tables [gmid::load [file join $tables sg13_hv_nmos_tt_27.tsv]] [gmid::load [file join $tables sg13_hv_pmos_tt_27.tsv]]
} -cleanup {
    set size::i_cascode $saved_i
} -returnCodes error -match glob -result "size: the budget needs I_CASCODE to be a whole multiple of I_REF*"

test sizing-core-area "a core area that the fingers do not divide gives fractional fingers" -setup {
    set saved $size::core
    dict set size::core n area 756
} -body {
    # 756 um2 at L = 5 um over 16 fingers is 9.45 um a finger, not 9 um
    set sizes [lindex [size::from_tables [gmid::load [file join $tables sg13_hv_nmos_tt_27.tsv]] \
        [gmid::load [file join $tables sg13_hv_pmos_tt_27.tsv]]] 0]
    list [dict get $sizes MN2 w] [dict get $sizes MN4 w] [dict get $sizes MN4 nf]
} -cleanup {
    set size::core $saved
} -result {9.450 9.450 24}

test sizing-gate-area "the gate area of two devices is the hand sum" -body {
    # 2 x 5 x 1 + 3 x 4 x 2 = 34 um2
    size::gate_area {A {model sg13_hv_nmos w 2 l 1 nf 5} B {model sg13_hv_pmos w 3 l 2 nf 4}}
} -result 34.0

# picks across corners

set columns {corner rx_ohm margin_a margin_b}
set rows_ab {{ss_125 1740 0.30 0.21} {ff_m40 1290 0.18 0.25}}
set rows_ba [lreverse $rows_ab]

test sizing-pick-max "the greatest Rx is found in both orders" -body {
    list [size::pick $columns $rows_ab rx_ohm max] [size::pick $columns $rows_ba rx_ohm max]
} -result {{1740 ss_125} {1740 ss_125}}

test sizing-pick-min "the least margin over two columns is found in both orders" -body {
    list [size::pick_many $columns $rows_ab {margin_a margin_b} min] \
        [size::pick_many $columns $rows_ba {margin_a margin_b} min] \
        [size::pick_many $columns $rows_ab {margin_b margin_a} min]
} -result {{0.18 ff_m40 margin_a} {0.18 ff_m40 margin_a} {0.18 ff_m40 margin_a}}

test sizing-pick-garbled "a value that is no number fails the pick" -body {
    size::pick $columns {{tt_27 1500 x 0.2}} margin_a min
} -returnCodes error -result "size: margin_a of tt_27 is 'x', not a number"

test sizing-pick-empty "a pick over no rows fails" -body {
    size::pick $columns {} rx_ohm max
} -returnCodes error -result "size: no rows to pick rx_ohm from"

# the trimmed core (DR1)

test sizing-trimmed-offset "a fresh simulation of the committed sizes gives the residual offset, below 0.3 mV" -body {
    set values [size::typical [scratch sizing_fresh] fresh $sizes_file]
    set fresh [dict get $values offset]
    set recorded [dict get [sizes::read $sizes_file] offset]
    puts [format "trimmed offset: fresh %.4f mV, recorded %.4f mV" [expr {1e3 * $fresh}] [expr {1e3 * $recorded}]]
    list [expr {abs($fresh) < 0.3e-3}] [expr {abs($fresh - $recorded) < 1e-6}]
} -result {1 1}

test sizing-gm-table "gm from the tables agrees with the simulation within 3 %" -body {
    # MN2C sits on the tables' grid with its body on its source, so its gm is read at its
    # simulated VGS and VDS. MNR1 and MPR1 stand 0.3 V above their bodies on the
    # degeneration, which the tables lack, so gm/ID is read at their simulated current density.
    set values [size::typical [scratch sizing_gm] gm $sizes_file]
    set sizes [dict get [sizes::read $sizes_file] sizes]
    set nmos [gmid::load [file join $tables sg13_hv_nmos_tt_27.tsv]]
    set pmos [gmid::load [file join $tables sg13_hv_pmos_tt_27.tsv]]
    set width [expr {[dict get $sizes MN2C w] * [dict get $sizes MN2C nf]}]
    set table [expr {[gmid::at $nmos 1 10 [dict get $values mn2c_vds] [dict get $values mn2c_vgs] gm] * $width / 10.0}]
    set pairs [list MN2C $table [dict get $values mn2c_gm]]
    foreach {name table_of} [list MNR1 $nmos MPR1 $pmos] {
        set lower [string tolower $name]
        set width [expr {[dict get $sizes $name w] * [dict get $sizes $name nf]}]
        set l [dict get $sizes $name l]
        set id [dict get $values ${lower}_id]
        set vds [dict get $values ${lower}_vds]
        set vgs [gmid::vgs_for $table_of $l 10 $vds id_w [expr {$id / $width}]]
        lappend pairs $name [gmid::at $table_of $l 10 $vds $vgs gm_id] [expr {[dict get $values ${lower}_gm] / $id}]
    }
    set misses {}
    foreach {name table simulated} $pairs {
        puts [format "%s at tt, 27 C: tables %.4g, simulation %.4g" $name $table $simulated]
        if {abs($table / $simulated - 1) >= 0.03} { lappend misses $name }
    }
    set misses
} -result {}

cleanupTests
