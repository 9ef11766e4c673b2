#!/usr/bin/env tclsh
# Collects a CACE run of the conveyor's datasheet into results.csv and runs.csv, and judges
# the binding rows at their corners

package require yaml
source [file join [file dirname [file normalize [info script]]] cace.tcl]

namespace eval cace_results {
    variable sources {schematic rcx}
    # CACE's words for a result that did not come to a verdict
    variable broken {Error Skip Unknown Cancel ???}
}

proc cace_results::read_text {file} {
    set f [open $file]
    set text [read $f]
    close $f
    return $text
}

# The one CACE run folder (RUN_*) under a run path
proc cace_results::run_folder {path} {
    if {![file isdirectory $path]} { error "no CACE run path $path" }
    set runs [glob -nocomplain -type d -directory $path RUN_*]
    if {[llength $runs] != 1} { error "[llength $runs] CACE runs under $path, not one" }
    return [lindex $runs 0]
}

# Parameters of a datasheet as a dict: name -> {variables script_variables spec mc}
proc cace_results::parameters {datasheet} {
    if {![file readable $datasheet]} { error "no datasheet $datasheet" }
    if {[catch {yaml::yaml2dict -file $datasheet} sheet]} { error "datasheet [file tail $datasheet] does not parse: $sheet" }
    if {![dict exists $sheet parameters] || ![dict size [dict get $sheet parameters]]} {
        error "datasheet [file tail $datasheet] has no parameters"
    }
    set found [dict create]
    dict for {name parameter} [dict get $sheet parameters] {
        if {![dict exists $parameter tool ngspice variables]} { error "parameter $name names no variables" }
        set tool [dict get $parameter tool ngspice]
        set variables [lmap column [dict get $tool variables] { expr {$column in {{} null} ? "" : $column} }]
        set scripts [expr {[dict exists $tool script_variables] ? [dict get $tool script_variables] : {}}]
        dict set found $name [dict create variables $variables script_variables $scripts \
            spec [dict keys [dict get $parameter spec]] mc [dict exists $tool collate]]
    }
    return $found
}

# key: value lines of a conditions.yaml that CACE writes, as a dict
proc cace_results::conditions {file} {
    if {![file readable $file]} { error "no conditions file $file" }
    set found [dict create]
    foreach line [split [read_text $file] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^([A-Za-z_]+):\s*'?([^']*)'?\s*$} $line -> key value]} { error "$file: unparsed line: $line" }
        dict set found $key $value
    }
    foreach key {corner temperature vdd} {
        if {![dict exists $found $key]} { error "$file names no $key" }
    }
    return $found
}

# The numbers of a result file, which must be one line of COUNT of them
proc cace_results::numbers {file count} {
    if {![file readable $file]} { error "no result file $file" }
    set lines [lmap line [split [string trim [read_text $file]] \n] { if {[string trim $line] eq ""} continue; set line }]
    if {[llength $lines] != 1} { error "$file holds [llength $lines] lines, not one" }
    set values [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $values] != $count} { error "$file holds [llength $values] figures, not $count" }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} { error "$file: $value is not a number" }
    }
    return $values
}

# The netlist CACE simulated must set its corner once, from the datasheet's conditions, and
# hold nothing of the bench's interactive corner block, which would pin every run at tt.
proc cace_results::check_netlist {file conditions} {
    if {![file readable $file]} { error "no netlist $file" }
    set libraries {}
    set temperatures {}
    set supplies {}
    foreach line [split [read_text $file] \n] {
        if {[regexp -nocase {^\.lib\s+(\S+)\s+(\S+)} $line -> library section]} { lappend libraries [list [file tail $library] $section] }
        if {[regexp -nocase {^\.temp\s+(\S+)} $line -> value]} { lappend temperatures $value }
        if {[regexp -nocase {^\.param\s+vdd\s*=\s*(\S+)} $line -> value]} { lappend supplies $value }
    }
    set want [list [list corners.spice [dict get $conditions corner]]]
    if {$libraries ne $want} { error "$file loads the models [join $libraries {, }] where the run's corner is [dict get $conditions corner]" }
    if {$temperatures ne [list [dict get $conditions temperature]]} {
        error "$file sets the temperature [join $temperatures {, }] where the run's is [dict get $conditions temperature]"
    }
    if {$supplies ne [list [dict get $conditions vdd]]} {
        error "$file sets vdd [join $supplies {, }] where the run's is [dict get $conditions vdd]"
    }
}

