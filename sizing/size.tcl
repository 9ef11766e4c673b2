#!/usr/bin/env tclsh
# CCII+ sizing from the gm/ID tables, trimmed by simulation

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here tables.tcl]
source [file join $root analysis spice.tcl]
source [file join $root xschem netlist.tcl]

namespace eval size {
    variable vdd 3.3
    variable vmid 1.65

    # current budget (A)
    variable i_ref 5e-6
    variable i_b 10e-6
    variable k 2
    variable i_cascode 2.5e-6

    # beta multiplier and R_B
    variable ratio_k 4
    variable rb_units 6
    variable rb_w 0.5

    # lengths, finger widths and gm/ID
    variable choices {
        core_n   {l 1 finger 10 gm_id 18}
        source_p {l 4 finger 10 gm_id 8}
        mirror_n {l 10 finger 10 gm_id 6}
        mirror_p {l 4 finger 10 gm_id 6}
        cascode  {l 1}
        bias_l   {1 2 4 10}
    }

    # Planned headroom of the lower mirror devices (V). They are looked up at 0.5 V
    # because the tables start there.
    variable mirror_vds 0.5
    variable mirror_lookup_vds 0.5

    # cascode body effect (V)
    variable body_allowance 0.1

    # MN2's VDS before its VGS is known, taken as VDD - Vy plus a first guess of 0.65 V
    variable core_first_vds 2.3

    # operating-point table order
    variable devices {MP1 MN2 MN4 MP3 MP5 MN6 MP7 MP9 MP8 MP10 MN7 MN9 MN8 MN10
        MPB MNC MNB MPC MNR1 MNR2 MPR1 MPR2 MS1 MS2}

    # trim targets
    variable offset_limit 0.3e-3
    variable offset_goal 0.05e-3
    variable rb_goal 0.002
    variable steps 40

    # Finger width limits and drawing grid (um). Fingers stay below 10 um because the
    # kit's devices take no wider.
    variable least_w 0.5
    variable widest 9.99
    variable grid 0.005
}

proc size::snap {value} {
    variable grid
    return [format %.3f [expr {$grid * round($value / $grid)}]]
}

# split a width into fingers
proc size::fingers {total finger {multiple 1}} {
    variable widest
    set count [expr {max($multiple, $multiple * round($total / $finger / $multiple))}]
    while {$total / $count > $widest} { incr count $multiple }
    return [list [snap [expr {$total / $count}]] $count]
}

proc size::device {model w l nf} {
    return [dict create model $model w [snap $w] l $l nf $nf]
}

