# Common-centroid finger order of two devices, in one row or in a grid of rows

namespace eval centroid {
    # most symmetric arrangements one request may search
    variable search_limit 50000
}

proc centroid::binomial {n k} {
    if {$k < 0 || $k > $n} { return 0 }
    set k [expr {min($k, $n - $k)}]
    set result 1
    for {set i 1} {$i <= $k} {incr i} {
        set result [expr {$result * ($n - $k + $i) / $i}]
    }
    return $result
}

proc centroid::where {rows} {
    expr {$rows == 1 ? "one row" : "$rows rows"}
}

# Region nets of one row from its letters and its end flags: left or right is 1 where the
# end finger shares its drain with the dummy. Returns "" where the row does not split into
# drain-sharing pairs.
proc centroid::row_nets {row left right} {
    set count [llength $row]
    set inner [expr {$count - $left - $right}]
    if {$inner < 0 || $inner % 2} { return "" }
    for {set i $left} {$i < $count - $right} {incr i 2} {
        if {[lindex $row $i] ne [lindex $row [expr {$i + 1}]]} { return "" }
    }
    set nets [list [expr {$left ? "D[lindex $row 0]" : "S"}]]
    for {set k 1} {$k < $count} {incr k} {
        set i [expr {$k - 1}]
        if {$i >= $left && $k < $count - $right && ($i - $left) % 2 == 0} {
            lappend nets D[lindex $row $i]
        } else {
            lappend nets S
        }
    }
    lappend nets [expr {$right ? "D[lindex $row end]" : "S"}]
    return $nets
}

# Split a symmetric candidate into rows with their region nets, or "" if a row does not pair
# up. Rows in the lower half take the first split that works, in the order: no drain at the
# ends (fewest drain regions), drains at both ends, then left or right only. Their partners
# take the mirror image, so the split is as symmetric as the order.
proc centroid::split_rows {flat rows columns} {
    set result [lrepeat $rows {}]
    for {set r 0} {$r < ($rows + 1) / 2} {incr r} {
        set row [lrange $flat [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
        set found ""
        foreach ends {{0 0} {1 1} {1 0} {0 1}} {
            set nets [row_nets $row {*}$ends]
            if {$nets ne ""} {
                set found $nets
                break
            }
        }
        if {$found eq ""} { return "" }
        lset result $r [dict create order $row nets $found]
        set partner [expr {$rows - 1 - $r}]
        if {$partner != $r} {
            lset result $partner [dict create order [lreverse $row] nets [lreverse $found]]
        }
    }
    return $result
}

# Interleaving score of a grid: the number of neighbours, along rows and along columns,
# that belong to different devices.
proc centroid::boundaries {flat rows columns} {
    set count 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set here [lindex $flat [expr {$r * $columns + $c}]]
            if {$c + 1 < $columns && $here ne [lindex $flat [expr {$r * $columns + $c + 1}]]} {
                incr count
            }
            if {$r + 1 < $rows && $here ne [lindex $flat [expr {($r + 1) * $columns + $c}]]} {
                incr count
            }
        }
    }
    return $count
}

# Spread mismatch of a grid: how far apart the mean squared distances of A and B from the
# centre are, in finger and row steps (scaled to whole numbers). A quadratic gradient shifts
# the two devices alike when it is zero.
proc centroid::spread {flat rows columns a b} {
    set sum(A) 0
    set sum(B) 0
    for {set r 0} {$r < $rows} {incr r} {
        set v [expr {2 * $r - ($rows - 1)}]
        for {set c 0} {$c < $columns} {incr c} {
            set u [expr {2 * $c - ($columns - 1)}]
            set letter [lindex $flat [expr {$r * $columns + $c}]]
            set sum($letter) [expr {$sum($letter) + $u * $u + $v * $v}]
        }
    }
    return [expr {abs($sum(A) * $b - $sum(B) * $a)}]
}

# Every k-subset of 0 .. n-1, ascending, as a list of lists
proc centroid::combinations {n k} {
    if {$k == 0} { return [list {}] }
    set result {}
    set pick {}
    for {set i 0} {$i < $k} {incr i} { lappend pick $i }
    while 1 {
        lappend result $pick
        set i [expr {$k - 1}]
        while {$i >= 0 && [lindex $pick $i] == $n - $k + $i} { incr i -1 }
        if {$i < 0} break
        lset pick $i [expr {[lindex $pick $i] + 1}]
        for {set j [expr {$i + 1}]} {$j < $k} {incr j} {
            lset pick $j [expr {[lindex $pick [expr {$j - 1}]] + 1}]
        }
    }
    return $result
}

