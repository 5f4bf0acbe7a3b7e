# Hantile

In Magic, after the kit's magicrc:

    cellname create demo
    load demo
    lappend auto_path ../hantile
    package require hantile
    hantile::mos_array type nmos w 1.0
    gds write demo