# corner, temperature, vdd and iteration of a run, by sign-off's names
proc cace_results::point {conditions mc} {
    set corner [dict get $conditions corner]
    set temperature [dict get $conditions temperature]
    if {![string is double -strict $temperature]} { error "temperature $temperature is not a number" }
    set temperature [expr {int($temperature)}]
    if {$mc} {
        if {$corner ne "tt_mismatch"} { error "a Monte Carlo run at corner $corner, not tt_mismatch" }
        set process tt
        if {![dict exists $conditions iterations] || ![string is integer -strict [dict get $conditions iterations]]} {
            error "a Monte Carlo run without a whole iteration"
        }
        set iteration [dict get $conditions iterations]
    } else {
        set process $corner
        set iteration ""
    }
    list [cace::corner_name $process $temperature] $temperature [dict get $conditions vdd] $iteration
}

# Every run of every parameter: a list of {parameter corner temperature vdd iteration folder values}
proc cace_results::collect {run parameters} {
    set runs {}
    dict for {name parameter} $parameters {
        set folder [file join $run parameters $name]
        if {![file isdirectory $folder]} { error "CACE did not run $name (no folder $folder)" }
        set mc [dict get $parameter mc]
        set variables [dict get $parameter variables]
        set tops [lsort -dictionary [glob -nocomplain -type d -directory $folder run_*]]
        if {![llength $tops]} { error "CACE ran no simulation of $name" }
        foreach top $tops {
            set index [string range [file tail $top] 4 end]
            set leaves [expr {$mc ? [lsort -dictionary [glob -nocomplain -type d -directory $top run_*]] : [list $top]}]
            if {![llength $leaves]} { error "no Monte Carlo run under $top" }
            foreach leaf $leaves {
                set conditions [conditions [file join $leaf conditions.yaml]]
                set template [dict get $conditions filename]
                check_netlist [file join $leaf $template.spice] $conditions
                set values [numbers [file join $leaf ${template}_[scan $index %d].data] [llength $variables]]
                set figures [dict create]
                foreach column $variables value $values {
                    if {$column ne ""} { dict set figures $column $value }
                }
                lappend runs [list $name {*}[point $conditions $mc] $leaf $figures]
            }
        }
    }
    return $runs
}

# The rows of CACE's summary.md in their order, each {result status value}; the value is
# the one that stands under a limit, or the typical one
proc cace_results::summary {run} {
    set file [file join $run summary.md]
    if {![file readable $file]} { error "CACE wrote no summary ($file)" }
    set rows {}
    foreach line [split [read_text $file] \n] {
        if {![string match "|*" $line] || [string match "| :*" $line]} continue
        set cells [lmap cell [lrange [split $line |] 1 end-1] { string trim [string map [list \u200b ""] $cell] }]
        if {[llength $cells] != 10} { error "summary.md: a row of [llength $cells] cells: $line" }
        lassign $cells display tool result min_limit min_value typ_target typ_value max_limit max_value status
        if {$result eq "Result"} continue
        lappend rows [list $result [lindex [split $status] 0] [list $min_value $typ_value $max_value]]
    }
    return $rows
}

# The Monte Carlo statistic of each row over samples: row -> {parameter value runs}
proc cace_results::statistics {runs parameters rows} {
    set found [dict create]
    dict for {name parameter} $parameters {
        if {![dict get $parameter mc]} continue
        foreach row [dict get $parameter script_variables] {
            set spec ""
            foreach candidate $rows {
                if {[dict get [lindex $candidate 0] name] eq $row} { set spec [lindex $candidate 0] }
            }
            if {$spec eq ""} { error "$name: no row $row in the specification" }
            set figure [lindex [split [dict get $spec figure] .] 1]
            set values {}
            foreach run $runs {
                if {[lindex $run 0] ne $name} continue
                set figures [lindex $run 6]
                if {![dict exists $figures $figure]} { error "$name: a run without $figure" }
                lappend values [dict get $figures $figure]
            }
            lassign [cace::sigma $values] sigma mean
            set statistic [expr {[dict exists $spec statistic] ? [dict get $spec statistic] : "sigma"}]
            switch $statistic {
                sigma { set value $sigma }
                sigma/mean { set value [expr {$sigma / $mean}] }
                default { error "row $row: statistic $statistic is not sigma or sigma/mean" }
            }
            dict set found $row [list $name $value [llength $values]]
        }
    }
    return $found
}

