# Unit array: refusals, track packing, series order, placement and read-back of generated arrays

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root tests cases array_params.tcl]
source [file join $root layout primitives array.tcl]

# per-letter widths of transistor units
lappend array_cases \
    {widths_no_letter   refuse {unit sg13_hv_nmos w 2 l 1 map {ABBA BAAB} dummies 1 widths {C 1.9}} "array: parameter 'widths' names 'C', which is no letter of the map"} \
    {widths_lower_case  refuse {unit sg13_hv_nmos w 2 l 1 map {ABBA BAAB} dummies 1 widths {b 1.9}} "array: parameter 'widths' names 'b', which is no letter of the map"} \
    {widths_at_w        draw   {unit sg13_hv_nmos w 2 l 1 map {ABBA BAAB} dummies 1 widths {B 2}} ""} \
    {widths_above_w     refuse {unit sg13_hv_nmos w 2 l 1 map {ABBA BAAB} dummies 1 widths {B 2.005}} "array: letter B is 2.005 um wide, wider than the row width w = 2 um"} \
    {widths_below_least refuse {unit sg13_hv_pmos w 2 l 1 map {AB} dummies 1 widths {A 0.29}} "array: parameter 'widths' = 0.29 um is outside the sg13_hv_pmos range 0.3 um to 10 um"} \
    {widths_rppd        refuse {unit rppd w 1 l 2 map {AB} dummies 1 widths {A 0.5}} "array: parameter 'widths' is for transistor units; rppd units share one width"} \
    {widths_half_on     draw   {unit sg13_hv_pmos w 2 l 1 map {AB} dummies 1 widths {A 1.99}} ""} \
    {widths_half_off    refuse {unit sg13_hv_nmos w 2 l 1 map {AB} dummies 1 widths {A 1.995}} "array: letter A (1.995 um) and the row width w = 2 um cannot share a channel centre line, because half their difference is off the 0.005 um grid"} \
    {widths_off_grid    refuse {unit sg13_hv_nmos w 2 l 1 map {AB} dummies 1 widths {A 1.902}} "array: parameter 'widths' gives letter A the width '1.902', not a positive length on the 0.005 um grid"} \
    {widths_garbled     refuse {unit sg13_hv_nmos w 2 l 1 map {AB} dummies 1 widths {A wide}} "array: parameter 'widths' gives letter A the width 'wide'*"} \
    {widths_odd         refuse {unit sg13_hv_nmos w 2 l 1 map {AB} dummies 1 widths {A}} "array: parameter 'widths' must be pairs of letter and width, got 'A'"}

# refusals and drawn cases, each into its own folder, in one Magic run
set script {
    source layout/primitives/array.tcl
}
foreach entry $array_cases {
    lassign $entry name outcome params
    set dir [file join $root build test array_params cases $name]
    append script [string map [list @name@ array_$name @dir@ [list $dir] @params@ [list $params]] {
        file delete -force @dir@
        set code [catch {draw::cell @name@ @dir@ [list array::draw {*}@params@]} message]
        puts "RESULT @name@ $code [file exists [file join @dir@ @name@.gds]] [list $message]"
    }]
}
set found [results [magic_run array_params $script]]

foreach entry $array_cases {
    lassign $entry name outcome params pattern
    test array-$name "array $outcome: $params" -body {
        if {![dict exists $found array_$name]} { return "no result" }
        lassign [dict get $found array_$name] code written message
        if {$outcome eq "refuse"} {
            list $code $written [string match $pattern $message] $message
        } else {
            list $code $written
        }
    } -match glob -result [expr {$outcome eq "refuse" ? {1 0 1 *} : {0 1}}]
}

# track packing

test route-overlap "overlapping segments take two tracks, given in either order" -body {
    list [route::pack {{a 0 1} {b 0.5 2}} 0.21] [route::pack {{b 0.5 2} {a 0 1}} 0.21]
} -result {{0 1} {1 0}}

test route-gap-at "segments exactly the gap apart share a track" -body {
    route::pack {{a 0 1} {b 1.21 2}} 0.21
} -result {0 0}

test route-gap-below "segments 5 nm short of the gap do not" -body {
    route::pack {{a 0 1} {b 1.205 2}} 0.21
} -result {0 1}

