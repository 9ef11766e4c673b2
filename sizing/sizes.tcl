# Reader of the sizes file written by sizing/size.tcl; the netlist and the layout both use it

namespace eval sizes {}

# A dict with keys sizes, rb, currents, offset, iref_corners and resistors (the last two
# empty where the file has none). Each device size holds model, w (finger width, um), l (um)
# and nf, and each resistor w and l (um) of one rppd. With names given, exactly those devices
# must be sized.
proc sizes::read {file {names {}}} {
    if {![file readable $file]} { error "sizes: no sizes file $file" }
    set f [open $file]
    set text [::read $f]
    close $f
    set reader [interp create -safe]
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "sizes: $file does not read as a sizes file: $message"
    }
    set result [dict create]
    foreach {key var} {sizes ccii_sizes rb ccii_rb currents ccii_currents offset ccii_offset} {
        if {![$reader eval [list info exists $var]]} {
            interp delete $reader
            error "sizes: $file sets no $var"
        }
        dict set result $key [$reader eval [list set $var]]
    }
    foreach {key var} {iref_corners ccii_iref_corners resistors ccii_res} {
        dict set result $key {}
        if {[$reader eval [list info exists $var]]} {
            dict set result $key [$reader eval [list set $var]]
        }
    }
    interp delete $reader

    set sizes [dict get $result sizes]
    if {[catch {dict size $sizes}]} { error "sizes: $file: ccii_sizes is not a list of name and size" }
    dict for {name size} $sizes {
        foreach key {model w l nf} {
            if {[catch {dict exists $size $key} found] || !$found} { error "sizes: $file: $name has no $key" }
        }
        foreach key {w l} {
            set value [dict get $size $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "sizes: $file: $name has $key '$value', not a positive number in um"
            }
        }
        set nf [dict get $size nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            error "sizes: $file: $name has nf '$nf', not a finger count"
        }
    }
    foreach name $names {
        if {![dict exists $sizes $name]} { error "sizes: $file has no size for $name" }
    }
    if {[llength $names]} {
        foreach name [dict keys $sizes] {
            if {$name ni $names} { error "sizes: $file sizes $name, which the conveyor does not have" }
        }
    }
    set corners [dict get $result iref_corners]
    if {[catch {dict size $corners}]} { error "sizes: $file: ccii_iref_corners is not a list of corner and current" }
    dict for {corner current} $corners {
        if {![string is double -strict $current] || $current <= 0} {
            error "sizes: $file: the reference current at $corner is '$current', not a positive number in A"
        }
    }
    set resistors [dict get $result resistors]
    if {[catch {dict size $resistors}]} { error "sizes: $file: ccii_res is not a list of name and size" }
    dict for {name size} $resistors {
        foreach key {w l} {
            if {[catch {dict exists $size $key} found] || !$found} { error "sizes: $file: resistor $name has no $key" }
            set value [dict get $size $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "sizes: $file: resistor $name has $key '$value', not a positive number in um"
            }
        }
    }
    foreach key {units w l} {
        if {![dict exists [dict get $result rb] $key]} { error "sizes: $file: ccii_rb has no $key" }
    }
    return $result
}
