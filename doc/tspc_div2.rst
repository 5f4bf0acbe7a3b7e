TSPC divide-by-2
================

``tspc_div2`` divides its clock by two. The core is the nine-transistor
TSPC flip-flop of "Low Power Frequency Divider Using Forward Body Bias
Technique" (section CMOS-FBB TSPC Frequency Divider) with its
third-stage output Q-bar fed back to its data input. Two inverters buffer the
clock into the core and two more buffer Q-bar out to Q. The body
terminals are pins, so the same cell runs in a nominal mode at 1.2 V and
in a low-power mode at 0.8 V with 0.4 V of forward body bias. The NMOS
devices sit in one isolated p-well over nBuLay, and the NWell that holds
the PMOS devices forms the isolation ring, so the ring is on VPB.

The layout (``cells/tspc_div2/tspc_div2.tcl``) is drawn from the hantile
primitives and reads the same sizes as the schematic. Signoff extracts it
with wire resistance and capacitance and holds the extracted netlist to
every row of the specification.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, full swing, 50 % duty. It divides with 20 ns edges (10 to 90 %) at 20 MHz and with 40 ns edges at 10 MHz, the longest tested (see Clock edges). Every row is measured with a 50 % CLK. At the ss corners the output duty at 3 GHz in nominal mode follows the CLK duty. A CLK a few points from 50 % puts it outside 45 to 55 % (duty_3ghz), and further off the cell stops dividing 3 GHz.
   * - Q
     - output
     - divided clock, buffered
   * - VDD
     - supply
     - 1.2 V nominal, 0.8 V low-power
   * - VSS
     - ground
     - ground and substrate
   * - VNB
     - bias
     - NMOS bodies (isolated p-well), 0 V nominal, 0.4 V low-power
   * - VPB
     - bias
     - PMOS bodies and the isolation ring, VDD nominal, 0.4 V low-power

Bias order
----------

The body pins are junctions. At every moment, power-up and mode changes
included, VDD - VPB and VNB - VSS must stay at or below 0.4 V, and VNB
must not rise above VPB. Going into low-power mode, VDD is lowered to
0.8 V before VPB comes down to 0.4 V. Going back, VPB is raised to 1.2 V
before VDD. In the other order the PMOS sources are forward-biased by up to
0.8 V, which is several decades more current than the 0.4 V of the
low-power mode and can trigger latch-up.

The benches take VNB and VPB as parameters of their own (``vnb``, ``vpb``)
and refuse a point outside these limits before any analysis, printing no
figure. Off the nominal supply the low-power mode runs with VNB at 0.4 V and
VPB at the larger of VNB and VDD - 0.4 V, which is what a bias source that
tracks the supply within the limits gives. At 0.72 V both pins sit at
0.4 V.

The mode bench (``benches/mode.sp``) runs the cell at 0.5 GHz, lowers VDD,
then VPB, then raises VNB, each over 10 ns, and goes back in the reverse
order. It judges 32 cycles in each mode after 8 cycles of settling, and
prints the peak body-pin currents during the ramps, each averaged over one
clock period so that the junction charge moved by every clock edge cancels.

Clock edges
-----------

A slow clock edge leaves the clocked NMOS and PMOS devices conducting
together, and the loop of three stages may then toggle Q on every edge.
The input buffer turns a slow edge into a sharp one. The edge bench
(``benches/edge.sp``) holds the cell at 20 MHz to three clock shapes from a
PWL source: a triangle whose rise and fall each take half the period
(20 ns from 10 to 90 %), a 20 ns rise with a 24 ps fall, and a 24 ps rise
with a 20 ns fall. It measures the 10 to 90 % rise and fall of v(clk) as
applied, and judges the division only when both lie within 1 % of their
nominal. The earlier bench drew its clock with ngspice's pulse source,
whose width came out at zero when rise plus fall filled the period, so its
slowest clock fell in one time step and only a slow rise was ever tested
(design review row 36).

