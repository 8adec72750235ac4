Strong/weak ratio study
=======================

The hardened gates are ratioed logic. In HINV_1 the strong M1 fights the weak
M2 on POUT, and the strong M4 fights the weak M3 on NOUT, so the gate's DC
transfer, its recovery and its static current all depend on how much stronger
the strong device is. As in the first paper (An SEU Immune Logic Family,
Sections 3 to 6) we call the ratios beta_P = (W/L of M1) / (W/L of M2) and
beta_N = (W/L of M4) / (W/L of M3), and we re-derived them for sg13_hv_pmos
and sg13_hv_nmos on schematic HINV_1 chains at both CI corners. On a grid of
ratios the study also runs the strike benches of the central cells (HINV_1,
HNAND2_1 and HNOR2_1), and the library's ratios are chosen on those strikes,
hardening first, after the tied points have been drawn and extracted.

The library is drawn at **beta_P = 7 and beta_N = 4**: M1 at 1.35/0.45 um and
M4 at 0.77/0.45 um, M2 and M3 at 0.30/0.70 um. HNOR2_1's p-stack (2.70 um) and
HNAND2_1's n-stack (1.54 um) are twice as wide as a single strong device, so
they keep the ratio. The ratios live in ``wolmark/template.py`` (``BETA_P``,
``BETA_N``) and every cell takes its sizes from them. Until this grid the
library was drawn at beta_P = beta_N = 5, the point of least merit on HINV_1
chains alone (findings 26 and 30 of the design review).

How a point is sized
--------------------

The template bounds the weak devices to at least 0.30 um wide and at most
0.70 um long, because lclayout can't put a longer weak gate beside a strong
one. For each ratio we keep the weak device at 0.30/0.70 um and widen the
strong device (L 0.45 um) to suit. Below beta = 1.56 the strong device would
be narrower than 0.30 um, so it stays at 0.30/0.45 um and the weak device is
widened instead. Junction areas are taken as if every diffusion were a
contacted end of the template (0.34 um long), since the chains have no layout.

What is measured
----------------

Every point is simulated at typ_3p30V_25C and slow_3p00V_125C, each run in its
own folder with one ngspice thread.

DC transfer
   Both inputs of the first gate of a chain are swept together in 2 mV steps,
   with the second gate as its load. The gain is the largest slope of each
   rail's output, and VIL and VIH are the inputs at which that slope is -1, as
   in the strike benches. The low and high levels are those of the second
   gate at the ends of the sweep, which is what a real chain settles at. Noise
   margin low is VIL less the low level and noise margin high is the high
   level less VIH. The table gives the least of the two rails.

Glitch
   The chain of the strike benches (four gates, the second one struck, an
   ideal clamp on the struck node) gets the first paper's transient test:
   10 mA for 1 ns with 50 ps edges on POUT (pulled up) and on NOUT (pulled
   down), with the second gate's input low and high. The glitch is the largest
   excursion of the third gate's outputs from their level just before the
   strike, and the glitch margin is the noise margin of that rail and state
   less the glitch, least over the eight readings.

