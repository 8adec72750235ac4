Design review
=============

The plan (Wolmark architecture) was reviewed before any design work, by
reviewers who had only the requirements and the plan. Every fault they could
show with a concrete case is listed below, together with the fix that is now
in the architecture and the check or run that covers it.

Findings
--------

The figures in this table are from the plan's review, which ran ngspice on
schematic chains of the first HINV_1 sizing and the kit's DRC deck on small
layout pieces. The fixes are in the Hardening, Template, Characterisation,
Ratio study and Sign-off and CI sections of the Wolmark architecture. A check
marked "planned, not yet run" belongs to a later build stage.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The strike source has no clamp. Above about 2 mA the kit's hv junction
       model is linear, so a 10 mA strike holds an unclamped n+ drain near
       -14 V (-14.7 V on a single off sg13_hv_nmos). M2 then gets 17 V of
       gate drive, and at ss the third gate flips at 0.3 to 1 pC.
     - Blocks the hardening acceptance.
     - An ideal diode without capacitance on every struck node, to VSS for
       n+ and to VDD for p+, as in the first paper (An SEU Immune Logic
       Family), Section 4.
     - Every seu\_ bench (``wolmark/seu.py`` puts the diode on every struck
       node), and ``tests/test_seu.py``, whose 10 mA case on HINV_1's NOUT
       at ss reads -0.015 V with the diode and -13.5 V without it.
   * - 2
     - Recovery to within 10 % of the earlier level fails healthy cells and
       passes the planted fault. The weak devices restore reduced levels in
       subthreshold. At ss, 20 ns after a 1 fC strike POUT is at 1.18 V
       against 1.03 V before it (+14 %), and it takes 405 ns to come back
       within 10 %. A chain with M2 deleted stays within 8.8 % of its own
       levels.
     - Breaks the acceptance and the fault rule.
     - Every node is judged against the band of its logic state (below VIL
       or above VIH of the receiving input at that corner), just before the
       strike and from 20 ns after it ends.
     - Spec row hinv_1_recovery (bench seu_hinv_1), which judges every node
       against the band of its state, and fault weak_feedback_deleted, which
       signoff's faults check catches through the same row: every one of the
       20 strikes is unrecovered at both corners, because POUT stays at VDD
       before any strike (the faults check of the two-core ``.ci/run`` at
       acfac44).
   * - 3
     - ThickGateOx is short over ring segments centred on the cell edge. A
       0.36 um segment reaches 0.18 um past the edge, so ThickGateOx grown
       0.27 um past it leaves 0.09 um against TGO.a (0.27 um). The kit's deck
       flags this, and HTAP_1 would carry it to every row end.
     - Blocks the design.
     - ThickGateOx grown 0.45 um past the boundary on every side, FILL and
       HTAP_1 included, set in the template module.
     - Signoff drc, abutment and routed, run in CI on HINV_1, HNAND2_1,
       HNOR2_1 and HTAP_1, and on the decode block that uses HTAP_1 as
       filler.
   * - 4
     - A 0.30 um ring gap across the gate ends breaks pSD.j1, so the planted
       ring fault is not DRC clean either. With the 0.03 um pSD overhang the
       ring implant sits 0.27 um from the NFET gate end, against 0.40 um. The
       kit's deck flags gaps of 0.30 and 0.24 um and passes 0.43 um.
     - Blocks the first stage and the fault.
     - Ring gaps of 0.50 um across gate ends and 0.30 um along source and
       drain, set in the template module. The fault moves a side segment to
       0.24 um, where pSD.d (0.18 um) still holds.
     - Signoff drc and abutment, run in CI on HINV_1, HNAND2_1, HNOR2_1 and
       HTAP_1. Fault guard_ring_pulled_in
       (``tests/faults/guard_ring_pulled_in.patch``) moves HINV_1's left
       ptap segment to 0.24 um from the n-strip. The kit's deck passes the
       patched cell (``signoff run --only drc`` on a scratch copy), and
       signoff's faults check catches it through the spec row
       hardening_qa_violations (65 ring_side_gap violations). In
       ``tests/test_qa.py``, ``test_side_gap_limit`` fails a 0.295 um gap
       along source and drain and passes 0.30 um, and
       ``test_gate_end_gap_limit`` fails 0.495 um across gate ends and passes
       0.50 um.
   * - 5
     - The 8.82 um row cannot hold the series stacks. Rails, rings,
       gate-contact rows and gaps leave 4.60 um of Activ height for both
       networks, while HNOR2_1 needs 5.0 um and HOAI21_1, HAOI21_1 and HINV_2
       need 6.0 um.
     - Blocks four cells.
     - A 10.50 um row (25 tracks). The plan counted 6.14 um of Activ
       height. The template as drawn leaves 6.02 um (3.01 um a network),
       because it counts both inner ring segments and four 0.50 um gaps.
     - Signoff drc and abutment, run in CI on HINV_1, HNAND2_1, HNOR2_1 and
       HTAP_1, and the height budget in doc/template.rst. HNOR2_1's and
       HNAND2_1's 2.0 um stacks are drawn unfolded, which
       ``tests/test_fallback_gates.py`` checks gate by gate. At the chosen
       7/4 ratio the stacks of HNOR2_1, HOAI21_1 and HAOI21_1 are 2.70 um
       (p) and those of HNAND2_1, HOAI21_1 and HAOI21_1 1.54 um (n), and
       HINV_2's devices 2.70 and 1.54 um, all unfolded in the same test.
   * - 6
     - lclayout cannot draw a weak gate longer than 0.71 um. Gates sit on a
       0.96 um column pitch, so a shared drain is 0.96 - 0.225 - L/2 wide,
       and its contact needs 0.38 um. The weak lengths of 1 and 2 um in the
       first sizing do not fit.
     - Breaks the lclayout requirement.
     - Weak devices at least 0.30 um wide and at most 0.70 um long, set in
       the template module. Ratios are made by widening the strong devices,
       and the ratio study keeps to the same bounds.
     - Signoff drc and lvs, run in CI on HINV_1, HNAND2_1, HNOR2_1 and
       HTAP_1. The ratio study (``make study-ratio``, doc/ratio_study.rst)
       sizes every point inside the bound and marks the floor points past it,
       and ``tests/test_ratio.py`` holds every swept size to the bound. Each
       datasheet names its generator.
   * - 7
     - Liberty written per rail understates chain delay by a factor of five.
       POUT falls only after NOUT has fallen, and NOUT rises only after POUT
       has risen. A four-stage chain timed 0.45 ns in STA against 2.41 ns in
       simulation.
     - Breaks the timing views.
     - ``POUT = F(P) | F(N)`` and ``NOUT = F(P) & F(N)``, which equal F on
       every legal state.
     - The liberty and arcs checks of ``signoff run`` in CI, and
       ``tests/test_sta_chain.py`` (STA of a four-stage HINV_1 chain
       within 10 % of its simulation).
   * - 8
     - Slews depend on the stated low level. Because of the subthreshold
       tail, POUT's 20/80 fall slew is 6.4 ns, and it moves by 22 % when the
       low level is taken as 1.08 V instead of 1.034 V. The arcs check allows
       5 %.
     - Breaks the arcs check.
     - One level table in the template module feeds both the characteriser
       and the levels entries of the signoff configuration.
     - The arcs check of ``signoff run`` in CI at both corners, and
       ``tests/test_views_config.py`` (the levels of the sign-off
       configuration equal the template's table). The stated levels alone
       did not settle the slews, so each output is measured against the
       swing it makes within a 200 ns settle window, which sign-off also
       holds each vector for (Levels in doc/template.rst).
   * - 9
     - HSPLIT_1 cannot form a chain of three identical gates. Fed from a POUT
       (1.03 V low), its NOUT high collapses to 1.11 V at tt. Fed from a NOUT
       (2.58 V high), its POUT low rises to 1.79 V.
     - Voids the hardening result of HSPLIT_1.
     - The chain is HSPLIT_1, HINV_1, HINV_1, with a full-swing driver on A.
     - Bench seu_hsplit_1 (planned, not yet run).
   * - 10
     - The output Y of HMERGE_1 is never struck, although it carries a p+
       and an n+ drain. With 10 fF on Y at ss, 66 fC pulls it from 3.3 V to
       1.12 V and 123 fC to -0.38 V. Its critical charge is therefore about
       0.1 pC, as soft as a plain gate.
     - Breaks the rule that every node is struck.
     - Y and the inner nodes are struck. The critical charge of Y is a spec
       row with the 10 pC bar and stays a listed miss until the output is
       hardened.
     - Spec row hmerge_1_y_critical_charge (planned, not yet run).
   * - 11
     - Static current is quoted at its best corners. Per HINV_1 it is
       2.05 uA at tt, 1.55 uA at ss, 3.6 uA at mos_ff 3.3 V -40 C and
       4.95 uA at mos_ff 3.6 V -40 C, so the CI corners understate it by a
       factor of 2.4.
     - Costs quiescent-current margin.
     - Datasheets and the ratio study give static current at one extra
       operating point, mos_ff, 3.6 V, -40 C.
     - The static-current tables of every datasheet in doc/datasheets (tt,
       ss and mos_ff 3.6 V -40 C, 10 us and 1 ms after an input edge, from
       ``make all``), and ``tests/test_static_current.py``, which holds each
       state's current to the drain current of the one weak device that
       carries it and compares HNAND2_1's figure at mos_ff with a second
       simulation (``tests/cases/hnand2_1_static.sp``). The ratio study gives
       every point's static current at the same three points and chooses on
       the mos_ff figure.
   * - 12
     - CI does not finish on a 2-core runner. Twelve charges, a flat pulse
       and 12 bisection steps on every case make 5,624 hardening runs
       (191 CPU minutes), and characterisation takes 4,200 runs (70 CPU
       minutes). That is 53 min on 8 cores and 174 min on 2.
     - Breaks the 60-minute limit.
     - Four charges and the flat pulse per case, bisection only after an
       upset, and one ngspice process per case. Characterisation is batched
       per arc and stops each transient at its last threshold. The planned
       total is 51 min on 2 cores (but see case 3 of the second review).
     - CI wall time and the budget table in doc/template.rst, measured for
       the cells built so far (349 s on 2 cores at b3c15f5, the strike
       benches with their loaded repeats and bisection included).

Cases from a second review
--------------------------

A second reading of the plan and the specification found three more cases.
Nothing was simulated for them. The 10 ns recovery figure is scaled from the
plan's own 1.9 ns POUT fall at 50 fF, and the strike count and CPU time follow
from the plan's strike set and its measured 0.85 to 2.8 s a transient.

.. list-table::
   :header-rows: 1
   :widths: 32 18 34 16

   * - Case
     - Where it bites
     - Rule adopted
     - Status
   * - The hardening rows of HSPLIT_1 can pass without HSPLIT_1 being
       struck. Its chain is HSPLIT_1, HINV_1, HINV_1, and the bench strikes
       the middle gate, which is an HINV_1.
     - Spec rows hsplit_1_recovery, hsplit_1_propagation and
       hsplit_1_strikes.
     - In the HSPLIT_1 chain the struck gate is HSPLIT_1 itself, the first
       gate, and propagation is judged at the last HINV_1. The bench prints
       the struck instance and nodes.
     - not built yet; the rows it touches stay pending
   * - Strikes are tested only at minimum load. A struck output recovers
       through a weak device at a rate set by its load, about 10 ns at
       250 fF when scaled from the 1.9 ns POUT fall at 50 fF.
     - Recovery and propagation rows of every hardened cell, and
       max_capacitance in Liberty.
     - The double-exponential strikes are repeated with the largest load
       that Liberty allows on the struck gate's outputs and minimum load on
       the next gate. Liberty max_capacitance is set no higher than the load
       that passes.
     - holds. Built in the strike benches, which repeat every double
       exponential with both outputs of the struck gate at Liberty's
       max_capacitance and the next gate at minimum load (``signoff run``,
       rows \*_recovery and \*_propagation, and the datasheets). The load
       study below shows the cost of a large load
   * - The CI budget for hardening counts 20 strikes per cell. Nodes times
       legal states times 5 strikes gives 520 per corner (20 for each
       HINV-type cell, 60 each for HNAND2_1 and HNOR2_1, 160 each for
       HOAI21_1 and HAOI21_1, and 20 for the driver of HMERGE_1). At 0.85 to
       2.8 s a transient that is 15 to 49 CPU minutes, against the 15
       budgeted.
     - The hardening line of the CI budget and the 60-minute limit on a
       2-core runner.
     - The budget is redone from the full strike count, with chain times
       measured on the extracted HOAI21_1. Time is saved by ending each run
       once it has settled and by loading the models once for all cases of a
       cell, not by dropping strikes.
     - holds for the count; built in the strike benches, which load the
       models once a cell and corner, end every run 10 ns past the 20 ns
       window and set the step limit per case (see below and the budget in
       doc/template.rst). The extracted HOAI21_1 and HAOI21_1 take 195 to
       233 s a corner for 288 strikes and 13 bisection runs each, in the
       ``signoff run`` at 8668d1a. HMERGE_1's bench strikes its driver 20
       times and its own nodes 40 times a corner and took 8.1 and 9.5 s
       with its 13 bisection runs in the two-core ``.ci/run`` at 38902e6,
       which ended in 864 s

Load study
~~~~~~~~~~

We ran case 2 on the extracted HINV_1 at its provisional sizing with
``make study-load-strike`` (decks in ``benches/studies``). A driver feeds the
struck gate, which carries 0, 40 or 250 fF on both outputs, and the next gate
drives one more HINV_1. A 10 pC double-exponential strike (5 ps rise, 200 ps
fall) hits the struck gate at 10 ns, with the ideal clamp on the struck node.
Each corner is judged against its own bands, the ones the strike benches print
for HINV_1 (a ``signoff run --only spec`` at ef3e311). The times run from the
start of the strike, so 22 ns is the end of the benches' 20 ns window.

.. list-table::
   :header-rows: 1
   :widths: 24 8 26 26 16

   * - Strike
     - Corner
     - Struck node back past its band edge, 0 / 40 / 250 fF
     - Next gate's output, worst value, 0 / 40 / 250 fF
     - Band edge of the next output
   * - NOUT pulled low (gate holds 1)
     - tt
     - 1.7 / 2.8 / 9.0 ns (VIH_N 1.453 V)
     - NOUT 0.420 / 0.412 / 0.423 V
     - VIL_N 0.538 V
   * - NOUT pulled low (gate holds 1)
     - ss
     - 2.0 / 4.3 / 16.9 ns (VIH_N 1.401 V)
     - NOUT 0.413 / 0.413 / 0.440 V
     - VIL_N 0.530 V
   * - POUT pulled high (gate holds 0)
     - tt
     - 2.4 / 7.5 / 34.8 ns (VIL_P 1.840 V)
     - POUT 3.250 / 3.256 / 3.216 V
     - VIH_P 2.766 V
   * - POUT pulled high (gate holds 0)
     - ss
     - 2.9 / 11.9 / 59.5 ns (VIL_P 1.692 V)
     - POUT 2.953 / 2.945 / 2.884 V
     - VIH_P 2.526 V

The struck node stays out of its band much longer under load, as the case
says. At 250 fF the struck POUT misses the 20 ns window at both corners, and
with the slow corner's own VIL_P it takes 59.5 ns, not the 40.0 ns that the
typical edge gave. At 40 fF, the largest load of the delay tables, every
struck node is back within 12 ns. The next gate's output does not follow the
struck node. While its strong device is off, it is pulled only by its weak
device, whose gate sits on the other output's reduced level (POUT low near
1.0 V), so the glitch stops about one threshold from that level whatever the
load. The margin left at ss is 0.09 V on NOUT.

