# The conveyor's CACE datasheet: its parameters, their benches and results, and the corner set

package require csv

namespace eval cace {
    variable sources {schematic rcx}
    variable results_header "source,parameter,result,corner,temperature,vdd,iteration,value"
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # parameter, bench, and the columns of the result file the bench writes, in their order
    variable parameters {
        vx_vy_gain     vxvy       {offset offset_abs gain_1k bw gain_dc}
        rx             rx         {rx_1k rx_slope}
        iz_ix_gain     izix       {iz_offset gain_1k bw gain_dc}
        supply_current supply     {idd}
        noise          noise      {vn_1k vn_band}
        noise_half     noise_half {vn_half}
        psrr           psrr       {psrr_50 psrr_1k psrr_vss_50 psrr_vss_1k psrr_z_50}
    }

    # Monte Carlo parameters: bench, and the figure whose spread a row holds
    variable monte_carlo {
        offset_mc vxvy offset
        iz_ix_mc  izix gain_1k
    }

    # supply points beside the corners, at the typical corner
    variable supplies {3.0 3.6}

    variable displays {
        vx_vy_gain     "Vx/Vy: offset, gain at 1 kHz and from a DC sweep of Y, -3 dB bandwidth"
        rx             "Rx: real part at 1 kHz and DC slope over +-1 uA"
        iz_ix_gain     "Iz/Ix: Z offset current, gain at 1 kHz and from a DC sweep of Ix, -3 dB bandwidth"
        supply_current "Supply current"
        noise          "Input noise: spot at 1 kHz and 0.5 to 150 Hz"
        noise_half     "Half-circuit noise at Z, 0.05 to 150 Hz"
        psrr           "Supply rejection at 50 Hz and 1 kHz, and the current into Z per volt of VDD"
        offset_mc      "Monte Carlo: Vx - Vy"
        iz_ix_mc       "Monte Carlo: Iz/Ix at 1 kHz"
    }
}
source [file join $cace::here before_after.tcl]

# corner name of a process and temperature, as sign-off writes it
proc cace::corner_name {process temperature} {
    set number [expr {$temperature < 0 ? "m[expr {-$temperature}]" : $temperature}]
    return ${process}_$number
}

# The corner set of the specification as a dict: processes, temperatures, vdd, and res (process
# -> rppd corner). The corners must be every process at every temperature at one supply, with
# an rppd corner that follows the process alone, because CACE runs the product of its conditions.
proc cace::corner_set {config} {
    set limits [before_after::include $config]
    set processes {}
    set temperatures {}
    set supplies {}
    set res [dict create]
    set names {}
    foreach table [values::corner_tables [list $limits]] {
        set keys [dict get $table keys]
        set where "[dict get $table file] line [dict get $table line]"
        foreach key {name process temp vdd res} {
            if {![dict exists $keys $key]} { error "cace: $where: corner without $key" }
        }
        set process [dict get $keys process]
        set temperature [dict get $keys temp]
        set vdd [dict get $keys vdd]
        if {![string is double -strict $temperature] || ![string is double -strict $vdd]} {
            error "cace: $where: corner [dict get $keys name] has a temperature or supply that is not a number"
        }
        set temperature [expr {int($temperature)}]
        if {[dict get $keys name] ne [corner_name $process $temperature]} {
            error "cace: $where: corner [dict get $keys name] is not named [corner_name $process $temperature]"
        }
        if {[dict exists $res $process] && [dict get $res $process] ne [dict get $keys res]} {
            error "cace: $where: rppd corner [dict get $keys res] at $process, where another corner has [dict get $res $process]"
        }
        dict set res $process [dict get $keys res]
        if {$process ni $processes} { lappend processes $process }
        if {$temperature ni $temperatures} { lappend temperatures $temperature }
        if {$vdd ni $supplies} { lappend supplies $vdd }
        lappend names [dict get $keys name]
    }
    if {[llength $supplies] != 1} { error "cace: the corners stand at [llength $supplies] supplies, not one" }
    if {[llength $names] != [llength $processes] * [llength $temperatures]} {
        error "cace: [llength $names] corners are not every process ([join $processes {, }]) at every temperature ([join $temperatures {, }])"
    }
    if {"tt" ni $processes || 27 ni $temperatures} { error "cace: the corners hold no tt_27" }
    dict create processes $processes temperatures $temperatures vdd [lindex $supplies 0] res $res
}