Recovery
   The same strikes for 10 ns (the first paper's recovery test). The recovery
   time runs from the end of the strike until every output of the first three
   gates is back inside the band of its state for good. It is measured again
   with 40 fF on both outputs of the struck gate, the largest load of the
   Liberty tables.

Series-node rest
   A two-high p-stack as in HNOR2_1 with PA low and PB high: the upper device
   off, the lower one's gate and drain at the P rail's low level. Its middle
   node rests about a back-biased threshold above that level, and the strike
   benches judge it against VIL_P.

Pair delay
   A chain of six gates, each output driving the next gate and three more
   inputs (a fanout of four), with the swept sizes in every gate. The input
   rises at 2 ns and falls at 100 ns. A pair delay runs from the third gate's
   output to the fifth's, at the midpoint of the rail's swing (the DC levels
   above). Of the four (each rail, after each input edge) the longest is
   taken, as in the first paper's Section 5.

Static current
   The characteriser's transient: the gate alone on its own supply, driven by
   an HINV_1 of the same sizes, 10 us and 1 ms after its input switches into
   each legal state, at tt, ss and mos_ff, 3.6 V, -40 C. A DC solution is not
   used because it depends on where ngspice starts it.

Strikes of the central cells (the grid only)
   HINV_1, HNAND2_1 and HNOR2_1 are sized as the point says, each strong
   device keeping its multiple of the single strong width, so the stacks stay
   twice as wide. At each corner the library band is rebuilt from those
   schematics as the Liberty writer builds it: the characteriser's transfer of
   every input pair of every receiver, its side pairs held by an HINV_1 of the
   same sizes, and the least VIL and greatest VIH of each rail
   (``bands.tightest``). Each cell's strike bench (``wolmark/seu.py``) then
   runs on the sized schematic against that band, with the loads that the
   benches took from Liberty at the time of the run (HNOR2_1's max_capacitance
   of 7 fF, and 40 fF for HINV_1 and HNAND2_1, which had no limit of their
   own), without the critical-charge bisection. The study keeps each cell's
   unrecovered and propagated strikes and, for each series node (HNAND2_1's
   NMID, HNOR2_1's PMID), its greatest distance out of its band from 20 ns
   after a strike, over every strike and the three gates of the chain.

How a point is chosen
---------------------

The drops and the conditions below hold for every point. The least merit
among the candidates of the first two sweeps is marked "least merit" in the
tables, and it sets where the floor points lie. The library's ratios come
from the grid, hardening first (the last part of this section).

The drops are the paper's, applied at both corners:

1. A point with a gain of 1 or less, or a negative noise margin, is dropped.
2. A point whose glitch exceeds that corner's noise margin (a negative glitch
   margin) is dropped.

A surviving point within the template's bounds is a candidate when, at both
corners, every 10 ns strike recovers within 20 ns with and without 40 fF,
which is the window of the strike benches, and the p-side series node rests
below VIL_P. We added these two conditions after a first pass that chose
beta_P = beta_N = 2. We rebuilt the cells at those sizes in a working tree
before 0f7e350 (never committed) and ran the strike bench
(``benches/seu.py``) on their extracted netlists at both corners.
HINV_1 and HNAND2_1 failed their loaded strikes at slow_3p00V_125C, with POUT
still at 1.47 to 1.56 V 20 ns after the strike against a VIL_P of 1.41 to
1.46 V, and HNOR2_1's PMID sat 0.05 to 0.07 V above its band before any
strike at both corners. A lower beta_P lowers VIL_P while the series node's
rest hardly moves (1.65 to 1.68 V at slow_3p00V_125C over the equal sweep).

Among the candidates the merit is the largest static current over the legal
states at mos_ff, 3.6 V, -40 C 10 us after the edge, times the pair delay at
slow_3p00V_125C, and the least merit wins. We use the 10 us figure because by
1 ms a low POUT has crept on currents of a few fA to wherever they balance,
and neighbouring points differ there by an order of magnitude (12.6 uA at
beta_N = 4 against 0.82 uA at beta_N = 5, both at beta_P = 5).

The first sweep takes beta_P = beta_N over the paper's 15 values, 1/8 to 8,
and gives the beta_P of least merit. The second sweeps beta_N alone over the
same 15 values at that beta_P, and every point of both sweeps goes through the
same drops and conditions. The next set scales both devices of each pair down
together at the ratios of least merit (weak L 0.70, 1.4 and 2.8 um), which is
the floor the specification's range allows for static current, and makes M3
alone longer (1.4 and 2.8 um) at those sizes, as the plan's probe did. Both
lie past the template's bound and are given for their figures.

The grid takes beta_P in {5, 6, 7, 8} and beta_N in {2, 3, 4, 5}, and the
choice on it puts hardening first:

1. The candidates are the grid points that pass the drops and conditions
   above, within the template's bound.
2. Those with the fewest unrecovered strikes over the three central cells at
   both corners on the schematic are tied. Every tied point that a two-high
   stack draws unfolded is drawn and extracted:
   ``benches/studies/ratio_extract.sh`` copies the tracked files into a run
   folder, sets the template to the point, builds the Liberty of both corners
   there (layout, ``signoff extract``, characterisation, band) and runs
   signoff's spec group, whose strike benches are CI's, with the same
   commands. A tied point whose stack needs folding (beta_P = 8) is marked
   and not extracted.
3. The extracted figures choose: first the fewest unrecovered strikes, then
   the least distance by which a series node stands out of its band, then the
   least merit. The schematic order is not used, because the schematic
   misjudges PMID's late level by tens of millivolts, against margins of the
   same size, and a point that wins on extraction replaces the schematic's.

Results
-------

Equal ratios. No point fails the DC drop at either corner. Every ratio from
1/8 to 1 is dropped by its glitch at both corners. At typ_3p30V_25C the
largest glitch on the third gate's outputs is 1.1 to 2.0 V (on NOUT or POUT,
depending on the point) against noise margins of 0.26 to 0.60 V, since at
these ratios the weak devices are as strong as the strong ones or stronger.
Of the survivors, 2, 3 and 4 leave the series node above VIL_P: 2 at both
corners (where it also recovers from the loaded strike in 31.2 ns at
slow_3p00V_125C), 3 and 4 at slow_3p00V_125C. The candidates are therefore 5
to 8. Their merit grows with the ratio (42.4 to 52.6 uA ns), because the
strong devices load the previous stage more, while the static current is
M3's and hardly changes. Merit alone gives beta_P = 5.