The strike benches therefore repeat every double exponential with both
outputs of the struck gate at Liberty's max_capacitance, and every hardened
cell's max_capacitance comes from a load search: ``make study-max-load`` runs
the cell's loaded strikes at slow_3p00V_125C at every load from 1 fF up in
1 fF steps and compares each with the same strikes at no load. At 5/5,
judged against the library band (finding 22), HNOR2_1 added an upset from
8 fF on: 10 pC on POUT with PA=0 PB=1 left PMID out of its band 20 ns later,
where the same strike with no load did not (``make study-max-load`` at
91bcd93), so its limit was 7 fF; against its own band it had been 10 fF (at
0f7e350) and 12 fF at the provisional sizes. At the drawn 7/4 the search at
949978f gives 40 fF for HINV_1 and HNAND2_1, which no load up to the tables'
40 fF upsets, and 10 fF for HNOR2_1, which adds an upset at 11 fF (100 fC on
PMID, PA=0 PB=1).

For case 3 we timed one 200 ns transient of the same deck (NOUT strike, ss,
250 fF) on one thread. It took 8.5 s with a 10 ps step limit and 1.0 s with a
100 ps limit, which moved the glitch peak by 1 mV. At 0 fF the faster glitch
read 29 mV low with the 100 ps limit, so the step limit of the strike benches
must be set per case, not cut across the board.

