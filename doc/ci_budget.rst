CI budget
=========

CI must end within 60 minutes on two cores. The figures below are measured,
and each table names the run that made it. The divider's estimate in the
Hantile architecture, section Budgets (about 310 runs before the fault
copies, an extracted run up to ten times the 1.4 to 1.8 s of a schematic
run), is checked against the first extracted divider layout in the last
section.

Primitive cells
---------------

Run: ``bash .ci/run`` in a fresh clone of main at the commit that added the
six primitive test cells (prim_nmos_1x, prim_nmos_4x, prim_pmos_1x,
prim_pmos_4x, prim_iso_nmos, prim_iso_pmos_edge), 2026-12-25, on the
session's 8-core machine. Times are the ones that ``signoff run`` prints for
each check, and wall-clock time for the rest.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Note
   * - layouts (``make -j4 gds``)
     - 1 s
     - six Magic runs
   * - procedure tests (tclsh and Magic)
     - 1 s
     - 113 cases
   * - signoff lock
     - 0 s
     - no ../shared beside that clone, so N/A there
   * - signoff spec
     - 0 s
     - every row waits for the divider
   * - signoff lvs
     - 1 s
     - six cells
   * - signoff pex
     - 1 s
     - six cells
   * - signoff drc
     - 11 s
     - six cells, the kit's main and maximal decks
   * - whole ``make test``
     - 14 s
     -
   * - whole ``.ci/run``
     - 15 s
     - packages were already present

DRC is the largest item so far, at about 2 s a cell against the 22 s a cell
assumed for the kit's deck before any layout existed.

Primitive cells with benches
----------------------------

Run: ``bash .ci/run`` in a fresh clone of main at the commit that committed
the raw-file test cases, 2026-12-25, on the session's 8-core machine: 18
cells, and 12 stretch rows on four benches (inv, tspc1, tspc2, tspc3), each at
7 corners in both modes, so 56 extracted transient runs.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Note
   * - layouts, procedure and check tests, ring check
     - about 5 s
     - 231 test cases in all
   * - signoff lock
     - 0 s
     -
   * - signoff lvs
     - 4 s
     - 18 cells
   * - signoff pex
     - 4 s
     - 18 cells
   * - signoff spec
     - 11 s
     - 56 runs of the primitive benches
   * - signoff drc
     - 18 s
     - 18 cells
   * - inverter delay cross-check
     - under 1 s
     - one ngspice run
   * - whole ``make test``
     - 32 s
     -
   * - whole ``.ci/run``
     - 33 s
     - packages were already present

A primitive bench run takes about 0.2 s of CPU on the extracted netlist,
well below the 1.4 to 1.8 s of a divider run on the schematic over 40
input cycles (Hantile architecture, section Budgets).

All primitives with the own checks
----------------------------------

Run: ``bash .ci/run`` in a fresh clone of main at the commit that added the
latch-up and wide-metal checks, 2026-12-25, on the session's 8-core machine:
24 cells, 19 stretch rows on seven benches, 77 extracted runs, and the three
own geometric checks.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Note
   * - layouts, procedure tests, check tests, own checks on 24 GDS
     - about 30 s
     - 413 test cases and check results in all
   * - signoff lvs
     - 4 s
     - 24 cells
   * - signoff pex
     - 4 s
     - 24 cells
   * - signoff spec
     - 8 s
     - 77 runs of the primitive benches
   * - signoff drc
     - 14 s
     - 24 cells
   * - cross-checks
     - about 1 s
     - inverter delay, MIM unit
   * - whole ``make test``
     - 60 s
     -
   * - whole ``.ci/run``
     - 61 s
     - packages were already present

The own checks and their tests now take about as long as signoff. The
divider's extracted runs will dominate once it exists. At 18 s a run, ten
times a schematic run, the 50 plain runs alone would take 15 minutes on
one core, so its first layout is measured before the bench counts are
fixed.

Narrow-end test cells and the second MIM array
----------------------------------------------

Run: ``bash .ci/run`` in a fresh clone of main at commit 6664518, with a
read-only copy of the shared folder beside it and an empty environment
apart from PATH, PDK_ROOT and PYTHON_EXE, 2026-12-25, on the session's
8-core machine: 31 cells (the seven ``_min`` cells added), 22 stretch rows
on eight benches, 84 extracted runs, the three own checks and both
cross-checks.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Note
   * - layouts, procedure tests, check tests, own checks on 31 GDS
     - about 25 s
     - 721 test cases and check results in all
   * - signoff lvs
     - 3 s
     - 31 cells
   * - signoff pex
     - 3 s
     - 31 cells
   * - signoff spec
     - 6 s
     - 84 runs of the primitive benches
   * - signoff drc
     - 7 s
     - 31 cells
   * - whole ``make test``
     - 44 s
     - layouts built with ``-j8``, one job a core