The six rows edge_triangle, edge_slowrise and edge_slowfall, each in both
modes, hold the extracted cell at all seven corners. The search for the
largest edge runs outside CI in ``make crossings`` (``benches/edge_limit.sp``)
at 10 MHz, where equal edges up to 40 ns fit, with the same clock and the
same check of the applied edges. At commit 4c897af the cell divides with
40 ns edges at every corner in both modes, the top of the search, so 40 ns
at 10 MHz is a lower bound and not a limit. A bare full-swing 100 MHz sine
on CLK divides at all seven corners in both modes (rows sine_100mhz_nominal
and sine_100mhz_lowpower).

Circuit and sizing
------------------

Every size comes from ``cells/tspc_div2/sizing.tcl``. The generator
``cells/tspc_div2/netlist.tcl`` writes ``tspc_div2.spice`` from those sizes
and its own topology table, and ``make schematics`` renews the committed
netlist. Widths and lengths are in um, with one finger each.

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - Drain to source
     - W / L
   * - clk_inv1_p, clk_inv1_n
     - CLK
     - ck1
     - 0.60 / 0.13, 0.30 / 0.13
   * - clk_inv2_p, clk_inv2_n
     - ck1
     - ck (the core's clock)
     - 1.50 / 0.13, 0.75 / 0.13
   * - s1_data_p, s1_clock_p
     - qb, ck
     - VDD to a to x
     - 1.00 / 0.13, 1.00 / 0.25
   * - s1_data_n
     - qb
     - x to VSS
     - 0.50 / 0.13
   * - s2_precharge_p
     - ck
     - VDD to y
     - 1.00 / 0.13
   * - s2_evaluate_n, s2_clock_n
     - x, ck
     - y to b to VSS
     - 1.00 / 0.13, 1.00 / 0.13
   * - s3_pullup_p
     - y
     - VDD to qb
     - 1.50 / 0.25
   * - s3_clock_n, s3_pulldown_n
     - ck, y
     - qb to c to VSS
     - 0.60 / 0.13, 0.60 / 0.13
   * - out_inv1_p, out_inv1_n
     - qb
     - q1
     - 0.90 / 0.13, 0.65 / 0.13
   * - out_inv2_p, out_inv2_n
     - q1
     - Q
     - 3.00 / 0.13, 0.75 / 0.13

The first clock inverter is small because it switches at the input rate and
every fF there costs about 4.3 uW at 3 GHz. The second drives the four
clocked gates. The two devices at 0.25 um length hold the dynamic nodes in
low-power mode at ff and 125 C, and the output buffer is skewed to centre
the duty cycle, as the steps below show.

How the sizing was chosen
-------------------------

Each step below was run on the schematic of a variant with ``signoff sim``
from a copy of the configuration that pointed at the variant's netlist:
the divide bench at all seven corners and in the 20 mismatch samples, fmin
at ff_hot and fmax at ss_cold, both modes.

1. First sizing, every length 0.13 um, output buffer 1/0.5 and 2/1 um.
   Every binding row held except fmin_lowpower, which was 50.5 MHz at
   ff_hot. Duty was 47.9 to 49.1 % over the corners and power 148.1 uW at
   tt. fmax at ss_cold was 5.38 GHz nominal and 1.56 GHz low-power.
2. A transient probe at 30 MHz, ff_hot, low-power, on the first sizing
   (a scratch ngspice deck with the inner nodes saved, not kept) showed the
   failure. While CLK is high and Q-bar is low, node x floats low and
   leaks up through s1_clock_p to about 0.15 V. With 0.4 V of body bias that is enough for
   s2_evaluate_n to pull y down to about 0.46 V, and Q-bar then floats near
   mid-supply while CLK is low, where s3_pullup_p leaks it up.
3. Longer devices on the leaking paths, fmin_lowpower at ff_hot:

   .. list-table::
      :header-rows: 1

      * - Change
        - fmin (MHz)
      * - s1_clock_p at 0.2 um
        - 17.2
      * - s2_evaluate_n at 0.2 um
        - 77.7
      * - s3_pullup_p at 0.2 um
        - 13.3
      * - s1_clock_p, s2_evaluate_n, s3_pullup_p, s3_clock_n at 0.2 um
        - 14.9
      * - s1_clock_p and s3_pullup_p at 0.2 um
        - 12.0
      * - s1_clock_p and s3_pullup_p at 0.25 um
        - 9.31
      * - s3_pullup_p at 0.3 um
        - 9.65
      * - s1_clock_p at 0.2 um, s3_pullup_p at 0.3 um
        - 10.4

   A longer s2_evaluate_n made fmin worse, because it slows the evaluation
   that must finish while CLK is high. We kept both PMOS devices at
   0.25 um. That moved duty to 41.6 to 44.7 % (samples 42.0 to 44.2 %),
   because the weaker s3_pullup_p delays the rising edge of Q-bar.
4. Skew in the output buffer, with the core of step 3:

   .. list-table::
      :header-rows: 1

      * - out_inv1 P / N
        - out_inv2 P / N
        - duty over corners (%)
        - power at tt (uW)
      * - 1.0 / 0.5
        - 3.0 / 0.6
        - 47.3 to 48.8
        - 158.3
      * - 0.8 / 1.0
        - 3.0 / 0.6
        - 53.0 to 55.9
        - 160.5
      * - 0.6 / 1.0
        - 2.5 / 0.5
        - 54.9 to 58.8
        - 155.5
      * - 0.9 / 0.65
        - 3.0 / 0.6
        - 49.7 to 51.7
        - 158.7
      * - 1.0 / 0.7
        - 3.0 / 0.6
        - 49.4 to 51.4
        - 159.7
      * - 0.9 / 0.75
        - 3.0 / 0.6
        - 50.6 to 52.8
        - 159.4

   We took 0.9 / 0.65 and 3.0 / 0.6, which centres the corners on 50.7 %
   and keeps the first inverter's threshold near half the supply.
5. After extraction out_inv2_n went from 0.6 to 0.75 um (see Layout
   below), because the wiring on Q and q1 moved duty up by about two
   points at ss_cold.

Layout
------

.. image:: datasheet/tspc_div2_layout.png

The cell is one row of seven columns, built by ``hantile::column_row``:
the two clock inverters, the three TSPC stages and the two output
inverters, each column with its NMOS part at the bottom and its PMOS part
flipped above. All NMOS parts sit in one isolated p-well, and all PMOS
Activ tops are at one height, so VSS and VDD run through the row as
straight Metal1 rails whatever the device widths. The p-well has ptaps
(VNB) on three sides. The NWell ring (VPB) has its ntaps on the same three
sides and an ntap strip above the VDD rail, and its top side is the NWell
that holds the PMOS parts. nBuLay is drawn under all of it. A P+ guard ring
on VSS encloses the cell 0.5 um (NBL.f) outside the nBuLay, and two Metal2
ties join the VSS rail to it. The bounding box is 176.2 um2 with the guard
ring, against the 400 um2 of the specification.

The six nets between columns (ck1, ck, x, y, qb, q1) run on Metal3, each on
a track of its own, and drop to the columns' terminals through via stacks.
``hantile::route_plan`` finds each drop on the net's own Metal1 or Metal2
and refuses any shape that would come within the metal's space of another
net or leave a notch in its own. The pins are placed from the cell's pin
table, ``tspc_div2.pins``.

The first layout had every column 0.21 um from the next, except 0.6 and
0.8 um beside the second stage. Its extracted netlist met every binding
row (``signoff run`` at commit 01dd041), but fmax at ss_cold fell from
5.04 GHz on the schematic to 3.32 GHz and duty at 3 GHz reached 54.5 %
there. A study on copies of that run's decks (ngspice, ss_cold, nominal
mode) split the loss:

