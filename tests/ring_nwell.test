# n-well ring refusals, returned shapes, and read-back of the isolated nmos test cell

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root tests cases ring_nwell_params.tcl]

# every parameter case in one Magic run, each into its own folder
set script {
    source layout/primitives/ring_nwell.tcl
}
foreach entry $ring_nwell_cases {
    lassign $entry name outcome params
    set dir [file join $root build test ring_nwell_params $name]
    append script [string map [list @name@ $name @dir@ [list $dir] @params@ [list $params]] {
        file delete -force @dir@
        set code [catch {draw::cell @name@ @dir@ [list ring_nwell::draw {*}@params@]} message]
        puts "RESULT @name@ $code [file exists [file join @dir@ @name@.gds]] [list $message]"
    }]
}
set found [results [magic_run ring_nwell_params $script]]

foreach entry $ring_nwell_cases {
    lassign $entry name outcome params pattern
    test ring_nwell-$name "ring_nwell $outcome: $params" -body {
        if {![dict exists $found $name]} { return "no result" }
        lassign [dict get $found $name] code written message
        if {$outcome eq "refuse"} {
            list $code $written [string match $pattern $message]
        } else {
            list $code $written
        }
    } -result [expr {$outcome eq "refuse" ? {1 0 1} : {0 1}}]
}

# returned boxes and spaces, and the nBuLay as painted
set script {
    source layout/primitives/ring_nwell.tcl
}
foreach entry $ring_nwell_shapes {
    lassign $entry name params
    append script [string map [list @cell@ rn_shape_$name @name@ $name @params@ [list $params]] {
        load @cell@ -silent
        set code [catch {
            set ring [ring_nwell::draw x0 0 y0 0 x1 5 y1 4 {*}@params@]
            box values {*}[draw::bbox]
            select area dnwell
            set buried [expr {"dnwell" in [lindex [what -list] 0] ? [select bbox] : ""}]
            select clear
            list [dict get $ring bbox] [dict get $ring free] [dict get $ring ptap_space] \
                [dict get $ring nactiv_space] $buried
        } shape]
        puts "RESULT @name@ $code 0 [list $shape]"
    }]
}
set shapes [results [magic_run ring_nwell_shapes $script]]

proc rounded {values} {
    lmap value $values { format %.3f $value }
}

foreach entry $ring_nwell_shapes {
    lassign $entry name params bbox free ptap nactiv buried
    test ring_nwell-shape-$name "ring_nwell boxes and spaces: $params" -body {
        if {![dict exists $shapes $name]} { return "no result" }
        lassign [dict get $shapes $name] code written shape
        if {$code} { return "error: $shape" }
        lassign $shape got_bbox got_free got_ptap got_nactiv got_buried
        list [rounded $got_bbox] [rounded $got_free] [rounded $got_ptap] [rounded $got_nactiv] \
            [rounded $got_buried]
    } -result [list [rounded $bbox] [rounded $free] [rounded $ptap] [rounded $nactiv] [rounded $buried]]
}

# the text of one proc in a script that cannot be sourced on its own
proc proc_text {file name} {
    set f [open [file join $::root $file]]
    set text [read $f]
    close $f
    set command ""
    foreach line [split $text \n] {
        append command $line \n
        if {[info complete $command]} {
            if {[string match "proc $name *" $command]} { return $command }
            set command ""
        }
    }
    error "no proc $name in $file"
}

# Read-back of the test cell: draw it with and without isolation by the regression script's
# own proc, then read each GDS into a fresh Magic and extract it, as sign-off does.
set dir [file join $root build test ring_nwell_readback]
set script [string map [list @dir@ [list $dir]] {
    file delete -force @dir@
    source layout/primitives/ring_psub.tcl
    source layout/primitives/ring_nwell.tcl
    namespace eval regression {}
}]
append script [proc_text layout/cells/regression.tcl regression::iso_nmos]
append script [string map [list @dir@ [list $dir]] {
    foreach {name isolate} {rn_iso_yes yes rn_iso_no no} {
        set code [catch {draw::cell $name @dir@ [list regression::iso_nmos [list w 1 l 1 isolate $isolate]]} message]
        puts "RESULT $name $code [file exists [file join @dir@ $name.gds]] [list $message]"
    }
}]
set output [magic_run ring_nwell_draw $script]
set drawn [results $output]

set output [magic_run ring_nwell_extract [string map [list @dir@ [list $dir]] {
    foreach name {rn_iso_yes rn_iso_no} {
        set gds [file join @dir@ $name.gds]
        if {![file exists $gds]} continue
        gds read $gds
        load $name
        select top cell
        expand
        set all [box values]
        set wells {}
        foreach layer {nwell dnwell} {
            box values {*}$all
            select area $layer
            lappend wells $layer [lsort -unique [getnode]]
            select clear
        }
        puts "RESULT $name-wells 0 0 [list $wells]"
        extract path @dir@
        extract all
    }
}]]
set wells [results $output]

