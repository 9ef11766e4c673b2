#!/usr/bin/env tclsh
# Nullor equivalent of the CCII+ against the nullor and izix benches

source [file join [file dirname [file normalize [info script]]] values.tcl]

namespace eval complex {}
namespace eval nullor {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # nullor bench circuit
    variable source_resistance 10e3
    variable load_resistance 100e3
    variable frequency 1e3

    # We allow twice the 1 % that Iz/Ix may stray from +1, because Rx and Rz come from
    # conveyors of their own.
    variable vz_tolerance 0.02

    # ratio against Iz/Ix
    variable gain_tolerance 1e-3
}

# complex numbers {re im}

proc complex::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc complex::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc complex::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} { error "complex: division by zero" }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc complex::abs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

# Nodal analysis with nullators and norators after Design and Applications of CMOS
# Current Conveyors, section 3.3.2. The elements are {resistor A B OHMS}, {admittance A B
# {RE IM}}, {current NODE {RE IM}} into NODE, {nullator A B} and {norator A B}, with node 0
# as ground.
proc nullor::solve {circuit} {
    set nodes {}
    set nullators {}
    set norators {}
    foreach element $circuit {
        set kind [lindex $element 0]
        switch -- $kind {
            resistor - admittance {
                if {[llength $element] != 4} { error "nullor: element '$element' wants two nodes and a value" }
                set ends [lrange $element 1 2]
            }
            nullator - norator {
                if {[llength $element] != 3} { error "nullor: element '$element' wants two nodes" }
                set ends [lrange $element 1 2]
                if {[lindex $ends 0] eq [lindex $ends 1]} { error "nullor: $kind with both ends on [lindex $ends 0]" }
                lappend ${kind}s $ends
            }
            current {
                if {[llength $element] != 3} { error "nullor: element '$element' wants a node and a value" }
                set ends [lrange $element 1 1]
            }
            default { error "nullor: unknown element '$element'" }
        }
        foreach node $ends {
            if {$node ne "0" && $node ni $nodes} { lappend nodes $node }
        }
    }
    set size [llength $nodes]
    if {!$size} { error "nullor: the circuit has no node but ground" }
    set index [dict create]
    foreach node $nodes { dict set index $node [dict size $index] }

    # admittance matrix and current vector
    set zero {0.0 0.0}
    set row [lrepeat $size $zero]
    set matrix [lrepeat $size $row]
    set currents [lrepeat $size $zero]
    foreach element $circuit {
        lassign $element kind a b value
        switch -- $kind {
            resistor - admittance {
                if {$kind eq "resistor"} {
                    if {![string is double -strict $value] || $value <= 0} { error "nullor: resistor '$element' is not a positive number of Ohm" }
                    set y [list [expr {1.0 / $value}] 0.0]
                } else {
                    set y $value
                }
                foreach {row_node column_node sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
                    if {$row_node eq "0" || $column_node eq "0"} continue
                    set i [dict get $index $row_node]
                    set j [dict get $index $column_node]
                    set entry [lindex $matrix $i $j]
                    set entry [expr {$sign > 0 ? [complex::add $entry $y] : [complex::sub $entry $y]}]
                    lset matrix $i $j $entry
                }
            }
            current {
                if {$a ne "0"} {
                    set i [dict get $index $a]
                    lset currents $i [complex::add [lindex $currents $i] $b]
                }
            }
        }
    }

    # Nullators merge columns and norators merge rows. A group that holds ground drops
    # out, because its voltage is zero or its current law says nothing.
    set columns [groups $nodes $nullators]
    set rows [groups $nodes $norators]
    set column_names [lsort -unique [lmap node $nodes { dict get $columns $node }]]
    set column_names [lsearch -all -inline -not -exact $column_names 0]
    set row_names [lsort -unique [lmap node $nodes { dict get $rows $node }]]
    set row_names [lsearch -all -inline -not -exact $row_names 0]
    if {[llength $row_names] != [llength $column_names]} {
        error "nullor: the reduced matrix has [llength $row_names] rows and [llength $column_names] columns; nullators and norators do not pair up"
    }

    set reduced {}
    set vector {}
    foreach row_name $row_names {
        set line [lrepeat [llength $column_names] $zero]
        set total $zero
        foreach node $nodes {
            if {[dict get $rows $node] ne $row_name} continue
            set i [dict get $index $node]
            set total [complex::add $total [lindex $currents $i]]
            foreach other $nodes {
                set column [lsearch -exact $column_names [dict get $columns $other]]
                if {$column < 0} continue
                lset line $column [complex::add [lindex $line $column] [lindex $matrix $i [dict get $index $other]]]
            }
        }
        lappend reduced $line
        lappend vector $total
    }

    try {
        set solution [eliminate $reduced $vector]
    } trap {NULLOR SINGULAR} {message options} {
        error [floating $circuit $nodes $columns $column_names [lindex [dict get $options -errorcode] 2]]
    }
    set voltages [dict create]
    foreach node $nodes {
        set column [lsearch -exact $column_names [dict get $columns $node]]
        dict set voltages $node [expr {$column < 0 ? $zero : [lindex $solution $column]}]
    }
    return $voltages
}