DRC took 7 s for 31 cells against 14 s for 24 in the run before. We have
not looked into why. The run stays far inside the 60 minutes that CI has on
two cores.

The divider on its schematic
----------------------------

Run: ``bash .ci/run`` in a fresh clone of main at commit cbeecd5, with a
read-only copy of the shared folder beside it and an empty environment
apart from PATH, PDK_ROOT and PYTHON_EXE, 2026-12-25, with the whole run
held to two cores of the session's machine (``taskset -c 0,1``), so
``make`` took ``-j2``. tspc_div2 has no layout yet, so its rows ran on the
schematic.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Note
   * - layouts, procedure tests, check tests, bench tests, own checks
     - about 40 s
     - 930 test cases and check results in all
   * - signoff lvs, pex
     - 10 s each
     - 31 cells
   * - signoff drc
     - 17 s
     - 31 cells
   * - signoff spec
     - 210 s
     - the primitive benches and every divider row
   * - signoff faults
     - 19 s
     - both shrink faults, each rerunning its row at seven corners
   * - whole ``make test``
     - 286 s
     -
   * - whole ``.ci/run``
     - 287 s
     - packages were already present

The divider's runs, counted from the run folders and timed one bench at a
time with ``signoff sim signoff/hantile.toml BENCH --schematic -j 1`` on one
core while other jobs shared the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time on one core
     - Per run
   * - divide (3 GHz, 0.5 and 2 GHz low-power, 100 MHz sine, 20 samples)
     - 55
     - 147 s
     - 2.7 s
   * - fmin (14 searches, 2 to 9 runs each)
     - 42
     - 95 s
     - 2.3 s
   * - fmax (6 searches of 9 runs)
     - 54
     - 117 s
     - 2.2 s
   * - edge (6 searches that stop at their top)
     - 12
     - 29 s
     - 2.4 s
   * - mode
     - 3
     - 22 s
     - 7.3 s
   * - bias (two operating points a run)
     - 7
     - 4 s
     - 0.5 s
   * - all divider benches
     - 173
     - 414 s
     - 2.4 s

A schematic run takes about 2.4 s of one core, above the 1.4 to 1.8 s of
the architecture's probe because the cell now holds both buffers and runs
41 input cycles. An extracted run is expected to take up to ten times as
long, which at 173 runs would be about 70 minutes of one core, or 35 on
two, before the fault copies. The first extracted layout is measured
before the search step counts and the CI corners are fixed
(``plan:budget:extracted``).

The divider extracted
---------------------

The divider's layout is extracted with wire resistance and capacitance
(``parasitics = "rc"``), 17 devices with about 100 resistors and 280
capacitors. Every search step is a run of its own, counted from the
transient analyses in each search's log. The benches were timed one at a
time with ``signoff sim signoff/hantile.toml BENCH -j 1 --out
build/budget/BENCH`` on one core (``taskset -c 7``) at commit 01dd041,
while other jobs shared the rest of the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time on one core
     - Per run
   * - divide (3 GHz, 0.5 and 2 GHz low-power, 100 MHz sine, 20 samples)
     - 55
     - 202 s
     - 3.7 s
   * - fmin (14 searches: 13 of 2 steps, 9 steps at low-power ff_hot)
     - 35
     - 144 s
     - 4.1 s
   * - fmax (6 searches of 9 steps)
     - 54
     - 184 s
     - 3.4 s
   * - edge (6 searches that stop at their top, 2 steps each)
     - 12
     - 48 s
     - 4.0 s
   * - mode
     - 3
     - 36 s
     - 12.1 s
   * - bias (two operating points a run)
     - 7
     - 4 s
     - 0.6 s
   * - all divider benches
     - 166
     - 618 s
     - 3.7 s

An extracted run takes about 1.5 times a schematic run, not the ten times
that the architecture allowed, because the resistors and capacitors add
about 400 elements to a circuit whose step count is set by the input
period. The divider's 166 runs take about 10 minutes of one core, or 5 on
two. The faults add their reruns: each shrink fault reruns one row at seven
corners, open_body_tie_lp reruns lowpower_500mhz at seven corners and
open_body_tie_bias one bias run, about 30 runs or 2 minutes of one core,
beside a rebuild of the patched layouts.

No search was shortened and no corner dropped: the fmax, edge and mode rows
stay at tt, ss_cold and ff_hot in CI (design review finding 14), and every
other row runs at all seven corners.

The whole CI run with the extracted divider: ``bash .ci/run`` in a fresh
clone of main at commit 1f0b141, with a read-only copy of the shared
folder beside it and an empty environment apart from PATH, PDK_ROOT and
PYTHON_EXE, the whole run held to two cores (``taskset -c 0,1``):

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Note
   * - layouts, procedure tests, check tests, bench tests, own checks
     - about 50 s
     - 1560 test cases and check results in all
   * - signoff lvs, pex
     - 13 s each
     - 38 cells
   * - signoff drc
     - 17 s
     - 38 cells
   * - signoff spec
     - 380 s
     - the primitive benches and every divider row, extracted
   * - signoff faults
     - 107 s
     - six entries, with the patched layouts rebuilt and extracted
   * - whole ``make test``
     - 584 s
     -
   * - whole ``.ci/run``
     - 585 s
     - packages were already present

