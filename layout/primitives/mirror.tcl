# Common-centroid current mirror of thick-oxide devices, reference A and output B

source [file join [file dirname [info script]] .. lib draw.tcl]
source [file join [file dirname [info script]] .. lib centroid.tcl]

namespace eval mirror {
    variable spec {
        {device   word:sg13_hv_nmos|sg13_hv_pmos -}
        {wref     um  -}
        {wout     um  -}
        {l        um  -}
        {fingers  int -}
        {ratio    int -}
        {pattern  word:row|2d -}
        {rows     int 2}
        {dummies  int -}
        {x        coord 0}
        {y        coord 0}
    }
}

# checked parameters and arrangement
proc mirror::params {args} {
    variable spec
    set parameters [draw::params mirror $spec $args]
    dict with parameters {}

    rules::check_size mirror l $device l $l
    rules::check_size mirror wref $device w $wref
    rules::check_size mirror wout $device w $wout
    set step [expr {abs($wref - $wout) / 2.0}]
    if {![rules::on_grid $step]} {
        error "mirror: wref = $wref um and wout = $wout um cannot share a channel centre line, because half their difference ([format %g $step] um) is off the [rule grid] um grid"
    }
    if {$fingers < 1} {
        error "mirror: fingers must be at least 1, got $fingers"
    }
    if {$ratio < 1} {
        error "mirror: ratio must be a whole number of at least 1, got $ratio"
    }
    if {$dummies < 1} {
        error "mirror: at least one dummy per end is needed, got $dummies"
    }
    if {$pattern eq "row"} {
        if {[dict exists $args rows] && $rows != 1} {
            error "mirror: rows = $rows is for pattern 2d; pattern row draws one row"
        }
        set count 1
    } else {
        if {$rows < 2} {
            error "mirror: rows must be at least 2 for pattern 2d, got $rows"
        }
        set count $rows
    }

    set outputs [expr {$ratio * $fingers}]
    set words {who mirror name_a "reference (A)" name_b "output (B)" even "reference fingers"}
    dict set parameters arrangement [centroid::arrange $fingers $outputs $count $words]
    return $parameters
}

