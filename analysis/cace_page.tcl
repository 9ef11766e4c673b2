#!/usr/bin/env tclsh
# Writes the conveyor's datasheet from the CACE results on the schematic and the extracted netlist

package require csv

namespace eval cace_page {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    variable columns {schematic Schematic rcx Extracted}

    # display unit: suffix, scale and significant digits
    variable units {
        V/V     {V/V 1 5}
        A/A     {A/A 1 5}
        MHz     {MHz 1e6 4}
        mV      {mV 1e-3 4}
        Ohm     {Ohm 1 4}
        nA      {nA 1e-9 4}
        uA      {uA 1e-6 4}
        nV/rtHz {nV/sqrt(Hz) 1e-9 4}
        uVrms   {uVrms 1e-6 4}
        dB      {dB 1 4}
        nA/V    {nA/V 1e-9 4}
        %       {% 0.01 4}
    }

    # Figures at the corners: parameter, result, title, the figure of their rows in the
    # specification ("" where no row bounds it), the rows' unit and the display unit
    variable figures {
        vx_vy_gain     gain_1k     "Vx/Vy gain at 1 kHz"                       vxvy.gain_1k       V/V    V/V
        vx_vy_gain     gain_dc     "Vx/Vy gain at DC, Y at mid-rail"           ""                 V/V    V/V
        vx_vy_gain     bw          "-3 dB bandwidth of Vx/Vy"                  vxvy.bw            Hz     MHz
        vx_vy_gain     offset      "Systematic offset Vx - Vy"                 ""                 V      mV
        vx_vy_gain     offset_abs  "Systematic offset |Vx - Vy|"               vxvy.offset_abs    V      mV
        rx             rx_1k       "Rx at 1 kHz"                               rx.rx_1k           Ohm    Ohm
        rx             rx_slope    "Rx from three held X currents"             rx.rx_slope        Ohm    Ohm
        iz_ix_gain     gain_1k     "Iz/Ix gain at 1 kHz"                       izix.gain_1k       A/A    A/A
        iz_ix_gain     gain_dc     "Iz/Ix gain at DC"                          ""                 A/A    A/A
        iz_ix_gain     bw          "-3 dB bandwidth of Iz/Ix"                  izix.bw            Hz     MHz
        iz_ix_gain     iz_offset   "Z current at zero X current"               ""                 A      nA
        supply_current idd         "Supply current"                            supply.idd         A      uA
        noise          vn_1k       "Input-referred noise density at 1 kHz"     noise.vn_1k        V/rtHz nV/rtHz
        noise          vn_band     "Input-referred noise, 0.5 Hz to 150 Hz"    noise.vn_band      V      uVrms
        noise_half     vn_half     "Noise of the amplifier half circuit, 0.05 Hz to 150 Hz" noise_half.vn_half V uVrms
        psrr           psrr_50     "Rejection from VDD to X at 50 Hz"          psrr.psrr_50       dB     dB
        psrr           psrr_1k     "Rejection from VDD to X at 1 kHz"          psrr.psrr_1k       dB     dB
        psrr           psrr_vss_50 "Rejection from VSS to X at 50 Hz"          psrr.psrr_vss_50   dB     dB
        psrr           psrr_vss_1k "Rejection from VSS to X at 1 kHz"          ""                 dB     dB
        psrr           psrr_z_50   "Current into Z per volt of VDD at 50 Hz"   psrr.psrr_z_50     A/V    nA/V
    }

    # Monte Carlo: parameter, sigma result, title, figure and statistic of its rows, unit,
    # display unit, then the per-sample result with its title and display unit
    variable samples {
        offset_mc offset_sigma "sigma(Vx - Vy)"               vxvy.offset  sigma      V  mV offset  "Vx - Vy"        mV
        iz_ix_mc  iz_ix_sigma  "sigma(Iz/Ix) over its mean"   izix.gain_1k sigma/mean 1  %  gain_1k "Iz/Ix at 1 kHz" A/A
    }

    variable plots {
        vx_vy          "Vx against Vy"
        iz_ix          "Iz against Ix"
        vx_vy_ac       "Gain and phase of Vx/Vy"
        iz_ix_ac       "Gain and phase of Iz/Ix"
        zx             "Impedance at X"
        zz             "Impedance at Z"
        noise_density  "Input-referred noise density"
        psrr           "Rejection from VDD and VSS to X"
        mc_offset      "Monte Carlo offset Vx - Vy"
        mc_iz_ix       "Monte Carlo Iz/Ix"
    }
}
source [file join $cace_page::here cace.tcl]

