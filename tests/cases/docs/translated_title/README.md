# Sample

## Layout

| folder | contents |
|---|---|
| `lib/` | the library; rules in `lib/rules.tcl` |
| `cells/CELL/` | `CELL.spice` |
| `tests/` | tests, `cases/` |

## Use

text
