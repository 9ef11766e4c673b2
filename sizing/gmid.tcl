#!/usr/bin/env tclsh
# gm/ID sweep of sg13_hv_nmos and sg13_hv_pmos, one ngspice run and one table a corner and temperature

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build gmid_work]

    # grid
    variable devices {sg13_hv_nmos sg13_hv_pmos}
    # least drawn L of each (Gat.a3, Gat.a4), also the lower end of the models' valid range
    variable least_l {sg13_hv_nmos 0.45 sg13_hv_pmos 0.40}
    variable lengths {0.5 0.7 1 2 4 10}
    variable widths {2 10}
    variable drain_voltages {0.5 1.0 1.5 2.0 2.5}
    variable vgs_first 0.10
    variable vgs_last 2.50
    variable vgs_step 0.05
    variable corners {tt ss ff sf fs}
    variable temperatures {-40 27 125}
    variable columns {l_um w_um vds vgs id gm gds cgg ft gm_id id_w}

    # op parameters read from every PSP instance
    variable parameters {ide gm gds cgg cgsol cgdol lp_cgbov}
}

proc sweep::temperature_tag {temperature} {
    string map {- m} $temperature
}

proc sweep::run_name {device corner temperature} {
    return ${device}_${corner}_[temperature_tag $temperature]
}

proc sweep::kit_file {args} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "gmid: PDK_ROOT is not set"
    }
    set file [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice {*}$args]
    if {![file readable $file]} { error "gmid: cannot read $file" }
    return $file
}

# corner sections of cornerMOShv.lib that we sweep, mos_tt for tt and so on
proc sweep::corner_sections {} {
    variable corners
    set library [kit_file models cornerMOShv.lib]
    set f [open $library]
    set text [read $f]
    close $f
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> section]} { lappend found $section }
    }
    set sections [dict create]
    foreach corner $corners {
        if {"mos_$corner" ni $found} { error "gmid: $library has no section mos_$corner" }
        dict set sections $corner mos_$corner
    }
    return $sections
}

proc sweep::lengths_of {device} {
    variable least_l
    variable lengths
    return [list [dict get $least_l $device] {*}$lengths]
}

proc sweep::vgs_grid {} {
    variable vgs_first
    variable vgs_last
    variable vgs_step
    set count [expr {round(($vgs_last - $vgs_first) / $vgs_step) + 1}]
    set grid {}
    for {set i 0} {$i < $count} {incr i} {
        lappend grid [expr {double([format %.6f [expr {$vgs_first + $i * $vgs_step}]])}]
    }
    return $grid
}

# instances in table order: a list of {index l w}
proc sweep::instances {device} {
    variable widths
    set list {}
    set index 0
    foreach l [lsort -real [lengths_of $device]] {
        foreach w [lsort -real $widths] {
            lappend list [list [incr index] $l $w]
        }
    }
    return $list
}

proc sweep::instance_name {device index} {
    return n.x$index.n$device
}