# nodes of a Magic .ext file: node names, the substrate name, equivalences and device bodies
proc ext_nets {file} {
    if {![file exists $file]} { error "no extraction $file" }
    set f [open $file]
    set text [read $f]
    close $f
    set nodes {}
    set substrate ""
    set equiv {}
    set bodies {}
    foreach line [split $text \n] {
        switch -- [lindex $line 0] {
            node      { lappend nodes [lindex $line 1] }
            substrate { set substrate [lindex $line 1] }
            equiv     { lappend equiv [lsort [lrange $line 1 2]] }
            device {
                if {[llength $line] < 11} { error "ext_nets: unparsed device line '$line'" }
                lappend bodies [lindex $line 9]
            }
        }
    }
    if {$substrate eq ""} { error "ext_nets: no substrate line in $file" }
    return [dict create nodes [lsort $nodes] substrate $substrate equiv $equiv bodies $bodies]
}

test ring_nwell-ext-missing "the .ext reader fails on a missing file" -body {
    list [catch {ext_nets [file join $root build test ring_nwell_none.ext]} message] \
        [string match "no extraction *" $message]
} -result {1 1}

test ring_nwell-ext-garbled "the .ext reader fails on a cut device line and on a missing substrate" -body {
    set scratch [scratch ring_nwell_ext]
    set cut [file join $scratch cut.ext]
    set f [open $cut w]
    puts $f "substrate \"VSS\" 0 0 0 0 m1\ndevice msubckt sg13_hv_nmos 0 0 1 1 l=200"
    close $f
    set bare [file join $scratch bare.ext]
    set f [open $bare w]
    puts $f "node \"S\" 0 0 0 0 m1"
    close $f
    list [catch {ext_nets $cut} first] [string match "*unparsed device line*" $first] \
        [catch {ext_nets $bare} second] [string match "*no substrate line*" $second]
} -result {1 1 1 1}

test ring_nwell-readback-drawn "both versions of the test cell are drawn" -body {
    lmap name {rn_iso_yes rn_iso_no} {
        if {![dict exists $drawn $name]} { return "no result for $name: $output" }
        lrange [dict get $drawn $name] 0 1
    }
} -result {{0 1} {0 1}}

test ring_nwell-readback-body "isolated: the nmos body is on the source net, not on VSS" -body {
    set nets [ext_nets [file join $dir rn_iso_yes.ext]]
    list [lsort -unique [dict get $nets bodies]] [dict get $nets substrate] [dict get $nets equiv]
} -result {S VSS {}}

test ring_nwell-readback-nets "isolated: five nets, S, VDD and VSS apart, no unnamed well node" -body {
    set nets [ext_nets [file join $dir rn_iso_yes.ext]]
    concat [dict get $nets nodes] [dict get $nets substrate]
} -result {D G S VDD VSS}

test ring_nwell-readback-ring "isolated: the n-well ring and the nBuLay are on VDD" -body {
    if {![dict exists $wells rn_iso_yes-wells]} { return "no result" }
    lindex [dict get $wells rn_iso_yes-wells] 2
} -result {nwell VDD dnwell VDD}

test ring_nwell-readback-open "without isolation: the body and S are on the substrate" -body {
    set nets [ext_nets [file join $dir rn_iso_no.ext]]
    list [lsort -unique [dict get $nets bodies]] [dict get $nets substrate] [dict get $nets equiv]
} -result {VSS VSS {{S VSS}}}

test ring_nwell-readback-open-ring "without isolation: the ring is on VDD and there is no nBuLay" -body {
    if {![dict exists $wells rn_iso_no-wells]} { return "no result" }
    lindex [dict get $wells rn_iso_no-wells] 2
} -result {nwell VDD dnwell {}}

namespace eval netlist {}
eval [proc_text xschem/regression/netlist.tcl netlist::iso_nmos]

test ring_nwell-netlist "the typed-out schematic puts the body on the source" -body {
    lrange [split [netlist::iso_nmos iso_n {w 1 l 1 isolate yes}] \n] 1 3
} -result {{.subckt iso_n D G S VDD VSS} {XM D G S S sg13_hv_nmos w=2u l=1u ng=2} {.ends iso_n}}

test ring_nwell-netlist-open "no schematic is typed out for the cell without isolation" -body {
    list [catch {netlist::iso_nmos iso_n {w 1 l 1 isolate no}} message] \
        [string match "*without isolation the p-well tie puts S on the substrate*" $message]
} -result {1 1}

test ring_nwell-proc-missing "a proc that the script does not hold is an error" -body {
    list [catch {proc_text layout/cells/regression.tcl regression::none} message] $message
} -result {1 {no proc regression::none in layout/cells/regression.tcl}}

cleanupTests