# Judgement of the binding rows, with the corners each holds at. Returns {checks failures}.
proc cace_results::judge {runs statistics parameters rows corners source summary} {
    variable broken
    set checks 0
    set failures {}

    # CACE's own verdict: every result of every parameter came to one
    set expected {}
    dict for {name parameter} $parameters {
        foreach result [dict get $parameter spec] { lappend expected [list $name $result] }
    }
    if {[llength $summary] != [llength $expected]} {
        error "CACE's summary holds [llength $summary] results where the datasheet has [llength $expected]"
    }
    foreach want $expected got $summary {
        lassign $want name result
        lassign $got found status
        if {$found ne $result} { error "CACE's summary lists $found where the datasheet has $name $result" }
        incr checks
        if {$status in $broken || $status eq ""} { lappend failures "$source: CACE reports [expr {$status eq "" ? "no status" : $status}] for $name $result" }
    }

    foreach row $rows {
        lassign $row spec kind
        if {$kind ne "binding"} continue
        set name [dict get $spec name]
        lassign [split [dict get $spec figure] .] bench figure
        set low [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
        set high [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]

        if {[dict exists $spec samples]} {
            if {![dict exists $statistics $name]} continue
            lassign [dict get $statistics $name] parameter value count
            set values [list [list tt_27 $value]]
        } else {
            set families [lmap {family other columns} $cace::parameters { expr {$other eq $bench && $figure in $columns && [dict exists $parameters $family] ? $family : [continue]} }]
            if {![llength $families]} continue
            set values {}
            foreach run $runs {
                lassign $run parameter corner temperature vdd iteration folder figures
                if {$iteration ne "" || [lsearch -exact $families [regsub {_vdd$} $parameter ""]] < 0} continue
                if {$corner ni [cace::row_corners $spec $corners]} continue
                lappend values [list "$corner[expr {[string match *_vdd $parameter] ? " vdd=$vdd" : ""}]" [dict get $figures $figure]]
            }
            if {![llength $values]} { incr checks; lappend failures "$source: row $name: no CACE figure at its corners"; continue }
        }
        foreach pair $values {
            lassign $pair where value
            incr checks
            if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
                lappend failures "$source: row $name: $value at $where, outside [expr {$low eq "" ? "" : "at least $low"}][expr {$low ne "" && $high ne "" ? " and " : ""}][expr {$high eq "" ? "" : "at most $high"}]"
            }
        }
    }
    list $checks $failures
}

proc cace_results::write_csv {file header lines} {
    results::write_file $file "[join [concat [list $header] [lmap line $lines { join $line , }]] \n]\n"
}

proc cace_results::main {argv} {
    variable sources
    set options [dict create -config [file join $cace::root signoff acamp.toml]]
    if {[llength $argv] % 2} { error "usage: cace_results.tcl -run PATH -source schematic|rcx -datasheet FILE -out DIR ?-config FILE?" }
    foreach {key value} $argv {
        if {$key ni {-run -source -datasheet -out -config}} { error "unknown option $key" }
        dict set options $key $value
    }
    foreach key {-run -source -datasheet -out} {
        if {![dict exists $options $key]} { error "no $key given" }
    }
    set source [dict get $options -source]
    if {$source ni $sources} { error "source $source is not one of [join $sources {, }]" }

    set config [dict get $options -config]
    set rows [before_after::rows $config]
    set set [cace::corner_set $config]
    set corners {}
    foreach process [dict get $set processes] {
        foreach temperature [dict get $set temperatures] { lappend corners [cace::corner_name $process $temperature] }
    }

    set run [run_folder [dict get $options -run]]
    set parameters [parameters [dict get $options -datasheet]]
    set runs [collect $run $parameters]
    set statistics [statistics $runs $parameters $rows]
    set summary [summary $run]

    # CACE's own sigma, from its script, against ours from the same runs
    foreach {row entry} $statistics {
        lassign $entry parameter value count
        set index [lsearch -exact [lmap item $summary { lindex $item 0 }] $row]
        set reported [lindex $summary $index 2 2]
        if {$index < 0 || ![string is double -strict $reported]} { error "CACE's summary gives no $row" }
        if {abs($reported - $value) > 1e-6 * abs($value)} { error "CACE's $row is $reported where its $count runs give $value" }
    }

    lassign [judge $runs $statistics $parameters $rows $corners $source $summary] checks failures

    set results {}
    set folders {}
    foreach item $runs {
        lassign $item parameter corner temperature vdd iteration folder figures
        lappend folders [list $source $parameter $corner $temperature $vdd $iteration [file normalize $folder]]
        dict for {result value} $figures { lappend results [list $source $parameter $result $corner $temperature $vdd $iteration $value] }
    }
    dict for {row entry} $statistics {
        lassign $entry parameter value
        set first [lsearch -inline -index 0 $runs $parameter]
        lappend results [list $source $parameter $row [lindex $first 1] [lindex $first 2] [lindex $first 3] "" $value]
    }
    set out [dict get $options -out]
    write_csv [file join $out results.csv] $cace::results_header $results
    write_csv [file join $out runs.csv] "source,parameter,corner,temperature,vdd,iteration,folder" $folders

    foreach failure $failures { puts "cace_results: FAIL $failure" }
    set failed [llength $failures]
    puts "cace_results: $source: [dict size $parameters] parameters, [llength $runs] runs, $checks checks, [expr {$checks - $failed}] passed, $failed failed"
    return [expr {$failed == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cace_results::main $argv} passed]} {
        puts "cace_results: FAIL, $passed"
        exit 1
    }
    exit [expr {$passed ? 0 : 1}]
}