# The rows of the specification and our own rows that hold a figure of BENCH.RESULT, each
# as {spec kind}; with mc, only rows over samples, and otherwise only rows without
proc cace::rows_of {rows bench result mc} {
    set found {}
    foreach row $rows {
        lassign $row spec kind
        if {[dict get $spec figure] ne "$bench.$result"} continue
        if {[dict exists $spec samples] != $mc} continue
        lappend found $row
    }
    return $found
}

# the tightest bound of a set of rows as {min max}, "" where none sets one
proc cace::bounds {rows} {
    set low ""
    set high ""
    foreach row $rows {
        set spec [lindex $row 0]
        if {[dict exists $spec min] && ($low eq "" || [dict get $spec min] > $low)} { set low [dict get $spec min] }
        if {[dict exists $spec max] && ($high eq "" || [dict get $spec max] < $high)} { set high [dict get $spec max] }
    }
    list $low $high
}

# corner names a row holds at: its own list, or every corner
proc cace::row_corners {spec all} {
    if {[dict exists $spec corners]} { return [dict get $spec corners] }
    return $all
}

# every parameter as a dict: name bench variables mc figure family, with the _vdd siblings
# unless typical, and the Monte Carlo ones alone with only mc
proc cace::parameter_list {{typical 0} {only all}} {
    variable parameters
    variable monte_carlo
    if {$only ni {all mc}} { error "cace: -only takes all or mc, not $only" }
    set list {}
    foreach {name bench variables} [expr {$only eq "mc" ? {} : $parameters}] {
        lappend list [dict create name $name bench $bench variables $variables mc 0 family $name]
        if {!$typical} {
            lappend list [dict create name ${name}_vdd bench $bench variables $variables mc 0 family $name]
        }
    }
    foreach {name bench figure} $monte_carlo {
        set variables {}
        foreach {family other columns} $parameters {
            if {$other eq $bench} { set variables $columns; break }
        }
        lappend list [dict create name $name bench $bench variables $variables mc 1 figure $figure family $name]
    }
    return $list
}

# sample sigma of a list, and its mean
proc cace::sigma {values} {
    set n [llength $values]
    if {$n < 2} { error "$n Monte Carlo runs, at least two are needed" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    list [expr {sqrt($sum / ($n - 1))}] $mean
}

proc cace::number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

# The figures of a results.csv that cace_results.tcl writes, as a dict
# {source parameter result corner vdd iteration} -> value
proc cace::load_results {file} {
    variable results_header
    variable sources
    if {![file readable $file]} { error "no CACE results file $file" }
    set f [open $file]
    set text [read $f]
    close $f

    set name [file tail $file]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne $results_header} { error "$name does not start with the header $results_header" }
    set figures [dict create]
    set first [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set where "$name line $number"
        if {[catch {csv::split $line} fields]} { error "$where does not parse: $fields" }
        if {[llength $fields] != 8} { error "$name line $number has [llength $fields] fields, not 8" }
        lassign $fields source parameter result corner temperature vdd iteration value

        if {$source ni $sources} { error "$where: source '$source' is neither [join $sources { nor }]" }
        if {$parameter eq "" || $result eq ""} { error "$where: no parameter or result" }
        foreach {field entry} [list temperature $temperature vdd $vdd value $value] {
            if {![number $entry]} { error "$where: $field '$entry' is not a number" }
        }
        if {$iteration ne "" && ![regexp {^[1-9][0-9]*$} $iteration]} {
            error "$where: iteration '$iteration' is not a sample number"
        }

        # a run at another temperature than its corner's name would pass for the wrong corner
        if {![regexp {^[a-z]+_(m?)([0-9]+)$} $corner -> minus degrees]} { error "$where: '$corner' is not a corner name" }
        set named [expr {($minus eq "m" ? -1 : 1) * $degrees}]
        if {$temperature != $named} { error "$where: corner $corner but temperature $temperature C" }

        set key [list $source $parameter $result $corner [expr {double($vdd)}] $iteration]
        if {[dict exists $first $key]} {
            set sample [expr {$iteration eq "" ? "" : ", iteration $iteration"}]
            error "$where repeats $parameter $result at $corner, vdd $vdd V$sample on the $source netlist, first given on line [dict get $first $key]"
        }
        dict set first $key $number
        dict set figures $key [expr {double($value)}]
    }
    if {![dict size $figures]} { error "$name holds no figures" }
    return $figures
}
