# Interdigitated pair of thick-oxide devices in one diffusion strip
#
# Gates run vertically in the order ABBA ABBA ..., so the two devices share every source
# region and have one centroid. Dummy gates at both ends are tied to the source. Sources
# and drains leave downwards on Metal1 to Metal2 tracks S, DA and DB; the gates leave
# upwards to tracks GA and GB. A pmos pair sits in its own n-well inside an n+ tap ring.

source [file join [file dirname [info script]] .. lib draw.tcl]

namespace eval diffpair {
    variable spec {
        {device   word:sg13_hv_nmos|sg13_hv_pmos -}
        {w        um  -}
        {l        um  -}
        {fingers  int -}
        {dummies  int -}
        {x        coord 0}
        {y        coord 0}
    }
}

# checked parameters, or an error that says what is wrong
proc diffpair::params {args} {
    variable spec
    set p [draw::params diffpair $spec $args]
    dict with p {}

    set lmin [rules::device $device,lmin]
    set lmax [rules::device lmax]
    set wmin [rules::device wmin]
    set wmax [rules::device wmax]
    if {$l < $lmin - 1e-9 || $l > $lmax + 1e-9} {
        error "diffpair: L = $l um is outside the $device model range $lmin um to $lmax um"
    }
    if {$w < $wmin - 1e-9 || $w > $wmax + 1e-9} {
        error "diffpair: W = $w um per finger is outside the model range $wmin um to $wmax um"
    }
    if {$fingers < 2 || $fingers % 2} {
        error "diffpair: fingers per side must be even and at least 2 for an exact common centroid in one row, got $fingers"
    }
    if {$dummies < 1} {
        error "diffpair: at least one dummy per end is needed, got $dummies"
    }
    return $p
}

# gate order from left to right: D = dummy, A and B the two devices
proc diffpair::order {fingers dummies} {
    set core {}
    for {set i 0} {$i < $fingers / 2} {incr i} {
        lappend core A B B A
    }
    return [concat [lrepeat $dummies D] $core [lrepeat $dummies D]]
}

# net of each diffusion region, one more than there are gates
proc diffpair::region_nets {order} {
    set nets {}
    set count [llength $order]
    for {set k 0} {$k <= $count} {incr k} {
        set left [expr {$k > 0 ? [lindex $order [expr {$k - 1}]] : ""}]
        set right [expr {$k < $count ? [lindex $order $k] : ""}]
        if {$left in {"" D} && $right in {"" D}} {
            lappend nets S
        } elseif {$left in {"" D}} {
            lappend nets D$right
        } elseif {$right in {"" D}} {
            lappend nets D$left
        } elseif {$left eq $right} {
            lappend nets D$left
        } else {
            lappend nets S
        }
    }
    return $nets
}

