# Track assignment for horizontal routing channels

namespace eval route {}

# Put segments {net x0 x1} on tracks, left edge first: each segment takes the lowest track
# whose last segment ends at least gap before it starts. Returns the track index of every
# segment, in the order given.
proc route::pack {segments gap} {
    if {![string is double -strict $gap] || $gap < 0} {
        error "route: the gap between segments must be a length of 0 um or more, got '$gap'"
    }
    set items {}
    set index 0
    foreach segment $segments {
        if {[llength $segment] != 3} {
            error "route: a segment is {net x0 x1}, got '$segment'"
        }
        lassign $segment net x0 x1
        if {![string is double -strict $x0] || ![string is double -strict $x1]} {
            error "route: segment of net '$net' has no numeric ends: '$segment'"
        }
        if {$x1 < $x0} {
            error "route: segment of net '$net' ends at $x1 before it starts at $x0"
        }
        lappend items [list $index $x0 $x1]
        incr index
    }

    set ends {}
    set tracks [lrepeat [llength $items] 0]
    foreach item [lsort -real -index 1 [lsort -integer -index 0 $items]] {
        lassign $item index x0 x1
        set chosen -1
        for {set track 0} {$track < [llength $ends]} {incr track} {
            if {[lindex $ends $track] + $gap <= $x0 + 1e-9} {
                set chosen $track
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $x1
        } else {
            lset ends $chosen $x1
        }
        lset tracks $index $chosen
    }
    return $tracks
}

# number of tracks that pack used
proc route::count {tracks} {
    if {[llength $tracks] == 0} { return 0 }
    return [expr {[tcl::mathfunc::max {*}$tracks] + 1}]
}
