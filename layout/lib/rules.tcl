# SG13G2 layout rules used by the generators, in um (areas in um2)
#
# Values are those of the kit's layout rules document, SG13G2 Layout Rules (sections 5.1 NWell,
# 5.5 Activ, 5.7 ThickGateOx, 5.8 GatPoly, 5.10 pSD, 5.14 Cont, 5.16 Metal1, 5.17 Metal2 and
# 5.19 Via1), as carried in the technology defaults of the kit's KLayout DRC deck.
# A generator asks for a value by its rule name, so every value is written here once.

namespace eval rules {
    variable value
    array set value {
        grid     0.005

        NW.e1    0.62
        NW.f1    0.62

        Act.b    0.21

        TGO.a    0.27
        TGO.f    0.86

        Gat.a3   0.45
        Gat.a4   0.40
        Gat.b    0.18
        Gat.b1   0.25
        Gat.c    0.18

        pSD.c    0.18

        Cnt.a    0.16
        Cnt.c    0.07
        Cnt.d    0.07
        Cnt.e    0.14
        Cnt.f    0.11

        M1.b     0.18
        M1.c1    0.05

        V1.a     0.19
        V1.c1    0.05

        M2.b     0.21
        M2.c1    0.05
    }

    # range of the thick-oxide device models; the least L is the layout rule
    variable device
    array set device {
        sg13_hv_nmos,lmin Gat.a3
        sg13_hv_pmos,lmin Gat.a4
        lmax              10.0
        wmin              0.30
        wmax              10.0
    }
}

proc rules::get {name} {
    variable value
    if {![info exists value($name)]} {
        error "rules: no rule named '$name' in the rule table"
    }
    return $value($name)
}

proc rules::device {key} {
    variable device
    if {![info exists device($key)]} {
        error "rules: no device limit named '$key'"
    }
    set value $device($key)
    if {![string is double -strict $value]} {
        set value [get $value]
    }
    return $value
}

# snap up to the drawing grid
proc rules::snap {x} {
    set grid [get grid]
    return [expr {round(ceil($x / $grid - 1e-6)) * $grid}]
}

proc rules::on_grid {x} {
    set grid [get grid]
    return [expr {abs($x / $grid - round($x / $grid)) < 1e-6}]
}

proc rule {name} { rules::get $name }
