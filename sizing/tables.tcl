# Reader of the gm/ID tables that sizing/gmid.tcl writes, for tclsh and for Magic's Tcl

namespace eval gmid {
    variable columns {l_um w_um vds vgs id gm gds cgg ft gm_id id_w}
    variable values {id gm gds cgg ft gm_id id_w}
    variable labels {gm_id gm/ID id_w ID/W}

    # voltages and lengths within this of a table value count as that value
    variable tolerance 1e-9
}

proc gmid::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc gmid::numbers {args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "gmid: $name '$value' is not a number"
        }
    }
}

proc gmid::show {value} {
    format %.4g $value
}

proc gmid::same {a b} {
    variable tolerance
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($a))}
}

# Reads a table; the handle is a dict with the file, the table's name and its curves,
# keyed by {l w} and then by vds, each a list of rows sorted by vgs.
proc gmid::load {file} {
    variable columns
    if {![file isfile $file] || ![file readable $file]} { error "gmid: cannot read table $file" }
    set f [open $file]
    set text [read $f]
    close $f

    set header {}
    set number 0
    set curves [dict create]
    set seen [dict create]
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        set where "gmid: $file line $number"

        # header
        if {![llength $header]} {
            if {[number [lindex $fields 0]]} { error "$where: a row comes before the header line" }
            foreach field $fields {
                if {$field ni $columns} { error "$where: unknown column '$field'" }
                if {$field in $header} { error "$where: column $field appears twice" }
                lappend header $field
            }
            foreach column $columns {
                if {$column ni $header} { error "$where: the header has no column $column" }
            }
            foreach column $columns { set position($column) [lsearch -exact $header $column] }
            continue
        }

        # row, kept in the order of the known columns
        if {[llength $fields] != [llength $header]} {
            error "$where: [llength $fields] fields where the header has [llength $header]"
        }
        foreach field $fields column $header {
            if {![number $field]} { error "$where: $column is '$field', not a number" }
        }
        set row [lmap column $columns {expr {double([lindex $fields $position($column)])}}]
        lassign $row l w vds vgs
        set point [list $l $w $vds $vgs]
        if {[dict exists $seen $point]} {
            set shown [join [lmap name {l w vds vgs} value $point {list $name [show $value]}]]
            error "$where: $shown already stands on line [dict get $seen $point]"
        }
        dict set seen $point $number
        dict lappend curves [list $l $w $vds] $row
    }
    if {![llength $header]} { error "gmid: $file has no header line" }
    if {![dict size $curves]} { error "gmid: $file has no rows" }

    set sorted [dict create]
    set keys [lsort -index 0 -real [lsort -index 1 -real [lsort -index 2 -real [dict keys $curves]]]]
    foreach key $keys {
        lassign $key l w vds
        dict set sorted [list $l $w] $vds [lsort -index 3 -real [dict get $curves $key]]
    }
    dict create file $file name [file rootname [file tail $file]] curves $sorted
}

proc gmid::column_position {column} {
    variable columns
    variable values
    if {$column ni $values} { error "gmid: no column '$column'; the columns are [join $values {, }]" }
    lsearch -exact $columns $column
}

# the curves at l and w, a dict vds -> rows
proc gmid::curves_at {table l w} {
    set curves [dict get $table curves]
    set lengths [lsort -unique -real [lmap key [dict keys $curves] {lindex $key 0}]]
    set found ""
    foreach length $lengths {
        if {[same $length $l]} { set found $length }
    }
    if {$found eq ""} {
        error "gmid: [dict get $table name]: l $l is not in the table, which has l [join [lmap x $lengths {show $x}]]"
    }
    set widths {}
    foreach key [dict keys $curves] {
        lassign $key length width
        if {$length != $found} continue
        lappend widths $width
        if {[same $width $w]} { return [dict get $curves $key] }
    }
    error "gmid: [dict get $table name]: w $w is not in the table at l $l, which has w [join [lmap x [lsort -real $widths] {show $x}]]"
}

# Where x falls on a sorted list: a list of {index weight}, one pair on a table value, two between.
# The axis and the context only serve the message.
proc gmid::bracket {table axis x points context} {
    set first [lindex $points 0]
    set last [lindex $points end]
    if {![same $x $first] && $x < $first || ![same $x $last] && $x > $last} {
        error "gmid: [dict get $table name]: $axis $x is outside [show $first] to [show $last] $context"
    }
    set i [lsearch -bisect -real $points $x]
    if {$i < 0} { set i 0 }
    if {[same $x [lindex $points $i]]} { return [list $i 1.0] }
    if {$i + 1 < [llength $points] && [same $x [lindex $points $i+1]]} { return [list [expr {$i + 1}] 1.0] }
    set low [lindex $points $i]
    set high [lindex $points $i+1]
    set fraction [expr {($x - $low) / ($high - $low)}]
    list $i [expr {1.0 - $fraction}] [expr {$i + 1}] $fraction
}