test route-lowest "a segment takes the lowest free track" -body {
    list [route::pack {{a 0 3} {b 0 1} {c 2 4}} 0.21] [route::count [route::pack {{a 0 3} {b 0 1} {c 2 4}} 0.21]]
} -result {{0 1 1} 2}

test route-backwards "a segment that ends before it starts is refused" -body {
    route::pack {{a 2 1}} 0.21
} -returnCodes error -result "route: segment of net 'a' ends at 1 before it starts at 2"

test route-garbled "a segment without numeric ends is refused" -body {
    route::pack {{a 0 x}} 0.21
} -returnCodes error -result "route: segment of net 'a' has no numeric ends: 'a 0 x'"

test route-short "a segment with a missing field is refused" -body {
    route::pack {{a 0}} 0.21
} -returnCodes error -result "route: a segment is {net x0 x1}, got 'a 0'"

test route-gap-negative "a negative gap is refused" -body {
    route::pack {{a 0 1}} -0.1
} -returnCodes error -result "route: the gap between segments must be a length of 0 um or more, got '-0.1'"

# series order

test snake-order "units of A in snake order, second row from the right" -body {
    array::snake [array::grid {ABBA BAAB} 1] A
} -result {{1 1} {1 4} {2 3} {2 2}}

test chain-first-bottom "two units in a row, then one below: the chain enters the first from the bottom" -body {
    array::chain_heads {{1 1} {1 4} {2 3}}
} -result {bottom top top}

test chain-first-top "one unit, then two in the row below: the chain enters the first from the top" -body {
    array::chain_heads {{1 1} {2 2} {2 3}}
} -result {top top bottom}

# placement and read-back: draw every cell, write its GDS and print its placement
set drawn {
    cc_n     {unit sg13_hv_nmos w 2 l 1 map {ABBA BAAB} dummies 1}
    cc_r     {unit rppd w 0.5 l 3.665 map {ABBA BAAB} dummies 1 connect series}
    left     {unit sg13_hv_nmos w 1 l 1 map {AABB AABB} dummies 1}
    right    {unit sg13_hv_nmos w 1 l 1 map {BBAA BBAA} dummies 1}
    above    {unit rppd w 0.5 l 1 map {AAAA BBBB} dummies 1}
    below    {unit rppd w 0.5 l 1 map {BBBB AAAA} dummies 1}
    rb_p     {unit sg13_hv_pmos w 1 l 0.4 map {AB BA} dummies 2}
    rb_split {unit rppd w 0.5 l 1 map {AAAA BBBB AAAA} dummies 1 connect series}
    narrow   {unit sg13_hv_nmos w 2 l 1 map {ABBA BAAB} dummies 1 widths {B 1.9}}
}
set readback_dir [file join $root build test array_readback cells]
set script {
    source layout/primitives/array.tcl
}
foreach {name params} $drawn {
    append script [string map [list @name@ $name @dir@ [list $readback_dir] @params@ [list $params]] {
        if {[catch {
            draw::cell @name@ @dir@ {
                set result [array::draw {*}@params@]
                dict for {net shape} [dict get $result terminals] { draw::pin $net {*}$shape }
            }
        } message]} {
            puts "FAILED @name@ [list $message]"
        } else {
            puts "PLACEMENT @name@ [list [dict get $result placement]]"
        }
    }]
}
set output [magic_run array_readback $script]
file mkdir $readback_dir
set placement [dict create]
foreach line [split $output \n] {
    if {[string match "PLACEMENT *" $line]} {
        dict set placement [lindex $line 1] [lindex $line 2]
    }
}

# Magic extracts no rppd from a cell that it has just written to GDS, so the GDS files are
# read back in a second run. This also reads the EXTBlock that the written files carry.
set extract_dir [file join $root build test array_extract cells]
set script ""
foreach {name params} $drawn {
    append script [string map [list @name@ $name @gds@ [list [file join $readback_dir $name.gds]] @dir@ [list $extract_dir]] {
        file mkdir @dir@
        gds read @gds@
        load @name@
        extract path @dir@
        extract all
    }]
}
magic_run array_extract $script

