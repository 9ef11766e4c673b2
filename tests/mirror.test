# Common-centroid mirror: finger order, generator refusals and read-back of generated mirrors

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root layout lib centroid.tcl]
source [file join $root tests cases mirror_params.tcl]

# finger order

proc letters {arrangement} {
    lmap row $arrangement { join [dict get $row order] "" }
}

# A row is sound when every finger has one drain of its own device and one source beside it.
proc sound {arrangement} {
    foreach row $arrangement {
        set order [dict get $row order]
        set nets [dict get $row nets]
        if {[llength $nets] != [llength $order] + 1} { return 0 }
        foreach kind $order left [lrange $nets 0 end-1] right [lrange $nets 1 end] {
            if {[lsort [list $left $right]] ne [lsort [list D$kind S]]} { return 0 }
        }
    }
    return 1
}

# centroids of A and B in finger and row steps, as {xA yA xB yB}
proc centroids {arrangement} {
    foreach kind {A B} { set sx($kind) 0; set sy($kind) 0; set n($kind) 0 }
    set r 0
    foreach row $arrangement {
        set c 0
        foreach kind [dict get $row order] {
            set sx($kind) [expr {$sx($kind) + $c}]
            set sy($kind) [expr {$sy($kind) + $r}]
            incr n($kind)
            incr c
        }
        incr r
    }
    list [expr {double($sx(A)) / $n(A)}] [expr {double($sy(A)) / $n(A)}] \
        [expr {double($sx(B)) / $n(B)}] [expr {double($sy(B)) / $n(B)}]
}

test order-1to1-two "1:1 with two fingers each is ABBA" -body {
    letters [centroid::arrange 2 2 1]
} -result ABBA

test order-1to1-four "1:1 with four fingers each is ABBAABBA" -body {
    letters [centroid::arrange 4 4 1]
} -result ABBAABBA

test order-1to4-row "1:4 with two reference fingers puts the reference pair in the middle" -body {
    letters [centroid::arrange 2 8 1]
} -result BBBBAABBBB

test order-1to3-2d "1:3 with two reference fingers in two rows" -body {
    letters [centroid::arrange 2 6 2]
} -result {ABBB BBBA}

test order-nets-abba "the ABBA row shares its end drains with the dummies" -body {
    dict get [lindex [centroid::arrange 2 2 1] 0] nets
} -result {DA S DB S DA}

test order-more-a "more A than B" -body {
    letters [centroid::arrange 4 2 1]
} -result AABBAA

test order-more-b "more B than A, the same counts swapped" -body {
    letters [centroid::arrange 2 4 1]
} -result BBAABB

# every returned arrangement, in both orders of unequal counts
set arrangements {
    {2 2 1} {4 4 1} {6 6 1} {2 8 1} {8 2 1} {4 8 1} {8 4 1} {2 6 1} {6 2 1}
    {2 6 2} {6 2 2} {2 4 2} {4 2 2} {4 12 2} {12 4 2} {1 2 3} {2 1 3} {3 6 3} {6 3 3}
    {2 2 2} {4 4 2} {1 4 5} {6 18 2}
}
test order-symmetric "every arrangement reads the same after a half turn (a row: backwards)" -body {
    set bad {}
    foreach case $arrangements {
        set rows [letters [centroid::arrange {*}$case]]
        set flat [split [join $rows ""] ""]
        if {$flat ne [lreverse $flat]} { lappend bad $case }
    }
    set bad
} -result {}

test order-sound "every finger has its own drain on one side and a source on the other" -body {
    set bad {}
    foreach case $arrangements {
        if {![sound [centroid::arrange {*}$case]]} { lappend bad $case }
    }
    set bad
} -result {}

test order-counts "every arrangement holds the counts asked for, in the rows asked for" -body {
    set bad {}
    foreach case $arrangements {
        lassign $case a b rows
        set flat [join [letters [centroid::arrange {*}$case]] ""]
        set found [list [regexp -all A $flat] [regexp -all B $flat] [llength [centroid::arrange {*}$case]]]
        if {$found ne [list $a $b $rows]} { lappend bad "$case: $found" }
    }
    set bad
} -result {}

test order-centroids "A and B have one centroid in every arrangement" -body {
    set bad {}
    foreach case $arrangements {
        lassign [centroids [centroid::arrange {*}$case]] xa ya xb yb
        if {$xa != $xb || $ya != $yb} { lappend bad $case }
    }
    set bad
} -result {}

