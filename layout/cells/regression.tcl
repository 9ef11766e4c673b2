# Primitive regression set: each pair inside its p+ ring, ports labelled, one GDS a cell
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     layout/cells/regression.tcl   (writes build/gds/CELL.gds)
#
# Magic falls back to its prompt after an uncaught error and then exits 0 on end of input,
# so every step runs under catch and a failure exits 1.

namespace eval regression {}

# Label a drawn primitive's terminals and put a p+ ring of VSS around it at NW.f1. Returns
# the ring's inner box.
proc regression::ringed {drawn {oxide thick}} {
    dict for {net shape} [dict get $drawn terminals] {
        if {$net ne "VSS"} { draw::pin $net {*}$shape }
    }
    set margin [rule NW.f1]
    lassign [dict get $drawn bbox] x0 y0 x1 y1
    set x0 [expr {$x0 - $margin}]
    set y0 [expr {$y0 - $margin}]
    set x1 [expr {$x1 + $margin}]
    set y1 [expr {$y1 + $margin}]
    set ring [ring_psub::draw x0 $x0 y0 $y0 x1 $x1 y1 $y1 width [ring_psub::least_width $oxide] oxide $oxide]
    draw::pin VSS {*}[dict get $ring terminal]
    return [list $x0 $y0 $x1 $y1]
}

proc regression::diffpair {params} {
    ringed [diffpair::draw {*}$params]
}

# one sg13_hv_nmos with its body tied to its source, inside an n-well ring that isolates its
# p-well over nBuLay (isolate yes) or leaves it on the substrate (isolate no)
proc regression::iso_nmos {params} {
    set p [draw::params iso_nmos {{w um -} {l um -} {isolate word:no|yes -}} $params]
    dict with p {}

    # two fingers around a shared drain: S | gate | D | gate | S
    set cnt [rule Cnt.a]
    set strip [draw::strip 0 $l 2]
    dict with strip {}
    set stripe_half [expr {$cnt / 2.0 + [rule M1.c1]}]

    draw::rect hvndiff 0 0 $length $w
    foreach xc $centre {
        draw::rect hvndc [expr {$xc - $cnt / 2.0}] [rule Cnt.c] [expr {$xc + $cnt / 2.0}] [expr {$w - [rule Cnt.c]}]
    }

    # p-well tie below the strip, clear of the gates by pSD.j1
    set gap [expr {max([rule Act.b] + [rule pSD.c], [rule pSD.j1] + [rule pSD.c1])}]
    set tie_height [expr {$cnt + 2 * [rule Cnt.c]}]
    set tie_y1 [expr {-$gap}]
    set tie_y0 [expr {$tie_y1 - $tie_height}]
    draw::rect hvpsd 0 $tie_y0 $length $tie_y1
    draw::rect hvpsc [rule Cnt.c] [expr {$tie_y0 + [rule Cnt.c]}] [expr {$length - [rule Cnt.c]}] [expr {$tie_y1 - [rule Cnt.c]}]
    draw::rect m1 0 $tie_y0 $length $tie_y1

    # sources down to the tie, drain stripe on its contact
    set stripe_y0 [expr {[rule Cnt.c] - [rule M1.c1]}]
    set stripe_y1 [expr {$w - [rule Cnt.c] + [rule M1.c1]}]
    foreach index {0 2} {
        set xc [lindex $centre $index]
        draw::rect m1 [expr {$xc - $stripe_half}] $tie_y0 [expr {$xc + $stripe_half}] $stripe_y1
    }
    set drain_x [lindex $centre 1]
    draw::rect m1 [expr {$drain_x - $stripe_half}] $stripe_y0 [expr {$drain_x + $stripe_half}] $stripe_y1

    # gates joined by a poly bar above the strip, contacted over the first gate
    set pc_y0 [expr {$w + [rule Cnt.e]}]
    set pc_y1 [expr {$pc_y0 + $cnt}]
    set bar_y0 [expr {$pc_y0 - [rule Cnt.d]}]
    set bar_y1 [expr {$pc_y1 + [rule Cnt.d]}]
    foreach x0 $gate_x0 {
        draw::rect poly $x0 [expr {-[rule Gat.c]}] [expr {$x0 + $l}] $bar_y1
    }
    draw::rect poly [lindex $gate_x0 0] $bar_y0 [expr {[lindex $gate_x0 1] + $l}] $bar_y1
    set gate_xc [expr {[lindex $gate_x0 0] + $l / 2.0}]
    draw::rect pc [expr {$gate_xc - $cnt / 2.0}] $pc_y0 [expr {$gate_xc + $cnt / 2.0}] $pc_y1

    # gate pad long enough for M1.d, shifted left to keep M1.b from the drain stripe
    set pad_y0 [expr {$pc_y0 - [rule M1.c1]}]
    set pad_y1 [expr {$pc_y1 + [rule M1.c1]}]
    set pad_length [rules::snap [expr {max($cnt + 2 * [rule M1.c1], [rule M1.d] / ($pad_y1 - $pad_y0))}]]
    set pad_x1 [expr {min($gate_xc + $pad_length / 2.0, $drain_x - $stripe_half - [rule M1.b])}]
    set pad_x0 [expr {$pad_x1 - $pad_length}]
    draw::rect m1 $pad_x0 $pad_y0 $pad_x1 $pad_y1

    draw::pin D m1 [expr {$drain_x - $stripe_half}] $stripe_y0 [expr {$drain_x + $stripe_half}] $stripe_y1
    draw::pin G m1 $pad_x0 $pad_y0 $pad_x1 $pad_y1
    draw::pin S m1 0 $tie_y0 $length $tie_y1

    # n-well ring around the device, then the substrate ring
    set inset [ring_nwell::clearance thick $isolate]
    set top [expr {max($bar_y1, $pad_y1)}]
    set ring [ring_nwell::draw x0 [expr {-$inset}] y0 [expr {$tie_y0 - $inset}] \
        x1 [expr {$length + $inset}] y1 [expr {$top + $inset}] \
        width [ring_nwell::least_width thick $isolate] isolate $isolate]
    draw::pin VDD {*}[dict get $ring terminal]

    set margin [dict get $ring ptap_space]
    lassign [dict get $ring bbox] b0 b1 b2 b3
    set substrate [ring_psub::draw x0 [expr {$b0 - $margin}] y0 [expr {$b1 - $margin}] \
        x1 [expr {$b2 + $margin}] y1 [expr {$b3 + $margin}] width [ring_psub::least_width thick]]
    draw::pin VSS {*}[dict get $substrate terminal]
}

proc regression::mirror {params} {
    ringed [mirror::draw {*}$params]
}

# one many-fingered device; a pmos device brings its own n-well ring inside the p+ ring
proc regression::fingers {params} {
    ringed [fingers::draw {*}$params]
}

# Unit array inside a p+ ring that is also the body of the dummies: the body straps on
# both sides are joined to the ring. An rppd array gets a thin-oxide ring, so no
# ThickGateOx comes near the resistor heads.
proc regression::unit_array {params} {
    set unit [dict get $params unit]
    set drawn [array::draw {*}$params]
    lassign [ringed $drawn [expr {$unit eq "rppd" ? "thin" : "thick"}]] x0 y0 x1 y1
    if {$unit ne "sg13_hv_pmos"} {
        foreach shape [dict get $drawn body] {
            lassign $shape layer s0 t0 s1 t1
            if {$s0 < ($x0 + $x1) / 2.0} {
                draw::rect m1 $x0 $t0 $s1 $t1
            } else {
                draw::rect m1 $s0 $t0 $x1 $t1
            }
        }
    }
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
