#!/usr/bin/env tclsh
# Types out the schematic netlist of each primitive regression cell from its parameters.
# The netlists are written apart from the layout. The only thing read from the layout
# library is the mirror's finger order, which tells which dummy sits beside which drain.
#
# tclsh xschem/regression/netlist.tcl OUTDIR

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout cells regression_cells.tcl]
source [file join $here .. .. layout lib centroid.tcl]

namespace eval netlist {}

# ports and body net of a cell of one device type; a pmos cell adds its n-well B
proc netlist::mos_ports {device ports} {
    if {$device eq "sg13_hv_nmos"} {
        return [list [concat $ports VSS] VSS]
    }
    return [list [concat $ports B VSS] B]
}

# Dummies at the left and right ends of one row: the first at each end between that end's
# outer region net and the source, further ones shorted to the source
proc netlist::end_dummies {prefix nets widths dummies body device l} {
    set lines {}
    foreach side {L R} net $nets w $widths {
        lappend lines "${prefix}${side}1 $net S S $body $device w=${w}u l=${l}u ng=1"
        for {set k 2} {$k <= $dummies} {incr k} {
            lappend lines "${prefix}${side}$k S S S $body $device w=${w}u l=${l}u ng=1"
        }
    }
    return $lines
}

# gate order ABBA..., dummies at both ends; the dummy beside each end drain sits between
# DA and the source, further dummies are shorted to the source
proc netlist::diffpair {name params} {
    set device [dict get $params device]
    set w [dict get $params w]
    set l [dict get $params l]
    set fingers [dict get $params fingers]
    set dummies [dict get $params dummies]
    lassign [mos_ports $device {DA DB GA GB S}] ports body
    set total [format %g [expr {$w * $fingers}]]
    set lines {}
    lappend lines "* $name: $device pair, W = $w um x $fingers fingers a side, L = $l um, $dummies dummies an end"
    lappend lines ".subckt $name [join $ports]"
    lappend lines "XMA DA GA S $body $device w=${total}u l=${l}u ng=$fingers"
    lappend lines "XMB DB GB S $body $device w=${total}u l=${l}u ng=$fingers"
    lappend lines {*}[end_dummies XD {DA DA} [list $w $w] $dummies $body $device $l]
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# two fingers around a shared drain, body on the source in its isolated p-well;
# VDD (the n-well ring) and VSS (the substrate ring) reach no device
proc netlist::iso_nmos {name params} {
    if {[dict get $params isolate] ne "yes"} {
        error "netlist: $name: without isolation the p-well tie puts S on the substrate, so there is no schematic for it"
    }
    set w [dict get $params w]
    set l [dict get $params l]
    set total [format %g [expr {$w * 2}]]
    set lines {}
    lappend lines "* $name: sg13_hv_nmos, W = $w um x 2 fingers, L = $l um, body on the source in an isolated p-well"
    lappend lines ".subckt $name D G S VDD VSS"
    lappend lines "XM D G S S sg13_hv_nmos w=${total}u l=${l}u ng=2"
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# Reference A and output B in the finger order of layout/lib/centroid.tcl, rows counted from
# the bottom. The first dummy at each row end sits between the source and that end's outer
# region (a drain or the source), further dummies are shorted to the source, and every dummy
# has the width of the finger beside it.
proc netlist::mirror {name params} {
    set device [dict get $params device]
    set wref [dict get $params wref]
    set wout [dict get $params wout]
    set l [dict get $params l]
    set fingers [dict get $params fingers]
    set ratio [dict get $params ratio]
    set pattern [dict get $params pattern]
    set rows [expr {$pattern eq "2d" ? [dict get $params rows] : 1}]
    set dummies [dict get $params dummies]
    lassign [mos_ports $device {DA DB G S}] ports body
    set outputs [expr {$ratio * $fingers}]
    set width(A) $wref
    set width(B) $wout
    set layout [expr {$rows > 1 ? "pattern 2d in $rows rows" : "pattern row"}]
    set lines {}
    lappend lines "* $name: $device mirror 1:$ratio, reference $fingers x W = $wref um, output $outputs x W = $wout um, L = $l um, $layout, $dummies dummies an end"
    lappend lines ".subckt $name [join $ports]"
    lappend lines "XMA DA G S $body $device w=[format %g [expr {$wref * $fingers}]]u l=${l}u ng=$fingers"
    lappend lines "XMB DB G S $body $device w=[format %g [expr {$wout * $outputs}]]u l=${l}u ng=$outputs"
    set r 0
    foreach row [centroid::arrange $fingers $outputs $rows] {
        incr r
        set order [dict get $row order]
        set nets [dict get $row nets]
        set prefix [expr {$rows > 1 ? "XD$r" : "XD"}]
        set ends [list [lindex $nets 0] [lindex $nets end]]
        set widths [list $width([lindex $order 0]) $width([lindex $order end])]
        lappend lines {*}[end_dummies $prefix $ends $widths $dummies $body $device $l]
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# One device of many fingers. Every dummy has all its terminals on one region net, so LVS
# drops it and the schematic lists only the device.
proc netlist::fingers {name params} {
    set device [dict get $params device]
    set w [dict get $params w]
    set l [dict get $params l]
    set fingers [dict get $params fingers]
    set rows [expr {[dict exists $params rows] ? [dict get $params rows] : 1}]
    lassign [mos_ports $device {D G S}] ports body
    set lines {}
    set count [expr {$fingers == 1 ? "one finger" : "$fingers fingers"}]
    set placed [expr {$rows == 1 ? "one row" : "$rows rows"}]
    lappend lines "* $name: $device, $count of W = $w um in $placed, L = $l um, shorted end dummies"
    lappend lines ".subckt $name [join $ports]"
    lappend lines "XM D G S $body $device w=[format %g [expr {$w * $fingers}]]u l=${l}u ng=$fingers"
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# Unit array: one instance a unit, devices in letter order, then the dummies of the rings
# on the body net. Series rppd units of a device run from P<X> to N<X> through nodes <X>_k.
proc netlist::unit_array {name params} {
    set unit [dict get $params unit]
    set w [dict get $params w]
    set l [dict get $params l]
    set map [dict get $params map]
    set dummies [dict get $params dummies]
    set connect [expr {[dict exists $params connect] ? [dict get $params connect] : "parallel"}]
    set widths [expr {[dict exists $params widths] ? [dict get $params widths] : {}}]
    set letters [lsort -unique [split [join $map ""] ""]]
    set rows [llength $map]
    set columns [string length [lindex $map 0]]
    set spares [expr {($rows + 2 * $dummies) * ($columns + 2 * $dummies) - $rows * $columns}]

    set ports {}
    foreach letter $letters {
        if {$unit eq "rppd"} {
            lappend ports P$letter N$letter
        } else {
            lappend ports D$letter G$letter S$letter
        }
    }
    set body [expr {$unit eq "sg13_hv_pmos" ? "B" : "VSS"}]
    if {$body eq "B"} { lappend ports B }
    lappend ports VSS

    set lines {}
    set narrow [join [lmap {letter width} $widths { string cat "$letter at W = $width um" }] ", "]
    set narrow [expr {$narrow eq "" ? "" : " ($narrow)"}]
    lappend lines "* $name: $unit units of W = $w um$narrow, L = $l um, map [join $map /], dummy rings $dummies, units of a device in $connect"
    lappend lines ".subckt $name [join $ports]"
    foreach letter $letters {
        set count [regexp -all $letter [join $map ""]]
        for {set k 1} {$k <= $count} {incr k} {
            if {$unit eq "rppd"} {
                if {$connect eq "series"} {
                    set a [expr {$k == 1 ? "P$letter" : "${letter}_[expr {$k - 1}]"}]
                    set b [expr {$k == $count ? "N$letter" : "${letter}_$k"}]
                } else {
                    set a P$letter
                    set b N$letter
                }
                lappend lines "XR$letter$k $a $b VSS rppd w=${w}u l=${l}u b=0"
            } else {
                set width [expr {[dict exists $widths $letter] ? [dict get $widths $letter] : $w}]
                lappend lines "XM$letter$k D$letter G$letter S$letter $body $unit w=${width}u l=${l}u ng=1"
            }
        }
    }
    for {set k 1} {$k <= $spares} {incr k} {
        if {$unit eq "rppd"} {
            lappend lines "XRD$k VSS VSS VSS rppd w=${w}u l=${l}u b=0"
        } else {
            lappend lines "XMD$k $body $body $body $body $unit w=${w}u l=${l}u ng=1"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

if {$argc != 1} {
    puts stderr "usage: tclsh netlist.tcl OUTDIR"
    exit 2
}
set out [lindex $argv 0]
file mkdir $out
foreach entry $regression_cells {
    lassign $entry name kind params
    set text "* generated by xschem/regression/netlist.tcl from layout/cells/regression_cells.tcl; do not edit\n"
    append text [netlist::$kind $name $params]
    set f [open [file join $out $name.spice] w]
    puts -nonewline $f $text
    close $f
}
