# Closed p+ substrate ring with contacts and Metal1 around a box

source [file join [file dirname [info script]] .. lib draw.tcl]

namespace eval ring_psub {
    variable spec {
        {x0     coord -}
        {y0     coord -}
        {x1     coord -}
        {y1     coord -}
        {width  um    -}
        {oxide  word:thick|thin thick}
    }
}

# narrowest ring: one contact in its Cnt.c enclosure, and under thick oxide a ThickGateOx
# strip of at least TGO.f once it extends TGO.a on both sides
proc ring_psub::least_width {oxide} {
    set least [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
    if {$oxide eq "thick"} {
        set least [expr {max($least, [rule TGO.f] - 2 * [rule TGO.a])}]
    }
    return [rules::snap $least]
}

proc ring_psub::params {args} {
    variable spec
    set p [draw::params ring_psub $spec $args]
    dict with p {}
    set least [least_width $oxide]
    if {$width < $least - 1e-9} {
        error "ring_psub: width $width um is below the least $least um for a $oxide-oxide ring"
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "ring_psub: the inner box ($x0 $y0) ($x1 $y1) is empty"
    }
    return $p
}

# Draw the ring around the inner box. Returns the outer box and the bottom side as the
# terminal shape.
proc ring_psub::draw {args} {
    set p [params {*}$args]
    dict with p {}
    if {$oxide eq "thick"} {
        set outer [draw::ring hvpsd hvpsc $x0 $y0 $x1 $y1 $width]
    } else {
        set outer [draw::ring psd psc $x0 $y0 $x1 $y1 $width]
    }
    lassign $outer X0 Y0 X1 Y1
    return [dict create bbox $outer terminal [list m1 $X0 $Y0 $X1 $y0]]
}