# The PMOS is swept with negative gate and drain voltages, so its table holds magnitudes.
proc sweep::deck {device section temperature} {
    variable drain_voltages
    variable vgs_first
    variable vgs_last
    variable vgs_step
    variable parameters
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set vds_first [lindex $drain_voltages 0]
    set vds_last [lindex $drain_voltages end]
    set vds_step [expr {[lindex $drain_voltages 1] - $vds_first}]

    set lines [list "* gm/ID sweep of $device, $section, $temperature C" \
        ".lib [kit_file models cornerMOShv.lib] $section" \
        ".temp $temperature" \
        "Vg g 0 0" \
        "Vd d 0 0"]
    set saves {v(g) v(d)}
    foreach instance [instances $device] {
        lassign $instance index l w
        # own zero-volt source on every drain, so each device current is read alone
        lappend lines "Vm$index d d$index 0"
        lappend lines "X$index d$index g 0 0 $device w=${w}u l=${l}u ng=1"
        lappend saves i(vm$index)
        foreach parameter $parameters {
            lappend saves @[instance_name $device $index]\[$parameter\]
        }
    }
    lappend lines ".control" \
        "save [join $saves]" \
        [format "dc vg %g %g %g vd %g %g %g" [expr {$sign * $vgs_first}] [expr {$sign * $vgs_last}] \
            [expr {$sign * $vgs_step}] [expr {$sign * $vds_first}] [expr {$sign * $vds_last}] \
            [expr {$sign * $vds_step}]] \
        "set filetype=ascii" \
        "write sweep.raw" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

proc sweep::prepare {folder device section temperature} {
    file delete -force $folder
    file mkdir $folder
    set f [open [kit_file .spiceinit]]
    set spiceinit [read $f]
    close $f
    set f [open [file join $folder .spiceinit] w]
    puts -nonewline $f $spiceinit
    puts $f "\nset num_threads=1"
    close $f
    set f [open [file join $folder sweep.cir] w]
    puts -nonewline $f [deck $device $section $temperature]
    close $f
}

# Reads an ASCII raw file; returns a dict with the ngspice version and every vector by name.
# The op parameters come back as @dev[p], v(@dev[p]) or i(@dev[p]), so the wrapper is dropped.
proc sweep::read_raw {file points} {
    if {![file readable $file]} { error "no output file [file tail $file]" }
    set f [open $file]
    set text [read $f]
    close $f
    set version ""
    set names {}
    set state header
    set values {}
    foreach line [split $text \n] {
        switch $state {
            header {
                if {[regexp {^Command:\s*(ngspice-\S+?),?(\s|$)} $line -> version]} continue
                if {[regexp {^No\. Points:\s*(\d+)} $line -> count]} continue
                if {[string match Variables:* $line]} { set state variables }
            }
            variables {
                if {[string match Values:* $line]} { set state values; continue }
                set name [string tolower [lindex $line 1]]
                regexp {^[vi]\((@.*)\)$} $name -> name
                lappend names $name
            }
            values {
                lappend values {*}$line
            }
        }
    }
    if {$state ne "values" || ![llength $names]} { error "[file tail $file] has no values" }
    if {$version eq ""} { error "[file tail $file] does not name the ngspice version" }
    set width [expr {[llength $names] + 1}]
    if {[llength $values] != $points * $width} {
        error "[file tail $file] is short: [expr {[llength $values] / $width}] of $points points"
    }
    set vectors [dict create]
    for {set point 0} {$point < $points} {incr point} {
        set row [lrange $values [expr {$point * $width}] [expr {($point + 1) * $width - 1}]]
        if {[lindex $row 0] != $point} { error "[file tail $file]: point $point is out of order" }
        foreach name $names value [lrange $row 1 end] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "[file tail $file]: $name is $value at point $point"
            }
            dict lappend vectors $name $value
        }
    }
    return [dict create version $version vectors $vectors]
}

proc sweep::vector {raw name} {
    set vectors [dict get $raw vectors]
    if {![dict exists $vectors $name]} { error "the output has no vector $name" }
    dict get $vectors $name
}

proc sweep::number {value} {
    format %.6g $value
}

# The table text of one run, or an error naming what is wrong with its output.
proc sweep::table {device corner temperature raw} {
    variable drain_voltages
    variable columns
    variable parameters
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set grid [vgs_grid]
    set count [llength $grid]
    set pi [expr {acos(-1)}]

    # the sweep must sit on the grid, vgs inner and vds outer
    set vg [vector $raw v(g)]
    set vd [vector $raw v(d)]
    set point 0
    foreach vds $drain_voltages {
        foreach vgs $grid {
            if {abs($sign * [lindex $vg $point] - $vgs) > 1e-9 || abs($sign * [lindex $vd $point] - $vds) > 1e-9} {
                error "point $point is at vgs [lindex $vg $point] vds [lindex $vd $point], not $vgs $vds"
            }
            incr point
        }
    }

    set lines [list "# generated by sizing/gmid.tcl; do not edit" \
        "# device $device, corner $corner, temperature $temperature C, [dict get $raw version]" \
        [join $columns \t]]
    foreach instance [instances $device] {
        lassign $instance index l w
        set current [vector $raw i(vm$index)]
        foreach parameter $parameters {
            set op($parameter) [vector $raw @[instance_name $device $index]\[$parameter\]]
        }
        for {set v 0} {$v < [llength $drain_voltages]} {incr v} {
            for {set g 0} {$g < $count} {incr g} {
                set point [expr {$v * $count + $g}]
                set vgs [lindex $grid $g]
                set vds [lindex $drain_voltages $v]

                # The drain current is the model's own, because the source current carries
                # ngspice's abstol (1e-12 A) and is off by tens of percent in weak inversion.
                # PSP gives it with the NMOS sign for both types, so it must match the source
                # current within that tolerance.
                set id [lindex $op(ide) $point]
                set measured [expr {$sign * [lindex $current $point]}]
                if {abs($measured - $id) > 1e-12 + 1e-3 * abs($id)} {
                    error "drain current $id of the model and $measured at the source differ at l $l w $w vds $vds vgs $vgs"
                }
                set gm [lindex $op(gm) $point]
                set gds [lindex $op(gds) $point]

                # PSP leaves the overlap capacitances out of its cgg
                set cgg [expr {[lindex $op(cgg) $point] + [lindex $op(cgsol) $point] \
                    + [lindex $op(cgdol) $point] + [lindex $op(lp_cgbov) $point]}]

                foreach {name value} [list id $id cgg $cgg] {
                    if {$value <= 0} { error "$name is $value at l $l w $w vds $vds vgs $vgs" }
                }
                set ft [expr {$gm / (2 * $pi * $cgg)}]
                lappend lines [join [lmap value [list $l $w $vds $vgs $id $gm $gds $cgg $ft \
                    [expr {$gm / $id}] [expr {$id / $w}]] {number $value}] \t]
            }
        }
    }
    return [join $lines \n]\n
}

