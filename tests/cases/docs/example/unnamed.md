# Hantile

In Magic, after the kit's magicrc:

    lappend auto_path /path/to/hantile/hantile
    package require hantile
    set nmos [hantile::mos_array type nmos w 1.0 l 0.13 nf 2 taps bottom]
    hantile::iso_well box [dict get $nmos bbox]

Each procedure returns its bounding box.
