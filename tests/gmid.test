# gm/ID tables: the reader, the sweep's failure handling and one ngspice cross-check a device

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root sizing tables.tcl]
source [file join $root sizing gmid.tcl]

set cases [file join $root tests cases]
proc case {name} { file join $::cases $name }

# Run a program; returns its exit status (-1 when it could not start) and output.
proc run_program {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status -1
        lassign [dict get $options -errorcode] kind pid code
        if {$kind eq "CHILDSTATUS"} { set status $code }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

proc near {a b} { expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)} }

set small [gmid::load [case gmid_small.tsv]]
set lower [gmid::load [case gmid_small_lower.tsv]]

# reader errors

test load-missing "a table that is not there" -body {
    gmid::load [case gmid_absent.tsv]
} -returnCodes error -match glob -result "gmid: cannot read table *gmid_absent.tsv"

test load-garbled "a field that is no number names file, line and column" -body {
    gmid::load [case gmid_garbled.tsv]
} -returnCodes error -match glob -result "gmid: *gmid_garbled.tsv line 4: vgs is '0.4x', not a number"

test load-nan "a NaN is no number" -body {
    gmid::load [case gmid_nan.tsv]
} -returnCodes error -match glob -result "gmid: *gmid_nan.tsv line 3: gds is 'nan', not a number"

test load-fields "a row with one field too few" -body {
    gmid::load [case gmid_fields.tsv]
} -returnCodes error -match glob -result "gmid: *gmid_fields.tsv line 5: 10 fields where the header has 11"

test load-no-header "rows without a header line" -body {
    gmid::load [case gmid_noheader.tsv]
} -returnCodes error -match glob -result "gmid: *gmid_noheader.tsv line 2: a row comes before the header line"

test load-unknown-column "a header with a column the tables do not have" -body {
    gmid::load [case gmid_column.tsv]
} -returnCodes error -match glob -result "gmid: *gmid_column.tsv line 2: unknown column 'vth'"

test load-missing-column "a header without ft" -body {
    gmid::load [case gmid_no_ft.tsv]
} -returnCodes error -match glob -result "gmid: *gmid_no_ft.tsv line 2: the header has no column ft"

test load-duplicate "a point given twice" -body {
    gmid::load [case gmid_duplicate.tsv]
} -returnCodes error -match glob -result "gmid: *gmid_duplicate.tsv line 5: l 1 w 2 vds 0.5 vgs 0.2 already stands on line 3"

test load-empty "a file of comments only" -body {
    gmid::load [case gmid_empty.tsv]
} -returnCodes error -match glob -result "gmid: *gmid_empty.tsv has no header line"

test load-name "the handle is named after the file" -body {
    dict get $small name
} -result gmid_small

# lookup errors

test at-l-missing "an l that the table does not have names the lengths it has" -body {
    gmid::at $small 1.5 2 0.5 0.4 id
} -returnCodes error -result "gmid: gmid_small: l 1.5 is not in the table, which has l 1 2"

test at-w-missing "a w that the table does not have at that l" -body {
    gmid::at $small 1 10 0.5 0.4 id
} -returnCodes error -result "gmid: gmid_small: w 10 is not in the table at l 1, which has w 2"

test at-column-unknown "a column that the table does not have" -body {
    gmid::at $small 1 2 0.5 0.4 vth
} -returnCodes error -result "gmid: no column 'vth'; the columns are id, gm, gds, cgg, ft, gm_id, id_w"

test at-garbled "a vgs that is no number" -body {
    gmid::at $small 1 2 0.5 0.4V id
} -returnCodes error -result "gmid: vgs '0.4V' is not a number"

test vgs-garbled "a target that is no number" -body {
    gmid::vgs_for $small 1 2 0.5 gm_id high
} -returnCodes error -result "gmid: gm_id 'high' is not a number"

test at-vgs-top "vgs at the top of the table" -body {
    gmid::at $small 1 2 0.5 0.8 id
} -result 1e-5

test at-vgs-above "vgs just above the top is not extrapolated" -body {
    gmid::at $small 1 2 0.5 0.8001 id
} -returnCodes error -result "gmid: gmid_small: vgs 0.8001 is outside 0.2 to 0.8 at l 1 w 2 vds 0.5"

test at-vgs-bottom "vgs at the bottom of the table" -body {
    gmid::at $small 1 2 0.5 0.2 id
} -result 1e-8

