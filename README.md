# Hantile

Hantile is a library of layout primitives for the IHP SG13G2 process, written as
Magic Tcl procedures, and the analog blocks built from them. Every cell has a
hand-written schematic, a layout script and a small test layout. The first block
is a true single-phase clock (TSPC) divide-by-2, `tspc_div2`, whose body terminals are
pins, so that it runs nominally at 1.2 V and in a low-power mode at 0.8 V with
0.4 V of forward body bias. It is drawn from the primitives as one row of
columns in a single isolated p-well and signed off after extraction with
wire resistance; `doc/tspc_div2.rst` describes its circuit, sizing, layout
and results, and `doc/datasheet/tspc_div2.md` is its datasheet. The second
block is a switched-capacitor low-pass filter clocked by the divider.

## Tools

| tool | use |
|---|---|
| `signoff` | sign-off: the kit's KLayout DRC, Magic extraction and netgen LVS, parasitic extraction, and the benches over corners |
| Magic 8.3 | draws every layout from the `hantile` package and writes the GDS |
| ngspice 45 | benches, with the kit's PSP models |
| KLayout 0.30 and `$PYTHON_EXE` | the kit's DRC deck, own geometric checks |
| netgen | LVS, run by `signoff` |
| tclsh 8.6 with tcltest | procedure tests and the Tcl tooling |
| the ihp-sg13g2 kit under `$PDK_ROOT` | tech files, models, rule decks, also read by the tests; make, `tools/deps.sh`, the tests and every script that reads the kit stop without `PDK_ROOT` |

Only a run of `signoff run signoff/hantile.toml` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
list in `signoff/pending`, which CI prints.

Rows under `plan:` in `signoff/pending` stand for parts that are not built
yet. `make check-pending` (`tools/pending.tcl`) fails while such a row names
something that exists, so a row is removed in the same commit as its part.
A `plan:miss:` row stands for a stretch row that the last signoff run did not
meet, and it must go once that row has a value at every corner it runs at in
`build/signoff/hantile/spec/values.csv`, each within its limits. The check needs
that run, so `make test` runs it after signoff. The table above `proc built`
in that script says what shows each kind of row built, and a row of any other
kind fails.

## Use

    make          # checks the tools, builds every layout, runs signoff and the cross-checks, writes build/datasheet/
    make test     # builds from source, runs the tests and own checks, the whole signoff run, then the cross-checks

Both end with three lines: the run and its commit, the number of open rows in
`signoff/pending`, and the verdict (`SIGNOFF OPEN`, for example), printed by
`char/verdict.tcl` from the stamped run's `report.json`.

`make gds` writes `build/gds/CELL.gds` for every folder under `cells/` that holds a layout script, one
Magic run per cell, so `make -j` builds them side by side. Each build also
writes `build/gds/CELL.inputs`, which lists every file of the tree that the
layout script read (its Tcl, its pin table, any sizing file, `hantile/`), so
an edit of any of them builds that GDS again. `make test` builds
them with the caller's `-j`, or one job a core when none is given. Nothing
under `build/` is committed.

A sign-off run is written to `build/signoff/hantile/`, and make stamps it
with `build/signoff/hantile.stamp` once it has finished. The cross-checks,
`make check-pending` and the datasheet pages read only a stamped run. make
runs signoff again first when the stamp is missing or older than a layout,
a netlist or any file under `benches/`, `cells/`, `checks/`, `hantile/`,
`signoff/`, `tests/faults/` or `xcheck/`, so `make -j8` gives what `make`
gives. `make signoff` runs it in any case. To run one part, use
`make signoff-part ONLY=drc,lvs`, which writes to `build/signoff/part/`. A
bare `signoff run signoff/hantile.toml --only ...` empties
`build/signoff/hantile/` and puts its partial report there. The next `make`
then runs the whole sign-off again, and the cross-checks stop with an error
until it has. Other targets:

