Design review findings
======================

The Hantile architecture was reviewed before any layout existed. This
table keeps each finding with the case that showed it, what we changed, and
the test or run that holds the change. A finding whose test belongs to a
part that is not built yet, or whose item is still open, names its row in
``signoff/pending``.

The first ten rows come from "Design review of the first plan", and rows
13 to 15 from "Design review of the divider changes". Rows 11
and 12 come from a second reading of the architecture in which nothing was
simulated. Both concern the divider, so each was first run as a schematic
probe on the primitive cells' schematics (``tclsh char/probe.tcl
char/probes/NAME.sp``, ngspice 45, tt), and is now held by a bench on the
divider's own schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With VNB open or tied to 0 V the p-well settles between -0.2 and
       +0.18 V, and the divider still divides 0.5 GHz in low-power mode at
       all seven corners, so the open tie cannot fail lowpower_500mhz.
     - high
     - Three fault entries: open_body_tie_lvs (lvs), open_body_tie_lp
       (listed as an expected miss, never caught by weakening the design),
       open_body_tie_bias (the body-current cross-check).
     - The three faults on the divider layout, one patch
       (``tests/faults/open_body_tie.patch``, the p-well's ptap contacts
       erased). open_body_tie_lvs is caught (the NMOS bodies extract on a
       floating well net), open_body_tie_bias is caught (``make
       check-body-current`` finds 0 nA on VNB against 25.7 nA by hand), and
       open_body_tie_lp misses as expected, dividing at all seven corners
       with the tie open: ``hantile:faults:open_body_tie_lp``.
   * - 2
     - A PMOS at minimum spacing to the isolated p-well has its P+ over a
       band of NWell and nBuLay narrower than 2.28 um, which Magic reads
       from GDS as a pnpMPA.
     - high
     - ``hantile::iso_well`` draws nBuLay under the ring and under every
       NWell extension it is given, and refuses an extension not wider than
       2.28 um (``pnp.band`` in rules.tcl). Our first build of
       prim_iso_pmos_edge, with a PMOS well 1.94 um wide, extracted as
       pnpMPA; it now sits in a 2.38 um extension and extracts as
       sg13_lv_pmos.
     - LVS of prim_iso_pmos_edge in the signoff run, and the tests
       ``iso-limit-extend-pnp`` and ``iso-limit-extend-pnp-high``. In the
       divider every PMOS sits in the NWell extension over nBuLay that
       ``hantile::column_row`` draws, and all eight extract as
       sg13_lv_pmos.
   * - 3
     - A bisection whose last two steps both pass or both fail makes "the
       lower divides, the upper does not" fail on a correct search, and a
       bare edge count calls an output peaking at 0.84 V a division.
     - high
     - The fmax search keeps the raw files of its final bracket, and the
       cross-check applies the bench's whole rule (16 rises and the 10/90
       swing) to both ends.
     - ``xcheck/edge_count.py`` (``make xcheck``) on both ends of every
       fmax search, with its tests in ``tests/test_xcheck_divider.py``,
       among them a fail file that fails on swing alone.
   * - 4
     - Signed body-pin currents cancel (25.6 nA out of VNB, 39.8 nA into
       VPB gives 14.2 nA), and a negative figure fails a max-only row.
     - medium
     - The bias bench prints each pin's magnitude and their sum, and the
       datasheet calls the figure a lower bound.
     - ``benches/bias.sp`` prints ivnb_na, ivpb_na and ibias_ua, and
       ``xcheck/body_current.py`` holds each pin's signed current at 125 C
       to the hand calculation within 0.5 %, with its tests in
       ``tests/test_body_current.py``.
   * - 5
     - With a fixed 1 ps step, run time follows simulated time, so the
       fmin searches alone would take over 11 hours.
     - high
     - Every transient sets its maximum step from the input period; fmin
       bisects on log frequency with a fixed count of steps; bias is a DC
       operating point; CI is budgeted from measured runs.
     - The tables of the CI budget page, the last from the
       first whole extracted run of the divider.
   * - 6
     - Once duty is fixed in the buffer, the shrunk clocked NMOS of the
       second stage still divides at every corner and only duty fails.
     - high
     - Two fault entries, shrink_clocked_nmos_divides and
       shrink_clocked_nmos_duty; a miss is listed, never hidden by resizing.
     - The two [[fault]] entries. Their build renews the schematic and the
       layout, which draws the shrunk device as a dogbone, and both are
       caught on the extracted cell (faults check of ``signoff run`` at
       commit 210d120): it does not divide 3 GHz at tt, ss_hot, ss_cold and
       sf, and duty is 22.1 to 37.8 % at the other three corners.
   * - 7
     - Widening the dynamic-node devices to fix duty makes the precharged
       node sag at ff and 125 C in low-power mode, and fmin fails.
     - high
     - Duty is set in the static buffer; the second stage's evaluate NMOS
       and the third stage's PMOS stay narrow or long; every sizing change
       reruns fmin at low-power ff_hot.
     - fmin_lowpower at ff_hot in signoff, 9.31 MHz on the schematic and
       6.49 MHz on the extracted layout, with s1_clock_p and s3_pullup_p at
       0.25 um (divider page, How the sizing was chosen). The supply crossings at 125 C (make
       crossings at c8d3387) put fmin_lowpower at 10 MHz at most, at sf
       and 0.8 V (row 50).
   * - 8
     - At the divider's rate the filter switch's R_on C1 exceeds the phase
       (-64 % corner error), and switch parasitics add about 3 fF to C1.
     - medium
     - fs = 50 MHz, R_on C1 at most a seventh of a phase, switch node
       capacitance at most 1 % of C1, prediction from total extracted
       node capacitance.
     - lpf_corner and its hand calculation. Not built:
       ``plan:stretch:lpf_corner``, ``plan:xcheck:filter_corner``.
   * - 9
     - At ff and 125 C an off transmission gate leaks 4.2 to 9.1 nA, so
       1 mV of droop in 1 us needs picofarads of C2 per um of switch.
     - medium
     - The hold bench is stated, and C2 or a T-switch is sized from it; the
       row is stretch, so a miss is printed with its best figure.
     - lpf_droop. Not built: ``plan:stretch:lpf_droop``,
       ``plan:bench:lpf_hold``.
   * - 10
     - The kit generates nBuLay 1 um inside a wide NWell, not outside; the
       rules document and the kit's deck disagree on running LU.b.
     - low
     - The area margin is taken from the drawn nBuLay; LU.b is measured by
       our own check.
     - ``checks/latchup.py`` (``make check-latchup``) on every built GDS,
       with its cases in ``tests/test_latchup.py``.
   * - 11
     - A slow clock edge leaves every clocked device on at once, and the
       three stages with their feedback may toggle Q more than once per
       edge. Every bench uses 30 ps edges.
     - high
     - The case holds. Probe ``slow_clock`` (a divider built from the
       prim_tspc1_1x, prim_tspc2_1x, prim_tspc3_1x and prim_inv_1x
       schematics, nominal mode, 100 MHz, 10 fF) counted 16 rises of Q in
       32 clock cycles with linear edges of 30 ps, 1, 2 and 2.5 ns, but 32
       with 3 ns edges and 32 with a full-swing sine. The same sine through
       two prim_inv_1x inverters gave 16. The divider will take an input
       buffer, and its port table the largest edge time found at every
       corner in both modes.
     - The six edge rows (row 36) hold the extracted divider at 20 MHz to
       a triangle clock with 20 ns edges and to each one-sided 20 ns edge,
       at all seven corners in both modes, and the rows
       sine_100mhz_nominal and sine_100mhz_lowpower divide a bare 100 MHz
       sine at all seven corners (``signoff run``, divider page, Clock edges).
       ``make crossings`` searches the largest edge at 10 MHz.
   * - 12
     - Changing mode in the wrong pin order (VPB lowered to 0.4 V before
       VDD leaves 1.2 V) forward-biases the PMOS sources by 0.8 V.
     - high
     - The case holds. Probe ``mode_order`` (one prim_pmos_1x schematic,
       off, source and drain at VDD, 125 C) gave 0.00 nA into VPB in
       nominal mode, 8.5 nA in low-power mode and 233 uA with VDD at 1.2 V
       and VPB at 0.4 V. The rule is in the Bias order section of the
       divider page: VDD - VPB and VNB - VSS stay at or below
       0.4 V and VNB at or below VPB at all times, power-up included. The
       probe has no parasitic bipolars, so it says nothing of latch-up.
     - The mode row (``benches/mode.sp``) on the divider's schematic:
       it divides after the change into low-power mode and after the change
       back, at tt, ss_cold and ff_hot, with at most 1.20 uA from VPB and
       0.56 uA from VNB averaged over a clock period during the ramps.
   * - 13
     - At 100 MHz the slowest pulse that fits the period has a 4 ns edge,
       and the buffered divider still divides with it at several corners,
       so a search bounded there ends at its top and reports the range.
     - medium
     - The edge bench runs at 20 MHz, refuses rise plus fall above the
       period, and fails with no figure when the top of its range still
       divides. The port table gives only the edge time that was tested.
     - Replaced by row 36: the 20 MHz search ended at its top and its
       slowest pulse fell in one time step. The search now runs in ``make
       crossings`` (``benches/edge_limit.sp``) at 10 MHz, where 40 ns edges
       fit, and ``tests/test_benches.tcl`` holds a top that does not fit,
       a top that still divides (printed as a lower bound only) and a
       bottom that fails.
   * - 14
     - fmax and edge in two modes at seven corners add 224 search runs,
       which with the rest passes the CI limit at 14 s a run.
     - high
     - In CI the fmax and mode rows run at tt, ss_cold and ff_hot, each
       row giving that reason. ``make crossings`` is to run all seven.
     - The rows fmax_nominal, fmax_lowpower and mode run at three
       corners, and the CI budget page has the run counts and CI time of
       the extracted divider. The edge rows of row 36 run at all seven, as
       single runs. ``make crossings`` runs fmax, mode and the edge
       search at all seven, and the rows at every process, temperature
       and supply step (rows 49 to 51).
   * - 15
     - The input buffer took the 3 GHz power of the schematic probe from
       98.4 uW to 185.3 uW at tt, and each fF on a clock-rate node costs
       4.3 uW.
     - medium
     - The first buffer inverter is minimum size and the second is sized
       for the four clocked gates. power_3ghz runs at tt on the first
       extracted layout before the sizing is frozen.
     - power_3ghz is 158.7 uW at tt on the schematic and 185.5 uW on the
       extracted layout (``signoff run`` at commit 210d120), with the input
       buffer (first inverter 0.6 / 0.3 um, second 1.5 / 0.75 um).

