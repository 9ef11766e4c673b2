# Helpers shared by the test files

set root [file normalize [file join [file dirname [info script]] ..]]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# a fresh scratch folder under build/test
proc scratch {name} {
    set dir [file join $::root build test $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# a whole file
proc read_text {file} {
    if {![file readable $file]} { error "no file $file" }
    set f [open $file]
    set text [read $f]
    close $f
    return $text
}

# Run a Tcl script inside batch Magic from the project root; returns what it printed.
proc magic_run {name script} {
    set dir [scratch $name]
    set file [file join $dir run.tcl]
    set f [open $file w]
    puts $f "cd [list $::root]"
    puts $f $script
    puts $f "quit -noprompt"
    close $f
    set code [catch {exec magic -dnull -noconsole -rcfile $::magicrc $file 2>@1} output]
    return $output
}

# lines "RESULT name code written message" from a batch run, as a dict name -> {code written message}
proc results {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[string match "RESULT *" $line]} {
            set fields [string range $line 7 end]
            dict set found [lindex $fields 0] [lrange $fields 1 end]
        }
    }
    return $found
}

# Devices of a Magic .ext file, left to right: a list of {x gate terminals w_um l_um}
proc ext_devices {file} {
    set f [open $file]
    set text [read $f]
    close $f
    set unit ""
    set devices {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "scale"} {
            # third scale field is the length unit in centimicrons
            set unit [expr {[lindex $line 3] * 0.01}]
        }
        if {[lindex $line 0] ne "device"} continue
        if {$unit eq ""} { error "ext_devices: no scale line before the devices in $file" }
        set x [lindex $line 3]
        set l ""
        set w ""
        foreach field [lrange $line 7 8] {
            regexp {^l=(\d+)$} $field -> l
            regexp {^w=(\d+)$} $field -> w
        }
        if {$l eq "" || $w eq ""} { error "ext_devices: unparsed device line '$line'" }
        set gate [lindex $line 10]
        set terms [list [lindex $line 13] [lindex $line 16]]
        lappend devices [list $x $gate $terms [expr {$w * $unit}] [expr {$l * $unit}]]
    }
    return [lsort -integer -index 0 $devices]
}
