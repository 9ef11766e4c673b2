#!/usr/bin/env tclsh
# Writes the conveyor's results table into README.md from the figures of a sign-off run

namespace eval results {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    variable keys {name cell figure min max stretch corners samples statistic unit about reason}
    variable begin_marker "<!-- begin results table, written by analysis/results.tcl -->"
    variable end_marker "<!-- end results table -->"

    # units with an SI prefix, ratios, and the prefixes by power of ten
    variable prefixed {V A Ohm Hz F s W}
    variable ratios {V/V A/A 1}
    variable prefixes {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G 12 T}
}
source [file join $results::here values.tcl]

# TOML reader for [[spec]] tables

# One value of a key = value line as {type value}, or "" when it does not parse
proc results::value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> body]} {
        return [list string [subst -nocommands -novariables $body]]
    }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> word]} {
        return [list boolean [expr {$word eq "true"}]]
    }
    if {[regexp {^([+-]?[0-9][0-9_]*(\.[0-9_]+)?([eE][+-]?[0-9]+)?)\s*(#.*)?$} $text -> number]} {
        set number [string map {_ {}} $number]
        if {[string is double -strict $number]} { return [list number [expr {double($number)}]] }
        return ""
    }
    if {[regexp {^\[(.*)\]\s*(#[^\]"]*)?$} $text -> inside]} {
        set items {}
        set inside [string trim $inside]
        while {$inside ne ""} {
            if {![regexp {^("(?:[^"\\]|\\.)*"|[^,"\s]+)\s*(,\s*|$)(.*)$} $inside -> item comma inside]} { return "" }
            set parsed [value $item]
            if {$parsed eq "" || [lindex $parsed 0] eq "array"} { return "" }
            lappend items [lindex $parsed 1]
        }
        return [list array $items]
    }
    return ""
}

# The [[spec]] tables of a TOML file as a list of dicts, in their order. Other tables are
# passed over. Inside a [[spec]] table every line must be a known key with a value of its
# kind, because a row read wrongly would drop out of the table or show a wrong limit
# without a word.
proc results::specs {file} {
    variable keys
    if {![file readable $file]} { error "no spec file $file" }
    set f [open $file]
    set text [read $f]
    close $f

    set name [file tail $file]
    set specs {}
    set spec ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^(\[\[?)\s*([A-Za-z0-9_.-]+)\s*\]\]?\s*(#.*)?$} $line -> brackets table]} {
            if {$spec ne ""} { lappend specs [check $spec $name] }
            set spec [expr {$brackets eq "\[\[" && $table eq "spec" ? [dict create line $number] : ""}]
            continue
        }
        if {$spec eq "" || $line eq "" || [string index $line 0] eq "#"} continue

        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $line -> key text] || [set parsed [value $text]] eq ""} {
            error "$name line $number: unparsed line in a \[\[spec\]\] table: $line"
        }
        if {$key ni $keys} { error "$name line $number: unknown key $key in a \[\[spec\]\] table" }
        if {[dict exists $spec $key]} { error "$name line $number: $key given twice in one \[\[spec\]\] table" }
        lassign $parsed type content
        set wanted [dict get {name string cell string figure string min number max number stretch boolean
            corners array samples number statistic string unit string about string reason string} $key]
        if {$type ne $wanted} { error "$name line $number: $key is a $type, not a $wanted" }
        dict set spec $key $content
    }
    if {$spec ne ""} { lappend specs [check $spec $name] }
    return $specs
}

proc results::check {spec name} {
    foreach key {name figure} {
        if {![dict exists $spec $key]} { error "$name line [dict get $spec line]: a \[\[spec\]\] table without $key" }
    }
    if {[dict exists $spec min] && [dict exists $spec max] && [dict get $spec min] > [dict get $spec max]} {
        error "$name line [dict get $spec line]: row [dict get $spec name] has min above max"
    }
    return $spec
}

# Rows of the table

# The conveyor's rows with a bound. The area row names no cell, only its figure ccii.area_um2.
proc results::rows {files} {
    set rows {}
    set names {}
    foreach file $files {
        foreach spec [specs $file] {
            set cell [expr {[dict exists $spec cell] ? [dict get $spec cell] : [lindex [split [dict get $spec figure] .] 0]}]
            if {$cell ne "ccii"} continue
            if {![dict exists $spec min] && ![dict exists $spec max]} continue
            set name [dict get $spec name]
            if {$name in $names} { error "row $name is given twice in [join [lmap file $files {file tail $file}] { and }]" }
            lappend names $name
            lappend rows $spec
        }
    }
    if {![llength $rows]} { error "no conveyor row with a bound in [join [lmap file $files {file tail $file}] { and }]" }
    return $rows
}

