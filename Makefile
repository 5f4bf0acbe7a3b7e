# Hantile: SG13G2 layout primitives and blocks

KIT      := $(if $(strip $(PDK_ROOT)),$(PDK_ROOT)/ihp-sg13g2,$(error PDK_ROOT is not set; it names the folder that holds ihp-sg13g2))
MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
SHELL    := /bin/bash
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
STAMP    := tclsh char/stamp.tcl

# a cell folder with a layout script
CELLS := $(foreach dir,$(wildcard cells/*),$(if $(wildcard $(dir)/$(notdir $(dir)).tcl),$(notdir $(dir))))
GDS   := $(CELLS:%=build/gds/%.gds)
LIB   := $(wildcard hantile/*.tcl)

# the sign-off run, its stamp, what it reads as char/stamp.tcl takes it, and the closing lines
SIGNOFF_RUN    := build/signoff/hantile
SIGNED         := $(SIGNOFF_RUN).stamp
SIGNOFF_INPUTS := $(shell $(STAMP) sources 2>/dev/null)
VERDICT        := tclsh char/verdict.tcl $(SIGNOFF_RUN)

# schematics written by a generator from the cell's sizing.tcl
GENERATED := $(patsubst cells/%/netlist.tcl,%,$(wildcard cells/*/netlist.tcl))
NETLISTS  := $(GENERATED:%=build/netlist/%.spice)

# the caller's -j, or one job a core
JOBS := $(if $(filter -j% j%,$(MAKEFLAGS)),,-j$(shell nproc))

.PHONY: FORCE all deps gds check-cells signoff-part verdict test-cells test-verdict check-body-current layout-png netlists schematics test test-tcl test-magic test-xcheck test-datasheet test-probe test-pending test-make test-docs test-rules test-benches test-netlist test-convergence test-crossings test-sweeps check-pending probes xcheck datasheet signoff crossings crossings-tables convergence characterise plots clean
.DELETE_ON_ERROR:

all: deps gds netlists xcheck build/datasheet/primitives.md build/datasheet/tspc_div2.md
	@$(VERDICT)

deps:
	@sh tools/deps.sh

gds: $(GDS)

# One Magic run per cell folder, and make -j runs them side by side. hantile/build.tcl writes
# build/gds/CELL.inputs beside the GDS, every file of the tree that the script read (the cell's
# Tcl, its pin table, any sizing, hantile/), and those are the GDS's prerequisites as well. A GDS
# without that list is built again.
.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.tcl cells/$$*/$$*.pins $(LIB) $(MAGICRC) \
    $$(if $$(wildcard build/gds/$$*.inputs),$$(wildcard $$(strip $$(file <build/gds/$$*.inputs))),FORCE)
	@mkdir -p build/gds build/log
	@echo "magic $*"
	@CELL=$* OUT=build/gds $(MAGIC) hantile/build.tcl > build/log/$*.gds.log 2>&1 \
	  || { cat build/log/$*.gds.log; exit 1; }

# A cell folder without its pin table would otherwise stop with "No rule to make target" for the
# GDS, which does not name the table.
cells/%.pins:
	@echo "gds: $@ is missing, the pin table that $(@:.pins=.tcl) labels its ports from (Adding a cell, in the README)" >&2; exit 1

# a folder under cells/ that sign-off or the ring check would skip
check-cells:
	tclsh tools/cells.tcl

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%/netlist.tcl cells/%/sizing.tcl
	@mkdir -p build/netlist
	tclsh $< $@

# renews the committed schematics from their sizing
schematics:
	@for cell in $(GENERATED); do tclsh cells/$$cell/netlist.tcl cells/$$cell/$$cell.spice || exit 1; done

test-tcl:
	tclsh tests/test_hantile.tcl
	tclsh tests/test_pins.tcl
	tclsh tests/test_narrow.tcl
	tclsh tests/test_via.tcl
	tclsh tests/test_columnrow.tcl
	tclsh tests/test_route.tcl

test-magic:
	@mkdir -p build/test
	@$(MAGIC) tests/test_draw.tcl > build/test/draw.log 2>&1; status=$$?; \
	  grep -E '^(====|draw: )' build/test/draw.log; \
	  grep -q '^draw: [0-9]* passed, 0 failed' build/test/draw.log && [ $$status -eq 0 ] \
	  || { cat build/test/draw.log; exit 1; }
	PDK_ROOT=$(PDK_ROOT) tclsh tests/test_example.tcl

include checks/checks.mk
include checks/own.mk

test-xcheck:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) tests/test_xcheck.py
	$(PYTHON_EXE) tests/test_xcheck_divider.py
	$(PYTHON_EXE) tests/test_xcheck_tcq.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) tests/test_body_current.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) tests/test_fixtures.py