test at-vgs-below "vgs just below the bottom" -body {
    gmid::at $small 1 2 0.5 0.1999 id
} -returnCodes error -result "gmid: gmid_small: vgs 0.1999 is outside 0.2 to 0.8 at l 1 w 2 vds 0.5"

test at-vds-top "vds at the top of the table" -body {
    gmid::at $small 1 2 1.0 0.8 id
} -result 1.2e-5

test at-vds-above "vds just above the top" -body {
    gmid::at $small 1 2 1.0001 0.8 id
} -returnCodes error -result "gmid: gmid_small: vds 1.0001 is outside 0.5 to 1 at l 1 w 2"

test at-vds-below "vds just below the bottom" -body {
    gmid::at $small 1 2 0.4999 0.8 id
} -returnCodes error -result "gmid: gmid_small: vds 0.4999 is outside 0.5 to 1 at l 1 w 2"

# interpolation

test at-vgs-linear "halfway between two vgs points" -body {
    gmid::at $small 1 2 0.5 0.5 gm_id
} -result 20.0

test at-vgs-quarter "a quarter of the way, at the second length" -body {
    near [gmid::at $small 2 2 0.5 0.65 gm_id] 15.5
} -result 1

test at-vds-linear "halfway between two drain voltages, on a vgs point" -body {
    gmid::at $small 1 2 0.75 0.4 gm_id
} -result 26.0

test at-both "between vgs and between vds: the mean of four corners" -body {
    near [gmid::at $small 1 2 0.75 0.3 id_w] 3.025e-8
} -result 1

# vgs for a target

test vgs-strong "gm/ID 22 lies twice on the curve; the branch above the peak is taken" -body {
    near [gmid::vgs_for $small 1 2 0.5 gm_id 22] 0.46
} -result 1

test vgs-middle "gm/ID 20 halfway between vgs 0.4 and 0.6" -body {
    near [gmid::vgs_for $small 1 2 0.5 gm_id 20] 0.5
} -result 1

test vgs-between-vds "gm/ID 11 at a drain voltage between the table's" -body {
    near [gmid::vgs_for $small 1 2 0.75 gm_id 11] 0.7
} -result 1

test vgs-peak "gm/ID at the peak is found at the peak" -body {
    gmid::vgs_for $small 1 2 0.5 gm_id 25
} -result 0.4

test vgs-above-peak "gm/ID just above the peak gives the range" -body {
    gmid::vgs_for $small 1 2 0.5 gm_id 25.001
} -returnCodes error -result "gmid: gmid_small: gm/ID 25.001 is outside 5 to 25 at l 1 w 2 vds 0.5"

test vgs-low-end "gm/ID at the top vgs" -body {
    gmid::vgs_for $small 1 2 0.5 gm_id 5
} -result 0.8

test vgs-below-low-end "gm/ID just below the least the table reaches" -body {
    gmid::vgs_for $small 1 2 0.5 gm_id 4.999
} -returnCodes error -result "gmid: gmid_small: gm/ID 4.999 is outside 5 to 25 at l 1 w 2 vds 0.5"

test vgs-id-w "id_w rises over the whole curve" -body {
    near [gmid::vgs_for $small 1 2 0.5 id_w 2.75e-8] 0.3
} -result 1

test vgs-id-w-above "id_w just above the top" -body {
    gmid::vgs_for $small 1 2 0.5 id_w 5.001e-6
} -returnCodes error -result "gmid: gmid_small: ID/W 5.001e-6 is outside 5e-09 to 5e-06 at l 1 w 2 vds 0.5"

test vgs-id-w-below "id_w just below the bottom" -body {
    gmid::vgs_for $small 1 2 0.5 id_w 4.999e-9
} -returnCodes error -result "gmid: gmid_small: ID/W 4.999e-9 is outside 5e-09 to 5e-06 at l 1 w 2 vds 0.5"

test vgs-round-trip "at the vgs found, the column takes the target" -body {
    set vgs [gmid::vgs_for $small 2 2 0.8 gm_id 12.5]
    near [gmid::at $small 2 2 0.8 $vgs gm_id] 12.5
} -result 1

test vgs-vds-outside "a drain voltage outside the table" -body {
    gmid::vgs_for $small 1 2 1.01 gm_id 10
} -returnCodes error -result "gmid: gmid_small: vds 1.01 is outside 0.5 to 1 at l 1 w 2"

# worst over corners

test worst-max "the greater gm/ID, tables in one order" -body {
    gmid::worst [list $small $lower] 1 2 0.5 0.5 gm_id max
} -result {20.0 gmid_small}

