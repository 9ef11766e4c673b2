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

proc ring_psub::least_width {oxide} {
    return [draw::ring_width $oxide]
}

proc ring_psub::params {args} {
    variable spec
    set p [draw::params ring_psub $spec $args]
    dict with p {}
    draw::check_ring ring_psub $width [least_width $oxide] "$oxide-oxide ring" $x0 $y0 $x1 $y1
    return $p
}

# Draw the ring around the inner box. Returns the outer box and the bottom side as the
# terminal shape.
proc ring_psub::draw {args} {
    set p [params {*}$args]
    dict with p {}
    set outer [draw::ring {*}[draw::tap_layers p $oxide] $x0 $y0 $x1 $y1 $width]
    lassign $outer X0 Y0 X1 Y1
    return [dict create bbox $outer terminal [list m1 $X0 $Y0 $X1 $y0]]
}