# the scorer keeps the best whether it comes before or after a worse candidate
test order-score-first "of AABBBBAA, ABBAABBA and BBAAAABB the interleaved one wins" -body {
    letters [centroid::arrange 4 4 1]
} -result ABBAABBA

test order-score-compare "keys compare the same way in both orders" -body {
    list [centroid::compare {-4 2 ABBA} {-2 0 AABB}] [centroid::compare {-2 0 AABB} {-4 2 ABBA}] \
        [centroid::compare {-4 2 BAAB} {-4 2 ABBA}] [centroid::compare {-4 2 ABBA} {-4 2 BAAB}] \
        [centroid::compare {-4 3 ABBA} {-4 10 ABBA}] [centroid::compare {-4 10 ABBA} {-4 3 ABBA}]
} -result {-1 1 1 -1 -1 1}

test order-spread "the spread term prefers the reference pair in the middle of a 1:4 row" -body {
    list [centroid::spread [split ABBBBBBBBA ""] 1 10 2 8] [centroid::spread [split BBBBAABBBB ""] 1 10 2 8]
} -result {960 640}

# refusals of the order function
set refusals {
    {odd_row      {3 3 1}  "centroid: cannot centre 3 A and 3 B fingers in one row: with 6 fingers a mirror-symmetric row needs even counts of both devices; use an even number of fingers for each device"}
    {odd_2d       {1 3 2}  "centroid: cannot centre 1 A and 3 B fingers in 2 rows: with 4 fingers a grid symmetric about its centre needs even counts*"}
    {no_pairs     {1 4 1}  "centroid: cannot centre 1 A and 4 B fingers in one row: no symmetric order lets every finger share its drain*; use pattern 2d with rows 5 instead"}
    {columns      {2 6 3}  "centroid: cannot centre 2 A and 6 B fingers in 3 rows: 8 fingers do not fill 3 rows evenly; use pattern row instead"}
    {too_long     {10 100 1} "centroid: the search over 3478761 symmetric orders*longer than the limit of 50000*"}
    {just_too_long {10 40 1} "centroid: the search over 53130 symmetric orders*"}
    {odd_and_large {11 99 1} "centroid: cannot centre 11 A and 99 B fingers in one row: with 110 fingers a mirror-symmetric row needs even counts*"}
    {zero_a       {0 4 1}  "centroid: count of A must be a whole number of at least 1, got '0'"}
    {garbled_b    {2 x 1}  "centroid: count of B must be a whole number of at least 1, got 'x'"}
    {zero_rows    {2 2 0}  "centroid: rows must be a whole number of at least 1, got '0'"}
    {missing_rows {2 2 ""} "centroid: rows must be a whole number of at least 1, got ''"}
}
foreach entry $refusals {
    lassign $entry name arguments pattern
    test order-refuse-$name "the order function refuses $arguments" -body {
        list [catch {centroid::arrange {*}$arguments} message] [string match $pattern $message] $message
    } -match glob -result [list 1 1 *]
}

test order-just-inside-limit "a search of 48620 orders, just inside the limit, runs" -body {
    letters [centroid::arrange 18 18 1]
} -result [string repeat ABBA 9]

# generator refusals: every case in one Magic run, each into its own folder

set script {
    source layout/primitives/mirror.tcl
}
foreach entry $mirror_cases {
    lassign $entry name outcome params
    set dir [file join $root build test mirror_params mirror_$name]
    append script [string map [list @name@ mirror_$name @dir@ [list $dir] @params@ [list $params]] {
        file delete -force @dir@
        set code [catch {draw::cell @name@ @dir@ [list mirror::draw {*}@params@]} message]
        puts "RESULT @name@ $code [file exists [file join @dir@ @name@.gds]] [list $message]"
    }]
}
set found [results [magic_run mirror_params $script]]

foreach entry $mirror_cases {
    lassign $entry name outcome params pattern
    test mirror-$name "mirror $outcome: $params" -body {
        if {![dict exists $found mirror_$name]} { return "no result" }
        lassign [dict get $found mirror_$name] code written message
        if {$outcome eq "refuse"} {
            set result [list $code $written [string match $pattern $message]]
        } else {
            set result [list $code $written]
        }
        if {$result ni {{1 0 1} {0 1}}} { lappend result $message }
        set result
    } -result [expr {$outcome eq "refuse" ? {1 0 1} : {0 1}}]
}