CI takes under 10 minutes of the 60 on two cores, far inside the
45 minutes past which searches would have to be cut, so nothing was cut.

Time step of the slow benches
-----------------------------

Below 100 MHz a run spends most of its time with the clock flat, while the
dynamic nodes of the second and third stage leak. Those nodes hold about
1 fC, a tenth of ngspice's default chgtol of 10 fC, so the
truncation-error control never limits the step on them and the step is
set by the maximum step alone. At ff and 125 C in the low-power mode, the
corner with the most leakage, the verdict of the fmin bench moved with
that step.

Run: standalone ngspice decks made from the fmin run of ``signoff run
signoff/hantile.toml`` at commit 8c87c94, ff_hot, 0.8 V with 0.4 V bias,
the bench's rule on 32 judged cycles (16 rises divide), one core each.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Options
     - 6.49 MHz
     - 7.0 MHz
     - 7.5 MHz
     - Time a run
   * - period / 200
     - default
     - 16 rises
     - 16
     - 16
     - 4 to 5 s
   * - period / 800
     - default
     - 16
     - 16
     - 16
     - 10 to 11 s
   * - period / 1600
     - default
     - 32
     - 16
     -
     - 20 to 21 s
   * - period / 3200
     - default
     - 48
     - 32
     - 16
     - 34 to 41 s
   * - period / 6400
     - default
     - 46
     -
     -
     - 83 s
   * - period / 200
     - chgtol=1e-17
     - 45
     - 32
     - 16
     - 5 to 8 s
   * - period / 400
     - chgtol=1e-17
     - 45
     - 32
     - 16
     - 8 s

With chgtol at 1e-17 the step of a 200th of the period gives the verdicts
of the finest fixed steps for 1.1 to 1.9 times the time of a run with the
default, where a 3200th of the period costs eight times as much. The fmin
bench, the edge benches and the divide bench below 100 MHz set it.

The edge benches need a finer step as well. Through ``signoff sim`` of the
edge bench at ff_hot in the low-power mode, 10 MHz with equal 1 ns edges
(benches of commit 92ed4ca), a 200th of the period gave 31 rises and a
400th and an 800th gave 16, while 0.7, 0.85, 1.2, 1.5 and 2 ns all divided
at a 200th. The edge and edge_limit benches take a 400th of the period.

``make convergence`` runs each slow bench at ff_hot with its own maximum
step and with half of it, and fails when any verdict of a run differs
(``char/convergence.tcl``, ``stepdiv`` of the bench doubled).

Run: ``make convergence`` at commit 4c897af, one core a run, while
``make crossings`` shared the machine.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Places
     - Verdicts
     - Own step
     - Half the step
   * - fmin, ff_hot, low-power
     - 1 search
     - 15, all the same
     - 72.9 s (a 200th)
     - 113.4 s
   * - edge, ff_hot, both modes
     - 6 runs
     - 6, all the same
     - 54.3 s (a 400th)
     - 98.5 s
   * - edge, ss_cold, both modes
     - 6 runs
     - 6, all the same
     - 50.6 s (a 400th)
     - 75.9 s

The edge search of ``make crossings`` was run the same way (``tclsh
char/convergence.tcl run edge_limit ff_hot OUT fin=10e6 cload=1e-14
vdd=0.8 vfbb=0.4``, benches of commit 7fed8aa), which ``make
convergence`` now also runs: both of its
verdicts, at 1 ns and at the 40 ns top, stayed the same with half of a
400th of the period, 14.4 s against 25.6 s.

The whole sign-off run with these benches took 4 min 52 s on the
session's eight cores (``make signoff`` at commit 8a1aff7, spec 251 s).

The whole CI run with these benches: ``bash .ci/run`` in a fresh clone of
main at commit 360905f, with a read-only copy of the shared folder beside
it, an empty environment apart from PATH, PDK_ROOT and PYTHON_EXE, and the
whole run held to two cores (``taskset -c 0,1``).

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Note
   * - signoff lvs, pex
     - 15 s each
     - 40 cells
   * - signoff drc
     - 21 s
     - 40 cells
   * - signoff spec
     - 876 s
     - 19 binding items; the fmin list, the 42 edge runs and chgtol
       account for most of the rise from 380 s
   * - signoff faults
     - 126 s
     - six entries
   * - whole ``make test``
     - 1128 s
     - 1777 test cases and check results, 0 failed

CI takes about 19 of its 60 minutes on two cores. Nothing was cut.