# distance of a figure inside its nearer limit, negative outside
proc results::margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} { lappend margins [expr {$value - [dict get $spec min]}] }
    if {[dict exists $spec max]} { lappend margins [expr {[dict get $spec max] - $value}] }
    tcl::mathfunc::min {*}$margins
}

# The figure with the least margin over every netlist and corner of a row, as a dict
# (value where netlist netlists margin unmeasured), or "" when the row has no figure. The
# first of two equal margins is kept.
proc results::worst {spec figures} {
    set name [dict get $spec name]
    if {![dict exists $figures $name]} { return "" }
    set found ""
    set unmeasured 0
    set netlists [values::netlists $figures $name]
    foreach netlist $netlists {
        dict for {where value} [dict get $figures $name $netlist] {
            if {$value eq ""} {
                incr unmeasured
                continue
            }
            set margin [margin $spec $value]
            if {$found eq "" || $margin < [dict get $found margin]} {
                set found [dict create value $value where $where netlist $netlist margin $margin]
            }
        }
    }
    if {$found eq ""} { return "" }
    dict set found netlists $netlists
    dict set found unmeasured $unmeasured
    return $found
}

# Formatting

# A number with its unit as {number suffix}: four significant digits, with an SI prefix
# for V, A, Ohm and the like, and five for ratios, where the margin sits in the fourth.
# Figures from 1 to 9999 keep no prefix, so Rx reads 1757 Ohm.
proc results::quantity {value unit} {
    variable prefixed
    variable prefixes
    variable ratios
    set suffix [expr {$unit eq "1" ? "" : $unit}]
    set digits [expr {$unit in $ratios ? 5 : 4}]
    set value [expr {double([format %.${digits}g $value])}]
    if {$value == 0} { return [list 0 $suffix] }
    set exponent [expr {int(floor(log10(abs($value))))}]
    if {$unit ni $prefixed} {
        set number [expr {$exponent >= $digits ? [format %.0f $value] : [format %.${digits}g $value]}]
        return [list $number $suffix]
    }

    set power [expr {$exponent >= 0 && $exponent <= 3 ? 0 : 3 * int(floor($exponent / 3.0))}]
    if {![dict exists $prefixes $power]} { return [list [format %.4g $value] $suffix] }
    list [format %.4g [expr {$value / 10.0 ** $power}]] [dict get $prefixes $power]$unit
}

proc results::text {value unit} {
    string trim [join [quantity $value $unit]]
}

proc results::limit {spec} {
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : "1"}]
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    if {$has_min && $has_max} {
        lassign [quantity [dict get $spec min] $unit] low low_suffix
        lassign [quantity [dict get $spec max] $unit] high high_suffix
        if {$low_suffix eq $high_suffix} { return [string trim "$low to $high $high_suffix"] }
        return "[text [dict get $spec min] $unit] to [text [dict get $spec max] $unit]"
    }
    if {$has_min} { return "at least [text [dict get $spec min] $unit]" }
    return "at most [text [dict get $spec max] $unit]"
}

# one table line as {cells verdict}, verdict met, missed or unmeasured
proc results::line {spec figures} {
    set kind [expr {[dict exists $spec stretch] && [dict get $spec stretch] ? "stretch" : "binding"}]
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : "1"}]
    set worst [worst $spec $figures]
    set cells [list "`[dict get $spec name]`" [limit $spec]]
    if {$worst eq ""} {
        lappend cells "" "" "not measured ($kind)"
        return [list $cells unmeasured]
    }

    dict with worst {
        set verdict [expr {$margin >= 0 ? "met" : "missed"}]
        set status $verdict
        if {$unmeasured} {
            append status ", $unmeasured [expr {$unmeasured == 1 ? "figure" : "figures"}] not measured"
        }
        if {[llength $netlists] == 1} {
            append status " ($kind, [lindex $netlists 0] only)"
            set place $where
        } else {
            append status " ($kind, [join $netlists { and }])"
            set place "$where ($netlist)"
        }
        lappend cells [text $value $unit] $place $status
    }
    list $cells $verdict
}