# Results

# The corners of the limits files as a dict name -> {process res temp vdd}, in their order
proc cace_page::corners {files} {
    set corners [dict create]
    foreach table [values::corner_tables $files] {
        set keys [dict get $table keys]
        set name [dict get $keys name]
        foreach key {process res temp vdd} {
            if {![dict exists $keys $key]} { error "corner $name in [dict get $table file] has no $key" }
        }
        foreach key {temp vdd} {
            if {![cace::number [dict get $keys $key]]} { error "corner $name in [dict get $table file]: $key is not a number" }
        }
        dict set corners $name [dict create process [dict get $keys process] res [dict get $keys res] \
            temp [dict get $keys temp] vdd [expr {double([dict get $keys vdd])}]]
    }
    return $corners
}

# the kind of every known parameter and result: corner, supply, sample or sigma
proc cace_page::known {} {
    variable figures
    variable samples
    set known [dict create]
    foreach {parameter result title figure unit shown} $figures {
        dict set known [list $parameter $result] corner
        dict set known [list ${parameter}_vdd $result] supply
    }
    foreach {parameter sigma title figure statistic unit shown result sample_title sample_shown} $samples {
        dict set known [list $parameter $sigma] sigma
        dict set known [list $parameter $result] sample
    }
    return $known
}

# The figures of the results files as a dict {source parameter result corner vdd iteration}
# -> value. Each file holds the figures of one netlist, and no netlist comes from two files.
proc cace_page::load {files corners} {
    variable columns
    set known [known]
    set figures [dict create]
    set origin [dict create]
    foreach file $files {
        set name [before_after::shown $file]
        set found [cace::load_results $file]
        set sources [lsort -unique [lmap key [dict keys $found] { lindex $key 0 }]]
        if {[llength $sources] != 1} { error "$name holds the figures of [join $sources { and }], not of one netlist" }
        set source [lindex $sources 0]
        if {[dict exists $origin $source]} { error "$name and [dict get $origin $source] both hold the $source figures" }
        dict set origin $source $name

        dict for {key value} $found {
            lassign $key source parameter result corner vdd iteration
            set where "$name, $parameter $result at $corner"
            if {![dict exists $known [list $parameter $result]]} { error "$name: unknown figure $parameter $result" }
            set kind [dict get $known [list $parameter $result]]
            if {![dict exists $corners $corner]} { error "$where: '$corner' is no corner of the specification" }
            if {$kind ne "supply" && $vdd != [dict get $corners $corner vdd]} {
                error "$where: vdd $vdd V, not the corner's [dict get $corners $corner vdd] V"
            }
            if {$kind eq "sample" && $iteration eq ""} { error "$where: no sample number" }
            if {$kind ne "sample" && $iteration ne ""} { error "$where: the sample number '$iteration'" }
            dict set figures $key $value
        }
    }
    foreach source [dict keys $columns] {
        if {![dict exists $origin $source]} { error "no results file holds the $source figures" }
    }
    return $figures
}

# a figure or "" when it was not measured
proc cace_page::at {figures source parameter result corner vdd {iteration ""}} {
    set key [list $source $parameter $result $corner $vdd $iteration]
    expr {[dict exists $figures $key] ? [dict get $figures $key] : ""}
}

# Points of the corner tables: each corner at its own supply, then every supply point that a
# _vdd figure names, as a list of {label suffix corner vdd}
proc cace_page::points {figures corners} {
    set points {}
    dict for {corner conditions} $corners {
        lappend points [list $corner "" $corner [dict get $conditions vdd]]
    }
    set supplies {}
    foreach key [dict keys $figures] {
        lassign $key source parameter result corner vdd
        if {[string match *_vdd $parameter]} { lappend supplies [list [lsearch [dict keys $corners] $corner] $vdd $corner] }
    }
    set supplies [lsort -index 0 -integer [lsort -index 1 -real [lsort -unique $supplies]]]
    foreach supply $supplies {
        lassign $supply index vdd corner
        lappend points [list "$corner at [format %.1f $vdd] V" _vdd $corner $vdd]
    }
    return $points
}

