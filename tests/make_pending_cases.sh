#!/bin/bash
# Writes the trees of tests/cases/pending for tests/test_pending.tcl
set -e
cd "$(dirname "$0")/cases/pending"
rm -rf ./*

put() {  # put PATH  (text on stdin)
    mkdir -p "$(dirname "$1")"
    cat > "$1"
}
base_toml() {
    put "$1/signoff/hantile.toml" <<'T'
include = "signoff/hantile.limits.toml"

[library]
cells = ["prim_inv_1x"]
T
}
base_limits() {
    put "$1/signoff/hantile.limits.toml" <<'T'
kind = "analog"

[[spec]]
name = "lpf_droop"
figure = "lpf_hold.droop_mv"
cell = "sc_lpf"
max = 1
stretch = true
T
}
base() { base_toml "$1"; base_limits "$1"; }

# the last signoff run, its values after the header on stdin
# Python's csv module ends each line with CR LF, so the trees do too.
values() {
    { echo 'row,where,value,unit,netlist'; cat; } | sed 's/$/\r/' \
        | put "$1/build/signoff/hantile/spec/values.csv"
}
corners() {  # corners ROW UNIT VALUE...  (a line a corner)
    local row=$1 unit=$2 corner
    shift 2
    for corner in tt ss_hot ss_cold ff_hot ff_cold sf fs; do
        [ $# -gt 0 ] || break
        echo "$row,$corner cload=1e-14,$1,$unit,schematic"
        shift
    done
}
samples() {  # samples ROW VALUE...  (a line a mismatch sample at tt)
    local row=$1 seed=1 value
    shift
    for value in "$@"; do
        echo "$row,tt seed=$seed,$value,,schematic"
        seed=$((seed + 1))
    done
}
miss_limits() {
    put "$1/signoff/hantile.limits.toml" <<'T'
kind = "analog"

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[corner]]
name = "ff_cold"

[[corner]]
name = "sf"

[[corner]]
name = "fs"

[[spec]]
name = "nominal_3ghz"
figure = "divide.divides"
cell = "tspc_div2"
min = 1

[[spec]]
name = "lowpower_2ghz"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
stretch = true
at = {vdd = 0.8, vfbb = 0.4, fin = 2.0e9}

[[spec]]
name = "duty_2ghz"
figure = "divide.duty_pct"
cell = "tspc_div2"
min = 45
max = 55
unit = "%"
stretch = true
corners = ["tt", "ss_hot", "ss_cold"]

[[spec]]
name = "lpf_droop"
figure = "lpf_hold.droop_mv"
cell = "sc_lpf"
max = 1
unit = "mV"
stretch = true
corners = ["tt", "ss_hot", "ss_cold"]

[[spec]]
name = "edge_nominal"
figure = "edge.edge_ns"
cell = "tspc_div2"
unit = "ns"
stretch = true
corners = ["tt", "ss_hot", "ss_cold"]
T
}
miss() { base_toml "$1"; miss_limits "$1"; }
row() { echo "$2" | put "$1/signoff/pending"; }

# every kind absent, with names just past each row's
c=good
put $c/signoff/pending <<'T'
# open items
hantile:spec:area   tspc_div2 has no layout yet
hantile:spec:fmin_nominal
plan:cell:tspc_div2          the divider is not built yet
plan:bench:divide            the divide bench is not written yet
plan:case:edge               the edge bench is not written yet
plan:xcheck:power            the power cross-check is not written yet
plan:check:latchup           the latch-up check is not written yet
plan:fault:delete_iso_ring   needs the divider layout
plan:stretch:lpf_droop       sc_lpf is not built yet
plan:primitive:via_stack     the via stack is not drawn yet
plan:study:crossings         make crossings is not written yet
plan:datasheet:tspc_div2     the divider page waits for its block
plan:budget:extracted        the extracted divider is not measured yet
plan:miss:lowpower_2ghz      not measured yet
T
put $c/signoff/hantile.toml <<'T'
include = "signoff/hantile.limits.toml"

[library]
cells = ["prim_inv_1x", 'tspc_div2_old']
layout = "build/gds/{cell}.gds"

[[bench]]
name = "inv"
deck = "benches/inv.sp"

[[cell]]
name = 'prim_mim_u4'
parasitics = "c"

# name = "delete_iso_ring" once the divider is drawn
[[fault]]
name = "delete_iso_ring_lvs"
command = "make check-rings"
T
put $c/signoff/hantile.limits.toml <<'T'
kind = "analog"

[[spec]]
name = "lpf_droop"
figure = "lpf_hold.droop_mv"
cell = "sc_lpf"
max = 1
stretch = true

[[spec]]
name = "delete_iso_ring"
figure = "divide.divides"
cell = "tspc_div2"
min = 1

[[spec]]
name = "lowpower_2ghz"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
stretch = true

[[spec]]
name = "lowpower_2ghz_mc"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
stretch = true
samples = 20
T
samples lowpower_2ghz_mc 1.0 1.0 1.0 | values $c
echo '* an older divider' | put $c/cells/tspc_div2_old/tspc_div2_old.spice
printf '* slow divide bench\n.end\n' | put $c/benches/divide_slow.sp
printf '* older edge bench\n.end\n' | put $c/benches/edge_old.sp
printf '* older hold bench\n.end\n' | put $c/benches/lpf_hold_old.sp
echo '# older power integration' | put $c/xcheck/power_old.py
echo '# older latch-up check' | put $c/checks/latchup_old.py
put $c/Makefile <<'T'
CROSSINGS := crossings
STUDY = crossings

.PHONY: crossings-old check-latchup-old

crossings-old:
	@echo $(CROSSINGS)

check-latchup-old:
	@echo $(STUDY)
T
put $c/hantile/via.tcl <<'T'
# hantile::via_stack will place the whole stack from this plan
proc hantile::via_stack_plan {args} {
    return {}
}
T
echo '# Primitives' | put $c/doc/datasheet/primitives.md
put $c/doc/ci_budget.rst <<'T'
CI budget
=========

The extracted divider is not measured yet.

Before extraction
-----------------

Primitive cells, extracted.
T

# each kind present
c=built_cell; base $c; row $c 'plan:cell:tspc_div2    the divider is not built yet'
echo '* a cell folder is enough to count as built' | put $c/cells/tspc_div2/tspc_div2.spice

c=cell_library; base_limits $c; row $c 'plan:cell:tspc_div2    the divider is not built yet'
put $c/signoff/hantile.toml <<'T'
include = "signoff/hantile.limits.toml"

[library]
cells = ["prim_inv_1x",
         'tspc_div2']
T

c=cell_entry; base $c; row $c 'plan:cell:tspc_div2    the divider is not built yet'
printf '\n[[cell]]\nname = "tspc_div2"\nparasitics = "rc"\n' >> $c/signoff/hantile.toml

c=built_bench; base $c; row $c 'plan:bench:divide   benches/divide.sp is not written yet'
printf '* divide bench\n.end\n' | put $c/benches/divide.sp

c=bench_entry; base $c; row $c 'plan:bench:divide   benches/divide.sp is not written yet'
printf "\n[[bench]]\nname = 'divide'\ndeck = 'benches/div2.sp'\n" >> $c/signoff/hantile.toml

c=built_case; base $c; row $c 'plan:case:edge   clock_edge needs the edge bench'
printf '* edge bench\n.end\n' | put $c/benches/edge.sp

c=built_xcheck; base $c; row $c 'plan:xcheck:power   the power integration is not written yet'
echo '# power integration' | put $c/xcheck/power.py

c=built_check; base $c; row $c 'plan:check:latchup   the latch-up check is not written yet'
echo '# latch-up check' | put $c/checks/latchup.py

c=included_targets; base $c
put $c/signoff/pending <<'T'
plan:check:latchup     the latch-up check is not written yet
plan:study:crossings   make crossings is not written yet
T
put $c/Makefile <<'T'
all:
	@true

include checks/checks.mk
T
put $c/checks/checks.mk <<'T'
.PHONY: check-latchup crossings

check-latchup: $(GDS)
	@true

crossings:
	@true
T

c=fault; base $c; row $c 'plan:fault:delete_iso_ring   needs the divider layout'
printf '\n[[fault]]\nname = "delete_iso_ring"\ncommand = "make check-rings"\n' >> $c/signoff/hantile.toml

c=fault_literal; base $c; row $c 'plan:fault:delete_iso_ring   needs the divider layout'
printf "\n[[fault]]\nname = 'delete_iso_ring'\ncommand = 'make check-rings'\n" >> $c/signoff/hantile.toml

c=stretch; base $c; row $c 'plan:stretch:lpf_droop   the hold bench is not written yet'
printf '* hold bench\n.end\n' | put $c/benches/lpf_hold.sp

c=stretch_literal; base_toml $c; row $c 'plan:stretch:lpf_droop   the hold bench is not written yet'
printf '* hold bench\n.end\n' | put $c/benches/lpf_hold.sp
put $c/signoff/hantile.limits.toml <<'T'
kind = 'analog'

[[spec]]
name = 'lpf_droop'
figure = 'lpf_hold.droop_mv'
cell = 'sc_lpf'
max = 1
stretch = true
T

c=stretch_entry; base $c; row $c 'plan:stretch:lpf_droop   the hold bench is not written yet'
printf '\n[[bench]]\nname = "lpf_hold"\ndeck = "benches/hold.sp"\n' >> $c/signoff/hantile.toml

c=built_primitive; base $c; row $c 'plan:primitive:via_stack   the via stack is not drawn yet'
put $c/hantile/via.tcl <<'T'
proc hantile::via_stack {args} {
    return {}
}
T

c=built_study; base $c; row $c 'plan:study:crossings   make crossings is not written yet'
put $c/Makefile <<'T'
.PHONY: crossings

crossings: build/gds
	tclsh char/crossings.tcl
T

c=built_datasheet; base $c; row $c 'plan:datasheet:tspc_div2   the divider page waits for its block'
echo '# tspc_div2' | put $c/doc/datasheet/tspc_div2.md

c=built_budget; base $c; row $c 'plan:budget:extracted   the extracted divider is not measured yet'
put $c/doc/ci_budget.rst <<'T'
CI budget
=========

Extracted divider
-----------------

Run on the extracted divider.
T

# crossings tables, the header and then the rows on stdin
crossings() {
    { printf '# from make crossings at commit 0000000\nrow\tlimit\tworst_value\tworst_point\tmargin\tmisses\n'; cat; } \
        | put "$1/doc/datasheet/data/crossings.tsv"
}
c=crossing_open; base $c; row $c 'plan:crossing:nominal_3ghz   divides by three at ss and -40 C at 1.08 V'
printf 'nominal_3ghz\tat least 1\t0\tdivide_nominal signoff ss -40 C 1.08 V\t-1\t3\n' | crossings $c

c=built_crossing; base $c; row $c 'plan:crossing:nominal_3ghz   divides by three at ss and -40 C at 1.08 V'
printf 'nominal_3ghz\tat least 1\t1\tdivide_nominal signoff tt -40 C 1.08 V\t0\t0\n' | crossings $c

c=crossing_no_table; base $c; row $c 'plan:crossing:nominal_3ghz   divides by three at ss and -40 C at 1.08 V'

c=crossing_no_row; base $c; row $c 'plan:crossing:nominal_3ghz   divides by three at ss and -40 C at 1.08 V'
printf 'duty_3ghz\t45 to 55 %%\t51.9\tdivide_nominal signoff ss -40 C 1.2 V\t3.1\t0\n' | crossings $c

c=crossing_garbled; base $c; row $c 'plan:crossing:nominal_3ghz   divides by three at ss and -40 C at 1.08 V'
printf 'nominal_3ghz\tat least 1\t0\tdivide_nominal signoff ss -40 C 1.08 V\t-1\tthree\n' | crossings $c

c=crossing_twice; base $c; row $c 'plan:crossing:nominal_3ghz   divides by three at ss and -40 C at 1.08 V'
printf 'nominal_3ghz\tat least 1\t0\tdivide_nominal signoff ss -40 C 1.08 V\t-1\t3\nnominal_3ghz\tat least 1\t0\tdivide_nominal hrhc ss -40 C 1.08 V\t-1\t3\n' | crossings $c

# rows that cannot be judged
c=unknown_stretch; base $c; row $c 'plan:stretch:no_such_row   the bench is not written yet'

c=not_stretch; base_toml $c; row $c 'plan:stretch:lpf_droop   the hold bench is not written yet'
put $c/signoff/hantile.limits.toml <<'T'
kind = "analog"

[[spec]]
name = "lpf_droop"
figure = "lpf_hold.droop_mv"
cell = "sc_lpf"
max = 1
stretch = false
T

c=stretch_figure; base_toml $c; row $c 'plan:stretch:lpf_droop   the hold bench is not written yet'
put $c/signoff/hantile.limits.toml <<'T'
kind = "analog"

[[spec]]
name = "lpf_droop"
figure = "droop_mv"
cell = "sc_lpf"
max = 1
stretch = true
T

c=refused_kind; base $c; row $c 'plan:doc:datasheet   the divider page waits for its block'

c=no_makefile; base $c; row $c 'plan:study:crossings   make crossings is not written yet'

c=make_variable; base $c; row $c 'plan:study:crossings   make crossings is not written yet'
put $c/Makefile <<'T'
STUDY := crossings

$(STUDY): build/gds
	tclsh char/crossings.tcl
T

c=no_budget_page; base $c; row $c 'plan:budget:extracted   the extracted divider is not measured yet'

c=no_primitives; base $c; row $c 'plan:primitive:via_stack   the via stack is not drawn yet'

c=fault_number; base $c; row $c 'plan:fault:delete_iso_ring   needs the divider layout'
printf '\n[[fault]]\nname = 3\ncommand = "make check-rings"\n' >> $c/signoff/hantile.toml

c=fault_unnamed; base $c; row $c 'plan:fault:delete_iso_ring   needs the divider layout'
printf '\n[[fault]]\ncommand = "make check-rings"\n' >> $c/signoff/hantile.toml

# configuration
c=no_config; base_limits $c; row $c 'plan:fault:delete_iso_ring   needs the divider layout'

c=no_limits; base_toml $c; row $c 'plan:fault:delete_iso_ring   needs the divider layout'

c=no_include; base_limits $c; row $c 'plan:fault:delete_iso_ring   needs the divider layout'
put $c/signoff/hantile.toml <<'T'
[library]
cells = ["prim_inv_1x"]
T

c=empty_config; base_limits $c; row $c 'plan:fault:delete_iso_ring   needs the divider layout'
: | put $c/signoff/hantile.toml

c=empty_limits; base_toml $c; row $c 'plan:fault:delete_iso_ring   needs the divider layout'
echo '# limits' | put $c/signoff/hantile.limits.toml

c=unreadable_config; base_limits $c; row $c 'plan:fault:delete_iso_ring   needs the divider layout'
echo 'a folder where signoff/hantile.toml should be' | put $c/signoff/hantile.toml/README

c=garbled_config; base_limits $c; row $c 'plan:fault:delete_iso_ring   needs the divider layout'
put $c/signoff/hantile.toml <<'T'
include = "signoff/hantile.limits.toml"

[[fault]]
name = "delete_iso_ring
command = "make check-rings"
T

c=garbled_limits; base_toml $c; row $c 'plan:stretch:lpf_droop   the hold bench is not written yet'
put $c/signoff/hantile.limits.toml <<'T'
kind = "analog"

[[spec]]
name = "lpf_droop"
figure = lpf_hold.droop_mv
stretch = true
T

c=include_glob; base_limits $c; row $c 'plan:fault:delete_iso_ring   needs the divider layout'
put $c/signoff/hantile.toml <<'T'
include = "signoff/*.limits.toml"
T

# the list itself
c=garbled; base $c; row $c 'plan:cell:tspc_div2 not built'

c=missing; base $c
echo 'this folder holds no signoff/pending' | put $c/README

c=make_function; base $c; row $c 'plan:study:crossings   make crossings is not written yet'
printf 'define study\n%%: build/gds\n\t@true\nendef\n\n$(eval $(call study,crossings))\n' | put $c/Makefile

c=fault_escape; base $c; row $c 'plan:fault:delete_iso_ring   needs the divider layout'
printf '\n[[fault]]\nname = "delete_iso\\u005fring"\ncommand = "make check-rings"\n' >> $c/signoff/hantile.toml

# miss rows against the last signoff run
c=miss_unmet; miss $c; row $c 'plan:miss:lowpower_2ghz   fails at ss_cold on the schematic'
{ corners lowpower_2ghz '' 1.0 1.0 0.0 1.0 1.0 1.0 1.0; corners duty_2ghz % 50.1 49.7 51.2; } | values $c

c=miss_met; miss $c; row $c 'plan:miss:lowpower_2ghz   fails at ss_cold on the schematic'
corners lowpower_2ghz '' 1.0 1.0 1.0 1.0 1.0 1.0 1.0 | values $c

c=miss_at_bounds; miss $c; row $c 'plan:miss:duty_2ghz   outside 45 to 55 % at a corner'
corners duty_2ghz % 45.0 50.2 55.0 | values $c

c=miss_inside_min; miss $c; row $c 'plan:miss:duty_2ghz   outside 45 to 55 % at a corner'
corners duty_2ghz % 50.2 45.0001 51.3 | values $c

c=miss_inside_max; miss $c; row $c 'plan:miss:duty_2ghz   outside 45 to 55 % at a corner'
corners duty_2ghz % 50.2 54.9999 49.1 | values $c

c=miss_past_min_first; miss $c; row $c 'plan:miss:duty_2ghz   outside 45 to 55 % at a corner'
corners duty_2ghz % 44.9999 50.2 54.9999 | values $c

c=miss_past_min_last; miss $c; row $c 'plan:miss:duty_2ghz   outside 45 to 55 % at a corner'
corners duty_2ghz % 54.9999 50.2 44.9999 | values $c

c=miss_past_max_first; miss $c; row $c 'plan:miss:duty_2ghz   outside 45 to 55 % at a corner'
corners duty_2ghz % 55.0001 50.2 45.0001 | values $c

c=miss_past_max_last; miss $c; row $c 'plan:miss:duty_2ghz   outside 45 to 55 % at a corner'
corners duty_2ghz % 45.0001 50.2 55.0001 | values $c

c=miss_max_only_met; miss $c; row $c 'plan:miss:lpf_droop   droops too far at ss_hot'
corners lpf_droop mV 1e-05 0.99999 -0.5 | values $c

c=miss_max_only_past; miss $c; row $c 'plan:miss:lpf_droop   droops too far at ss_hot'
corners lpf_droop mV 1e-05 1.00001 -0.5 | values $c

c=miss_quoted; miss $c; row $c 'plan:miss:duty_2ghz   outside 45 to 55 % at a corner'
{ corners duty_2ghz % 50.2 50.1 50.3; echo 'duty_2ghz,"tt fin=1e9,2e9 label=""a""",49.9,%,schematic'; } | values $c

c=miss_not_measured; miss $c; row $c 'plan:miss:lowpower_2ghz   fails at ss_cold on the schematic'
corners duty_2ghz % 50.1 49.7 51.2 | values $c

c=miss_no_bounds_values; miss $c; row $c 'plan:miss:edge_nominal   no figure, as the search tops out'
corners edge_nominal ns 12.5 20.0 8.75 | values $c

c=miss_no_bounds_open; miss $c; row $c 'plan:miss:edge_nominal   no figure, as the search tops out'
corners duty_2ghz % 50.1 49.7 51.2 | values $c

c=miss_partial; miss $c; row $c 'plan:miss:duty_2ghz   outside 45 to 55 % at a corner'
corners duty_2ghz % 50.2 49.7 | values $c

c=miss_partial_no_bounds; miss $c; row $c 'plan:miss:edge_nominal   no figure, as the search tops out'
corners edge_nominal ns 12.5 20.0 | values $c

c=miss_no_corners; base_toml $c; row $c 'plan:miss:lowpower_2ghz   fails at ss_cold on the schematic'
put $c/signoff/hantile.limits.toml <<'T'
kind = "analog"

[[spec]]
name = "lowpower_2ghz"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
stretch = true
T
corners lowpower_2ghz '' 1.0 1.0 1.0 | values $c

c=miss_no_run; miss $c; row $c 'plan:miss:lowpower_2ghz   fails at ss_cold on the schematic'

c=miss_unreadable_run; miss $c; row $c 'plan:miss:lowpower_2ghz   fails at ss_cold on the schematic'
echo 'a folder where values.csv should be' | put $c/build/signoff/hantile/spec/values.csv/README

c=miss_header; miss $c; row $c 'plan:miss:lowpower_2ghz   fails at ss_cold on the schematic'
printf 'row,where,value,unit\r\nlowpower_2ghz,tt,1.0,\r\n' | put $c/build/signoff/hantile/spec/values.csv

c=miss_empty_run; miss $c; row $c 'plan:miss:lowpower_2ghz   fails at ss_cold on the schematic'
: | put $c/build/signoff/hantile/spec/values.csv

c=miss_unparsed; miss $c; row $c 'plan:miss:lowpower_2ghz   fails at ss_cold on the schematic'
{ corners lowpower_2ghz '' 1.0 0.0; echo 'duty_2ghz,tt,fin=1e9,50.2,%,schematic'; } | values $c

c=miss_open_quote; miss $c; row $c 'plan:miss:lowpower_2ghz   fails at ss_cold on the schematic'
{ corners lowpower_2ghz '' 1.0 0.0; echo 'lowpower_2ghz,"ff_hot cload=1e-14,1.0,,schematic'; } | values $c

c=miss_nan; miss $c; row $c 'plan:miss:lowpower_2ghz   fails at ss_cold on the schematic'
corners lowpower_2ghz '' 1.0 nan 1.0 | values $c

c=miss_inf; miss $c; row $c 'plan:miss:duty_2ghz   outside 45 to 55 % at a corner'
corners duty_2ghz % 50.2 inf 49.1 | values $c

c=miss_overflow; miss $c; row $c 'plan:miss:duty_2ghz   outside 45 to 55 % at a corner'
corners duty_2ghz % 50.2 -1e999 49.1 | values $c

c=miss_text; miss $c; row $c 'plan:miss:lowpower_2ghz   fails at ss_cold on the schematic'
corners lowpower_2ghz '' 1.0 yes 1.0 | values $c

c=miss_blank_value; miss $c; row $c 'plan:miss:lowpower_2ghz   fails at ss_cold on the schematic'
corners lowpower_2ghz '' 1.0 '' 1.0 | values $c

c=miss_unknown_row; miss $c; row $c 'plan:miss:no_such_row   fails at ss_cold on the schematic'
corners lowpower_2ghz '' 1.0 0.0 1.0 | values $c

c=miss_not_stretch; miss $c; row $c 'plan:miss:nominal_3ghz   fails at ss_cold on the schematic'
corners nominal_3ghz '' 1.0 0.0 1.0 | values $c

c=miss_bound_text; base_toml $c; row $c 'plan:miss:lowpower_2ghz   fails at ss_cold on the schematic'
put $c/signoff/hantile.limits.toml <<'T'
kind = "analog"

[[spec]]
name = "lowpower_2ghz"
figure = "divide.divides"
cell = "tspc_div2"
min = "1"
stretch = true
T
corners lowpower_2ghz '' 1.0 1.0 1.0 | values $c

c=miss_bound_nan; base_toml $c; row $c 'plan:miss:duty_2ghz   outside 45 to 55 % at a corner'
put $c/signoff/hantile.limits.toml <<'T'
kind = "analog"

[[spec]]
name = "duty_2ghz"
figure = "divide.duty_pct"
cell = "tspc_div2"
min = 45
max = nan
stretch = true
T
corners duty_2ghz % 50.2 49.1 | values $c

c=miss_twice; miss $c; row $c 'plan:miss:lpf_droop   droops too far at ss_hot'
printf '\n[[spec]]\nname = "lpf_droop"\nfigure = "lpf_hold.droop_mv"\nmax = 2\nstretch = true\n' >> $c/signoff/hantile.toml
corners lpf_droop mV 0.5 0.7 | values $c

put README <<'T'
Generated by tests/make_pending_cases.sh; edit that script and run it again.
T
