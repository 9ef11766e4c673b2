# Unit-device array of thick-oxide transistors or rppd resistors
#
# A map assigns every unit of a grid to a device letter, and rings of dummy units surround
# it. Units leave into Metal2 channel tracks between the rows, and Metal1 straps beside the
# array join what spans channels and serve as the terminals.

source [file join [file dirname [info script]] .. lib draw.tcl]
source [file join [file dirname [info script]] .. lib route.tcl]

namespace eval array {
    variable here [file dirname [file normalize [info script]]]
    variable spec {
        {unit     word:sg13_hv_nmos|sg13_hv_pmos|rppd -}
        {w        um    -}
        {l        um    -}
        {map      list  -}
        {dummies  int   -}
        {connect  word:parallel|series parallel}
        {widths   list  {}}
        {x        coord 0}
        {y        coord 0}
    }
}

# checked parameters, or an error that names the parameter
proc array::params {args} {
    variable spec
    set p [draw::params array $spec $args]
    dict with p {}

    rules::check_size array w $unit w $w
    rules::check_size array l $unit l $l

    if {[llength $map] == 0} {
        error "array: parameter 'map' is empty"
    }
    set row 0
    foreach text $map {
        incr row
        if {![regexp {^[A-Z]+$} $text]} {
            error "array: parameter 'map' row $row is '$text', but rows may hold only the device letters A to Z"
        }
        set length [string length $text]
        if {$row == 1} {
            set columns $length
        } elseif {$length != $columns} {
            error "array: parameter 'map' has rows of unequal length: row 1 has $columns units, row $row has $length"
        }
    }

    if {$dummies < 1} {
        error "array: parameter 'dummies' must be 1 or more rings of dummy units, got $dummies"
    }
    if {[catch {dict size $widths}]} {
        error "array: parameter 'widths' must be pairs of letter and width, got '$widths'"
    }
    dict for {letter width} $widths {
        if {$unit eq "rppd"} {
            error "array: parameter 'widths' is for transistor units; rppd units share one width"
        }
        if {![regexp {^[A-Z]$} $letter] || $letter ni [letters $map]} {
            error "array: parameter 'widths' names '$letter', which is no letter of the map"
        }
        if {![string is double -strict $width] || $width <= 0 || ![rules::on_grid $width]} {
            error "array: parameter 'widths' gives letter $letter the width '$width', not a positive length on the [rule grid] um grid"
        }
        rules::check_size array widths $unit w $width
        if {$width > $w + 1e-9} {
            error "array: letter $letter is $width um wide, wider than the row width w = $w um"
        }
        if {![rules::on_grid [expr {($w - $width) / 2.0}]]} {
            error "array: letter $letter ($width um) and the row width w = $w um cannot share a channel centre line, because half their difference is off the [rule grid] um grid"
        }
    }
    if {$connect eq "series" && $unit ne "rppd"} {
        error "array: parameter 'connect' = series needs rppd units; $unit units of one device are always in parallel"
    }
    return $p
}

# letters of the whole grid, top row first, with "-" for a dummy
proc array::grid {map dummies} {
    set columns [expr {[string length [lindex $map 0]] + 2 * $dummies}]
    set edge [lrepeat $columns -]
    set side [lrepeat $dummies -]
    set rows {}
    for {set k 0} {$k < $dummies} {incr k} { lappend rows $edge }
    foreach text $map {
        lappend rows [concat $side [split $text ""] $side]
    }
    for {set k 0} {$k < $dummies} {incr k} { lappend rows $edge }
    return $rows
}

# letters used by the map, in order
proc array::letters {map} {
    return [lsort -unique [split [join $map ""] ""]]
}

# Units of one letter in series order: along the first row that holds it from left to
# right, along the next from right to left, and so on. Each entry is {row column}.
proc array::snake {rows letter} {
    set order {}
    set forward 1
    set index 0
    foreach row $rows {
        set found {}
        set column 0
        foreach cell $row {
            if {$cell eq $letter} { lappend found [list $index $column] }
            incr column
        }
        if {[llength $found]} {
            if {!$forward} { set found [lreverse $found] }
            lappend order {*}$found
            set forward [expr {!$forward}]
        }
        incr index
    }
    return $order
}

