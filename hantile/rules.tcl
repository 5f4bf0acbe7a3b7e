# SG13G2 rule values in um, named as in "SG13G2 Layout Rules" (Rev. 0.4)

namespace eval hantile::rules {
    variable values [dict create \
        grid       0.005 \
        NW.a       0.62  \
        NW.c       0.31  \
        NW.d       0.31  \
        NW.e       0.24  \
        NW.f       0.24  \
        NBL.a      1.00  \
        NBL.f      0.50  \
        Act.a      0.15  \
        Act.b      0.21  \
        Act.c      0.23  \
        Act.d      0.122 \
        Gat.a      0.13  \
        Gat.b      0.18  \
        Gat.c      0.18  \
        Gat.d      0.07  \
        pSD.c      0.18  \
        pSD.c1     0.03  \
        pSD.d      0.18  \
        pSD.j      0.30  \
        pSD.k      0.25  \
        Cnt.a      0.16  \
        Cnt.b      0.18  \
        Cnt.c      0.07  \
        Cnt.d      0.07  \
        Cnt.e      0.14  \
        Cnt.f      0.11  \
        M1.a       0.16  \
        M1.b       0.18  \
        M1.c1      0.05  \
        M1.d       0.09  \
        M1.e.width 0.30  \
        Mn.a       0.20  \
        Mn.b       0.21  \
        Mn.c1      0.05  \
        Mn.d       0.144 \
        V1.a       0.19  \
        V1.b       0.22  \
        V1.b1      0.29  \
        V1.c1      0.05  \
        Vn.a       0.19  \
        Vn.b       0.22  \
        Vn.b1      0.29  \
        Vn.c1      0.05  \
        TV1.a      0.42  \
        TV1.b      0.42  \
        TV1.c      0.10  \
        TV1.d      0.42  \
        nmosi.b    1.24  \
        nmosi.c    0.39  \
        nmosi.d    0.62  \
        pnp.band   2.28  \
        MIM.a      1.14  \
        MIM.b      0.60  \
        MIM.c      0.60  \
        MIM.d      0.36  \
        MIM.f      1.30  \
        TM1.a      1.64  \
        TM1.b      1.64  \
        TV2.a      0.90  \
        TV2.b      1.06  \
        TV2.c      0.50  \
        TV2.d      0.50  \
        TM2.a      2.00  \
        TM2.b      2.00  \
    ]

    # not rules of the document
    variable notes [dict create \
        grid       "drawing grid, section 3.1" \
        M1.e.width "the line width above which M1.e asks for 0.22 um" \
        pnp.band   "NWell over nBuLay narrower than this is read from GDS as a pnpMPA around P+ (the kit's Magic cifinput)" \
    ]
}

# rule value in nm
proc hantile::rule {name} {
    return [expr {round([rule_um $name] * 1000)}]
}

# area rule in nm2
proc hantile::rule_area {name} {
    return [expr {round([rule_um $name] * 1e6)}]
}

# rule value in um
proc hantile::rule_um {name} {
    set values $::hantile::rules::values
    if {![dict exists $values $name]} {
        error "hantile: no rule named $name in rules.tcl"
    }
    return [dict get $values $name]
}
