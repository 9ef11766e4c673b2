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

    # current budget (A): reference, input followers, output pair at k I_B, cascode bias
    variable i_ref 5e-6
    variable i_b 10e-6
    variable k 1.5
    variable i_cascode 5e-6

    # beta multiplier and R_B
    variable ratio_k 4
    variable rb_units 6
    variable rb_w 0.5

    # Core followers by gate area for flicker noise (um2), length (um) and fingers; the
    # output devices take k times the fingers, and the PMOS width is trimmed to the offset.
    variable core {
        n {l 5 area 720 nf 16}
        p {l 2 area 1260 nf 90}
    }

    # bias devices by gm/ID from the tables
    variable choices {
        source_n  {l 4 finger 10 gm_id 10}
        source_p  {l 4 finger 10 gm_id 8}
        follower_cascode {l 1 finger 10 gm_id 14}
    }

    # Z mirrors by gate area (um2) at length l, cascodes as wide at cascode_l, with rppd
    # source degeneration of drop (V) at I_Q and width r_width (um)
    variable mirrors {
        p {l 3 area 360 nf 24 cascode_l 1 drop 0.12 r_width 2}
        n {l 4 area 144 nf 6 cascode_l 1 drop 0.12 r_width 2}
    }

    # Source degeneration of the NMOS and the PMOS bias devices (V), and its rppd width (um).
    # One drop for each family keeps its mirror ratios.
    variable v_deg {n 0.12 p 0.3}
    variable r_w 0.5

    # drop across RCN and RCP at I_CASCODE (V), set so that the cascodes keep 0.1 V at every corner
    variable cascode_drop {n 0.47 p 0.45}

    # start-up diodes (um)
    variable startup {w 0.5 l 10}

    # Drain voltage of the table look-ups (V). The bias devices sit near 1 V.
    variable lookup_vds 1.0

    # rppd at typical: sheet resistance on the width plus 0.006 um, and each end's resistance
    variable sheet 260.0
    variable end_ohm_um 70.0

    # operating-point table order
    variable devices {MP1 MN2 MN2C MN4 MP3 MP5 MN6 MP7 MP9 MP8 MP10 MN7 MN9 MN8 MN10
        MPB MNC MNB MPC MNR1 MNR2 MPR1 MPR2 MS1 MS2}

    # devices of the reference, in its own subcircuit
    variable reference {MNR1 MNR2 MPR1 MPR2 MS1 MS2}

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
    variable least_w
    variable widest
    if {$w < $least_w || $w > $widest} {
        error "size: a $model finger of [format %.3f $w] um lies outside $least_w to $widest um"
    }
    return [dict create model $model w [snap $w] l $l nf $nf]
}

# width that carries a current at a group's gm/ID
proc size::by_gm_id {table group current} {
    variable choices
    variable lookup_vds
    dict with choices $group {}
    set vgs [gmid::vgs_for $table $l $finger $lookup_vds gm_id $gm_id]
    return [expr {$current / [gmid::at $table $l $finger $lookup_vds $vgs id_w]}]
}

# rppd of a resistance at a width, at typical
proc size::resistor {ohms w} {
    variable sheet
    variable end_ohm_um
    set l [expr {($ohms - 2 * $end_ohm_um / $w) * ($w + 0.006) / $sheet}]
    if {$l < 1} { error "size: [format %.4g $ohms] Ohm at w $w um needs an rppd of [format %.3f $l] um, below 1 um" }
    return [dict create w $w l [snap $l]]
}

# Total gate area (um2) of a sizes dict.
proc size::gate_area {sizes} {
    set area 0.0
    dict for {name size} $sizes {
        dict with size {}
        set area [expr {$area + $w * $nf * $l}]
    }
    return $area
}