# Series chain of one letter: the entry head (top or bottom) of every unit, chosen so that
# as many links as possible stay inside one channel. A top head reaches the channel above
# its row (channel = row), a bottom head the channel below (row + 1).
proc array::chain_heads {units} {
    set cost(top) 0
    set cost(bottom) 0
    set from {}
    set previous_row ""
    foreach unit $units {
        set row [lindex $unit 0]
        set step {}
        foreach entry {top bottom} {
            set entry_channel [expr {$entry eq "top" ? $row : $row + 1}]
            set best ""
            foreach before {top bottom} {
                if {$previous_row eq ""} {
                    set extra 0
                } else {
                    set exit_channel [expr {$before eq "top" ? $previous_row + 1 : $previous_row}]
                    set extra [expr {$exit_channel != $entry_channel}]
                }
                set total [expr {$cost($before) + $extra}]
                if {$best eq "" || $total < $best} {
                    set best $total
                    set choice $before
                }
            }
            set next($entry) $best
            dict set step $entry $choice
        }
        lappend from $step
        array set cost [array get next]
        set previous_row $row
    }

    set entry [expr {$cost(bottom) < $cost(top) ? "bottom" : "top"}]
    set heads {}
    for {set k [expr {[llength $units] - 1}]} {$k >= 0} {incr k -1} {
        set heads [linsert $heads 0 $entry]
        set entry [dict get [lindex $from $k] $entry]
    }
    return $heads
}

# unit geometry, relative to the lower-left corner of its column (x) and its row base (y)
proc array::geometry {unit w l} {
    set cnt [rule Cnt.a]
    set pad [draw::via1_pad]
    set g [dict create pad $pad]

    if {$unit ne "rppd"} {
        # one gate on its own diffusion, source left, drain right, gate contact above
        set strip [draw::strip 0 $l 1]
        set length [dict get $strip length]
        set end [lindex [dict get $strip gate_x0] 0]
        set g [dict merge $g [draw::gate_stack 0 $w]]
        dict set g length $length
        dict set g end $end
        dict set g pitch [expr {$length + [rule Act.b]}]
        lassign [dict get $strip centre] source drain
        dict set g source $source
        dict set g drain $drain
        dict set g gate [expr {$end + floor($l / 2.0 / [rule grid] + 1e-6) * [rule grid]}]
        dict set g m1_left [expr {[dict get $g source] - $pad / 2.0}]
        dict set g m1_right [expr {[dict get $g drain] + $pad / 2.0}]
        return $g
    }

    # Resistor body along y between two heads. The head contacts sit exactly Rppd.c from
    # the SalBlock edge, which the deck checks as a least and a greatest distance.
    set head [expr {[rule Rppd.c] + $cnt + [rule Cnt.d]}]
    set marker [expr {max([rule Rppd.b], [rule Rppd.d])}]
    set block_gap [expr {max([rule EXTB.b], [rule EXTB.c])}]
    set offset [rules::snap [expr {($pad + [rule M1.b]) / 2.0}]]
    set pitch [expr {max($w + 2 * [rule Sal.c] + [rule Sal.b], $w + 2 * $marker + $block_gap, 4 * $offset)}]
    set pitch [expr {ceil($pitch / (2 * [rule grid]) - 1e-6) * 2 * [rule grid]}]
    set poly_x0 [expr {round(($pitch - $w) / 2.0 / [rule grid] - 0.5 + 1e-6) * [rule grid]}]
    set centre [expr {$pitch / 2.0}]

    set count [expr {int(floor(($w - 2 * [rule Cnt.d] + [rule Cnt.b]) / ($cnt + [rule Cnt.b]) + 1e-6))}]
    set span [expr {$count * $cnt + ($count - 1) * [rule Cnt.b]}]
    set first [expr {$poly_x0 + round(($w - $span) / 2.0 / [rule grid] - 0.5 + 1e-6) * [rule grid]}]
    set contacts {}
    for {set k 0} {$k < $count} {incr k} {
        lappend contacts [expr {$first + $k * ($cnt + [rule Cnt.b])}]
    }
    set m1_end [rule M1.c1]
    set height [expr {2 * $head + $l}]

    dict set g pitch $pitch
    dict set g centre $centre
    dict set g poly_x0 $poly_x0
    dict set g head $head
    dict set g height $height
    dict set g contacts $contacts
    dict set g offset $offset
    dict set g bar_x0 [expr {$first - $m1_end}]
    dict set g bar_x1 [expr {$first + $span + $m1_end}]
    dict set g bottom_bar [list [expr {[rule Cnt.d] - $m1_end}] [expr {[rule Cnt.d] + $cnt + $m1_end}]]
    dict set g top_bar [list [expr {$height - [rule Cnt.d] - $cnt - $m1_end}] [expr {$height - [rule Cnt.d] + $m1_end}]]
    dict set g m1_left [expr {min($first - $m1_end, $centre - $offset - $pad / 2.0)}]
    dict set g m1_right [expr {max($first + $span + $m1_end, $centre + $offset + $pad / 2.0)}]
    dict set g row_gap [expr {2 * $marker + $block_gap}]
    return $g
}