beta_N at beta_P = 5. The ratios 1/8 to 1/2 fail the DC drop at both corners
(noise margin high -0.26 to -0.02 V), and 1 fails the glitch drop at both
corners. All of 2 to 8 are candidates, with merits from 42.4 to 45.4 uA ns.
beta_N = 5 has the least, so merit alone gives beta_P = beta_N = 5, where the
library was drawn until the grid. Note that beta_N from 2 to 5 lie within 4 %
of each other, which is about the scatter of the 10 us current between
neighbouring points.

Floor. Scaled down to a weak length of 1.4 um (strong 0.48 um), the pair
survives both drops and draws 8.6 uA at mos_ff instead of 15.3 uA, but it
recovers from the loaded 10 ns strike in 21.6 ns at slow_3p00V_125C. At
2.8 um its glitch exceeds the noise margin at typ_3p30V_25C.

Longer M3. The plan's probe found that a longer M3 cuts the input-high
current and slows only the NOUT rise. On pair delay the trade holds but
costs: with M3 at 0.30/1.4 um (beta_N = 10) the input-high current at mos_ff
halves (15.3 to 7.4 uA at 10 us) while the pair delay at slow_3p00V_125C grows
by 11 % (2.77 to 3.07 ns), and at 0.30/2.8 um (beta_N = 20) the current falls
to 3.7 uA for a pair delay of 3.69 ns (+33 %). The 2.8 um point leaves the
series node 1 mV above VIL_P at slow_3p00V_125C. The 1.4 um point meets every
drop and condition and has a merit of 22.8 against 42.4 uA ns, so it would
win if it were allowed. It lies outside the specification's 1/8 to 8 and past
the template's bound, so we tried it with lclayout on a scratch copy of
``cells/HINV_1.py`` (``tech/run_lclayout.py`` at f11624d). lclayout's own LVS
failed: it drew M3 as a 0.475 um wide, 0.944 um long device, because a 1.4 um
gate does not fit its column. The bound therefore stays, and it costs 7.9 uA
per HINV_1 at mos_ff, 3.6 V, -40 C with the input high (3.9 uA at tt). No
point past the bound within 1/8 to 8 would win.

Series node at rest. The condition on the series node's rest holds at 5/5 by
12 mV at slow_3p00V_125C (1.672 V against a VIL_P of 1.684 V) and at 7/4 by
92 mV (1.681 V against 1.773 V). It does not cover the node's return after a
strike, which only the strike benches of the grid measure.

The grid. No grid point fails a drop. At beta_N = 2 the rebuilt band's VIH_N
rises to 2.04 to 2.37 V, and 6/2, 7/2 and 8/2 recover from the loaded 10 ns
strike in 25 to 75 ns at slow_3p00V_125C; 5/2 meets the conditions but leaves
74 strikes unrecovered on the schematic, 61 of them in HNAND2_1. From
beta_N = 3 on, HINV_1 misses none; HNAND2_1 misses 1 or 2 strikes at
slow_3p00V_125C with beta_N = 3 (NMID 17 to 29 mV out of its band) and none
with beta_N = 4 or 5; HNOR2_1 misses 2 at typ_3p30V_25C at every point and 2
to 5 at slow_3p00V_125C, each of them a strike that leaves PMID above VIL_P
20 ns later (state PA=0 PB=1). No strike propagates at any point, and no
point clears PMID. The fewest unrecovered strikes on the schematic, 4 over the
three cells and both corners, come at 6/4, 6/5, 7/4, 7/5, 8/4 and 8/5. At
beta_P = 8 a stack needs folding, so the other four were drawn and extracted.