.. list-table::
   :header-rows: 1

   * - Extracted netlist
     - fmax at ss_cold (GHz)
     - duty at 3 GHz (%)
   * - as signed off
     - 3.32
     - 54.5
   * - every wiring capacitor removed
     - 6.41
     - 52.3
   * - every wiring resistor shorted
     - 3.32
     - 54.5
   * - junction areas removed
     - 3.32
     - 54.5
   * - the capacitance between ck and x alone removed (1.23 fF)
     - 3.97 (a finer search)
     - 52.2

The wiring capacitance costs nearly all of it, and most of that is coupling
between switching nets. ck fell while x rose through its two series PMOS
devices, and the Metal2 link of ck ran 0.21 um from the Metal2 link of x
over 2.4 um. Junction areas cost nothing, because the kit's model already
gives a schematic device the same diffusion areas. Note that the
schematic's devices take the model's default ``pre_layout=1``, which adds
an allowance for gate overlap that the extracted devices
(``pre_layout=0``) leave to the extraction, so the extracted netlist
without its wiring is faster than the schematic.

We widened the spaces around the clock inverters and the first stage to
0.6 um and moved the Metal3 tracks of qb and x away from y and ck. That
brought fmax at ss_cold to 3.66 GHz and cost 12 um2 of area. About half of
the rise in duty came from the wiring on Q, which the 0.6 um NMOS of
out_inv2 pulls down, so out_inv2_n went to 0.75 um, which brings duty to
49.3 to 51.9 % over the corners. The ck drop into the first stage still runs
beside the Metal2 link of x inside that column (about 0.7 fF in the study),
and moving it needs a change to the stage column. A second ck route that
reaches the first stage's clock pad from above, beside clk2, instead of
along a Metal3 branch from the low track, gave the same fmax at ss_cold
within the search's 86 MHz step (``signoff sim`` of fmax), so it was not
kept.

