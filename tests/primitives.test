# Generator refusals and read-back of generated pairs

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root tests cases diffpair_params.tcl]
source [file join $root tests cases ring_psub_params.tcl]

# every case of both generators in one Magic run, each into its own folder
set script {
    source layout/primitives/diffpair.tcl
    source layout/primitives/ring_psub.tcl
}
foreach {kind cases} [list diffpair $diffpair_cases ring_psub $ring_psub_cases] {
    foreach entry $cases {
        lassign $entry name outcome params
        set dir [file join $root build test params ${kind}_$name]
        append script [string map [list @name@ ${kind}_$name @dir@ [list $dir] @kind@ $kind @params@ [list $params]] {
            file delete -force @dir@
            set code [catch {draw::cell @name@ @dir@ [list @kind@::draw {*}@params@]} message]
            puts "RESULT @name@ $code [file exists [file join @dir@ @name@.gds]] [list $message]"
        }]
    }
}
set found [results [magic_run params $script]]

foreach {kind cases} [list diffpair $diffpair_cases ring_psub $ring_psub_cases] {
    foreach entry $cases {
        lassign $entry name outcome params pattern
        test $kind-$name "$kind $outcome: $params" -body {
            if {![dict exists $found ${kind}_$name]} { return "no result" }
            lassign [dict get $found ${kind}_$name] code written message
            if {$outcome eq "refuse"} {
                list $code $written [string match $pattern $message]
            } else {
                list $code $written
            }
        } -result [expr {$outcome eq "refuse" ? {1 0 1} : {0 1}}]
    }
}

# read-back: finger order, dummies and sizes from Magic's extraction of a generated pair
proc readback {name params} {
    set dir [file join $::root build test readback $name]
    set output [magic_run readback_$name [string map [list @dir@ [list $dir] @name@ $name @params@ [list $params]] {
        source layout/primitives/diffpair.tcl
        file delete -force @dir@
        draw::cell @name@ @dir@ {
            set pair [diffpair::draw {*}@params@]
            dict for {net shape} [dict get $pair terminals] { draw::pin $net {*}$shape }
        }
        extract path @dir@
        extract all
    }]]
    set ext [file join $dir $name.ext]
    if {![file exists $ext]} { error "no extraction: $output" }
    return [ext_devices $ext]
}

proc order_of {devices} {
    set roles {}
    foreach device $devices {
        lappend roles [string map {GA A GB B S D} [lindex $device 1]]
    }
    return [join $roles ""]
}

set nmos [readback rb_nmos {device sg13_hv_nmos w 1 l 0.5 fingers 4 dummies 2}]
set pmos [readback rb_pmos {device sg13_hv_pmos w 0.6 l 0.4 fingers 2 dummies 1}]

test readback-nmos-order "nmos pair, 4 fingers a side, 2 dummies an end" -body {
    order_of $nmos
} -result DDABBAABBADD

test readback-pmos-order "pmos pair, 2 fingers a side, 1 dummy an end" -body {
    order_of $pmos
} -result DABBAD

test readback-dummies-tied "every dummy has its gate and one side on the source" -body {
    set bad {}
    foreach device [concat $nmos $pmos] {
        lassign $device x gate terms
        if {$gate eq "S" && "S" ni $terms} { lappend bad $device }
    }
    set bad
} -result {}

test readback-sizes "every finger has the W and L asked for" -body {
    set sizes {}
    foreach device $nmos { lappend sizes [format %.3f/%.3f [lindex $device 3] [lindex $device 4]] }
    foreach device $pmos { lappend sizes [format %.3f/%.3f [lindex $device 3] [lindex $device 4]] }
    lsort -unique $sizes
} -result {0.600/0.400 1.000/0.500}

test readback-centroid "both devices of the nmos pair share one centroid" -body {
    set sum(GA) 0; set sum(GB) 0; set n(GA) 0; set n(GB) 0
    foreach device $nmos {
        set gate [lindex $device 1]
        if {$gate in {GA GB}} {
            set sum($gate) [expr {$sum($gate) + [lindex $device 0]}]
            incr n($gate)
        }
    }
    list $n(GA) $n(GB) [expr {$sum(GA) / $n(GA) == $sum(GB) / $n(GB)}]
} -result {4 4 1}

cleanupTests
