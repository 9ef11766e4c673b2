# The conveyor laid out whole: devices and unit arrays in their rings, in two rows about one
# channel
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     layout/cells/ccii.tcl   (writes build/gds/ccii.gds)
#
# ACAMP_SIZES names another sizes file and ACAMP_GDS another folder. As in the regression
# set, every step runs under catch and a failure exits 1.

set ccii_here [file dirname [file normalize [info script]]]
foreach file [lsort [glob -directory [file join $ccii_here .. primitives] *.tcl]] {
    source $file
}
source [file join $ccii_here .. .. sizing sizes.tcl]

namespace eval ccii {
    # The layout's own netlist, written apart from the schematic: drain gate source body.
    # Nets inside the reference carry its instance name, as the flat extracted netlist does.
    variable devices {
        MP1  {VSS       Y         A         A}
        MN2  {D2        Y         B         B}
        MN2C {VDD       A         D2        D2}
        MP5  {A         VBP       S5        VDD}
        MN6  {B         VBN       S6        VSS}
        MN4  {DP        A         X         X}
        MP3  {DN        B         X         X}
        MP7  {P7        DP        SP7       VDD}
        MP8  {P8        DP        SP8       VDD}
        MP9  {DP        VCP       P7        VDD}
        MP10 {Z         VCP       P8        VDD}
        MN7  {N7        DN        SN7       VSS}
        MN8  {N8        DN        SN8       VSS}
        MN9  {DN        VCN       N7        VSS}
        MN10 {Z         VCN       N8        VSS}
        MPB  {VCN       VBP       SPB       VDD}
        MNC  {VCN       VCN       CN        VSS}
        MPC  {VCP       VCP       CP        VDD}
        MNB  {VCP       VBN       SNB       VSS}
        MPR1 {VBN       VBP       xref_SR1  VDD}
        MPR2 {VBP       VBP       xref_SR2  VDD}
        MNR1 {VBN       VBN       xref_SNR1 VSS}
        MNR2 {VBP       VBN       xref_RS   VSS}
        MS1  {VBP       VBP       xref_S1   VSS}
        MS2  {xref_S1   xref_S1   VBN       VSS}
    }

    # rppd resistors and their two ends; RB is the chain of R_B units
    variable resistors {
        R5   {VDD       S5}
        R6   {S6        VSS}
        R7   {VDD       SP7}
        R8   {VDD       SP8}
        RN7  {SN7       VSS}
        RN8  {SN8       VSS}
        RPB  {VDD       SPB}
        RPR1 {VDD       xref_SR1}
        RPR2 {VDD       xref_SR2}
        RNR1 {xref_SNR1 VSS}
        RNB  {SNB       VSS}
        RCN  {CN        VSS}
        RCP  {VDD       CP}
        RB   {xref_RS   VSS}
    }

    # Blocks in their rings. A lone device is drawn in rows of fingers, matched devices as a
    # unit array whose map gives the members the letters A, B, ... in order; rows counts the
    # rows without dummies, units the series units of each resistor. The rows keep every part
    # of every diffusion within the 20 um of LU.a and LU.b of its ring: nb, whose 7.6 um units
    # are the tallest NMOS units, takes one row. Each row of the floorplan is listed from the
    # axis outwards, so MP1 and MP3, and MN2 and MN4, sit on either side of it.
    variable floorplan {
        top {
            left  {mp1 pm pb}
            right {mp3 pc rp r5 rn}
        }
        bottom {
            left  {mn2 mn2c nc nm rz ms1}
            right {mn4 nb ms2 r6 rb rcn rcp}
        }
    }
    variable blocks {
        mp1  {members {MP1}                rows 3}
        mp3  {members {MP3}                rows 4}
        pm   {members {MP7 MP8}            rows 2}
        pc   {members {MP9 MP10 MPC}       rows 2}
        pb   {members {MPR1 MPR2 MP5 MPB}  rows 2}
        mn2  {members {MN2}                rows 2}
        mn4  {members {MN4}                rows 3}
        mn2c {members {MN2C}               rows 1}
        nm   {members {MN7 MN8}            rows 2}
        nc   {members {MN9 MN10 MNC}       rows 2}
        nb   {members {MNR1 MNR2 MN6 MNB}  rows 1}
        ms1  {members {MS1}                rows 1}
        ms2  {members {MS2}                rows 1}
        rz   {members {R7 R8 RN7 RN8}      rows 1 units 6}
        rp   {members {RPR1 RPR2 RPB}      rows 1 units 12}
        r5   {members {R5}                 rows 1 units 6}
        rn   {members {RNR1 RNB}           rows 1 units 4}
        r6   {members {R6}                 rows 1 units 2}
        rcn  {members {RCN}                rows 1 units 16}
        rcp  {members {RCP}                rows 1 units 16}
        rb   {members {RB}                 rows 1}
    }

