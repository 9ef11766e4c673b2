# Figures of a sign-off run (spec/values.csv) and the corner names of the specification

package require csv

namespace eval values {}

# Every figure of a values.csv file as a dict: row -> netlist -> where -> value. A value
# that was not measured is kept as "", and values::at refuses it.
proc values::load {file} {
    if {![file readable $file]} { error "values: no file $file" }
    set f [open $file]
    set text [read $f]
    close $f
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values: [file tail $file] does not start with the header row,where,value,unit,netlist"
    }
    set figures [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "values: [file tail $file] line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {$value ne "" && (![string is double -strict $value] || [regexp -nocase {nan|inf} $value])} {
            error "values: [file tail $file] line $number: '$value' is not a number"
        }
        if {[dict exists $figures $row $netlist $where]} {
            error "values: [file tail $file] line $number repeats $row at $where on the $netlist netlist"
        }
        # as doubles, so that no caller divides two integers
        dict set figures $row $netlist $where [expr {$value eq "" ? "" : double($value)}]
    }
    if {![dict size $figures]} { error "values: [file tail $file] holds no figures" }
    return $figures
}

# one figure; a missing row, netlist or corner and an empty value are errors
proc values::at {figures row netlist where} {
    if {![dict exists $figures $row]} { error "values: no row $row" }
    if {![dict exists $figures $row $netlist]} { error "values: row $row has no figures on the $netlist netlist" }
    if {![dict exists $figures $row $netlist $where]} { error "values: row $row has no figure at $where on the $netlist netlist" }
    set value [dict get $figures $row $netlist $where]
    if {$value eq ""} { error "values: row $row was not measured at $where on the $netlist netlist" }
    return $value
}

# the netlists (schematic, layout) on which a row has figures
proc values::netlists {figures row} {
    if {![dict exists $figures $row]} { error "values: no row $row" }
    return [dict keys [dict get $figures $row]]
}

# The [[corner]] tables of TOML files, in their order, each as a dict of its file, the line
# of its header and its keys, with strings unquoted. Every line of a corner table must be
# a key and one value, because a corner read wrongly would be simulated without a word.
proc values::corner_tables {files} {
    set tables {}
    foreach file $files {
        if {![file readable $file]} { error "values: no limits file $file" }
        set f [open $file]
        set text [read $f]
        close $f

        set name [file tail $file]
        set table ""
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {[string index $line 0] eq "\["} {
                if {$table ne ""} { lappend tables $table }
                set table ""
                if {[regexp {^\[\[\s*corner\s*\]\]\s*(#.*)?$} $line]} {
                    set table [dict create file $name line $number keys [dict create]]
                }
                continue
            }
            if {$table eq "" || $line eq "" || [string index $line 0] eq "#"} continue

            if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(?:"([^"]*)"|([^"#\s]+))\s*(#.*)?$} $line -> key quoted bare]} {
                error "values: $name line $number: unparsed line in a \[\[corner\]\] table: $line"
            }
            if {[dict exists $table keys $key]} { error "values: $name line $number: $key given twice in one \[\[corner\]\] table" }
            if {$bare ne ""} { set quoted $bare }
            dict set table keys $key $quoted
        }
        if {$table ne ""} { lappend tables $table }
    }
    if {![llength $tables]} {
        set names [lmap file $files { file tail $file }]
        error "values: [join $names { and }] [expr {[llength $names] == 1 ? "names" : "name"}] no corner"
    }

    # names, each given once
    set seen [dict create]
    foreach table $tables {
        set where "[dict get $table file] line [dict get $table line]"
        if {![dict exists $table keys name] || [dict get $table keys name] eq ""} {
            error "values: $where: a \[\[corner\]\] table without name"
        }
        set corner [dict get $table keys name]
        if {[dict exists $seen $corner]} { error "values: corner $corner is given twice, in [dict get $seen $corner] and $where" }
        dict set seen $corner $where
    }
    return $tables
}

# names of the [[corner]] tables of a limits file, in their order
proc values::corners {file} {
    lmap table [corner_tables [list $file]] { dict get $table keys name }
}
