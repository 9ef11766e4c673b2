#!/usr/bin/env tclsh
# Noise budget of the conveyor in its amplifier half circuit, device by device

source [file join [file dirname [file normalize [info script]]] values.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] before_after.tcl]

namespace eval budget {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # half circuit and ECG band
    variable r_x 7.5k
    variable r_z 0.9meg
    variable band {0.05 150}
    variable points 3000

    # sum and bench tolerances
    variable sum_tolerance 0.001
    variable bench_tolerance 0.01
}

# Corners of a configuration and of the limits file it includes, as name -> process, temp,
# res and vdd
proc budget::configuration {config} {
    if {[catch {before_after::include $config} limits]} { error "budget: $limits" }
    set corners [dict create]
    foreach table [values::corner_tables [list $limits $config]] {
        set keys [dict get $table keys]
        set where "corner [dict get $keys name] in [dict get $table file]"
        set corner [dict create]
        foreach {key what} {process "MOS corner" temp temperature res "resistor corner" vdd supply} {
            if {![dict exists $keys $key]} { error "budget: $where has no $key ($what)" }
            dict set corner $key [dict get $keys $key]
        }
        foreach key {process res} {
            if {![regexp {^\w+$} [dict get $corner $key]]} {
                error "budget: $where has $key '[dict get $corner $key]', not a library section name"
            }
        }
        foreach key {temp vdd} {
            set value [dict get $corner $key]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "budget: $where has $key '$value', not a number"
            }
        }
        if {[dict get $corner vdd] <= 0} { error "budget: $where has vdd [dict get $corner vdd], not a supply" }
        dict set corners [dict get $keys name] $corner
    }
    return $corners
}

proc budget::corner {corners name} {
    if {![dict exists $corners $name]} { error "budget: the configuration names no corner '$name'" }
    return [dict get $corners $name]
}

proc budget::deck {name corner netlist} {
    global env
    variable r_x
    variable r_z
    variable band
    variable points
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    lassign $band low high

    # CR blocks the offset's DC current through RX, as in the amplifier. The trailing 1 on
    # the noise line makes ngspice keep the per-device summary and not only the totals.
    return [join [list \
        "* noise budget of the conveyor in its amplifier half circuit, $name" \
        ".lib [file join $models cornerMOShv.lib] mos_[dict get $corner process]" \
        ".lib [file join $models cornerRES.lib] res_[dict get $corner res]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include [file normalize $netlist]" \
        ".options reltol=1e-6 vntol=1e-9" \
        "VDD VDD 0 {vdd}" \
        "VY Y 0 dc {vdd/2} ac 1" \
        "XDUT VDD 0 Y X Z ccii" \
        "RX X XR $r_x noisy=0" \
        "CR XR MID 1" \
        "RZ Z MID $r_z noisy=0" \
        "VMID MID 0 {vdd/2}" \
        ".control" \
        "set num_threads=1" \
        "set filetype=ascii" \
        "noise v(Z) VY lin $points $low $high 1" \
        "setplot noise2" \
        "write integrated.raw all" \
        ".endc" \
        ".end"] \n]\n
}

# integrated noise run
proc budget::simulate {dir deck} {
    set log [spice::run $dir $deck budget]

    # We scan the log because ngspice -b exits 0 after most errors in a control block.
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error} $line]} { error "budget: ngspice in $dir: [string trim $line]" }
    }
    set raw [file join $dir integrated.raw]
    if {![file exists $raw]} { error "budget: ngspice wrote no integrated.raw in $dir" }
    return $raw
}

