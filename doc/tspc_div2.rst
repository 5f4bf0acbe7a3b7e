TSPC divide-by-2
================

The divider is not built yet. This note holds the requirements on its pins
that are already known, so that the layout, the benches and the datasheet
start from them.

The core is the nine-transistor TSPC flip-flop with its inverted output fed
back, followed by two inverters. The NMOS devices sit in one isolated
p-well over nBuLay; the NWell that holds the PMOS devices forms the
isolation ring, so the ring is on VPB.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, full swing, edge time (10 to 90 %) not above a limit still
       to be measured (see below)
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

Clock edges
-----------

Every bench drives CLK with 30 ps edges. A slow edge leaves the clocked
NMOS and PMOS devices conducting together, and the loop of three stages
may then toggle Q more than once per edge. On a schematic probe of the
stage cells at tt (``char/probes/slow_clock.sp``) Q toggled on every input
cycle with 3 ns edges and with a bare 100 MHz sine, and divided again with
the sine through two inverters. The divider therefore gets an input
buffer, and the largest safe edge time, at every corner in both modes, is
to be measured on the extracted cell and written into the port table.