Extracted, 7/4 and 7/5 keep 2 and 2 unrecovered strikes, all in HNOR2_1,
while 6/4 and 6/5 rise to 2 and 7 and to 2 and 8 at slow_3p00V_125C. At every
extracted point the schematic put PMID's highest late level 34 to 41 mV
further out of band than the extracted cell, and yet at beta_P = 6 more
strikes leave PMID out once extracted. Of the two left, PMID stands 22 and 53 mV out of its band at 7/4
against 29 and 59 mV at 7/5, so **7/4 is chosen**. On the schematic, merit
would have put 6/4 first (45.9 against 47.5 uA ns). At 7/4 the two misses are
the 10 fC strikes on PMID with PA=0 PB=1, with and without HNOR2_1's load,
and no output leaves its band. The figures at 5/5 (the sizes drawn before),
from the strike benches of ``benches/studies/ratio_extract.sh`` run at 5/5 on
the same tree, are 5 and 13 unrecovered strikes in HNOR2_1, as in CI, with
PMID up to 102 and 129 mV out of band.

Drawability. At 8 the strong device is 1.545 um and a two-high stack twice
that (3.09 um) overruns the 3.01 um of Activ that each network has in the
10.50 um row. The chosen 1.35 um gives a 2.70 um stack, which fits.

The chosen point against the sizes drawn before (5/5) and the provisional
sizes (strong 1.0/0.45 um, weak 0.30/0.70 um, beta 5.19 on both sides), on
schematic HINV_1 chains but for the last row:

.. list-table::
   :header-rows: 1

   * - Figure
     - Provisional
     - 5/5
     - 7/4, chosen
   * - Pair delay, typ_3p30V_25C / slow_3p00V_125C
     - 1.69 / 2.81 ns
     - 1.67 / 2.77 ns
     - 1.89 / 3.10 ns
   * - Static current, input high, 10 us, tt / ss / mos_ff
     - 7.58 / 3.51 / 15.71 uA
     - 7.56 / 3.50 / 15.31 uA
     - 7.59 / 3.60 / 15.33 uA
   * - Static current, input low, 10 us, tt / ss / mos_ff
     - 0.35 / 0.18 / 0.76 uA
     - 0.35 / 0.18 / 0.84 uA
     - 0.34 / 0.17 / 0.84 uA
   * - Glitch margin, typ_3p30V_25C / slow_3p00V_125C
     - 0.078 / 0.100 V
     - 0.079 / 0.101 V
     - 0.092 / 0.114 V
   * - Merit
     - 44.1 uA ns
     - 42.4 uA ns
     - 47.5 uA ns
   * - Unrecovered strikes of the extracted HNOR2_1, typ_3p30V_25C / slow_3p00V_125C
     - not run
     - 5 / 13
     - 2 / 2

The sequencer's decode path is slow and always on, so static current is what
counts there, and pair delay hardly does. Every grid point draws between 15.1
and 15.9 uA at mos_ff with its input high, because that current is M3's alone
and M3 stays at its least size in all of them, so the hardening costs the
decode path 12 % of pair delay at slow_3p00V_125C and no static current.

Run
---

The tables below are written by ``make study-ratio``
(``benches/studies/ratio.py``). It runs ``python3 -m wolmark.ratio study`` on
schematics, then ``benches/studies/ratio_extract.sh`` for each tied point, then
``python3 -m wolmark.ratio choose`` and ``python3 -m wolmark.ratio table``.
The run behind them: the schematic part with the code of 1717253, 767 s with
8 ngspice runs at once on an 8-core machine; the four extractions from the
same tree, started at once with 2 make jobs each (``make study-ratio`` runs
them one after another), each about 6 minutes; then the choice and the tables
with the code of 4a22225. The signoff bench

``ratio_hinv_1`` measures the DC transfer and the glitch on the extracted
HINV_1 at the chosen sizes at both corners, for the spec rows ratio_dc_gain,
ratio_noise_margin_low, ratio_noise_margin_high and ratio_glitch_margin.

.. include:: ratio_study_table.rst