The strike benches load the models once a cell and corner and change the
sources between cases with ``alter``. The ``alterparam`` of the plan needs a
``reset``, which parses the deck and the kit's models again for every case.
They also set the step limit per case. A strike that pushes its node
away from its level runs at 0.1 ns (double exponential) or 0.3 ns (flat), and
one that pushes it further into its rail at 1 ns, with ``trtol=1`` for all.
``make study-strike-steps`` (``benches/studies/strike_steps.py``) runs every
case of a chain once so and once at 2 ps, and gives the largest difference in
any judged window:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Chain
     - Per case
     - At 2 ps
     - Largest difference
     - Where
   * - HINV_1, ss
     - 3.0 s
     - 146 s
     - 10.3 mV
     - third gate's NOUT, 100 fC on NOUT
   * - HNAND2_1, ss
     - 20.6 s
     - 1034 s
     - 7.5 mV
     - third gate's NOUT, 100 fC on NOUT
   * - HNOR2_1, ss
     - 21.5 s
     - 1025 s
     - 4.8 mV
     - third gate's NOUT, 1 pC on NOUT
   * - HNOR2_1, tt
     - 24.9 s
     - 1016 s
     - 14.3 mV
     - PMID 20 ns after 10 fC on POUT, with 105 mV of margin

The least recovery margin of HNOR2_1 at tt, 7.0 mV on PMID after 10 fC on
PMID, reads 6.9 mV at 2 ps. The study ran at ef3e311 with four chains at once
on an 8-core machine, which the times include.