# Name and value pairs of a one-point ASCII raw file. They are kept as a list, not a dict,
# because ngspice gives both flicker sources of a PSP device the same name.
proc budget::read_raw {file} {
    if {![file readable $file]} { error "budget: no noise output [file tail $file]" }
    set f [open $file]
    set text [read $f]
    close $f
    set lines [split $text \n]
    set name [file tail $file]

    set count ""
    set points ""
    set start ""
    set values_at ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count
        regexp {^No\. Points:\s*(\d+)\s*$} $line -> points
        if {$line eq "Variables:"} { set start [expr {$i + 1}] }
        if {$line eq "Values:"} { set values_at [expr {$i + 1}]; break }
    }
    if {$count eq "" || $points eq "" || $start eq "" || $values_at eq ""} {
        error "budget: $name is not an ASCII raw file of ngspice"
    }
    if {$points != 1} { error "budget: $name holds $points points, not the one of an integrated noise plot" }

    set names {}
    for {set i $start} {$i < $values_at - 1} {incr i} {
        set fields [split [lindex $lines $i] \t]
        if {[llength $fields] != 4 || [lindex $fields 2] eq ""} {
            error "budget: $name: unparsed variable line '[lindex $lines $i]'"
        }
        set vector [lindex $fields 2]
        regexp {^v\((.*)\)$} $vector -> vector
        lappend names $vector
    }
    if {[llength $names] != $count} {
        error "budget: $name lists [llength $names] variables, its header says $count"
    }

    set values [regexp -all -inline {\S+} [join [lrange $lines $values_at end] " "]]
    if {[llength $values] != $count + 1 || [lindex $values 0] ne "0"} {
        error "budget: $name holds [expr {[llength $values] - 1}] values for $count variables"
    }
    set pairs {}
    foreach vector $names value [lrange $values 1 end] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "budget: $name: '$value' of $vector is not a number"
        }
        lappend pairs $vector $value
    }
    return $pairs
}

# schematic name from flat path
proc budget::device_name {path} {
    set parts [split $path .]
    if {[llength $parts] == 1} { return [string toupper $path] }
    set instance [lindex $parts end-1]
    if {[string index $instance 0] ne "x"} { error "budget: no schematic device in '$path'" }
    return [string toupper [string range $instance 1 end]]
}

# Input-referred shares (V^2). A device's vector is inoise_total_PATH, which already holds
# its sources (inoise_total_PATH_SOURCE), so these are skipped.
proc budget::shares {pairs} {
    variable sum_tolerance
    set total ""
    set paths {}
    foreach {vector value} $pairs {
        if {$vector eq "inoise_total"} { set total $value; continue }
        if {[string match inoise_total_* $vector]} {
            dict lappend paths [string range $vector 13 end] $value
        }
    }
    if {$total eq ""} { error "budget: no inoise_total in the noise output" }

    set devices [dict create]
    dict for {path values} $paths {
        set source 0
        foreach other [dict keys $paths] {
            if {[string first ${other}_ $path] == 0} { set source 1; break }
        }
        if {$source} continue
        if {[llength $values] != 1} { error "budget: device vector $path appears [llength $values] times" }
        set name [device_name $path]
        set power [expr {[lindex $values 0] ** 2}]
        if {[dict exists $devices $name]} { set power [expr {$power + [dict get $devices $name]}] }
        dict set devices $name $power
    }
    if {![dict size $devices]} { error "budget: no device vectors in the noise output" }

    set sum 0.0
    foreach power [dict values $devices] { set sum [expr {$sum + $power}] }
    set square [expr {$total ** 2}]
    if {$square <= 0 || abs($sum / $square - 1) > $sum_tolerance} {
        error "budget: the devices add up to [format %.4g $sum] V^2, inoise_total is [format %.4g $square] V^2"
    }
    return [dict create total $square devices $devices]
}

# devices by power, greatest first
proc budget::sorted {devices} {
    set pairs {}
    dict for {name power} $devices { lappend pairs [list $name $power] }
    return [lsort -real -decreasing -index 1 [lsort -index 0 $pairs]]
}

