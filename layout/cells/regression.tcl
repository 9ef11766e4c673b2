# Primitive regression set: each pair inside its p+ ring, ports labelled, one GDS a cell
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     layout/cells/regression.tcl   (writes build/gds/CELL.gds)
#
# Magic falls back to its prompt after an uncaught error and then exits 0 on end of input,
# so every step runs under catch and a failure exits 1.

namespace eval regression {}

proc regression::diffpair {params} {
    set pair [diffpair::draw {*}$params]
    dict for {net shape} [dict get $pair terminals] {
        draw::pin $net {*}$shape
    }
    set margin [rule NW.f1]
    lassign [dict get $pair bbox] x0 y0 x1 y1
    set ring [ring_psub::draw x0 [expr {$x0 - $margin}] y0 [expr {$y0 - $margin}] \
        x1 [expr {$x1 + $margin}] y1 [expr {$y1 + $margin}] width [ring_psub::least_width thick]]
    draw::pin VSS {*}[dict get $ring terminal]
}

proc regression::main {} {
    global env
    set here [file dirname [file normalize [info script]]]
    foreach file [lsort [glob -directory [file join $here .. primitives] *.tcl]] {
        uplevel #0 [list source $file]
    }
    uplevel #0 [list source [file join $here regression_cells.tcl]]
    global regression_cells

    set out [expr {[info exists env(ACAMP_GDS)] ? $env(ACAMP_GDS) : [file join $here .. .. build gds]}]
    set failed 0
    foreach entry $regression_cells {
        lassign $entry name kind params
        if {[catch {draw::cell $name $out [list regression::$kind $params]} message]} {
            puts stderr "regression: $name: $message"
            set failed 1
        } else {
            puts "regression: wrote [file normalize $message]"
        }
    }
    return $failed
}

if {[catch {regression::main} failed]} {
    puts stderr "regression: $failed"
    exit 1
}
exit $failed
