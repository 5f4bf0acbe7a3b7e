TSPC divide-by-2
================

``tspc_div2`` divides its clock by two. The core is the nine-transistor
TSPC flip-flop of "Low Power Frequency Divider Using Forward Body Bias
Technique" (section Pembahagi Frekuensi TSPC CMOS-FBB, the FBB TSPC
divider) with its third-stage output Q-bar fed back to its data input. Two
inverters buffer the clock into the core and two more buffer Q-bar out to
Q. The body terminals are pins, so the same cell runs in a nominal mode at
1.2 V and in a low-power mode at 0.8 V with 0.4 V of forward body bias.
The NMOS devices will sit in one isolated p-well over nBuLay, and the NWell
that holds the PMOS devices forms the isolation ring, so the ring is on
VPB.

The cell has a schematic only so far. Its layout is the next step, and
until then signoff holds the schematic to every row of the specification
(the items ROW/schematic).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, full swing; see Clock edges for the edge times tested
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
(``benches/edge.sp``) searches the largest 10 to 90 % edge time that still
divides at 20 MHz, between 0.1 and 20 ns, where 20 ns is the largest edge
for which rise plus fall fits the period. The bench refuses a range whose
top does not fit and prints no figure when the top of its range still
divides. On the schematic the cell divides at 20 ns at tt, ss_cold and
ff_hot in both modes, so the search gives no limit and the port table
states only what was tested: every edge up to 20 ns at 20 MHz. A bare
full-swing 100 MHz sine on CLK divides at all seven corners in both modes
(rows sine_100mhz_nominal and sine_100mhz_lowpower).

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
     - 3.00 / 0.13, 0.60 / 0.13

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

Results on the schematic
------------------------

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
stays open (``plan:miss:lowpower_2ghz``).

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
kit's minimum width, 0.15 um, in ``sizing.tcl`` and renews the netlist
with ``make schematics``. In ``signoff sim`` of the divide bench on the
patched schematic at all seven corners, the shrunk device stops the
division at ss_hot and ss_cold and pulls duty to 41.3 % or below at every
corner. The faults check of the sign-off run above catches both entries.
