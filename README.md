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
| the ihp-sg13g2 kit under `$PDK_ROOT` | tech files, models, rule decks |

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

`make gds` writes `build/gds/CELL.gds` for every folder under `cells/` that holds a layout script, one
Magic run per cell, so `make -j` builds them side by side. `make test` builds
them with the caller's `-j`, or one job a core when none is given. Nothing
under `build/` is committed. Other targets:

| target | does |
|---|---|
| `make check-rings` | the isolation ring check (`checks/rings.py`) on every built GDS, against the well counts in `checks/rings.cells`; `doc/checks.rst` says what it judges and what it does not |
| `make xcheck` | the cross-checks against the last signoff run: a second simulation of the inverter delays, the MIM unit's area and perimeter terms from both MIM arrays against the kit's coefficients, and for the divider the 3 GHz power and each supply's mean current integrated from the raw file, duty from the crossing times, the bench's rule on both ends of every fmax bracket, the body currents at 125 C against a hand calculation from the kit's junction parameters, and clock-to-Q against a second simulation (`benches/tcq.sp`) in which two clock edges come late. Each check reads the deck beside the raw file and fails when its corner, temperature or supply is not the row's |
| `make schematics` | renews the committed schematic of every cell that has a `netlist.tcl` generator from its `sizing.tcl` (`make netlists` writes them to `build/netlist/`, which signoff compares with the committed files) |
| `make datasheet` | renews the committed `doc/datasheet/primitives.md`, `doc/datasheet/tspc_div2.md` and its layout picture from the last signoff run, the cross-checks and the built GDS (a plain `make` writes the pages to `build/datasheet/` only). Each page names the commit that the run was made at, as `build/signoff/hantile.stamp` records it, says if the run had uncommitted sources, and gives the sha256 of its `report.json`. A run without a stamp, or one whose sources differ from the tree, gives no page and must be made again with `make signoff` |
| `make check-latchup`, `make check-widemetal` | the own LU.b and wide-metal spacing checks on every built GDS |
| `make check-body-current` | the body-current cross-check on a bias run of its own at tt (`signoff sim`), as the open-tie fault runs it |
| `make layout-png` | renews the layout picture of the divider's datasheet (`doc/datasheet/layout_png.py`, KLayout) |
| `make check-pending` | fails while a `plan:` row of `signoff/pending` names something built (`tools/pending.tcl`) |
| `make probes` | the schematic probes of the design review (`char/probes/`), outside CI |
| `make crossings` | outside CI, on the extracted divider at every corner: the largest equal rise and fall that divide at 10 MHz (`benches/edge_limit.sp`, a top that still divides is a lower bound), and fmin in the low-power mode at 0.72 V with VNB and VPB at 0.4 V, whose frequency list looks for a window above the boundary (`char/crossings.tcl`) |
| `make convergence` | outside CI: the fmin, edge and edge_limit benches at ff_hot (edge also at ss_cold) with their own maximum step and with half of it, failing when any verdict changes (`char/convergence.tcl`); `doc/ci_budget.rst` records the run |

In Magic, after the kit's magicrc:

    cellname create demo
    load demo
    lappend auto_path /path/to/hantile/hantile
    package require hantile
    set nmos [hantile::mos_array type nmos w 1.0 l 0.13 nf 2 taps bottom]
    hantile::iso_well box [dict get $nmos bbox]
    gds write demo

| procedure | draws |
|---|---|
| `hantile::mos_array` | sg13_lv_nmos or sg13_lv_pmos fingers with shared source and drain, a gate bar, optional shorted dummies and body tap strips; below 0.30 um a dogbone device, its contacted Activ widened 0.07 um (Gat.d) from the poly |
| `hantile::mos_row` | single-finger devices in series on one Activ, each gate with its own pad and width, for stacks |
| `hantile::iso_well` | the isolated p-well with its ptap ring, the NWell ring with its ntaps, nBuLay under the ring and any NWell extension |
| `hantile::guard_ring` | a closed P+ ring on the substrate, or a closed ntap ring in its own NWell |
| `hantile::inverter`, `hantile::tspc_stage` | columns with the NMOS part below and the flipped PMOS part above, for the isolated well |
| `hantile::isolated_column_plan` | a column with its isolated well, a P+ guard ring and the NMOS rail tied to the ring |
| `hantile::column_row` | columns side by side at one rail pitch in one isolated p-well, with VSS, VDD, VNB and VPB straight through and a P+ guard ring |
| `hantile::route_plan` | a net between named terminals on Metal3 or Metal2, refused where it would come within the metal's space of another net or join an end already on another net (vdd on a route of vss), which it names |
| `hantile::via_stack` | a via stack from one metal up to another (Metal1 to TopMetal2), its landing on each level a terminal |
| `hantile::place_pins` | the cell's port labels from its pin table `cells/CELL/CELL.pins`, refused where two ports name one terminal or a use does not fit its terminal (a rail terminal takes power, ground or bias) |
| `hantile::mim_array` | a common-centroid cap_cmim array, C1 in the centre, C2 around it, a ring of dummies |
| `hantile::switch` | an NMOS switch or a transmission gate |
| `hantile::tap_strip` | a lone contacted tap, called like the others: `hantile::tap_strip kind p box {x1 y1 x2 y2}` |