Results after extraction
------------------------

Run: ``make signoff`` (``signoff run signoff/hantile.toml``) at commit
8a1aff7, 2026-12-25, verdict OPEN (only the expected miss of
open_body_tie_lp is open), and ``make xcheck`` on that run. The fmax and
mode searches run at tt, ss_cold and ff_hot only (design review finding
14). The schematic column is the run at commit 2be6720, before the last
sizing step and before the benches of design review rows 35 to 39.
``doc/datasheet/tspc_div2.md`` gives every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst corner
     - Extracted, tt
     - Extracted, worst corner
   * - nominal_3ghz
     - divides
     - divides at all seven
     - divides
     - divides at all seven (fmax 3.66 GHz at ss_cold)
   * - lowpower_500mhz
     - divides
     - divides at all seven
     - divides
     - divides at all seven (low-power fmax 1.06 GHz at ss_cold)
   * - fmin_nominal
     - at most 20 MHz
     - 1 MHz
     - 1 MHz
     - 1 MHz at all seven
   * - fmin_lowpower
     - at most 20 MHz
     - 9.31 MHz at ff_hot
     - 1 MHz
     - 7.23 MHz at ff_hot
   * - duty_3ghz
     - 45 to 55 %
     - 49.73 to 51.72 %
     - 49.89 %
     - 49.31 % at ff_hot, 51.90 % at ss_cold
   * - power_3ghz
     - at most 250 uW
     - 158.7 uW at tt
     - 185.5 uW
     - tt only
   * - area
     - at most 400 um2
     - no layout
     - 176.2 um2
     -
   * - nominal_3ghz_mc
     - divides in every sample
     - 20 of 20
     - 20 of 20
     -
   * - duty_3ghz_mc
     - 45 to 55 %
     - 49.16 to 51.54 %
     - 48.45 to 51.66 %
     -
   * - edge_triangle, edge_slowrise, edge_slowfall, both modes
     - divides
     - not run
     - divides
     - divides at all seven
   * - sine_100mhz_nominal, sine_100mhz_lowpower
     - divides
     - divides at all seven
     - divides
     - divides at all seven
   * - lowpower_2ghz (stretch)
     - divides
     - fails at ss_cold
     - fails
     - divides only at ff_hot and ff_cold
   * - bias_current_125c (stretch)
     - below 1 uA
     - 0.098 uA at ff_hot
     - 0.090 uA
     - 0.094 uA at ff_hot
   * - fmax_nominal, fmax_lowpower
     -
     - 5.04, 1.51 GHz at ss_cold
     - 4.44, 1.97 GHz
     - 3.66, 1.06 GHz at ss_cold
   * - tcq_3ghz (stretch)
     -
     - not run
     - 290.8 ps
     - 363.4 ps at ss_hot, 233.3 ps at ff_cold
   * - mode
     -
     - divides at three corners
     - divides
     - divides at tt, ss_cold, ff_hot