test worst-max-swapped "the greater gm/ID, tables in the other order" -body {
    gmid::worst [list $lower $small] 1 2 0.5 0.5 gm_id max
} -result {20.0 gmid_small}

test worst-min "the smaller gm/ID, tables in one order" -body {
    gmid::worst [list $small $lower] 1 2 0.5 0.5 gm_id min
} -result {18.0 gmid_small_lower}

test worst-min-swapped "the smaller gm/ID, tables in the other order" -body {
    gmid::worst [list $lower $small] 1 2 0.5 0.5 gm_id min
} -result {18.0 gmid_small_lower}

test worst-tie "equal cgg: the first table given wins" -body {
    list [lindex [gmid::worst [list $small $lower] 1 2 0.5 0.5 cgg max] 1] \
        [lindex [gmid::worst [list $lower $small] 1 2 0.5 0.5 cgg max] 1]
} -result {gmid_small gmid_small_lower}

test worst-mode "a mode other than max or min" -body {
    gmid::worst [list $small] 1 2 0.5 0.5 gm_id most
} -returnCodes error -result "gmid: worst takes max or min, not 'most'"

test worst-none "no table" -body {
    gmid::worst {} 1 2 0.5 0.5 gm_id max
} -returnCodes error -result "gmid: worst needs at least one table"

# the sweep's output reader

test raw-names "a whole output file: op parameters come back under their own names" -body {
    set raw [sweep::read_raw [case gmid_raw_good.txt] 3]
    list [dict get $raw version] [lindex [sweep::vector $raw @n.x1.nsg13_hv_nmos\[ide\]] 2] \
        [lindex [sweep::vector $raw @n.x1.nsg13_hv_nmos\[gm\]] 0]
} -result {ngspice-45 1.060000000000000e-11 2.021430845672021e-11}

test raw-vector-missing "a vector that the output does not hold" -body {
    sweep::vector [sweep::read_raw [case gmid_raw_good.txt] 3] i(vm1)
} -returnCodes error -result "the output has no vector i(vm1)"

test raw-short "an output file with a point missing" -body {
    sweep::read_raw [case gmid_raw_short.txt] 3
} -returnCodes error -result "gmid_raw_short.txt is short: 2 of 3 points"

test raw-nan "a NaN in the output" -body {
    sweep::read_raw [case gmid_raw_nan.txt] 3
} -returnCodes error -result {gmid_raw_nan.txt: @n.x1.nsg13_hv_nmos[gm] is nan at point 1}

test raw-missing "no output file" -body {
    sweep::read_raw [case gmid_raw_absent.txt] 3
} -returnCodes error -result "no output file gmid_raw_absent.txt"

# the sweep script's refusals and failed runs

set script [file join $root sizing gmid.tcl]

test sweep-set "a set other than full or ci" -body {
    run_program [info nameofexecutable] $script -set all
} -result {1 {gmid: -set must be full or ci, not 'all'}}

test sweep-jobs "no jobs" -body {
    run_program [info nameofexecutable] $script -jobs 0
} -result {1 {gmid: -jobs must be a whole number of at least 1, not '0'}}

test sweep-option "an unknown option" -body {
    lassign [run_program [info nameofexecutable] $script -corner tt] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {gmid: unknown option '-corner'}}

test sweep-corner-missing "a corner library without mos_fs" -body {
    set dir [scratch gmid_kit]
    set models [file join $dir ihp-sg13g2 libs.tech ngspice models]
    file mkdir $models
    set f [open [file join $models cornerMOShv.lib] w]
    foreach corner {tt ss ff sf} { puts $f ".LIB mos_$corner\n.ENDL mos_$corner" }
    close $f
    lassign [run_program env PDK_ROOT=$dir [info nameofexecutable] $script -out [file join $dir out] -work [file join $dir work]] status output
    list $status [string match "gmid: *cornerMOShv.lib has no section mos_fs" $output]
} -result {1 1}

test sweep-no-ngspice "no ngspice on the PATH" -body {
    set dir [scratch gmid_no_ngspice]
    file mkdir [file join $dir bin]
    run_program env PATH=[file join $dir bin] [info nameofexecutable] $script -set ci \
        -out [file join $dir out] -work [file join $dir work]
} -result {1 {gmid: ngspice is not on the PATH}}

