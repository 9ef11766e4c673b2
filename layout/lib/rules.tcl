# SG13G2 layout rules used by the generators, in um (areas in um2)
#
# Values are those of the kit's layout rules document (SG13G2 Layout Rules, the section given
# with each group) as carried in the technology defaults of the kit's KLayout DRC deck.
# A generator asks for a value by its rule name, so every value is written here once.

namespace eval rules {
    variable value
    array set value {
        grid     0.005

        NW.a     0.62
        NW.b     0.62
        NW.c1    0.62
        NW.e1    0.62
        NW.f1    0.62

        Act.a    0.15
        Act.b    0.21

        TGO.a    0.27
        TGO.f    0.86

        Gat.a3   0.45
        Gat.a4   0.40
        Gat.b    0.18
        Gat.b1   0.25
        Gat.c    0.18
        Gat.d    0.07

        pSD.c    0.18
        pSD.d    0.18
        pSD.j1   0.40

        Cnt.a    0.16
        Cnt.b    0.18
        Cnt.c    0.07
        Cnt.d    0.07
        Cnt.e    0.14
        Cnt.f    0.11

        M1.a     0.16
        M1.b     0.18
        M1.c1    0.05
        M1.d     0.09

        V1.a     0.19
        V1.b     0.22
        V1.c     0.01
        V1.c1    0.05

        M2.a     0.20
        M2.b     0.21
        M2.c     0.005
        M2.c1    0.05
        M2.d     0.144

        LU.b     20.0
    }

    # sections of SG13G2 Layout Rules, for messages and the table in the docs
    variable section
    array set section {
        NW 5.1 Act 5.5 TGO 5.7 Gat 5.8 pSD 5.10 Cnt 5.14 M1 5.16 M2 5.17 V1 5.19 LU 7.2
    }

    # model range of the thick-oxide devices (W per finger, L), not a layout rule
    variable device
    array set device {
        sg13_hv_nmos,lmin 0.45
        sg13_hv_pmos,lmin 0.40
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
    return $device($key)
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
