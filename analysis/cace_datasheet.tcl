#!/usr/bin/env tclsh
# Writes the conveyor's CACE datasheet and its corner library from the specification

source [file join [file dirname [file normalize [info script]]] cace.tcl]

namespace eval cace_datasheet {
    variable pins {
        VDD {power inout "Supply, 3.3 V"}
        VSS {ground inout "Ground"}
        Y   {signal input "Voltage input, high impedance"}
        X   {signal inout "Follows Y at low impedance and takes the input current"}
        Z   {signal output "Current output, Iz = Ix, high impedance"}
    }
    # kit libraries of a corner section, with the MOS and the rppd section of the corner
    variable libraries {cornerMOSlv.lib mos cornerMOShv.lib mos cornerRES.lib res cornerCAP.lib cap
        cornerHBT.lib hbt cornerDIO.lib dio}
}

proc cace_datasheet::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# a number as YAML reads it back, without a trailing .0 on whole values
proc cace_datasheet::number {value} {
    if {$value == int($value) && abs($value) < 1e6} { return [expr {int($value)}] }
    return [format %.10g $value]
}

# The ngspice sections of the corner library: one per process, and tt_mismatch for Monte Carlo
proc cace_datasheet::corner_library {set generator} {
    variable libraries
    set lines [list "* $generator" "* Kit sections of each process, with the rppd corner the specification pairs with it"]
    set sections {}
    foreach process [dict get $set processes] { lappend sections $process $process "" }
    lappend sections tt_mismatch tt _mismatch
    foreach {section process suffix} $sections {
        set res [dict get [dict get $set res] $process]
        lappend lines "" ".lib $section"
        foreach {file kind} $libraries {
            switch $kind {
                mos { set name mos_$process$suffix }
                res { set name res_$res$suffix }
                cap - hbt { set name ${kind}_typ$suffix }
                dio { set name dio_tt }
            }
            lappend lines ".lib $file $name"
        }
        lappend lines ".endl $section"
    }
    join $lines \n
}

# The datasheet in CACE's YAML format. typical keeps tt_27 at 3.3 V alone; samples is the
# number of Monte Carlo runs; paths are relative to the datasheet's folder.
proc cace_datasheet::datasheet {config generator typical samples paths {only all}} {
    variable pins
    set set [cace::corner_set $config]
    set rows [before_after::rows $config]

    set lines [list "# $generator" \
        "name: ccii" \
        "description: [quote {CCII+ current conveyor, class-AB follower and low-voltage cascode mirrors, SG13G2 thick-oxide devices at 3.3 V}]" \
        "PDK: ihp-sg13g2" \
        "cace_format: 5.2" \
        "authorship:" \
        "  company: ACAMP" \
        "paths:"]
    foreach {key value} $paths { lappend lines "  $key: $value" }

    lappend lines "pins:"
    foreach {pin description} $pins {
        lassign $description type direction words
        lappend lines "  $pin:" "    description: [quote $words]" "    type: $type" "    direction: $direction"
    }

    lappend lines "default_conditions:" \
        "  vdd:" "    display: Supply" "    unit: V" "    typical: [dict get $set vdd]" \
        "  corner:" "    display: [quote {Process corner, rppd with it}]" "    typical: tt" \
        "  temperature:" "    display: Temperature" "    unit: C" "    typical: 27" \
        "  iterations:" "    display: Monte Carlo sample" "    typical: 1" \
        "  curves:" "    display: [quote {Curves for the plots, 1 or 0}]" "    typical: 1"

    lappend lines "parameters:"
    foreach parameter [cace::parameter_list $typical $only] {
        set name [dict get $parameter name]
        set bench [dict get $parameter bench]
        set family [dict get $parameter family]
        set variables [dict get $parameter variables]
        set mc [dict get $parameter mc]
        set display [dict get $cace::displays $family]
        if {[string match *_vdd $name]} { append display ", at the supply points" }
        lappend lines "  $name:" "    display: [quote $display]" "    spec:"

        if {$mc} {
            set figure [dict get $parameter figure]
            set found [cace::rows_of $rows $bench $figure 1]
            if {![llength $found]} { error "cace: no Monte Carlo row holds $bench.$figure" }
            set results [lmap row $found { dict get [lindex $row 0] name }]
            set variables [lmap column $variables { expr {$column eq $figure ? $column : "null"} }]
        } else {
            set results $variables
        }
        foreach result $results {
            if {$mc} {
                set found [lmap row [cace::rows_of $rows $bench [dict get $parameter figure] 1] {
                    expr {[dict get [lindex $row 0] name] eq $result ? $row : [continue]}
                }]
            } else {
                set found [cace::rows_of $rows $bench $result 0]
            }
            lappend lines "      $result:"
            set words [lmap row $found { format "%s (%s)" [dict get [lindex $row 0] name] [lindex $row 1] }]
            if {[llength $words]} { lappend lines "        display: [quote [join $words {, }]]" }
            lassign [cace::bounds $found] low high
            if {$low ne ""} { lappend lines "        minimum:" "          value: [number $low]" }
            if {$high ne ""} { lappend lines "        maximum:" "          value: [number $high]" }
            if {$low eq "" && $high eq ""} { lappend lines "        typical:" "          value: any" }
        }

        lappend lines "    tool:" "      ngspice:" "        template: $bench.sch" "        format: ascii" "        suffix: .data" \
            "        variables: \[[join $variables {, }]\]"
        if {$mc} {
            lappend lines "        collate: iterations" "        script: sigma.py" "        script_variables: \[[join $results {, }]\]"
        }

        set conditions {}
        if {$mc} {
            set iterations {}
            for {set i 1} {$i <= $samples} {incr i} { lappend iterations $i }
            lappend conditions "      corner:" "        typical: tt_mismatch" "      curves:" "        typical: 0" \
                "      iterations:" "        enumerate: \[[join $iterations {, }]\]"
        } elseif {[string match *_vdd $name]} {
            lappend conditions "      vdd:" "        enumerate: \[[join $cace::supplies {, }]\]"
        } elseif {!$typical} {
            lappend conditions "      corner:" "        enumerate: \[[join [dict get $set processes] {, }]\]" \
                "      temperature:" "        enumerate: \[[join [dict get $set temperatures] {, }]\]"
        }
        if {[llength $conditions]} { lappend lines "    conditions:" {*}$conditions }
    }
    return "[join $lines \n]\n"
}

