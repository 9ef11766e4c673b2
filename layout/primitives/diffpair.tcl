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

    rules::check_size diffpair l $device l $l
    rules::check_size diffpair w $device w $w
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
    lassign [draw::mos_layers $device] diff dcont

    # gate edges and region centres along the strip
    set cnt [rule Cnt.a]
    set order [order $fingers $dummies]
    set gates [llength $order]
    set nets [region_nets $order]
    set strip [draw::strip $x $l $gates]
    dict with strip {}

    # vertical stack
    set stack [draw::gate_stack $y $w]
    dict with stack {}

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
        set well [draw::pmos_well {*}$bbox]
        dict set terminals B [dict get $well terminal]
        set bbox [dict get $well bbox]
    }

    return [dict create bbox $bbox terminals $terminals order $order nets $nets]
}