# The best arrangement, or the reason why there is none (an error whose message starts
# with "WHO: cannot centre").
proc centroid::search {a b rows words} {
    variable search_limit
    dict with words {}
    set total [expr {$a + $b}]
    set what "$a $name_a and $b $name_b fingers in [where $rows]"
    if {$total % $rows} {
        error "$who: cannot centre $what: $total fingers do not fill $rows rows evenly"
    }
    set columns [expr {$total / $rows}]

    # symmetric partners k and total-1-k always hold the same device, so both counts are
    # even unless a lone centre finger takes the odd one
    set half [expr {$total / 2}]
    set centre ""
    if {$total % 2} {
        set centre [expr {$a % 2 ? "A" : "B"}]
    } elseif {$a % 2} {
        set shape [expr {$rows == 1 ? "a mirror-symmetric row" : "a grid symmetric about its centre"}]
        error "$who: cannot centre $what: with $total fingers $shape needs even counts of both devices"
    }
    set picked [expr {$a / 2}]
    set size [binomial $half $picked]
    if {$size > $search_limit} {
        error "$who: the search over $size symmetric orders of $a $name_a and $b $name_b fingers is longer than the limit of $search_limit; use fewer fingers"
    }

    # Score: most neighbours of different devices first, then the least spread mismatch,
    # then the alphabetically first order read row by row from the bottom. The last key
    # makes the choice deterministic and puts A at the ends of a 1:1 row (ABBA, not BAAB).
    set best ""
    foreach pick [combinations $half $picked] {
        set flat [lrepeat $total B]
        foreach k $pick {
            lset flat $k A
            lset flat [expr {$total - 1 - $k}] A
        }
        if {$centre ne ""} { lset flat $half $centre }
        set arrangement [split_rows $flat $rows $columns]
        if {$arrangement eq ""} continue
        set key [list [expr {-[boundaries $flat $rows $columns]}] \
            [spread $flat $rows $columns $a $b] [join $flat ""]]
        if {$best eq "" || [compare $key $best_key] < 0} {
            set best $arrangement
            set best_key $key
        }
    }
    if {$best eq ""} {
        error "$who: cannot centre $what: no symmetric order lets every finger share its drain with a finger of its own device or an end dummy"
    }
    return $best
}

proc centroid::compare {one two} {
    foreach x $one y $two {
        if {[string is integer -strict $x]} {
            if {$x < $y} { return -1 }
            if {$x > $y} { return 1 }
        } else {
            set order [string compare $x $y]
            if {$order} { return $order }
        }
    }
    return 0
}

# Finger order of a fingers of A and b of B in a given number of rows. Each row is one
# diffusion strip, so every finger needs a source on one side and its own drain on the
# other: fingers pair up around a shared drain, and only a finger at a row end may share its
# drain with the end dummy instead. One row reads the same backwards and a grid of rows is
# unchanged by a half turn, which gives both devices one centroid in x and y.
#
# Returns a list of rows from the bottom, each a dict of order (the letters A and B, left to
# right) and nets (the region nets S, DA or DB, one more than there are fingers). A refusal
# names the counts and the pattern, and suggests a pattern that works where there is one.
# The caller may name itself and the two devices in words (keys who, name_a, name_b and
# even, the fingers whose count should be even), so that a refusal reads in its own terms.
proc centroid::arrange {a b rows {words {}}} {
    set words [dict merge {who centroid name_a A name_b B even "fingers for each device"} $words]
    set who [dict get $words who]
    foreach {name value} [list "count of A" $a "count of B" $b rows $rows] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$who: $name must be a whole number of at least 1, got '$value'"
        }
    }

    if {![catch {search $a $b $rows $words} found]} {
        return $found
    }
    if {![string match "$who: cannot centre*" $found]} {
        error $found
    }
    set total [expr {$a + $b}]
    for {set other 1} {$other <= min($total, 8)} {incr other} {
        if {$other == $rows || $total % $other} continue
        if {![catch {search $a $b $other $words}]} {
            set advice [expr {$other == 1 ? "pattern row" : "pattern 2d with rows $other"}]
            error "$found; use $advice instead"
        }
    }
    error "$found; use an even number of [dict get $words even]"
}