# relative path from folder FROM to folder TO, both under the project's root
proc cace_datasheet::relative {from to} {
    set from [file split [file normalize $from]]
    set to [file split [file normalize $to]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to] && [lindex $from $common] eq [lindex $to $common]} { incr common }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    set path [file join {*}$parts {*}[lrange $to $common end]]
    expr {$path eq "" ? "." : $path}
}

proc cace_datasheet::main {argv} {
    set root $cace::root
    set options [dict create -config [file join $root signoff acamp.toml] -out [file join $root cace] \
        -corners all -samples 30 -docs doc/datasheet/cace -runs build/cace/runs -library 1 -root "" -only all]
    if {[llength $argv] % 2} { error "usage: cace_datasheet.tcl ?-config FILE? ?-out DIR? ?-root PATH? ?-corners all|typical? ?-samples N? ?-docs DIR? ?-runs DIR? ?-library 0|1? ?-only all|mc?" }
    foreach {key value} $argv {
        if {![dict exists $options $key]} { error "unknown option $key" }
        dict set options $key $value
    }
    set corners [dict get $options -corners]
    if {$corners ni {all typical}} { error "-corners takes all or typical, not $corners" }
    set typical [expr {$corners eq "typical"}]
    set samples [dict get $options -samples]
    if {![string is integer -strict $samples] || $samples < 2} { error "-samples must be a whole number of 2 or more, not $samples" }

    set out [dict get $options -out]
    set generator "generated by analysis/cace_datasheet.tcl from signoff/acamp.toml and the limits file it includes (make cace-files); do not edit"
    set relative [expr {[dict get $options -root] eq "" ? [relative $out $root] : [dict get $options -root]}]
    set paths [list root $relative schematic xschem layout build/gds netlist build/cace/netlist \
        documentation [dict get $options -docs] templates xschem/tb/ccii scripts cace/scripts runs [dict get $options -runs]]

    results::write_file [file join $out ccii.yaml] [datasheet [dict get $options -config] $generator $typical $samples $paths [dict get $options -only]]
    if {[dict get $options -library]} {
        results::write_file [file join $out corners.spice] "[corner_library [cace::corner_set [dict get $options -config]] $generator]\n"
    }
    puts "cace_datasheet: wrote [file join $out ccii.yaml]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cace_datasheet::main $argv} message]} {
        puts "cace_datasheet: FAIL, $message"
        exit 1
    }
    exit 0
}