# Pins of every unit: {net channel block column x_offset role}. Channel k lies above row k.
# Blocks order the tracks of a channel from the bottom: MOS channels keep the gates of the
# row below under the sources and drains of the row above, so their wires never meet.
proc array::pins {p rows g body} {
    dict with p {}
    set pins {}
    if {$unit ne "rppd"} {
        set r 0
        foreach row $rows {
            set c 0
            foreach cell $row {
                if {$cell eq "-"} {
                    lappend pins [list $body [expr {$r + 1}] upper $c [dict get $g source] source]
                    lappend pins [list $body [expr {$r + 1}] upper $c [dict get $g drain] drain]
                } else {
                    lappend pins [list S$cell [expr {$r + 1}] upper $c [dict get $g source] source]
                    lappend pins [list D$cell [expr {$r + 1}] upper $c [dict get $g drain] drain]
                    lappend pins [list G$cell $r lower $c [dict get $g gate] gate]
                }
                incr c
            }
            incr r
        }
        return $pins
    }

    # rppd: the top head leaves left of the centre, the bottom head right of it, so that
    # wires from the rows on both sides of a channel never share a column
    set top_x [expr {[dict get $g centre] - [dict get $g offset]}]
    set bottom_x [expr {[dict get $g centre] + [dict get $g offset]}]
    array set net {}
    set r 0
    foreach row $rows {
        set c 0
        foreach cell $row {
            if {$cell eq "-"} {
                set net($r,$c,top) $body
                set net($r,$c,bottom) $body
            } elseif {$connect eq "parallel"} {
                set net($r,$c,top) P$cell
                set net($r,$c,bottom) N$cell
            }
            incr c
        }
        incr r
    }
    if {$connect eq "series"} {
        foreach letter [letters $map] {
            set units [snake $rows $letter]
            set heads [chain_heads $units]
            set last [expr {[llength $units] - 1}]
            set k 0
            foreach position $units entry $heads {
                lassign $position r c
                set exit [expr {$entry eq "top" ? "bottom" : "top"}]
                set net($r,$c,$entry) [expr {$k == 0 ? "P$letter" : "${letter}_$k"}]
                set net($r,$c,$exit) [expr {$k == $last ? "N$letter" : "${letter}_[expr {$k + 1}]"}]
                incr k
            }
        }
    }
    set r 0
    foreach row $rows {
        set c 0
        foreach cell $row {
            lappend pins [list $net($r,$c,top) $r single $c $top_x top]
            lappend pins [list $net($r,$c,bottom) [expr {$r + 1}] single $c $bottom_x bottom]
            incr c
        }
        incr r
    }
    return $pins
}