# sizing pass from the tables
proc size::from_tables {nmos pmos} {
    variable choices
    variable i_ref
    variable i_b
    variable k
    variable i_cascode
    variable ratio_k
    variable vdd
    variable vmid
    variable mirror_vds
    variable mirror_lookup_vds
    variable body_allowance
    variable core_first_vds
    variable widest
    set sizes [dict create]
    set notes [dict create]
    foreach current [list $i_b $i_ref] {
        set units [expr {$current / $i_cascode}]
        if {$units < 1 || abs($units - round($units)) > 1e-9} {
            error "size: the budget needs I_B and I_REF to be whole multiples of I_CASCODE, got [format %g $i_b], [format %g $i_ref] and [format %g $i_cascode] A"
        }
    }

    # NMOS follower MN2 at I_B
    dict with choices core_n {}
    set vgs_mn2 [gmid::vgs_for $nmos $l $finger $core_first_vds gm_id $gm_id]
    set vds_mn2 [expr {$vdd - $vmid + $vgs_mn2}]
    set vgs_mn2 [gmid::vgs_for $nmos $l $finger $vds_mn2 gm_id $gm_id]
    set width_mn2 [expr {$i_b / [gmid::at $nmos $l $finger $vds_mn2 $vgs_mn2 id_w]}]
    lassign [fingers $width_mn2 $finger 2] finger_width_mn2 fingers_mn2
    dict set sizes MN2 [device sg13_hv_nmos $finger_width_mn2 $l $fingers_mn2]
    dict set sizes MN4 [device sg13_hv_nmos $finger_width_mn2 $l [expr {$k * $fingers_mn2}]]
    dict set notes MN2 [list vgs $vgs_mn2 vds $vds_mn2 gm_id $gm_id]

    # PMOS follower MP1 at MN2's VGS
    set vsd_mp1 [expr {$vmid + $vgs_mn2}]
    set width_mp1 [expr {$i_b / [gmid::at $pmos $l $finger $vsd_mp1 $vgs_mn2 id_w]}]
    lassign [fingers $width_mp1 $finger 2] finger_width_mp1 fingers_mp1
    dict set sizes MP1 [device sg13_hv_pmos $finger_width_mp1 $l $fingers_mp1]
    dict set sizes MP3 [device sg13_hv_pmos $finger_width_mp1 $l [expr {$k * $fingers_mp1}]]
    dict set notes MP1 [list vgs $vgs_mn2 vds $vsd_mp1 gm_id [gmid::at $pmos $l $finger $vsd_mp1 $vgs_mn2 gm_id]]

    # output pair at I_Q
    set i_q [expr {$k * $i_b}]
    dict with choices mirror_p {}
    set vsg_mp7 [gmid::vgs_for $pmos $l $finger $mirror_lookup_vds gm_id $gm_id]
    set vds_mn4 [expr {$vdd - $vsg_mp7 - $vmid}]
    set vgs_mn4 [gmid::vgs_for $nmos [dict get $choices core_n l] [dict get $choices core_n finger] $vds_mn4 id_w \
        [expr {$i_q / ($finger_width_mn2 * $k * $fingers_mn2)}]]
    dict set notes MN4 [list vgs $vgs_mn4 vds $vds_mn4 \
        gm_id [gmid::at $nmos [dict get $choices core_n l] [dict get $choices core_n finger] $vds_mn4 $vgs_mn4 gm_id]]

    # reference NMOS and its mirrors
    set density [expr {$i_q / ($finger_width_mn2 * $k * $fingers_mn2)}]
    set width_mnr1 [expr {$i_ref / $density}]
    lassign [fingers $width_mnr1 [dict get $choices core_n finger] 2] finger_width_mnr1 fingers_mnr1
    set length_mnr1 [dict get $choices core_n l]
    dict set sizes MNR1 [device sg13_hv_nmos $finger_width_mnr1 $length_mnr1 $fingers_mnr1]
    dict set sizes MNR2 [device sg13_hv_nmos $finger_width_mnr1 $length_mnr1 [expr {$ratio_k * $fingers_mnr1}]]
    dict set sizes MN6 [device sg13_hv_nmos $finger_width_mnr1 $length_mnr1 [expr {$fingers_mnr1 * round($i_b / $i_ref)}]]
    dict set sizes MNB [device sg13_hv_nmos $finger_width_mnr1 $length_mnr1 [expr {max(1, round($fingers_mnr1 * $i_cascode / $i_ref))}]]

    # PMOS current sources
    dict with choices source_p {}
    set vsd_mp5 [expr {$vdd - $vmid - $vgs_mn2}]
    set vsg_mp5 [gmid::vgs_for $pmos $l $finger $vsd_mp5 gm_id $gm_id]
    set width_mp5 [expr {$i_b / [gmid::at $pmos $l $finger $vsd_mp5 $vsg_mp5 id_w]}]
    set unit_count [expr {round($i_b / $i_cascode)}]
    set per_unit [expr {int(ceil($width_mp5 / $unit_count / $widest))}]
    set finger_width_mp5 [snap [expr {$width_mp5 / $unit_count / $per_unit}]]
    dict set sizes MP5 [device sg13_hv_pmos $finger_width_mp5 $l [expr {$unit_count * $per_unit}]]
    dict set sizes MPR1 [device sg13_hv_pmos $finger_width_mp5 $l [expr {round($i_ref / $i_cascode) * $per_unit}]]
    dict set sizes MPR2 [device sg13_hv_pmos $finger_width_mp5 $l [expr {round($i_ref / $i_cascode) * $per_unit}]]
    dict set sizes MPB [device sg13_hv_pmos $finger_width_mp5 $l $per_unit]
    dict set notes MP5 [list vgs $vsg_mp5 vds $vsd_mp5 gm_id $gm_id]

    # cascoded mirrors at I_Q
    set cascode_length [dict get $choices cascode l]
    foreach {side model table_name prefix} {mirror_n sg13_hv_nmos nmos N mirror_p sg13_hv_pmos pmos P} {
        dict with choices $side {}
        set table [set $table_name]
        set vgs [gmid::vgs_for $table $l $finger $mirror_lookup_vds gm_id $gm_id]
        set width [expr {$i_q / [gmid::at $table $l $finger $mirror_lookup_vds $vgs id_w]}]
        lassign [fingers $width $finger 2] finger_width finger_count
        foreach name [list M${prefix}7 M${prefix}8] {
            dict set sizes $name [device $model $finger_width $l $finger_count]
        }
        foreach name [list M${prefix}9 M${prefix}10] {
            dict set sizes $name [device $model $finger_width $cascode_length $finger_count]
        }
        set vgs_cascode [gmid::vgs_for $table $cascode_length $finger 0.5 id_w [expr {$i_q / ($finger_width * $finger_count)}]]
        dict set notes M${prefix}7 [list vgs $vgs vds $mirror_lookup_vds gm_id $gm_id]
        dict set notes M${prefix}9 [list vgs $vgs_cascode]

        # cascode bias diode
        set target [expr {$mirror_vds + $vgs_cascode + $body_allowance}]
        set diode [bias_diode $table $target $i_cascode]
        dict set sizes [expr {$prefix eq "N" ? "MNC" : "MPC"}] [device $model {*}$diode]
        dict set notes [expr {$prefix eq "N" ? "MNC" : "MPC"}] [list vgs $target vds $target]
    }

    # start-up diodes
    foreach name {MS1 MS2} {
        dict set sizes $name [device sg13_hv_nmos 0.5 10 1]
    }
    return [list $sizes $notes]
}