The study also showed a trap for every strike bench. An ideal clamp written
as a diode with n = 0.02 takes the simulation temperature, and at 125 C its
saturation current grows by a factor of about e^500, so the clamp shorts the
struck node. At ss the chain then started in an illegal state before any
strike. The decks hold the clamp at 27 C with the instance parameter
``temp``.

Block, strike, QA and ratio review
----------------------------------

The plan was reviewed again before the block, strike, QA and ratio work. The
findings below are the ones whose work has been built. The figures in the
failing case are the review's, at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The block's logic test cannot see a crossed P/N pair. POUT equals
       NOUT in every legal state, so u1.POUT wired to u2's NIN-type input
       simulates the same on every legal vector. Electrically u2.NOUT then
       sits at 1.17 V instead of 2.60 V (below VIH_N, 1.45 V), a 1 pC strike
       lifting u1.POUT drops u2.NOUT to 0.14 V, and LVS compares against the
       same wrong netlist.
     - Silently loses upset immunity in the block.
     - The decode testbench adds split vectors (each input pair made to
       disagree, in both senses) and a strike on every gate's outputs, against
       a reference that predicts each rail. The cells' Verilog models hold an
       output whose strong network is off, as the weak devices do, because
       the earlier models gave the same outputs for a pair and its swap. A
       rail check holds every P-type output to P-type inputs and every
       N-type output to N-type inputs, and each pair to the two rails of one
       signal.
     - ``make decode-check`` in CI, and ``tests/test_decode_block.py``,
       where both fail on the planted crossed pair at an output gate. A
       crossed pair one gate before the outputs is caught by the rail check
       and by the directed SEL[2] split case, which checks the pairs between
       the gates. The testbench misses it, a listed miss (README).
   * - 14
     - Strike bands taken from the Liberty level table fail healthy cells.
       The table holds the swing for slews, one for both corners. At ss the
       third gate's NOUT peaks at 0.41 V for 10 pC and a struck NOUT is at
       2.06 V 21 ns after 10 fC, and VIL_P is 1.84 V at tt but 1.69 V at ss.
       The load study judged its ss rows with the tt VIL_P.
     - Healthy cells fail the spec rows.
     - Each bench reads the bands of each rail at its own corner from the
       slope -1 points of the extracted receiving gate's transfer, apart from
       the level table.
     - The seu\_ benches, which print the bands they use (HINV_1 at ss:
       VIL_P 1.692 V, VIH_P 2.526 V, VIL_N 0.530 V, VIH_N 1.401 V, in a
       ``signoff run --only spec`` at ef3e311; the README gives every cell).
       ``tests/test_seu.py`` checks the slope -1 points against a transfer
       whose slope -1 points are known in closed form, and against ngspice's
       own ``deriv`` and ``meas`` on the
       extracted HINV_1 (within 5 mV). The load study's ss rows are rerun with
       the slow corner's bands (``make study-load-strike``, Load study above).
   * - 15
     - The hardening budget leaves out strikes the work asks for: 520 base
       strikes a corner, 416 loaded repeats, 40 on HMERGE_1 and about 72
       bisection steps, about 1,050 a corner. At 1.6 s a strike that is 28
       minutes on 2 cores against the 8 budgeted.
     - Breaks the 60-minute limit.
     - Count every strike. One ngspice process a cell and corner, a fixed end
       time past the 20 ns window, and a step limit per case.
     - The strike row of the budget in doc/template.rst, measured on the
       HNAND2_1 and HNOR2_1 chains with every loaded repeat and HNOR2_1's
       bisection, and the CI wall time.
   * - 16
     - Datasheets under ``[[rebuilt]]`` need strike figures before signoff
       runs. CI runs ``make all`` before ``signoff run``, and signoff empties
       its own build folder, so a datasheet with critical charge and QA
       figures could only be rebuilt by running every strike in make as
       well, doubling the hardening time, or else the rebuilt check fails.
     - Doubles CI time or fails rebuilt.
     - Datasheets are written after ``signoff run`` from its
       ``spec/values.csv``, ``report.json`` and the strike benches' results
       in its folder, and stay out of ``[[rebuilt]]``. A CI step of our own
       compares them with the committed copies, figures within 1 %.
     - ``make datasheet-check``, the last step of ``make test`` in CI, and
       ``tests/test_datasheet.py``, where a copy of the committed HINV_1
       datasheet with one static-current figure changed by 2 % (up or down)
       fails and one changed by 0.5 % passes.

