# Hantile

In Magic, after the kit's magicrc:

    cellname create demo
    load demo
    lappend auto_path /path/to/hantile/hantile
    package require hantile
    hantile::mos_array type nmos nf 2
    gds write demo
