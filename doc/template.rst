Row template
============

Every Wolmark cell sits in one thick-oxide row template, so that any two cells
abut in any flip and the guard rings of neighbours merge. The numbers below are
the ones in ``wolmark/template.py``, which every generator imports. The kit's
KLayout DRC deck, run by ``signoff run`` on HINV_1, HTAP_1 and their abutment
array, accepted them as proposed, so no number had to change.

The cell is split into two networks. The n-network (n-devices, strong and weak)
sits in the lower part inside a p+ ring (ptap, VSS). The p-network sits in the
upper part inside an n+ ring (ntap, VDD) in NWell. The outer segment of each
ring lies under its rail and the side segments are centred on the cell edge,
so abutted and flipped cells share them. The inner segments face each other
across a 1.40 um gap and carry no Metal1 of their own. Signal wires between the
networks cross them on Metal1.

Numbers
-------

.. list-table::
   :header-rows: 1
   :widths: 28 26 46

   * - Item
     - Value
     - Reason
   * - Row height
     - 10.50 um (25 Metal1 tracks)
     - Rings, gaps and gate-contact rows take 4.48 um and leave 6.02 um of
       Activ height, 3.01 um per network, for the series stacks and the
       doubled devices. sg13g2_stdcell is 3.78 um tall.
   * - SITE
     - ``WolmarkHV``, 0.48 x 10.50 um, symmetry Y
     - Metal2 pitch of the kit's technology LEF.
   * - Rails
     - VDD and VSS on Metal1, 0.44 um wide, centred on the top and bottom
       edges
     - Shared by abutted and flipped rows.
   * - Metal1 tracks
     - Horizontal, pitch 0.42 um, first at 0.21 um
     - The kit's technology LEF.
   * - Metal2 tracks
     - Vertical, pitch 0.48 um, first at 0.24 um (the site centres)
     - Pins are reached by a Via1 on a Metal2 track.
   * - Signal pins
     - Metal1, 0.26 um wide where they cross a site centre
     - A 0.19 um Via1 lands with 0.035 um of Metal1 on each side (V1.c).
   * - ThickGateOx
     - The whole cell grown by 0.45 um on every side
     - A ring segment reaches 0.18 um past the edge and needs 0.27 um of
       ThickGateOx beyond it (TGO.a). Abutted cells merge (TGO.e).
   * - NWell
     - From y = 5.25 um up to 0.80 um past the top edge, and 0.80 um past
       both sides
     - Encloses the whole ntap ring by 0.62 um (NW.e1) and stays 0.70 um from
       the ptap ring (NW.f1, 0.62 um). Flipped rows merge.
   * - pSD
     - Over the ptap ring grown by 0.03 um, and over the inside of the ntap
       ring less 0.03 um (y 6.34 to 10.29 um, x 0.21 um from each side) in
       cells with p-devices
     - pSD.c1 on the ring, pSD.d1 (0.03 um) to the ntap ring, and at least
       0.47 um round every PFET gate (pSD.i1, 0.40 um).
   * - Guard rings
     - Activ 0.36 um wide, closed round each network, contacts under the
       rails at every site centre
     - A ring per cell, not tap cells.
   * - Ring gap across gate ends
     - 0.50 um from device Activ (top and bottom segments of each network)
     - The kit needs 0.43 um (pSD.j1 0.40 um with the 0.03 um overhang).
   * - Ring gap along source and drain
     - 0.30 um from device Activ (side segments)
     - The kit needs 0.21 um (pSD.d 0.18 um with the overhang).
   * - n-ring to p-ring
     - 1.40 um
     - Holds the NWell edge with 0.62 um to each ring.
   * - Sensitive drains
     - At least 2.0 um between a p+ drain on a POUT-type net and an n+ drain
       on a NOUT-type net, in a cell and across abutted or flipped cells
     - One particle track must not reach both rails of a signal.
   * - Devices
     - L 0.45 um for strong devices; weak devices at least 0.30 um wide and
       at most 0.70 um long
     - The ratio is made by widening the strong devices.

Heights
-------

