#!/usr/bin/env tclsh
# Writes the conveyor's figures on the schematic and on the extracted netlist into its design note

namespace eval before_after {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    variable begin_marker "<!-- before_after: begin -->"
    variable end_marker "<!-- before_after: end -->"

    # sign-off names the extracted netlist "layout"
    variable sides {schematic {schematic} extracted {layout extracted}}
}
source [file join $before_after::here results.tcl]

# Rows

# the limits file that a configuration includes, from the project's root
proc before_after::include {config} {
    variable root
    if {![file readable $config]} { error "no configuration $config" }
    set f [open $config]
    set text [read $f]
    close $f
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} break
        if {[regexp {^include\s*=\s*(.*)$} $line -> value]} {
            set parsed [results::value $value]
            if {[lindex $parsed 0] ne "string"} { error "[file tail $config]: unparsed include line: $line" }
            lappend found [lindex $parsed 1]
        }
    }
    if {[llength $found] != 1} { error "[file tail $config] includes [llength $found] limits files, not one" }
    set limits [file join $root [lindex $found 0]]
    if {![file readable $limits]} { error "[file tail $config] includes [lindex $found 0], which is not there" }
    return $limits
}

# The conveyor's rows as a list of {spec kind}: binding and stretch rows of the specification,
# then our own rows. The area row names no cell, only its figure ccii.area_um2.
proc before_after::rows {config} {
    set limits [include $config]
    set groups [dict create binding {} stretch {} own {}]
    set names {}
    foreach file [list $limits $config] {
        foreach spec [results::specs $file] {
            set cell [expr {[dict exists $spec cell] ? [dict get $spec cell] : [lindex [split [dict get $spec figure] .] 0]}]
            if {$cell ne "ccii"} continue
            set name [dict get $spec name]
            if {$name in $names} { error "row $name is given twice in [file tail $limits] and [file tail $config]" }
            lappend names $name
            if {$file eq $config} {
                set kind own
            } elseif {[dict exists $spec stretch] && [dict get $spec stretch]} {
                set kind stretch
            } else {
                set kind binding
            }
            dict lappend groups $kind [list $spec $kind]
        }
    }
    if {![llength $names]} { error "no conveyor row in [file tail $limits] and [file tail $config]" }
    concat {*}[dict values $groups]
}

# Figures

# The figures of one side (schematic or extracted) of a values file: row -> where -> value.
# A file whose figures stand on another netlist, or that holds no conveyor figure on this
# side, is refused, because a wrong file would otherwise print a column of "not measured".
proc before_after::side {file side rows} {
    variable sides
    set figures [values::load $file]
    set known [concat {*}[dict values $sides]]
    set wanted [dict get $sides $side]
    set picked [dict create]
    dict for {row netlists} $figures {
        dict for {netlist corners} $netlists {
            if {$netlist ni $known} {
                error "values: [shown $file] holds $row on the netlist '$netlist', which is neither schematic nor extracted"
            }
            if {$netlist ni $wanted} continue
            if {[dict exists $picked $row]} {
                error "values: [shown $file] holds $row on both the [join $wanted { and }] netlists"
            }
            dict set picked $row $corners
        }
    }
    set conveyor [lmap row $rows { dict get [lindex $row 0] name }]
    if {![llength [lmap name [dict keys $picked] { expr {$name in $conveyor ? $name : [continue]} }]]} {
        error "values: [shown $file] holds no conveyor figure on the $side netlist"
    }
    return $picked
}

# One row on one side as a dict: shape (none, one, worst or range), the figures and their
# corners, the margin of the worst, and the count of corners not measured. Of two equal
# figures the first is kept.
proc before_after::figure {spec corners} {
    set measured [dict filter $corners value ?*]
    set unmeasured [expr {[dict size $corners] - [dict size $measured]}]
    set bounded [expr {[dict exists $spec min] || [dict exists $spec max]}]
    if {![dict size $measured]} { return [dict create shape none unmeasured $unmeasured] }

    if {$bounded} {
        set name [dict get $spec name]
        set worst [results::worst $spec [dict create $name [dict create side $measured]]]
        set shape [expr {[dict size $measured] == 1 ? "one" : "worst"}]
        return [dict create shape $shape value [dict get $worst value] where [dict get $worst where] \
            margin [dict get $worst margin] unmeasured $unmeasured]
    }

    set least ""
    set greatest ""
    dict for {where value} $measured {
        if {$least eq "" || $value < [lindex $least 0]} { set least [list $value $where] }
        if {$greatest eq "" || $value > [lindex $greatest 0]} { set greatest [list $value $where] }
    }
    if {[dict size $measured] == 1} {
        return [dict create shape one value [lindex $least 0] where [lindex $least 1] unmeasured $unmeasured]
    }
    dict create shape range least $least greatest $greatest unmeasured $unmeasured
}

# Formatting

# the power of ten of a figure's SI prefix, as results::quantity picks it
proc before_after::power {value} {
    set exponent [expr {int(floor(log10(abs($value))))}]
    expr {$exponent >= 0 && $exponent <= 3 ? 0 : 3 * int(floor($exponent / 3.0))}
}

