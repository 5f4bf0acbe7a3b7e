# two inverters in one isolated p-well, the first driving the second on Metal3
set row [hantile::column_row_plan gap 0.6 columns {
    {first  inverter {wn 0.5 wp 1.0}}
    {second inverter {wn 1.0 wp 2.0}}
}]
set row [hantile::route_plan $row net mid ends {first_out second_in} track 0.6]
set cell [hantile::draw $row]
hantile::place_pins [dict get $cell terminals]