Static current and the weak devices
-----------------------------------

A third reading of the plan covered why every well stays on a supply, static
current as a transient figure and the separate roles of the two weak devices.
It worked by reading, and its figures are the plan's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Growing M3 until its edge meets M2's leaves the specification's sweep.
       At the provisional sizes beta_N is 5.2, and near 18 where the NOUT
       rise meets the POUT fall, past the sweep's 8, so that size never
       passes the drops and one ratio can't describe both devices.
     - Chosen size unscreened.
     - Sweep beta_P = beta_N first, then beta_N alone over the same 15
       values at the chosen beta_P, every point through the same drops. Both
       ratios go into every datasheet.
     - The ratio study's two sweeps (``make study-ratio``,
       doc/ratio_study.rst), the datasheets' ratio section, and the spec rows
       of the bench ratio_hinv_1 in CI.
   * - 18
     - lclayout can't draw a weak gate longer than 0.70 um beside a strong
       one, so moving the bound only for the fallback would send every
       hardened cell to the fallback.
     - Loses the named generator.
     - Candidates keep the template's bound. A point past it is given with
       its figures, and the bound moves for every generator only after an
       lclayout trial draws it.
     - The study's floor and long-M3 points, marked past the bound. M3 alone
       at 0.30/1.4 um would win on merit, so it was tried with lclayout on a
       scratch copy, whose own LVS failed (M3 drawn 0.944 um long). The
       bound stays, and doc/ratio_study.rst gives the static current it
       costs.
   * - 19
     - A longer M3 slows every path, because a chain alternates an M2 edge
       and an M3 edge (pair delay from about 4.9 to 6.8 ns at fanout four).
     - Path delay understated.
     - Choose on the paper's pair delay against static current, with the
       swept sizes in every gate of the measured chain.
     - The study's pair-delay column (a fanout-of-four chain of six, every
       gate at the point's sizes) and its merit, its long-M3 points (M3 at
       1.4 um adds 11 % to the pair delay at slow_3p00V_125C), and
       ``tests/test_ratio.py``, which compares the four pair delays of the
       extracted HINV_1 with a second simulation
       (``tests/cases/hinv_1_pair_fo4.sp``).
   * - 20
     - The fixed-time static figure and Liberty leakage can part, since
       signoff's arcs check compares leakage with its own short transient
       while DC solutions and the 10 us and 1 ms figures differ by orders.
     - A check passes by chance or fails by orders.
     - Liberty keeps the value that signoff compares, under ``[models]
       differs`` if the two part. The datasheet figure is given at 10 us and
       1 ms and compared at one point with a second simulation.
     - ``tests/test_static_current.py`` (the second simulation of
       HNAND2_1 at mos_ff and the Liberty leakage against the driven cell),
       and signoff's arcs item in CI, which passes on the resized cells
       without ``differs``.
   * - 21
     - The reason given against a well tied to NOUT was wrong. The hazard is
       M2's p+ source on POUT in a well below it, so a strike lifting POUT
       drives current into a NOUT that holds a 0.
     - Wrong rationale, same decision.
     - The plan gives that mechanism.
     - The plan text. The schematics in cells/ tie every p-device body to
       VDD and every n-device body to VSS.