# A stand-in ngspice on the PATH makes each run fail its own way.
proc failed_sweep {name body} {
    set dir [scratch gmid_$name]
    file mkdir [file join $dir bin] [file join $dir out]
    set fake [file join $dir bin ngspice]
    set f [open $fake w]
    puts $f "#!/bin/sh\n$body"
    close $f
    file attributes $fake -permissions 0755
    # a table left from an earlier run must not stand after a failed one
    close [open [file join $dir out sg13_hv_nmos_tt_27.tsv] w]
    lassign [run_program env PATH=[file join $dir bin]:$::env(PATH) [info nameofexecutable] $::script -set ci -jobs 1 \
        -out [file join $dir out] -work [file join $dir work]] status output
    list $status $output [lsort [glob -nocomplain -tails -directory [file join $dir out] *]]
}

test sweep-exit "ngspice exits with status 3: exit 1, the run named, no table" -body {
    lassign [failed_sweep exit "exit 3"] status output tables
    list $status [regexp {gmid: run sg13_hv_nmos_tt_27 failed: ngspice exited with status 3} $output] \
        [regexp {gmid: run sg13_hv_pmos_tt_27 failed} $output] $tables
} -result {1 1 1 {}}

test sweep-no-output "ngspice exits cleanly but writes nothing" -body {
    lassign [failed_sweep silent "exit 0"] status output tables
    list $status [regexp {gmid: run sg13_hv_nmos_tt_27 failed: no output file sweep.raw} $output] $tables
} -result {1 1 {}}

# Cross-check: one operating point of each device in its own ngspice run, against the
# committed table. The drain current comes from the op, gm, gds and cgg from a 1 Hz AC analysis,
# which sees the whole device, overlap capacitances and drain-side currents included.
proc crosscheck {device l w vds vgs} {
    set dir [scratch gmid_crosscheck_$device]
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    file copy [file join $kit .spiceinit] [file join $dir .spiceinit]
    set f [open [file join $dir .spiceinit] a]
    puts $f "\nset num_threads=1"
    close $f
    set f [open [file join $dir point.cir] w]
    puts $f "* $device at one table point
.lib [file join $kit models cornerMOShv.lib] mos_tt
.temp 27
Vg g 0 [expr {$sign * $vgs}] ac 1
Vd d 0 [expr {$sign * $vds}] ac 0
Vm d dx 0
X1 dx g 0 0 $device w=${w}u l=${l}u ng=1
.control
set numdgt=10
op
let id = [expr {$sign}] * i(vm)
print id
ac lin 1 1 1
let gm = real(i(vm))
print gm
let cgg = -imag(i(vg)) / (2 * pi)
print cgg
alter vg acmag = 0
alter vd acmag = 1
ac lin 1 1 1
let gds = real(i(vm))
print gds
.endc
.end"
    close $f
    set here [pwd]
    cd $dir
    set code [catch {exec env PDK=ihp-sg13g2 ngspice -b point.cir 2>@1} output]
    cd $here
    if {$code} { error "ngspice failed on $device: $output" }
    set direct [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(id|gm|gds|cgg) = (\S+)$} $line -> name value]} { dict set direct $name $value }
    }
    set table [gmid::load [file join $::root sizing tables ${device}_tt_27.tsv]]
    set result {}
    foreach column {id gm gds cgg} {
        if {![dict exists $direct $column]} { error "no $column in the output of ngspice: $output" }
        set simulated [dict get $direct $column]
        set tabled [gmid::at $table $l $w $vds $vgs $column]
        set error [expr {($tabled - $simulated) / $simulated * 100}]
        puts [format "cross-check %s l %s w %s vds %s vgs %s: %s table %.6g direct %.10g error %+.4f %%" \
            $device $l $w $vds $vgs $column $tabled $simulated $error]
        lappend result $column [expr {abs($error) < 2.0}]
    }
    return $result
}

test crosscheck-nmos "sg13_hv_nmos at l 1 w 2 vds 1.0 vgs 0.8, tt 27 C: id, gm, gds, cgg within 2 %" -body {
    crosscheck sg13_hv_nmos 1 2 1.0 0.8
} -result {id 1 gm 1 gds 1 cgg 1}

test crosscheck-pmos "sg13_hv_pmos at l 1 w 2 vds 1.0 vgs 1.0, tt 27 C: id, gm, gds, cgg within 2 %" -body {
    crosscheck sg13_hv_pmos 1 2 1.0 1.0
} -result {id 1 gm 1 gds 1 cgg 1}

cleanupTests