# shortest bias diode that fits
proc size::bias_diode {table target i} {
    variable choices
    variable least_w
    foreach l [dict get $choices bias_l] {
        set density [gmid::at $table $l 2 $target $target id_w]
        set w [expr {$i / $density}]
        if {$w >= $least_w && $w <= 10} {
            return [list $w $l 1]
        }
    }
    error "size: no length in [dict get $choices bias_l] um gives a diode of VGS $target V at [format %g $i] A"
}

# ngspice run and printed values
proc size::simulate {work name deck} {
    set log [spice::run [file join $work $name] $deck size]
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

# operating-point deck, one corner
proc size::op_deck {netlist process resistor temp} {
    variable vdd
    variable vmid
    set probes {}
    variable devices
    foreach name $devices {
        set kind [expr {[string match MP* $name] ? "pmos" : "nmos"}]
        set path [expr {$name in {MNR1 MNR2 MPR1 MPR2 MS1 MS2} ? "xdut.xref" : "xdut"}]
        set base "@n.$path.x[string tolower $name].nsg13_hv_${kind}"
        set lower [string tolower $name]
        lappend probes "let ${lower}_id = abs($base\[ids\])" "let ${lower}_gm = $base\[gm\]" \
            "let ${lower}_vdsat = abs($base\[vdss\])" "let ${lower}_vds = abs($base\[vds\])" \
            "let ${lower}_vgs = abs($base\[vgs\])"
    }
    set names {offset idd vx a b dp dn vcn vcp n7 n8 p7 p8 vbn vbp}
    foreach name $devices {
        set lower [string tolower $name]
        lappend names ${lower}_id ${lower}_gm ${lower}_vdsat ${lower}_vds ${lower}_vgs
    }
    return [join [list \
        "* size: conveyor operating point, $process, rppd $resistor, $temp C" \
        ".lib cornerMOShv.lib mos_$process" \
        ".lib cornerRES.lib res_$resistor" \
        ".temp $temp" \
        ".options reltol=1e-6 vntol=1e-9" \
        ".include [file normalize $netlist]" \
        "VDD vdd 0 $vdd" \
        "VY y 0 $vmid" \
        "VZ z 0 $vmid" \
        "XDUT vdd 0 y x z ccii" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let offset = v(x) - v(y)" \
        "let idd = -i(VDD)" \
        "let vx = v(x)" \
        {*}[lmap node {a b dp dn vcn vcp n7 n8 p7 p8 vbn vbp} {string cat "let $node = v(xdut.$node)"}] \
        {*}$probes \
        "print [join $names]" \
        ".endc" \
        ".end"] \n]
}

proc size::write_sizes {file sizes rb offset extra_comment {iref_corners {}}} {
    variable i_ref
    variable i_b
    variable k
    variable i_cascode
    set lines {}
    lappend lines "# generated by sizing/size.tcl from the gm/ID tables (make size); do not edit"
    lappend lines "# $extra_comment"
    lappend lines "set ccii_sizes {"
    dict for {name size} $sizes {
        lappend lines "    [format %-5s $name] {$size}"
    }
    lappend lines "}"
    lappend lines "set ccii_rb {$rb}"
    lappend lines "set ccii_currents {i_ref $i_ref i_b $i_b i_q [expr {$k * $i_b}] i_cascode $i_cascode}"
    lappend lines "set ccii_offset [format %.4g $offset]"
    if {[llength $iref_corners]} {
        lappend lines "# reference current that the sizing run predicts at each corner (A)"
        lappend lines "set ccii_iref_corners {"
        dict for {corner current} $iref_corners {
            lappend lines "    [format %-10s $corner] [format %.4g $current]"
        }
        lappend lines "}"
    }
    file mkdir [file dirname $file]
    set f [open $file w]
    puts $f [join $lines \n]
    close $f
}

# netlist with given sizes
proc size::write_netlist {sizes_file netlist} {
    global root
    set text [xnetlist::netlist [file join $root xschem ccii.sch] $sizes_file 1]
    set f [open $netlist w]
    puts -nonewline $f $text
    close $f
}

# operating point at tt_27
proc size::typical {work name file} {
    set netlist [file join $work $name.spice]
    write_netlist $file $netlist
    set values [simulate $work $name [op_deck $netlist tt typ 27]]
    foreach key {offset mnr1_id} {
        if {![dict exists $values $key]} { error "size: the run $name printed no $key (see [file join $work $name deck.log])" }
    }
    return $values
}

# bisection, returns {x value steps}
proc size::bisect {command low high goal} {
    variable steps
    set f_low [{*}$command $low]
    set f_high [{*}$command $high]
    if {$f_low * $f_high > 0} {
        error "size: bisection bracket $low to $high does not hold a zero (values $f_low and $f_high)"
    }
    for {set n 1} {$n <= $steps} {incr n} {
        set mid [snap [expr {($low + $high) / 2.0}]]
        set f_mid [{*}$command $mid]
        if {abs($f_mid) <= $goal || $mid == $low || $mid == $high} {
            return [list $mid $f_mid $n]
        }
        if {$f_mid * $f_low > 0} {
            set low $mid
            set f_low $f_mid
        } else {
            set high $mid
        }
    }
    error "size: bisection did not reach [format %g $goal] in $steps steps"
}

proc size::main {argv} {
    global root
    variable rb_units
    variable rb_w
    variable i_ref
    variable rb_goal
    variable offset_limit
    variable offset_goal
    set options [dict create -tables [file join $root sizing tables] -out [file join $root sizing ccii_sizes.tcl] \
        -work [file join $root build sizing] -corners [file join $root sizing corners.tsv] \
        -oppoint [file join $root sizing oppoint.tsv]]
    foreach {key value} $argv {
        if {![dict exists $options $key]} { error "usage: size.tcl ?-tables DIR? ?-out FILE? ?-work DIR? ?-corners FILE? ?-oppoint FILE?" }
        dict set options $key $value
    }
    dict with options {}
    file mkdir ${-work}
    set nmos [gmid::load [file join ${-tables} sg13_hv_nmos_tt_27.tsv]]
    set pmos [gmid::load [file join ${-tables} sg13_hv_pmos_tt_27.tsv]]

    lassign [from_tables $nmos $pmos] sizes notes
    dict for {name note} $notes {
        puts "size: table point of $name: [join [lmap {key value} $note {format "%s %.4g" $key $value}] {, }]"
    }
    set trial [file join ${-work} trial_sizes.tcl]

    # R_B unit length
    set rb_error [list apply {{work trial sizes units w target l} {
        size::write_sizes $trial $sizes [list units $units w $w l $l] 0 "trial"
        set values [size::typical $work rb $trial]
        expr {[dict get $values mnr1_id] / $target - 1}
    }} ${-work} $trial $sizes $rb_units $rb_w $i_ref]
    lassign [bisect $rb_error 1.0 12.0 $rb_goal] rb_l rb_miss rb_steps
    set rb [list units $rb_units w $rb_w l $rb_l]
    puts "size: R_B = $rb_units x rppd w $rb_w l $rb_l um, reference current off by [format %.2f [expr {100 * $rb_miss}]] % after $rb_steps runs"

    # PMOS follower trim
    set start [dict get $sizes MP1 w]
    set offset_at [list apply {{work trial sizes rb w} {
        foreach name {MP1 MP3} { dict set sizes $name w $w }
        size::write_sizes $trial $sizes $rb 0 "trial"
        dict get [size::typical $work trim $trial] offset
    }} ${-work} $trial $sizes $rb]
    lassign [bisect $offset_at [snap [expr {0.5 * $start}]] [snap [expr {2.0 * $start}]] $offset_goal] trimmed_width offset trim_steps
    if {abs($offset) >= $offset_limit} {
        error "size: the trim left Vx - Vy = [format %.3f [expr {1e3 * $offset}]] mV, not below [expr {1e3 * $offset_limit}] mV"
    }
    foreach name {MP1 MP3} { dict set sizes $name w $trimmed_width }
    puts "size: PMOS follower fingers [dict get $sizes MP1 w] um (tables gave $start um), Vx - Vy = [format %.4f [expr {1e3 * $offset}]] mV after $trim_steps runs"

    set comment "tt, 27 C: R_B trimmed to I_REF, PMOS followers trimmed to Vx - Vy = [format %.4f [expr {1e3 * $offset}]] mV"
    write_sizes ${-out} $sizes $rb $offset $comment

    # We write the sizes file twice. The corner runs netlist from the first one, and their
    # reference currents go into the second for the start-up bench.
    set iref_corners [corners ${-work} ${-out} ${-corners} ${-oppoint}]
    write_sizes ${-out} $sizes $rb $offset $comment $iref_corners
    puts "size: wrote ${-out}"
}

# operating point per corner
proc size::corners {work sizes_file out oppoint} {
    variable devices
    variable vdd
    set netlist [file join $work corners.spice]
    write_netlist $sizes_file $netlist
    set rows {}
    set device_rows {}
    set columns {corner idd_ua iq_ua iref_ua istartup_ua rx_ohm gm_id_mn4 gm_id_mp3 offset_mv vgs_mn7 vsg_mp7 \
        margin_mp5 margin_mn6 margin_mn4 margin_mp3 margin_mn7 margin_mn8 margin_mp7 margin_mp8 \
        margin_mn9 margin_mn10 margin_mp9 margin_mp10}

    # After the specification's corners we add ss and sf at 125 C with bcs resistors,
    # which give the most reference current.
    set runs {}
    foreach process {tt ss ff sf fs} resistor {typ wcs bcs typ typ} {
        foreach temp {-40 27 125} {
            lappend runs [list ${process}_[expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}] $process $resistor $temp]
        }
    }
    lappend runs {ss_125_bcs ss bcs 125} {sf_125_bcs sf bcs 125}

    foreach run $runs {
        lassign $run corner process resistor temp
        set values [simulate $work $corner [op_deck $netlist $process $resistor $temp]]
        if {![dict exists $values mp10_vdsat]} { error "size: the run $corner printed no operating point" }
        dict with values {}
        set rx [expr {1.0 / ($mn4_gm + $mp3_gm)}]
        set row [list $corner [expr {1e6 * $idd}] [expr {1e6 * $mn4_id}] [expr {1e6 * $mnr1_id}] [expr {1e6 * $ms1_id}] $rx \
            [expr {$mn4_gm / $mn4_id}] [expr {$mp3_gm / $mp3_id}] [expr {1e3 * $offset}] $dn [expr {$vdd - $dp}] \
            [expr {$vdd - $a - $mp5_vdsat}] [expr {$b - $mn6_vdsat}] [expr {$dp - $vx - $mn4_vdsat}] \
            [expr {$vx - $dn - $mp3_vdsat}] [expr {$n7 - $mn7_vdsat}] [expr {$n8 - $mn8_vdsat}] \
            [expr {$vdd - $p7 - $mp7_vdsat}] [expr {$vdd - $p8 - $mp8_vdsat}] \
            [expr {$mn9_vds - $mn9_vdsat}] [expr {$mn10_vds - $mn10_vdsat}] \
            [expr {$mp9_vds - $mp9_vdsat}] [expr {$mp10_vds - $mp10_vdsat}]]
        lappend rows [lmap value $row { expr {[string is double -strict $value] ? [format %.4g $value] : $value} }]
        foreach name $devices {
            set lower [string tolower $name]
            set vds [set ${lower}_vds]
            set vdsat [set ${lower}_vdsat]
            lappend device_rows [list $corner $name [format %.4g [expr {1e6 * [set ${lower}_id]}]] \
                [format %.4f [set ${lower}_vgs]] [format %.4f $vds] [format %.4f $vdsat] [format %.4f [expr {$vds - $vdsat}]]]
        }
    }

    # extremes over the corners
    foreach {column mode} {idd_ua max rx_ohm max iq_ua max vgs_mn7 max vsg_mp7 max} {
        lassign [pick $columns $rows $column $mode] value corner
        puts "size: [expr {$mode eq "max" ? "greatest" : "least"}] $column $value at $corner"
    }
    set margins [lsearch -all -inline $columns margin_*]
    lassign [pick_many $columns $rows $margins min] value corner column
    puts "size: least saturation margin $value V ($column) at $corner"

    set f [open $out w]
    puts $f "# generated by sizing/size.tcl (make size); do not edit"
    puts $f "# operating point of the sized conveyor at each corner: X open, Y and Z at 1.65 V; margins are VDS - VDSsat in V"
    puts $f [join $columns \t]
    foreach row $rows { puts $f [join $row \t] }
    close $f
    puts "size: wrote $out"

    set f [open $oppoint w]
    puts $f "# generated by sizing/size.tcl (make size); do not edit"
    puts $f "# every MOS device of the sized conveyor at each corner: X open, Y and Z at 1.65 V; magnitudes, margin = VDS - VDSsat in V"
    puts $f [join {corner device id_ua vgs vds vdsat margin} \t]
    foreach row $device_rows { puts $f [join $row \t] }
    close $f
    puts "size: wrote $oppoint"

    set iref_corners [dict create]
    set index [lsearch -exact $columns iref_ua]
    foreach row $rows {
        dict set iref_corners [lindex $row 0] [expr {1e-6 * [lindex $row $index]}]
    }
    return $iref_corners
}

# Greatest (max) or least (min) of a column, with its corner. The first of equal values
# is kept.
proc size::pick {columns rows column mode} {
    set index [lsearch -exact $columns $column]
    if {$index < 0} { error "size: no column $column" }
    if {![llength $rows]} { error "size: no rows to pick $column from" }
    set best ""
    foreach row $rows {
        set value [lindex $row $index]
        if {![string is double -strict $value]} { error "size: $column of [lindex $row 0] is '$value', not a number" }
        if {$best eq "" || ($mode eq "max" ? $value > $best : $value < $best)} {
            set best $value
            set corner [lindex $row 0]
        }
    }
    return [list $best $corner]
}

# extreme over several columns
proc size::pick_many {columns rows names mode} {
    set best ""
    foreach name $names {
        lassign [pick $columns $rows $name $mode] value corner
        if {$best eq "" || ($mode eq "max" ? $value > $best : $value < $best)} {
            set best $value
            set result [list $value $corner $name]
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