Each procedure returns its bounding box and named terminal boxes (gate,
source, drain, body, ring) in um, so callers connect by name. The `_plan`
form of each procedure (`hantile::mos_plan`, `hantile::iso_well_plan`, and so on)
gives the same geometry in nm without painting, which is what the tests under
plain tclsh use. A parameter outside the rules stops with an error naming the
parameter and the rule before anything is painted.

The inverter, the TSPC stages and the switches report an error in one of
their devices under their own parameter, so `hantile::inverter wp 0.145`
stops with `hantile::inverter: wp = 0.145 um is below the 0.15 um minimum
Activ width (Act.a)`. A lone tap must hold at least 0.122 um2 of Activ
(Act.d), and a ptap at least 0.25 um2 of pSD (pSD.k), which is 0.30 by
0.635 um for a narrow one. The `_min` test cells hold each procedure at the
narrow end of contacted widths (0.30 um fingers, 0.13 um and odd gate
lengths, one finger, two fingers with dummies, the smallest lone ptap), and
the `_dog_` and `tspc2_n` cells hold the dogbone devices (0.15 and 0.22 um),
so the narrow end of every accepted range goes through DRC, LVS and
extraction.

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

## Adding a cell

A cell is a folder `cells/CELL/` holding `CELL.tcl` (the layout script),
`CELL.spice` (its hand-written schematic) and `CELL.pins`, its pin table
(name, terminal, direction, use), one port a line in the order of the
`.subckt` line. The layout script ends with `hantile::place_pins`, which
labels each terminal of the table, and `tests/test_pins.tcl` holds every
table to its schematic. `make gds` picks up every folder that holds its `CELL.tcl`,
but two lists name the cell by hand. `checks/rings.cells` needs a line
`CELL COUNT`, where COUNT is the number of isolated p-wells that the cell is
designed to hold (0 for none). Without it `make check-rings` fails and prints
the line to add. The cell must also be added to the `cells` list under
`[library]` in `signoff/hantile.toml`, or sign-off runs no DRC, LVS or
extraction on it. Take the well count from the design, not from the check's
output, because a layout that has lost a well or its ring would otherwise
declare what it wrongly holds.

## Layout

| folder | contents |
|---|---|
| `hantile/` | the primitive library; rule values in `hantile/rules.tcl` |
| `cells/CELL/` | `CELL.spice` (schematic) and `CELL.tcl` (layout script); a block also has its device sizes and the generator that writes its schematic from them (`cells/tspc_div2/sizing.tcl`, `cells/tspc_div2/netlist.tcl`) |
| `benches/` | ngspice decks: the primitives' stretch rows and the divider's divide, fmin, fmax, bias, edge, mode and tcq benches, and `edge_limit.sp`, the edge search of make crossings |
| `checks/` | own geometric checks (KLayout Python) |
| `xcheck/` | cross-checks (Python with numpy) |
| `char/` | datasheet generator and the schematic probes of the design review |
| `signoff/` | `hantile.toml`, the locked `hantile.limits.toml`, and `pending` |
| `tests/` | procedure and check tests, `cases/` (our own inputs), `fixtures/` (copies of tool output) |
| `doc/` | design notes, `design_review.rst`, the CI budget |
| `tools/` | set-up scripts, the pending-list check and the document check |

Every tool above comes with the machine image of the `chip` kind, not from a
package. `tools/deps.sh`, which `make` and `.ci/run` call first, installs the Debian packages that it needs (tcl, tcllib,
make, rsync, git) where they are missing.