Review of the primitives
------------------------

After the primitives were signed off, the own checks and cross-checks were
run on planted and garbled inputs, the primitives were built at sizes that
no test cell used, and the README was followed as a new user would. Each
row below has a test case or test cell that failed before its fix; the
closing line of each test runner is in CI's log.

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - No.
     - Finding and failing case
     - Fix
     - Covered by
   * - 16
     - ``xcheck/inv_delay.py`` passed a NaN, infinite or negative signoff
       figure (tphl = -64.2 from a swapped trigger and target) and a NaN in
       its own raw file.
     - Every delay must be finite and positive on both sides, and the
       signoff value must be in ps on the extracted netlist.
     - ``tests/test_xcheck.py``, cases ``values_nan``, ``values_inf``,
       ``values_negative``, ``values_ns``, ``values_schematic``, ``nan.raw``.
   * - 17
     - ``xcheck/mim_unit.py`` passed a NaN C1, a schematic value and a value
       in pF, and its 1.0 to 1.25 band let a doubled perimeter term through.
     - It reads only extracted values in fF, takes the extracted wiring
       capacitors on C1 out of the measured value, and fits area and
       perimeter terms from prim_mim_u4 and the new prim_mim_u2 rows. Each
       must lie within 1 % of cap_carea and CJSW.
     - ``tests/test_xcheck.py`` (doubled area, doubled perimeter, schematic,
       pF and NaN cases) and ``make xcheck`` on every run.
   * - 18
     - ``checks/widemetal.py`` missed Mn.e on a 0.5 um Metal2 line with a
       0.3 um bump on its facing edge, 0.23 um from a neighbour.
     - The parallel run is taken over the projection of the whole wide
       part, however its edge is cut.
     - ``tests/test_widemetal.py``, the ``m2e_bump_*``, ``m1e_bump_wide``
       and ``m2e_notch_*`` cases.
   * - 19
     - ``checks/rings.py`` looked only at the NWell and nBuLay ring, so a
       p-well with its ptaps deleted passed every own check.
     - Every isolated p-well must hold a contacted ptap, and each well's
       ptap sides are printed. Which sides carry ptap is not judged, so
       three deleted sides still pass (listed miss
       ``ptap_three_sides_removed``, see Own geometric checks, What the
       check does not judge).
     - ``tests/test_rings.py``, the ``ptap_*`` cases.
   * - 20
     - ``tools/pending.tcl`` passed fault rows with no configuration, missed
       single-quoted names, and passed primitive, doc and case rows whose
       items existed. Its tests could not fail for bench, xcheck or check.
     - It reads the configuration as TOML (both string forms), fails on a
       missing or garbled one, and judges every kind in its table; other
       kinds are refused.
     - ``tests/test_pending.tcl``, a case per kind with the item present.
   * - 21
     - ``char/datasheet.tcl`` wrote an empty area table, printed inf, and
       called schematic values extracted.
     - It fails on a missing section or a non-finite value, and each table
       row names its netlist.
     - ``tests/test_datasheet.tcl``.
   * - 22
     - At the narrow end of the accepted widths a Metal1 strip fell below
       M1.d, and an inverter with a narrow NMOS broke M2.b.
     - M1.d, Act.d, pSD.c1 and pSD.k are in ``hantile/rules.tcl``, the
       strips and the VSS tie are drawn from them, and a lone tap too small
       for Act.d or pSD.k is refused.
     - The seven ``_min`` test cells in the signoff run (DRC, LVS,
       extraction) and the metal checks of ``tests/test_hantile.tcl``.
   * - 23
     - ``hantile/rules.tcl`` was typed from the rules document with nothing
       to catch a wrong value.
     - Each value is compared with the kit's two KLayout rule tables.
     - ``tests/test_rules.tcl``.
   * - 24
     - Errors of the inverter, stages and switches named the inner device's
       w, l or nf, and ``hantile::tap_strip`` alone took positional
       arguments.
     - Errors name the caller's parameter (wn, wp, nfn, nfp, ln, lp, l),
       and ``tap_strip`` takes key-value arguments.
     - ``tests/test_hantile.tcl`` and ``tests/test_draw.tcl``.
   * - 25
     - ``make test`` hard-coded ``-j4``, and a plain ``make`` rewrote the
       committed datasheet.
     - The caller's ``-j`` is used, or one job a core. A plain ``make``
       writes ``build/datasheet/``, and only ``make datasheet`` renews the
       committed page.
     - ``tests/test_make.tcl``.
   * - 26
     - A new folder under ``cells/`` failed ``make check-rings`` with no
       word of why.
     - The README says how to add a cell, and the message gives the file
       and the line to add.
     - ``tests/test_rings.py`` (``test_undeclared_cell``).
   * - 27
     - Stale text: row 10 called the latch-up check not built, and the
       README listed ``tests/faults/``.
     - Both corrected.
     - ``tools/doccheck.tcl`` with ``tests/test_docs.tcl``, which fail on a
       README folder that does not exist and on an open item named here
       that is not in ``signoff/pending``.
   * - 28
     - Most comments in ``hantile/`` explained routine lines, files opened
       with summaries, and documents spoke of "the plan".
     - Comments are mostly labels, files open with a short line, and
       documents cite the architecture by title and section.
     - Not tested, as the team's style is not checked in CI.

