# One thick-oxide device of many fingers, in rows of shared diffusion with end dummies
#
# Each row runs dummy, fingers, dummy. Regions alternate source and drain from the source at
# the left; every dummy is tied to its inner neighbour region, gate included, so it is shorted
# and carries no current. Sources and drains leave downwards to Metal2 tracks S and D, the gates
# upwards to track G, and Metal1 straps left of the rows join each track over all rows.

source [file join [file dirname [info script]] .. lib draw.tcl]

namespace eval fingers {
    variable spec {
        {device   word:sg13_hv_nmos|sg13_hv_pmos -}
        {w        um    -}
        {l        um    -}
        {fingers  int   -}
        {rows     int   1}
        {x        coord 0}
        {y        coord 0}
    }
}

# checked parameters, or an error that names the parameter
proc fingers::params {args} {
    variable spec
    set p [draw::params fingers $spec $args]
    dict with p {}
    rules::check_size fingers l $device l $l
    rules::check_size fingers w $device w $w
    if {$fingers < 1} {
        error "fingers: parameter 'fingers' must be 1 or more, got $fingers"
    }
    if {$rows < 1 || $rows > $fingers} {
        error "fingers: parameter 'rows' must lie between 1 and the $fingers fingers, got $rows"
    }
    return $p
}

# fingers of each row from the bottom, the larger counts first
proc fingers::split {count rows} {
    set base [expr {$count / $rows}]
    set extra [expr {$count % $rows}]
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend result [expr {$base + ($r < $extra)}]
    }
    return $result
}

# Region nets of a row of n fingers with one dummy at each end: n + 3 regions, the outer two
# the same as their inner neighbours
proc fingers::region_nets {n} {
    set core {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend core [expr {$k % 2 ? "D" : "S"}]
    }
    return [concat [lindex $core 0] $core [lindex $core end]]
}