# The lines between the markers and the count of each verdict
proc results::table {rows figures commit command} {
    set lines [list "" "| Row | Limit | Worst figure | Where | Status |" "|---|---|---|---|---|"]
    set counts [dict create met 0 missed 0 unmeasured 0]
    foreach spec $rows {
        lassign [line $spec $figures] cells verdict
        lappend lines "| [join $cells { | }] |"
        dict incr counts $verdict
    }
    lappend lines "" "Figures of `$command` at commit $commit (table written by analysis/results.tcl)." ""
    list $lines $counts
}

# README

# Replace what stands between the markers begin and end of a file, what naming the file in the
# message when it is missing. The file is left as it was when either marker is missing, doubled
# or not on a line of its own, and the new text is written beside it and renamed over it, so
# that a failed write cannot leave half a file.
proc results::replace_between {file lines begin_marker end_marker what} {
    if {![file readable $file]} { error "no $what $file" }
    set f [open $file]
    set text [read $f]
    close $f

    set old [split $text \n]
    set places {}
    foreach marker [list $begin_marker $end_marker] {
        set found {}
        set index 0
        foreach line $old {
            if {[string first $marker $line] >= 0} { lappend found $index }
            incr index
        }
        if {[llength $found] != 1} {
            error "[file tail $file] holds the marker '$marker' [llength $found] times, not once"
        }
        set place [lindex $found 0]
        if {[string trim [lindex $old $place]] ne $marker} {
            error "[file tail $file] line [expr {$place + 1}]: the marker '$marker' is not on a line of its own"
        }
        lappend places $place
    }
    lassign $places begin end
    if {$end < $begin} { error "[file tail $file]: the end marker stands before the begin marker" }

    write_file $file [join [concat [lrange $old 0 $begin] $lines [lrange $old $end end]] \n]
}

# A file written through a temporary name, so that a reader never sees half of it
proc results::write_file {file text} {
    file mkdir [file dirname $file]
    set temporary $file.[pid]
    if {[catch {
        set f [open $temporary w]
        puts -nonewline $f $text
        close $f
        file rename -force $temporary $file
    } message]} {
        catch {close $f}
        file delete $temporary
        error "cannot write [file tail $file]: $message"
    }
}

proc results::splice {readme lines} {
    variable begin_marker
    variable end_marker
    replace_between $readme $lines $begin_marker $end_marker README
}

# Short hash of HEAD, with -dirty when a tracked file other than README.md has changes
proc results::commit {folder} {
    if {[catch {exec git -C $folder rev-parse --short HEAD 2>@1} id]} {
        error "no -commit given and git names none: [lindex [split $id \n] 0]"
    }
    if {[catch {exec -ignorestderr git -C $folder status --porcelain --untracked-files=no} changes]} {
        error "no -commit given and git status failed: [lindex [split $changes \n] 0]"
    }
    foreach change [split $changes \n] {
        if {$change ne "" && [string range $change 3 end] ne "README.md"} { return $id-dirty }
    }
    return $id
}

proc results::main {argv} {
    variable root
    set usage "usage: results.tcl ?-values FILE? ?-limits FILE? ?-config FILE? ?-readme FILE? ?-commit ID? ?-command TEXT?"
    set options [dict create \
        -values [file join $root build signoff acamp spec values.csv] \
        -limits [file join $root signoff acamp.limits.toml] \
        -config [file join $root signoff acamp.toml] \
        -readme [file join $root README.md] \
        -commit "" \
        -command "make test"]
    if {[llength $argv] % 2} { error $usage }
    foreach {key value} $argv {
        if {![dict exists $options $key] || $value eq ""} { error $usage }
        dict set options $key $value
    }

    set rows [rows [list [dict get $options -limits] [dict get $options -config]]]
    set figures [values::load [dict get $options -values]]
    set commit [dict get $options -commit]
    if {$commit eq ""} { set commit [commit $root] }
    lassign [table $rows $figures $commit [dict get $options -command]] lines counts
    splice [dict get $options -readme] $lines

    puts [join [lrange $lines 1 end-1] \n]
    puts [format "results: %d rows, %d met, %d missed, %d not measured, written into %s" [llength $rows] \
        [dict get $counts met] [dict get $counts missed] [dict get $counts unmeasured] [file tail [dict get $options -readme]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {results::main $argv} message]} {
        puts "results: FAIL, $message"
        exit 1
    }
    exit 0
}
