# Primitive parameters of the conveyor's layout, taken from the sizes file and nowhere else

source [file join [file dirname [file normalize [info script]]] .. .. sizing sizes.tcl]

namespace eval ccii_layout {}

# A dict of generator calls: name -> {kind params}. The mirrors to Z take separate reference
# and output widths, so a cut of one output width is drawn as it stands in the file.
proc ccii_layout::params {file} {
    set sizes [dict get [sizes::read $file] sizes]
    set result [dict create]
    foreach {name reference output} {z_mirror_n MN7 MN8 z_mirror_p MP7 MP8} {
        set ref [dict get $sizes $reference]
        set out [dict get $sizes $output]
        if {[dict get $ref l] != [dict get $out l] || [dict get $ref nf] != [dict get $out nf]} {
            error "ccii_layout: $reference and $output differ in length or fingers, so they are no 1:1 mirror"
        }
        dict set result $name [list mirror [dict create device [dict get $ref model] \
            wref [dict get $ref w] wout [dict get $out w] l [dict get $ref l] \
            fingers [dict get $ref nf] ratio 1 pattern row dummies 1]]
    }
    dict for {name size} $sizes {
        if {$name in {MN7 MN8 MP7 MP8}} continue
        dict set result $name [list fingers [dict create device [dict get $size model] \
            w [dict get $size w] l [dict get $size l] fingers [dict get $size nf]]]
    }
    return $result
}