# Draw the device with the lower-left corner of its bottom row's diffusion at (x, y). Returns
# bbox, terminals (S, D, G, and B for pmos: net -> {layer x0 y0 x1 y1}), vias (net -> the Via1
# centres {x y} on its strap) and rows (fingers of each row from the bottom).
proc fingers::draw {args} {
    set p [params {*}$args]
    dict with p {}
    set nmos [expr {$device eq "sg13_hv_nmos"}]
    lassign [draw::mos_layers $device] diffusion contact_layer
    set counts [split $fingers $rows]
    set widest [lindex $counts 0]
    set cnt [rule Cnt.a]

    # row geometry, shared by every row; shorter rows start at the same x
    set stack [draw::gate_stack 0 $w]
    dict with stack {}
    set step [expr {$pad + [rule M2.b]}]
    set low_top [expr {$poly_y0 - [rule M2.b]}]
    set track(S) [list [expr {$low_top - $pad}] $low_top]
    set track(D) [list [expr {$low_top - $pad - $step}] [expr {$low_top - $step}]]
    set track(G) [list $pad_y1 [expr {$pad_y1 + $pad}]]
    set pitch [expr {[lindex $track(G) 1] - [lindex $track(D) 0] + [rule M2.b]}]

    # Straps left of the rows, S nearest. They keep M1.e apart, so that wires on Metal3 can
    # rise from every strap side by side.
    set full [draw::strip $x $l [expr {$widest + 2}]]
    set strap_x1 [expr {[lindex [dict get $full centre] 0] - $pad / 2.0 - [rule M1.e]}]
    foreach net {S D G} {
        set strap($net) [list [expr {$strap_x1 - $pad}] $strap_x1]
        set strap_x1 [expr {$strap_x1 - $pad - [rule M1.e]}]
    }

    set vias [dict create]
    set right $x
    for {set r 0} {$r < $rows} {incr r} {
        set n [lindex $counts $r]
        set row_y [expr {$y + $r * $pitch}]
        set gates [expr {$n + 2}]
        set strip [draw::strip $x $l $gates]
        set gate_x0 [dict get $strip gate_x0]
        set centre [dict get $strip centre]
        set right [expr {max($right, $x + [dict get $strip length])}]
        set nets [region_nets $n]

        # diffusion and gates
        draw::rect $diffusion $x $row_y [expr {$x + [dict get $strip length]}] [expr {$row_y + $w}]
        foreach x0 $gate_x0 {
            draw::rect poly $x0 [expr {$row_y + $poly_y0}] [expr {$x0 + $l}] [expr {$row_y + $poly_y1}]
            set xc [expr {$x0 + $l / 2.0}]
            draw::rect poly [expr {$xc - $cnt / 2.0 - [rule Cnt.d]}] [expr {$row_y + $pc_y0 - [rule Cnt.d]}] \
                [expr {$xc + $cnt / 2.0 + [rule Cnt.d]}] [expr {$row_y + $poly_y1}]
            draw::rect pc [expr {$xc - $cnt / 2.0}] [expr {$row_y + $pc_y0}] [expr {$xc + $cnt / 2.0}] [expr {$row_y + $pc_y1}]
        }

        # region contacts, stripes down to their tracks; the outer regions also reach up to
        # their dummy's gate
        for {set k 0} {$k <= $gates} {incr k} {
            set xc [lindex $centre $k]
            set net [lindex $nets $k]
            draw::rect $contact_layer [expr {$xc - $cnt / 2.0}] [expr {$row_y + [rule Cnt.c]}] \
                [expr {$xc + $cnt / 2.0}] [expr {$row_y + $w - [rule Cnt.c]}]
            lassign $track($net) t0 t1
            set top [expr {$k == 0 || $k == $gates ? $pad_y1 : $stripe_y1}]
            draw::rect m1 [expr {$xc - $stripe_half}] [expr {$row_y + $t0}] [expr {$xc + $stripe_half}] [expr {$row_y + $top}]
            draw::via1 $xc [expr {$row_y + ($t0 + $t1) / 2.0}]
        }

        # gate pads, the fingers' up to the gate track, the dummies' joined to the outer region
        lassign $track(G) g0 g1
        for {set i 0} {$i < $gates} {incr i} {
            set xc [expr {[lindex $gate_x0 $i] + $l / 2.0}]
            if {$i == 0 || $i == $gates - 1} {
                set outer [lindex $centre [expr {$i == 0 ? 0 : $gates}]]
                set bar_x0 [expr {min($xc - $pad / 2.0, $outer - $stripe_half)}]
                set bar_x1 [expr {max($xc + $pad / 2.0, $outer + $stripe_half)}]
                draw::rect m1 $bar_x0 [expr {$row_y + $pad_y0}] $bar_x1 [expr {$row_y + $pad_y1}]
                continue
            }
            draw::rect m1 [expr {$xc - $pad / 2.0}] [expr {$row_y + $pad_y0}] [expr {$xc + $pad / 2.0}] [expr {$row_y + $g1}]
            draw::via1 $xc [expr {$row_y + ($g0 + $g1) / 2.0}]
        }

        # tracks, out to the straps
        set last [lindex $centre end]
        set gate_last [expr {[lindex $gate_x0 end-1] + $l / 2.0}]
        foreach net {S D G} {
            lassign $track($net) t0 t1
            set end [expr {($net eq "G" ? $gate_last : $last) + $pad / 2.0}]
            lassign $strap($net) s0 s1
            draw::rect m2 $s0 [expr {$row_y + $t0}] $end [expr {$row_y + $t1}]
            set via_y [expr {$row_y + ($t0 + $t1) / 2.0}]
            draw::via1 [expr {($s0 + $s1) / 2.0}] $via_y
            dict lappend vias $net [list [expr {($s0 + $s1) / 2.0}] $via_y]
        }
    }

    # straps over all rows, long enough for M1.d
    set terminals [dict create]
    set least [rules::snap [expr {max([rule M1.d] / $pad, $pad)}]]
    set top [expr {$y + ($rows - 1) * $pitch}]
    foreach net {S D G} {
        lassign $strap($net) s0 s1
        lassign $track($net) t0 t1
        set b0 [expr {$y + $t0}]
        set b1 [expr {max($top + $t1, $b0 + $least)}]
        draw::rect m1 $s0 $b0 $s1 $b1
        dict set terminals $net [list m1 $s0 $b0 $s1 $b1]
    }

    set bbox [list [lindex $strap(G) 0] [expr {$y + [lindex $track(D) 0]}] $right [expr {$top + [lindex $track(G) 1]}]]

    # pmos: n-well and tap ring
    if {!$nmos} {
        set well [draw::pmos_well {*}$bbox]
        dict set terminals B [dict get $well terminal]
        set bbox [dict get $well bbox]
    }
    return [dict create bbox $bbox terminals $terminals vias $vias rows $counts]
}
