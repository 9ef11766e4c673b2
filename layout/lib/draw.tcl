# Drawing helpers shared by the generators (Magic, coordinates in um)

source [file join [file dirname [info script]] rules.tcl]

# after_write: commands that draw::cell runs on the GDS once it is written, each with the
# file's path appended. A generator adds to the list while it draws; every cell starts with
# it empty.
namespace eval draw {
    variable after_write {}
}

# parameters

# spec: a list of {key kind default} with kind one of int, um (a positive length),
# coord (any position), list (any well-formed Tcl list), word:a|b|c;
# a default of "-" makes the key required
proc draw::params {who spec given} {
    if {[llength $given] % 2} {
        error "$who: parameters must be key value pairs, got '$given'"
    }
    set known {}
    foreach item $spec { lappend known [lindex $item 0] }
    foreach {key value} $given {
        if {$key ni $known} {
            error "$who: unknown parameter '$key' (known: [join $known {, }])"
        }
    }
    set result [dict create]
    foreach item $spec {
        lassign $item key kind default
        if {[dict exists $given $key]} {
            set value [dict get $given $key]
        } elseif {$default ne "-"} {
            set value $default
        } else {
            error "$who: missing parameter '$key'"
        }
        switch -glob -- $kind {
            int {
                if {![string is integer -strict $value]} {
                    error "$who: parameter '$key' must be a whole number, got '$value'"
                }
            }
            um {
                if {![string is double -strict $value] || $value <= 0} {
                    error "$who: parameter '$key' must be a positive length in um, got '$value'"
                }
                if {![rules::on_grid $value]} {
                    error "$who: parameter '$key' = $value um is off the [rule grid] um drawing grid"
                }
            }
            coord {
                if {![string is double -strict $value]} {
                    error "$who: parameter '$key' must be a position in um, got '$value'"
                }
                if {![rules::on_grid $value]} {
                    error "$who: parameter '$key' = $value um is off the [rule grid] um drawing grid"
                }
            }
            list {
                if {[catch {llength $value}]} {
                    error "$who: parameter '$key' must be a Tcl list, got '$value'"
                }
            }
            word:* {
                set words [split [string range $kind 5 end] |]
                if {$value ni $words} {
                    error "$who: parameter '$key' must be one of [join $words {, }], got '$value'"
                }
            }
        }
        dict set result $key $value
    }
    return $result
}

# painting

proc draw::um {x} { format %.3fum $x }

proc draw::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc draw::clear {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    erase $layer
}

# a labelled port on metal in the current cell
proc draw::pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