# Draw the pair with its lower-left diffusion corner at (x, y). Returns a dict with the
# bounding box (bbox), the terminal shapes (terminals: net -> {layer x0 y0 x1 y1}), the gate
# order and the region nets.
proc diffpair::draw {args} {
    set p [params {*}$args]
    dict with p {}
    set nmos [expr {$device eq "sg13_hv_nmos"}]
    set diff [expr {$nmos ? "hvndiff" : "hvpdiff"}]
    set dcont [expr {$nmos ? "hvndc" : "hvpdc"}]

    # pitches along the strip
    set cnt [rule Cnt.a]
    set gate_space [expr {max([rule Gat.b], [rule Gat.b1], $cnt + 2 * [rule Cnt.f])}]
    set end [expr {[rule Cnt.c] + $cnt + [rule Cnt.f]}]
    set pitch [expr {$l + $gate_space}]
    set order [order $fingers $dummies]
    set gates [llength $order]
    set nets [region_nets $order]
    set length [expr {2 * $end + $gates * $l + ($gates - 1) * $gate_space}]

    # region centres and gate edges
    set gate_x0 {}
    for {set i 0} {$i < $gates} {incr i} {
        lappend gate_x0 [expr {$x + $end + $i * $pitch}]
    }
    set centre {}
    lappend centre [expr {$x + [rule Cnt.c] + $cnt / 2.0}]
    for {set k 1} {$k < $gates} {incr k} {
        lappend centre [expr {[lindex $gate_x0 $k] - $gate_space / 2.0}]
    }
    lappend centre [expr {$x + $length - [rule Cnt.c] - $cnt / 2.0}]

    # vertical stack
    set pad [draw::via1_pad]
    set m1_end [rule M1.c1]
    set stripe_half [expr {$cnt / 2.0 + $m1_end}]
    set stripe_y0 [expr {$y + [rule Cnt.c] - $m1_end}]
    set stripe_y1 [expr {$y + $w - [rule Cnt.c] + $m1_end}]
    set pc_y0 [rules::snap [expr {max($y + $w + [rule Cnt.e], $stripe_y1 + [rule M1.b] + ($pad - $cnt) / 2.0)}]]
    set pc_y1 [expr {$pc_y0 + $cnt}]
    set pad_y0 [expr {$pc_y0 - ($pad - $cnt) / 2.0}]
    set pad_y1 [expr {$pc_y1 + ($pad - $cnt) / 2.0}]
    set poly_y0 [expr {$y - [rule Gat.c]}]
    set poly_y1 [expr {$pc_y1 + [rule Cnt.d]}]

    set track_step [expr {$pad + [rule M2.b]}]
    set low_top [expr {$poly_y0 - [rule M2.b]}]
    set track_y(S)  [list [expr {$low_top - $pad}] $low_top]
    set track_y(DA) [list [expr {$low_top - $pad - $track_step}] [expr {$low_top - $track_step}]]
    set track_y(DB) [list [expr {$low_top - $pad - 2 * $track_step}] [expr {$low_top - 2 * $track_step}]]
    set track_y(GA) [list $pad_y1 [expr {$pad_y1 + $pad}]]
    set track_y(GB) [list [expr {$pad_y1 + $track_step}] [expr {$pad_y1 + $track_step + $pad}]]

    # diffusion strip and gates
    draw::rect $diff $x $y [expr {$x + $length}] [expr {$y + $w}]
    foreach x0 $gate_x0 {
        draw::rect poly $x0 $poly_y0 [expr {$x0 + $l}] $poly_y1
    }

    # source and drain contacts, stripes down to their tracks
    foreach net $nets xc $centre {
        draw::rect $dcont [expr {$xc - $cnt / 2.0}] [expr {$y + [rule Cnt.c]}] \
            [expr {$xc + $cnt / 2.0}] [expr {$y + $w - [rule Cnt.c]}]
        set bottom [lindex $track_y($net) 0]
        draw::rect m1 [expr {$xc - $stripe_half}] $bottom [expr {$xc + $stripe_half}] $stripe_y1
        draw::via1 $xc [expr {([lindex $track_y($net) 0] + [lindex $track_y($net) 1]) / 2.0}]
    }

    # gate contacts, columns up to the gate tracks
    set core_x {}
    foreach role $order x0 $gate_x0 {
        set xc [expr {$x0 + $l / 2.0}]
        draw::rect poly [expr {$xc - $cnt / 2.0 - [rule Cnt.d]}] [expr {$pc_y0 - [rule Cnt.d]}] \
            [expr {$xc + $cnt / 2.0 + [rule Cnt.d]}] $poly_y1
        draw::rect pc [expr {$xc - $cnt / 2.0}] $pc_y0 [expr {$xc + $cnt / 2.0}] $pc_y1
        if {$role eq "D"} {
            draw::rect m1 [expr {$xc - $pad / 2.0}] $pad_y0 [expr {$xc + $pad / 2.0}] $pad_y1
            continue
        }
        lappend core_x $xc
        set ty $track_y(G$role)
        draw::rect m1 [expr {$xc - $pad / 2.0}] $pad_y0 [expr {$xc + $pad / 2.0}] [lindex $ty 1]
        draw::via1 $xc [expr {([lindex $ty 0] + [lindex $ty 1]) / 2.0}]
    }

    # dummy gates tied to the outer source stripes by a bar at pad height
    set last [expr {$gates - 1}]
    set left_x0 [expr {[lindex $centre 0] - $stripe_half}]
    set left_x1 [expr {[lindex $gate_x0 [expr {$dummies - 1}]] + $l / 2.0 + $pad / 2.0}]
    set right_x0 [expr {[lindex $gate_x0 [expr {$gates - $dummies}]] + $l / 2.0 - $pad / 2.0}]
    set right_x1 [expr {[lindex $centre end] + $stripe_half}]
    draw::rect m1 $left_x0 $pad_y0 $left_x1 $pad_y1
    draw::rect m1 $right_x0 $pad_y0 $right_x1 $pad_y1
    for {set k 0} {$k < $dummies} {incr k} {
        foreach index [list $k [expr {$gates - $k}]] {
            set xc [lindex $centre $index]
            draw::rect m1 [expr {$xc - $stripe_half}] $stripe_y0 [expr {$xc + $stripe_half}] $pad_y1
        }
    }

    # Metal2 tracks over the whole strip
    set tx0 [expr {[lindex $centre 0] - $pad / 2.0}]
    set tx1 [expr {[lindex $centre end] + $pad / 2.0}]
    set gx0 [expr {[lindex $core_x 0] - $pad / 2.0}]
    set gx1 [expr {[lindex $core_x end] + $pad / 2.0}]
    set terminals [dict create]
    foreach net {S DA DB GA GB} {
        lassign $track_y($net) t0 t1
        if {[string match G* $net]} {
            draw::rect m2 $gx0 $t0 $gx1 $t1
            dict set terminals $net [list m2 $gx0 $t0 $gx1 $t1]
        } else {
            draw::rect m2 $tx0 $t0 $tx1 $t1
            dict set terminals $net [list m2 $tx0 $t0 $tx1 $t1]
        }
    }

    set bbox [list $x [lindex $track_y(DB) 0] [expr {$x + $length}] [lindex $track_y(GB) 1]]

    # pmos: n+ tap ring inside its own n-well
    if {!$nmos} {
        set gap [expr {max([rule M1.b], [rule Act.b] + [rule pSD.c])}]
        set width [rules::snap [expr {max($cnt + 2 * [rule Cnt.c], [rule TGO.f] - 2 * [rule TGO.a])}]]
        lassign $bbox b0 b1 b2 b3
        set ring [draw::ring hvnsd hvnsc [expr {$b0 - $gap}] [expr {$b1 - $gap}] \
            [expr {$b2 + $gap}] [expr {$b3 + $gap}] $width]
        lassign $ring r0 r1 r2 r3
        dict set terminals B [list m1 $r0 $r1 $r2 [expr {$r1 + $width}]]
        set well [rule NW.e1]
        set bbox [list [expr {$r0 - $well}] [expr {$r1 - $well}] [expr {$r2 + $well}] [expr {$r3 + $well}]]
        draw::rect nwell {*}$bbox
    }

    return [dict create bbox $bbox terminals $terminals order $order nets $nets]
}