fmin in the low-power mode is 7.23 MHz at ff_hot. The earlier figure,
6.49 MHz, came from a step too coarse for the leaking dynamic nodes: at
6.49 MHz the cell toggles Q on most clock edges (45 rises in 32 cycles).
The slow benches follow the node charge with ngspice's chgtol at 1e-17, and
their verdicts do not change with half the maximum step
(``doc/ci_budget.rst``). The boundary at ss_hot moved from 1 to 1.49 MHz
for the same reason.

The step is guarded by a bench test and not by a row, because a row that
the cell must fail would fail once the cell leaks less. The case
``step-guard`` of ``tests/test_benches.tcl`` runs the divide bench through
``signoff sim`` on a frozen copy of the schematic
(``tests/cases/benches/tspc_div2_frozen.spice``) at ff and 125 C in the
low-power mode at 9.05 MHz. There the schematic toggles Q on every input
edge (32 rises in 32 cycles) with the bench's own step and with a half and
a quarter of it, and does not divide with a 3200th or a 6400th of the
period at the default chgtol either (19 and 32 rises). With the default
chgtol the step is a 200th of the period and the bench calls the run a
division. The deliberate test bug ``tests/faults/coarse_step.patch`` takes
chgtol out of a copy of the bench, and ``step-guard-coarse`` holds that the
guard then fails. The frequencies were found with standalone ngspice runs
of the divide bench's deck from ``signoff sim`` on the schematic at commit
e7153d5, between 5 and 10 MHz.

fmin is no longer the bisection's result alone. The bench runs a fixed
list of frequencies from that result up to 100 MHz, because a window of
extra output pulses can open above the boundary, and reports the list
frequency above the highest failing one. No window opens in any row of
this run. ``make crossings`` at commit 4c897af also ran the low-power mode
at 0.72 V with both body pins at 0.4 V at every corner: fmin is 1 MHz at
six corners and 3.28 MHz at ff_hot, and the list finds no window. The
window that a probe found at 20 MHz lay at 0.45 V of bias, outside the
body-pin limits.

Clock-to-Q is measured from the clock edge that caused the Q edge. The
clock stops after 40 cycles, and the Q edges are paired with the clock
rises counted back from the last of each. At ss_hot the delay, 363.4 ps,
is longer than the 333.3 ps input period, and the earlier reading, from
the last clock rise before the Q rise, gave 30.0 ps there. A second
simulation with two late clock edges (``benches/tcq.sp``) gives 292.1 ps
at tt against the bench's 290.8 ps (``make xcheck``).

The lower fmax at ss_cold leaves 22 % of margin at 3 GHz in the nominal
mode and a factor of 2.1 at 0.5 GHz in the low-power mode. The supply
steps of the crossings take most of that margin at the ss process (see
Crossings below). The specification runs its mismatch samples at tt only. A ``signoff sim`` of
the divide bench at ss_cold on the same layout (commit 210d120) gave duty
50.1 to 54.4 % over the 20 samples, so duty has the least margin there.

The cross-checks on the same run agree with signoff: power integrated from
the raw file 0.008 % from the bench's figure, each supply's mean current
within 1e-6 of its printed figure, duty from the crossing times within
0.0002 points at all seven corners, both ends of each fmax bracket judged
as the bench judges them, clock-to-Q within 1.3 ps of the second
simulation, and the body currents at 125 C within 0.08 % of the hand
calculation per pin and with sign. Each cross-check first holds the deck
beside its raw file to the row's corner, temperature and supply. The body
current is a lower bound, because R and C extraction holds no well
junctions or parasitic bipolars.

Crossings
---------