Series nodes and the library band
----------------------------------

A fourth reading covered series-node rest, max_capacitance and the cells still
to come, with a few ngspice decks of the reviewer's own. Its first fault
changed what judges every strike. Finding 23 was mended with HMERGE_1's
arcs. Finding 25 was a question that the reviewer left open, and it was
settled when HSPLIT_1's bench was written.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Each chain was judged against its own first gate's band, which can be
       laxer than the gates its outputs drive, and a resizing moved its own
       judge. At slow_3p00V_125C HNOR2_1's own VIL_P is 1.79 V, while its
       POUT drives HNAND2_1 and HINV_1 in the decode block, whose VIL_P is
       1.69 V. PA's device at 4 um in every gate of the chain raised the
       chain's VIL_P to 1.92 V and left PMID at the same 1.80 V 20 ns after
       10 fC, so the recovery row would have passed with the node unchanged.
     - A recovery row stops meaning recovery, and outputs are judged laxer
       than the block uses them.
     - Each rail's band at each corner is the tightest over every hardened
       cell as a receiver, each input pair swept with the others
       non-controlling. It goes into the Liberty as the input_voltage groups
       p_rail and n_rail, and every node of every strike bench, series
       nodes included, and the max-load search read it from there. Stack
       width is no cure for PMID. Judging series nodes only through the
       outputs they feed was not taken, because it would loosen a check that
       a landed row already uses.
     - ``tests/test_bands.py``, whose band picker takes the least VIL and
       the greatest VIH of unequal receivers in both orders and fails on a
       missing or garbled transfer, and the spec rows hinv_1_recovery,
       hinv_1_propagation, hnand2_1_recovery, hnand2_1_propagation,
       hnor2_1_recovery and hnor2_1_propagation, judged against the library
       band at both corners in CI. hnor2_1_recovery fails and stays in
       ``signoff/pending`` (README, Listed misses).
   * - 23
     - HMERGE_1's timing followed one rail. Y falls only once both
       n-devices conduct, so its fall follows NIN's rise, which is the
       driver's weak M3 edge. After two extracted HINV_1 with 10 fF on Y,
       Y's fall timed from PIN alone came out 0.42 ns early at tt and
       0.81 ns early at slow_3p00V_125C (0.25 against 1.07 ns).
     - The last stage of every block output understated by up to four
       times.
     - Y has an arc from each of PIN and NIN, a function over both pins
       that equals !PIN on every state it drives, and three_state on the
       split (PIN high with NIN low). Y rises on the enable arc from PIN
       and falls on the enable arc from NIN, so STA takes the later pin.
     - ``tests/test_sta_chain.py``, where two extracted HINV_1 drive
       HMERGE_1 with 10 fF on Y. For both input edges at 0.25 ns slew, at
       typ_3p30V_25C and slow_3p00V_125C, OpenSTA's arrival at Y must be
       within 10 % of ngspice, and the path must run through the merge's
       NIN for Y's fall and its PIN for Y's rise. At c3d0c40 STA read 0.4
       to 9.1 % early (Y's fall 1.169 against 1.287 ns at tt and 2.009
       against 2.156 ns at slow, Y's rise 1.314 against 1.432 ns and 2.351
       against 2.359 ns). Note that OpenSTA adds Y's own Liberty capacitance
       (6.5 fF) to the 10 fF. An STA run on the same Liberty with the set
       load cut to 3.5 fF, so that Y sees 10 fF in all, read 12 to 19 %
       early against the same simulations, which the test keeps as a
       listed miss. Liberty copies with NIN's or PIN's arcs removed fail
       the path check in the same test. A copy with the two pins' arcs
       swapped does not, because OpenSTA then times Y through the later
       pin's disable arc, and that case is a listed miss too.
   * - 25
     - HSPLIT_1's chain would have judged propagation two stages after the
       struck gate. HSPLIT_1 heads its chain, so the chain's third gate is
       two stages on, while every other bench judges the gate one stage
       after the struck one.
     - A glitch that the next gate passes and the one after absorbs would go
       unseen.
     - The chain is HSPLIT_1, HINV_1 and HINV_1, loaded by a fourth HINV_1,
       with A driven by a plain inverter. HSPLIT_1 is the struck gate x2 as
       in every chain, so propagation is judged on the outputs of x3, the
       HINV_1 that it drives.
     - The spec row hsplit_1_propagation (bench seu_hsplit_1) at both
       corners in CI, and ``tests/test_seu.py``, which holds the chain's
       propagation measures to x3's outputs and checks the driver's sense
       on the extracted cells.

