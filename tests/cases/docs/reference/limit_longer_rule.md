# Hantile

## Use

Text before the reference.

## Reference

Every procedure takes key value pairs.

### `hantile::mos_array`

Draws a device. `hantile::mos_plan` is the plan form.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `type` | | required | `nmos`, `pmos` | device |
| `w` | um | required | 0.15 um (Act.a) and up | channel width of one finger |
| `l` | um | `0.13` | 0.13 um (Gat.a2) and up | gate length |
| `nf` | | `1` | 1 and up | fingers |
| `dummies` | | `0` | 0 or 1 | end dummies |
| `taps` | | none | sides | tap strips |
| `origin` | um | none | `{x y}` | lower left corner |

| terminal | layer | is |
|---|---|---|
| `gate` | metal1 | gate bar |

### `hantile::tap_strip`

Draws a tap. `hantile::tap_plan` is the plan form.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `kind` | | `p` | `p`, `n` | ptap or ntap |
| `box` | um | required | at least 0.30 um across (Cnt.a and Cnt.c), 0.122 um2 (Act.d) and 0.25 um2 (pSD.k) of pSD | Activ |

| terminal | layer | is |
|---|---|---|
| `tap` | metal1 | the tap |

### `hantile::place_pins`

Labels ports.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `terminals` | | required | a dict | terminals |
| `path` | | `hantile::pintable::file` | a pin table | pin table |

### Helpers

| call | returns |
|---|---|
| `hantile::um nm` | a length in um |

## Benches

A table outside the reference is not read.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `x` | | | | |