Heights are measured from the bottom (VSS) edge of a cell in its R0
orientation.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Band
     - From (um)
     - To (um)
   * - ptap ring, outer segment
     - -0.18
     - 0.18
   * - n-device Activ
     - 0.68
     - 3.69
   * - n gate contacts (centre 3.91 um)
     - 3.83
     - 3.99
   * - ptap ring, inner segment
     - 4.19
     - 4.55
   * - NWell edge
     - 5.25
     -
   * - ntap ring, inner segment
     - 5.95
     - 6.31
   * - p gate contacts (centre 6.59 um)
     - 6.51
     - 6.67
   * - p-device Activ
     - 6.81
     - 9.82
   * - ntap ring, outer segment
     - 10.32
     - 10.68

Devices are drawn with their inner edge on the band edge that faces the other
network (3.69 um and 6.81 um), so gate contacts always sit in the two rows
between the networks and a narrow weak device leaves the outer part of its
band empty. Where a weak and a strong device share a drain, the diffusion
steps 0.07 um past the gate of the narrow one (Gat.d) and the contacts stay in
the wide part.

Levels
------

The dual-rail outputs never reach the far rail. POUT's low level sits near
|Vtp| of sg13_hv_pmos and NOUT's high level one n-threshold below VDD, and the
weak devices restore the last part of each in subthreshold, over microseconds.
The level table in ``wolmark/template.py`` gives, for each rail, the drive
levels of an input and the highest 0 and lowest 1 of an output. The
characteriser and the ``levels`` entries of ``signoff/wolmark.toml`` are both
generated from it (``make config``), so the two can never differ.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Pins
     - Levels
     - Reason
   * - P-rail inputs (PIN)
     - 0.99 V and VDD
     - POUT's DC low level in a chain of the extracted HINV_1: 0.990 V at
       typical and 0.994 V at slow.
   * - N-rail inputs (NIN)
     - 0 V and VDD - 0.69 V
     - NOUT's DC high level: 2.601 V (VDD - 0.699) at typical and 2.314 V
       (VDD - 0.686) at slow.
   * - P-rail outputs (POUT)
     - highest 0 at 1.6 V, lowest 1 at VDD - 0.3 V
     - 200 ns after a fall POUT is at 1.23 to 1.32 V (typical) and 1.13 to
       1.25 V (slow) over 2 to 50 fF, so 1.6 V leaves at least 0.28 V. It is
       below the receiving gate's VIL_P (1.84 V and 1.69 V). POUT's high
       level is within 2 mV of VDD.
   * - N-rail outputs (NOUT)
     - highest 0 at 0.3 V, lowest 1 at VDD - 1.2 V
     - 200 ns after a rise NOUT is at 2.31 to 2.38 V (typical) and 2.06 to
       2.16 V (slow), at least 0.21 V above VDD - 1.2 V, which is itself
       above VIH_N (1.45 V and 1.40 V). NOUT's DC low level is 8 mV
       (typical) and 10 mV (slow).

The figures come from ``make study-levels`` (decks in ``benches/studies``) on
the extracted HINV_1 at its provisional sizing, driven at the table's levels.
The VIL and VIH figures are the plan's, which we have not measured ourselves
yet.

Every edge is given a settle window of 200 ns (``SETTLE_NS``), which is also
the ``step_ns`` of every dual-rail cell in the sign-off configuration. A
reduced-swing output is measured against the swing it makes within the
window: its 0 % level is its value just before the input edge starts and its
100 % level its value one window after the edge. Delays run from the input's
50 % point to that 50 % point, and slews are 20 to 80 % of the same swing.
A fixed DC level would not do, because the output is still moving by tens of
millivolts a decade after the window and POUT's 20 % point lies on that tail
(a 46 mV change of the stated low level moved a slew by 22 % in the plan's
review). The cell starts from the DC operating point with every input low,
and reaches any other starting state by earlier edges one window apart, so
the output starts from where a real chain would leave it.

