# ACAMP xschem settings: the kit's, our own symbols, and the sizes that schematics read
# through tcleval(). ACAMP_SIZES names another sizes file (trials and planted faults).

set acamp_dir [file dirname [file normalize [info script]]]
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$acamp_dir
source [file join $acamp_dir .. sizing sizes.tcl]

proc acamp_sizes {} {
    global env acamp_dir acamp_sizes_cache
    if {[info exists env(ACAMP_SIZES)] && $env(ACAMP_SIZES) ne ""} {
        set file $env(ACAMP_SIZES)
    } else {
        set file [file join $acamp_dir .. sizing ccii_sizes.tcl]
    }
    if {![info exists acamp_sizes_cache]} { set acamp_sizes_cache [sizes::read $file] }
    return $acamp_sizes_cache
}

# total width, length and finger count of a device, as netlist values
proc ccii_w {name} {
    set size [dict get [acamp_sizes] sizes $name]
    return [format %.6gu [expr {[dict get $size w] * [dict get $size nf]}]]
}
proc ccii_l {name} { return [dict get [acamp_sizes] sizes $name l]u }
proc ccii_ng {name} { return [dict get [acamp_sizes] sizes $name nf] }

# one rppd unit of R_B
proc ccii_rb {key} { return [dict get [acamp_sizes] rb $key]u }
proc ccii_res {name key} { return [dict get [acamp_sizes] resistors $name $key]u }

# netlists and simulator output of the Netlist and Simulate buttons
set netlist_dir [file normalize [file join $acamp_dir .. build simulations]]
file mkdir $netlist_dir

# Simulate starts ngspice in netlist_dir, which therefore gets the kit's .spiceinit. The copy
# goes through a temporary name, so that a run from another xschem never reads half a file.
proc acamp_spiceinit {} {
    global env netlist_dir
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set copy [file join $netlist_dir .spiceinit]
    set f [open $kit]
    set text [read $f]
    close $f
    if {[file exists $copy]} {
        set f [open $copy]
        set old [read $f]
        close $f
        if {$old eq $text} return
    }
    set temporary $copy.[pid]
    set f [open $temporary w]
    puts -nonewline $f $text
    close $f
    file rename -force $temporary $copy
}
acamp_spiceinit