    # space between blocks, and between the blocks and the channel
    variable block_gap 2.5
    variable channel_gap 1.0
    variable rail_width 2.0
}

# maps

# Rows of a map whose letters each have their centroid at the centre of the grid: the second
# half of the units in reading order is the first half turned by 180 degrees. counts is a list
# of letter and unit count; a lone letter may have any count, several need even counts.
proc ccii::centroid_map {counts rows} {
    set total 0
    foreach {letter count} $counts { incr total $count }
    if {$total % $rows} {
        error "ccii: $total units do not fill $rows rows"
    }
    set columns [expr {$total / $rows}]
    if {[llength $counts] == 2} {
        return [lrepeat $rows [string repeat [lindex $counts 0] $columns]]
    }
    foreach {letter count} $counts {
        if {$count % 2} {
            error "ccii: letter $letter has $count units, an odd count that no centroid map of several devices can centre"
        }
    }
    if {$total % 2} {
        error "ccii: $total units cannot be split into two halves"
    }

    # first half, each letter spread evenly
    set half [expr {$total / 2}]
    set placed [dict create]
    foreach {letter count} $counts { dict set placed $letter 0 }
    set sequence {}
    for {set i 0} {$i < $half} {incr i} {
        set best ""
        foreach {letter count} $counts {
            set lag [expr {($i + 1) * ($count / 2) / double($half) - [dict get $placed $letter]}]
            if {[dict get $placed $letter] >= $count / 2} continue
            if {$best eq "" || $lag > $best_lag + 1e-9} {
                set best $letter
                set best_lag $lag
            }
        }
        lappend sequence $best
        dict incr placed $best
    }
    set cells [concat $sequence [lreverse $sequence]]
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend result [join [lrange $cells [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]] ""]
    }
    return $result
}

# blocks

# Generator, parameters and the nets of every terminal of one block, from the sizes file: a
# dict with kind (fingers or array), unit, params, terminals (terminal -> net) and body.
proc ccii::block_plan {name sizes} {
    variable devices
    variable resistors
    variable blocks
    set spec [dict get $blocks $name]
    set members [dict get $spec members]
    set rows [dict get $spec rows]
    set letters {A B C D E F}
    set terminals [dict create]
    set counts {}

    if {[dict exists $devices [lindex $members 0]]} {
        set all [dict get $sizes sizes]
        set widths {}
        set body ""
        foreach member $members letter [lrange $letters 0 [expr {[llength $members] - 1}]] {
            if {![dict exists $all $member]} { error "ccii: the sizes file has no size for $member" }
            set size [dict get $all $member]
            lassign [dict get $devices $member] drain gate source bulk
            if {$body eq ""} {
                set body $bulk
                set model [dict get $size model]
                set l [dict get $size l]
            } elseif {$bulk ne $body || [dict get $size model] ne $model || [dict get $size l] != $l} {
                error "ccii: $member differs from [lindex $members 0] in body, model or length, so block $name cannot hold both"
            }
            lappend widths $letter [dict get $size w]
            lappend counts $letter [dict get $size nf]
            dict set terminals D$letter $drain
            dict set terminals G$letter $gate
            dict set terminals S$letter $source
        }
        if {[llength $members] == 1} {
            set params [list device $model w [dict get $widths A] l $l fingers [dict get $counts A] rows $rows]
            return [dict create kind fingers unit $model params $params \
                terminals [dict create S $source D $drain G $gate] body $body]
        }
        set w [tcl::mathfunc::max {*}[dict values $widths]]
        set narrow {}
        foreach {letter width} $widths {
            if {$width != $w} { lappend narrow $letter $width }
        }
        set params [list unit $model w $w l $l map [centroid_map $counts $rows] dummies 1 widths $narrow]
        return [dict create kind array unit $model params $params terminals $terminals body $body]
    }

    # rppd: every member of one width and length, cut into equal series units
    set res [dict get $sizes resistors]
    set rb [dict get $sizes rb]
    set units [expr {[dict exists $spec units] ? [dict get $spec units] : [dict get $rb units]}]
    set grid [rule grid]
    foreach member $members letter [lrange $letters 0 [expr {[llength $members] - 1}]] {
        if {$member eq "RB"} {
            set size [dict create w [dict get $rb w] l [expr {[dict get $rb l] * [dict get $rb units]}]]
        } elseif {[dict exists $res $member]} {
            set size [dict get $res $member]
        } else {
            error "ccii: the sizes file has no size for $member"
        }
        if {![info exists w]} {
            set w [dict get $size w]
            set length [dict get $size l]
        } elseif {[dict get $size w] != $w || [dict get $size l] != $length} {
            error "ccii: $member differs from [lindex $members 0] in width or length, so block $name cannot hold both"
        }
        lappend counts $letter $units
        lassign [dict get $resistors $member] first second
        dict set terminals P$letter $first
        dict set terminals N$letter $second
    }
    set l [expr {round($length / $units / $grid) * $grid}]
    set l [format %.3f $l]
    return [dict create kind array unit rppd terminals $terminals body VSS \
        params [list unit rppd w $w l $l map [centroid_map $counts $rows] dummies 1 connect series]]
}