# one column along one curve, linear in vgs
proc gmid::on_curve {table rows vgs position context} {
    set grid [lmap row $rows {lindex $row 3}]
    set sum 0.0
    foreach {i weight} [bracket $table vgs $vgs $grid $context] {
        set sum [expr {$sum + $weight * [lindex $rows $i $position]}]
    }
    return $sum
}

# the curves that a drain voltage needs, as a list of {weight rows}
proc gmid::curves_for {table l w vds} {
    set curves [curves_at $table $l $w]
    set voltages [dict keys $curves]
    set used {}
    foreach {i weight} [bracket $table vds $vds $voltages "at l $l w $w"] {
        lappend used $weight [dict get $curves [lindex $voltages $i]]
    }
    return $used
}

proc gmid::at {table l w vds vgs column} {
    numbers l $l w $w vds $vds vgs $vgs
    set position [column_position $column]
    set sum 0.0
    foreach {weight rows} [curves_for $table $l $w $vds] {
        set value [on_curve $table $rows $vgs $position "at l $l w $w vds $vds"]
        set sum [expr {$sum + $weight * $value}]
    }
    return $sum
}

# The vgs at which a column takes a value. Only the monotonic stretch that ends at the table's
# highest vgs is searched, because gm/ID rises through weak inversion before it falls, so a value
# could otherwise be met twice.
proc gmid::vgs_for {table l w vds column value} {
    variable labels
    numbers l $l w $w vds $vds $column $value
    set position [column_position $column]
    set label [expr {[dict exists $labels $column] ? [dict get $labels $column] : $column}]
    set used [curves_for $table $l $w $vds]

    # vgs points common to the curves used
    set low -Inf
    set high Inf
    set grid {}
    foreach {weight rows} $used {
        set points [lmap row $rows {lindex $row 3}]
        set low [expr {max($low, [lindex $points 0])}]
        set high [expr {min($high, [lindex $points end])}]
        lappend grid {*}$points
    }
    set grid [lmap x [lsort -unique -real $grid] {expr {$x >= $low && $x <= $high ? $x : [continue]}}]
    set curve {}
    foreach vgs $grid {
        set sum 0.0
        foreach {weight rows} $used {
            set sum [expr {$sum + $weight * [on_curve $table $rows $vgs $position "at l $l w $w vds $vds"]}]
        }
        lappend curve $sum
    }

    # monotonic stretch down from the top
    set last [expr {[llength $curve] - 1}]
    set start $last
    if {$last > 0} {
        set rising [expr {[lindex $curve $last] > [lindex $curve $last-1]}]
        while {$start > 0} {
            set a [lindex $curve $start-1]
            set b [lindex $curve $start]
            if {$a == $b || ($b > $a) != $rising} break
            incr start -1
        }
    }
    set stretch [lrange $curve $start end]
    set least [tcl::mathfunc::min {*}$stretch]
    set greatest [tcl::mathfunc::max {*}$stretch]
    if {$value < $least || $value > $greatest} {
        error "gmid: [dict get $table name]: $label $value is outside [show $least] to [show $greatest] at l $l w $w vds $vds"
    }
    for {set i $start} {$i <= $last} {incr i} {
        set y [lindex $curve $i]
        if {$y == $value} { return [lindex $grid $i] }
        if {$i < $last} {
            set next [lindex $curve $i+1]
            if {($value - $y) * ($value - $next) < 0} {
                set x [lindex $grid $i]
                set x_next [lindex $grid $i+1]
                return [expr {$x + ($value - $y) / ($next - $y) * ($x_next - $x)}]
            }
        }
    }
    error "gmid: [dict get $table name]: $label $value not found at l $l w $w vds $vds"
}

# The greatest (max) or least (min) value over several tables and the name of the table it
# comes from. The first table given wins a tie.
proc gmid::worst {tables l w vds vgs column mode} {
    if {$mode ni {max min}} { error "gmid: worst takes max or min, not '$mode'" }
    if {![llength $tables]} { error "gmid: worst needs at least one table" }
    set best ""
    foreach table $tables {
        set value [at $table $l $w $vds $vgs $column]
        if {$best eq "" || ($mode eq "max" && $value > $best) || ($mode eq "min" && $value < $best)} {
            set best $value
            set name [dict get $table name]
        }
    }
    list $best $name
}
