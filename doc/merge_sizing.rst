HMERGE_1 output sizing study
============================

HMERGE_1 ends a hardened path in one full-swing output Y. Its p-stack (M1 on
PIN, M2 on NIN, 2.70/0.45 um each) pulls Y up and its n-stack (M3 on NIN, M4
on PIN, 1.54/0.45 um each) pulls it down. Y carries the p+ drain of M2 and the
n+ drain of M3, and nothing but the stack that conducts restores it. A strike
on Y is therefore only survived if that stack carries the charge away, or if
Y's capacitance absorbs it, before Y crosses the plain band. The drawn cell's Y
upsets at 65 to 124 fC, against the 10 pC bar of spec row
hmerge_1_y_critical_charge.

We widened both stacks and, separately, added capacitance to Y, to see how
the critical charge grows and what it costs. Both raise it almost linearly.
Reaching 10 pC takes about 224 times the drawn widths (about 3900 um2, 97
times the cell) or about 8.4 pF on Y (about 5600 um2 of MIM), and each of
these breaks something else the library relies on (see Reaching 10 pC).
Sizing alone does not meet the bar, so the row stays a listed miss.

How a sizing is built
---------------------

A sizing has a drive and an extra capacitance. Drive k makes every device k
times as wide, drawn as k fingers of the drawn device, because a network's
Activ is only about 3.0 um high and the 2.70 um p-device already fills it.
The fingers of each network form one strip, every other pair mirrored, so
neighbouring fingers share their Y or rail column. Drive 2's p-strip, for
example, reads VDD M1 PMID M2 Y M2 PMID M1 VDD. The PMID columns (and the
NMID columns) are taken as joined, as the fallback generator straps a series
node that appears twice.

The netlist is written from the schematic, finger by finger. Each device's
drain and source areas come from the strip as Magic splits them: an end
column whole (0.34 um long), a shared column half to each side (0.19 um).
At drive 1 this gives the widths, areas and perimeters of the extracted cell
exactly. Fingers with equal diffusion are written once with ``m``. The
devices keep the kit's pre-layout default (``pre_layout=1``), which stands in
for the gate overlap and fringe capacitance that extraction would otherwise
find.