# Draw the array with the lower-left corner of its bounding box at (x, y). Returns a dict
# with bbox, terminals (net -> {layer x0 y0 x1 y1}), vias (net -> the Via1 centres {x y} on
# its straps), body (the body straps, or the tap ring of a pmos array), placement (letter, centre x, centre y for every unit, top row first,
# "-" for a dummy) and, for series rppd, chains (letter -> unit centres from P to N).
proc array::draw {args} {
    set p [params {*}$args]
    dict with p {}
    set rows [grid $map $dummies]
    set row_count [llength $rows]
    set column_count [llength [lindex $rows 0]]
    set g [geometry $unit $w $l]
    set pad [dict get $g pad]
    set cnt [rule Cnt.a]
    set body [expr {$unit eq "sg13_hv_pmos" ? "B" : "VSS"}]

    # a pmos array sits inside its own n+ tap ring and n-well
    set core_x $x
    set core_y $y
    if {$unit eq "sg13_hv_pmos"} {
        set ring_gap [draw::tap_gap]
        set inset [expr {[rule NW.e1] + [draw::ring_width thick] + $ring_gap}]
        set core_x [expr {$x + $inset}]
        set core_y [expr {$y + $inset}]
    }

    # nets, their channels and the straps
    set pins [pins $p $rows $g $body]
    set terminals_wanted [list $body]
    foreach letter [letters $map] {
        if {$unit eq "rppd"} {
            lappend terminals_wanted P$letter N$letter
        } else {
            lappend terminals_wanted D$letter G$letter S$letter
        }
    }
    array set channels {}
    array set column_sum {}
    array set pin_count {}
    foreach pin $pins {
        lassign $pin net channel block column
        lappend channels($net) $channel
        set column_sum($net) [expr {[info exists column_sum($net)] ? $column_sum($net) + $column : $column}]
        incr pin_count($net)
    }
    set left {}
    set right {}
    foreach net [lsort [array names channels]] {
        if {$net eq $body} continue
        set strapped [expr {$net in $terminals_wanted || [llength [lsort -unique $channels($net)]] > 1}]
        if {!$strapped} continue
        switch -glob -- $net {
            G* - S* - P* { lappend left $net }
            D* - N* { lappend right $net }
            default {
                if {$column_sum($net) / double($pin_count($net)) < ($column_count - 1) / 2.0} {
                    lappend left $net
                } else {
                    lappend right $net
                }
            }
        }
    }
    set left [linsert $left 0 $body]
    set right [linsert $right 0 $body]

    # Columns and strap positions. Straps keep the wide-metal spacing M1.e, because the body
    # straps are often joined to a ring by wide Metal1.
    set strap_pitch [expr {$pad + [rule M1.e]}]
    set pitch [dict get $g pitch]
    set left_count [llength $left]
    set column_x0 [expr {$core_x + $left_count * $strap_pitch - [dict get $g m1_left]}]
    array set strap_x {}
    set k 0
    foreach net $left {
        set strap_x(left,$net) [expr {$core_x + $pad / 2.0 + $k * $strap_pitch}]
        incr k
    }
    set core_right [expr {$column_x0 + ($column_count - 1) * $pitch + [dict get $g m1_right]}]
    set k 0
    foreach net [lreverse $right] {
        set strap_x(right,$net) [expr {$core_right + [rule M1.e] + $pad / 2.0 + $k * $strap_pitch}]
        incr k
    }
    set core_x1 [expr {$core_right + [llength $right] * $strap_pitch}]

    # segments of every channel block, then tracks
    array set segment {}
    foreach pin $pins {
        lassign $pin net channel block column offset
        set px [expr {$column_x0 + $column * $pitch + $offset}]
        set key $channel,$block,$net
        if {[info exists segment($key)]} {
            lassign $segment($key) a b
            set segment($key) [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
        } else {
            set segment($key) [list $px $px]
        }
    }
    array set blocks {}
    foreach key [array names segment] {
        lassign [split $key ,] channel block net
        lassign $segment($key) a b
        if {[info exists strap_x(left,$net)]} { set a [expr {min($a, $strap_x(left,$net))}] }
        if {[info exists strap_x(right,$net)]} { set b [expr {max($b, $strap_x(right,$net))}] }
        lappend blocks($channel,$block) [list $net [expr {$a - $pad / 2.0}] [expr {$b + $pad / 2.0}]]
    }
    array set track {}
    array set track_count {}
    foreach key [array names blocks] {
        set segments [lsort -index 0 $blocks($key)]
        set indices [route::pack $segments [rule M2.b]]
        set track_count($key) [route::count $indices]
        foreach item $segments index $indices {
            set track($key,[lindex $item 0]) [list $index [lindex $item 1] [lindex $item 2]]
        }
    }

    # rows and tracks from the bottom up
    set step [expr {$pad + [rule M2.b]}]
    array set base {}
    array set block_y {}
    set floor $core_y
    for {set channel $row_count} {$channel >= 0} {incr channel -1} {
        set below [expr {$channel < $row_count ? $channel : ""}]
        if {$unit eq "rppd"} {
            if {$below ne ""} {
                set floor [expr {$base($below) + [lindex [dict get $g top_bar] 1] + [rule M1.b]}]
            }
            set n [expr {[info exists track_count($channel,single)] ? $track_count($channel,single) : 0}]
            set block_y($channel,single) $floor
            set top [expr {$floor + max($n * $step - [rule M2.b], 0)}]
            if {$channel == 0} break
            set next [expr {$top + [rule M1.b] - [lindex [dict get $g bottom_bar] 0]}]
            if {$below ne ""} {
                set next [expr {max($next, $base($below) + [dict get $g height] + [dict get $g row_gap])}]
            }
            set base([expr {$channel - 1}]) $next
        } else {
            if {$below ne ""} {
                set floor [expr {$base($below) + [dict get $g pad_y1]}]
            }
            set lower [expr {[info exists track_count($channel,lower)] ? $track_count($channel,lower) : 0}]
            set upper [expr {[info exists track_count($channel,upper)] ? $track_count($channel,upper) : 0}]
            set block_y($channel,lower) $floor
            set start $floor
            if {$below ne ""} {
                set start [expr {$floor + max($lower * $step, [rule M1.b])}]
            }
            set block_y($channel,upper) $start
            set top [expr {$start + max($upper * $step - [rule M2.b], 0)}]
            if {$channel == 0} break
            set base([expr {$channel - 1}]) [expr {$top - [dict get $g poly_y0]}]
        }
    }
    if {$unit eq "rppd"} {
        set core_y1 $top
    } else {
        set core_y1 [expr {$base(0) + [dict get $g poly_y1]}]
    }

    # units
    set placement {}
    set r 0
    foreach row $rows {
        set c 0
        foreach cell $row {
            set ux [expr {$column_x0 + $c * $pitch}]
            if {$unit eq "rppd"} {
                set centre [draw_resistor $g $w $l $ux $base($r)]
            } else {
                set width [expr {[dict exists $widths $cell] ? [dict get $widths $cell] : $w}]
                set centre [draw_transistor $g $unit $w $l $ux $base($r) [expr {$cell eq "-"}] $width]
            }
            lappend placement [list $cell {*}$centre]
            incr c
        }
        incr r
    }

    # pins down or up to their tracks
    foreach pin $pins {
        lassign $pin net channel block column offset role
        set px [expr {$column_x0 + $column * $pitch + $offset}]
        lassign $track($channel,$block,$net) index
        set t0 [expr {$block_y($channel,$block) + $index * $step}]
        set t1 [expr {$t0 + $pad}]
        switch -- $role {
            source - drain {
                set half [dict get $g stripe_half]
                set row_y [expr {$base([expr {$channel - 1}]) + [dict get $g stripe_y1]}]
                draw::rect m1 [expr {$px - $half}] $t0 [expr {$px + $half}] $row_y
            }
            gate {
                set row_y [expr {$base($channel) + [dict get $g pad_y0]}]
                draw::rect m1 [expr {$px - $pad / 2.0}] $row_y [expr {$px + $pad / 2.0}] $t1
            }
            top {
                set row_y [expr {$base($channel) + [lindex [dict get $g top_bar] 0]}]
                draw::rect m1 [expr {$px - $pad / 2.0}] $row_y [expr {$px + $pad / 2.0}] $t1
            }
            bottom {
                set row_y [expr {$base([expr {$channel - 1}]) + [lindex [dict get $g bottom_bar] 1]}]
                draw::rect m1 [expr {$px - $pad / 2.0}] $t0 [expr {$px + $pad / 2.0}] $row_y
            }
        }
        draw::via1 $px [expr {($t0 + $t1) / 2.0}]
    }

    # Metal2 tracks
    array set track_at {}
    foreach key [array names track] {
        lassign [split $key ,] channel block net
        lassign $track($key) index a b
        set t0 [expr {$block_y($channel,$block) + $index * $step}]
        draw::rect m2 $a $t0 $b [expr {$t0 + $pad}]
        set track_at($net,$t0) 1
    }

    # Metal1 straps beside the array, each with a via on every track of its net and long
    # enough for M1.d
    set least [rules::snap [expr {max([rule M1.d] / $pad, $pad)}]]
    set terminals [dict create]
    set vias [dict create]
    set body_shapes {}
    foreach side {left right} {
        foreach net [set $side] {
            set sx $strap_x($side,$net)
            set ys [lsort -real -unique [lmap key [array names track_at $net,*] { lindex [split $key ,] 1 }]]
            set s0 [lindex $ys 0]
            set s1 [expr {[lindex $ys end] + $pad}]
            if {$s1 - $s0 < $least} {
                if {$s0 + $least <= $core_y1} {
                    set s1 [expr {$s0 + $least}]
                } else {
                    set s0 [expr {$s1 - $least}]
                }
            }
            set shape [list m1 [expr {$sx - $pad / 2.0}] $s0 [expr {$sx + $pad / 2.0}] $s1]
            draw::rect {*}$shape
            foreach ty $ys {
                draw::via1 $sx [expr {$ty + $pad / 2.0}]
                dict lappend vias $net [list $sx [expr {$ty + $pad / 2.0}]]
            }
            if {$net eq $body} {
                lappend body_shapes $shape
                if {$side eq "left"} { dict set terminals $net $shape }
            } elseif {$net in $terminals_wanted && ![dict exists $terminals $net]} {
                dict set terminals $net $shape
            }
        }
    }

    set bbox [list $core_x $core_y $core_x1 $core_y1]

    # pmos: n+ tap ring joined to both body straps, inside its n-well
    if {$unit eq "sg13_hv_pmos"} {
        lassign $bbox b0 b1 b2 b3
        set well [draw::pmos_well {*}$bbox]
        foreach shape $body_shapes {
            lassign $shape layer s0 t0 s1 t1
            if {$s0 < ($b0 + $b2) / 2.0} {
                draw::rect m1 [expr {$b0 - $ring_gap}] $t0 $s1 $t1
            } else {
                draw::rect m1 $s0 $t0 [expr {$b2 + $ring_gap}] $t1
            }
        }
        set body_shapes [list [dict get $well terminal]]
        dict set terminals B [dict get $well terminal]
        set bbox [dict get $well bbox]
    }

    # Magic writes no EXTBlock, without which rppd is no device in the GDS. draw::cell adds
    # it once the file is written, so a cell with rppd units must be written through it.
    if {$unit eq "rppd" && [list array::add_extblock] ni $draw::after_write} {
        lappend draw::after_write [list array::add_extblock]
    }

    set result [dict create bbox $bbox terminals $terminals vias $vias body $body_shapes placement $placement]
    if {$unit eq "rppd" && $connect eq "series"} {
        set chains [dict create]
        foreach letter [letters $map] {
            set centres {}
            foreach unit_position [snake $rows $letter] {
                lassign $unit_position r c
                lappend centres [lrange [lindex $placement [expr {$r * $column_count + $c}]] 1 2]
            }
            dict set chains $letter $centres
        }
        dict set result chains $chains
    }
    return $result
}

# a coordinate without the rounding noise of the sums that made it
proc array::tidy {value} {
    return [expr {round($value * 1e4) / 1e4}]
}

# EXTBlock around every resistor of a written GDS, by a KLayout step
proc array::add_extblock {gds} {
    variable here
    set script [file join $here .. lib extblock.py]
    if {[catch {exec klayout -b -r $script -rd gds=$gds -rd grow=[rule Rppd.d] -rd space=[rule EXTB.b] 2>@1} output]} {
        error "the EXTBlock step failed: $output"
    }
}

# One transistor in the row whose diffusion starts at (ux, yd); a dummy has its gate, source
# and drain joined at gate-contact height. A narrower unit (width below w) sits on the row's
# channel centre line. Returns the centre of the gate.
proc array::draw_transistor {g unit w l ux yd dummy {width ""}} {
    if {$width eq ""} { set width $w }
    set inset [expr {($w - $width) / 2.0}]
    set cnt [rule Cnt.a]
    set pad [dict get $g pad]
    lassign [draw::mos_layers $unit] diff dcont
    set length [dict get $g length]
    set gate_x0 [expr {$ux + [dict get $g end]}]
    set xg [expr {$ux + [dict get $g gate]}]
    set half [dict get $g stripe_half]

    draw::rect $diff $ux [expr {$yd + $inset}] [expr {$ux + $length}] [expr {$yd + $inset + $width}]
    draw::rect poly $gate_x0 [expr {$yd + [dict get $g poly_y0]}] [expr {$gate_x0 + $l}] [expr {$yd + [dict get $g poly_y1]}]

    set pc_y0 [expr {$yd + [dict get $g pc_y0]}]
    draw::rect poly [expr {$xg - $cnt / 2.0 - [rule Cnt.d]}] [expr {$pc_y0 - [rule Cnt.d]}] \
        [expr {$xg + $cnt / 2.0 + [rule Cnt.d]}] [expr {$yd + [dict get $g poly_y1]}]
    draw::rect pc [expr {$xg - $cnt / 2.0}] $pc_y0 [expr {$xg + $cnt / 2.0}] [expr {$pc_y0 + $cnt}]
    set pad_y0 [expr {$yd + [dict get $g pad_y0]}]
    set pad_y1 [expr {$yd + [dict get $g pad_y1]}]
    draw::rect m1 [expr {$xg - $pad / 2.0}] $pad_y0 [expr {$xg + $pad / 2.0}] $pad_y1

    set stripe_top [expr {$yd + [dict get $g stripe_y1]}]
    if {$dummy} { set stripe_top $pad_y1 }
    foreach name {source drain} {
        set xc [expr {$ux + [dict get $g $name]}]
        draw::rect $dcont [expr {$xc - $cnt / 2.0}] [expr {$yd + $inset + [rule Cnt.c]}] \
            [expr {$xc + $cnt / 2.0}] [expr {$yd + $inset + $width - [rule Cnt.c]}]
        draw::rect m1 [expr {$xc - $half}] [expr {$yd + [dict get $g stripe_y0]}] [expr {$xc + $half}] $stripe_top
    }
    if {$dummy} {
        draw::rect m1 [expr {$ux + [dict get $g source] - $half}] $pad_y0 \
            [expr {$ux + [dict get $g drain] + $half}] $pad_y1
    }
    return [list [tidy [expr {$gate_x0 + $l / 2.0}]] [tidy [expr {$yd + $w / 2.0}]]]
}

# One rppd unit in the column at ux with the bottom of its lower head at yr: square
# contacts in one row on each head, Metal1 bars over them. Returns the centre of the body.
proc array::draw_resistor {g w l ux yr} {
    set cnt [rule Cnt.a]
    set x0 [expr {$ux + [dict get $g poly_x0]}]
    set x1 [expr {$x0 + $w}]
    set head [dict get $g head]
    set height [dict get $g height]

    draw::rect poly $x0 $yr $x1 [expr {$yr + $head}]
    draw::rect pres $x0 [expr {$yr + $head}] $x1 [expr {$yr + $head + $l}]
    draw::rect poly $x0 [expr {$yr + $head + $l}] $x1 [expr {$yr + $height}]

    foreach contact_y [list [expr {$yr + [rule Cnt.d]}] [expr {$yr + $height - [rule Cnt.d] - $cnt}]] {
        foreach contact_x [dict get $g contacts] {
            set cx [expr {$ux + $contact_x}]
            draw::rect pc $cx $contact_y [expr {$cx + $cnt}] [expr {$contact_y + $cnt}]
        }
    }
    foreach bar {bottom_bar top_bar} {
        lassign [dict get $g $bar] b0 b1
        draw::rect m1 [expr {$ux + [dict get $g bar_x0]}] [expr {$yr + $b0}] \
            [expr {$ux + [dict get $g bar_x1]}] [expr {$yr + $b1}]
    }
    return [list [tidy [expr {$x0 + $w / 2.0}]] [tidy [expr {$yr + $height / 2.0}]]]
}