# corner of greatest value
proc budget::worst {figures} {
    if {![dict size $figures]} { error "budget: no corners to choose from" }
    set best ""
    dict for {corner value} $figures {
        if {$best eq "" || $value > [dict get $figures $best]} { set best $corner }
    }
    return $best
}

# bench vn_half per corner
proc budget::bench {file} {
    if {![file readable $file]} { error "budget: no values file $file (run signoff sim on the noise bench)" }
    set all [values::load $file]
    if {![dict exists $all noise_band_ecg schematic]} { error "budget: [file tail $file] has no noise_band_ecg figures" }
    set figures [dict create]
    dict for {where value} [dict get $all noise_band_ecg schematic] {
        if {$value eq "" || $value <= 0} { error "budget: [file tail $file] gives '$value' at $where, not a noise figure" }
        dict set figures $where $value
    }
    return $figures
}

# budget over bench ratio
proc budget::compare {corner total vn_half} {
    variable bench_tolerance
    set ratio [expr {$total / $vn_half ** 2}]
    if {abs($ratio - 1) > $bench_tolerance} {
        error "budget: at $corner the budget gives [format %.4g $total] V^2, the bench vn_half^2 is [format %.4g [expr {$vn_half ** 2}]] V^2"
    }
    return $ratio
}

proc budget::table {corner result vn_half title} {
    set total [dict get $result total]
    set lines [list "" "$title: [format %.2f [expr {$total * 1e12}]] uV^2\
        ([format %.3f [expr {sqrt($total) * 1e6}]] uVrms), bench vn_half^2 [format %.2f [expr {$vn_half ** 2 * 1e12}]] uV^2"]
    lappend lines [format "%-8s %10s %9s" device uV^2 "per cent"]
    foreach pair [sorted [dict get $result devices]] {
        lassign $pair name power
        lappend lines [format "%-8s %10.3f %9.2f" $name [expr {$power * 1e12}] [expr {100.0 * $power / $total}]]
    }
    return [join $lines \n]
}

proc budget::main {argv} {
    variable root
    set values [file join $root build signoff acamp spec values.csv]
    set out [file join $root build noise_budget]
    set config [file join $root signoff acamp.toml]
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -values { set values $value }
            -out { set out $value }
            -config { set config $value }
            default { error "budget: unknown option '$option'" }
        }
        if {$value eq ""} { error "budget: option $option needs a value" }
    }
    set corners [configuration $config]
    set names [expr {[llength $argv] ? $argv : [dict keys $corners]}]
    foreach name $names { corner $corners $name }
    set bench [bench $values]
    set netlist [file join $root xschem ccii.spice]

    # simulate each corner
    set results [dict create]
    set totals [dict create]
    foreach name $names {
        if {![dict exists $bench $name]} { error "budget: [file tail $values] has no vn_half at $name" }
        set raw [simulate [file join $out $name] [deck $name [corner $corners $name] $netlist]]
        set result [shares [read_raw $raw]]
        dict set results $name $result
        dict set totals $name [dict get $result total]
    }
    set worst [worst $totals]
    set ratios [dict create]
    foreach name $names {
        dict set ratios $name [compare $name [dict get $totals $name] [dict get $bench $name]]
    }

    # print the tables
    puts "# generated by analysis/noise_budget.tcl from ngspice noise runs of the half circuit; do not edit"
    puts [format "%-8s %12s %12s %8s" corner "budget uV" "bench uV" ratio]
    foreach name $names {
        puts [format "%-8s %12.3f %12.3f %8.4f" $name [expr {sqrt([dict get $totals $name]) * 1e6}] \
            [expr {[dict get $bench $name] * 1e6}] [dict get $ratios $name]]
    }
    if {"tt_27" in $names && $worst ne "tt_27"} {
        puts [table tt_27 [dict get $results tt_27] [dict get $bench tt_27] "budget at tt_27"]
    }
    puts [table $worst [dict get $results $worst] [dict get $bench $worst] "budget at $worst, the worst corner"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {budget::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