# cross-checks read the stamped signoff run, which make runs first when it is missing or older
# than what it reads
xcheck: $(SIGNED)
	@$(STAMP) check $(SIGNOFF_RUN)
	@mkdir -p build/xcheck
	@set -o pipefail; $(PYTHON_EXE) xcheck/inv_delay.py | tee build/xcheck/inv_delay.txt
	@set -o pipefail; $(PYTHON_EXE) xcheck/mim_unit.py | tee build/xcheck/mim_unit.txt
	@set -o pipefail; $(PYTHON_EXE) xcheck/power.py | tee build/xcheck/power.txt
	@set -o pipefail; $(PYTHON_EXE) xcheck/duty.py | tee build/xcheck/duty.txt
	@set -o pipefail; $(PYTHON_EXE) xcheck/edge_count.py | tee build/xcheck/edge_count.txt
	@signoff sim signoff/hantile.toml tcq --corner tt --at fin=3e9 --at vfbb=0.0 --at cload=1e-14 --out build/xcheck/tcq -j 1 > build/xcheck/tcq_sim.txt \
	  || { cat build/xcheck/tcq_sim.txt; exit 1; }
	@set -o pipefail; $(PYTHON_EXE) xcheck/tcq.py | tee build/xcheck/tcq.txt
	@set -o pipefail; $(PYTHON_EXE) xcheck/body_current.py --kit $(KIT) | tee build/xcheck/body_current.txt

# the body-current cross-check on a bias run of its own at tt, as the open-tie fault runs it
check-body-current: gds
	signoff sim signoff/hantile.toml bias --corner tt --out build/body_current -j 1
	$(PYTHON_EXE) xcheck/body_current.py --kit $(KIT) --signoff build/body_current

test-cells:
	tclsh tests/test_cells.tcl

test-verdict:
	tclsh tests/test_verdict.tcl

test-datasheet:
	tclsh tests/test_datasheet.tcl
	$(PYTHON_EXE) tests/test_layout_png.py

test-probe:
	tclsh tests/test_probe.tcl

test-pending:
	tclsh tests/test_pending.tcl

test-make:
	tclsh tests/test_make.tcl

test-docs:
	tclsh tests/test_docs.tcl
	tclsh tests/test_reference.tcl

test-netlist:
	tclsh tests/test_netlist.tcl

# search benches on ranges they must refuse, through signoff sim
test-benches:
	tclsh tests/test_benches.tcl

test-convergence:
	tclsh tests/test_convergence.tcl

test-crossings:
	tclsh tests/test_crossings.tcl

test-sweeps:
	tclsh tests/test_sweeps.tcl

test-rules:
	PDK_ROOT=$(PDK_ROOT) tclsh tests/test_rules.tcl

# a plan: row must go once its item exists
check-pending:
	@$(STAMP) check $(SIGNOFF_RUN)
	tclsh tools/pending.tcl

# The divider's benches at every process, temperature and supply of the crossings, on three
# extractions, outside CI. The signoff netlist is the one that signoff sim extracts, kept once
# so that every run reads the same file.
CROSSINGS_JOBS ?= $(shell nproc)
CROSSINGS_NETLISTS := $(foreach style,signoff hrhc lrlc,build/crossings/netlist/tspc_div2_$(style).spice)

crossings: gds $(CROSSINGS_NETLISTS)
	set -o pipefail; tclsh char/crossings.tcl run build/crossings $(CROSSINGS_JOBS) | tee build/crossings/report.txt

# the datasheet's tables from the last make crossings, committed as short reports
crossings-tables:
	tclsh char/crossings.tcl tables build/crossings/results.tsv signoff/hantile.limits.toml signoff/hantile.toml doc/datasheet/data

build/crossings/netlist/tspc_div2_signoff.spice: build/gds/tspc_div2.gds char/crossings.toml
	@mkdir -p build/crossings/netlist build/log
	signoff sim char/crossings.toml bias --corner tt --samples 0 -j 1 --out build/crossings/netlist/signoff \
	  > build/log/crossings_signoff.log 2>&1 || { cat build/log/crossings_signoff.log; exit 1; }
	cp build/crossings/netlist/signoff/netlists/tspc_div2.spice $@

build/crossings/netlist/tspc_div2_%.spice: build/gds/tspc_div2.gds char/extract.tcl
	@mkdir -p build/crossings/netlist build/log
	CELL=tspc_div2 STYLE=$* OUT=build/crossings/netlist/$* $(MAGIC) char/extract.tcl \
	  > build/log/extract_$*.log 2>&1 || { cat build/log/extract_$*.log; exit 1; }
	cp build/crossings/netlist/$*/tspc_div2.spice $@