The starting history still matters by a few percent. Sign-off re-simulates
its first grid point along the same path, but at the sharpest bend of a table
it may start from the DC operating point of the old state instead. For POUT's
rise at 1 ns and 40 fF the two give 770 ps (our typical table) and 806 ps
(sign-off's arcs item at that bend). In ``signoff run`` on the committed
tables the worst arc item is at 4.96 % against its 5 % bar (slow corner,
POUT's rise slew at 50 ps and 20 fF, 623 ps in our table against 655 ps).
We tried tables taken as the mean of both histories. In a ``signoff run``
they brought the worst item to 4.18 %, but ``tests/test_sta_chain.py`` then
gave STA 10.1 % slow at 1 ns, past the 10 % bar of the design review, so we
keep the single path. The window must exceed four delays and five slews of
the slowest arc at the heaviest load (so that sign-off does not stretch its
own vector time past ours). The characteriser refuses a table that breaks
this. At 40 fF and the fastest input slew HINV_1 needs 47 ns at typical and
79 ns at slow.

Generators
----------

``tech/fallback.py`` draws a cell's transistors and Metal1 from its schematic,
and ``tech/postpass.py`` adds the rings, rails, rail contacts, NWell, pSD,
ThickGateOx, boundary and pin labels, then snaps to the 5 nm grid. The post-pass
refuses a core whose device Activ comes closer to a ring than the gaps above,
or whose GatPoly reaches a ring, because the ring could not then close.

The two- and three-input gates are drawn from a short plan in
``tech/fallback.py``: the device order of the p-strip and the n-strip, the
site under one input gate, the offset of the n-strip, and a channel track for
each output. The strips share diffusion where neighbouring devices share a
net, and each diffusion column is wired by its net:

* a column on its own network's rail (VDD in the p-strip, VSS in the
  n-strip) runs straight to that rail;
* the weak devices' rail columns (VSS in the p-strip, VDD in the n-strip)
  run straight across the whole row to the far rail, past the end of the
  other strip, which the 0.35 um offset between the strips leaves free;
* POUT and NOUT columns and gates drop into the channel between the two
  gate-contact rows, where POUT runs on Metal1 track 13 (5.67 um) and NOUT on
  track 11 (4.83 um), 0.26 um wide so that Via1 lands on them;
* a series node between two gates (NMID in HNAND2_1, PMID in HNOR2_1) is
  contacted and labelled without a pin, so the extracted netlist keeps its
  name for the strike benches;
* a series node with two columns is joined on the rail side of its strip,
  by a Metal1 strap where only channel nets stand between its columns, and
  by a Metal2 jumper on two Via1 pads where a rail column stands between;
* an input pin runs from its gate contact into the channel and ends on a
  0.26 um piece that reaches the nearest site centre with 0.18 um to spare.

Because the weak devices' rail columns pass the ends of the strips, both
gates are ten sites wide (4.80 um), one more than their strips alone need.
Every device is a single unfolded gate, since the stacks of 2.0 um fit the
3.01 um of Activ height of each network.

A network whose devices can't share one strip is drawn as islands of
diffusion 0.21 um apart (Act.b). HOAI21_1's n-network has four nets with an
odd number of device ends (VDD, NOUT, NMID, VSS), so no single strip holds
it: its A1, A2 and B1 devices form one island (VSS, NMID, NOUT, NMID) and the
weak device a second (NOUT, VDD), and the two NMID columns are joined by a
Metal1 strap under the island, past the NOUT column between them.
HAOI21_1's p-network chains as one strip (VSS, POUT, PMID, VDD, PMID), so its
PMID columns stand on either side of the VDD column and a Metal2 jumper near
the VDD rail joins them. Both cells are twelve sites wide (5.76 um), with the
VSS columns of both networks on one line in HOAI21_1, and the n-strip's VDD
column just past the p-strip in HAOI21_1.

HMERGE_1 has no weak devices and no channel tracks. Its p-strip (M1, M2) and
n-strip (M4, M3) start on the same column, so the two gates of each input
(PIN on M1 and M4, NIN on M2 and M3) and the two Y drains line up, and each is
joined by one straight Metal1 bar across the channel. The PIN bar sits on a
site centre, and the NIN and Y bars each end on a 0.26 um piece on track 11
or 13 that reaches the next site centre. PMID and NMID are contacted and
labelled as the series nodes of the other gates. The cell is eight sites
wide (3.84 um), as HINV_1 is.

The rings are contacted under the rails at every site centre. Walking up a
side segment and along an inner segment, those contacts reach 2.21 um into
an inner segment from each side within the kit's 6 um (LU.d, LU.d1), so
from ten sites on the middle of each inner segment is out of reach. The
post-pass therefore puts one more contact on each inner segment of such a
cell, on a 0.26 by 0.36 um Metal1 pad where that pad keeps 0.18 um from the
core's Metal1, as near the middle of the unreached part as that allows. A
ring-only cell of ten sites fails both rules without it in the kit's deck
(sg13g2_maximal.drc run alone). HNAND2_1 and HNOR2_1 had passed at ten sites
only because the deck grows its tie reach from every Cont, and their gate
contacts sit 0.20 um from the ptap segment, within one 0.21 um step of the
growth. Deleting the gate contacts from the twelve-site HOAI21_1 made the
deck report both rules on the middle 1.2 um of both inner segments, and with
the inner contacts it reports neither. Since the post-pass also finishes
lclayout's cells, the same contacts are added to its wider trial cells.

The lclayout technology file is ``tech/lclayout_sg13_hv.py``. lclayout puts
gate k at a multiple of its unit cell width, and every diffusion is at least
that wide, so three sites (1.44 um) is the smallest gate pitch that keeps
Activ 0.48 um from the cell side. Its HINV_1 is therefore nine sites wide
(4.32 um against 3.84 um from the fallback), its PIN and NIN pads sit on the
0.48 um gate grid between the Metal2 tracks, and the weak devices' gate
contacts miss the contact rows. After the post-pass it passed the kit's DRC
and LVS in a ``signoff run --only drawn`` on a scratch copy, but we draw
HINV_1 with the fallback for its area and pin access. lclayout's HNAND2_1
and HNOR2_1 are twelve sites wide (5.76 um) against ten from the fallback.
After the post-pass their LVS and LEF passed in a ``signoff run`` on a scratch
copy, but at the first sizes the kit's DRC failed LU.d and LU.d1 in each: at
that width the middle of an inner ring segment lies too far from the ring
contacts under the rails. With the inner ties above, a scratch ``signoff run
--only drc,lvs,lef,abutment`` at 2600699 passes all of lclayout's cells:
HINV_1 and HINV_2 at nine sites, HNAND2_1 and HNOR2_1 at twelve, HAOI21_1 at
fifteen and HOAI21_1 at eighteen, against eight, ten and twelve from the
fallback. lclayout's HMERGE_1 passes the same checks at 842974b at nine
sites against eight. lclayout draws no HSPLIT_1, whose minimum-area repair it finds
unsatisfiable (README, Cells). For HOAI21_1 the placement differs from run
to run on the same netlist, even with a fixed hash seed and with the flat
placer, and the minimum-area repair failed in 3 of 12 runs with the meta
placer (the hierarchical placer failed in 3 of 3). HMERGE_1's placement
also changed in one of four runs on its netlist, but each run finished. ``make``
therefore builds lclayout's HINV_1, HINV_2, HNAND2_1, HNOR2_1, HAOI21_1 and HMERGE_1 through the
post-pass into ``build/trial``, which keeps the technology file in use, and
HOAI21_1 is tried by hand. lclayout took 6.3 s, 6.3 s, 11.5 s, 9.4 s and
13.2 s on one core each for those five (the wall seconds that
``build/lclayout/*.log`` gave for the sources of 2600699), plus about 40 s
to make the venv the first time.

Budget
------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - Planned (2 cores)
     - Measured
   * - Layout and views, HINV_1, HNAND2_1, HNOR2_1 and HTAP_1
     - 5 min for 26 cells
     - 6.4 s wall (``make -j1`` of every GDS, CDL and LEF from an empty
       build folder)
   * - lclayout trials of HINV_1, HINV_2, HNAND2_1, HNOR2_1, HAOI21_1 and
       HMERGE_1 with the venv
     - part of the 5 min above
     - 39 s of lclayout on one core (4.6 s, 4.4 s, 9.0 s, 5.8 s, 12.1 s and
       3.2 s, from the logs in ``build/lclayout`` of the two-core
       ``.ci/run`` at 38902e6), plus about 40 s for the venv
   * - Decode block, OpenROAD and GDS merge
     - 5 min
     - 5.4 s of OpenROAD for 42 cells (the ``decode:`` line of the build
       log) in the two-core ``.ci/run`` below at 38902e6, and 31 s for
       signoff's routed check in the same run, beside the other checks
   * - ``signoff run`` with nine cells (HMERGE_1 added), their Liberty, the
       decode block and the strike benches
     - 15 min with the rest
     - 543 s wall on 2 cores, the ``signoff run:`` line of the two-core
       ``.ci/run`` below at 38902e6. Its spec check, which runs the sixteen
       strike benches (1,920 strikes and 80 bisection runs) and the
       hardening QA at both corners, took 528 s of that beside the other
       checks, and its faults check 14 s for three faults. At 4738933, with
       eight cells, the run took 574 s, and at 53725c6, with six, 164 s
   * - ``.ci/run`` on a clean clone, characterisation, reference tests, the
       decode block and the strike benches included
     - 51 min in all
     - 864 s wall on 2 cores (``taskset -c 0,1``) at 38902e6 with HMERGE_1,
       the wall time that ``.ci/run`` prints, with the datasheet check
       after ``signoff run``. At 4738933, with eight cells, it took 936 s,
       and at 53725c6, with six, 425 s
   * - Strike benches, HINV_1, HNAND2_1 and HNOR2_1, both corners
     - 14 min for about 1,050 strikes a corner over eight hardened cells
     - 157 CPU seconds for 504 strikes, the loaded repeats included, and
       13 bisection runs (HINV_1 10.8 s, HNAND2_1 66.9 s, HNOR2_1 79.6 s),
       from ``/usr/bin/time python3 benches/seu.py CELL`` at each corner,
       each run on a core of its own, at b3c15f5. The largest chains,
       HNAND2_1 and HNOR2_1, take 0.30 to 0.33 s a strike, and HNOR2_1's
       13 bisection runs at slow_3p00V_125C about 6 s, so 2,100 strikes take
       about 12 CPU minutes, 6 minutes on 2 cores. The chains of HOAI21_1
       and HAOI21_1 hold 64 devices against 36, and each of their benches
       took 195 to 233 s a corner for 288 strikes and 13 bisection runs in
       the ``signoff run`` at 8668d1a (8 cores, every bench at once), about
       0.7 s a strike with the bisection runs included.
   * - Hardening QA, nine cells alone, 324 pair layouts and the decode
       block
     - part of the signoff run
     - 0.5 to 0.8 s for the cells, 1.0 to 1.2 s for the pairs and 1.4 to
       1.5 s for the block at each corner, from ``qa.json`` of the bench in
       the two-core ``.ci/run`` at 38902e6
   * - Characterisation, 5 x 5 grid, two corners
     - 35 CPU minutes for the library
     - HINV_1 12.1 CPU seconds (5.9 s typical, 6.2 s slow), HNAND2_1 62.2 s
       (32.7 s and 29.5 s) and HNOR2_1 41.1 s (20.7 s and 20.4 s), from
       ``/usr/bin/time python3 -m wolmark.characterise CELL --corner C``, one
       at a time. The static-current points, each state as an operating
       point and as a 1 ms transient after an edge, take 3.0 s (HINV_1),
       8.1 s (HNAND2_1) and 8.3 s (HNOR2_1) of CPU with ``--static``. A two-input gate takes about 8 s an
       input edge, against 3 s for HINV_1, because its falling edges start
       after two earlier edges one window apart. At 8 s an edge, the
       library's 72 input edges a corner need about 19 CPU minutes, 10
       minutes on 2 cores.