proc centroid {units letter} {
    set sx 0.0
    set sy 0.0
    set n 0
    foreach unit $units {
        lassign $unit cell x y
        if {$cell ne $letter} continue
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        incr n
    }
    if {$n == 0} { error "no unit of $letter in the placement" }
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

proc placed {name} {
    if {![dict exists $::placement $name]} { error "no placement of $name: the cell was not drawn" }
    return [dict get $::placement $name]
}

test centroid-cc "ABBA BAAB: A and B share one centroid, transistors and resistors" -body {
    set result {}
    foreach name {cc_n cc_r} {
        lassign [centroid [placed $name] A] ax ay
        lassign [centroid [placed $name] B] bx by
        lappend result [expr {abs($ax - $bx) < 1e-6 && abs($ay - $by) < 1e-6}]
    }
    set result
} -result {1 1}

test centroid-left "AABB AABB: A's centroid lies left of B's" -body {
    lassign [centroid [placed left] A] ax ay
    lassign [centroid [placed left] B] bx by
    list [expr {$ax < $bx - 1e-6}] [expr {abs($ay - $by) < 1e-6}]
} -result {1 1}

test centroid-right "BBAA BBAA: A's centroid lies right of B's" -body {
    lassign [centroid [placed right] A] ax ay
    lassign [centroid [placed right] B] bx by
    list [expr {$ax > $bx + 1e-6}] [expr {abs($ay - $by) < 1e-6}]
} -result {1 1}

test centroid-above "AAAA BBBB: A's centroid lies above B's" -body {
    lassign [centroid [placed above] A] ax ay
    lassign [centroid [placed above] B] bx by
    list [expr {abs($ax - $bx) < 1e-6}] [expr {$ay > $by + 1e-6}]
} -result {1 1}

test centroid-below "BBBB AAAA: A's centroid lies below B's" -body {
    lassign [centroid [placed below] A] ax ay
    lassign [centroid [placed below] B] bx by
    list [expr {abs($ax - $bx) < 1e-6}] [expr {$ay < $by - 1e-6}]
} -result {1 1}

test placement-count "every unit of the grid is placed, dummies included" -body {
    set letters {}
    foreach unit [placed cc_n] { lappend letters [lindex $unit 0] }
    list [llength $letters] [llength [lsearch -all $letters -]] [llength [lsearch -all $letters A]] [llength [lsearch -all $letters B]]
} -result {24 16 4 4}

# Devices of a Magic .ext file as {kind centre_x centre_y w l substrate gate terminals},
# lengths in um; the centre comes from the corner that Magic gives and the size.
proc ext_units {file} {
    if {![file exists $file]} { error "no extraction $file" }
    set f [open $file]
    set text [read $f]
    close $f
    set unit ""
    set devices {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "scale"} {
            set unit [expr {[lindex $line 3] * 0.01}]
        }
        if {[lindex $line 0] ne "device"} continue
        if {$unit eq ""} { error "ext_units: no scale line before the devices in $file" }
        set kind [lindex $line 2]
        set w ""
        set l ""
        foreach field [lrange $line 7 8] {
            regexp {^w=(\d+)$} $field -> w
            regexp {^l=(\d+)$} $field -> l
        }
        if {$w eq "" || $l eq ""} { error "ext_units: unparsed device line '$line'" }
        set w [expr {$w * $unit}]
        set l [expr {$l * $unit}]
        set x [expr {[lindex $line 3] * $unit}]
        set y [expr {[lindex $line 4] * $unit}]
        switch -- [lindex $line 1] {
            msubckt {
                set centre [list [expr {$x + $l / 2.0}] [expr {$y + $w / 2.0}]]
                set gate [lindex $line 10]
            }
            rsubckt {
                set centre [list [expr {$x + $w / 2.0}] [expr {$y + $l / 2.0}]]
                set gate ""
            }
            default { error "ext_units: unknown device class in '$line'" }
        }
        lappend devices [list $kind {*}$centre $w $l [lindex $line 9] $gate [list [lindex $line 13] [lindex $line 16]]]
    }
    return $devices
}

# the placed letter of every extracted device: a list of {letter device}; a device that
# matches no placed unit gets the letter "?"
proc matched {name} {
    set devices [ext_units [file join $::extract_dir $name.ext]]
    set units [placed $name]
    set result {}
    foreach device $devices {
        lassign $device kind x y
        set letter ?
        foreach unit $units {
            lassign $unit cell ux uy
            if {abs($ux - $x) < 0.01 && abs($uy - $y) < 0.01} {
                set letter $cell
                break
            }
        }
        lappend result [list $letter $device]
    }
    return $result
}