# A difference with its sign. One too small for a prefix of its own takes that of the figure
# it changes, so that 50.83 fF moving by half a femtofarad reads +0.5083 fF.
proc before_after::signed {value reference unit} {
    set text [results::text $value $unit]
    if {$unit in $results::prefixed && $value != 0 && $reference != 0
        && ![dict exists $results::prefixes [power $value]] && [dict exists $results::prefixes [power $reference]]} {
        set scale [power $reference]
        set text "[format %.4g [expr {$value / 10.0 ** $scale}]] [dict get $results::prefixes $scale]$unit"
    }
    if {$value > 0} { return +$text }
    return $text
}

# figure and corner cells of one side
proc before_after::cells {found unit} {
    set notes {}
    if {[dict get $found shape] eq "none"} {
        return [list "not measured" ""]
    }
    if {[dict exists $found margin] && [dict get $found margin] < 0} { lappend notes missed }
    set unmeasured [dict get $found unmeasured]
    if {$unmeasured} {
        lappend notes "$unmeasured [expr {$unmeasured == 1 ? "corner" : "corners"}] not measured"
    }
    if {[dict get $found shape] eq "range"} {
        lassign [dict get $found least] low low_where
        lassign [dict get $found greatest] high high_where
        set figure "[results::text $low $unit] to [results::text $high $unit]"
        set where "$low_where to $high_where"
    } else {
        set figure [results::text [dict get $found value] $unit]
        set where [dict get $found where]
    }
    if {[llength $notes]} { append figure " ([join $notes {, }])" }
    list $figure $where
}

# extracted less schematic; a range compares its two ends
proc before_after::change {before after unit} {
    if {[dict get $before shape] eq "none" || [dict get $after shape] eq "none"} { return "" }
    set ends {}
    foreach found [list $before $after] {
        if {[dict get $found shape] eq "range"} {
            lappend ends [list [lindex [dict get $found least] 0] [lindex [dict get $found greatest] 0]]
        } else {
            lappend ends [list [dict get $found value] [dict get $found value]]
        }
    }
    lassign $ends old new
    set ranged [expr {"range" in [list [dict get $before shape] [dict get $after shape]]}]
    set low [signed [expr {[lindex $new 0] - [lindex $old 0]}] [lindex $old 0] $unit]
    if {!$ranged} { return $low }
    set high [signed [expr {[lindex $new 1] - [lindex $old 1]}] [lindex $old 1] $unit]
    return "least $low, greatest $high"
}

proc before_after::table {rows schematic extracted note} {
    set lines [list "" \
        "| Row | Kind | Bound | Schematic | Where | Extracted | Where | Change |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row spec kind
        set name [dict get $spec name]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : "1"}]
        set bounded [expr {[dict exists $spec min] || [dict exists $spec max]}]
        set found {}
        foreach figures [list $schematic $extracted] {
            set corners [expr {[dict exists $figures $name] ? [dict get $figures $name] : {}}]
            lappend found [figure $spec $corners]
        }
        lassign $found before after
        set cells [list "`$name`" $kind [expr {$bounded ? [results::limit $spec] : "none"}]]
        lappend cells {*}[cells $before $unit] {*}[cells $after $unit] [change $before $after $unit]
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines "" $note ""
    return $lines
}

# Design note

proc before_after::splice {doc lines} {
    variable begin_marker
    variable end_marker
    results::replace_between $doc $lines $begin_marker $end_marker "design note"
}

# a path from the project's root where it lies below it
proc before_after::shown {file} {
    variable root
    set file [file normalize $file]
    if {[string first $root/ $file] == 0} { return [string range $file [string length $root/] end] }
    return $file
}

proc before_after::main {argv} {
    variable root
    set usage "usage: before_after.tcl ?-schematic FILE? ?-extracted FILE? ?-config FILE? ?-doc FILE? ?-commit ID?"
    set options [dict create \
        -schematic [file join $root build signoff_schematic spec values.csv] \
        -extracted [file join $root build signoff acamp spec values.csv] \
        -config [file join $root signoff acamp.toml] \
        -doc [file join $root doc ccii.md] \
        -commit ""]
    if {[llength $argv] % 2} { error $usage }
    foreach {key value} $argv {
        if {![dict exists $options $key] || $value eq ""} { error $usage }
        dict set options $key $value
    }

    set rows [rows [dict get $options -config]]
    set schematic [side [dict get $options -schematic] schematic $rows]
    set extracted [side [dict get $options -extracted] extracted $rows]
    set commit [dict get $options -commit]
    if {$commit eq "" && [catch {exec git -C $root rev-parse --short HEAD 2>@1} commit]} {
        error "no -commit given and git names none: [lindex [split $commit \n] 0]"
    }

    set note "Schematic figures from `[shown [dict get $options -schematic]]` and extracted figures from\
        `[shown [dict get $options -extracted]]`, at commit $commit (table written by analysis/before_after.tcl)."
    set lines [table $rows $schematic $extracted $note]
    splice [dict get $options -doc] $lines

    puts [join [lrange $lines 1 end-1] \n]
    puts "before_after: [llength $rows] rows, written into [file tail [dict get $options -doc]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {before_after::main $argv} message]} {
        puts "before_after: FAIL, $message"
        exit 1
    }
    exit 0
}