# the corner and supply of the Monte Carlo as {corner vdd}, or "" when no netlist has one
proc cace_page::sample_place {figures} {
    variable samples
    set parameters [lmap {parameter sigma title figure statistic unit shown result sample_title sample_shown} $samples { set parameter }]
    set places {}
    foreach key [dict keys $figures] {
        lassign $key source parameter result corner vdd
        if {$parameter in $parameters} { lappend places [list $corner $vdd] }
    }
    set places [lsort -unique $places]
    if {[llength $places] > 1} {
        error "the Monte Carlo figures stand at [join [lmap place $places { format "%s %.1f V" {*}$place }] {, }], not at one corner"
    }
    lindex $places 0
}

# Rows

# The rows with one figure, as their specs. Rows judged on the Monte Carlo carry a
# statistic and are kept apart from those judged at each corner.
proc cace_page::rows_of {rows figure statistic unit} {
    set found {}
    foreach row $rows {
        set spec [lindex $row 0]
        if {[dict get $spec figure] ne $figure} continue
        set row_statistic [expr {[dict exists $spec statistic] ? [dict get $spec statistic] : ""}]
        if {$row_statistic ne $statistic} continue
        if {$statistic eq "" && [dict exists $spec samples]} continue
        set row_unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : "1"}]
        if {$row_unit ne $unit} {
            error "row [dict get $spec name] is in $row_unit, but the datasheet reads its figure in $unit"
        }
        lappend found $spec
    }
    return $found
}

proc cace_page::bounded {spec} {
    expr {[dict exists $spec min] || [dict exists $spec max]}
}

proc cace_page::kind {spec} {
    if {![bounded $spec]} { return "no bound" }
    if {[dict exists $spec stretch] && [dict get $spec stretch]} { return stretch }
    return binding
}

# A row with a corner list holds only at those corners. The others hold at every corner and
# are also applied at the supply points, which sign-off does not judge.
proc cace_page::holds {spec point} {
    lassign $point label suffix corner
    if {![dict exists $spec corners]} { return 1 }
    expr {$suffix eq "" && $corner in [dict get $spec corners]}
}

# Formatting

# A figure in its display unit. It gets more digits where the rounded figure would fall on
# the other side of a limit than the figure itself, so that no cell reads the limit and missed.
proc cace_page::text {value shown {spec ""}} {
    variable units
    lassign [dict get $units $shown] suffix scale digits
    set scaled [expr {$value / $scale}]
    while 1 {
        set rounded [expr {double([format %.${digits}g $scaled])}]
        if {$spec eq "" || ![bounded $spec] || $digits >= 15
            || ([results::margin $spec $value] >= 0) == ([results::margin $spec [expr {$rounded * $scale}]] >= 0)} break
        incr digits
    }
    if {$rounded == 0} { return "0 $suffix" }
    set exponent [expr {int(floor(log10(abs($rounded))))}]
    set decimals [expr {max(0, $digits - 1 - $exponent)}]
    return "[format %.${decimals}f $rounded] $suffix"
}

# a limit in the display unit, without trailing zeros
proc cace_page::limit {spec shown} {
    variable units
    lassign [dict get $units $shown] suffix scale
    set parts {}
    foreach key {min max} {
        if {[dict exists $spec $key]} { lappend parts [format %.6g [expr {[dict get $spec $key] / $scale}]] } else { lappend parts "" }
    }
    lassign $parts low high
    if {$low ne "" && $high ne ""} { return "$low to $high $suffix" }
    if {$low ne ""} { return "at least $low $suffix" }
    if {$high ne ""} { return "at most $high $suffix" }
    return none
}

proc cace_page::verdict {spec value} {
    if {$value eq ""} { return "not measured" }
    expr {[results::margin $spec $value] >= 0 ? "met" : "missed"}
}

proc cace_page::cell {value shown {spec ""}} {
    if {$value eq ""} { return "not measured" }
    text $value $shown $spec
}

# Tables