# The lower-left corner of the bottom row's diffusion is placed at (x, y). The result
# holds bbox, terminals (net -> {layer x0 y0 x1 y1}), and per row from the bottom the gate
# order and the region nets.
proc mirror::draw {args} {
    set parameters [params {*}$args]
    dict with parameters {}
    set nmos [expr {$device eq "sg13_hv_nmos"}]
    lassign [draw::mos_layers $device] diffusion contact_layer

    # gate and region columns
    set contact_size [rule Cnt.a]
    set columns [llength [dict get [lindex $arrangement 0] order]]
    set gates [expr {$columns + 2 * $dummies}]
    set strip [draw::strip $x $l $gates]
    dict with strip {}

    # channels on one centre line
    set width(A) $wref
    set width(B) $wout
    set wide [expr {max($wref, $wout)}]
    foreach kind {A B} {
        set inset($kind) [expr {($wide - $width($kind)) / 2.0}]
    }

    # vertical stack of a row
    set stack [draw::gate_stack 0 $wide]
    dict with stack {}

    # metal2 track heights
    set track_step [expr {$pad + [rule M2.b]}]
    set low_top [expr {$poly_y0 - [rule M2.b]}]
    set track(S)  [list [expr {$low_top - $pad}] $low_top]
    set track(DA) [list [expr {$low_top - $pad - $track_step}] [expr {$low_top - $track_step}]]
    set track(DB) [list [expr {$low_top - $pad - 2 * $track_step}] [expr {$low_top - 2 * $track_step}]]
    set track(G)  [list $pad_y1 [expr {$pad_y1 + $pad}]]
    set row_pitch [expr {[lindex $track(G) 1] - [lindex $track(DB) 0] + [rule M2.b]}]
    set row_count [llength $arrangement]

    # straps left of the array
    set track_nets {S DA DB G}
    set strap_x1 [expr {[lindex $centre 0] - $pad / 2.0 - [rule M1.b]}]
    foreach net $track_nets {
        set strap($net) [list [expr {$strap_x1 - $pad}] $strap_x1]
        set strap_x1 [expr {$strap_x1 - $pad - [rule M1.b]}]
    }

    # track ends
    set track_x0 [expr {[lindex $centre 0] - $pad / 2.0}]
    set track_x1 [expr {[lindex $centre end] + $pad / 2.0}]
    set gate_track_x0 [expr {[lindex $gate_x0 $dummies] + $l / 2.0 - $pad / 2.0}]
    set gate_track_x1 [expr {[lindex $gate_x0 [expr {$gates - $dummies - 1}]] + $l / 2.0 + $pad / 2.0}]
    if {$row_count > 1} {
        foreach net $track_nets {
            set reach($net) [lindex $strap($net) 0]
        }
    } else {
        foreach net {S DA DB} { set reach($net) $track_x0 }
        set reach(G) $gate_track_x0
    }

    set orders {}
    set region_nets {}
    set terminals [dict create]
    for {set r 0} {$r < $row_count} {incr r} {
        set row [lindex $arrangement $r]
        set core [dict get $row order]
        set row_y [expr {$y + $r * $row_pitch}]
        set order [concat [lrepeat $dummies D] $core [lrepeat $dummies D]]
        set nets [concat [lrepeat $dummies S] [dict get $row nets] [lrepeat $dummies S]]
        lappend orders $order
        lappend region_nets $nets

        # dummies match neighbouring fingers
        set kinds [concat [lrepeat $dummies [lindex $core 0]] $core [lrepeat $dummies [lindex $core end]]]

        # Diffusion is drawn one piece per gate. Where fingers of unequal width meet, the
        # wider piece reaches Act.c past its gate to put the step inside the contact column.
        set joins [list $x]
        for {set k 1} {$k < $gates} {incr k} {
            set left [lindex $kinds [expr {$k - 1}]]
            set right [lindex $kinds $k]
            if {$width($left) > $width($right)} {
                lappend joins [expr {[lindex $gate_x0 [expr {$k - 1}]] + $l + [rule Act.c]}]
            } elseif {$width($left) < $width($right)} {
                lappend joins [expr {[lindex $gate_x0 $k] - [rule Act.c]}]
            } else {
                lappend joins [lindex $centre $k]
            }
        }
        lappend joins [expr {$x + $length}]
        for {set i 0} {$i < $gates} {incr i} {
            set kind [lindex $kinds $i]
            set x0 [lindex $joins $i]
            set x1 [lindex $joins [expr {$i + 1}]]
            set bottom [expr {$row_y + $inset($kind)}]
            draw::rect $diffusion $x0 $bottom $x1 [expr {$bottom + $width($kind)}]
            set gate_left [lindex $gate_x0 $i]
            draw::rect poly $gate_left [expr {$row_y + $poly_y0}] [expr {$gate_left + $l}] [expr {$row_y + $poly_y1}]
        }

        # source and drain contacts
        for {set k 0} {$k <= $gates} {incr k} {
            set left [lindex $kinds [expr {max($k - 1, 0)}]]
            set right [lindex $kinds [expr {min($k, $gates - 1)}]]
            set inner [expr {max($inset($left), $inset($right))}]
            set centre_x [lindex $centre $k]
            set net [lindex $nets $k]
            draw::rect $contact_layer [expr {$centre_x - $contact_size / 2.0}] [expr {$row_y + $inner + [rule Cnt.c]}] \
                [expr {$centre_x + $contact_size / 2.0}] [expr {$row_y + $wide - $inner - [rule Cnt.c]}]
            lassign $track($net) track_y0 track_y1
            draw::rect m1 [expr {$centre_x - $stripe_half}] [expr {$row_y + $track_y0}] \
                [expr {$centre_x + $stripe_half}] [expr {$row_y + $stripe_y1}]
            draw::via1 $centre_x [expr {$row_y + ($track_y0 + $track_y1) / 2.0}]
        }

        # gate contacts
        lassign $track(G) gate_track_y0 gate_track_y1
        foreach role $order x0 $gate_x0 {
            set centre_x [expr {$x0 + $l / 2.0}]
            draw::rect poly [expr {$centre_x - $contact_size / 2.0 - [rule Cnt.d]}] [expr {$row_y + $pc_y0 - [rule Cnt.d]}] \
                [expr {$centre_x + $contact_size / 2.0 + [rule Cnt.d]}] [expr {$row_y + $poly_y1}]
            draw::rect pc [expr {$centre_x - $contact_size / 2.0}] [expr {$row_y + $pc_y0}] \
                [expr {$centre_x + $contact_size / 2.0}] [expr {$row_y + $pc_y1}]
            if {$role eq "D"} {
                draw::rect m1 [expr {$centre_x - $pad / 2.0}] [expr {$row_y + $pad_y0}] \
                    [expr {$centre_x + $pad / 2.0}] [expr {$row_y + $pad_y1}]
                continue
            }
            draw::rect m1 [expr {$centre_x - $pad / 2.0}] [expr {$row_y + $pad_y0}] \
                [expr {$centre_x + $pad / 2.0}] [expr {$row_y + $gate_track_y1}]
            draw::via1 $centre_x [expr {$row_y + ($gate_track_y0 + $gate_track_y1) / 2.0}]
        }

        # dummy gates tied to source
        set left_x0 [expr {[lindex $centre 0] - $stripe_half}]
        set left_x1 [expr {[lindex $gate_x0 [expr {$dummies - 1}]] + $l / 2.0 + $pad / 2.0}]
        set right_x0 [expr {[lindex $gate_x0 [expr {$gates - $dummies}]] + $l / 2.0 - $pad / 2.0}]
        set right_x1 [expr {[lindex $centre end] + $stripe_half}]
        draw::rect m1 $left_x0 [expr {$row_y + $pad_y0}] $left_x1 [expr {$row_y + $pad_y1}]
        draw::rect m1 $right_x0 [expr {$row_y + $pad_y0}] $right_x1 [expr {$row_y + $pad_y1}]
        for {set k 0} {$k < $dummies} {incr k} {
            foreach index [list $k [expr {$gates - $k}]] {
                set centre_x [lindex $centre $index]
                draw::rect m1 [expr {$centre_x - $stripe_half}] [expr {$row_y + $stripe_y0}] \
                    [expr {$centre_x + $stripe_half}] [expr {$row_y + $pad_y1}]
            }
        }

        # metal2 tracks and strap vias
        foreach net $track_nets {
            lassign $track($net) track_y0 track_y1
            set end_x [expr {$net eq "G" ? $gate_track_x1 : $track_x1}]
            set shape [list m2 $reach($net) [expr {$row_y + $track_y0}] $end_x [expr {$row_y + $track_y1}]]
            draw::rect {*}$shape
            if {$r == 0} {
                dict set terminals $net $shape
            }
            if {$row_count > 1} {
                lassign $strap($net) strap_left strap_right
                draw::via1 [expr {($strap_left + $strap_right) / 2.0}] [expr {$row_y + ($track_y0 + $track_y1) / 2.0}]
            }
        }
    }

    # vertical straps
    set top [expr {$y + ($row_count - 1) * $row_pitch}]
    if {$row_count > 1} {
        foreach net $track_nets {
            lassign $strap($net) strap_left strap_right
            lassign $track($net) track_y0 track_y1
            draw::rect m1 $strap_left [expr {$y + $track_y0}] $strap_right [expr {$top + $track_y1}]
        }
    }

    set left_edge [expr {$row_count > 1 ? [lindex $strap(G) 0] : $x}]
    set bbox [list $left_edge [expr {$y + [lindex $track(DB) 0]}] \
        [expr {$x + $length}] [expr {$top + [lindex $track(G) 1]}]]

    # PMOS n-well and tap ring
    if {!$nmos} {
        set well [draw::pmos_well {*}$bbox]
        dict set terminals B [dict get $well terminal]
        set bbox [dict get $well bbox]
    }

    return [dict create bbox $bbox terminals $terminals order $orders nets $region_nets]
}