# Writes the table through a temporary file, so a table is either whole or absent.
proc sweep::write_table {file text} {
    set temporary $file.partial
    if {[catch {
        set f [open $temporary w]
        fconfigure $f -translation lf
        puts -nonewline $f $text
        close $f
        file rename -force $temporary $file
    } message]} {
        file delete $temporary
        error "cannot write [file tail $file]: $message"
    }
}

proc sweep::finish {name} {
    variable running
    variable outcome
    set job [dict get $running $name]
    set channel [dict get $job channel]
    puts -nonewline [dict get $job log] [read $channel]
    if {![eof $channel]} return
    close [dict get $job log]
    fconfigure $channel -blocking 1
    set folder [dict get $job folder]
    set log [file join $folder ngspice.log]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "$code $message"
        }
    }
    dict unset running $name
    if {$status ne "0"} {
        dict set outcome $name "ngspice exited with status $status (see $log)"
    } elseif {[catch {
        set raw [read_raw [file join $folder sweep.raw] [dict get $job points]]
        write_table [dict get $job table] [table {*}[dict get $job run] $raw]
    } message]} {
        dict set outcome $name "$message (see $log)"
    } else {
        dict set outcome $name ok
    }
    start_next
}

proc sweep::start_next {} {
    variable queue
    variable running
    variable outcome
    variable jobs
    variable done
    while {[dict size $running] < $jobs && [llength $queue]} {
        set queue [lassign $queue job]
        set name [dict get $job name]
        set folder [dict get $job folder]
        set here [pwd]
        cd $folder
        set code [catch {open [list | ngspice -b sweep.cir 2>@1] r} channel]
        cd $here
        if {$code} {
            dict set outcome $name "ngspice did not start: $channel"
            continue
        }
        fconfigure $channel -blocking 0
        dict set job channel $channel
        dict set job log [open [file join $folder ngspice.log] w]
        dict set running $name $job
        fileevent $channel readable [list sweep::finish $name]
    }
    if {![dict size $running] && ![llength $queue]} { set done 1 }
}

proc sweep::usage {} {
    return "usage: tclsh sizing/gmid.tcl ?-set full|ci? ?-out DIR? ?-jobs N? ?-work DIR?"
}

proc sweep::main {arguments} {
    global env
    variable devices
    variable corners
    variable temperatures
    variable drain_voltages
    variable root
    variable work
    variable queue {}
    variable running [dict create]
    variable outcome [dict create]
    variable jobs 6
    variable done 0

    # options
    set set full
    set out [file join $root build gmid]
    if {[llength $arguments] % 2} { error [usage] }
    foreach {option value} $arguments {
        switch -- $option {
            -set {
                if {$value ni {full ci}} { error "gmid: -set must be full or ci, not '$value'" }
                set set $value
            }
            -out { set out $value }
            -work { set work [file normalize $value] }
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "gmid: -jobs must be a whole number of at least 1, not '$value'"
                }
                set jobs $value
            }
            default { error "gmid: unknown option '$option'\n[usage]" }
        }
    }
    if {$set eq "ci"} {
        set corners {tt}
        set temperatures {27}
    }
    set sections [corner_sections]
    if {[auto_execok ngspice] eq ""} { error "gmid: ngspice is not on the PATH" }
    set env(PDK) ihp-sg13g2
    file mkdir $out

    # one run folder a job
    set points [expr {[llength [vgs_grid]] * [llength $drain_voltages]}]
    foreach device $devices {
        foreach corner $corners {
            foreach temperature $temperatures {
                set name [run_name $device $corner $temperature]
                set folder [file join $work $name]
                set table [file join $out $name.tsv]
                file delete $table
                prepare $folder $device [dict get $sections $corner] $temperature
                lappend queue [dict create name $name folder $folder table $table points $points \
                    run [list $device $corner $temperature]]
            }
        }
    }
    set names [lmap job $queue {dict get $job name}]

    set start [clock milliseconds]
    start_next
    vwait [namespace current]::done
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set failed 0
    foreach name $names {
        set result [dict get $outcome $name]
        if {$result ne "ok"} {
            puts stderr "gmid: run $name failed: $result"
            incr failed
        }
    }
    puts [format "gmid: %d of %d tables written to %s in %.1f s on %d jobs" \
        [expr {[llength $names] - $failed}] [llength $names] $out $seconds $jobs]
    return [expr {$failed ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
