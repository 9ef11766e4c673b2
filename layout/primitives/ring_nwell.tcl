# Closed n-well ring with n+ taps and Metal1 around a box, optionally over nBuLay

source [file join [file dirname [info script]] .. lib draw.tcl]

namespace eval ring_nwell {
    variable spec {
        {x0       coord -}
        {y0       coord -}
        {x1       coord -}
        {y1       coord -}
        {width    um    -}
        {oxide    word:thick|thin thick}
        {isolate  word:no|yes no}
    }
}

# NWell enclosure of the n+ tap
proc ring_nwell::enclosure {oxide} {
    return [rule [expr {$oxide eq "thick" ? "NW.e1" : "NW.e"}]]
}

# least space from the inner NWell edge to n+ or p+ diffusion inside the ring
proc ring_nwell::inner_space {oxide isolate} {
    if {$oxide eq "thick"} {
        set space [expr {max([rule NW.d1], [rule NW.f1])}]
    } else {
        set space [expr {max([rule NW.d], [rule NW.f])}]
    }
    if {$isolate eq "yes"} {
        set space [expr {max($space, [rule nmosi.c])}]
    }
    return $space
}

# distance from the inner box to the edge of the box free for devices
proc ring_nwell::clearance {oxide isolate} {
    return [expr {[enclosure $oxide] + [inner_space $oxide $isolate]}]
}

# Least reach of the nBuLay out from the inner box. It must overlap the NWell by nmosi.d and
# enclose every diffusion inside by nmosi.b.
proc ring_nwell::buried_reach {oxide} {
    set well [enclosure $oxide]
    return [expr {max([rule nmosi.d] - $well, [rule nmosi.b] - [clearance $oxide yes])}]
}

# narrowest ring; with isolation the nBuLay must still end inside the NWell
proc ring_nwell::least_width {oxide isolate} {
    set least [draw::ring_width $oxide]
    if {$isolate eq "yes"} {
        set least [expr {max($least, [buried_reach $oxide] - [enclosure $oxide])}]
    }
    return [rules::snap $least]
}

proc ring_nwell::params {args} {
    variable spec
    set p [draw::params ring_nwell $spec $args]
    dict with p {}
    set kind [expr {$isolate eq "yes" ? "$oxide-oxide ring over nBuLay" : "$oxide-oxide ring"}]
    draw::check_ring ring_nwell $width [least_width $oxide $isolate] $kind $x0 $y0 $x1 $y1
    set room [format %g [expr {2 * [clearance $oxide $isolate]}]]
    if {$x1 - $x0 <= $room + 1e-9 || $y1 - $y0 <= $room + 1e-9} {
        error "ring_nwell: the inner box ($x0 $y0) ($x1 $y1) leaves no room for devices, it must be wider and taller than $room um"
    }
    return $p
}

# Draw the ring around the inner box. Returns a dict with the outer box of the NWell (bbox),
# the bottom side of the Metal1 ring (terminal), the box free for devices (free) and the least
# space from bbox to an unrelated p+ tie (ptap_space) and to unrelated n+ diffusion
# (nactiv_space).
proc ring_nwell::draw {args} {
    set p [params {*}$args]
    dict with p {}

    # tap ring and its well
    set ring [draw::ring {*}[draw::tap_layers n $oxide] $x0 $y0 $x1 $y1 $width]
    lassign $ring X0 Y0 X1 Y1
    set well [enclosure $oxide]
    set bbox [list [expr {$X0 - $well}] [expr {$Y0 - $well}] [expr {$X1 + $well}] [expr {$Y1 + $well}]]
    draw::rect nwell {*}$bbox
    draw::clear nwell [expr {$x0 + $well}] [expr {$y0 + $well}] [expr {$x1 - $well}] [expr {$y1 - $well}]

    set inset [clearance $oxide $isolate]
    set free [list [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]]

    if {$oxide eq "thick"} {
        set ptap_space [rule NW.f1]
        set nactiv_space [rule NW.d1]
    } else {
        set ptap_space [rule NW.f]
        set nactiv_space [rule NW.d]
    }

    # nBuLay under the box and the whole tap
    if {$isolate eq "yes"} {
        set reach [expr {max([buried_reach $oxide], $width)}]
        draw::rect dnwell [expr {$x0 - $reach}] [expr {$y0 - $reach}] [expr {$x1 + $reach}] [expr {$y1 + $reach}]
        set margin [expr {$width + $well - $reach}]
        set ptap_space [expr {max($ptap_space, [rule NBL.f] - $margin)}]
        set nactiv_space [expr {max($nactiv_space, [rule NBL.e] - $margin)}]
    }

    return [dict create bbox $bbox terminal [list m1 $X0 $Y0 $X1 $y0] free $free \
        ptap_space [rules::snap $ptap_space] nactiv_space [rules::snap $nactiv_space]]
}
