# SG13G2 layout rules used by the generators, in um (areas in um2)
#
# Values are those of the kit's layout rules document, SG13G2 Layout Rules (sections 5.1 NWell,
# 5.3 nBuLay, 5.5 Activ, 5.7 ThickGateOx, 5.8 GatPoly, 5.10 pSD, 5.14 Cont, 5.16 Metal1,
# 5.17 Metal2 and Metal3, 5.19 Via1, 5.20 Via2 and 6.5 nmosi and nmosiHV), as carried in the technology defaults of
# the kit's KLayout DRC deck.
# The SalBlock, EXTBlock and Rppd values come from the sections of those names, which the
# kit checks in its extended rule deck.
# A generator asks for a value by its rule name, so every value is written here once.

namespace eval rules {
    variable value
    array set value {
        grid     0.005

        NW.d     0.31
        NW.d1    0.62
        NW.e     0.24
        NW.e1    0.62
        NW.f     0.24
        NW.f1    0.62

        NBL.e    1.00
        NBL.f    0.50

        nmosi.b  1.24
        nmosi.c  0.39
        nmosi.d  0.62

        Act.b    0.21
        Act.c    0.23

        TGO.a    0.27
        TGO.f    0.86

        Gat.a3   0.45
        Gat.a4   0.40
        Gat.b    0.18
        Gat.b1   0.25
        Gat.c    0.18
        Gat.d    0.07

        pSD.c    0.18
        pSD.c1   0.03
        pSD.j1   0.40

        Cnt.a    0.16
        Cnt.b    0.18
        Cnt.c    0.07
        Cnt.d    0.07
        Cnt.e    0.14
        Cnt.f    0.11

        M1.b     0.18
        M1.c1    0.05
        M1.d     0.09
        M1.e     0.22

        V1.a     0.19
        V1.c1    0.05

        M2.b     0.21
        M2.c1    0.05
        M2.d     0.144

        V2.a     0.19
        V2.c1    0.05

        M3.b     0.21
        M3.c1    0.05

        Mn.e     0.24

        Sal.b    0.42
        Sal.c    0.20

        EXTB.b   0.31
        EXTB.c   0.31

        Rppd.a   0.50
        Rppd.b   0.18
        Rppd.c   0.20
        Rppd.d   0.18
        Rppd.e   0.50
    }

    # range of the thick-oxide device models; the least L is the layout rule
    # rppd units: least width Rppd.a and least body length Rppd.e, upper limits our own
    variable device
    array set device {
        sg13_hv_nmos,lmin Gat.a3
        sg13_hv_pmos,lmin Gat.a4
        lmax              10.0
        wmin              0.30
        wmax              10.0

        rppd,wmin         Rppd.a
        rppd,wmax         10.0
        rppd,lmin         Rppd.e
        rppd,lmax         50.0
    }
}

# least and greatest drawn size of a device, {low high}, for size w or l
proc rules::range {device size} {
    if {$device eq "rppd"} {
        return [list [device rppd,${size}min] [device rppd,${size}max]]
    }
    if {$size eq "l"} {
        return [list [device $device,lmin] [device lmax]]
    }
    return [list [device wmin] [device wmax]]
}

# refuse a W or L outside its device's range; key names the parameter in the message
proc rules::check_size {who key device size value} {
    lassign [range $device $size] low high
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "$who: parameter '$key' = $value um is outside the $device range [format %g $low] um to [format %g $high] um"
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