# sizing pass from the tables, returns {sizes resistors notes}
proc size::from_tables {nmos pmos} {
    variable choices
    variable i_ref
    variable i_b
    variable k
    variable i_cascode
    variable ratio_k
    variable core
    variable mirrors
    variable v_deg
    variable r_w
    variable cascode_drop
    variable startup
    set sizes [dict create]
    set resistors [dict create]
    set notes [dict create]
    foreach {name current} [list I_B $i_b I_CASCODE $i_cascode] {
        set ratio [expr {$current / $i_ref}]
        if {$ratio < 1 || abs($ratio - round($ratio)) > 1e-9} {
            error "size: the budget needs $name to be a whole multiple of I_REF, got [format %g $current] and [format %g $i_ref] A"
        }
    }
    set i_q [expr {$k * $i_b}]

    # core followers and output pair
    foreach {side model first second} {n sg13_hv_nmos MN2 MN4 p sg13_hv_pmos MP1 MP3} {
        dict with core $side {}
        set out [expr {$k * $nf}]
        if {abs($out - round($out)) > 1e-9} { error "size: k = $k times $nf fingers of $first is no whole number" }
        set finger [expr {double($area) / $l / $nf}]
        dict set sizes $first [device $model $finger $l $nf]
        dict set sizes $second [device $model $finger $l [expr {round($out)}]]
    }
    # drain cascode of MN2, gate on A
    set width [by_gm_id $nmos follower_cascode $i_b]
    lassign [fingers $width [dict get $choices follower_cascode finger] 2] finger count
    dict set sizes MN2C [device sg13_hv_nmos $finger [dict get $choices follower_cascode l] $count]
    dict set notes MN2C [list width $width gm_id [dict get $choices follower_cascode gm_id]]

    # Bias sources, each a whole number of reference units: the NMOS unit is MNR1 at I_REF,
    # the PMOS unit MPR1 at I_REF.
    foreach {group model table unit} {source_n sg13_hv_nmos nmos MNR1 source_p sg13_hv_pmos pmos MPR1} {
        set width [by_gm_id [set $table] $group $i_ref]
        lassign [fingers $width [dict get $choices $group finger] 2] finger count
        set l [dict get $choices $group l]
        dict set notes $unit [list width $width gm_id [dict get $choices $group gm_id]]
        if {$group eq "source_n"} {
            set copies [list MNR1 1 MNR2 $ratio_k MN6 [expr {$i_b / $i_ref}] MNB [expr {$i_cascode / $i_ref}]]
        } else {
            set copies [list MPR1 1 MPR2 1 MP5 [expr {$i_b / $i_ref}] MPB [expr {$i_cascode / $i_ref}]]
        }
        foreach {name times} $copies {
            dict set sizes $name [device $model $finger $l [expr {round($times * $count)}]]
        }
    }
    foreach {name side current} [list RNR1 n $i_ref R6 n $i_b RNB n $i_cascode \
            RPR1 p $i_ref RPR2 p $i_ref R5 p $i_b RPB p $i_cascode] {
        dict set resistors $name [resistor [expr {[dict get $v_deg $side] / $current}] $r_w]
    }

    # Z mirrors with their cascodes and degeneration
    foreach {side model names degeneration} {p sg13_hv_pmos {MP7 MP8 MP9 MP10} {R7 R8} n sg13_hv_nmos {MN7 MN8 MN9 MN10} {RN7 RN8}} {
        dict with mirrors $side {}
        set finger [expr {double($area) / $l / $nf}]
        lassign $names mirror_a mirror_b cascode_a cascode_b
        foreach name [list $mirror_a $mirror_b] { dict set sizes $name [device $model $finger $l $nf] }
        foreach name [list $cascode_a $cascode_b] { dict set sizes $name [device $model $finger $cascode_l $nf] }
        foreach name $degeneration { dict set resistors $name [resistor [expr {$drop / $i_q}] $r_width] }

        # The cascode bias diode is a slice of the cascode at its current density, so that
        # their VGS follow each other over the corners; its resistor sets the mirror's VDS.
        set diode [expr {$nf * $i_cascode / $i_q}]
        if {abs($diode - round($diode)) > 1e-9} {
            error "size: $cascode_a has $nf fingers, no whole number of which carries I_CASCODE at its density"
        }
        lassign [dict get {p {MPC RCP} n {MNC RCN}} $side] name resistor
        dict set sizes $name [device $model $finger $cascode_l [expr {round($diode)}]]
        dict set resistors $resistor [resistor [expr {[dict get $cascode_drop $side] / $i_cascode}] $r_w]
    }

    # start-up diodes
    foreach name {MS1 MS2} {
        dict set sizes $name [device sg13_hv_nmos [dict get $startup w] [dict get $startup l] 1]
    }
    return [list $sizes $resistors $notes]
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
    variable reference
    foreach name $devices {
        set kind [expr {[string match MP* $name] ? "pmos" : "nmos"}]
        set path [expr {$name in $reference ? "xdut.xref" : "xdut"}]
        set base "@n.$path.x[string tolower $name].nsg13_hv_${kind}"
        set lower [string tolower $name]
        lappend probes "let ${lower}_id = abs($base\[ids\])" "let ${lower}_gm = $base\[gm\]" \
            "let ${lower}_vdsat = abs($base\[vdss\])" "let ${lower}_vds = abs($base\[vds\])" \
            "let ${lower}_vgs = abs($base\[vgs\])"
    }
    set names {offset idd vx a b d2 dp dn vcn vcp n7 n8 p7 p8 vbn vbp}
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
        {*}[lmap node {a b d2 dp dn vcn vcp n7 n8 p7 p8 vbn vbp} {string cat "let $node = v(xdut.$node)"}] \
        {*}$probes \
        "print [join $names]" \
        ".endc" \
        ".end"] \n]
}