# Sweeps of the divider on the extracted netlist, outside CI, their tables committed under
# doc/datasheet/data. Another long run may share the cores, so three jobs unless told.
CHARACTERISE_JOBS ?= 3
PLOTS := fmax_vdd fmax_bias power_fin duty_load body_current edge_limit

characterise: gds
	tclsh char/sweeps.tcl run build/characterise $(CHARACTERISE_JOBS)
	tclsh char/sweeps.tcl tables build/characterise doc/datasheet/data

# the datasheet's plots from the committed tables
plots: $(PLOTS:%=doc/datasheet/tspc_div2_%.png)

doc/datasheet/tspc_div2_%.png: doc/datasheet/data/%.tsv doc/datasheet/tspc_div2_%.gp
	gnuplot -c doc/datasheet/tspc_div2_$*.gp $< $@

doc/datasheet/data/%.tsv:
	@echo "plots: $@ is missing; make characterise writes the sweeps' tables, make crossings edge_limit.tsv"; exit 1

# the slow benches' verdicts against half their maximum step, at the corner with the most
# leakage and at ss_cold for the edges, outside CI
convergence: gds
	tclsh char/convergence.tcl run fmin ff_hot build/convergence/fmin vdd=0.8 vfbb=0.4 cload=1e-14
	tclsh char/convergence.tcl run edge ff_hot build/convergence/edge_ff_hot
	tclsh char/convergence.tcl run edge ss_cold build/convergence/edge_ss_cold
	tclsh char/convergence.tcl run edge_limit ff_hot build/convergence/edge_limit fin=10e6 cload=1e-14 vdd=0.8 vfbb=0.4

# schematic probes of the design review, run by hand
probes:
	tclsh char/probe.tcl char/probes/slow_clock.sp
	tclsh char/probe.tcl char/probes/mode_order.sp

# a build writes its pages under build/; only make datasheet renews the committed ones
build/datasheet/primitives.md: xcheck
	tclsh char/datasheet.tcl build/signoff/hantile $@ build/xcheck

build/datasheet/tspc_div2.md: xcheck
	tclsh char/datasheet.tcl build/signoff/hantile $@ build/xcheck tspc_div2

# renews the committed layout picture of the datasheet
layout-png: build/gds/tspc_div2.gds
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) doc/datasheet/layout_png.py $< tspc_div2 doc/datasheet/tspc_div2_layout.png

datasheet: xcheck layout-png
	tclsh char/datasheet.tcl build/signoff/hantile doc/datasheet/primitives.md build/xcheck
	tclsh char/datasheet.tcl build/signoff/hantile doc/datasheet/tspc_div2.md build/xcheck tspc_div2

# The stamp beside the run names its commit and sources for the datasheet pages. A report.json
# newer than the stamp comes from a signoff run that make did not stamp, so the run is made again.
define run_signoff
	tclsh tools/cells.tcl
	$(STAMP) start $(SIGNOFF_RUN)
	signoff run signoff/hantile.toml
	$(STAMP) finish $(SIGNOFF_RUN)
endef

# The target is $(SIGNED) written out, because tools/pending.tcl reads the Makefile's targets
# and refuses one made from a variable.
build/signoff/hantile.stamp: $(GDS) $(NETLISTS) $(SIGNOFF_INPUTS) $(wildcard $(SIGNOFF_RUN)/report.json)
	$(run_signoff)

# make signoff runs it whether or not the stamp is up to date
ifneq ($(filter signoff,$(MAKECMDGOALS)),)
build/signoff/hantile.stamp: FORCE
endif
FORCE:

signoff: $(SIGNED)
	@$(VERDICT)

# some checks or groups of signoff, written to build/signoff/part so that the stamped run stays
signoff-part: gds netlists
	@test -n "$(ONLY)" || { echo "signoff-part: name the checks or groups, as in make signoff-part ONLY=drc,lvs"; exit 1; }
	signoff run signoff/hantile.toml --only $(ONLY) --out build/signoff/part

verdict:
	@$(VERDICT)

test: deps
	$(MAKE) $(JOBS) gds netlists
	$(MAKE) test-tcl test-magic test-rings test-latchup test-widemetal test-xcheck test-datasheet test-probe test-pending test-make test-docs test-rules test-netlist test-benches test-convergence test-crossings test-sweeps test-cells test-verdict
	$(MAKE) check-rings check-latchup check-widemetal
	$(run_signoff)
	$(MAKE) check-pending
	$(MAKE) xcheck
	@$(VERDICT)

clean:
	rm -rf build
