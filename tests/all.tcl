#!/usr/bin/env tclsh
# Runs every tests/*.test file. A failure whose test name stands in signoff/pending as
# own:tests:NAME is a listed miss; any other failure makes the run fail.

package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build test]
set log [file join $root build test tcltest.out]
file delete $log

tcltest::configure -testdir $here -singleproc 1 -outfile $log {*}$argv
tcltest::runAllTests

set f [open $log]
set text [read $f]
close $f
puts -nonewline $text

set listed {}
set f [open [file join $root signoff pending]]
foreach line [split [read $f] \n] {
    if {[regexp {^own:tests:(\S+)} $line -> name]} { lappend listed $name }
}
close $f

set failed {}
foreach line [split $text \n] {
    if {[regexp {^==== (\S+) FAILED$} $line -> name]} { lappend failed $name }
}
set failed [lsort -unique $failed]
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped nfailed]} {
    puts "unit tests: no totals found in the tcltest output"
    exit 1
}
if {[regexp {Test files exiting with errors|Error in} $text]} {
    puts "unit tests: a test file did not run to its end"
    exit 1
}
set misses [lmap name $failed { expr {$name in $listed ? $name : [continue]} }]
set unlisted [lmap name $failed { expr {$name in $listed ? [continue] : $name} }]
puts "unit tests: $passed passed, $nfailed failed, $skipped skipped; listed misses: [llength $misses] [join $misses { }]"
if {[llength $unlisted] || $nfailed != [llength $failed] || $skipped} {
    puts "unit tests: FAIL [join $unlisted { }]"
    exit 1
}
exit 0