proc size::write_sizes {file sizes resistors rb offset extra_comment {iref_corners {}}} {
    variable i_ref
    variable i_b
    variable k
    variable i_cascode
    set lines {}
    lappend lines "# generated by sizing/size.tcl from the gm/ID tables (make size); do not edit"
    lappend lines "# $extra_comment"
    lappend lines "# gate area of all devices [format %.0f [gate_area $sizes]] um2"
    lappend lines "set ccii_sizes {"
    dict for {name size} $sizes {
        lappend lines "    [format %-5s $name] {$size}"
    }
    lappend lines "}"
    lappend lines "# rppd resistors but the R_B units: width and length (um)"
    lappend lines "set ccii_res {"
    dict for {name size} $resistors {
        lappend lines "    [format %-5s $name] {$size}"
    }
    lappend lines "}"
    lappend lines "set ccii_rb {$rb}"
    lappend lines "set ccii_currents {i_ref $i_ref i_b $i_b i_q [format %g [expr {$k * $i_b}]] i_cascode $i_cascode}"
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
        -oppoint [file join $root sizing oppoint.tsv] -from ""]
    set usage "usage: size.tcl ?-tables DIR? ?-out FILE? ?-work DIR? ?-corners FILE? ?-oppoint FILE? ?-from SIZES?"
    if {[llength $argv] % 2} { error $usage }
    foreach {key value} $argv {
        if {![dict exists $options $key]} { error $usage }
        dict set options $key $value
    }
    dict with options {}
    file mkdir ${-work} [file dirname ${-corners}] [file dirname ${-oppoint}]

    # operating point of a given sizes file only
    if {${-from} ne ""} {
        sizes::read ${-from}
        corners ${-work} ${-from} ${-corners} ${-oppoint}
        return
    }
    set nmos [gmid::load [file join ${-tables} sg13_hv_nmos_tt_27.tsv]]
    set pmos [gmid::load [file join ${-tables} sg13_hv_pmos_tt_27.tsv]]

    lassign [from_tables $nmos $pmos] sizes resistors notes
    dict for {name note} $notes {
        puts "size: table point of $name: [join [lmap {key value} $note {format "%s %.4g" $key $value}] {, }]"
    }
    set trial [file join ${-work} trial_sizes.tcl]

    # R_B unit length
    set rb_error [list apply {{work trial sizes resistors units w target l} {
        size::write_sizes $trial $sizes $resistors [list units $units w $w l $l] 0 "trial"
        set values [size::typical $work rb $trial]
        expr {[dict get $values mnr1_id] / $target - 1}
    }} ${-work} $trial $sizes $resistors $rb_units $rb_w $i_ref]
    lassign [bisect $rb_error 5.0 60.0 $rb_goal] rb_l rb_miss rb_steps
    set rb [list units $rb_units w $rb_w l $rb_l]
    puts "size: R_B = $rb_units x rppd w $rb_w l $rb_l um, reference current off by [format %.2f [expr {100 * $rb_miss}]] % after $rb_steps runs"

    # PMOS follower trim
    variable widest
    set start [dict get $sizes MP1 w]
    set offset_at [list apply {{work trial sizes resistors rb w} {
        foreach name {MP1 MP3} { dict set sizes $name w $w }
        size::write_sizes $trial $sizes $resistors $rb 0 "trial"
        dict get [size::typical $work trim $trial] offset
    }} ${-work} $trial $sizes $resistors $rb]
    lassign [bisect $offset_at [snap [expr {0.5 * $start}]] [snap [expr {min($widest, 2.0 * $start)}]] $offset_goal] \
        trimmed_width offset trim_steps
    if {abs($offset) >= $offset_limit} {
        error "size: the trim left Vx - Vy = [format %.3f [expr {1e3 * $offset}]] mV, not below [expr {1e3 * $offset_limit}] mV"
    }
    foreach name {MP1 MP3} { dict set sizes $name w $trimmed_width }
    puts "size: PMOS follower fingers [dict get $sizes MP1 w] um (tables gave $start um), Vx - Vy = [format %.4f [expr {1e3 * $offset}]] mV after $trim_steps runs"

    set comment "tt, 27 C: R_B trimmed to I_REF, PMOS followers trimmed to Vx - Vy = [format %.4f [expr {1e3 * $offset}]] mV"
    write_sizes ${-out} $sizes $resistors $rb $offset $comment
    puts "size: gate area [format %.0f [gate_area $sizes]] um2"

    # We write the sizes file twice. The corner runs netlist from the first one, and their
    # reference currents go into the second for the start-up bench.
    set iref_corners [corners ${-work} ${-out} ${-corners} ${-oppoint}]
    write_sizes ${-out} $sizes $resistors $rb $offset $comment $iref_corners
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
    set judged {MP5 MN6 MN2 MN2C MN4 MP3 MP7 MP8 MP9 MP10 MN7 MN8 MN9 MN10 MPB MNB MPR1 MNR2}
    set columns [list corner idd_ua iq_ua iref_ua istartup_ua rx_ohm gm_id_mn4 gm_id_mp3 offset_mv v_dn vdd_dp \
        {*}[lmap name $judged {string cat margin_ [string tolower $name]}]]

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
            {*}[lmap name $judged {
                set lower [string tolower $name]
                expr {[set ${lower}_vds] - [set ${lower}_vdsat]}
            }]]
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
    foreach {column mode} {idd_ua max rx_ohm max iq_ua max v_dn max vdd_dp max} {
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