# One table of a figure over the points, and the binding rows it finds missed as a list
# of {row point source}
proc cace_page::corner_table {figures points parameter result title specs shown} {
    variable columns
    set missed {}
    set lines [list "" "### $title" ""]
    set names [lmap spec $specs { dict get $spec name }]
    set judged [lmap spec $specs { expr {[bounded $spec] ? $spec : [continue]} }]

    if {![llength $judged]} {
        if {[llength $names]} {
            set rows [join [lmap name $names { string cat "`$name`" }] { and }]
            lappend lines "Result `$result` of `$parameter`. The row $rows has no bound." ""
        } else {
            lappend lines "Result `$result` of `$parameter`. No row bounds this figure." ""
        }
        lappend lines "| Corner | Schematic | Extracted |" "|---|---|---|"
        foreach point $points {
            lassign $point label suffix corner vdd
            set cells [list $label]
            foreach source [dict keys $columns] {
                lappend cells [cell [at $figures $source $parameter$suffix $result $corner $vdd] $shown]
            }
            lappend lines "| [join $cells { | }] |"
        }
        return [list $lines $missed]
    }

    set rows [join [lmap name $names { string cat "`$name`" }] { and }]
    lappend lines "Result `$result` of `$parameter`, judged against the [expr {[llength $names] == 1 ? "row" : "rows"}] $rows." ""
    lappend lines "| Corner | Schematic | Extracted | Limit | Row | Kind | Schematic verdict | Extracted verdict |" \
        "|---|---|---|---|---|---|---|---|"
    foreach point $points {
        lassign $point label suffix corner vdd
        set values [lmap source [dict keys $columns] { at $figures $source $parameter$suffix $result $corner $vdd }]
        set holding [lmap spec $specs { expr {[holds $spec $point] ? $spec : [continue]} }]
        if {![llength $holding]} {
            set cells [list $label {*}[lmap value $values { cell $value $shown }] none none "no row" "" ""]
            lappend lines "| [join $cells { | }] |"
            continue
        }
        foreach spec $holding {
            set cells [list $label {*}[lmap value $values { cell $value $shown $spec }] \
                [limit $spec $shown] "`[dict get $spec name]`" [kind $spec]]
            foreach value $values source [dict keys $columns] {
                if {![bounded $spec]} {
                    lappend cells ""
                    continue
                }
                set word [verdict $spec $value]
                lappend cells $word
                if {$word eq "missed" && [kind $spec] eq "binding"} { lappend missed [list [dict get $spec name] $label $source] }
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    list $lines $missed
}

# The Monte Carlo tables: count and mean of each sampled figure, then the sigmas against
# their rows. A sigma of fewer samples than its row asks for, or at a corner outside the
# row's, is not judged.
proc cace_page::sample_tables {figures entries place} {
    variable columns
    set missed {}
    set lines [list "" "## Monte Carlo" ""]
    if {$place eq ""} {
        lappend lines "Neither netlist has Monte Carlo figures." ""
        set place {"" ""}
    }
    lassign $place corner vdd

    lappend lines "| Figure | Samples, schematic | Mean, schematic | Samples, extracted | Mean, extracted |" "|---|---|---|---|---|"
    set counts [dict create]
    foreach {parameter sigma title figure statistic unit shown result sample_title sample_shown specs} $entries {
        set cells [list $sample_title]
        foreach source [dict keys $columns] {
            set values [dict values [dict filter $figures script {key value} {
                expr {[lrange $key 0 2] eq [list $source $parameter $result]}
            }]]
            dict set counts $parameter $source [llength $values]
            if {[llength $values]} {
                lappend cells [llength $values] [text [expr {[tcl::mathop::+ {*}$values] / [llength $values]}] $sample_shown]
            } else {
                lappend cells 0 "not measured"
            }
        }
        lappend lines "| [join $cells { | }] |"
    }

    lappend lines "" "| Figure | Schematic | Extracted | Limit | Row | Kind | Schematic verdict | Extracted verdict |" \
        "|---|---|---|---|---|---|---|---|"
    foreach {parameter sigma title figure statistic unit shown result sample_title sample_shown specs} $entries {
        set values [lmap source [dict keys $columns] { at $figures $source $parameter $sigma $corner $vdd }]
        foreach spec $specs {
            set cells [list $title {*}[lmap value $values { cell $value $shown $spec }] \
                [limit $spec $shown] "`[dict get $spec name]`" [kind $spec]]
            foreach value $values source [dict keys $columns] {
                set count [dict get $counts $parameter $source]
                if {![bounded $spec]} {
                    set word ""
                } elseif {$value eq ""} {
                    set word "not measured"
                } elseif {[dict exists $spec corners] && $corner ni [dict get $spec corners]} {
                    set word "not judged, the row holds at [join [dict get $spec corners] {, }]"
                } elseif {[dict exists $spec samples] && $count < [dict get $spec samples]} {
                    set word "not judged, $count of [format %.0f [dict get $spec samples]] samples"
                } else {
                    set word [verdict $spec $value]
                }
                lappend cells $word
                if {$word eq "missed" && [kind $spec] eq "binding"} { lappend missed [list [dict get $spec name] "$corner (Monte Carlo)" $source] }
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    list $lines $missed
}

# Page

# a, b and c
proc cace_page::series {items} {
    if {[llength $items] < 3} { return [join $items " and "] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# The corner groups, supply points and rules of the rows. Rows with a corner list are
# named from the specification, so the text follows it.
proc cace_page::conditions {corners points place listed} {
    set lines [list "" "## Conditions" ""]
    set groups [dict create]
    dict for {corner keys} $corners {
        dict lappend groups [list [dict get $keys process] [dict get $keys res] [format %.1f [dict get $keys vdd]]] [dict get $keys temp]
    }
    lappend lines "Every figure is simulated at the [dict size $corners] corners of the specification, each MOS corner\
        with the rppd corner that moves with its speed." ""
    lappend lines "| MOS corner | rppd corner | Temperatures (C) | VDD (V) |" "|---|---|---|---|"
    dict for {group temperatures} $groups {
        lassign $group process res vdd
        lappend lines "| $process | $res | [join [lsort -real $temperatures] {, }] | $vdd |"
    }

    set supplies [lmap point $points { expr {[lindex $point 1] eq "_vdd" ? [lindex $point 0] : [continue]} }]
    set sentences {}
    if {[llength $supplies]} {
        lappend sentences "The corner tables also hold the supply points [join $supplies { and }]."
    } else {
        lappend sentences "No figure was simulated at a supply point."
    }
    if {$place ne ""} {
        lappend sentences "The Monte Carlo runs at [lindex $place 0] and [format %.1f [lindex $place 1]] V."
    }
    lappend lines "" [join $sentences " "]

    set groups [dict create]
    foreach spec $listed {
        dict lappend groups [join [dict get $spec corners] {, }] [dict get $spec name]
    }
    set parts [lmap {where names} $groups { string cat [series $names] " at " $where }]
    set rule "A row with a corner list holds only at those corners"
    if {[llength $parts]} { append rule " ([join $parts {; }])" }
    lappend lines "" "Each table names the rows of the specification, or our own rows of the sign-off\
        configuration, that bear on its figure. $rule. The other rows hold at every corner, and we also apply them at the supply points, which sign-off does not judge.\
        Binding rows are those that sign-off holds. Stretch rows are goals that sign-off does not judge, and a\
        missed one stands in the list of open items."
    return $lines
}

proc cace_page::include_file {file} {
    if {![file readable $file]} { error "no included file $file" }
    set f [open $file]
    set text [string trim [read $f]]
    close $f
    if {$text eq ""} { error "the included file [before_after::shown $file] is empty" }
    list "" {*}[split $text \n]
}

proc cace_page::page {options} {
    variable figures
    variable samples
    variable plots

    set config [dict get $options -config]
    set files [list [before_after::include $config] $config]
    set named [join [lmap file $files { file tail $file }] { or }]
    set corners [corners $files]
    set rows [before_after::rows $config]
    set data [load [dict get $options -results] $corners]
    set points [points $data $corners]
    set place [sample_place $data]

    # rows of each figure
    set found [dict create]
    foreach {parameter result title figure unit shown} $figures {
        set specs [expr {$figure eq "" ? {} : [rows_of $rows $figure "" $unit]}]
        if {$figure ne "" && ![llength $specs]} { error "$parameter $result: no row of $named has the figure $figure" }
        dict set found $parameter $result $specs
    }
    set entries {}
    foreach {parameter sigma title figure statistic unit shown result sample_title sample_shown} $samples {
        set specs [rows_of $rows $figure $statistic $unit]
        if {![llength $specs]} { error "$parameter $sigma: no row of $named has the figure $figure with the statistic $statistic" }
        dict set found $parameter $sigma $specs
        lappend entries $parameter $sigma $title $figure $statistic $unit $shown $result $sample_title $sample_shown $specs
    }
    set listed {}
    dict for {parameter results} $found {
        dict for {result specs} $results {
            foreach spec $specs {
                if {[dict exists $spec corners] && $spec ni $listed} { lappend listed $spec }
            }
        }
    }

    set lines [list "<!-- Generated by analysis/cace_page.tcl under `make datasheet`. Do not edit this file. -->" \
        "" "# CCII+ current conveyor" ""]
    lappend lines "The conveyor copies the voltage on Y onto X and conveys the current forced into X to Z with the\
        same sense (CCII+). A class-AB follower, four transistors from Y to X, sets X, and two low-voltage cascode\
        mirrors copy the drain currents of its output pair to Z. A constant-gm reference biases the whole cell.\
        Every device is an SG13G2 thick-oxide MOS (sg13_hv_nmos, sg13_hv_pmos) or an rppd resistor, and the cell\
        runs from 3.3 V. The design note The CCII+ conveyor describes it."
    lappend lines "" "| Pin | Direction | Function |" "|---|---|---|" \
        "| VDD | supply | 3.3 V |" \
        "| VSS | supply | 0 V and the substrate |" \
        "| Y | input | high-impedance voltage input, biased near 1.65 V by the user |" \
        "| X | input/output | follows Y, low-impedance current input |" \
        "| Z | output | high-impedance current output, iz = +ix |"
    lappend lines {*}[conditions $corners $points $place $listed]

    set sources [lmap file [dict get $options -results] { string cat "`" [before_after::shown $file] "`" }]
    lappend lines "" "## Figures at the corners" "" \
        "The figures come from the CACE datasheet of the conveyor, run by `make datasheet`[expr {[dict get $options -run] eq "" ? "" : " at [dict get $options -run]"}] on the schematic netlist\
        and on the RC-extracted layout, and are read from [join $sources { and }]."

    set missed {}
    set count 0
    foreach {parameter result title figure unit shown} $figures {
        lassign [corner_table $data $points $parameter $result $title [dict get $found $parameter $result] $shown] table misses
        lappend lines {*}$table
        lappend missed {*}$misses
        incr count
    }
    lassign [sample_tables $data $entries $place] table misses
    lappend lines {*}$table
    lappend missed {*}$misses

    # the plots, which plots.py writes beside the page
    set folder [file join [file dirname [dict get $options -out]] plots]
    lappend lines "" "## Plots" "" "The curves are at tt_27 and 3.3 V, with the schematic and the extracted netlist in\
        each plot, and the histograms show every Monte Carlo sample. cace/scripts/plots.py draws them from the\
        curve files of the same runs."
    foreach {name title} $plots {
        set file [file join $folder $name.png]
        if {![file readable $file]} { error "no plot [before_after::shown $file]" }
        set f [open $file rb]
        set signature [read $f 8]
        close $f
        if {$signature ne "\x89PNG\r\n\x1a\n"} { error "the plot [before_after::shown $file] is not a PNG file" }
        lappend lines "" "!\[$title\](plots/$name.png)"
    }

    foreach file [dict get $options -mc] { lappend lines {*}[include_file $file] }
    if {[dict get $options -compare] ne ""} { lappend lines {*}[include_file [dict get $options -compare]] }
    lappend lines ""
    list [join $lines \n] $count $missed
}

proc cace_page::main {argv} {
    set usage "usage: cace_page.tcl -results FILE -results FILE -config FILE ?-mc FILE ...? ?-compare FILE? ?-run TEXT? -out FILE"
    set options [dict create -results {} -config "" -mc {} -compare "" -run "" -out ""]
    if {[llength $argv] % 2} { error $usage }
    foreach {key value} $argv {
        if {![dict exists $options $key] || $value eq ""} { error $usage }
        if {$key in {-results -mc}} {
            dict lappend options $key $value
        } else {
            dict set options $key $value
        }
    }
    foreach key {-config -out} {
        if {[dict get $options $key] eq ""} { error $usage }
    }
    if {![llength [dict get $options -results]]} { error $usage }

    lassign [page $options] text count missed
    set out [dict get $options -out]
    results::write_file $out $text

    foreach entry $missed {
        lassign $entry row point source
        puts "cace_page: binding row $row missed at $point on the $source netlist"
    }
    puts "cace_page: $count corner tables, [llength $missed] binding figures missed, written into [before_after::shown $out]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cace_page::main $argv} message]} {
        puts "cace_page: FAIL, $message"
        exit 1
    }
    exit 0
}