# read-back from Magic's extraction

# Devices of a Magic .ext file as {x y gate terminals w_um l_um}, with (x, y) the centre of
# the gate in um. The .ext file gives the lower-left corner of each gate.
proc ext_gates {file} {
    if {![file exists $file]} { error "ext_gates: no extraction file $file" }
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
        if {$unit eq ""} { error "ext_gates: no scale line before the devices in $file" }
        lassign [lrange $line 3 4] x y
        set l ""
        set w ""
        foreach field [lrange $line 7 8] {
            regexp {^l=(\d+)$} $field -> l
            regexp {^w=(\d+)$} $field -> w
        }
        if {![string is integer -strict $x] || ![string is integer -strict $y] || $l eq "" || $w eq ""} {
            error "ext_gates: unparsed device line '$line'"
        }
        lappend devices [list [expr {($x + $l / 2.0) * $unit}] [expr {($y + $w / 2.0) * $unit}] \
            [lindex $line 10] [list [lindex $line 13] [lindex $line 16]] [expr {$w * $unit}] [expr {$l * $unit}]]
    }
    if {![llength $devices]} { error "ext_gates: no devices in $file" }
    return $devices
}

# role of an extracted finger: A or B by its drain, D for a dummy (gate on S)
proc role {device} {
    lassign $device x y gate terms
    if {$gate eq "S"} { return D }
    if {$gate ne "G"} { return "?" }
    if {"DA" in $terms && "DB" ni $terms} { return A }
    if {"DB" in $terms && "DA" ni $terms} { return B }
    return "?"
}

proc readback {name params} {
    set dir [file join $::root build test mirror_readback $name]
    set output [magic_run mirror_readback_$name [string map [list @dir@ [list $dir] @name@ $name @params@ [list $params]] {
        source layout/primitives/mirror.tcl
        file delete -force @dir@
        draw::cell @name@ @dir@ {
            set mirror [mirror::draw {*}@params@]
            dict for {net shape} [dict get $mirror terminals] { draw::pin $net {*}$shape }
        }
        extract path @dir@
        extract all
    }]]
    set ext [file join $dir $name.ext]
    if {![file exists $ext]} { error "no extraction: $output" }
    return [ext_gates $ext]
}

# rows of roles from the bottom, each left to right
proc rows_of {devices} {
    set rows [dict create]
    foreach device [lsort -real -index 0 $devices] {
        set y [format %.3f [lindex $device 1]]
        dict lappend rows $y $device
    }
    set result {}
    foreach y [lsort -real [dict keys $rows]] {
        lappend result [join [lmap device [dict get $rows $y] { role $device }] ""]
    }
    return $result
}

set rb_1to1 [readback mirror_rb_1to1 {device sg13_hv_nmos wref 2 wout 2 l 1 fingers 2 ratio 1 pattern row dummies 1}]
set rb_0p95 [readback mirror_rb_0p95 {device sg13_hv_pmos wref 2 wout 1.9 l 1 fingers 2 ratio 1 pattern row dummies 1}]
set rb_2d [readback mirror_rb_2d {device sg13_hv_nmos wref 1.2 wout 1 l 0.5 fingers 2 ratio 3 pattern 2d rows 2 dummies 1}]
set rb_1to4 [readback mirror_rb_1to4 {device sg13_hv_pmos wref 1 wout 1 l 1 fingers 2 ratio 4 pattern row dummies 2}]

test readback-1to1-order "the 1:1 row reads back as DABBAD" -body {
    rows_of $rb_1to1
} -result DABBAD

test readback-1to4-order "the pmos 1:4 row with two dummies an end" -body {
    rows_of $rb_1to4
} -result DDBBBBAABBBBDD

test readback-0p95-widths "the 0.95:1 mirror reads back with W = 2 um for A and 1.9 um for B, two fingers each" -body {
    set sizes [dict create]
    foreach device $rb_0p95 {
        set role [role $device]
        if {$role in {A B}} {
            dict lappend sizes $role [format %.3f/%.3f [lindex $device 4] [lindex $device 5]]
        }
    }
    list [dict get $sizes A] [dict get $sizes B]
} -result {{2.000/1.000 2.000/1.000} {1.900/1.000 1.900/1.000}}

