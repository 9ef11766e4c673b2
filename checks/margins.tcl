#!/usr/bin/env tclsh
# Saturation margins of the sizing run's operating point, every MOS device but the diodes, and
# the VDS difference of the lower pair of each Z mirror

namespace eval margins {}

# MOS devices of a SPICE netlist as a dict: name without the X -> 1 for a diode, else 0
proc margins::devices {file} {
    if {![file readable $file]} { error "no netlist $file" }
    set f [open $file]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text

    set devices [dict create]
    set cells [dict create]
    set cell ""
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $fields 0] {
            .subckt { set cell [lindex $fields 1] }
            .ends { set cell "" }
        }
        if {![regexp -nocase {^x(\S+)$} [lindex $fields 0] -> name]} continue
        if {![regexp {^sg13_\w+_[np]mos$} [lindex $fields 5]]} continue
        lassign $fields - drain gate
        if {[dict exists $devices $name]} {
            error "[file tail $file] holds $name twice, in [dict get $cells $name] and in $cell"
        }
        dict set devices $name [expr {$drain eq $gate}]
        dict set cells $name $cell
    }
    if {![dict size $devices]} { error "[file tail $file] holds no MOS device" }
    return $devices
}

# header and rows {line fields} of an operating point table, every value checked
proc margins::parse {file columns} {
    if {![file readable $file]} { error "no table $file" }
    set f [open $file]
    set text [read $f]
    close $f
    set name [file tail $file]

    set header ""
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match #* $line] || [string trim $line] eq ""} continue
        set fields [split $line \t]
        if {$header eq ""} {
            set header $fields
            foreach column $columns {
                if {$column ni $header} { error "$name has no column $column" }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$name line $number has [llength $fields] fields, not [llength $header]"
        }
        foreach column $header value $fields {
            if {$column in {corner device}} {
                if {![regexp {^\S+$} $value]} { error "$name line $number: '$value' is not a $column name" }
            } elseif {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$name line $number: '$value' is not a number"
            }
        }
        lappend rows [list $number $fields]
    }
    if {$header eq ""} { error "$name has no header" }
    if {![llength $rows]} { error "$name holds no rows" }
    return [list $header $rows]
}

# rows of an operating point table, each {line corner device margin}
proc margins::table {file} {
    lassign [parse $file {corner device margin}] header rows
    set indices [lmap column {corner device margin} { lsearch -exact $header $column }]
    return [lmap row $rows {
        lassign $row number fields
        lassign [lmap i $indices { lindex $fields $i }] corner device margin
        list $number $corner $device [expr {double($margin)}]
    }]
}

# VDS of the first device less that of the second, for each pair at every corner of the
# table, in corner order: {corner {first second difference} ...}
proc margins::pairs {file pairs} {
    lassign [parse $file {corner device vds}] header rows
    set indices [lmap column {corner device vds} { lsearch -exact $header $column }]
    set vds [dict create]
    foreach row $rows {
        lassign $row number fields
        lassign [lmap i $indices { lindex $fields $i }] corner device value
        dict set vds $corner $device [expr {double($value)}]
    }
    set result {}
    dict for {corner devices} $vds {
        set differences {}
        foreach pair $pairs {
            lassign $pair first second
            foreach device $pair {
                if {![dict exists $devices $device]} { error "[file tail $file] has no row for $device at $corner" }
            }
            lappend differences [list $first $second [expr {[dict get $devices $first] - [dict get $devices $second]}]]
        }
        lappend result $corner $differences
    }
    return $result
}

# failing lines, the least judged margin as {margin device corner}, and the counts of
# failed and judged margins
proc margins::judge {rows devices least} {
    set present [dict create]
    foreach row $rows {
        lassign $row number corner device
        if {![dict exists $devices $device]} { error "the netlist holds no device $device (table line $number)" }
        dict set present $corner $device 1
    }

    # A judged device without a row at some corner fails. size.tcl keeps its own device list,
    # so a device added to the schematic can be missing from the table.
    dict for {corner names} $present {
        dict for {device diode} $devices {
            if {!$diode && ![dict exists $names $device]} { error "$device has no row at $corner" }
        }
    }

    set lines {}
    set lowest ""
    set failed 0
    set judged 0
    foreach row $rows {
        lassign $row number corner device margin
        if {[dict get $devices $device]} continue
        incr judged
        if {$margin < $least} {
            incr failed
            lappend lines [format "margins: %s at %s has %.4f V, below %g V" $device $corner $margin $least]
        }
        if {$lowest eq "" || $margin < [lindex $lowest 0]} { set lowest [list $margin $device $corner] }
    }
    if {$lowest eq ""} { error "no device to judge, the table holds only diodes" }
    return [list $lines $lowest $failed $judged]
}

proc margins::main {argv} {
    set usage "usage: margins.tcl -oppoint FILE -netlist FILE ?-least V? ?-pairs {FIRST SECOND ...}?"
    set options [dict create -oppoint "" -netlist "" -least 0.1 -pairs {MN7 MN8 MP7 MP8}]
    foreach {key value} $argv {
        if {![dict exists $options $key] || $value eq ""} { error $usage }
        dict set options $key $value
    }
    dict with options {}
    if {${-oppoint} eq "" || ${-netlist} eq "" || [llength ${-pairs}] % 2} { error $usage }
    if {![string is double -strict ${-least}] || [regexp -nocase {nan|inf} ${-least}]} { error "the least margin '${-least}' is not a number" }

    set devices [devices ${-netlist}]
    lassign [judge [table ${-oppoint}] $devices ${-least}] lines lowest failed judged
    lassign $lowest margin device corner
    foreach line $lines { puts $line }
    puts [format "margins: least %.4f V, %s at %s" $margin $device $corner]

    # the Z mirrors' systematic error, printed without a bound
    foreach {corner differences} [pairs ${-oppoint} [lmap {first second} ${-pairs} { list $first $second }]] {
        puts "margins: VDS difference at $corner, [join [lmap item $differences {
            lassign $item first second difference
            format "%s - %s %+.1f mV" $first $second [expr {1e3 * $difference}]
        }] {, }]"
    }
    if {$failed} {
        puts [format "margins: FAIL, %d of %d margins below %g V" $failed $judged ${-least}]
        return 0
    }
    puts "margins: PASS"
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {margins::main $argv} ok]} {
        puts "margins: FAIL, $ok"
        exit 1
    }
    exit [expr {$ok ? 0 : 1}]
}