# node groups, ground stays 0
proc nullor::groups {nodes pairs} {
    set group [dict create 0 0]
    foreach node $nodes { dict set group $node $node }
    foreach pair $pairs {
        set to [dict get $group [lindex $pair 0]]
        set from [dict get $group [lindex $pair 1]]
        if {$from eq "0"} { lassign [list $from $to] to from }
        dict for {node name} $group {
            if {$name eq $from} { dict set group $node $to }
        }
    }
    return $group
}

# "a", "a and b", "a, b and c"
proc nullor::enumerate {names} {
    if {[llength $names] < 2} { return [lindex $names 0] }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# The null vector of the reduced matrix is a pattern of column voltages that no current
# law sees. We name the nodes it moves, and whether any conductance leaves them at all.
proc nullor::floating {circuit nodes columns column_names null} {
    set largest 0.0
    foreach entry $null { set largest [expr {max($largest, [complex::abs $entry])}] }
    set groups {}
    foreach entry $null name $column_names {
        if {[complex::abs $entry] > 1e-9 * $largest} { lappend groups $name }
    }
    set moved {}
    set group_nodes [dict create]
    foreach node $nodes {
        set group [dict get $columns $node]
        if {$group ni $groups} continue
        lappend moved $node
        dict lappend group_nodes $group $node
    }

    # groups tied by nullators
    set ties {}
    dict for {group members} $group_nodes {
        if {[llength $members] > 1} {
            set by [expr {[llength $members] == 2 ? "a nullator" : "nullators"}]
            lappend ties [list $members $by]
        }
    }
    if {[llength $ties] == 1 && [llength $groups] == 1} {
        set subject "nodes [enumerate $moved] (tied by [lindex $ties 0 1])"
    } elseif {[llength $ties]} {
        set notes [lmap tie $ties { string cat [enumerate [lindex $tie 0]] " tied by " [lindex $tie 1] }]
        set subject "nodes [enumerate $moved] ([join $notes {, }])"
    } elseif {[llength $moved] == 1} {
        set subject "node [lindex $moved 0]"
    } else {
        set subject "nodes [enumerate $moved]"
    }
    set verb [expr {[llength $moved] == 1 ? "floats" : "float"}]

    # any conductance from the moved nodes to the rest
    set leaves 0
    foreach element $circuit {
        lassign $element kind a b value
        if {$kind ni {resistor admittance}} continue
        if {$kind eq "admittance" && [complex::abs $value] == 0} continue
        if {($a in $moved) != ($b in $moved)} { set leaves 1 }
    }
    if {!$leaves} { return "nullor: $subject $verb: no conductance to ground" }
    set whose [expr {[llength $moved] == 1 ? "its voltage" : "their voltages"}]
    return "nullor: $subject $verb: no current law fixes $whose"
}

# complex Gaussian elimination
proc nullor::eliminate {matrix vector} {
    set size [llength $vector]
    set largest 0.0
    foreach line $matrix {
        foreach entry $line { set largest [expr {max($largest, [complex::abs $entry])}] }
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            if {[complex::abs [lindex $matrix $r $k]] > [complex::abs [lindex $matrix $pivot $k]]} { set pivot $r }
        }
        if {[complex::abs [lindex $matrix $pivot $k]] <= 1e-12 * $largest} {
            return -code error -errorcode [list NULLOR SINGULAR [null $matrix $k]] "nullor: the reduced matrix is singular"
        }
        if {$pivot != $k} {
            set line [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $line
            set entry [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $entry
        }
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            set factor [complex::div [lindex $matrix $r $k] [lindex $matrix $k $k]]
            for {set c $k} {$c < $size} {incr c} {
                lset matrix $r $c [complex::sub [lindex $matrix $r $c] [complex::mul $factor [lindex $matrix $k $c]]]
            }
            lset vector $r [complex::sub [lindex $vector $r] [complex::mul $factor [lindex $vector $k]]]
        }
    }

    set solution [lrepeat $size {0.0 0.0}]
    for {set k [expr {$size - 1}]} {$k >= 0} {incr k -1} {
        set total [lindex $vector $k]
        for {set c [expr {$k + 1}]} {$c < $size} {incr c} {
            set total [complex::sub $total [complex::mul [lindex $matrix $k $c] [lindex $solution $c]]]
        }
        lset solution $k [complex::div $total [lindex $matrix $k $k]]
    }
    return $solution
}

# Null vector once column k has lost its pivot: x(k) = 1, the columns before it solve
# back, and the columns after it stay at zero.
proc nullor::null {matrix k} {
    set size [llength $matrix]
    set solution [lrepeat $size {0.0 0.0}]
    lset solution $k {1.0 0.0}
    for {set j [expr {$k - 1}]} {$j >= 0} {incr j -1} {
        set total {0.0 0.0}
        for {set c [expr {$j + 1}]} {$c <= $k} {incr c} {
            set total [complex::sub $total [complex::mul [lindex $matrix $j $c] [lindex $solution $c]]]
        }
        lset solution $j [complex::div $total [lindex $matrix $j $j]]
    }
    return $solution
}

# CCII+ as nullors and norators
proc nullor::ccii {name y x z rx rz cz frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set node_xi $name.xi
    set node_m $name.m
    set node_p $name.p

    # Any value works because the current copy needs only the two resistors to be equal.
    set copy 1e3
    list \
        [list nullator $y $node_xi] \
        [list norator $node_xi $node_m] \
        [list resistor $node_m 0 $copy] \
        [list nullator $node_m $node_p] \
        [list resistor $node_p 0 $copy] \
        [list norator $z $node_p] \
        [list resistor $x $node_xi $rx] \
        [list admittance $z 0 [list [expr {1.0 / $rz}] [expr {$omega * $cz}]]]
}

# nullor bench vz/vs, complex
proc nullor::predict {rx rz cz {rs ""} {rl ""} {frequency ""}} {
    foreach {name default} [list rs $nullor::source_resistance rl $nullor::load_resistance frequency $nullor::frequency] {
        if {[set $name] eq ""} { set $name $default }
    }
    foreach {name value} [list Rx $rx Rz $rz Cz $cz] {
        if {![string is double -strict $value]} { error "nullor: $name '$value' is not a number" }
    }
    # A zero or negative Rx or Rz is no resistance, only a bad figure.
    foreach {name value} [list Rx $rx Rz $rz] {
        if {$value <= 0} { error "nullor: $name $value Ohm is not positive" }
    }

    # 1 V source, Norton form
    set circuit [list [list current x [list [expr {1.0 / $rs}] 0.0]] [list resistor x 0 $rs] [list resistor z 0 $rl]]
    lappend circuit {*}[ccii dut 0 x z $rx $rz $cz $frequency]
    dict get [solve $circuit] z
}

# both comparisons at one corner
proc nullor::check {figures corner netlist} {
    variable vz_tolerance
    variable gain_tolerance
    set measured [values::at $figures nullor_vz_vs $netlist $corner]
    set rx [values::at $figures nullor_rx $netlist $corner]
    set rz [values::at $figures nullor_rz $netlist $corner]
    set cz [values::at $figures nullor_cz $netlist $corner]
    set gain [values::at $figures iz_ix_gain $netlist $corner]
    set predicted [lindex [predict $rx $rz $cz] 0]
    if {$predicted == 0} { error "nullor: the predicted vz/vs is zero" }
    set ratio [expr {$measured / $predicted}]
    set vz_difference [expr {$ratio - 1}]
    set gain_difference [expr {$ratio - $gain}]
    dict create corner $corner netlist $netlist measured $measured predicted $predicted \
        rx $rx rz $rz cz $cz gain $gain ratio $ratio \
        vz_difference $vz_difference gain_difference $gain_difference \
        vz_pass [expr {abs($vz_difference) <= $vz_tolerance}] \
        gain_pass [expr {abs($gain_difference) <= $gain_tolerance}]
}

# worst check, first wins ties
proc nullor::worst {checks key} {
    set found ""
    foreach check $checks {
        if {$found eq "" || abs([dict get $check $key]) > abs([dict get $found $key])} { set found $check }
    }
    return $found
}

proc nullor::verdict {pass} { expr {$pass ? "pass" : "FAIL"} }

# all corners and netlists
proc nullor::report {figures corners} {
    variable vz_tolerance
    variable gain_tolerance
    set netlists {}
    foreach row {nullor_vz_vs nullor_rx nullor_rz nullor_cz iz_ix_gain} {
        foreach netlist [values::netlists $figures $row] {
            if {$netlist ni $netlists} { lappend netlists $netlist }
        }
    }

    set lines {}
    set checks {}
    set passed 0
    foreach corner $corners {
        set good 1
        foreach netlist $netlists {
            if {[catch {check $figures $corner $netlist} check]} {
                lappend lines "$corner $netlist: cannot check: $check"
                set good 0
                continue
            }
            lappend checks $check
            dict with check {
                lappend lines [format "%s %s: vz/vs %.7g against %.7g from the nullor, ratio %.7g, %+.2e from 1 (%s, within %g); Iz/Ix %.7g, ratio less Iz/Ix %+.2e (%s, within %g)" \
                    $corner $netlist $measured $predicted $ratio $vz_difference [verdict $vz_pass] $vz_tolerance \
                    $gain $gain_difference [verdict $gain_pass] $gain_tolerance]
                if {!$vz_pass || !$gain_pass} { set good 0 }
            }
        }
        incr passed $good
    }

    if {[llength $checks]} {
        set far [worst $checks vz_difference]
        lappend lines [format "worst against the nullor: ratio %.7g at %s %s" [dict get $far ratio] [dict get $far corner] [dict get $far netlist]]
        set far [worst $checks gain_difference]
        lappend lines [format "worst against Iz/Ix: %+.2e at %s %s" [dict get $far gain_difference] [dict get $far corner] [dict get $far netlist]]
    }
    set failed [expr {[llength $corners] - $passed}]
    lappend lines "nullor: [llength $corners] corners, $passed passed, $failed failed"
    list $lines [expr {$failed == 0}]
}

proc nullor::main {argv} {
    variable root
    set options [dict create -values [file join $root build signoff acamp spec values.csv] \
        -limits [file join $root signoff acamp.limits.toml]]
    if {[llength $argv] % 2} { error "usage: nullor.tcl ?-values FILE? ?-limits FILE?" }
    foreach {key value} $argv {
        if {![dict exists $options $key]} { error "usage: nullor.tcl ?-values FILE? ?-limits FILE?" }
        dict set options $key $value
    }
    set figures [values::load [dict get $options -values]]
    set corners [values::corners [dict get $options -limits]]
    lassign [report $figures $corners] lines good
    puts [join $lines \n]
    return $good
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {nullor::main $argv} good]} {
        puts stderr $good
        exit 1
    }
    exit [expr {$good ? 0 : 1}]
}