test readback-0p95-dummies "the dummies of the 0.95:1 mirror take the width of the A fingers beside them" -body {
    set widths {}
    foreach device $rb_0p95 {
        if {[role $device] eq "D"} { lappend widths [format %.3f [lindex $device 4]] }
    }
    set widths
} -result {2.000 2.000}

test readback-2d-rows "the 2d mirror reads back in the order of the pattern function" -body {
    rows_of $rb_2d
} -result {DABBBD DBBBAD}

test readback-2d-centroid "A and B of the 2d mirror read back with one centroid in x and y" -body {
    foreach kind {A B} { set sx($kind) 0; set sy($kind) 0; set n($kind) 0 }
    foreach device $rb_2d {
        set kind [role $device]
        if {$kind ni {A B}} continue
        set sx($kind) [expr {$sx($kind) + [lindex $device 0]}]
        set sy($kind) [expr {$sy($kind) + [lindex $device 1]}]
        incr n($kind)
    }
    set a [format "%.4f %.4f" [expr {$sx(A) / $n(A)}] [expr {$sy(A) / $n(A)}]]
    set b [format "%.4f %.4f" [expr {$sx(B) / $n(B)}] [expr {$sy(B) / $n(B)}]]
    list $n(A) $n(B) [expr {$a eq $b ? "one centroid" : "A at $a um, B at $b um"}]
} -result {2 6 {one centroid}}

test readback-dummies-tied "every dummy has its gate and one side on the source" -body {
    set bad {}
    foreach device [concat $rb_1to1 $rb_0p95 $rb_2d $rb_1to4] {
        lassign $device x y gate terms
        if {$gate eq "S" && "S" ni $terms} { lappend bad $device }
    }
    set bad
} -result {}

test readback-roles-known "every extracted gate is a finger of A or B or a dummy" -body {
    lmap device [concat $rb_1to1 $rb_0p95 $rb_2d $rb_1to4] { expr {[role $device] eq "?" ? $device : [continue]} }
} -result {}

# the reader refuses what it cannot read
test reader-missing "a missing extraction file fails" -body {
    list [catch {ext_gates [file join $root build test mirror_none.ext]} message] [string match "ext_gates: no extraction file*" $message]
} -result {1 1}

test reader-unparsed "a device line without a size fails" -body {
    list [catch {ext_gates [file join $root tests cases mirror_unparsed_ext.txt]} message] [string match "ext_gates: unparsed device line*" $message]
} -result {1 1}

test reader-no-scale "devices before the scale line fail" -body {
    list [catch {ext_gates [file join $root tests cases mirror_no_scale_ext.txt]} message] [string match "ext_gates: no scale line*" $message]
} -result {1 1}

test reader-empty "an extraction without devices fails" -body {
    list [catch {ext_gates [file join $root tests cases mirror_empty_ext.txt]} message] [string match "ext_gates: no devices*" $message]
} -result {1 1}

# the typed-out schematic places each dummy beside the drain the pattern gives it

proc instances {cell} {
    set dir [file join $::root build test mirror_netlist]
    set f [open [file join $dir $cell.spice]]
    set lines [split [read $f] \n]
    close $f
    lmap line $lines { expr {[string match X* $line] ? $line : [continue]} }
}

exec tclsh [file join $root xschem regression netlist.tcl] [scratch mirror_netlist]

test netlist-2d "the 2d schematic has the end dummies of both rows on the right drains" -body {
    instances mr_n_1to3_2d
} -result {{XMA DA G S VSS sg13_hv_nmos w=2u l=1u ng=2} {XMB DB G S VSS sg13_hv_nmos w=6u l=1u ng=6} {XD1L1 DA S S VSS sg13_hv_nmos w=1u l=1u ng=1} {XD1R1 DB S S VSS sg13_hv_nmos w=1u l=1u ng=1} {XD2L1 DB S S VSS sg13_hv_nmos w=1u l=1u ng=1} {XD2R1 DA S S VSS sg13_hv_nmos w=1u l=1u ng=1}}

test netlist-0p95 "the 0.95:1 schematic has its two widths and no m=" -body {
    instances mr_p_0p95
} -result {{XMA DA G S B sg13_hv_pmos w=4u l=1u ng=2} {XMB DB G S B sg13_hv_pmos w=3.8u l=1u ng=2} {XDL1 DA S S B sg13_hv_pmos w=2u l=1u ng=1} {XDR1 DA S S B sg13_hv_pmos w=2u l=1u ng=1}}

cleanupTests
