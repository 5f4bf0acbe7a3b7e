# Hantile

## Reference

Every procedure takes key value pairs.

### Pin tables

A cell's pin table, `cells/CELL/CELL.pins`, lists its ports one a line in the
order of the schematic's `.subckt` line. A line holds four fields separated by
blanks: name, terminal, direction and use. A `#` starts a comment that runs to
the end of the line, and blank lines are skipped. The table of
`cells/prim_nmos_min` reads:

    # name  terminal   direction  use
    D       drain      inout      signal
    G       gate       input      signal
    S       source     inout      signal
    B       tap_tap    inout      ground

| field | takes |
|---|---|
| name | the port's name on the `.subckt` line, a letter and then letters, digits or underscores (`^[A-Za-z][A-Za-z0-9_]*$`) |
| terminal | a terminal of the drawn cell, as `hantile::place_pins` gets them |
| direction | `input`, `output`, `inout` |
| use | `signal`, `power`, `ground`, `bias` |

The use column is what LEF USE will be written from, so `clock` marks a clock
input and `bias` a body pin. A terminal is a rail terminal or a signal
terminal by the words of its name between underscores, so `tap_tap` and
`well_body` are rail terminals and `tapx` is not. Names and words are matched
in any case.

| terminal | its name holds | its ports take |
|---|---|---|
| rail | one of the words `vss`, `vdd`, `vnb`, `vpb`, `sub`, `body`, `nbody`, `pbody`, `ring`, `tap` | `power`, `ground`, `bias` |
| signal | none of them | `signal`, `clock` |

A port named for a supply, or on a terminal named for one, takes that
supply's use. A port named for a supply must also sit on a terminal of that
supply or of none, so `VSS` may sit on `nbody` but not on `vdd`.

| supply | use |
|---|---|
| `vss` | `ground` |
| `vdd` | `power` |
| `vnb` | `bias` |
| `vpb` | `bias` |

`hantile::place_pins` reads the whole table before it labels anything and
stops at the first line that breaks a rule, with the Tcl error code
`HANTILE PINS`. Each message below follows `PATH:LINE: `, except the two
about the whole table, which name it.

| the table | message |
|---|---|
| cannot be read | `pin table PATH cannot be read` |
| has a line of other than four fields | `expected name terminal direction use, got "LINE"` |
| has a name that is not a port name | `"NAME" is not a port name` |
| lists a port twice | `port NAME is listed twice` |
| has an unknown direction | `direction "DIRECTION" is not one of input output inout` |
| has an unknown use | `use "USE" is not one of signal clock power ground bias` |
| names a terminal twice | `port NAME names terminal TERMINAL, which port OTHER names too` |
| puts a port on a rail terminal with a signal use | `port NAME on rail terminal TERMINAL has use USE, not power, ground or bias` |
| puts a port on a signal terminal with a rail use | `port NAME on signal terminal TERMINAL has use USE, not signal or clock` |
| gives a port named for a supply another use | `port NAME is named for supply SUPPLY and has use USE, not WANTED` |
| puts a port named for a supply on another supply's terminal | `port NAME is named for supply SUPPLY and names terminal TERMINAL of supply OTHER` |
| gives a port on a supply's terminal another use | `port NAME on terminal TERMINAL of supply SUPPLY has use USE, not WANTED` |
| lists no port | `pin table PATH lists no port` |

## Adding a cell

A cell is a folder `cells/CELL/` holding `CELL.tcl`, `CELL.spice` and
`CELL.pins`. `tests/test_pins.tcl` holds every table to its schematic.

## Layout

| folder | contents |
|---|---|
| `hantile/` | the primitive library |
| `cells/CELL/` | `CELL.tcl` (layout script), `CELL.spice` (schematic) and `CELL.pins` (pin table) |
