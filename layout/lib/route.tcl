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

# Tracks of a channel whose wires come in from both sides: segments {net x0 x1} as in pack,
# and above, a list of {upper lower} nets where a wire from above at some column would meet a
# wire from below, so upper must take a track nearer the top. Tracks are counted from the top
# and each is filled from the left among the nets whose uppers all have tracks already.
# Returns net -> track; a cycle of constraints is an error, which only a dogleg would solve.
proc route::pack_ordered {segments gap above} {
    if {![string is double -strict $gap] || $gap < 0} {
        error "route: the gap between segments must be a length of 0 um or more, got '$gap'"
    }
    set pending [dict create]
    foreach segment $segments {
        if {[llength $segment] != 3} {
            error "route: a segment is {net x0 x1}, got '$segment'"
        }
        lassign $segment net x0 x1
        if {![string is double -strict $x0] || ![string is double -strict $x1] || $x1 < $x0} {
            error "route: segment of net '$net' has no numeric ends in order: '$segment'"
        }
        if {[dict exists $pending $net]} {
            error "route: net '$net' has two segments"
        }
        dict set pending $net [list $x0 $x1]
    }
    set uppers [dict create]
    foreach pair $above {
        lassign $pair upper lower
        foreach net $pair {
            if {![dict exists $pending $net]} { error "route: constraint names net '$net', which has no segment" }
        }
        if {$upper ne $lower} { dict lappend uppers $lower $upper }
    }

    set result [dict create]
    set track 0
    while {[dict size $pending]} {
        set ready {}
        dict for {net ends} $pending {
            set free 1
            if {[dict exists $uppers $net]} {
                foreach upper [dict get $uppers $net] {
                    if {![dict exists $result $upper]} { set free 0; break }
                }
            }
            if {$free} { lappend ready [list $net {*}$ends] }
        }
        if {![llength $ready]} {
            error "route: the nets [join [lsort [dict keys $pending]] {, }] must each lie above another of them, which needs a dogleg"
        }
        set end ""
        foreach item [lsort -real -index 1 [lsort -index 0 $ready]] {
            lassign $item net x0 x1
            if {$end eq "" || $end + $gap <= $x0 + 1e-9} {
                dict set result $net $track
                dict unset pending $net
                set end $x1
            }
        }
        incr track
    }
    return $result
}