Review of the divider
---------------------

After the divider was extracted and signed off, its own checks and
cross-checks were given planted wrong inputs, and its benches were run at
points that the rows do not reach. The last three rows are findings 16, 17
and 20 of "Design review of the margin, speed-power and views changes".
Each row has a case that fails without its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 30 33

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - ``xcheck/power.py`` took the raw file in the tt folder on trust: the
       sf run's raw copied there passed.
     - high
     - Every divider cross-check reads ``run.sp`` beside the raw file (its
       corner line, ``cornerMOSlv.lib`` section, ``.temp`` and ``.param``
       lines) and the raw file's title, and fails unless both are the
       row's corner, temperature and supply, read from
       ``signoff/hantile.limits.toml``.
     - ``tests/test_xcheck_divider.py``: the ``Decks`` cases,
       ``test_run_not_the_row`` (power) and ``test_run_not_the_corner``
       (duty, all seven corners).
   * - 30
     - The body-pin terms of the power cross-check could not fail: at
       3 GHz they carry about 3 nW of 185 uW, so a negated or swapped
       i(vnb) or i(vpb) passed, and at 0 V the VNB term carries no power
       at all.
     - medium
     - The divide bench prints each source's mean current
       (``idd_avg_ua``, ``inb_avg_na``, ``ipb_avg_na``), and the
       cross-check compares each with its own integral of the raw file,
       to 1e-6 of the figure with a floor of 1e-6 nA, beside the 1 % total.
     - ``test_negated_or_swapped_both_orders``,
       ``test_unseen_sign_or_swap`` and ``test_body_terms`` in
       ``tests/test_xcheck_divider.py``.
   * - 31
     - ``xcheck/edge_count.py`` never compared v(vdd) with the run's
       supply, so a low-power raw file judged as a nominal row passed.
     - medium
     - Both bracket files are held to the row's supply, from the place or
       the corner, and to the deck's ``.param vdd``.
     - ``test_supply_both_orders`` and ``test_run_not_the_search``.
   * - 32
     - ``hantile::route_plan`` joined any two nets: vss routed onto vdd,
       or vnb onto vss, was painted.
     - high
     - The router refuses ends on two nets, and an end on another net
       than the route's, naming both. A net comes from the supply words in
       a terminal's name or from an earlier route's ends.
     - ``tests/test_route.tcl``, the ``route-net-*`` and ``route-row-*``
       cases (vdd to vss, vnb to vss, a signal to a supply, both orders).
   * - 33
     - ``hantile::read_pins`` and ``hantile::place_pins`` took a terminal
       listed twice and never held a pin's use to its net.
     - medium
     - A terminal may be named once. A port on a rail terminal (a word of
       its name is vss, vdd, vnb, vpb, sub, body, nbody, pbody, ring or
       tap) takes power, ground or bias, any other a signal or clock, and
       a port named for a supply takes a rail use.
     - ``tests/test_pins.tcl``, the ``read-*`` use cases,
       ``place-terminal-twice`` and ``place-alias``.
   * - 34
     - The datasheet stamped the page with HEAD, whatever run sat in
       ``build/``.
     - medium
     - ``make signoff`` and ``make test`` write a stamp beside the run with
       its commit and the sums of its sources (``char/stamp.tcl``). The
       page names that commit and the report's sha256, and is refused when
       the tree's sources differ from the stamp.
     - ``tests/test_datasheet.tcl``, the ``stamp-*`` cases, and
       ``tests/test_make.tcl`` (``signoff-stamp``, ``test-stamp``).
   * - 35
     - The fmin bisection assumed one boundary. A window above it, such as
       the extra Q pulse at 20 MHz that a probe found at 0.72 V with 0.45 V
       bias at ff and 125 C, was never seen.
     - high
     - After the bisection the bench runs the list 1.5, 2, 3, 5, 7, 10,
       15, 20, 30, 50 and 70 MHz above its result. A failure there is
       printed as ``window_mhz``, and fmin becomes the list frequency
       above the highest failure.
     - ``tests/test_benches.tcl``, the ``fmin-*`` cases on a stand-in
       divider with a window (at 15 and 20 MHz, two windows in both
       orders, just below the top). Within the body-pin limits, 0.72 V with
       VNB and VPB at 0.4 V, ``make crossings`` finds no window at any
       corner (divider page, Crossings).
   * - 36
     - Finding 16. The edge bench's slowest clock fell in one time step,
       so every run at the top of its search tested a slow rise only, and
       the datasheet's "every edge tested, up to 20 ns" described a
       waveform that was never applied.
     - high
     - The clock is a PWL source. The bench measures the applied 10 to
       90 % rise and fall and prints no verdict when either is 1 % off its
       nominal. Six rows hold the divider at 20 MHz to a triangle clock
       with 20 ns edges, and to a 20 ns rise with a 24 ps fall and the
       reverse, at every corner in both modes. The search moved to ``make
       crossings``.
     - The six edge rows in signoff, and ``edge-zero-width`` in
       ``tests/test_benches.tcl``, which applies
       ``tests/faults/edge_zero_width.patch`` (the old pulse
       source) to a copy of the bench and must see its fall rejected.
   * - 37
     - Clock-to-Q wrapped past one input period: it was read from the
       last clock rise before the Q rise, so a 363 ps delay read 30 ps.
     - medium
     - The clock stops after its rise at 40.25 periods, and Q edges are
       paired with clock rises counted back from the last of each. A
       second simulation (``benches/tcq.sp``) makes clock edges 20 and 25
       late by a sixteenth of a period, and ``xcheck/tcq.py`` measures the
       delay of the Q edges that moved, within 5 ps of the bench.
     - ``tcq-*`` in ``tests/test_benches.tcl`` (a stand-in whose delay is
       200, 400 and 700 ps at 3 GHz), ``tests/test_xcheck_tcq.py`` (a
       wrapped figure, one from the falling clock edge, and rise and fall
       delays in both orders), and ``make xcheck``.
   * - 38
     - Finding 17. The benches set VPB to VDD - vfbb, so a low-power
       point off the nominal supply left the body-pin limits: at 0.72 V
       VNB sat 80 mV above VPB.
     - medium
     - Every deck with body pins takes ``vnb`` and ``vpb`` as parameters,
       by default vfbb and the larger of VNB and VDD - VNB, and refuses a
       point outside the three limits before any analysis, printing no
       figure.
     - ``limits-*`` in ``tests/test_benches.tcl``: every divider bench and
       the inverter and three stage benches, each just past each limit
       (by 1 mV), the mode bench in both of its modes, and the low-power
       point on all three limits, which runs.
   * - 39
     - Finding 20. fmin moved with the time step: at ff and 125 C in the
       low-power mode a step of a 200th of the period accepted 6.49 MHz,
       where a 1600th gave 32 and a 3200th 48 rises in 32 cycles.
     - medium
     - The dynamic nodes hold about 1 fC, a tenth of ngspice's default
       chgtol, so the truncation-error control never acted on their
       leakage. The slow benches set chgtol to 1e-17. The edge benches
       also take a 400th of the period, because one edge search point
       changed with half of a 200th. ``make convergence`` runs fmin and
       edge at ff_hot with their own step and with half of it.
     - ``step-guard`` and ``step-guard-coarse`` in
       ``tests/test_benches.tcl`` on a frozen schematic (row 60),
       ``make convergence`` (CI budget, Time step of the slow benches) and
       ``tests/test_convergence.tcl``.