| target | does |
|---|---|
| `make check-rings` | the isolation ring check (`checks/rings.py`) on every built GDS, against the well counts in `checks/rings.cells`; `doc/checks.rst` says what it judges and what it does not |
| `make xcheck` | the cross-checks against the last signoff run: a second simulation of the inverter delays, the MIM unit's area and perimeter terms from both MIM arrays against the kit's coefficients, and for the divider the 3 GHz power and each supply's mean current integrated from the raw file, duty from the crossing times, the bench's rule on both ends of every fmax bracket, the body currents at 125 C against a hand calculation from the kit's junction parameters, and clock-to-Q against a second simulation (`benches/tcq.sp`) in which two clock edges come late. Each check reads the deck beside the raw file and fails when its corner, temperature or supply is not the row's |
| `make schematics` | renews the committed schematic of every cell that has a `netlist.tcl` generator from its `sizing.tcl` (`make netlists` writes them to `build/netlist/`, which signoff compares with the committed files) |
| `make datasheet` | renews the committed `doc/datasheet/primitives.md`, `doc/datasheet/tspc_div2.md` and its layout picture from the last signoff run, the cross-checks and the built GDS, and gives the divider's page the committed tables of `make crossings` and `make characterise` (`doc/datasheet/data/`) with their plots, each table naming its own run (a plain `make` writes the pages to `build/datasheet/` only). Each page names the commit that the run was made at, as `build/signoff/hantile.stamp` records it, says if the run had uncommitted sources, and gives the sha256 of its `report.json`. A run without a stamp, or one whose sources differ from the tree, gives no page and must be made again with `make signoff` |
| `make check-latchup`, `make check-widemetal` | the own LU.b and wide-metal spacing checks on every built GDS |
| `make check-body-current` | the body-current cross-check on a bias run of its own at tt (`signoff sim`), as the open-tie fault runs it |
| `make layout-png` | renews the layout picture of the divider's datasheet (`doc/datasheet/layout_png.py`, KLayout) |
| `make check-pending` | fails while a `plan:` row of `signoff/pending` names something built (`tools/pending.tcl`) |
| `make check-cells` | fails while a folder under `cells/` lacks its layout script, schematic or pin table, or is missing from `signoff/hantile.toml` or `checks/rings.cells`, or while either names a cell without a folder (`tools/cells.tcl`); every sign-off run from make starts with it |
| `make signoff-part ONLY=...` | some checks or groups of signoff (`signoff run --only`), written to `build/signoff/part/` so that the stamped run stays |
| `make verdict` | prints the stamped run's verdict and the number of open rows again |
| `make probes` | the schematic probes of the design review (`char/probes/`), outside CI |
| `make crossings` | outside CI: the divider's rows on three extracted netlists (the one signoff extracts, and `char/extract.tcl`'s extractions in the kit's hrhc and lrlc styles) at every process of cornerMOSlv.lib at -40, 27 and 125 C, each at its mode's supply and 10 % below and above; fmin at 125 C only; fmax, mode and the largest equal clock edge at 10 MHz (`benches/edge_limit.sp`) at the seven named corners. Every run is a `signoff sim` of its own with one thread, `CROSSINGS_JOBS` at a time (default one a core), and prints a line when it ends. `char/crossings.tcl` then judges every figure against its row of `signoff/hantile.limits.toml` and ends with its count of misses, which make reports as a failure. A point is a miss where its `signoff sim` fails (exit 1 stands only where signoff measured every row and names a missed row that the run's own figures miss too), where its figure is not a finite decimal number, or where its run folder, deck or log states another bench, process, supply, temperature or condition. The 530 runs at c8d3387 took 33 minutes with `CROSSINGS_JOBS=5` on an 8-core machine, the fmin searches about 75 s each |
| `make crossings-tables` | writes the tables of the last `make crossings` to `doc/datasheet/data/` (each row's worst point and its misses, the fmin windows, the edge limits, the rows at the named corners), each naming its run; `tools/pending.tcl` reads the first to keep `plan:crossing:` rows honest |
| `make convergence` | outside CI: the fmin, edge and edge_limit benches at ff_hot (edge also at ss_cold) with their own maximum step and with half of it, failing when any verdict changes or when the fine run's `stepdiv`, read from its own deck, is not twice the coarse run's (`char/convergence.tcl`); the CI budget page records the run |

`make characterise` runs the divider's sweeps outside CI with `char/sweeps.tcl`.
Each call is a `signoff sim` of `char/crossings.toml` on the extracted netlist,
with `--samples 0` and a folder of its own under `build/characterise/`. The
sweeps are fmax against supply from 0.70 to 1.32 V in both modes and against
body bias at 0.8 V (tt, ss_cold and ff_hot), power against input frequency in
both modes at tt, duty against load from 5 to 20 fF at 3 GHz at every corner,
and the body-pin currents from -40 to 125 C with the models of tt, ss_hot and
ff_hot. Each fmax search has a range of its own for its mode and supply. The
tables go to `doc/datasheet/data/`, tab-separated, and their first lines name
the command, the commit (with `-dirty` for a changed tree), the corners and the
fixed conditions. A run that printed no figure, such as a search whose top
still divides, or a figure that is not a finite decimal number stops the step
with no table, and so does a run whose deck or log is not at its corner's
process, supply, temperature and capacitors and its point's conditions.
The calls take three jobs (`CHARACTERISE_JOBS=N` for more), and the whole run
took 13 minutes here (797 s at 577ce7e).
`make plots` draws the datasheet's plots (`doc/datasheet/tspc_div2_*.png`)
from the committed tables with the gnuplot scripts beside them, the edge-limit
plot from `doc/datasheet/data/edge_limit.tsv` of `make crossings`, and fails
while a table is missing. `tests/test_sweeps.tcl` runs the scripts on the
committed tables in `make test`.

In Magic, after the kit's magicrc:

    cellname create demo
    load demo
    lappend auto_path /path/to/hantile/hantile
    package require hantile
    set nmos [hantile::mos_array type nmos w 1.0 l 0.13 nf 2 taps bottom]
    hantile::iso_well box [dict get $nmos bbox]
    gds write demo

The example draws a two-finger NMOS in an isolated p-well into the cell
`demo` and writes `demo.gds` to the current folder. `make test-magic` runs it
as written, with the path filled in.

## Reference

Every drawing procedure takes its parameters as key value pairs in any order,
paints into the edit cell and returns a dict of three keys. `bbox` is the
extent as `{x1 y1 x2 y2}` in um, `terminals` maps each terminal name to a box
`{layer x1 y1 x2 y2}` in um on a Magic layer, so callers connect by name, and
`info` holds values of the procedure's own. A parameter that is left out takes
its default. Lengths are in um and must lie on the 0.005 um drawing grid
(grid). The `_plan` form of a procedure takes the same parameters and returns
the same geometry in nm without painting, as a plan: a dict of `shapes`
(`{layer x1 y1 x2 y2}`), `terminals`, `info` and `bbox`. The tests under plain
tclsh use the plans, and `hantile::draw` paints one.

A parameter outside its range stops the procedure before anything is painted.
The message names the procedure, the parameter and, in parentheses, the rule
of "SG13G2 Layout Rules" or one of the tags below, and the Tcl error code is
`HANTILE PARAM parameter tag`. For example, `hantile::mos_array type nmos w 0.145`
stops with `hantile::mos_array: w = 0.145 um is below the 0.15 um minimum
Activ width (Act.a)`, and `w abc` with `hantile::mos_array: w = "abc" is not
a number in um (number)`. The inverter, the TSPC stages and the switches
report an error in one of their devices under their own parameter, so
`hantile::inverter wp 0.145` stops with `hantile::inverter: wp = 0.145 um is
below the 0.15 um minimum Activ width (Act.a)`.

| tag | the parameter |
|---|---|
| `grid` | is a length off the 0.005 um grid |
| `number` | is not a number |
| `syntax` | is not a box, point or list of the expected form, or the parameters do not come in pairs (`arguments`) |
| `order` | is an empty or inverted box, or a via stack's `to` is not above `from` |
| `range` | is a reach below 0 |
| `count` | is a count, or a number of list entries, out of range |
| `missing` | is required and was left out |
| `unknown` | is not a parameter of the procedure |
| `device`, `sides`, `layer`, `route`, `kind`, `name` | is not one of the accepted words, sides, layers or kinds, or repeats a column name |
| `dummies`, `column` | is an odd `nf` with dummies, or a `space` that the column sets |
| `terminal`, `net`, `reach`, `clash` | makes a route name a missing terminal, join two nets, find no drop, or come too close to another net |

### `hantile::mos_array`

Draws an sg13_lv_nmos or sg13_lv_pmos device of `nf` fingers on one Activ,
with sources and drains alternating. A Metal1 gate bar above the channel ties
every gate, a Metal1 bar below the Activ joins the sources and a Metal2 bar
across the middle joins the drains. Shorted dummies can be added at both ends
and body tap strips on any side, ptaps for an NMOS and ntaps for a PMOS. A
PMOS gets its NWell 0.31 um (NW.c) around its P+. Below 0.30 um the device is
a dogbone: the channel is `w` wide, and the Activ under each contact is
widened to 0.30 um, 0.07 um (Gat.d) away from the poly.
`hantile::mos_plan` is the plan form.

`w` is the width of one finger. The SPICE instance carries the total width,
`nf` times `w`, with `ng` equal to `nf`, and leaves the dummies out. For
example `cells/prim_nmos_4x` draws `type nmos w 2.0 l 0.13 nf 4 dummies 1`,
and its schematic holds `sg13_lv_nmos w=8u l=0.13u ng=4`.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `type` | | required | `nmos`, `pmos` | device, sg13_lv_nmos or sg13_lv_pmos |
| `w` | um | required | 0.15 um (Act.a) and up | channel width of one finger |
| `l` | um | `0.13` | 0.13 um (Gat.a) and up | gate length |
| `nf` | | `1` | 1 and up, even with dummies | fingers |
| `dummies` | | `0` | 0 or 1 | 1 adds a dummy gate at each end, tied to the source bar |
| `taps` | | none | distinct sides among `bottom top left right` | sides with a body tap strip |
| `origin` | um | none | `{x y}` | lower left corner of the bbox (without it, the Activ's lower left corner is at 0 0) |

| terminal | layer | is |
|---|---|---|
| `gate` | metal1 | gate bar |
| `source` | metal1 | source bar |
| `drain` | metal2 | drain bar |
| `body` | metal1 | tap strip of the first side in `taps` |
| `body_SIDE` | metal1 | tap strip of each side in `taps` |
| `well` | nwell | NWell of a PMOS |

### `hantile::mos_row`

Draws single-finger devices in series on one Activ, for stacks. Each gate
has its own poly contact and Metal1 pad above the channel, and its own length
and width. Each diffusion has a Metal1 strip and is as tall as the wider of
its two gates, and at least 0.30 um, so that a narrower gate steps down to its
channel 0.07 um (Gat.d) from the poly. The strips of the `rail` node are
joined by a Metal1 bar below the row. Unlike `hantile::mos_array`, `type` and
`w` have defaults here. `hantile::mos_row_plan` is the plan form.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `type` | | `nmos` | `nmos`, `pmos` | device |
| `w` | um | `1.0` | one width, or one for each gate, each 0.15 um (Act.a) and up | channel widths |
| `l` | um | `0.13` | one length, or one for each gate, each 0.13 um (Gat.a) and up | gate lengths |
| `gates` | | `g` | one name or more | gate names from left to right |
| `nodes` | | `s d` | one name more than `gates` | diffusion names from left to right |
| `rail` | | none | one of `nodes` | node whose strips join on a bar below the row |
| `origin` | um | none | `{x y}` | as for `hantile::mos_array` |

| terminal | layer | is |
|---|---|---|
| `GATE` | metal1 | pad of each gate name, the first where a name repeats |
| `NODE` | metal1 | strip of each node name, the first where a name repeats, or the rail bar |
| `NODE_INDEX` | metal1 | strip of the diffusion at INDEX in `nodes`, counted from 0 |
| `well` | nwell | NWell of a PMOS |

### `hantile::iso_well`

Draws an isolated p-well around a box that the caller fills: the p-well with
a ptap ring on its body net, an NWell ring with ntap strips around it, and
nBuLay under the ring. Each box in `extend` adds NWell over nBuLay joined to
the ring, where PMOS devices sit beside the p-well. An extension must be wider
than 2.28 um (pnp.band) both ways, because Magic reads P+ in a narrower NWell
over nBuLay from GDS as a pnpMPA. `hantile::iso_well_plan` is the plan form.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `box` | um | required | `{x1 y1 x2 y2}`, not empty | area that the p-well holds |
| `clearance` | um | `0.25` | 0.21 um (Act.b) and up | from the box to the ptap ring |
| `space` | um | `0.40` | 0.39 um (nmosi.c) and up | from the ptap ring to the NWell ring, or from the box on a side without ptaps |
| `ring` | um | `0.90` | 0.78 um and up, so that it holds a 0.30 um ntap with 0.24 um (NW.e) on both sides and clears the 0.62 um (nmosi.d) ring width, and at least 1.24 um (nmosi.b) less `space` | width of the NWell ring |
| `ring_taps` | | `bottom top left right` | distinct sides, at least one | sides of the ring with an ntap strip |
| `ptap_sides` | | `bottom top left right` | distinct sides, `bottom` among them | sides of the p-well with a ptap strip |
| `extend` | um | none | boxes at least 1.00 um (NBL.a) and wider than 2.28 um (pnp.band) both ways, each touching the ring's NWell (NW.a) | NWell extensions |

| terminal | layer | is |
|---|---|---|
| `body` | metal1 | bottom ptap strip, the p-well's body |
| `body_SIDE` | metal1 | ptap strip of each side in `ptap_sides` |
| `ring` | metal1 | ntap strip of the first side in `ring_taps` |
| `ring_SIDE` | metal1 | ntap strip of each side in `ring_taps` |
| `well` | pwell | the p-well |

### `hantile::guard_ring`

Draws a closed ring of taps around a box: P+ on the substrate (kind `p`), or
N+ in an NWell ring of its own (kind `n`), which encloses the taps by 0.24 um
(NW.e) on both sides. The default `space` keeps 0.50 um (NBL.f) from an
nBuLay inside a P+ ring, and 0.31 um (NW.d) between an N+ ring's NWell and N+
inside. `hantile::guard_ring_plan` is the plan form.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `kind` | | `p` | `p`, `n` | ptap or ntap ring |
| `box` | um | required | `{x1 y1 x2 y2}`, not empty | area that the ring surrounds |
| `space` | um | 0.50 for `p`, 0.55 for `n` | 0.21 um (Act.b) and up for `p`, 0.55 um and up for `n`, so that the ring's NWell keeps 0.31 um (NW.d) from N+ inside | from the box to the ring |
| `width` | um | `0.30` | 0.30 um and up, the narrowest Activ that holds a contact (Cnt.a and Cnt.c) | ring width |

| terminal | layer | is |
|---|---|---|
| `ring` | metal1 | bottom side of the ring |
| `ring_SIDE` | metal1 | each side of the ring |

### `hantile::inverter`

Draws an inverter as a column: the NMOS device at the bottom and the PMOS
device above it, flipped, so that the source bars face outwards. The gates are
tied on Metal1 and the drains on Metal2. The PMOS Activ sits 0.71 um above the
NMOS part, the isolated well's `space` of 0.40 um and 0.31 um (NW.c), or
higher with `ptop`. The column has no body ties, which `hantile::isolated_column_plan` or
`hantile::column_row` add. `hantile::inverter_plan` is the plan form.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `wn` | um | `1.0` | 0.15 um (Act.a) and up | NMOS finger width |
| `wp` | um | `2.0` | 0.15 um (Act.a) and up | PMOS finger width |
| `l` | um | `0.13` | 0.13 um (Gat.a) and up | gate length of both devices |
| `nfn` | | `1` | 1 and up | NMOS fingers |
| `nfp` | | `1` | 1 and up | PMOS fingers |
| `ptop` | um | none | not below the lowest place (nmosi.c) | top of the PMOS Activ, which `hantile::column_row` sets so that its columns share their rails |

| terminal | layer | is |
|---|---|---|
| `in` | metal1 | gate link |
| `out` | metal2 | drain link |
| `vss` | metal1 | NMOS source bar |
| `vdd` | metal1 | PMOS source bar |

### `hantile::tspc_stage`

Draws one of the three stages of a TSPC flip-flop as a column, built like the
inverter from two `hantile::mos_row` rows, the NMOS row on its `vss` rail and
the flipped PMOS row on its `vdd` rail. The gate that both rows share is tied
on Metal1, and the outputs on Metal2. The rows hold, from the output outwards:

| stage | PMOS gates | PMOS nodes | NMOS gates | NMOS nodes |
|---|---|---|---|---|
| 1 | clk, in | out, a, vdd | in | out, vss |
| 2 | clk | out, vdd | in, clk | out, b, vss |
| 3 | in | out, vdd | clk, in | out, c, vss |

`hantile::tspc_stage_plan` is the plan form.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `stage` | | `1` | 1, 2 or 3 | stage |
| `wn` | um | `1.0` | one width, or one for each NMOS gate, each 0.15 um (Act.a) and up | NMOS widths |
| `wp` | um | `1.0` | one width, or one for each PMOS gate, each 0.15 um (Act.a) and up | PMOS widths |
| `ln` | um | `0.13` | one length, or one for each NMOS gate, each 0.13 um (Gat.a) and up | NMOS gate lengths |
| `lp` | um | `0.13` | one length, or one for each PMOS gate, each 0.13 um (Gat.a) and up | PMOS gate lengths |
| `ptop` | um | none | as for `hantile::inverter` | top of the PMOS Activ |

| terminal | layer | is |
|---|---|---|
| `in`, `clk` | metal1 | the shared gate's link, or the pad of the other gate |
| `out` | metal1 | NMOS output strip |
| `vss` | metal1 | NMOS rail bar |
| `vdd` | metal1 | PMOS rail bar |

### `hantile::isolated_column_plan`

`hantile::isolated_column_plan column ?key value ...?` puts a column plan in
an isolated p-well with ptaps and ntaps on the bottom, left and right and an
NWell extension over the PMOS part, draws a P+ guard ring around it and ties
the column's `vss` to the guard ring on Metal2, as the substrate is VSS. It
returns a plan in nm and has no drawing form, so the caller paints it with
`hantile::draw`.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `column` | | required | a plan of `hantile::inverter_plan` or `hantile::tspc_stage_plan` | the column |
| `clearance` | um | `0.25` | as for `hantile::iso_well` | from the NMOS part to the ptap ring |
| `ring` | um | `0.90` | as for `hantile::iso_well` | width of the NWell ring (`space` is the column's own and is refused) |

| terminal | layer | is |
|---|---|---|
| the column's | | every terminal of the column |
| `vnb` | metal1 | p-well body (bottom ptap strip) |
| `vpb` | metal1 | NWell ring (bottom ntap strip) |
| `sub` | metal1 | guard ring |
| `well_NAME`, `guard_NAME` | | every terminal of the well and of the guard ring |

### `hantile::column_row`

Draws columns side by side in one isolated p-well. Every column's PMOS Activ
ends at one height, VSS and VDD rails on Metal1 run straight through over
every column's own, an ntap strip on VPB runs above the VDD rail, a P+ guard
ring surrounds the well, and the VSS rail is tied to the guard ring at both
ends on Metal2. `hantile::column_row_plan` is the plan form.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `columns` | | required | one or more `{name kind parameters}`, names distinct | columns from left to right, of kind `inverter` or `stage`, with the parameters of `hantile::inverter` or `hantile::tspc_stage` except `ptop` |
| `gap` | um | `0.21` | one space, or one between each two columns, each 0.21 um (Mn.b) and up | space between two columns, wells left out |
| `overhang` | um | `0.50` | 0.50 um and up, a via landing and 0.21 um (Mn.b) | VSS rail past the end columns, for its ties |

| terminal | layer | is |
|---|---|---|
| `NAME_TERMINAL` | | every terminal of each column, after its name |
| `vss`, `vdd` | metal1 | rails |
| `vnb` | metal1 | p-well body (bottom ptap strip) |
| `vpb` | metal1 | NWell ring (bottom ntap strip) |
| `vpb_top` | metal1 | ntap strip above the VDD rail |
| `sub` | metal1 | guard ring |
| `well_NAME`, `guard_NAME` | | every terminal of the well and of the guard ring |

### `hantile::route_plan`

`hantile::route_plan plan ?key value ...?` adds a net between named terminals
of a plan: a trunk on Metal3 or Metal2 along a horizontal track, and a branch
from it to a via stack on each end. A via stack lands anywhere on the end's
own Metal1 or Metal2, or beside it on a short Metal1 stub. The route is
refused where it would come within the metal's space of another net, or join
an end that is already on another net (vdd on a route of vss). An end that is
on no net yet is told by its name: a supply net (vss, vdd, vnb, vpb) joins
only rail terminals, as under Pin tables, and any other net only signal
terminals. It returns the plan with the route, adds it to
`info routes` and its ends to `info nets`, and has no drawing form. Errors
name `hantile::route`.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `plan` | | required | a plan in nm | plan to route in |
| `net` | | required | a name | net name |
| `ends` | | required | two or more distinct terminals of the plan, at or below `layer` | terminals to join |
| `layer` | | `metal3` | `metal2`, `metal3` | trunk layer |
| `track` | um | required | | y of the trunk's centre line |
| `reach` | um | `1.0` | 0 and up | longest Metal1 stub beside an end |

### `hantile::via_stack`

Draws a via stack from one metal up to another, centred on a point, with a
landing on every level grown to its width and area rules. Via1 to Via4 take
an array of cuts, TopVia1 and TopVia2 one cut. `hantile::via_stack_plan` is
the plan form.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `from` | | `metal1` | `metal1` to `metal6` | lowest level |
| `to` | | `metal7` | `metal2` to `metal7`, above `from` | top level (metal6 is TopMetal1, metal7 TopMetal2) |
| `at` | um | `0 0` | `{x y}` | centre |
| `cuts` | | `1 1` | `{columns rows}`, each 1 and up | cut array of Via1 to Via4 |

| terminal | layer | is |
|---|---|---|
| `metalN` | metalN | landing on each level from `from` to `to` |

### `hantile::mim_array`

Draws a common-centroid cap_cmim array of 2 `rings` + 3 units a side: C1 the
centre unit, C2 the `rings` rings around it and an outer ring of dummies.
Every unit has its own Metal5 bottom plate, strapped to each neighbour, so
that each unit sees the same surroundings and all bottom plates are one net.
The TopMetal1 top plates are joined only within C1, C2 and the dummies. C1
leaves upwards and C2 downwards on TopMetal2, each through a TopVia2.
`hantile::mim_array_plan` is the plan form, and its `info` gives the unit
counts `c1`, `c2` and `dummies`.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `unit` | um | `4.0` | 1.90 um and up, a 0.90 um TopVia2 (TV2.a) with 0.50 um (TV2.c) around it, which clears the 1.14 um (MIM.a) MIM width, the 1.64 um (TM1.a) TopMetal1 width and 1.30 um2 (MIM.f) of MIM | side of a square unit |
| `rings` | | `1` | 1 and up | rings of C2 units |
| `gap` | um | `2.0` | 1.64 um (TM1.b) and up, and `unit` + `gap` at least 3.90 um, so the TopMetal2 ends of C1 and C2 keep 2.00 um (TM2.b) | space between units |
| `strap` | um | `1.0` | 0.20 um (Mn.a) up to `unit` | width of the Metal5 straps |

| terminal | layer | is |
|---|---|---|
| `c1` | metal7 | top end of the C1 strip |
| `c2` | metal7 | bottom end of the C2 strip |
| `bottom` | metal5 | bottom plate of the corner unit, one net with every bottom plate |
| `dummy` | metal6 | top plate of the corner dummy |

### `hantile::switch`

Draws an NMOS switch (kind `n`) or a transmission gate (kind `tg`) from
`hantile::mos_array` devices, each with a body tap strip below. In a
transmission gate the PMOS sits above the NMOS, flipped, with the sources
joined on Metal2 at the left and the drains at the right. An error of either
device is reported under the switch's own parameter.
`hantile::switch_plan` is the plan form.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `kind` | | `n` | `n`, `tg` | NMOS switch or transmission gate |
| `wn` | um | `1.0` | 0.15 um (Act.a) and up | NMOS finger width |
| `wp` | um | `1.0` | 0.15 um (Act.a) and up | PMOS finger width, `tg` only |
| `l` | um | `0.13` | 0.13 um (Gat.a) and up | gate length of both devices |
| `nfn` | | `1` | 1 and up | NMOS fingers |
| `nfp` | | `1` | 1 and up | PMOS fingers, `tg` only |

| terminal | layer | is |
|---|---|---|
| `a` | metal1 for `n`, metal2 for `tg` | source side |
| `b` | metal2 | drain side |
| `gate` | metal1 | NMOS gate |
| `gate_b` | metal1 | PMOS gate, `tg` only |
| `nbody` | metal1 | NMOS body tap |
| `pbody` | metal1 | PMOS body tap, `tg` only |

### `hantile::tap_strip`

Draws a lone contacted tap: P+ on the substrate or in a p-well (kind `p`), or
N+ for an NWell (kind `n`). `hantile::tap_plan` is the plan form.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `kind` | | `p` | `p`, `n` | ptap or ntap |
| `box` | um | required | at least 0.30 um across (Cnt.a and Cnt.c) and 0.122 um2 (Act.d). A ptap also needs 0.25 um2 (pSD.k) of pSD, which Magic draws 0.03 um (pSD.c1) past the Activ, so 0.30 by 0.635 um when narrow | the tap's Activ |

| terminal | layer | is |
|---|---|---|
| `tap` | metal1 | the tap's Metal1 |

### Pin tables

A cell's pin table, `cells/CELL/CELL.pins`, lists its ports one a line in the
order of the schematic's `.subckt` line. A line holds four fields separated by
blanks: name, terminal, direction and use. A `#` starts a comment that runs to
the end of the line, and blank lines are skipped. The table of an NMOS
device with a ptap reads:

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
| use | `signal`, `clock`, `power`, `ground`, `bias` |

The use `clock` marks a clock input and `bias` a body pin, and LEF USE will
be written from this column. A terminal is a rail terminal or a signal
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
`HANTILE PINS`. Each message below comes after `PATH:LINE: `, except the two
about the whole table, which give its path.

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

### `hantile::place_pins`

`hantile::place_pins terminals ?path?` labels the cell's ports from its pin
table (Pin tables). Each port becomes a label on its terminal's box and
layer, numbered in table order from 1. Nothing is labelled when the table is
refused, a row names a terminal that the dict lacks, or two ports name one
terminal box, and every such error has the code `HANTILE PINS`. It returns
the table's rows.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `terminals` | | required | a dict of `{layer x1 y1 x2 y2}` boxes in um | terminals of the drawn cell, as a result's `terminals` or `hantile::joined_terminals` give them |
| `path` | | `hantile::pintable::file` | a readable pin table | pin table. `hantile/build.tcl`, which `make gds` runs, sets `hantile::pintable::file` to `cells/CELL/CELL.pins` of the cell it builds, so outside a build the path must be given |

### `hantile::joined_terminals`

`hantile::joined_terminals ?prefix result ...?` joins the terminals of drawn
results into one dict for `hantile::place_pins`, each name after its
result's prefix. `hantile::joined_terminals {} $device ring_ $ring` gives
`gate`, `source`, `drain`, `ring_ring`, `ring_ring_bottom` and so on.

| parameter | unit | default | range | meaning |
|---|---|---|---|---|
| `prefix` | | | any text, or `{}` | put before each terminal name of the next result |
| `result` | | | a drawn result | its terminals are taken |

### Helpers

The layout scripts also call these helpers. Boxes and lengths are in nm, as
in a plan.

| call | returns |
|---|---|
| `hantile::draw plan` | the plan painted into the edit cell, and its result in um |
| `hantile::shift plan dx dy` | the plan moved by dx and dy in nm |
| `hantile::um nm` | a length in nm as um with three decimals |
| `hantile::box_um box` | a box in nm as um |
| `hantile::centre box` | the centre `{x y}` of a box in nm, rounded down to 5 nm |
| `hantile::rule name` | a length rule of `hantile/rules.tcl` in nm |

### Test cells

The `_min` test cells hold each procedure at the narrow end of contacted
widths (0.30 um fingers, 0.13 um and odd gate lengths, one finger, two
fingers with dummies, the smallest lone ptap), and the `_dog_` and `tspc2_n`
cells hold the dogbone devices (0.15 and 0.22 um), so the narrow end of every
accepted range goes through DRC, LVS and extraction.

## Benches

A deck with body pins takes the mode from `vfbb` and sets VNB and VPB from
parameters of their own, `vnb` (by default `vfbb`) and `vpb` (by default
the larger of `vnb` and `vdd - vnb`), so that a row can move either pin
alone. A point outside the body-pin limits of the port table (VDD - VPB or
VNB above 0.4 V, or VNB above VPB) is refused before any analysis, and the
deck prints no figure. The slow benches (fmin, edge, edge_limit, and divide
below 100 MHz) set `chgtol` to 1e-17, because the dynamic nodes hold about
1 fC, and take `stepdiv`, the input period over the maximum step, which
`make convergence` halves. `tests/test_benches.tcl` runs the decks under
ngspice on a stand-in divider (`tests/cases/benches/stub_div2.spice`) that
fails only where a test asks it to.

The maximum step of the slow benches is guarded by a bench test on a
frozen copy of the divider's schematic
(`tests/cases/benches/tspc_div2_frozen.spice`) and not by a row. At ff,
125 C and 0.8 V, 9.05 MHz is a point where the divide bench at its own
step sees no division and a coarser step sees one. `step-guard` in
`tests/test_benches.tcl` holds the first, and `step-guard-coarse` runs a
copy of the bench with the deliberate test bug
`tests/faults/coarse_step.patch` (chgtol taken out) and holds that the
guard then fails.

## Adding a cell

A cell is a folder `cells/CELL/` holding `CELL.tcl` (the layout script),
`CELL.spice` (its hand-written schematic) and `CELL.pins`, its pin table in
the form given under Pin tables. The layout script ends with
`hantile::place_pins`, which labels each port of the table on its terminal.
The build reads the table but does not compare it with the schematic.
`tests/test_pins.tcl`, which `make test` runs, holds every cell's table to
the ports of its `.subckt` line, name by name and in order, so run it after
an edit of either.

`make gds` picks up every folder that holds its `CELL.tcl`, and stops with a
message that names the missing table where the folder has no `CELL.pins`.
Two lists name the cell by hand. The cell goes into the `cells` list under
`[library]` in `signoff/hantile.toml`, or gets a `[[cell]]` entry of its own
there when it needs settings such as its parasitics, and
`checks/rings.cells` needs a line `CELL COUNT`, where COUNT is the number of
isolated p-wells that the cell is designed to hold (0 for none).
`make check-cells`, which runs before every sign-off run from make and in
`make test`, fails and names the list while a folder is missing from either.
Take the well count from the design, not from the check's
output, because a layout that has lost a well or its ring would otherwise
declare what it wrongly holds.

## Layout

| folder | contents |
|---|---|
| `hantile/` | the primitive library; rule values in `hantile/rules.tcl` |
| `cells/CELL/` | `CELL.tcl` (layout script), `CELL.spice` (schematic) and `CELL.pins` (pin table); a block also has its device sizes and the generator that writes its schematic from them (`cells/tspc_div2/sizing.tcl`, `cells/tspc_div2/netlist.tcl`) |
| `benches/` | ngspice decks: the primitives' stretch rows and the divider's divide, fmin, fmax, bias, edge, mode and tcq benches, and `edge_limit.sp`, the edge search of make crossings |
| `checks/` | own geometric checks (KLayout Python) |
| `xcheck/` | cross-checks (Python with numpy) |
| `char/` | datasheet generator, the stamp and verdict of a signoff run, the crossings, convergence and sweep scripts (`sweeps.tcl`), and the schematic probes of the design review |
| `signoff/` | `hantile.toml`, the locked `hantile.limits.toml`, and `pending` |
| `tests/` | procedure and check tests, `cases/` (our own inputs), `fixtures/` (copies of tool output); neither holds a path of this machine or a line of the kit (`tests/test_fixtures.py`) |
| `doc/` | design notes, `design_review.rst`, the CI budget, the datasheets with their tables (`doc/datasheet/data/`) and plot scripts |
| `tools/` | set-up scripts, the pending-list check, the cell-folder check and the document check |

Every tool above comes with the machine image of the `chip` kind, not from a
package. `tools/deps.sh`, which `make` and `.ci/run` call first, installs the Debian packages that it needs (tcl, tcllib,
make, rsync, git, and gnuplot-nox for the plots) where they are missing.

## Changes

`hantile::pins`, the old pin call that took a drawn result and a list of
port and terminal names, has been removed. No cell called it. A script that
still does lists its ports in a pin table instead and labels them with
`hantile::place_pins`, as under Adding a cell.

A pin table is refused where a port named for a supply, or on a terminal
named for one, has any use but that supply's own (Pin tables). A table that
gave VSS `power`, for example, read before and now stops the build.
