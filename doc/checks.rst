Own geometric checks
====================

Besides the kit's DRC deck, we run geometric checks of our own on every GDS
under ``build/gds/``. Each one is a KLayout Python script in ``checks/``, run
by ``$PYTHON_EXE`` from its make target. The top cell must carry the name of
the file. Every cell gets one ``PASS`` or ``FAIL`` line, and the run closes
with ``NAME: N passed, M failed``. A file that cannot be read, a missing top
cell, an empty cell or a crash fails that cell, and the other files are still
checked.

Isolation rings
---------------

``make check-rings`` runs ``checks/rings.py``. We need it because extraction
is R and C only, and the kit's nmosi rules run only inside a closed ring, so
neither would notice an isolated p-well that has lost its ring.

An isolated p-well is found as nBuLay that is not under NWell and holds
Activ, which is the Iso-PWell-Activ of "SG13G2 Layout Rules" with PWell taken
as everything outside NWell. nBuLay outside NWell with no Activ on it is
open to the substrate. It is printed and not counted.

For each well the check finds how far NWell and nBuLay together cover the
area around it, with square corners, by bisection on the 0.005 um grid. It
then looks for contacts (Cont) that lie wholly inside ptap (Activ and pSD)
of that well. A cell fails on any of these:

.. list-table::
   :header-rows: 1

   * - Finding
     - Fails when
   * - ring
     - the NWell and nBuLay ring is narrower than 0.62 um (nmosi.d) anywhere
       around a well
   * - well count
     - the number of wells found differs from the row in
       ``checks/rings.cells``, or the cell has no row there
   * - body tie
     - a well holds no contact wholly inside its ptap

The counts in ``checks/rings.cells`` are written by hand from the design and
not read from the layout. A fault that deletes the nBuLay under a ring turns
the p-well into plain substrate, which leaves no ring to measure, so only the
count shows it. A new folder under ``cells/`` therefore needs a row there
(``CELL COUNT``, with 0 for a cell without an isolated well) before
``make check-rings`` passes. The message for a missing row gives the file
and the line to add.

Each well gets a line such as::

    prim_inv_1x well 1: p-well (-0.950, -1.370) to (1.760, 1.840), ring 0.900 um, ptap along bottom 1.910, left 2.410, right 2.410 um, 17 contacts, PASS

The ptap is cut into bars, and a bar counts for the side of the p-well on
whose half it lies if it is longer than it is wide and holds a contact. The
length given for each side is the span of those bars along it. A contacted
ptap that forms no bar, such as a single square tap, is printed as
``ptap on no side``.

What the check does not judge
-----------------------------

The check prints what it judges and what it leaves out at the top of its
output. The sides that carry ptap are printed and not judged. ``hantile::iso_well``
draws bars on all four sides by default, while an isolated column has them
on the bottom, left and right only, because the links between its NMOS and
PMOS parts cross the top edge. From the geometry alone a bar left out on
purpose looks the same as one deleted by mistake. A well that keeps one
contacted bar therefore passes, and the test case
``ptap_three_sides_removed`` (a four-sided ptap ring with its top, left and
right bars deleted) is kept as a listed miss in ``tests/test_rings.py``. A
change in the sides shows only as a changed line in the log.

The check does not look at the ntaps of the NWell ring, at Metal1 over the
contacts, or at the nets that either tap reaches. LVS checks the nets, and the
kit's DRC deck checks the spacing and enclosure rules around the ring and the
taps (nmosi.b, nmosi.c, Cnt.c and the others).