test readback-n-nets "ABBA BAAB nmos array: every unit on its own device's nets, every dummy on VSS" -body {
    set bad {}
    set seen {}
    foreach item [matched cc_n] {
        lassign $item letter device
        lassign $device kind x y w l substrate gate terms
        lappend seen $letter
        if {$letter eq "-"} {
            set want [list VSS {VSS VSS}]
        } else {
            set want [list G$letter [list D$letter S$letter]]
        }
        if {[list $gate [lsort $terms]] ne $want} { lappend bad [list $letter $gate $terms] }
    }
    list [lsort $seen] $bad
} -result [list [lsort [concat [lrepeat 16 -] [lrepeat 4 A] [lrepeat 4 B]]] {}]

test readback-n-sizes "ABBA BAAB nmos array: every unit has the W and L asked for" -body {
    set sizes {}
    foreach item [matched cc_n] {
        lassign [lindex $item 1] kind x y w l
        lappend sizes [format %s/%.3f/%.3f $kind $w $l]
    }
    lsort -unique $sizes
} -result {sg13_hv_nmos/2.000/1.000}

test readback-p-body "pmos array: dummies and every body on the n-well tap B" -body {
    set bad {}
    set count 0
    foreach item [matched rb_p] {
        lassign $item letter device
        lassign $device kind x y w l substrate gate terms
        incr count
        if {$substrate ne "B"} { lappend bad [list $letter substrate $substrate] }
        if {$letter eq "-" && [list $gate {*}$terms] ne {B B B}} { lappend bad [list $letter $gate $terms] }
        if {$letter eq "?"} { lappend bad [list unplaced $x $y] }
    }
    list $count $bad
} -result {36 {}}