# A pin where a wire of the channel meets a block: {net x y kind}, kind strap (Via1 and its
# Metal2 pad are drawn) or ring (bare Metal1).
proc ccii::ring_pin {net outer width side} {
    lassign $outer x0 y0 x1 y1
    set x [expr {$x0 + $width / 2.0}]
    set y [expr {[exit_side $net $side] eq "below" ? $y0 + $width / 2.0 : $y1 - $width / 2.0}]
    return [list $net $x $y ring]
}

# the side of a block where the wire of a net leaves: signals towards the channel, the
# supplies away from it to their rails
proc ccii::exit_side {net side} {
    if {$net ni {VDD VSS}} { return $side }
    return [expr {$side eq "below" ? "above" : "below"}]
}

# Draw one block with its array's lower-left corner at (x, y); side is where the channel
# lies (below or above). Returns bbox and pins.
proc ccii::draw_block {plan x y side} {
    dict with plan {}
    set drawn [${kind}::draw {*}$params x $x y $y]
    set pins {}

    # a strap's pin is its Via1 nearest the side its wire leaves
    set vias [dict get $drawn vias]
    dict for {terminal net} $terminals {
        if {![dict exists $vias $terminal]} {
            error "ccii: the array has no strap for its terminal $terminal"
        }
        set points [lsort -real -index 1 [dict get $vias $terminal]]
        set point [expr {[exit_side $net $side] eq "below" ? [lindex $points 0] : [lindex $points end]}]
        lappend pins [list $net {*}$point strap]
    }

    # pmos: the array's own n-well tap ring is the body
    if {$unit eq "sg13_hv_pmos"} {
        lassign [dict get $drawn bbox] b0 b1 b2 b3
        set well [rule NW.e1]
        set ring [list [expr {$b0 + $well}] [expr {$b1 + $well}] [expr {$b2 - $well}] [expr {$b3 - $well}]]
        lappend pins [ring_pin $body $ring [draw::ring_width thick] $side]
        return [dict create bbox [dict get $drawn bbox] pins $pins]
    }

    # p+ ring on the body at NW.f1, joined to the body straps on both sides
    set oxide [expr {$unit eq "rppd" ? "thin" : "thick"}]
    set margin [rule NW.f1]
    lassign [dict get $drawn bbox] x0 y0 x1 y1
    set inner [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
    set width [ring_psub::least_width $oxide]
    set ring [ring_psub::draw {*}[list x0 [lindex $inner 0] y0 [lindex $inner 1] x1 [lindex $inner 2] y1 [lindex $inner 3]] \
        width $width oxide $oxide]
    set straps [expr {[dict exists $drawn body] ? [dict get $drawn body] : {}}]
    foreach shape $straps {
        lassign $shape layer s0 t0 s1 t1
        if {$s0 < ($x0 + $x1) / 2.0} {
            draw::rect m1 [lindex $inner 0] $t0 $s1 $t1
        } else {
            draw::rect m1 $s0 $t0 [lindex $inner 2] $t1
        }
    }
    lappend pins [ring_pin $body [dict get $ring bbox] $width $side]
    set bbox [dict get $ring bbox]
    if {$unit eq "rppd" || $body eq "VSS"} {
        return [dict create bbox $bbox pins $pins]
    }

    # a body of its own: the p-well sits over nBuLay inside an n-well ring on VDD, and a
    # p+ ring on VSS goes round that
    lassign $bbox r0 r1 r2 r3
    set inset [ring_nwell::clearance thick yes]
    set well_width [ring_nwell::least_width thick yes]
    set isolation [ring_nwell::draw x0 [expr {$r0 - $inset}] y0 [expr {$r1 - $inset}] \
        x1 [expr {$r2 + $inset}] y1 [expr {$r3 + $inset}] width $well_width isolate yes]
    set well [rule NW.e1]
    lassign [dict get $isolation bbox] n0 n1 n2 n3
    set well_ring [list [expr {$n0 + $well}] [expr {$n1 + $well}] [expr {$n2 - $well}] [expr {$n3 - $well}]]
    lappend pins [ring_pin VDD $well_ring $well_width $side]

    set space [dict get $isolation ptap_space]
    set substrate [ring_psub::draw x0 [expr {$n0 - $space}] y0 [expr {$n1 - $space}] \
        x1 [expr {$n2 + $space}] y1 [expr {$n3 + $space}] width [ring_psub::least_width thick]]
    lappend pins [ring_pin VSS [dict get $substrate bbox] [ring_psub::least_width thick] $side]
    return [dict create bbox [dict get $substrate bbox] pins $pins]
}

# Size and pins of a block drawn at the origin in a scratch cell
proc ccii::measure {plan side} {
    load _ccii_measure -silent
    set result [draw_block $plan 0 0 $side]
    load ccii -silent
    cellname delete _ccii_measure
    return $result
}

# routing

# Signal tracks of the channel. pins: {net x y row}. Each net's Metal2 segment spans its pins;
# where a wire from the top row would meet one from the bottom row in one column, the top
# row's net takes the higher track. Returns net -> track counted from the top.
proc ccii::tracks {pins} {
    set pad [draw::via1_pad]
    set pitch [expr {$pad + [rule M3.b]}]
    array set low {}
    array set high {}
    foreach pin $pins {
        lassign $pin net x
        if {![info exists low($net)]} {
            set low($net) $x
            set high($net) $x
        }
        set low($net) [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
    }
    set segments {}
    foreach net [lsort [array names low]] {
        if {$low($net) == $high($net)} { error "ccii: net $net reaches only one column" }
        lappend segments [list $net [expr {$low($net) - $pad / 2.0}] [expr {$high($net) + $pad / 2.0}]]
    }
    set above {}
    foreach upper $pins {
        lassign $upper net x y row
        if {$row ne "top"} continue
        foreach lower $pins {
            lassign $lower other u v side
            if {$side eq "bottom" && $other ne $net && abs($u - $x) < $pitch - 1e-9} {
                lappend above [list $net $other]
            }
        }
    }
    return [route::pack_ordered $segments [rule Mn.e] $above]
}

# Refuse two Metal3 stubs of different nets closer than their spacing: stubs {net x y0 y1}
proc ccii::check_stubs {stubs} {
    set pad [draw::via1_pad]
    set pitch [expr {$pad + [rule M3.b]}]
    set sorted [lsort -real -index 1 $stubs]
    set count [llength $sorted]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sorted $i] net x a b
        for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
            lassign [lindex $sorted $k] other u c d
            if {$u - $x >= $pitch - 1e-9} break
            if {$net eq $other} continue
            if {$c < $b + [rule M3.b] && $a < $d + [rule M3.b]} {
                error "ccii: the stubs of $net and $other at x = [format %.3f $x] and [format %.3f $u] um are closer than [format %.3f $pitch] um"
            }
        }
    }
}