The extra capacitance is an ideal capacitor from Y to VSS. A real cell could
carry it as a MIM capacitor, which takes 1.5 fF/um2 (``cap_carea`` of the
kit's cornerCAP.lib at its typical corner), or as wide drain diffusion.

Area
~~~~

Each sizing is drawn with the fallback generator's ``Strip`` on the row
template, the first gate on site 2 as HMERGE_1 is drawn now, and given the
least even number of sites in which the post-pass's rings close around the
strips. Drive 1 drawn this way has exactly the Activ and GatPoly of the built
HMERGE_1 (8 sites, 40.32 um2). The width follows a simple rule, which the
tests hold to the drawing for drives 1 to 12::

   width = 1.415 um + 1.66 um x k, rounded up to an even number of 0.48 um sites

Here 1.66 um is two gates at the 0.83 um gate pitch (0.45 um gate, 0.19 um
to the contact each side), and 1.415 um covers the first gate's site, the
Activ ends and the 0.48 um that the rings keep clear. The drawing has no
wiring. We assume that Y and the gate columns cross the channel in Metal1 as
they do now, and that the many PIN, NIN and Y columns are joined in Metal2
without widening the cell. Cells
wider than nine sites also need a tie on each inner ring segment (Row
template, Generators). The post-pass places one beside the strips at drives 2
and 4, but from drive 5 on it finds no room between the gate pads within a
tie's reach of the middle, so a wide cell would need gaps in the strip for
more ties. The areas below do not include those gaps, so they are lower
bounds. Extra capacitance takes no sites.

What is measured
----------------

Every sizing is run at both CI corners with the code the library uses.

Critical charge
   The strike bench of HMERGE_1, unchanged: two extracted HINV_1 drive the
   cell, 10 fF loads Y, and Y is judged against the plain band of the
   stand-in inverter (VIL 1.205 V and VIH 1.693 V at typ_3p30V_25C, 1.166 V
   and 1.598 V at slow_3p00V_125C). The critical charge is the least
   double-exponential charge (5 ps rise, 200 ps fall) that takes Y out of its
   band, bisected in 12 steps on a log scale. Pulled down is a strike on the
   n+ drain with Y high (PIN and NIN low), pulled up one on the p+ drain with
   Y low. The bench also strikes the driver and the series nodes, and its
   recovery rule (every node back in its band 20 ns after the strike) is
   kept for every strike.

Enable delays
   The characteriser's three-state arcs at 0.25 ns input slew and 10 fF on
   Y, driven from ideal sources at the rail levels. Z to 1 is PIN falling
   with NIN low, Z to 0 is NIN rising with PIN high, both from the off state
   (PIN high, NIN low).

Input capacitance
   As the Liberty gives it: the input's charge over its swing at 0.05 ns and
   2 fF, the mean of its rising and falling arcs.

The fitted points are drives 1, 2, 4 and 8, and drive 1 with 100 fF and
1 pF on Y. The extracted cell is run beside them. A least-squares line
through each series gives the size at which the lesser of Y's two critical
charges reaches 10 pC at each corner, and the study then runs one check point
at the larger of the two corners' sizes for each series.

Schematic against extracted
---------------------------

At drive 1 the schematic cell gives Y's critical charge within 2 % of the
extracted cell (95.5 against 93.8 fC pulled down and 123 against 124 fC
pulled up at typ_3p30V_25C, 66.7 against 65.5 fC and 83.8 against 85.0 fC
at slow_3p00V_125C). Its enable delays are 4 to 6 % longer. Its input
capacitance is 18 % higher on PIN and 10 % on NIN, because the kit's
pre-layout estimates add more at the gates than the extraction's wiring
does. A run by hand of the same netlist with ``pre_layout=0`` gave 6.90 fF on
PIN and 7.56 fF on NIN at typ_3p30V_25C, below the extracted 7.87 and
9.75 fF, which carry the wiring. The schematic points are thus
representative of the critical charge and the delay, and overstate the input
capacitance somewhat.

Results
-------

.. include:: merge_sizing_table.rst

Widening the stacks raises the critical charge by about 68 fC per drive step
at typ_3p30V_25C and 45 fC at slow_3p00V_125C, on top of about 27 fC and
22 fC that the fixed 10 fF and the drains give. Drive 8 holds 571 fC pulled
down at typ_3p30V_25C, six times drive 1, in four times the area. The enable
delays at 10 fF fall from 0.232 to 0.137 ns (Z to 1, typ_3p30V_25C), while
the input capacitance grows with the drive. At drive 4 NIN's 43 fF already
passes HINV_1's max_capacitance of 40 fF, so beyond drive 4 the driver of
the pair would have to grow too.

Capacitance on Y takes no sites, but it costs delay. With 1 pF (667 um2 of
MIM) Y holds 1.48 pC pulled up at typ_3p30V_25C, and Z to 1 takes 8.2 ns.
The weaker sense changes from pulled down to pulled up once the capacitance
dominates, because Y low leaves its band at VIL, 1.2 V above its level, and
Y high leaves it at VIH, 1.6 V below.

Reaching 10 pC
--------------

On the drive line the bar needs drive 147 at typ_3p30V_25C and 224 at
slow_3p00V_125C. The check at drive 224 upsets pulled down at slow_3p00V_125C
at 10 pC but not at 9.98 pC, which confirms the line. Such a cell is 778
sites wide (3921 um2 before the tie gaps) and has about 2 pF on each input,
fifty times what HINV_1 may drive. In the bench the two HINV_1 drivers then
no longer recover from strikes on their own outputs: POUT pulled up and NOUT
pulled down, at 10 pC and at 10 mA, leave them out of band 20 ns later at
both corners, and at slow_3p00V_125C the NOUT strike upsets Y through the
driver. The driving pair would have to grow by about the same factor, which
we did not try. The characteriser also refused Z to
1 at slow_3p00V_125C, because Y, held off after being driven low, starts at
0.31 V when PIN falls (above its 10 % limit of 0.30 V). The charge comes
from PMID. In the check's deck, rerun by hand with PMID written out, PMID
sits at 2.63 V while NIN is high and falls to 0.96 V when NIN falls and M2
shares its charge onto Y. The step grows with the drive, as the fixed load on
Y becomes small beside the cell's own nodes.

On the capacitance line the bar needs 7.26 pF at typ_3p30V_25C and 7.81 pF
at slow_3p00V_125C. The check with 7.82 pF falls short, at 9.78 and 9.33 pC
pulled up, because above 1 pF each added femtofarad buys only about VIL of
charge (1.17 to 1.22 fC), while the line's slope is 1.27 to 1.36 fC. From
the check point about 8.0 pF (typ_3p30V_25C) and 8.4 pF (slow_3p00V_125C)
would be needed, which is about 5600 um2 of MIM, 140 times the cell. At
7.82 pF Z to 1 takes 61 ns at typ_3p30V_25C and does not reach 90 % within
the characteriser's 200 ns window at slow_3p00V_125C. The 10 mA flat strikes
on Y (100 pC in 10 ns) leave Y out of band 20 ns later in both senses at both
corners, which the bench's recovery rule does not allow.

Neither way is practical for an edge cell, and neither meets the bench
without breaking another rule. We did not study other output structures.

Not covered
-----------

The sized cells were not drawn in full, so they have no wiring, no DRC or
LVS and no extraction. The input edges of the delay runs are ideal, so the
delay of a real driver into 2 pF is not in the table. Only the two CI corners
were run. The bench's 10 fF on Y is its own choice, and a larger real load
would raise every critical charge in the table.

Run
---

The tables are written by ``make study-merge-sizing``
(``benches/studies/merge_sizing.py``) at 773ef40. The run took 109 s with two
points at once on an 8-core machine, and writes its folders, netlists and
strip layouts to ``build/studies/merge_sizing``. The check points are chosen
by the run from the fitted lines, so a change that moves the lines also moves
them.
