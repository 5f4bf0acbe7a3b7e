# three inverters of unequal widths, one with two fingers, chained on Metal3
set row [hantile::column_row_plan gap {0.6 0.8} columns {
    {first  inverter {wn 0.3 wp 0.6}}
    {second inverter {wn 1.0 wp 2.0 nfn 2 nfp 2}}
    {third  inverter {wn 0.6 wp 3.0}}
}]
set row [hantile::route_plan $row net a ends {first_out second_in} track 0.6]
set row [hantile::route_plan $row net b ends {second_out third_in} track 0.6]
set cell [hantile::draw $row]
hantile::place_pins [dict get $cell terminals]