test readback-narrow "ABBA BAAB with B at 1.9 um: every B unit reads back 1.9 um wide on its row's centre line, on its own nets" -body {
    set sizes {}
    set bad {}
    foreach item [matched narrow] {
        lassign $item letter device
        lassign $device kind x y w l substrate gate terms
        lappend sizes [format %s/%.3f/%.3f $letter $w $l]
        if {$letter eq "?"} { lappend bad [list unplaced $x $y $w] }
        if {$letter in {A B} && [list $gate [lsort $terms]] ne [list G$letter [list D$letter S$letter]]} {
            lappend bad [list $letter $gate $terms]
        }
    }
    list [lsort -unique $sizes] [llength [lsearch -all $sizes B/*]] $bad
} -result {{-/2.000/1.000 A/2.000/1.000 B/1.900/1.000} 4 {}}

# Walk each letter's resistors from P<X> and report how many were passed before N<X>.
proc chains {name} {
    set edges [dict create]
    set dummies {}
    foreach item [matched $name] {
        lassign $item letter device
        lassign $device kind x y w l substrate gate terms
        if {$letter eq "-"} {
            lappend dummies $terms
        } else {
            dict lappend edges $letter $terms
        }
    }
    set result [dict create]
    dict for {letter pairs} $edges {
        set node P$letter
        set left $pairs
        set steps 0
        while {$node ne "N$letter"} {
            set next ""
            set index 0
            foreach pair $left {
                if {$node in $pair} {
                    set next [expr {[lindex $pair 0] eq $node ? [lindex $pair 1] : [lindex $pair 0]}]
                    set left [lreplace $left $index $index]
                    break
                }
                incr index
            }
            if {$next eq ""} { break }
            set node $next
            incr steps
        }
        dict set result $letter [list $steps [expr {$node eq "N$letter"}] [llength $left]]
    }
    return [list [lsort -stride 2 -index 0 $result] [lsort -unique $dummies]]
}

test readback-r-chain "series rppd ABBA BAAB: four resistors a device, end to end from P to N" -body {
    chains cc_r
} -result {{A {4 1 0} B {4 1 0}} {{VSS VSS}}}

test readback-r-split "series rppd AAAA BBBB AAAA: eight resistors for A across the B row, four for B" -body {
    chains rb_split
} -result {{A {8 1 0} B {4 1 0}} {{VSS VSS}}}

test readback-r-sizes "series rppd ABBA BAAB: every unit has the W and L asked for" -body {
    set sizes {}
    foreach item [matched cc_r] {
        lassign [lindex $item 1] kind x y w l
        lappend sizes [format %s/%.3f/%.3f $kind $w $l]
    }
    list [llength [matched cc_r]] [lsort -unique $sizes]
} -result {24 rppd/0.500/3.665}

# schematic of the regression cells

test netlist-series "the typed-out ar_r_cc runs each device's units in series" -body {
    set dir [scratch array_netlist]
    exec tclsh [file join $root xschem regression netlist.tcl] $dir
    set f [open [file join $dir ar_r_cc.spice]]
    set lines [split [read $f] \n]
    close $f
    list [lsearch -all -inline $lines ".subckt*"] [lsearch -all -inline $lines "XRA*"] [llength [lsearch -all $lines "XRD*"]]
} -result {{{.subckt ar_r_cc PA NA PB NB VSS}} {{XRA1 PA A_1 VSS rppd w=0.5u l=3.665u b=0} {XRA2 A_1 A_2 VSS rppd w=0.5u l=3.665u b=0} {XRA3 A_2 A_3 VSS rppd w=0.5u l=3.665u b=0} {XRA4 A_3 NA VSS rppd w=0.5u l=3.665u b=0}} 16}

test netlist-units "the typed-out ar_n_cc has one instance a unit and the dummies on VSS" -body {
    set dir [file join $root build test array_netlist]
    set f [open [file join $dir ar_n_cc.spice]]
    set lines [split [read $f] \n]
    close $f
    list [lsearch -all -inline $lines ".subckt*"] [lsort -unique [lmap line [lsearch -all -inline $lines "XM*"] { lrange $line 1 end }]]
} -result {{{.subckt ar_n_cc DA GA SA DB GB SB VSS}} {{DA GA SA VSS sg13_hv_nmos w=2u l=1u ng=1} {DB GB SB VSS sg13_hv_nmos w=2u l=1u ng=1} {VSS VSS VSS VSS sg13_hv_nmos w=2u l=1u ng=1}}}

test netlist-widths "the typed-out ar_n_cc_1p9 gives the B units 1.9 um and A and the dummies the row width" -body {
    set dir [file join $root build test array_netlist]
    set f [open [file join $dir ar_n_cc_1p9.spice]]
    set lines [split [read $f] \n]
    close $f
    lsort -unique [lmap line [lsearch -all -inline $lines "XM*"] { lrange $line 1 end }]
} -result {{DA GA SA VSS sg13_hv_nmos w=2u l=1u ng=1} {DB GB SB VSS sg13_hv_nmos w=1.9u l=1u ng=1} {VSS VSS VSS VSS sg13_hv_nmos w=2u l=1u ng=1}}

# the EXTBlock step refuses what it cannot use

proc extblock {args} {
    set script [file join $::root layout lib extblock.py]
    set code [catch {exec klayout -b -r $script {*}$args 2>@1} output]
    return [list $code [lindex [split [string trim $output] \n] 0]]
}

test extblock-no-file "the EXTBlock step fails without a GDS" -body {
    extblock -rd grow=0.18 -rd space=0.31
} -result {1 {extblock: no -rd gds=FILE given}}

test extblock-missing-file "the EXTBlock step fails on a file that is not there" -body {
    extblock -rd gds=[file join $root build test array_extblock none.gds] -rd grow=0.18 -rd space=0.31
} -match glob -result {1 {extblock: cannot read *none.gds*}}

test extblock-garbled-file "the EXTBlock step fails on a file that is no layout" -body {
    set dir [scratch array_extblock]
    set f [open [file join $dir garbled.gds] w]
    puts $f "not a layout"
    close $f
    extblock -rd gds=[file join $dir garbled.gds] -rd grow=0.18 -rd space=0.31
} -match glob -result {1 {extblock: cannot read *garbled.gds*}}

test extblock-garbled-grow "the EXTBlock step fails on a garbled length" -body {
    extblock -rd gds=[file join $readback_dir cc_r.gds] -rd grow=wide -rd space=0.31
} -result {1 {extblock: grow must be a length in um, got 'wide'}}

cleanupTests