Groundwork for the next cells
-----------------------------

A fifth reading took the plan's passages for the next cells against the code,
with two DC decks of the reviewer's own. Three of its faults concern machinery
that the new cells would have met first, and they were mended before any cell
changed. Its findings on the ratio choice and the plain cells land with that
work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Moving the shared ngspice helpers in the same landing as a resize
       would hide what the move shifts. The characteriser runs at reltol
       1e-5 and the benches at 1e-4, and 1e-4 left POUT's tail 12 mV low and
       its slew 3.6 % short, under the 5 % arcs bar and of the size of the
       PMID margins that the ratio choice rests on.
     - Rebuilt, arcs and the datasheet check would pass on shifted numbers.
     - The runner, the wrdata reader, the retry loop for stopped transients
       and the deck header moved alone into ``wolmark/spice.py``, at the
       sizes of the day, and each caller keeps its own simulator options.
     - ``make`` at eca9b31 (the move alone) rebuilt lib/, lef/ and verilog/
       byte for byte, and its characterisation results equal those at
       b98dde0 but for run time and netlist path. Its ``signoff run`` gave
       strike-bench results, spec values and bench reports equal to a run at
       b98dde0, run times aside, and ``make datasheets`` after it wrote the
       committed datasheets byte for byte. ``tests/test_spice.py`` runs the
       moved code.
   * - 28
     - HNOR2_1's max_capacitance is a constant searched against the band of
       its day, and every new receiver can only tighten that band. When
       HINV_2 or HOAI21_1 joins and lowers VIL_P, the block's load test would
       still read 7 fF.
     - A stale limit that no check revisits.
     - Each cell's own max_capacitance records, in its schematic, the library
       band at slow_3p00V_125C that the load search judged against.
     - ``tests/test_views_liberty.py`` holds every cell's record to the band
       of the built slow Liberty, and fails on a band 1 mV off at either end
       of either rail (in both directions) and on a limit with no record.
       HNOR2_1's record was the band of ``make study-max-load`` at b98dde0,
       which found 7 fF again. After the resize to 7/4 the search ran again
       (at 949978f) for every hardened cell, and each record is now its band.
   * - 29
     - One P/N band for a core that gains full-swing nodes and receivers
       outside the rails. HSPLIT_1's A carries no rail and would stop the
       Liberty writer as a receiver. HMERGE_1's both-pins transfer has VIL
       1.19 V at slow, which would drop VIL_P by 0.49 V and put PMID (1.672 V
       at rest) out of band before any strike. HMERGE_1's Y judged by the P
       or N band is 0.52 V or 0.19 V laxer than a plain receiver.
     - A band that fails every series node, or a Y judged by the wrong
       receiver.
     - Receivers are the cells whose P inputs drive only p-devices and whose
       N inputs drive only n-devices, with a POUT and a NOUT. Each schematic
       says whether its cell is one, a dual-rail cell that is not gives the
       reason, and only receivers are swept for the band. Full-swing nodes
       get a plain band from a plain inverter.
     - ``tests/test_characterise.py`` (a receiver whose P input drives an
       n-device, or that lacks a pair for an input or a POUT and NOUT, is
       refused, and so is a dual-rail cell that does not say),
       ``tests/test_views_liberty.py`` (a cell left out leaves the band, and
       the same transfers on a receiver move it) and ``tests/test_bands.py``
       (a cell left out gets no transfer). The plain band comes with
       HMERGE_1 and BUF_2, planned, not yet run.

