# The conveyor's layout generator outside Magic: maps, blocks, channel tracks and stubs

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root layout cells ccii.tcl]

set sizes [sizes::read [file join $root sizing ccii_sizes.tcl]]

# centroid of every letter of a map, as {letter x y} with x and y in units from the centre
proc centroids {map} {
    set rows [llength $map]
    set columns [string length [lindex $map 0]]
    array set sum {}
    array set count {}
    set r 0
    foreach row $map {
        set c 0
        foreach letter [split $row ""] {
            set x [expr {$c - ($columns - 1) / 2.0}]
            set y [expr {$r - ($rows - 1) / 2.0}]
            if {![info exists count($letter)]} { set sum($letter) {0 0}; set count($letter) 0 }
            lassign $sum($letter) sx sy
            set sum($letter) [list [expr {$sx + $x}] [expr {$sy + $y}]]
            incr count($letter)
            incr c
        }
        incr r
    }
    lmap letter [lsort [array names count]] {
        lassign $sum($letter) sx sy
        list $letter [expr {$sx / $count($letter)}] [expr {$sy / $count($letter)}] $count($letter)
    }
}

# maps

test ccii-map-centred "every letter of a map of several devices has its centroid at the centre" -body {
    centroids [ccii::centroid_map {A 4 B 4 C 8 D 4} 2]
} -result {{A 0.0 0.0 4} {B 0.0 0.0 4} {C 0.0 0.0 8} {D 0.0 0.0 4}}

test ccii-map-one-row "a map of one row is its own mirror image" -body {
    set map [ccii::centroid_map {A 2 B 2 C 2} 1]
    list $map [expr {[lindex $map 0] eq [string reverse [lindex $map 0]]}]
} -result {ABCCBA 1}

test ccii-map-lone "a lone device fills its map with any count" -body {
    ccii::centroid_map {A 9} 3
} -result {AAA AAA AAA}

test ccii-map-odd "an odd count among several devices fails" -body {
    ccii::centroid_map {A 3 B 4} 1
} -returnCodes error -result {ccii: letter A has 3 units, an odd count that no centroid map of several devices can centre}

test ccii-map-rows "units that do not fill the rows fail" -body {
    ccii::centroid_map {A 4 B 2} 4
} -returnCodes error -result {ccii: 6 units do not fill 4 rows}

# blocks

test ccii-block-fingers "a lone device is drawn in rows of fingers with its own nets" -body {
    set plan [ccii::block_plan mn4 $sizes]
    list [dict get $plan kind] [dict get $plan params] [dict get $plan terminals] [dict get $plan body]
} -result {fingers {device sg13_hv_nmos w 9.000 l 5 fingers 24 rows 3} {S X D DP G A} X}

test ccii-block-array "matched devices share one array, each with its own terminals" -body {
    set plan [ccii::block_plan nm $sizes]
    list [dict get $plan kind] [dict get $plan terminals] [dict get [dict get $plan params] map]
} -result {array {DA N7 GA DN SA SN7 DB N8 GB DN SB SN8} {ABABAB BABABA}}

test ccii-block-resistor "an rppd is cut into equal units that add up to its length" -body {
    set params [dict get [ccii::block_plan rcn $sizes] params]
    list [dict get $params l] [expr {16 * [dict get $params l]}] [dict get $params connect]
} -result {11.400 182.4 series}

test ccii-block-length "devices of unequal length cannot share a block" -body {
    set edited $sizes
    dict set edited sizes MN8 l 5
    ccii::block_plan nm $edited
} -returnCodes error -result {ccii: MN8 differs from MN7 in body, model or length, so block nm cannot hold both}

test ccii-block-missing "a device the sizes file lacks fails" -body {
    set edited $sizes
    dict unset edited sizes MN8
    ccii::block_plan nm $edited
} -returnCodes error -result {ccii: the sizes file has no size for MN8}

# channel tracks

# tracks are counted from the top of the channel
test ccii-tracks-above-ab "the top row's net takes the higher track where two wires meet in a column" -body {
    ccii::tracks {{a 0 0 bottom} {a 5 0 top} {b 5.2 0 bottom} {b 9 0 top}}
} -result {a 0 b 1}

test ccii-tracks-above-ba "the same with the rows exchanged" -body {
    ccii::tracks {{a 0 0 top} {a 5 0 bottom} {b 5.2 0 top} {b 9 0 bottom}}
} -result {b 0 a 1}

test ccii-tracks-apart "wires 0.5 um apart do not meet" -body {
    ccii::tracks {{a 0 0 bottom} {a 5 0 top} {b 5.5 0 bottom} {b 9 0 top}}
} -result {a 0 b 1}

test ccii-tracks-cycle "two nets that must each lie above the other fail" -body {
    ccii::tracks {{a 0 0 top} {a 5 0 bottom} {b 0.1 0 bottom} {b 5.1 0 top}}
} -returnCodes error -result {route: the nets a, b must each lie above another of them, which needs a dogleg}

test ccii-tracks-single "a net with one column fails" -body {
    ccii::tracks {{a 1 0 top} {a 1 0 bottom}}
} -returnCodes error -result {ccii: net a reaches only one column}

# stubs

test ccii-stubs-close-ab "stubs of two nets closer than their pitch fail" -body {
    ccii::check_stubs {{a 0 0 5} {b 0.49 3 8}}
} -returnCodes error -result {ccii: the stubs of a and b at x = 0.000 and 0.490 um are closer than 0.500 um}

test ccii-stubs-close-ba "the same given in the other order" -body {
    ccii::check_stubs {{b 0.49 3 8} {a 0 0 5}}
} -returnCodes error -result {ccii: the stubs of a and b at x = 0.000 and 0.490 um are closer than 0.500 um}

test ccii-stubs-apart "stubs one pitch apart, or apart in y, pass" -body {
    ccii::check_stubs {{a 0 0 5} {b 0.5 3 8} {c 0.2 8.21 9}}
} -result {}

test ccii-stubs-same-net "stubs of one net may overlap" -body {
    ccii::check_stubs {{a 0 0 5} {a 0.1 3 8}}
} -result {}

cleanupTests