# a square of Via2 cuts joining a Metal2 rail to a Metal3 rail where both cover the box
proc ccii::via2_field {x0 y0 x1 y1} {
    set pitch [expr {[rule V2.a] + 0.31}]
    set margin [expr {[rule V2.a] / 2.0 + [rule V2.c1]}]
    for {set x [expr {$x0 + $margin}]} {$x <= $x1 - $margin + 1e-9} {set x [expr {$x + $pitch}]} {
        for {set y [expr {$y0 + $margin}]} {$y <= $y1 - $margin + 1e-9} {set y [expr {$y + $pitch}]} {
            draw::via2 [rules::snap $x] [rules::snap $y]
        }
    }
}

# the whole cell

proc ccii::draw {sizes_file} {
    variable floorplan
    variable devices
    variable resistors
    variable block_gap
    variable channel_gap
    variable rail_width
    set sizes [sizes::read $sizes_file [dict keys $devices]]
    set drawn [lsearch -all -inline -not [dict keys $resistors] RB]
    foreach name [dict keys [dict get $sizes resistors]] {
        if {$name ni $drawn} { error "ccii: the sizes file sizes resistor $name, which the layout does not draw" }
    }
    set pad [draw::via1_pad]
    set rows {top bottom}
    set names [dict create]
    foreach row $rows {
        dict set names $row [concat [dict get $floorplan $row left] [dict get $floorplan $row right]]
    }

    # every block's plan, size and pins at the origin
    set plans [dict create]
    set measured [dict create]
    foreach row $rows {
        set side [expr {$row eq "top" ? "below" : "above"}]
        foreach name [dict get $names $row] {
            dict set plans $name [block_plan $name $sizes]
            dict set measured $name [measure [dict get $plans $name] $side]
        }
    }

    # x of every block's array origin, outwards from the axis at x = 0
    set origin_x [dict create]
    foreach row $rows {
        foreach direction {left right} {
            set edge [expr {$direction eq "left" ? -$block_gap / 2.0 : $block_gap / 2.0}]
            foreach name [dict get $floorplan $row $direction] {
                lassign [dict get $measured $name bbox] b0 b1 b2 b3
                if {$direction eq "left"} {
                    set x [rules::snap [expr {$edge - $b2}]]
                    set edge [expr {$x + $b0 - $block_gap}]
                } else {
                    set x [rules::snap [expr {$edge - $b0}]]
                    set edge [expr {$x + $b2 + $block_gap}]
                }
                dict set origin_x $name $x
            }
        }
    }

    # signal pins at their x and the channel's tracks
    set signal_pins {}
    foreach row $rows {
        foreach name [dict get $names $row] {
            set dx [dict get $origin_x $name]
            foreach pin [dict get $measured $name pins] {
                lassign $pin net x
                if {$net in {VDD VSS}} continue
                lappend signal_pins [list $net [expr {$x + $dx}] 0 $row]
            }
        }
    }
    set track_of [tracks $signal_pins]
    set track_count [expr {[tcl::mathfunc::max {*}[dict values $track_of]] + 1}]

    # heights: the bottom row hangs below y = 0, the channel's tracks, the top row above
    set step [expr {$pad + [rule Mn.e]}]
    set channel_top [expr {$channel_gap + $track_count * $step - [rule Mn.e]}]
    set top_floor [rules::snap [expr {$channel_top + $channel_gap}]]
    set origin_y [dict create]
    set left 0
    set right 0
    set high $top_floor
    set low 0
    foreach row $rows {
        foreach name [dict get $names $row] {
            lassign [dict get $measured $name bbox] b0 b1 b2 b3
            set y [expr {$row eq "top" ? $top_floor - $b1 : -$b3}]
            dict set origin_y $name $y
            set dx [dict get $origin_x $name]
            set left [expr {min($left, $dx + $b0)}]
            set right [expr {max($right, $dx + $b2)}]
            set high [expr {max($high, $y + $b3)}]
            set low [expr {min($low, $y + $b1)}]
        }
    }

    # supply rails round the rows: VDD then VSS above the top row, VSS then VDD below the
    # bottom row, joined by Metal3 rails at the left (VDD) and right (VSS) ends
    set space [expr {2 * [rule Mn.e]}]
    set rail(VDD,top) [list [expr {$high + $channel_gap}] [expr {$high + $channel_gap + $rail_width}]]
    set rail(VSS,top) [list [expr {$high + $channel_gap + $rail_width + $space}] [expr {$high + $channel_gap + 2 * $rail_width + $space}]]
    set rail(VSS,bottom) [list [expr {$low - $channel_gap - $rail_width}] [expr {$low - $channel_gap}]]
    set rail(VDD,bottom) [list [expr {$low - $channel_gap - 2 * $rail_width - $space}] [expr {$low - $channel_gap - $rail_width - $space}]]
    set vdd_x [list [expr {$left - $channel_gap - $rail_width}] [expr {$left - $channel_gap}]]
    set vss_x [list [expr {$right + $channel_gap}] [expr {$right + $channel_gap + $rail_width}]]

    # blocks at their places
    set pins {}
    foreach row $rows {
        set side [expr {$row eq "top" ? "below" : "above"}]
        foreach name [dict get $names $row] {
            set drawn [draw_block [dict get $plans $name] [dict get $origin_x $name] [dict get $origin_y $name] $side]
            foreach pin [dict get $drawn pins] {
                lappend pins [list {*}$pin $row]
            }
        }
    }

    # stubs from the pins to their tracks or rails
    set stubs {}
    set ends {}
    foreach pin $pins {
        lassign $pin net x y kind row
        if {$net in {VDD VSS}} {
            set end [expr {([lindex $rail($net,$row) 0] + [lindex $rail($net,$row) 1]) / 2.0}]
        } else {
            set end [expr {$channel_top - [dict get $track_of $net] * $step - $pad / 2.0}]
        }
        lappend ends $end
        lappend stubs [list $net $x [expr {min($y, $end) - $pad / 2.0}] [expr {max($y, $end) + $pad / 2.0}]]
    }
    check_stubs $stubs
    foreach pin $pins stub $stubs end $ends {
        lassign $pin net x y kind
        lassign $stub net x a b
        if {$kind eq "ring"} {
            draw::via1 $x $y
            set reach [expr {[rules::snap [expr {[rule M2.d] / $pad}]] / 2.0}]
            draw::rect m2 [expr {$x - $pad / 2.0}] [expr {$y - $reach}] [expr {$x + $pad / 2.0}] [expr {$y + $reach}]
        }
        draw::via2 $x $y
        draw::via2 $x $end
        draw::rect m3 [expr {$x - $pad / 2.0}] $a [expr {$x + $pad / 2.0}] $b
    }

    # signal tracks, each labelled with its net, the ports Y, X and Z as ports
    set spans [dict create]
    foreach pin $signal_pins {
        lassign $pin net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net span} $spans {
        lassign $span x0 x1
        set t1 [expr {$channel_top - [dict get $track_of $net] * $step}]
        set shape [list m2 [expr {$x0 - $pad / 2.0}] [expr {$t1 - $pad}] [expr {$x1 + $pad / 2.0}] $t1]
        draw::rect {*}$shape
        if {$net in {Y X Z}} {
            draw::pin $net {*}$shape
        } else {
            box values {*}[lmap value [lrange $shape 1 end] { draw::um $value }]
            label $net c m2
        }
    }

    # supply rails
    foreach net {VDD VSS} {
        set ends_x [expr {$net eq "VDD" ? $vdd_x : $vss_x}]
        lassign $ends_x r0 r1
        set joined {}
        foreach row $rows {
            lassign $rail($net,$row) y0 y1
            draw::rect m2 [lindex $vdd_x 0] $y0 [lindex $vss_x 1] $y1
            via2_field $r0 $y0 $r1 $y1
            lappend joined $y0 $y1
        }
        draw::rect m3 $r0 [tcl::mathfunc::min {*}$joined] $r1 [tcl::mathfunc::max {*}$joined]
    }
    lassign $rail(VDD,top) y0 y1
    draw::pin VDD m2 [lindex $vdd_x 0] $y0 [lindex $vss_x 1] $y1
    lassign $rail(VSS,bottom) y0 y1
    draw::pin VSS m2 [lindex $vdd_x 0] $y0 [lindex $vss_x 1] $y1
}

proc ccii::main {} {
    global env ccii_here
    set sizes [expr {[info exists env(ACAMP_SIZES)] ? $env(ACAMP_SIZES) : [file join $ccii_here .. .. sizing ccii_sizes.tcl]}]
    set out [expr {[info exists env(ACAMP_GDS)] ? $env(ACAMP_GDS) : [file join $ccii_here .. .. build gds]}]
    set gds [draw::cell ccii $out [list ccii::draw $sizes]]
    puts "ccii: wrote [file normalize $gds]"
}

# sourced outside Magic, as the tests do, the procedures stay defined and nothing is drawn
if {[info commands box] eq ""} return

if {[catch {ccii::main} message]} {
    puts stderr "ccii: $message"
    exit 1
}
exit 0
