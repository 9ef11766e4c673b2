# Drawing helpers shared by the generators (Magic, coordinates in um)

source [file join [file dirname [info script]] rules.tcl]

namespace eval draw {}

# parameters

# spec: a list of {key kind default} with kind one of int, um (a positive length),
# coord (any position), word:a|b|c;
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

# width of a landing pad around Via1, also the narrowest wire that takes one
proc draw::via1_pad {} {
    return [expr {[rule V1.a] + 2 * max([rule V1.c1], [rule M2.c1])}]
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
    return $gds
}