Repairs for a new user
----------------------

The project was set up on a fresh machine and used as a new user would:
both README commands, ``make -j6``, a new primitive cell, an edit of a pin
table, a partial sign-off run and the README's own examples. Each row has
a case that fails without its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 40
     - A layout did not depend on its pin table. After an edit of
       ``cells/tspc_div2/tspc_div2.pins``, make kept the old GDS and LVS
       passed on it.
     - high
     - ``hantile/build.tcl`` notes every file of the tree that the Magic
       run sources or opens for reading and lists it in
       ``build/gds/CELL.inputs``, which the GDS rule reads as further
       prerequisites. A GDS also depends on its script, its pin table,
       ``hantile/`` and the kit's magicrc by name, and is built again
       when its list is missing. The list is no makefile fragment, so
       ``tools/pending.tcl`` can still read every target of the Makefile.
     - ``gds-depends-*`` in ``tests/test_make.tcl``: a scratch tree with
       two cells built by Magic, in which the script, pin table, sizing,
       a library file, the rules and the build script are each made newer
       than the GDS, and the schematic and another cell's sizing are not
       allowed to rebuild it. ``make-readable`` runs the pending check's
       reading of the Makefile.
   * - 41
     - A folder under ``cells/`` that is missing from
       ``signoff/hantile.toml`` was skipped by sign-off without a word.
     - high
     - ``tools/cells.tcl`` (``make check-cells``) fails while a folder
       lacks its layout script, schematic or pin table, is missing from
       the configuration or ``checks/rings.cells``, or while either names
       a cell without a folder. Every sign-off run from make starts with
       it. The README's section on adding a cell names both lists.
     - ``tests/test_cells.tcl``: ten small trees (an unlisted folder, a
       listed cell without a folder, a missing pin table, a missing or
       stray or garbled ring line, a garbled or missing configuration, no
       folder at all) and the project.
   * - 42
     - ``signoff run --only`` replaced ``build/signoff/hantile`` with a
       partial report, after which ``make check-pending`` and the
       cross-checks failed until a whole run.
     - medium
     - ``make signoff-part ONLY=...`` writes to ``build/signoff/part``. A
       ``report.json`` newer than the stamp makes make run the whole
       sign-off again, and ``char/stamp.tcl check`` stops the
       cross-checks and the pending check on a report that the stamp does
       not name, saying what to run. Row 56 holds the stamp to the tree's
       commit and input sums as well.
     - ``signoff-part``, ``signoff-part-named`` and ``stamp-replaced`` in
       ``tests/test_make.tcl``, and ``stamp-check-*`` in
       ``tests/test_verdict.tcl``.
   * - 43
     - ``make -j6`` failed on a fresh clone ("inv-delay: FAIL, no
       netlist"), because ``all`` listed ``signoff`` and ``xcheck`` side
       by side.
     - medium
     - The stamp is a file target whose prerequisites are the layouts,
       the netlists and every file that signoff reads, and the
       cross-checks depend on it, so make runs signoff first, once, and
       only when the stamp is missing or older. ``make signoff`` runs it
       in any case.
     - ``fresh-all-order``, ``fresh-xcheck``, ``stamp-current``,
       ``stamp-source`` and ``signoff-forced`` in ``tests/test_make.tcl``,
       and ``make -j6`` on fresh clones at 38427fd and 9debe80, which
       exited 0 after one signoff run (301 s at 9debe80).
   * - 44
     - ``make`` and ``make test`` ended with a test log, so the verdict
       had to be looked for.
     - low
     - Both end with ``char/verdict.tcl``: the stamped run and its commit,
       the number of open rows in ``signoff/pending``, and the verdict
       from the stamped ``report.json``, which since row 56 is refused
       where the stamp does not match the tree.
     - ``all-verdict``, ``test-verdict`` and ``signoff-verdict`` in
       ``tests/test_make.tcl``, and ``tests/test_verdict.tcl`` (every
       verdict, a replaced or garbled report, no stamp, a garbled or
       missing pending list).
   * - 45
     - The README had no reference for the procedures of ``hantile/``.
       ``hantile::mos_array`` drew an NMOS 1 um wide when ``type`` and
       ``w`` were left out, and nothing said whether ``w`` is one
       finger's width or the total.
     - medium
     - The README's Reference gives every exported procedure with its
       parameters (unit, default, range with its rule), what it draws and
       its terminals, and says that ``w`` is per finger while the SPICE
       instance carries the total. ``type`` and ``w`` of
       ``hantile::mos_array`` are required. The export list holds exactly
       the public procedures.
     - ``tests/test_reference.tcl``: the README against the defaults,
       required keys and rule values in the code, thirteen small README
       texts that each lack or misstate one thing, and every procedure
       that the cells call against the export list. ``mos-required-*`` in
       ``tests/test_hantile.tcl`` leave out ``type``, ``w`` or both.
   * - 46
     - The README's Magic example left the cell "(UNNAMED)" and wrote no
       GDS. The path argument of ``place_pins`` was not documented. The
       error for a width of "abc" was tagged (grid).
     - low
     - The example creates and loads the cell ``demo`` and writes
       ``demo.gds``. The Reference gives ``place_pins``'s path and its
       default. A length that is not a number is tagged (number), and a
       malformed or inverted box (syntax) and (order).
     - ``tests/test_example.tcl`` runs the README's example as written
       under Magic and reads the cell names of its GDS. The ``number``
       cases in ``tests/test_hantile.tcl`` give "abc" to ``w`` and to
       the ``wn`` and ``wp`` of the inverter, the stages and the switch.
   * - 47
     - The divider page cited a section of the paper by its Malay
       title.
     - low
     - The section is cited in translation. ``tools/doccheck.tcl`` holds
       the paper's Malay section titles with their translations and fails
       on any of them in the README or a document under ``doc/``.
     - ``docs-foreign_title`` and ``docs-translated_title`` in
       ``tests/test_docs.tcl``, and ``docs-project``.
   * - 48
     - ``tests/fixtures/body_current/kit*`` held excerpts of the kit's
       model files, and the run fixtures and decks carried absolute kit
       paths, as did the first line of the body-current cross-check that
       the datasheet fixtures copy. ``tests/cases/xcheck/kit`` and
       ``nokit`` held the kit's MIM model line.
     - medium
     - The tests read the kit under ``PDK_ROOT`` and make each altered
       kit (the express junction model, a parameter, a model card or a
       corner section removed, the MIM capacitance cut) by one described
       edit of a temporary copy, which fails when it matches nothing. The
       decks name the kit as ``$PDK_ROOT``. ``xcheck/body_current.py``
       prints the netlist relative to the project and the model file
       relative to the kit. ``tests/test_rules.tcl`` fails without
       ``PDK_ROOT`` where it read ``/opt/pdk``.
     - ``tests/test_fixtures.py`` fails on a path of this machine or a
       line of 40 characters or more from the kit's model files anywhere
       under ``tests/fixtures`` or ``tests/cases``, with planted cases made
       at test time. ``tests/test_body_current.py`` runs the check on the
       four ``.lib`` lines that signoff writes.

Crossings and characterisation of the divider
---------------------------------------------

``make crossings`` ran the divider's rows outside CI at every process and
temperature of cornerMOSlv.lib, at each mode's supply and 10 % below and
above, on three extracted netlists (commit c8d3387, 530 runs). The rows
below are what that run and the characterisation sweeps showed.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 49
     - With VDD 10 % low (1.08 V) the cell does not divide 3 GHz at the ss
       process at -40, 27 or 125 C, on signoff's netlist and on the hrhc
       extraction, and duty leaves 45 to 55 % there and at sf and -40 C
       (56.13 %). The 1.2 V corners of the specification leave 20 % of
       margin at ss, which the low supply takes.
     - high
     - None in this change. Listed as ``plan:crossing:nominal_3ghz`` and
       ``plan:crossing:duty_3ghz`` with their figures; the margins work on
       the divider (divides at 1.08 V at every corner) takes them up, with
       power_3ghz's 64 uW of room at tt as the budget.
     - ``char/crossings.tcl`` judges every point against the limits file,
       and ``tools/pending.tcl`` fails once the committed crossings table
       gives either row no miss while its pending row stands
       (``crossing_*`` cases of ``tests/test_pending.tcl``).
   * - 50
     - The fmin bench's list found windows in the low-power mode at 125 C:
       at sf and 0.8 V the cell divides at 3.9 to 5.6 MHz, fails at 7 MHz
       and divides from 10 MHz up. The earlier crossings judged such a
       window as a miss although the bench already reports fmin above it.
     - medium
     - The row is judged on the bench's fmin, which lies above the
       window (10 MHz, within 20 MHz), and the crossings report prints
       every window beside it. The verdicts of that search do not change
       with half the maximum step.
     - ``fmin-window`` and ``fmin-window-past`` in
       ``tests/test_crossings.tcl``; the convergence run at sf and 125 C
       is named on the divider page (Crossings).
   * - 51
     - signoff extracts in the kit's nominal style only, and a corner's
       ``cap`` selects the kit's MIM model, so every corner simulates the
       same wiring. The crossing of extraction corners against transistor
       corners could not be made with signoff's netlist alone.
     - medium
     - ``char/extract.tcl`` extracts the divider with Magic in the kit's
       hrhc and lrlc styles (with ``pre_layout=0`` on every device, which
       the kit's models need on an extracted netlist), and ``make
       crossings`` runs every point on both beside signoff's netlist. The
       item stays open as ``plan:study:extraction_corners`` (tool). Our
       nominal-style extraction gave a clock-to-Q 7 % shorter than
       signoff's, so all three netlists are judged.
     - ``make crossings``; the netlists' paths are checked before any run.

Repairs from the review of the crossings and the new-user work
--------------------------------------------------------------

A private copy of the tree at 289730a was given planted wrong inputs, and
23 held-out primitive cells were built again from the README alone. Each
row below was reproduced there, and each has a case that fails on the tree
before its fix. No limit, tolerance or gate moved, and the GDS of all 40
cells is the same before and after (``strmcmp`` of ``make gds`` at 289730a
and at the closing commit of this section).

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 52
     - ``char/crossings.tcl run`` ignored the exit status of ``signoff
       sim``. A ``signoff`` that wrote a good run.log and exited 1 gave
       530 points, 0 misses and exit 0.
     - high
     - A point whose ``signoff sim`` exits other than 0 fails, with the
       reason in the results table. Exit 1 stands only where signoff
       measured every row, names a missed row that gates and the run's own
       figure misses it too, as at a 2 GHz point that stops dividing.
     - ``sim-exit-*`` (``sim-exit-1-unmeasured`` for a row not measured
       beside a real miss), ``failed-point`` and ``failed-with-figures`` in
       ``tests/test_crossings.tcl``, on a stand-in ``signoff``
       (``tests/cases/crossings/bin/signoff``), and ``make crossings`` at
       98faab6 on the real one: 530 points, none failed, and each of the
       84 points with exit 1 named a missed row that its own log misses.
   * - 53
     - ``char/crossings.tcl run`` took whichever run.log it found under a
       point's folder. With every run written under
       ``spec/BENCH/ff_hot_temp_125_vdd_1.32``, the point ss, -40 C,
       1.08 V took that log and passed.
     - high
     - A point takes exactly one run. Its folder must be of the point's
       bench and corner and state exactly the point's supply, temperature
       and conditions. Every Circuit and Reset line of the log (the deck's
       title) and every analysis must be at the point's process, supply
       and temperature, and the last top-level ``.param`` of the deck
       beside it must give the point's supply and each of its conditions
       (``deck_param`` in ``char/readers.tcl``, shared with the
       convergence script).
     - ``run-*`` in ``tests/test_crossings.tcl`` (another point's log,
       another folder, an extra condition, another bench, a log of another
       process, supply or temperature, a deck of another frequency or
       supply, a deck that alters or lacks a condition, two runs, no log,
       no deck). A log copied alone from a run of another frequency at the
       same process, supply and temperature still passes, because the log
       does not state the frequency.
   * - 54
     - ``char/sweeps.tcl tables`` checked only the process of a run. The
       duty_load folders ``ss_hot_5e-15`` and ``ss_cold_5e-15`` swapped
       gave a table that put ss_hot at -40 C, and a run.log whose Circuit
       line named another temperature passed.
     - high
     - Each run is held to its corner in ``char/crossings.toml`` and to
       its point: process, supply, temperature and capacitor section in
       the deck and in every Circuit, Reset and analysis line of the log.
     - ``swapped-corners``, ``deck-*`` and ``log-*`` in
       ``tests/test_sweeps.tcl``.
   * - 55
     - The crossings judge passed ``divides inf`` and ``fmin_mhz -inf``
       with 0 misses, read ``0x10`` as 16 and accepted an fmin window
       above its fmin. The sweeps tables printed ``duty_pct = 1e999`` as
       ``inf``, and ``.param fin=inf`` matched any frequency asked for.
     - medium
     - Figures, deck and log values, corners and results are read by
       ``finite`` in ``char/readers.tcl``, which takes finite decimal
       notation only and no integer part with a leading zero (which expr
       reads as octal). A window must lie below the fmin it belongs to.
     - ``number-*``, ``run-log-inf`` and ``fmin-window-*`` in
       ``tests/test_crossings.tcl``,
       ``decimal``, ``figure-*``, ``deck-*`` number cases, ``log-circuit-inf``
       and ``record-hex`` in ``tests/test_sweeps.tcl``.
   * - 56
     - ``char/stamp.tcl check`` and ``char/verdict.tcl`` compared the stamp
       with report.json alone. A stamp naming commit 8c87c94 with a zeroed
       input sum printed ``SIGNOFF PASS`` and exited 0, as did an older
       commit with the tree's sums.
     - high
     - Both read the run through ``run_origin`` in ``char/readers.tcl``, as
       the datasheet does. The stamp's input sums must equal the tree's,
       and every source that differs from the stamp's commit must be
       listed in it as changed. Each refusal names ``make signoff``.
     - ``verdict-*`` and ``stamp-check-*`` (``old_zeroed``, ``zeroed``,
       ``stale_commit``, ``stale_listed``, ``read_other``) and
       ``stamp-committed`` in ``tests/test_verdict.tcl``, on a scratch git
       tree, and ``stamp-older-unlisted`` in ``tests/test_datasheet.tcl``.
   * - 57
     - ``char/convergence.tcl compare`` never checked that the fine run used
       half the coarse run's step. Two folders of the same step and the
       same log gave "1 passed".
     - high
     - Each run's ``stepdiv`` is read from the deck beside its log (the
       last top-level value, as ngspice takes it), and the fine one must
       be exactly twice the coarse one. A deck that alters ``stepdiv`` in
       its control section, or gives none, fails.
     - ``same-step``, ``step-*`` and ``divides-hex`` in
       ``tests/test_convergence.tcl``.
   * - 58
     - ``xcheck/duty.py`` did not check the clock of the raw file it read.
       A raw file clocked at 2 GHz in the tt 3 GHz place passed, where
       ``xcheck/power.py`` refused it.
     - medium
     - Duty and power share one clock test in ``xcheck/divider_raw.py``,
       which holds the raw file's clock within 1e-3 of the row's fin, a
       finite positive number.
     - ``Duty.test_main_other_clock``, ``RawFiles.test_clocked_at_fin`` and
       ``test_clocked_without_fin`` in ``tests/test_xcheck_divider.py``.
   * - 59
     - ``hantile::read_pins`` read ``VSS vss inout power``,
       ``VDD vdd inout ground`` and ``VNB vnb inout power`` without error.
       LEF USE will be written from the use column.
     - high
     - A port named for a supply, or on a terminal named for one, takes
       that supply's use: VSS ground, VDD power, VNB and VPB bias. Any
       other use is refused with the reason.
     - ``read-supply-*`` and ``supply-lists`` in ``tests/test_pins.tcl``.
   * - 60
     - The binding row ``nodivide_6p49mhz_lowpower`` held the cell to not
       dividing 6.49 MHz at ff_hot, to guard the fmin bench's step (row
       39). A cell whose dynamic nodes leak less would divide there and
       fail the gate.
     - high
     - The row is removed, and the guard is a bench test on a frozen copy
       of the divider's schematic. At ff, 125 C and 0.8 V in the low-power
       mode the divide bench sees no division at 9.05 MHz (32 rises in 32
       cycles) with its own step and with a half and a quarter of it, and
       sees one (16 rises) with chgtol taken out.
     - ``step-guard`` and ``step-guard-coarse`` in
       ``tests/test_benches.tcl``, the second with the deliberate test bug
       ``tests/faults/coarse_step.patch``. On a copy of the tree with that
       patch applied, ``step-guard`` failed ("divides at 9.05 MHz").
   * - 61
     - The README's Reference did not give the pin table's form: fields,
       comments, names, directions, uses (``clock`` was never named), the
       rail words or the errors. Its layout table left out ``CELL.pins``,
       and Adding a cell implied that the build held the table to the
       ``.subckt``.
     - medium
     - A Pin tables section under Reference gives all of it, with every
       message of ``read_pins``. The layout table lists ``CELL.pins``, and
       Adding a cell says that ``tests/test_pins.tcl`` holds a table to its
       schematic and the build does not.
     - ``reference-pins`` and ``reference-cell-files`` in
       ``tests/test_reference.tcl``, which compare the README with
       ``hantile::pintable``, ``read_pins``, ``tools/cells.tcl`` and the
       Makefile.
   * - 62
     - A cell folder with ``CELL.tcl`` and no ``CELL.pins`` gave make's
       "No rule to make target 'build/gds/CELL.gds'".
     - low
     - A rule for the pin table stops make with a message that names the
       missing table and the layout script that reads it.
     - ``make-pins-missing-*`` and ``make-pins-given`` in
       ``tests/test_pins.tcl``, on a scratch cell.
   * - 63
     - ``hantile::iso_well`` refused ``ring 0.5`` citing 0.62 um (nmosi.d)
       and a 0.5 um ``extend`` citing NBL.a 1.00 um, and the README gave
       neither.
     - medium
     - Every rule limit that a procedure enforces is in its Reference row
       with its value: ``iso_well`` ``ring`` and ``extend``,
       ``guard_ring`` ``space`` and ``mim_array`` ``unit``.
     - ``reference-limits``, ``limits-*`` and ``limits-case-*`` in
       ``tests/test_reference.tcl``.
   * - 64
     - The unexported ``hantile::pins`` in ``hantile/util.tcl`` was the old
       pin call, and no cell called it.
     - low
     - Removed, with a change note in the README.
     - ``old-call-gone`` and ``old-call-cells`` in ``tests/test_pins.tcl``.
   * - 65
     - ``xcheck/inv_delay.py``, ``xcheck/mim_unit.py``, ``char/probe.tcl``
       and ``doc/datasheet/layout_png.py`` fell back to a fixed kit folder
       when PDK_ROOT was unset. The Makefile and ``tools/deps.sh`` did the
       same.
     - low
     - Each stops with "PDK_ROOT is not set". make stops before any rule
       runs.
     - ``test_main_without_pdk_root`` and ``test_kit_from_pdk_root`` in
       ``tests/test_xcheck.py``, ``no-pdk-root`` in
       ``tests/test_probe.tcl``, ``test_without_pdk_root`` in
       ``tests/test_layout_png.py``, and ``no-pdk-root*`` and
       ``deps-no-pdk-root`` in ``tests/test_make.tcl``.
   * - 66
     - The convergence, crossings and sweeps scripts each defined their own
       ``fail`` and ``slurp``, and ``char/readers.tcl`` a fourth pair that
       printed to stderr without the FAIL form. ``commit_of`` in the
       crossings script had no test.
     - low
     - One pair in ``char/readers.tcl``, which prints ``PROGRAM: FAIL,
       MESSAGE`` and exits 1, is sourced by all of them. ``commit_of`` keeps
       a hash that reads as a number as its text.
     - The FAIL lines expected by ``tests/test_verdict.tcl`` and
       ``tests/test_datasheet.tcl``, and ``run-good`` and ``commit-*`` in
       ``tests/test_crossings.tcl``, whose scratch commits have the hashes
       48e9160, 0574222 and 9267885.
   * - 67
     - ``make crossings`` at c27973e, the first run with the judge of rows
       52 and 53, failed the fmin point at tt, 125 C and 0.8 V on the lrlc
       extraction. One bisection step (2.37 MHz) stopped with "Timestep
       too small" at ``xdut.q.t0``, the bench took it as a failure to
       divide, and signoff left fmin_lowpower unmeasured there. The same
       deck on the lrlc extraction of an earlier checkout, with the same
       capacitors in another order, ran every step.
     - medium
     - None in this change. Listed as ``plan:crossing:fmin_lowpower``. The
       point now fails, where the judge before row 52 would have taken
       the printed 2.46 MHz. The bench must hold its step whatever the
       order of the netlist, and a stopped step must not count as a
       verdict.
     - ``make crossings`` at c27973e (14 misses, 13 of them as at
       c8d3387), ngspice by hand on both lrlc netlists, and
       ``failed-point-table`` and ``not-run-table`` in
       ``tests/test_crossings.tcl``, which count such a point in its
       row's misses in the committed table.
   * - 68
     - The Ports tables gave CLK no duty. Every bench applies 50 %, and at
       ss the output duty at 3 GHz follows it.
     - low
     - The CLK rows of both Ports tables state it.
     - ``div-clock`` and ``layout-clock`` in ``tests/test_datasheet.tcl``.
