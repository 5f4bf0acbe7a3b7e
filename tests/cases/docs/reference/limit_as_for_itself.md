# Hantile

## Reference

### `hantile::mos_array`

Draws a device. `hantile::mos_plan` is the plan form.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `type` | | required | `nmos`, `pmos` | device |
| `w` | um | required | 0.15 um (Act.a) and up | channel width of one finger |
| `l` | um | `0.13` | 0.13 um (Gat.a) and up | gate length |

### `hantile::mos_row`

Draws devices in series. `hantile::mos_row_plan` is the plan form.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `w` | um | `1.0` | one width or one for each gate, each as for `hantile::mos_array` | channel widths |
| `l` | um | `0.13` | one length or one for each gate, each as for `hantile::mos_row` | gate lengths |