The ratio choice
----------------

A probe on a grid of ratios ran the central cells' strike benches, which the
ratio study had never run (finding 26), and the same reading showed that the
choice it suggested would rest on noise (finding 30). Both are mended in the
ratio study, and the cells are now drawn at its choice.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The ratio was chosen by merit on HINV_1 chains alone, so the central
       cells' hardening never entered the choice. At 5/5 the extracted
       HNOR2_1 left 5 strikes unrecovered at typ_3p30V_25C and 13 at
       slow_3p00V_125C.
     - The first requirement traded for delay in a decode path that is slow
       and always on.
     - The ratio study runs the strike benches of HINV_1, HNAND2_1 and
       HNOR2_1 on sized schematics over beta_P 5 to 8 and beta_N 2 to 5,
       against the library band rebuilt from the same schematics at each
       point, and chooses on the fewest unrecovered strikes over the three
       cells at both corners before merit.
     - The grid of ``make study-ratio`` (the run with the code of 1717253, in
       the study's tables) and its selection tests in ``tests/test_ratio.py``.
       At the chosen 7/4 the strike benches of CI leave HNOR2_1 2 and 2
       unrecovered strikes, and HINV_1 and HNAND2_1 none.
   * - 30
     - The hardening-first choice would be decided by noise. On the
       schematic HNOR2_1 missed 2 and 2 at 6/4, 6/5, 7/4 and 7/5, so merit
       would decide on a gap of a few per cent, while the schematic
       misjudges PMID's late level by tens of millivolts against margins of
       that size.
     - A point drawn that extraction would rank worse.
     - Every point tied at the fewest schematic misses that a two-high stack
       draws unfolded is drawn, extracted and struck as signoff runs the
       benches (``benches/studies/ratio_extract.sh``), and the choice is
       made on those figures: fewest unrecovered strikes, then the least
       distance of a series node out of its band, then merit. The schematic
       order is not used.
     - The selection tests (unequal extracted counts, equal counts with
       unequal series distances, equal counts and distances falling through
       to merit, each in both orders, and missing or garbled strike results
       that fail) and the extracted table of the study. In the run, 6/4,
       first on the schematic by merit, left 9 strikes unrecovered once
       extracted against 4 at 7/4.

Thin margin
-----------

One margin was thin without being a fault. With the diode and a 10 pC strike,
the glitch at the next stage peaked 9 mV below the noise margin of the typical
corner, because the next gate's M3 keeps conducting after its M4 has turned
off. The ratio study gives every point's glitch margin for the first paper's
1 ns strike, and the spec row ratio_glitch_margin holds the extracted HINV_1
at the chosen sizes to it at both corners.

What held up
------------

The same cases found no fault in the following (figures from the plan's
review):

- the DC levels of the first sizing, reproduced within 20 mV,
- start-up into every legal state,
- HMERGE_1 under strikes on its driver and on its inner nodes,
- the smallest DC noise margin at ss, 0.40 V,
- about 3 um between opposite-rail drains across abutted and flipped rows
  (the hardening QA now measures 3.12 um in every cell, pair, flip and the
  decode block),
- the area of HINV_1, about 34 um2 against about 120 um2 for three INV_1 and
  a MAJ3_1 in the same template (both estimated at the 8.82 um row height).