# Via1 centred at (x, y) with landing pads on both metals
# Magic's via1 tile is the cut grown by 5 nm on each side; its GDS output cuts it back.
proc draw::via1 {x y} {
    set half [expr {[rule V1.a] / 2.0 + 0.005}]
    set pad [expr {[rule V1.a] / 2.0 + max([rule V1.c1], [rule M2.c1])}]
    rect m1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect m2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via2 centred at (x, y) with landing pads on Metal2 and Metal3, drawn as Via1 is
proc draw::via2 {x y} {
    set half [expr {[rule V2.a] / 2.0 + 0.005}]
    set pad [expr {[rule V2.a] / 2.0 + max([rule V2.c1], [rule M3.c1])}]
    rect m2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect m3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# width of a landing pad around Via1, also the narrowest wire that takes one
proc draw::via1_pad {} {
    return [expr {[rule V1.a] + 2 * max([rule V1.c1], [rule M2.c1])}]
}

# Positions along a strip of gates of length l that share contacted diffusion regions, from
# the strip's left end at x: the left edge of every gate (gate_x0), the centre of every region,
# one more than there are gates (centre), the space between gates and the strip's length.
proc draw::strip {x l gates} {
    set cnt [rule Cnt.a]
    set space [expr {max([rule Gat.b], [rule Gat.b1], $cnt + 2 * [rule Cnt.f])}]
    set end [expr {[rule Cnt.c] + $cnt + [rule Cnt.f]}]
    set length [expr {2 * $end + $gates * $l + ($gates - 1) * $space}]
    set gate_x0 {}
    for {set i 0} {$i < $gates} {incr i} {
        lappend gate_x0 [expr {$x + $end + $i * ($l + $space)}]
    }
    set centre [list [expr {$x + [rule Cnt.c] + $cnt / 2.0}]]
    for {set k 1} {$k < $gates} {incr k} {
        lappend centre [expr {[lindex $gate_x0 $k] - $space / 2.0}]
    }
    lappend centre [expr {$x + $length - [rule Cnt.c] - $cnt / 2.0}]
    return [dict create gate_x0 $gate_x0 centre $centre space $space length $length]
}

# Heights above and below a strip whose diffusion runs from y up to y + w: the source and
# drain stripes (stripe_y0, stripe_y1, stripe_half their half width), the gate contact over
# every gate (pc_y0, pc_y1) with its Metal1 pad (pad_y0, pad_y1) and the poly's extent
# (poly_y0, poly_y1). pad is the width of a Via1 landing pad.
proc draw::gate_stack {y w} {
    set cnt [rule Cnt.a]
    set pad [via1_pad]
    set m1_end [rule M1.c1]
    set stripe_y1 [expr {$y + $w - [rule Cnt.c] + $m1_end}]
    set pc_y0 [rules::snap [expr {max($y + $w + [rule Cnt.e], $stripe_y1 + [rule M1.b] + ($pad - $cnt) / 2.0)}]]
    set pc_y1 [expr {$pc_y0 + $cnt}]
    return [dict create pad $pad stripe_half [expr {$cnt / 2.0 + $m1_end}] \
        stripe_y0 [expr {$y + [rule Cnt.c] - $m1_end}] stripe_y1 $stripe_y1 \
        pc_y0 $pc_y0 pc_y1 $pc_y1 \
        pad_y0 [expr {$pc_y0 - ($pad - $cnt) / 2.0}] pad_y1 [expr {$pc_y1 + ($pad - $cnt) / 2.0}] \
        poly_y0 [expr {$y - [rule Gat.c]}] poly_y1 [expr {$pc_y1 + [rule Cnt.d]}]]
}

# least width of a contacted ring; under thick oxide its ThickGateOx strip, which extends
# TGO.a on both sides, must also reach TGO.f
proc draw::ring_width {oxide} {
    set least [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
    if {$oxide eq "thick"} {
        set least [expr {max($least, [rule TGO.f] - 2 * [rule TGO.a])}]
    }
    return [rules::snap $least]
}

# refuse a ring narrower than its least width, what it is named in the message, or one
# around an empty box
proc draw::check_ring {who width least what x0 y0 x1 y1} {
    if {$width < $least - 1e-9} {
        error "$who: width $width um is below the least $least um for a $what"
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "$who: the inner box ($x0 $y0) ($x1 $y1) is empty"
    }
}

# Magic's diffusion and contact layers of a thick-oxide device
proc draw::mos_layers {device} {
    return [expr {$device eq "sg13_hv_nmos" ? {hvndiff hvndc} : {hvpdiff hvpdc}}]
}

# Magic's diffusion and contact layers of a p+ or n+ tap of either oxide
proc draw::tap_layers {type oxide} {
    set prefix [expr {$oxide eq "thick" ? "hv" : ""}]
    return [list ${prefix}${type}sd ${prefix}${type}sc]
}

# space from pmos devices to the n+ tap ring of their n-well
proc draw::tap_gap {} {
    return [expr {max([rule M1.b], [rule Act.b] + [rule pSD.c])}]
}

# An n-well with a thick-oxide n+ tap ring at tap_gap around a box of pmos devices. Returns
# the well's box (bbox) and the bottom side of the ring's Metal1 (terminal).
proc draw::pmos_well {x0 y0 x1 y1} {
    set gap [tap_gap]
    set width [ring_width thick]
    lassign [ring {*}[tap_layers n thick] [expr {$x0 - $gap}] [expr {$y0 - $gap}] \
        [expr {$x1 + $gap}] [expr {$y1 + $gap}] $width] r0 r1 r2 r3
    set well [rule NW.e1]
    set bbox [list [expr {$r0 - $well}] [expr {$r1 - $well}] [expr {$r2 + $well}] [expr {$r3 + $well}]]
    rect nwell {*}$bbox
    return [dict create bbox $bbox terminal [list m1 $r0 $r1 $r2 [expr {$r1 + $width}]]]
}

# A closed ring of contacted diffusion under Metal1 around the inner box.
# The contact area is inset by Cnt.c, so Magic cuts it into squares legally.
proc draw::ring {diff cont x0 y0 x1 y1 width} {
    set inset [rule Cnt.c]
    set X0 [expr {$x0 - $width}]
    set Y0 [expr {$y0 - $width}]
    set X1 [expr {$x1 + $width}]
    set Y1 [expr {$y1 + $width}]
    foreach layer [list $diff m1] {
        rect $layer $X0 $Y0 $X1 $y0
        rect $layer $X0 $y1 $X1 $Y1
        rect $layer $X0 $y0 $x0 $y1
        rect $layer $x1 $y0 $X1 $y1
    }
    set a0 [expr {$X0 + $inset}]
    set b0 [expr {$Y0 + $inset}]
    set a1 [expr {$X1 - $inset}]
    set b1 [expr {$Y1 - $inset}]
    set c0 [expr {$x0 - $inset}]
    set d0 [expr {$y0 - $inset}]
    set c1 [expr {$x1 + $inset}]
    set d1 [expr {$y1 + $inset}]
    rect $cont $a0 $b0 $a1 $d0
    rect $cont $a0 $d1 $a1 $b1
    rect $cont $a0 $d0 $c0 $d1
    rect $cont $c1 $d0 $a1 $d1
    return [list $X0 $Y0 $X1 $Y1]
}

# bounding box of everything in the current cell, in um
proc draw::bbox {} {
    select top cell
    set b [box values]
    select clear
    return $b
}

# cells

# Start a fresh top cell, run the drawing script, then write the GDS.
# Nothing is written when the script fails.
proc draw::cell {name gds_dir script} {
    if {[catch {cellname list exists $name} found] == 0 && $found ne "0" && $found ne ""} {
        cellname delete $name
    }
    load $name -silent
    set draw::after_write {}
    if {[catch {uplevel 1 $script} message options]} {
        load [string cat _scratch_ $name] -silent
        cellname delete $name
        return -options $options $message
    }
    file mkdir $gds_dir
    set gds [file join $gds_dir $name.gds]
    feedback clear
    gds write $gds

    # a GDS that Magic could not write cleanly (no room for a cut, say) is no layout
    set problems [feedback count]
    if {$problems > 0} {
        set why {}
        for {set i 1} {$i <= $problems} {incr i} {
            feedback find $i
            lappend why "[feedback why] at [box values]"
        }
        file delete $gds
        error "$name: $problems problems in the GDS output: [join [lsort -unique $why] {; }]"
    }

    # layers that Magic leaves out, added by the generators' own steps
    foreach step $draw::after_write {
        if {[catch {{*}$step $gds} message]} {
            file delete $gds
            error "$name: $message"
        }
    }
    return $gds
}