Run: ``make crossings`` at commit c8d3387, 2026-12-25, five jobs on the
session's 8-core machine, 530 runs in 33 minutes, judged by
``char/crossings.tcl`` against ``signoff/hantile.limits.toml``. The
divide bench ran at 3 GHz in the nominal mode and at 0.5 and 2 GHz in the
low-power mode, at every process of cornerMOSlv.lib at -40, 27 and 125 C,
at the mode's supply and 10 % below and above (1.08, 1.2 and 1.32 V, or
0.72, 0.8 and 0.88 V with VNB at 0.4 V and VPB at the larger of 0.4 V and
VDD - 0.4 V). fmin ran at 125 C only. Each point ran on three netlists:
the one that signoff extracts, and two that ``char/extract.tcl`` extracts
with Magic in the kit's high (hrhc) and low (lrlc) resistance and
capacitance styles. signoff extracts in the nominal style only, and its
corners' cap setting selects the MIM model, which the divider does not
use, so the extraction corners are our own
(``plan:study:extraction_corners``). Our own extraction in the nominal
style gave a clock-to-Q 7 % shorter than signoff's at ss, -40 C and
1.08 V (329 against 354 ps), so the hrhc column is not the slowest
netlist everywhere, and every row is judged on all three.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst point (process, temperature, supply, netlist)
     - Figure there
     - Margin
     - Misses
   * - nominal_3ghz
     - ss, -40 C, 1.08 V, signoff's
     - does not divide
     -
     - 6 of 135
   * - duty_3ghz
     - ss, 125 C, 1.08 V, signoff's
     - 36.79 %
     - -8.21 points
     - 7 of 135
   * - power_3ghz (tt only)
     - tt, -40 C, 1.32 V, signoff's
     - 229.9 uW
     - 20.1 uW
     - 0 of 27
   * - lowpower_500mhz
     - divides at every point
     -
     -
     - 0 of 135
   * - fmin_nominal
     - 1 MHz at every point
     -
     - 19 MHz
     - 0 of 45
   * - fmin_lowpower
     - sf, 125 C, 0.8 V, signoff's
     - 10 MHz
     - 10 MHz
     - 0 of 45
   * - lowpower_2ghz (stretch)
     - tt, -40 C, 0.72 V, the first of the points that miss
     - does not divide
     -
     - 65 of 135

Every miss of a binding row lies at 1.08 V. At ss the cell does not
divide 3 GHz at any of the three temperatures, on signoff's netlist and on
the hrhc extraction, and its duty there (36.8 to 41.1 %) is that of a
wrong count. On the lrlc extraction it still divides at ss, with duty
44.96 % at 125 C. At sf and -40 C it divides with duty 56.13 %. At 1.2 V
the same run put the nominal fmax at ss at 3.49 GHz (125 C) and 3.66 GHz
(-40 C), so a supply 10 % low takes the 20 % of margin that ss has at
1.2 V. The misses are listed in ``signoff/pending`` as
``plan:crossing:nominal_3ghz`` and ``plan:crossing:duty_3ghz``. Mending
them needs a faster core or a stronger clock buffer at ss, which costs
power at tt, where power_3ghz had 64 uW of room at 1.2 V and 20 uW at
1.32 V and -40 C.

The low-power mode divides 0.5 GHz at every point, down to 0.72 V at ss
and -40 C. The fmax, mode and edge searches ran at all seven named corners
on signoff's netlist: the nominal fmax is 3.49 GHz (ss_hot) to 5.64 GHz
(ff_cold), the low-power fmax 1.06 GHz (ss_cold) to 3.28 GHz (ff_hot),
the mode bench divides in both modes at all seven, and the edge search at
10 MHz divided with equal rise and fall times of 40 ns, the top of the
search, at every corner in both modes. So 40 ns is a lower bound on the
edge limit.

