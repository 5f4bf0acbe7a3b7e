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
T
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

put README <<'T'
Generated by tests/make_pending_cases.sh; edit that script and run it again.
T
