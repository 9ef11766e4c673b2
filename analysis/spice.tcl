# ngspice runs, each in a folder of its own

namespace eval spice {}

# Run a deck in a fresh folder with the kit's .spiceinit. Returns the log text. A failure
# of ngspice itself is an error that starts with who.
proc spice::run {dir deck {who spice}} {
    global env
    file delete -force $dir
    file mkdir $dir
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set f [open [file join $dir deck.spice] w]
    puts $f $deck
    close $f

    set env(PDK) ihp-sg13g2
    set back [pwd]
    cd $dir
    set failed [catch {exec ngspice -b deck.spice >& deck.log} message]
    cd $back
    if {$failed} { error "$who: ngspice failed in $dir: $message" }
    set f [open [file join $dir deck.log]]
    set log [read $f]
    close $f
    return $log
}