The fmin bench found six windows in the low-power mode at 125 C, each a
list frequency that fails above a boundary that divides: at sf on
signoff's netlist the cell divides at 3.9 to 5.6 MHz, fails at 7 MHz with
25 rising edges of Q in 32 input cycles, and divides from 10 MHz up. The
verdicts of that search do not change with half the maximum step
(``make convergence``'s script at sf and 125 C, 110 s and 147 s on one
core). The bench reports fmin above the window, 10 MHz, within the limit
of 20 MHz, and the others lie at 2 to 10 MHz. Below the crossings, fmin at
ff and 125 C in the low-power mode is 4.37 MHz at 0.55 V, 3.52 MHz at
0.6 V, 1 MHz at 0.65 V and 2.55 MHz at 0.7 V (``signoff sim`` of fmin on
signoff's netlist at 1b14b91), below its 7.23 MHz at 0.8 V, because VPB
stays at 0.4 V and the PMOS bodies lose forward bias as the supply drops.

``make crossings`` ran again at commit c27973e (four jobs, 530 runs), after
the judge began to fail a point whose ``signoff sim`` fails and to bind
each point to its own run (design review rows 52 and 53). Every figure
judged was the same as at c8d3387, and one point more missed. At tt,
125 C and 0.8 V on the lrlc extraction, one step of the fmin bisection
(2.37 MHz) stopped at 5.59 us with "Timestep too small" at node
``xdut.q.t0``. signoff reported fmin_lowpower unmeasured there and exited 1,
although the log still printed 2.46 MHz, because the bench took the
stopped step as a failure to divide. We ran the same deck by hand with
ngspice on the lrlc extraction of the earlier run, whose capacitors Magic
wrote in another order with the same values, and every step ran to its
end with the same 2.46 MHz. So our Magic extraction is not reproducible
line for line, and at that point the bench's step is close enough to a
convergence failure that the order of the matrix decides it. The miss is
listed as ``plan:crossing:fmin_lowpower``, and the committed crossings
tables come from this run.

Where the cell stops working, from these runs and from ``signoff sim`` of
the divide bench on signoff's netlist at 625106f, in steps of 20 mV:

- Nominal mode at 3 GHz: the ss process with VDD at 1.08 V, at every
  temperature. At ss and -40 C the cell divides from 1.14 V up and fails
  at 1.12 V; at ss and 27 or 125 C it divides from 1.12 V.
- Duty at 3 GHz: ss at 1.12 V (42.7 % at 27 C, 39.4 % at 125 C), inside
  the range from 1.14 V at every temperature (45.4 % at 125 C); sf and
  -40 C at 1.08 V (56.13 %), 54.5 % at 1.10 V.
- Low-power mode at 0.5 GHz: ss and -40 C below 0.72 V. It fails at
  0.68 V and below.
- Low-power mode at 2 GHz (stretch): at 0.72 V at every process and
  temperature except ff at 27 and 125 C; at 0.8 V at ss, and at tt, sf and
  fs at -40 or 27 C on some of the netlists; at 0.88 V at ss at -40 and
  27 C.
- Low-power fmin at 125 C: no point reaches 20 MHz. The highest fmin is
  10 MHz, above a window at 7 MHz, at sf and 0.8 V.

Results on the schematic
------------------------

These are the figures of the schematic before the layout, with out_inv2_n
at 0.6 um. They are kept as the reference that the layout was drawn
against.

Run: ``signoff run signoff/hantile.toml`` at commit 2be6720,
2026-12-25, verdict OPEN. Searches run at tt, ss_cold and
ff_hot only (design review finding 14). The datasheet,
``doc/datasheet/tspc_div2.md``, gives every corner and names its commit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst corner
     - Aim for the layout
   * - nominal_3ghz
     - divides
     - divides
     - divides at all seven
     - fmax 30 % above 3 GHz: 5.04 GHz at ss_cold
   * - lowpower_500mhz
     - divides
     - divides
     - divides at all seven
     - fmax above 0.5 GHz: 1.51 GHz at ss_cold
   * - fmin_nominal
     - at most 20 MHz
     - 1 MHz
     - 1 MHz at all seven (the bottom of the search)
     -
   * - fmin_lowpower
     - at most 20 MHz
     - 1 MHz
     - 9.31 MHz at ff_hot
     - at most 13 MHz
   * - duty_3ghz
     - 45 to 55 %
     - 50.30 %
     - 51.72 % at ss_cold, 49.73 % at ff_hot
     - 47 to 53 %
   * - power_3ghz
     - at most 250 uW
     - 158.7 uW
     - tt only
     - at most 170 uW
   * - nominal_3ghz_mc
     - divides in every sample
     - 20 of 20
     -
     -
   * - duty_3ghz_mc
     - 45 to 55 %
     - 49.16 to 51.54 %
     -
     -
   * - lowpower_2ghz (stretch)
     - divides
     - divides
     - fails at ss_cold
     -
   * - bias_current_125c (stretch)
     - below 1 uA
     - 0.093 uA
     - 0.098 uA at ff_hot
     -
   * - fmax_nominal, fmax_lowpower
     -
     - 5.81, 2.74 GHz
     - 5.04, 1.51 GHz at ss_cold
     -
   * - mode
     -
     - divides
     - divides at tt, ss_cold, ff_hot
     - peak VPB 1.20 uA, VNB 0.56 uA

lowpower_2ghz misses at ss_cold, where the low-power fmax is 1.51 GHz.
The Hantile architecture, section Budgets, records that only the two
fastest probe sizings passed 2 GHz at every corner, and that the best probe
sizing drew 247 uW at 3 GHz once the input buffer was added. Four changes
to the committed sizing were tried in the same way as the sizing steps
(low-power fmax at ss_cold, power at tt):

.. list-table::
   :header-rows: 1

   * - Change
     - fmax (GHz)
     - power (uW)
     - other rows
   * - s2_evaluate_n and s2_clock_n at 1.5 um, s3_clock_n and
       s3_pulldown_n at 0.9 um
     - 1.65
     - 170.5
     - duty 46.7 to 47.8 %
   * - clk_inv2 at 2.0 / 1.0 um
     - 1.51
     - 168.3
     -
   * - s3_pullup_p at 2.0 um
     - 1.38
     - 162.7
     - duty up to 53.9 %
   * - s3_pullup_p at 0.18 um, s1_clock_p at 0.3 um
     - 1.51
     - 158.3
     - duty 55.4 % at ss_hot, outside the row

None reaches 2 GHz, and the best costs 12 uW of the margin that the
layout's wiring needs, so the committed sizing stays and this stretch row
stays open (``plan:miss:lowpower_2ghz``). After extraction the low-power
fmax is 1.97 GHz at tt, so the row fails at every corner but ff_hot and
ff_cold.

The cross-checks on the same run agree with signoff: power integrated from
the raw file 0.034 % from the bench's figure, duty from the crossing times
within 0.0001 points at all seven corners, both ends of each fmax bracket
judged as the bench judges them, and the body currents at 125 C within
0.08 % of the hand calculation per pin and with sign. The body current is
a lower bound, because the schematic and R and C extraction hold no well
junctions or parasitic bipolars.

Faults
------

shrink_clocked_nmos_divides and shrink_clocked_nmos_duty apply one patch
(``tests/faults/shrink_clocked_nmos.patch``) that sets s2_clock_n to the
kit's minimum width, 0.15 um, in ``sizing.tcl``. Their build renews the
schematic and the layout (``make schematics gds``), which draws the device
as a dogbone in the second stage's NMOS stack, so the row is simulated on
the extracted, shrunk cell. The faults check of the sign-off run above
catches both entries. In its fault runs the shrunk cell does not divide
3 GHz at tt, ss_hot, ss_cold and sf, and where it divides (ff_hot, ff_cold,
fs) duty is 22.1 to 37.8 %. On the schematic, ``signoff sim`` of the
divide bench on the patched sizing had stopped the division at ss_hot and
ss_cold only.

open_body_tie_lvs, open_body_tie_lp and open_body_tie_bias apply one patch
(``tests/faults/open_body_tie.patch``) that erases the ptap contacts of the
isolated p-well, so the p-well no longer reaches the VNB metal. LVS fails,
with the nine NMOS bodies on a floating well net. ``make
check-body-current``, a bias run of its own at tt and 125 C followed by the
body-current cross-check, fails with 0 nA on VNB against about 26 nA by
hand. lowpower_500mhz still divides at all seven corners with the tie open,
as design review finding 1 foresaw, so open_body_tie_lp is a listed miss
(``hantile:faults:open_body_tie_lp``).

delete_iso_ring (``tests/faults/delete_iso_ring.patch``) erases the NWell,
nBuLay and ntaps of the ring below and beside the p-well, and ``make
check-rings`` fails with a ring of 0 um.
