# Wolmark

Upset-immune 3.3 V standard cells for IHP SG13G2 thick-oxide rows. The hardened
gates follow the dual-rail SEU immune logic family of Canaris ("An SEU Immune
Logic Family"), ported to the kit's sg13_hv_nmos and sg13_hv_pmos devices. Each
gate takes its inputs twice: PIN-type inputs drive only p-devices and NIN-type
inputs only n-devices, and weak feedback devices hold each output against a
strike on the other rail.

Every cell is built from source: a Python schematic in `cells/`, a layout from
the klayout.db generators in `tech/` on the row template of `wolmark/template.py`
(described in `doc/template.rst`), and views (CDL, LEF, Liberty, Verilog) written
by `wolmark.views`. Liberty comes from our own ngspice runs (`wolmark.characterise`)
on the netlist that `signoff extract` writes, at the two CI corners of
cornerMOShv.lib (typ_3p30V_25C and slow_3p00V_125C), and the Verilog models take
their specify delays from the typical Liberty. Nothing generated from layout
(GDS, extraction, waveforms) is committed.

## Cells

| cell | ports | function | devices | layout | why this generator |
|---|---|---|---|---|---|
| HINV_1 | PIN NIN POUT NOUT | POUT = NOUT = !A on legal inputs (PIN = NIN = A) | 4 | klayout.db fallback generator | lclayout's cell passes DRC, LVS and LEF after the post-pass, but it is nine sites wide against eight |
| HINV_2 | PIN NIN POUT NOUT | as HINV_1, at twice its drive | 4 | klayout.db fallback generator | lclayout's cell passes DRC, LVS, LEF and abutment after the post-pass, but it is nine sites wide against eight |
| HNAND2_1 | PA NA PB NB POUT NOUT | POUT = NOUT = !(A & B) on legal inputs (PA = NA = A, PB = NB = B) | 6 | klayout.db fallback generator | lclayout's cell (`make trial`) passes DRC, LVS and LEF after the post-pass in a `signoff run --only drc,lvs,lef,abutment` on a scratch copy, but it is twelve sites wide against ten |
| HNOR2_1 | PA NA PB NB POUT NOUT | POUT = NOUT = !(A \| B) on legal inputs | 6 | klayout.db fallback generator | lclayout's cell passes DRC, LVS, LEF and abutment after the post-pass, but it is twelve sites wide against ten |
| HOAI21_1 | PA1 NA1 PA2 NA2 PB1 NB1 POUT NOUT | POUT = NOUT = !((A1 \| A2) & B1) on legal inputs | 8 | klayout.db fallback generator | lclayout's cell passes DRC, LVS, LEF and abutment after the post-pass where its minimum-area repair succeeds (9 of 12 runs), but it is eighteen sites wide against twelve |
| HAOI21_1 | PA1 NA1 PA2 NA2 PB1 NB1 POUT NOUT | POUT = NOUT = !((A1 & A2) \| B1) on legal inputs | 8 | klayout.db fallback generator | lclayout's cell passes DRC, LVS, LEF and abutment after the post-pass, but it is fifteen sites wide against twelve |
| HSPLIT_1 | A POUT NOUT | POUT = NOUT = !A, A full-swing | 4 | klayout.db fallback generator | lclayout stops on this netlist: its minimum-area repair finds the constraints unsatisfiable with each of the meta, flat and hierarchical placers, and with the Steiner signal router in place of Dijkstra |
| HMERGE_1 | PIN NIN Y | Y = !PIN while PIN = NIN, off while PIN is high and NIN low | 4 | klayout.db fallback generator | lclayout's cell passes DRC, LVS, LEF and abutment after the post-pass, but it is nine sites wide against eight |
| HTAP_1 | VDD VSS | ntap and ptap rings only | 0 | klayout.db fallback generator | no devices, so the post-pass draws all of it |

At the chosen strong/weak ratios (beta_P = 7, beta_N = 4) we ran the lclayout
trials (`make trial`) through a `signoff run --only drc,lvs,lef,abutment` on
a copy of the tree at 2600699, with the trial GDS of HINV_1, HINV_2,
HNAND2_1, HNOR2_1, HOAI21_1 and HAOI21_1 in place of the fallback's. Every
trial cell passes all four checks, and every one is wider than the
fallback's: HINV_1 and HINV_2 45.36 um2 against 40.32 um2, HNAND2_1 and
HNOR2_1 60.48 against 50.40 um2, HOAI21_1 90.72 and HAOI21_1 75.60 against
60.48 um2. Before the post-pass put a tie on the inner ring segments of wide
cells (`doc/template.rst`, Generators), the same run at 949978f failed
HNOR2_1 on LU.d1, once in the cell and 8 times in the abutment rows, and at
the earlier 5/5 (f11624d) HNAND2_1 on LU.d as well. lclayout draws no HSPLIT_1
(`python3 tech/run_lclayout.py HSPLIT_1 --venv build/lclayout-venv --out
build/lclayout` logs "Minimum area fixing failed"), so it is left out of
`make trial`. HMERGE_1 joined `make trial` later, and the same four checks
on its trial GDS passed at 842974b (45.36 um2, nine sites, against the
fallback's 40.32 um2). HOAI21_1 is left out and tried by hand: lclayout places it
differently from run to run on the same netlist, and its minimum-area repair
failed in 3 of 12 runs (`doc/template.rst`, Generators).

HINV_2 is HINV_1 with every device twice as wide, so its ratios are
HINV_1's and its delay at twice the load is HINV_1's within 10 % (its
datasheet gives each arc). HSPLIT_1 is HINV_1 with both strong devices on
one full-swing input A, and it is how a hardened path starts from a plain
signal or a block port. A must never come from a POUT or NOUT: the P rail's
low level would leave the strong n-device on and the N rail's high level the
strong p-device, so both networks would fight. The decode block's rail check
refuses such a net (see Decode block). HSPLIT_1 is no receiver of the
library band, because its input is full-swing. Its fallback layout has the
floorplan of HINV_1, whose two input bars sit at opposite corners of the
channel with the POUT and NOUT wires between them, so a Metal2 jumper joins
them, which the LEF gives as an obstruction beside the Metal1 pin.

HMERGE_1 is the second paper's HZ inverter, which turns a dual-rail pair back
into one full-swing signal at the edge of a hardened block. Two p-devices in
series (gates PIN, then NIN) pull Y up and two n-devices in series (gates NIN,
then PIN) pull it down, each device as wide as a two-high path of the gates
(2.70 and 1.54 um). With the pair agreeing, one device of the stack that is off
sits at a rail level (PIN at VDD, or NIN at 0 V) and the other only partly off
(NIN at its high level of about VDD - 0.7 V, or PIN at its low level of about
1 V), so the fully-off device sets the current, under 50 pA at every point
of the static run (its datasheet, from `make all` at be65266). A
strike only pulls a P net up or an N net down, so it can only split the pair
with PIN high and NIN low, which turns both stacks off and leaves Y floating
on its load. PIN low with NIN high needs two strikes and is left out of the
cell's `legal` expression (`PIN | !NIN`), with that reason in its schematic.
In Liberty Y has the function `!(PIN | NIN)`, which equals !PIN on every state
it drives, `three_state : "PIN & !NIN"`, and its capacitance with the driver
off. Y rises only after PIN falls and falls only after NIN rises, so each pin
has a three-state enable arc (PIN's Z to 1, NIN's Z to 0) and a disable arc,
and static timing takes the later pin (finding 23 of the design review, covered
by `tests/test_sta_chain.py`). An enable arc is timed with Y starting at the
other rail, as signoff's arcs check re-simulates it. Signoff does not simulate
a disable arc, so ours is our own definition: from the input's 50 % point
until Y has moved a tenth of the supply from its driven level with 100 kohm
to the other rail beside the load. A three-state arc's sense names the input
edge that turns Y on (enable) or off (disable), so PIN's enable arc is
negative_unate and its disable arc positive_unate, and NIN's the other way
round. The Verilog model gives Y as z on the split. HMERGE_1 is no receiver of the
library band, because its PIN also drives an n-device. Its own output is
judged against the plain band of a plain inverter (see Strike benches).

Signoff re-simulates HMERGE_1's enable arcs, pin capacitances and leakage,
but not its disable arcs or Y's capacitance with the driver off, so
`tests/test_three_state_reference.py` compares those with hand decks in
`tests/cases/`. An AC analysis of Y's admittance at 21 biases gives 6.489 fF against Liberty's 6.482 fF at
typ_3p30V_25C and 6.502 against 6.484 fF at slow_3p00V_125C, and the disable
arc of PIN rising at 1 ns and 10 fF takes 0.2940 ns against Liberty's 0.2935 ns
at typ_3p30V_25C, in the test run at be65266.

The static run (`build/char/static/HMERGE_1.json`) also gives Y's hold. For
each edge that splits the pair, with 10 fF on Y, it records Y's step (the
furthest Y strays in the 10 ns after the edge) and Y's change in the 10 ns
after that step. The droop bound beside them takes the largest DC current
into Y with the pair split, anywhere between Y's rail and its stepped level,
over 10 ns and Y's off capacitance with the load. The edge takes 1.7 ps, as a
strike's does. At the tables' fastest slew Y steps about half as far, because
PMID shares its charge with Y during the edge. The figures are those of
`make all` at be65266, and HMERGE_1's datasheet gives them too.

| point | edge | Y held | step | change in 10 ns | droop bound |
|---|---|---|---|---|---|
| typ_3p30V_25C | PIN rises | high | +166.3 mV | -31.2 uV | 36.1 uV |
| typ_3p30V_25C | NIN falls | low | -526.6 mV | +225.1 mV | 1689 mV |
| slow_3p00V_125C | PIN rises | high | +132.1 mV | -534.5 uV | 667.5 uV |
| slow_3p00V_125C | NIN falls | low | -441.5 mV | +220.5 mV | 436.0 mV |
| fast_3p60V_m40C | PIN rises | high | +204.8 mV | -11.5 uV | 11.8 uV |
| fast_3p60V_m40C | NIN falls | low | -586.6 mV | +212.5 mV | 7944 mV |

When NIN falls, Y's change comes from PMID, which rests near 2.8 V while PIN
and NIN are high and empties into Y once M2 turns on. The DC bound does not
see that charge. It covers the change only because the current at the
stepped level is large (2.8 uA at typ_3p30V_25C), so for this edge it says
little. Behind an HINV_1, a strike on the driver's POUT does not leave Y
within its figures (see Listed misses).

HOAI21_1 and HAOI21_1 are the paper's OrNand and AndNor, eight devices each.
HOAI21_1's p-network has A1 and A2 in series (A1's device at VDD, PMID
between them) beside B1, and its n-network A1 beside A2 in series with B1
(NMID between the pair and B1's device at VSS). HAOI21_1 is the dual: A1
beside A2 from VDD to PMID, then B1's device to POUT, and in the n-network
A1 and A2 in series (NMID between them) beside B1. A p-side series node
rests about a threshold above the P rail's low level where it meets a low
POUT through a device whose gate sits at that level, as HNOR2_1's PMID does.
This happens in one legal state of each cell: HOAI21_1's PMID with A1 = 1,
A2 = 0 and B1 = 1, and HAOI21_1's PMID with A1 = A2 = 1 and B1 = 0. We put
HAOI21_1's A pair on the VDD side for that reason. With B1's device at VDD,
PMID would meet a low POUT in the three states with B1 = 1 and A1 & A2 = 0,
and in the `signoff run` at e1cd320, drawn that way, 12 strikes at
typ_3p30V_25C and 37 at slow_3p00V_125C left it out of band (see Listed
misses for the order drawn). The fallback draws both cells in twelve sites,
HOAI21_1's n-network as two islands and both with one series node on two
columns (`doc/template.rst`, Generators).

The hardened cells are drawn at the strong/weak ratios of the ratio study
below: strong p-devices 1.35/0.45 um, strong n-devices 0.77/0.45 um and weak
devices 0.30/0.70 um. Every device on a two-high path is twice as wide as a
single strong device (2.70 um p-devices in HNOR2_1, HOAI21_1 and HAOI21_1,
1.54 um n-devices in HNAND2_1, HOAI21_1 and HAOI21_1), so each path pulls as
HINV_1's strong device does and keeps the ratio. A device with no partner in
series (B1 in HOAI21_1's p-network and in HAOI21_1's n-network) has the
single strong width. The series nodes (NMID and PMID)
are labelled in the layout, so the extracted netlists keep the names. In Liberty
a dual-rail gate with CMOS function F has POUT = F(P inputs) | F(N inputs) and
NOUT = F(P inputs) & F(N inputs), which equal F on every legal state and make
static timing follow the later rail. The Verilog models do what the
transistors do when an input pair disagrees: POUT = F(P inputs) | (NOUT &
POUT) and NOUT = F(N inputs) & (POUT | NOUT), so an output whose strong
network is off holds its value through the weak devices. Both forms agree on
every legal state, which the Verilog writer checks from every starting state
and signoff's logic check simulates. The input and output
levels of the reduced-swing pins are given in `doc/template.rst` (Levels), and
each datasheet in `doc/datasheets/` gives a cell's ports, area, static current,
typical delays and max_capacitance, the figures of the hardening QA, and for a
hardened gate its strike results and the critical charge of every node.

## Strong/weak ratio

The strong/weak ratios are beta_P = 7 (M1 over M2 of HINV_1, W/L over W/L)
and beta_N = 4 (M4 over M3), chosen hardening first. `make study-ratio`
measures every point as the first paper does, on schematic HINV_1 chains at
both CI corners: the paper's 15 ratios from 1/8 to 8 with beta_P = beta_N,
beta_N alone at the beta_P of least merit, and a grid of beta_P 5 to 8 by
beta_N 2 to 5. Points with a gain of 1 or less, a negative noise margin, or a
glitch at the next stage beyond its noise margin are dropped. A survivor must
also recover from every 10 ns strike within 20 ns, with and without 40 fF, and
keep a p-side series node resting below VIL_P. On the grid, the strike benches
of HINV_1, HNAND2_1 and HNOR2_1 run on sized schematics against the library
band rebuilt at each point. The points tied at the fewest unrecovered strikes
over the three cells and both corners, 6/4, 6/5, 7/4 and 7/5 (8/4 and 8/5 tie
too, but their p-stack needs folding), were drawn, extracted and struck as
signoff runs the benches (`benches/studies/ratio_extract.sh`). The choice is
made on those figures: the fewest unrecovered strikes, then the least distance
by which a series node stands out of its band, then the least product of
static current (mos_ff, 3.6 V, -40 C) and pair delay (slow_3p00V_125C). 7/4
left 4 strikes unrecovered (7/5 too, 6/4 9 and 6/5 10), all of them HNOR2_1's,
with PMID 22 and 53 mV out of band, against 29 and 59 mV at 7/5. Against the
5/5 drawn before, this costs 12 % of pair delay at slow_3p00V_125C (3.10
against 2.77 ns on the schematic chain) and no static current.
`doc/ratio_study.rst` gives the method, the rationale and the table of every
point. The ratios are set in `wolmark/template.py`, and every cell takes its
sizes from them. The signoff bench `ratio_hinv_1` holds the extracted HINV_1
to the gain, noise-margin and glitch rows at both corners.

## Set-up

The build needs the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, ngspice,
OpenROAD, Yosys and Icarus Verilog. The first `make` installs the packages in
`requirements.txt` with pip and creates the lclayout venv, so the two commands
below do all the set-up. The Makefile sets `PDK=ihp-sg13g2` for every target,
because ngspice and the kit's scripts read it.

    make        # every listed cell's GDS, CDL, LEF, Liberty and Verilog, and the routed decode block, under build/
    make test   # the build, the decode block's rail check and testbench, pytest, then signoff run signoff/wolmark.toml

The build runs first in `make test` because the characterisation tests compare
against the extracted netlists and the built Liberty. `make study-load-strike`
runs the load study of the design review on the extracted HINV_1 at both CI
corners, `make study-levels` the level study behind the level table, and
`make study-strike-steps` the step-limit study of the strike benches (about
an hour of CPU, one chain at a time), and `make study-max-load` the load search
behind the max_capacitance of each hardened cell (the cell's strike bench at
slow_3p00V_125C without bisection, once for each load from 1 fF up in 1 fF
steps, JOBS loads at once, stopping after the first batch that adds an upset
or at 40 fF; 6 minutes on 8 cores at 949978f). `make study-ratio` runs the
ratio study, extracts its tied points and writes its tables to
`doc/ratio_study_table.rst` (in the run with the code of 1717253, 13 minutes
on 8 cores for the schematic part and about 6 minutes for each of the four
extracted points). `make study-merge-sizing` runs the sizing study of
HMERGE_1's output Y and writes its tables to `doc/merge_sizing_table.rst`
(109 s with two points at once at 773ef40).

`make views` copies the freshly built LEF, Liberty and Verilog over the
committed files in `lef/`, `lib/` and `verilog/`, which sign-off holds equal to
a rebuild. The datasheets need the strike figures that only a signoff run
makes, so they are written from the last run's folder (`build/signoff/wolmark`):
`make datasheets` after `make signoff` rewrites `doc/datasheets/`, and
`make datasheet-check`, the last step of `make test`, writes fresh ones into
`build/datasheets/` and fails if any figure differs from the committed copy by
more than 1 % or any other text differs. `signoff/wolmark.toml`
is generated from the schematics and the template by `make config`, so its
`levels` can't drift from the level table; a test fails when it is stale. The lclayout
venv (`build/lclayout-venv`, lclayout 0.0.18 with klayout 0.29.12) is created
on first use, because lclayout stops with the newer klayout that the kit's DRC
needs. `make` also draws HINV_1, HINV_2, HNAND2_1 and HNOR2_1 with lclayout through
the same post-pass into `build/trial`, as a standing trial of our lclayout
technology file.

## Decode block

`block/decode/decode.v` is the first decode block of the sequencer's enable
path: ON[i] = EN & (!FAULT | FMASK) & (SEL == i). FAULT shuts every output
down unless FMASK is high, which masks it. The block also gives the status
RUN = EN & (!FAULT | FMASK), which shows whether the decode is enabled. Its
inputs and outputs are full-swing single ports. The logic between them is
dual-rail, and each output leaves it through an HMERGE_1.

| port | direction | rail |
|---|---|---|
| EN, FAULT, FMASK, SEL[2:0] | input | full-swing (A of u_en_b, u_fault_b, u_fmask_b, u_sel_b0 to u_sel_b2) |
| ON[7:0] | output | full-swing (Y of u_on0 to u_on7) |
| RUN | output | full-swing (Y of u_run) |

Each input enters the hardened logic through its own HSPLIT_1, whose POUT
and NOUT give the input's complement as a pair (en_b, fault_b, fmask_b,
sel_b). Where the true pair is needed, an inverter after the split makes
it. EN, FMASK and the SEL bits use HINV_1, and FAULT uses HINV_2 because its
pair feeds both low gates on the shutdown path. The block has 42 gates.

| cell | gates | instances |
|---|---|---|
| HSPLIT_1 | 6 | u_en_b, u_fault_b, u_fmask_b, u_sel_b0 to u_sel_b2 |
| HINV_1 | 5 | u_en, u_fmask, u_sel0 to u_sel2 |
| HINV_2 | 1 | u_fault |
| HNAND2_1 | 10 | u_en_low_b0, u_en_low_b1, u_on_b0 to u_on_b7 |
| HNOR2_1 | 8 | u_high0 to u_high7 |
| HAOI21_1 | 2 | u_low0, u_low1 |
| HOAI21_1 | 1 | u_run_b |
| HMERGE_1 | 9 | u_on0 to u_on7, u_run |

HMERGE_1 drives Y to !PIN while its pair agrees and floats Y while the pair
is split with PIN high and NIN low, so the output wire keeps its level. It
inverts, so the gates ahead of it make the complements of the outputs. For
output i the HNAND2_1 u_on_b<i> gives on_b[i] = !(low[i & 1] & high[i]),
where

- high[i] = (SEL[2:1] == i >> 1) is the HNOR2_1 u_high<i> of the two select
  pairs,
- low[k] = EN & (!FAULT | FMASK) & (SEL[0] == k) is the HAOI21_1
  u_low<k> = !((fault & fmask_b) | en_low_b[k]),
- en_low_b[k] = !(EN & (SEL[0] == k)) is the HNAND2_1 u_en_low_b<k>.

Each output has its own HNOR2_1 because HNOR2_1 may carry only 10 fF, and
the NIN-type inputs of two HNAND2_1 alone take 7 fF of that at
slow_3p00V_125C. No HNOR2_1 drives an HMERGE_1, whose PIN and NIN take 7.5
and 9.4 fF. RUN comes from the HOAI21_1 u_run_b = !((fault_b | fmask) & en)
and the HMERGE_1 u_run after it. u_run_b takes fault_b straight from its
split, and u_run keeps RUN a second gate away from that pair, which the
rule below needs.

In every dual-rail cell PIN-type inputs drive the strong p-devices that pull
POUT up and NIN-type inputs the strong n-devices that pull NOUT down. A
split with PIN high and NIN low turns both off, so the first gate it
reaches holds its outputs on its weak devices. A split with PIN low and NIN
high turns both on, so when the gate's other inputs are non-controlling it
leaves that gate as a split of the other sense (POUT high, NOUT low), and
the second gate holds it. Where the second gate is an HMERGE_1, it holds by
floating its output. Every output is therefore at least two gates from
every split pair, and three from every input port, counting its HSPLIT_1
and the HMERGE_1.

| input | fewest gates | most gates |
|---|---|---|
| EN | 4 | 6 |
| FAULT | 3 | 5 |
| FMASK | 4 | 4 |
| SEL[0] | 5 | 6 |
| SEL[1] | 4 | 5 |
| SEL[2] | 4 | 5 |

The depths are counted from the netlist as yosys reads it by
`python3 -m wolmark.block depths`, which follows every path from each input
port through the gates to the output ports, and `make decode-check` prints
them (the table is its output at f152069). A full-swing input is reported
by its own name, and a pair of _P and _N ports by the name they share. EN
passes u_en_b and u_en, then u_run_b and u_run, or u_en_low_b0 or
u_en_low_b1, a low gate, an on_b gate and an output. FAULT passes u_fault_b
and u_fault before the low gates, and its shortest path is u_fault_b,
u_run_b and u_run. FMASK passes u_fmask_b before the low gates, or u_fmask_b
and u_fmask before u_run_b. SEL[0] reaches an en_low_b gate straight from
its split and again through its inverter. SEL[1] and SEL[2] reach the high
gates the same way. `tests/test_decode_block.py` compares the table with
the command.

`make block` places and routes it with OpenROAD
(`block/decode/decode.tcl`), fills the rows with HTAP_1 and merges our cell
GDS into `build/block/decode.gds` (`block/decode/merge.py`), which signoff's
routed check judges. `doc/placement.rst` gives the floorplan rules, the tracks
file `lef/wolmark_tracks.info` and the filler procedure for other blocks.
`block/decode/loads.tcl` then extracts the routed wires with the kit's OpenRCX
rules and reports every net's load into `build/block/decode.loads.rpt`, which
`tests/test_decode_block.py` holds to the max_capacitance of the slow Liberty
(and checks its worst pin against OpenSTA's own). The outputs ON and RUN
carry only their wires, since the block sets no port load. OpenSTA counts
HMERGE_1's own Y capacitance (6.5 fF) in the load of each output, because Y
is a three-state pin.

The core has five rows of 136 sites (65.28 by 52.50 um), so the 384 sites
of the 42 gates fill 56.5 % of it, under the target density of 0.6 that
global placement keeps. In `make all` at f152069 every net is within its
driver's limit, and a second `make block` on the same tree gave the same
DEF and loads. The least slack is on u_high5.NOUT (HNOR2_1), 8.2 fF against
10 fF. The largest load is on u_sel_b1.POUT (HSPLIT_1), 34.0 fF against
40 fF, which drives four high gates and u_sel1. The HINV_2 carries 11.5 fF
on u_fault.POUT. The outputs and the gates ahead of them carry the loads
below in the same build, each against a limit of 40 fF.

| driver | cell | POUT | NOUT | Y |
|---|---|---|---|---|
| u_low0 | HAOI21_1 | 19.5 fF | 26.8 fF | |
| u_low1 | HAOI21_1 | 18.7 fF | 24.0 fF | |
| u_run_b | HOAI21_1 | 7.9 fF | 9.9 fF | |
| u_on_b0 to u_on_b7 | HNAND2_1 | 8.2 to 9.6 fF | 10.5 to 11.5 fF | |
| u_on0 to u_on7 | HMERGE_1 | | | 8.1 to 14.9 fF |
| u_run | HMERGE_1 | | | 15.3 fF |

`signoff run signoff/wolmark.toml --only routed,drc` at f152069 passes both
checks, with every row cell of the library used (190 instances with the
HTAP_1 fillers), 216 devices matched in LVS and no DRC violation in the
block or in any cell. The other checks of signoff were not run on this
tree.

`make decode-check` runs the rail check (`python3 -m wolmark.block check`),
which holds every POUT to PIN-type inputs and every NOUT to NIN-type inputs,
and the two inputs of each pair to the POUT and NOUT of one instance. This
covers HMERGE_1's PIN and NIN as it covers a gate's, and an input left
unconnected is a violation too (`u_on0.NIN (N) is not connected`). A cell
pin with no rail in its schematic (HSPLIT_1's A, HMERGE_1's Y) is
full-swing, and so is a port without a _P or _N suffix. A full-swing load
must be driven by a full-swing source, which is an input port without a
suffix or HMERGE_1's Y (and a plain cell's output once the plain cells are
in). A POUT or NOUT on a full-swing pin is a violation, because the P
rail's low level would not turn off HSPLIT_1's strong n-device and the N
rail's high level would not turn off its p-device. The check prints it as,
for example, `sel_b_p[0]: u_sel_b0.POUT (P) drives u_sel0.A (full-swing)`.
A full-swing source on a PIN-type or NIN-type input is a violation too,
since only an HSPLIT_1 may turn a full-swing signal into a pair, and so is
HMERGE_1's Y on a _P or _N port.

`make decode-check` then runs the testbench `block/decode/decode_tb.v`
against the behavioural `block/decode/decode_ref.v`
(`python3 -m wolmark.block simulate`, which writes the strike tasks from the
netlist into the run folder). The testbench drives all 64 vectors of the
six inputs and, from each, splits the output pair of every HSPLIT_1 in both
senses and strikes each gate's outputs, and compares every output, ON and
RUN, with the reference. A struck gate must leave every output as it was,
except a gate that feeds an HMERGE_1 (u_on_b0 to u_on_b7 and u_run_b),
whose struck pair always shows POUT high and NOUT low, so that output must
be z. After a split an output may be z as well as the reference's level,
because an HMERGE_1 that floats holds the wire's level. A driven level
other than the reference's is a miss. At f152069 it prints
`decode: 5824 checks, 0 misses`.
`tests/test_decode_block.py` plants five bugs (`tests/faults/`) in copies of
the netlist: a crossed pair into the gate ahead of an output, a swapped
select bit, a crossed pair just after a split, a POUT driving an HSPLIT_1
and a crossed pair into an output's HMERGE_1. Each patch names the checks
that must fail on it, and the test expects them to.

Since the inputs are full-swing, a split means an HSPLIT_1's output pair
disagreeing. A strike leaves it with P high and N low, because it can only
lift POUT and pull NOUT down. The testbenches force each HSPLIT_1's outputs
that way and also the other way round (P low, N high), which turns on both
strong networks of the gates after the split and so is the harder case.
`tests/cases/decode_split_tb.v` runs one split pair in one sense on all 64
vectors (192 checks in each case of `tests/test_decode_block.py` at
f152069), and the test runs it as twelve cases. Besides the outputs it
checks which pairs between the gates are split. After a split with P high
and N low only the forced pair may be. After one with P low and N high, the
outputs of exactly those first gates whose other inputs are non-controlling
must be split too, each with POUT high and NOUT low. An output must be z
exactly where such a pair feeds its HMERGE_1, which only happens to RUN.

| split pair | pairs split after P low and N high |
|---|---|
| en_b (u_en_b) | en |
| fault_b (u_fault_b) | fault, and run_b with EN high and FMASK low, so RUN is z |
| fmask_b (u_fmask_b) | fmask, and low[SEL[0]] with EN and FAULT high |
| sel_b[0] (u_sel_b0) | sel[0], and en_low_b[0] with EN high |
| sel_b[1] (u_sel_b1) | sel[1], and high[2] and high[3] with SEL[2] low or high[6] and high[7] with SEL[2] high |
| sel_b[2] (u_sel_b2) | sel[2], and high[4] and high[5] with SEL[1] low or high[6] and high[7] with SEL[1] high |

These cases run on the cells' Verilog models.
`tests/cases/split_chain.sp` repeats the two-gate case in ngspice on the
extracted HNAND2_1 and HNOR2_1 at typ_3p30V_25C, and `tests/test_seu.py`
holds its readings to what the models give. It has no HAOI21_1, HOAI21_1 or
HMERGE_1 stage yet, so the splits through u_low0, u_low1 and u_run_b, and
RUN floating at u_run, are checked on the models only. HMERGE_1's model
drives Y low for PIN low with NIN high, a state that needs two strikes and
in which the cell floats Y. No legal, split or struck vector of the decode
testbenches reaches an HMERGE_1 in that state.

## Strike benches

`benches/seu.py` (code in `wolmark/seu.py`) is the hardening bench of every
dual-rail gate. signoff runs it at each CI corner as the `[[bench]]` entries
seu_hinv_1, seu_hinv_2, seu_hnand2_1, seu_hnor2_1, seu_hoai21_1,
seu_haoi21_1, seu_hsplit_1 and seu_hmerge_1, on the netlist that it extracted
itself (`--netlist $SIGNOFF_NETLIST`) with its own model header
(`--header $SIGNOFF_HEADER`). One ngspice process runs every case of a cell at
a corner, changing sources between cases with `alter`, so the models load once.

Three copies of the gate form a chain and a fourth loads the third. The first
is driven at full swing. The side inputs of a multi-input gate come from more
copies of the gate, so they carry the levels a real gate makes. The middle
gate's side inputs follow the state under test, and those of the other gates
are held where the output follows the first pair (B = 1 for HNAND2_1, B = 0 for
HNOR2_1, A2 = 0 and B1 = 1 for HOAI21_1, A2 = 1 and B1 = 0 for HAOI21_1).
Every node of the middle gate is struck in each legal state (four for the
two-input gates, eight for HOAI21_1 and HAOI21_1): POUT pulled up, NOUT
pulled down, and each series node in the sense of its diffusion (NMID down,
PMID up).

HSPLIT_1 has a chain of its own, because its input is full-swing and must not
come from a copy of itself. A plain hv inverter (2.0/1.0 um at L 0.45 um,
written into the deck) drives A. HSPLIT_1 is the struck gate x2, followed by
two HINV_1 (x3 and x4) and a third HINV_1 (x5) as the load, and POUT and NOUT
are struck in both states of A. Propagation is judged at x3, the HINV_1 that
HSPLIT_1 drives, one stage on as in every chain (finding 25 of the design
review). The bench's `[[bench]]` entry names both cells, so its netlist holds
the extracted HSPLIT_1 and HINV_1. The driver has no band until INV_1 is
drawn, so A is not judged, and the chain prints no band of its own.

HMERGE_1 is struck where it stands, after two HINV_1 with 10 fF on Y. The
second HINV_1 drives it, and every node of that driver and of HMERGE_1 (Y in
both senses, PMID up and NMID down) is struck in both states of the pair with
the strikes below, 60 a corner. The drivers are judged against the library
band as in every chain. Y is a full-swing node, so it is judged against the
plain band, the least VIL and greatest VIH of a plain hv inverter's transfer,
which the bench sweeps in the same ngspice process. Until INV_1 is drawn that
inverter is a schematic stand-in at 2.0/1.0 um
(`tests/cases/plain_inverter_stand_in.sp`). A strike on the driver under which
Y leaves the plain band at any time is an output upset (`output_upsets`, spec
row hmerge_1_output). Y's critical charge with 10 fF is the least over its
strikes (`y_qcrit_fc`, spec row hmerge_1_y_critical_charge). HMERGE_1's inner
nodes sit in the stack that is off and drive no gate, so they are struck and
not judged. In the `signoff run` at 6e1e067:

| corner | plain band | strikes | unrecovered | output upsets | Y critical charge | least recovery margin |
|---|---|---|---|---|---|---|
| typ_3p30V_25C | 1.205 to 1.693 | 60 | 0 | 0 | 93.8 fC (Y pulled down, Y high); 124 fC pulled up | 479 mV |
| slow_3p00V_125C | 1.166 to 1.598 | 60 | 0 | 0 | 65.5 fC (Y pulled down, Y high); 85.0 fC pulled up | 396 mV |

No strike on the driver moves Y out of its band, and no charge up to 10 pC on
PMID or NMID does either. Y itself upsets at about 0.1 pC, as a plain gate's
output does (see Listed misses).

| strike | shape | charge |
|---|---|---|
| double exponential | 5 ps rise, 200 ps fall, from 2 ns | 10 fC, 100 fC, 1 pC, 10 pC |
| flat | 10 mA for 10 ns, 50 ps edges | 100.5 pC |

The double exponentials are then repeated with both outputs of the middle gate
loaded by the max_capacitance that the corner's Liberty gives them
(`lib/wolmark_CORNER.lib`, read by the bench), while the third gate keeps its
minimum load of one gate. Every hardened cell's max_capacitance is set by
these strikes: the load search (`make study-max-load`) runs the cell's strike
bench at slow_3p00V_125C with loads from 1 fF up in 1 fF steps, and the limit
is the largest load under which the loaded strikes upset nothing that they do
not upset with no load, at most the tables' 40 fF. HOAI21_1 and HAOI21_1
moved the band when they joined the receivers (VIL_N at slow_3p00V_125C from
0.50424 to 0.50381 V, set by HAOI21_1's A1 pair), so the search ran again
for every cell, in `make study-max-load` at 2600699 with 8 loads at once
(43 minutes on 8 cores, 17 of them for HOAI21_1 and 17 for HAOI21_1). It
gave 40 fF for HINV_1, HINV_2, HNAND2_1, HOAI21_1, HAOI21_1 and HSPLIT_1,
which no load up to 40 fF upsets beyond what the unloaded strikes upset,
and 10 fF for HNOR2_1: at 11 fF, 100 fC on PMID (PA=0 PB=1) leaves PMID out
of its band 20 ns later, which it does not with no load. HOAI21_1's and
HAOI21_1's unloaded strikes already upset their PMID, and the same seven
strikes upset it at every load.

A limit found by the search holds only for the band it was judged against.
Each cell's schematic therefore records, beside its max_capacitance, the
library band at slow_3p00V_125C of that search (`max_capacitance_band`), and
`tests/test_views_liberty.py` fails when the band of the built slow Liberty
differs from the record by more than 0.05 mV, which sends the search round
again. A new receiver can only tighten the band, and a resized one can move
it either way.

Every node that the bench strikes carries an ideal diode without capacitance
(n = 0.02, held at 27 C) in every case, to VDD on a p+ node and to VSS on an
n+ node. Outside its own strike the diode is reverse biased, as the node's
junction is. The kit's junction
model does not clamp a strike: without the diode a 10 mA strike holds the
middle gate's NOUT at -13.5 V at slow_3p00V_125C, against -0.015 V with it
(`tests/test_seu.py`).

The diode holds the struck node within about 15 mV of its rail, and the
strike figures hold under that clamp only. With a clamp that lets the node
pass its rail by a junction's forward drop, a strike of several pC on NOUT
passes a glitch beyond the next gate's band at typ_3p30V_25C, which fails.
That is so for HINV_1, HINV_2 and HSPLIT_1. HNOR2_1 has one such case
measured, in the Design review of the Wolmark architecture (Sixth round: the
clamp), which stays inside its band, and the other cells have none. The
benches keep the ideal diode as the judge, because the specification asks
for the first paper's test, which uses it.

Every node is judged against the library band of its logic state. A P-rail
node is a 0 below VIL_P and a 1 above VIH_P, the input voltages at which a
receiving gate's POUT transfer first and last has a slope of -1, and the N rail
uses NOUT. A node's value matters to whatever it drives, and the library's
gates drive each other, so each rail's band at a corner is the tightest over
every receiver: the least VIL and the greatest VIH of every receiver's
transfer, each input pair swept (both pins together, in 2 mV steps) with
the other pairs held non-controlling by HINV_1 drivers and the outputs loaded
by an HINV_1. The characteriser measures each receiver's transfer
(`python3 -m wolmark.characterise CELL --corner CORNER`), the Liberty writer
takes the tightest (`wolmark/bands.py`) and writes it into each corner's
Liberty as the input_voltage groups p_rail and n_rail, to which every
PIN-type and NIN-type pin points, and the bench reads it from there. The
bench still sweeps the first gate of its own chain and prints those points
(`own_vil_p_v` and so on) beside the band, but they judge nothing, so a
resizing moves a bench's judge only as far as it moves the library's tightest
receiver.

A receiver is a hardened cell whose P inputs drive only p-devices and whose N
inputs drive only n-devices, with a POUT and a NOUT. Each schematic says
whether its cell is one (`receiver=True`), and a dual-rail cell that is not
gives the reason (`not_receiver`). The characteriser and the Liberty writer
refuse a receiver whose devices break the rule, where its transfer would join
the band. The schematic itself still loads, so that a crossed pair can be
built and signoff's logic check can catch it (see Planted faults). HINV_1,
HINV_2, HNAND2_1, HNOR2_1, HOAI21_1 and HAOI21_1 are receivers. HSPLIT_1 is left out because
its input A is full-swing and carries no rail, and HMERGE_1 because
its PIN also drives an n-device and its Y is a single full-swing output. A cell that is left out gets no transfer and leaves the band where it
is (`tests/test_views_liberty.py`).

The bands are not the level table of `doc/template.rst`, which holds the
swing for slews. A series node takes the band of its network's rail and the
state that the conducting devices give it. A series node that no device connects (NMID with both A and B
low) must sit in one band before the strike and in the same band afterwards.

Each cell's own points and the library band, in V, from `make all` at
8668d1a (beta_P = 7, beta_N = 4):

| corner | receiver | VIL_P | VIH_P | VIL_N | VIH_N |
|---|---|---|---|---|---|
| typ_3p30V_25C | library band | 1.922 | 2.815 | 0.518 | 1.563 |
| typ_3p30V_25C | HINV_1 PIN/NIN | 1.923 | 2.786 | 0.555 | 1.560 |
| typ_3p30V_25C | HINV_2 PIN/NIN | 1.937 | 2.784 | 0.541 | 1.539 |
| typ_3p30V_25C | HNAND2_1 PA/NA | 1.922 | 2.785 | 0.518 | 1.380 |
| typ_3p30V_25C | HNAND2_1 PB/NB | 1.922 | 2.785 | 0.527 | 1.286 |
| typ_3p30V_25C | HNOR2_1 PA/NA | 2.025 | 2.815 | 0.554 | 1.556 |
| typ_3p30V_25C | HNOR2_1 PB/NB | 2.111 | 2.813 | 0.554 | 1.555 |
| typ_3p30V_25C | HOAI21_1 PA1/NA1 | 2.108 | 2.812 | 0.518 | 1.379 |
| typ_3p30V_25C | HOAI21_1 PA2/NA2 | 2.021 | 2.814 | 0.518 | 1.379 |
| typ_3p30V_25C | HOAI21_1 PB1/NB1 | 1.922 | 2.785 | 0.527 | 1.286 |
| typ_3p30V_25C | HAOI21_1 PA1/NA1 | 2.108 | 2.812 | 0.518 | 1.379 |
| typ_3p30V_25C | HAOI21_1 PA2/NA2 | 2.108 | 2.812 | 0.526 | 1.285 |
| typ_3p30V_25C | HAOI21_1 PB1/NB1 | 2.054 | 2.815 | 0.556 | 1.563 |
| slow_3p00V_125C | library band | 1.771 | 2.597 | 0.504 | 1.487 |
| slow_3p00V_125C | HINV_1 PIN/NIN | 1.773 | 2.554 | 0.553 | 1.487 |
| slow_3p00V_125C | HINV_2 PIN/NIN | 1.774 | 2.550 | 0.537 | 1.455 |
| slow_3p00V_125C | HNAND2_1 PA/NA | 1.771 | 2.553 | 0.504 | 1.340 |
| slow_3p00V_125C | HNAND2_1 PB/NB | 1.772 | 2.553 | 0.511 | 1.252 |
| slow_3p00V_125C | HNOR2_1 PA/NA | 1.869 | 2.596 | 0.552 | 1.481 |
| slow_3p00V_125C | HNOR2_1 PB/NB | 1.944 | 2.595 | 0.552 | 1.479 |
| slow_3p00V_125C | HOAI21_1 PA1/NA1 | 1.941 | 2.594 | 0.504 | 1.338 |
| slow_3p00V_125C | HOAI21_1 PA2/NA2 | 1.865 | 2.596 | 0.504 | 1.339 |
| slow_3p00V_125C | HOAI21_1 PB1/NB1 | 1.772 | 2.553 | 0.511 | 1.252 |
| slow_3p00V_125C | HAOI21_1 PA1/NA1 | 1.941 | 2.594 | 0.504 | 1.338 |
| slow_3p00V_125C | HAOI21_1 PA2/NA2 | 1.941 | 2.594 | 0.511 | 1.251 |
| slow_3p00V_125C | HAOI21_1 PB1/NB1 | 1.895 | 2.597 | 0.555 | 1.487 |

HNAND2_1's A pair sets VIL_P (1 to 2 mV below HINV_1's) at both corners.
HOAI21_1 and HAOI21_1 moved the rest when they joined. HAOI21_1's A1 pair
sets VIL_N (0.3 mV below HNAND2_1's A pair at typ_3p30V_25C and 0.4 mV at
slow_3p00V_125C; HOAI21_1's A pairs give the same figure to 0.1 mV) and its
B1 pair VIH_P (0.3 and 0.7 mV above HNOR2_1's A pair), and at
typ_3p30V_25C also VIH_N (1.563 against HINV_1's 1.560 V). HINV_1 still sets
VIH_N at slow_3p00V_125C. HINV_2's points lie inside the band at both
corners. The VIL_P of HNOR2_1's pairs, of HOAI21_1's and HAOI21_1's A
pairs and of HAOI21_1's B1 pair lies 0.1 to 0.2 V above the library's at
both corners, so the P-rail nodes of those cells are judged 0.1 to 0.2 V
tighter than by their own gates. `tests/test_bands.py` compares the transfer points of HNAND2_1's B pair
with a hand deck (`tests/cases/hnand2_1_pair_b_transfer.sp`, ngspice's own
slope on a 1 mV sweep). They agreed within 0.1 mV in the test run at 91bcd93,
against a bar of 5 mV.

A strike is recovered when every output and series node of
the first three gates lies in its band from 1 ns to 2 ns, just before the
strike, and again from 20 ns after the strike ends to the end of the run,
which is fixed at 10 ns past that point. A double-exponential strike has
propagated when an output of the third gate leaves its band at any time. The
flat pulse is judged for recovery only. The bench prints `strikes`,
`unrecovered` and `propagated`, the bands, the least recovery and propagation
margins, and a line for every failure with the struck node, the state, the
charge, the load and the node that failed. It also writes `result.json` into
its run folder for the datasheets.

A node that one of the four charges upsets (unrecovered or propagated) gets its
critical charge at that corner. For each state and load in which it upsets,
12 bisection steps on a log scale run between 1 fC and the least of the four
charges that upset it, every step one ngspice process for all such groups, and
the least charge found to upset is the node's figure (`qcrit_<node>_fc`). A
group that upsets at 1 fC is reported as below 1 fC. A node that no charge
upsets is reported as "no upset at 10 fC, 100 fC, 1 pC or 10 pC", never as a
number. The bisection assumes that the upset flips once in its interval, which
is why it stops at the least upsetting charge of the four: on HNOR2_1 at
slow_3p00V_125C 10 fC upsets PMID where 100 fC does not.

The results of the local `signoff run` at 8668d1a, which the run at 6e1e067
behind the committed datasheets repeated to the figure, with the library band that judged each bench and the first gate's
own points beside it (in V), its strikes (of them loaded in brackets), its
least margins (in mV, the distance of the closest judged window inside its
band, and for the flat pulse the third gate's outputs, which are not judged)
and its least critical charge:

| cell | corner | P band (own) | N band (own) | strikes | unrecovered | propagated | recovery margin | propagation margin | flat pulse margin | critical charge |
|---|---|---|---|---|---|---|---|---|---|---|
| HINV_1 | typ_3p30V_25C | 1.922 to 2.815 (1.923 to 2.786) | 0.518 to 1.563 (0.555 to 1.560) | 36 (16) | 0 | 0 | 398 | 95 | -29 | no upset |
| HINV_1 | slow_3p00V_125C | 1.771 to 2.597 (1.773 to 2.554) | 0.504 to 1.487 (0.553 to 1.487) | 36 (16) | 0 | 0 | 252 | 74 | -65 | no upset |
| HINV_2 | typ_3p30V_25C | 1.922 to 2.815 (1.937 to 2.784) | 0.518 to 1.563 (0.541 to 1.539) | 36 (16) | 0 | 0 | 469 | 85 | -44 | no upset |
| HINV_2 | slow_3p00V_125C | 1.771 to 2.597 (1.774 to 2.550) | 0.504 to 1.487 (0.537 to 1.455) | 36 (16) | 0 | 0 | 363 | 80 | -68 | no upset |
| HNAND2_1 | typ_3p30V_25C | 1.922 to 2.815 (1.922 to 2.785) | 0.518 to 1.563 (0.518 to 1.380) | 108 (48) | 0 | 0 | 243 | 117 | -5 | no upset |
| HNAND2_1 | slow_3p00V_125C | 1.771 to 2.597 (1.771 to 2.553) | 0.504 to 1.487 (0.504 to 1.341) | 108 (48) | 0 | 0 | 90 | 101 | -39 | no upset |
| HNOR2_1 | typ_3p30V_25C | 1.922 to 2.815 (2.025 to 2.815) | 0.518 to 1.563 (0.554 to 1.556) | 108 (48) | 2 | 0 | -23 | 149 | 44 | below 1 fC (PMID) |
| HNOR2_1 | slow_3p00V_125C | 1.771 to 2.597 (1.868 to 2.596) | 0.504 to 1.487 (0.552 to 1.481) | 108 (48) | 2 | 0 | -54 | 126 | -3 | below 1 fC (PMID) |
| HOAI21_1 | typ_3p30V_25C | 1.922 to 2.815 (2.108 to 2.812) | 0.518 to 1.563 (0.518 to 1.379) | 288 (128) | 4 | 0 | -25 | 140 | 23 | below 1 fC (PMID) |
| HOAI21_1 | slow_3p00V_125C | 1.771 to 2.597 (1.942 to 2.594) | 0.504 to 1.487 (0.504 to 1.339) | 288 (128) | 14 | 0 | -65 | 111 | -24 | below 1 fC (PMID) |
| HAOI21_1 | typ_3p30V_25C | 1.922 to 2.815 (2.108 to 2.812) | 0.518 to 1.563 (0.518 to 1.379) | 288 (128) | 3 | 0 | -57 | 140 | 24 | below 1 fC (PMID) |
| HAOI21_1 | slow_3p00V_125C | 1.771 to 2.597 (1.942 to 2.594) | 0.504 to 1.487 (0.504 to 1.339) | 288 (128) | 14 | 0 | -97 | 110 | -25 | below 1 fC (PMID) |
| HSPLIT_1 | typ_3p30V_25C | 1.922 to 2.815 (none) | 0.518 to 1.563 (none) | 36 (16) | 0 | 0 | 404 | 95 | -28 | no upset |
| HSPLIT_1 | slow_3p00V_125C | 1.771 to 2.597 (none) | 0.504 to 1.487 (none) | 36 (16) | 0 | 0 | 262 | 76 | -66 | no upset |

"No upset" means no node upsets at 10 fC, 100 fC, 1 pC or 10 pC.
HNOR2_1's two recovery misses at each corner are on its series node PMID in
state PA=0 PB=1, and every recovery miss of HOAI21_1 (A1=1 A2=0 B1=1) and
HAOI21_1 (A1=1 A2=1 B1=0) is on its PMID in one state too (see Listed
misses). No output of any chain leaves its band in them. A critical charge
on POUT of those two cells (55.2 and 57.7 fC at typ_3p30V_25C with 40 fF,
11.2 and 10.8 fC at slow_3p00V_125C without) is the least charge on POUT
after which PMID stays out of band, not a flipped output. At the sizes drawn before (5/5, the run
at 91bcd93) HNOR2_1 missed 5 and 13 strikes, by up to 102 and 129 mV, and POUT
pulled up upset it at 9.73 and 7.15 fC. The flat pulse, which is not judged
for propagation, takes an output of the third gate up to 64 mV out of its band
(HINV_1 at slow_3p00V_125C).

Against the chain's own band (the `signoff run` at 0f7e350, at 5/5) HINV_1's
propagation margins were 121 and 117 mV, HNAND2_1's recovery margin at
slow_3p00V_125C 180 mV, and HNOR2_1 had 1 and 3 unrecovered strikes (margins
-3 and -33 mV) and propagation margins of 182 and 171 mV. The other recovery
and propagation margins moved by 1 mV or less, and the flat pulse margins of
HINV_1 and HNOR2_1 moved with VIL_N.
Bench times in the run at 8668d1a (8 cores, every bench at once, the
`ngspice time` lines) were 2.7 to 3.2 s for HINV_1, HINV_2 and HSPLIT_1,
15.5 to 19.2 s for HNAND2_1, 18.3 to 22.0 s for HNOR2_1 with its one
bisection run, and 195 to 233 s for HOAI21_1 and HAOI21_1 with their 13
bisection runs, at each corner. HMERGE_1's bench took 8.5 and 9.6 s for its 60
strikes and 13 bisection runs in the run at 6e1e067.

A transient's step limit is set per case. A strike that pushes its node away
from its level gets 0.1 ns (double exponential) or 0.3 ns (flat), and one that
pushes it further into its rail 1 ns, all with `trtol=1`. Against a run of
every case at 2 ps the largest difference in any judged window was 14 mV
(`make study-strike-steps`, in the design review under case 3 of the second
review). A transient that stops on
"timestep too small" is run again alone at a 10 ps limit and then at 1 ps,
and the bench names it; one that stops at 1 ps fails the bench. In the run
above 15 cases were run again at 10 ps (one of HNOR2_1 and three of HOAI21_1
at typ_3p30V_25C, and two of HAOI21_1 at typ_3p30V_25C and nine at
slow_3p00V_125C), and none needed 1 ps. The second step is there for a case where both clamps of a
floating stack conduct at once, which the run behind b3c15f5 met on HNOR2_1's
PMID (10 pC with PA=1 PB=1 and the outputs loaded, at slow_3p00V_125C).

## Hardening QA

The layout rules that the kit's DRC does not know are measured from the GDS by
`wolmark/qa.py` (klayout.db). It never asks the generator what it meant to
draw. For each cell it extracts connectivity from Activ, GatPoly, Cont,
Metal1, Via1 and Metal2 with the labels on Metal1, and sorts the diffusion by
implant and well:

| diffusion | layers | what it is |
|---|---|---|
| ptap | Activ in pSD, outside NWell | ring on VSS round the n-network |
| ntap | Activ outside pSD, in NWell | ring on VDD round the p-network |
| p+ source and drain | Activ in pSD and NWell, less GatPoly | P network |
| n+ source and drain | Activ outside pSD and NWell, less GatPoly | N network |

A sensitive drain is a source or drain piece on a net other than VDD and VSS,
so a p+ drain lies on POUT or a p-side internal node (PMID) and an n+ drain on
NOUT or an n-side internal node (NMID). A net that reaches both is a
violation, as is a net with two labels. The one exception is a net that its
cell's schematic names a plain output (`plain_outputs`), which is HMERGE_1's
Y. Y is a full-swing output and is meant to carry a p+ and an n+ drain, so it
belongs to neither rail: its drains pair with no drain in the spacing rule and
may share one net. Every other net keeps the rail of its diffusion in every
cell, HMERGE_1's PMID and NMID included, and a dual-rail net with both kinds
is still a violation. The QA reads the plain outputs from the schematics of
the cells it checks and stops with an error for a cell that has none. An internal node without a label is
named by where it lies, but a Metal1 pin without a label stops the check with
an error, as do a missing or unreadable GDS.

The rules and their limits are those of the template (`doc/template.rst`):

| rule | what is measured |
|---|---|
| sensitive_spacing | least distance from any p+ drain to any n+ drain |
| ring_open | every device lies in a hole of a closed ring of the other implant, and every ring has a hole |
| ring_width | width of every ring segment |
| ring_contact, ring_supply | every ring piece of a cell has a contact and lies on VSS (ptap) or VDD (ntap) |
| ring_gate_end_gap | device Activ to a ring edge that faces it across the top or bottom, since every gate runs vertically (gate_orientation checks that) |
| ring_side_gap | device Activ to a ring edge that faces it from the side |
| ring_overlap | device Activ that touches a ring |
| ring_to_ring | ptap ring to ntap ring |

The check runs over each cell alone, over every ordered pair of cells side by
side in each of the four flip pairs (R0 or MY for each), with the right-hand
cell also placed in the flipped rows that share the VDD and the VSS rail, and
over the routed decode block. With the nine cells that is 334 layouts. The
flipped rows are placed at the same x as the cell below them and not at every
offset. They face the row across a shared rail with the network of that
rail's type (P beside P across VDD, N beside N across VSS), so an offset
cannot bring a P drain within 2 um of an N drain. Each
violation is printed with its layout, the placed cell, the rule and the
coordinates, then `violations = N` and `sensitive_spacing_um = X`.

signoff runs it as the `[[bench]]` hardening_qa for the spec rows
hardening_qa_violations and hardening_qa_spacing. signoff gives a command
bench a cell and takes its figures only if the command reads that cell's
extracted netlist, so the bench names HINV_1 and reads `$SIGNOFF_NETLIST` as a
second opinion: the nets on which the kit's extraction finds pmos and nmos
sources and drains must be the ones the QA found from the GDS. The bench is
marked `no_corners`, and signoff still runs it at both corners, with equal
figures. Each datasheet gives the least figure of every rule for its cell.

In the signoff run behind the committed datasheets every cell and the block
were clean, and the least figures were these (um):

| cell | sensitive spacing | ring gap across gate ends | ring gap along source and drain |
|---|---|---|---|
| HINV_1 | 3.120 | 0.500 | 0.455 |
| HINV_2 | 3.120 | 0.500 | 0.455 |
| HNAND2_1 | 3.120 | 0.500 | 0.305 |
| HNOR2_1 | 3.120 | 0.500 | 0.305 |
| HOAI21_1 | 3.120 | 0.500 | 0.305 |
| HAOI21_1 | 3.120 | 0.500 | 0.305 |
| HSPLIT_1 | 3.120 | 0.500 | 0.455 |
| HMERGE_1 | 3.120 | 0.500 | 0.455 |
| decode block | 3.120 | 0.500 | 0.305 |

Rings are 0.36 um wide and 1.40 um apart everywhere. In every cell the
spacing is the 3.12 um between the p-strip's bottom edge (6.81 um) and the
n-strip's top edge (3.69 um), where the POUT and NOUT drains sit one above the
other. In the run at 6e1e067 the check took 0.4 to 0.7 s for the nine cells,
1.1 s for the 324 pair layouts and 0.6 to 0.9 s for the block at each corner (the
times in `qa.json` in the bench's folder).

`make qa-trial` runs the same check on the lclayout trial cells of
`build/trial` with the fallback's HTAP_1. All five were clean at 8668d1a,
with least spacings of 3.70 um in HINV_1, 4.28 um in HINV_2, 3.31 um in
HNAND2_1, 4.56 um in HNOR2_1 and 3.84 um in HAOI21_1 (in pairs), and so was
lclayout's HOAI21_1 (4.28 um) in the same check at 2600699, so the QA is not
what keeps them from the library.

The planted fault guard_ring_pulled_in (`tests/faults/guard_ring_pulled_in.patch`)
moves the left side segment of HINV_1's ptap ring to 0.24 um from the
n-strip. The kit's DRC passes the patched cell (`signoff run --only drc` on a
scratch copy at 2508305), and the QA counts 129 violations in signoff's
faults check in the run at 8668d1a, every one of them that gap (0.240 um
against 0.30 um) in HINV_1 alone, in its pairs and flips.

## Sign-off

Sign-off is the `signoff` command installed on the machine; the project needs
it and configures it in `signoff/wolmark.toml`. Only a run whose last line is
SIGNOFF PASS is signed off. Until then, every unmet item is a row of
`signoff/pending`, which CI prints after each run. `signoff/wolmark.limits.toml`
and `signoff/pending` are locked copies of the specification's files. The
limits are never edited, and pending rows are only dropped or narrowed as items
are met (or added with a reason starting with 'tool:').

CI runs `.ci/run`, which installs what it uses, runs `make test` and prints the
pending list.

### Planted faults

signoff's faults check plants each `[[fault]]` of `signoff/wolmark.toml` in a
copy of the project, rebuilds what the patch touches, and requires the named
check to fail where it passes without the patch.

| fault | patch | must fail | why |
|---|---|---|---|
| weak_feedback_deleted | removes M2, HINV_1's weak p-device, from its schematic and fallback layout | spec row hinv_1_recovery | nothing pulls POUT down once M1 is off, so the chain sits outside its band before any strike |
| guard_ring_pulled_in | moves the left side segment of HINV_1's ptap ring to 0.24 um from the n-strip | spec row hardening_qa_violations | the kit's DRC passes the gap and the QA's ring_side_gap rule (0.30 um) does not (see Hardening QA) |
| hoai21_1_pin_nin_swap | swaps the gates of HOAI21_1's M1 and M6, so PA1 drives the n-device of A1 and NA1 the p-device | logic of HOAI21_1 | the driver's P levels reach an n-gate (below) |

The swap is planted in the schematic, from which the fallback also draws the
layout, so the CDL and the GDS change together and LVS still matches. The
pins keep their rails, so signoff's logic check drives PA1 with the P rail's
levels and NA1 with the N rail's. With A1 = A2 = 0 and B1 = 1, PA1's low
level (0.99 V) turns the swapped n-device partly on, and NOUT's high level
falls below the lowest 1 of the level table (VDD - 1.2 V).
`tests/test_faults.py` applies the patch to a copy of `cells/`, checks that
exactly the two gate connections change, and runs that state on the
schematic cells at both CI corners. NOUT stands at 2.58 V clean and 1.27 V
swapped at typ_3p30V_25C, and at 2.28 and 1.08 V at slow_3p00V_125C, against
lowest 1 levels of 2.1 and 1.8 V. The characteriser would refuse the swapped
cell as a receiver too, but the fault's build stops before characterisation.
In the `signoff run` at 8668d1a the faults check caught all three. At
typ_3p30V_25C the logic check read NOUT at 1.268 V where the model says 1
(at least 2.1 V), and with A1 = 1, A2 = 0 and B1 = 1 the swapped p-device,
its gate at NA1's high level of 2.61 V, held POUT at 1.694 V where the model
says 0 (at most 1.6 V).

## Listed misses

These test cases fail and stay in, so CI does not fail on them: the pytest
cases are marked as expected failures, and a signoff row keeps its row in
`signoff/pending`. A row can also name a weakness that we found in a file
we can't change, with what we do about it.

| test | what misses | why |
|---|---|---|
| `tests/test_static_current.py`, Liberty leakage of HINV_1 against the driven cell, inputs low, at both corners | 0.1187 uA from Liberty against 0.1274 uA with an HINV_1 driver at typ_3p30V_25C (6.9 %, bar 5 %), and 0.1488 against 0.1572 uA at slow_3p00V_125C (5.3 %) | the driver leaves NIN at 9.6 mV (typ) and 10.9 mV (slow) where the level table says 0 V, and M4's subthreshold current follows it |
| `tests/test_sta_chain.py`, inputs falling at 4 ns slew | STA 1.880 ns against 1.632 ns simulated at the fourth stage's POUT (+15.2 %, bar 10 %) | every arc is characterised with both pins of a pair moving together, but further down the chain the pair arrives skewed, and the later pin finds the other strong device already off |
| `tests/test_sta_chain.py`, a chain whose last edge came one settle window earlier, inputs falling | STA 1.424 ns against 1.271 ns simulated at the fourth stage's POUT (+12.0 %); with the inputs rising the same chain is within the bar (+9.5 % at NOUT) | the chain starts from the levels that 200 ns leaves, which swing less than the DC drive levels of the tables |
| `tests/test_sta_chain.py`, two HINV_1 into HMERGE_1 with Y's own capacitance taken off the set load | STA reads 12 to 19 % early at Y (typ_3p30V_25C -14.1 % and -19.1 %, slow_3p00V_125C -12.0 % and -12.5 %, bar 10 %). With the load set to 10 fF, to which OpenSTA adds Y's own 6.5 fF, every case is within the bar (0.4 to 9.1 % early) | OpenSTA counts a three-state output's Liberty capacitance, which Liberty must give, as load on its own net, although the extracted drains on Y are already in the tables. Without that extra load the Y stage reads early, because the driver's weak edge has a slow tail that a straight ramp of the same 20 to 80 % slew lacks. Here STA errs on the fast side |
| `tests/test_sta_chain.py`, the merge path check on a Liberty copy with PIN's and NIN's arcs swapped | the path to Y still runs through the later pin, so the check passes the copy | OpenSTA times Y through disable arcs too, and in the copy the later pin's disable arc stands where its enable arc was. The report names the pins of a path, not the arcs. Copies with either pin's arcs removed do fail the check |
| `tests/test_decode_block.py`, decode testbench on a pair crossed between u_sel_b2 and u_high4 | no output differs on any legal, split or struck vector | u_sel_b2 is the HSPLIT_1 of SEL[2], and a strike only ever leaves its pair with POUT high and NOUT low. Crossed, that reaches u_high4 with PA low and NA high, which turns on both strong networks there, and u_on_b4 holds the split that u_high4 then gives. The crossing moves the hold one gate later, and no output moves. The rail check fails on the same copy, and so does the directed split case of u_sel_b2's pair in both senses (32 misses each of the 64 vectors, with SEL[1] low) |
| signoff spec row hnor2_1_recovery (bench seu_hnor2_1) | judged against the library band, 2 of 108 strikes unrecovered at each corner, both in state PA=0 PB=1: 10 fC on PMID, with and without 10 fF on both outputs. From 20 ns after the strike PMID stands up to 23 mV above the library's VIL_P at typ_3p30V_25C (1.929 to 1.945 V against 1.922 V, set by HNAND2_1's A pair) and up to 54 mV at slow_3p00V_125C (1.804 to 1.825 V against 1.771 V). No output of the chain leaves its band in these strikes, and none propagates. Critical charge: PMID below 1 fC at both corners; POUT and NOUT upset at no charge | PMID is joined to POUT through the strong device of PA, whose gate sits at the P rail's low level, so PMID rests about a threshold above it and follows POUT's slow subthreshold return after a strike. Against HNOR2_1's own band (VIL_P 2.025 V at typ, 1.868 V at slow) PMID would be inside. The library band is tighter because PMID's value matters to every gate that POUT drives, and HINV_1 and HNAND2_1 read it in the decode block. No point of the ratio study's grid (beta_P 5 to 8, beta_N 2 to 5) clears PMID; the chosen 7/4 leaves the fewest unrecovered strikes once extracted, against 5 and 13 (by up to 102 and 129 mV) at the 5/5 drawn before (doc/ratio_study.rst). Figures from the `signoff run` at 8668d1a, repeated in the run at 6e1e067 behind the committed datasheets; the row stays in `signoff/pending` |
| signoff spec row hoai21_1_recovery (bench seu_hoai21_1) | judged against the library band, 4 of 288 strikes unrecovered at typ_3p30V_25C and 14 of 288 at slow_3p00V_125C, all in state A1=1 A2=0 B1=1. At typ_3p30V_25C they are 10 fC on PMID, and with 40 fF on both outputs 10 and 100 fC on PMID and 100 fC on POUT. At slow_3p00V_125C they are every charge from 10 fC on PMID and from 100 fC on POUT, with and without 40 fF. From 20 ns after the strike PMID stands up to 25 mV above VIL_P at typ_3p30V_25C (1.915 to 1.946 V against 1.922 V) and up to 65 mV at slow_3p00V_125C (1.777 to 1.836 V against 1.771 V). No output of the chain leaves its band, and none propagates. Critical charge: PMID below 1 fC at both corners, POUT 55.2 fC (typ_3p30V_25C, 40 fF) and 11.2 fC (slow_3p00V_125C, no load); NOUT and NMID upset at no charge | A1's device, between VDD and PMID, is off, and PMID joins the low POUT through A2's device, whose gate sits at the P rail's low level. So PMID rests about a threshold above that level and follows POUT's slow return after a strike, as HNOR2_1's PMID does. Against HOAI21_1's own band (VIL_P 2.108 V at typ_3p30V_25C, 1.942 V at slow_3p00V_125C) PMID would be inside. Figures from the `signoff run` at 8668d1a, repeated in the run at 6e1e067 behind the committed datasheets; the row stays in `signoff/pending` |
| signoff spec row haoi21_1_recovery (bench seu_haoi21_1) | judged against the library band, 3 of 288 strikes unrecovered at typ_3p30V_25C and 14 of 288 at slow_3p00V_125C, all in state A1=1 A2=1 B1=0. At typ_3p30V_25C they are 10 fC on PMID with and without 40 fF on both outputs, and 100 fC on POUT with 40 fF. At slow_3p00V_125C they are every charge from 10 fC on PMID and from 100 fC on POUT, with and without 40 fF. From 20 ns after the strike PMID stands up to 57 mV above VIL_P at typ_3p30V_25C (1.910 to 1.979 V against 1.922 V) and up to 97 mV at slow_3p00V_125C (1.804 to 1.868 V against 1.771 V). No output of the chain leaves its band, and none propagates. Critical charge: PMID below 1 fC at both corners, POUT 57.7 fC (typ_3p30V_25C, 40 fF) and 10.8 fC (slow_3p00V_125C, no load); NOUT and NMID upset at no charge | both A devices, between VDD and PMID, are off, and PMID joins the low POUT through B1's device, whose gate sits at the P rail's low level, as in HOAI21_1. Against HAOI21_1's own band (VIL_P 2.108 V at typ_3p30V_25C, 1.942 V at slow_3p00V_125C) PMID would be inside. With B1's device at VDD instead (the `signoff run` at e1cd320) three states had this node, and 12 and 37 strikes missed. Figures from the `signoff run` at 8668d1a, repeated in the run at 6e1e067 behind the committed datasheets; the row stays in `signoff/pending` |
| `tests/test_three_state_reference.py`, HMERGE_1's Y held high while a strike on its HINV_1 driver's POUT splits the pair, at both corners | at typ_3p30V_25C Y strays 197.2 mV against a step of 166.3 mV and a bound of 36 uV, and droops 13.06 mV in 10 ns against the same bound. At slow_3p00V_125C it strays 167.9 mV against 132.1 mV and 0.67 mV, and droops 9.03 mV against 0.67 mV | the static run splits the pair with NIN at 0 V. Behind an HINV_1 the strike on POUT turns on the driver's weak n-device, which lifts its NOUT, HMERGE_1's NIN, to 0.21 V (typ_3p30V_25C) and 0.19 V (slow_3p00V_125C). NIN's rise couples Y further up, and M3 then pulls Y down. The same deck run once with HMERGE_1's NIN tied to VSS gave a step of 143.0 mV and a droop of 8.6 uV at typ_3p30V_25C, inside both figures |
| the kit's LU.d and LU.d1 (`sg13g2_maximal.drc` under PDK_ROOT, run by signoff's drc), a file we can't change | a cell whose inner ring segments are out of reach of every tie contact passes when its gate contacts sit within 0.21 um of a ring: HOAI21_1 drawn without the inner ties passes both rules, and fails both on the middle 1.2 um of each inner segment once its gate contacts are deleted (the deck run alone on copies of the fallback's GDS drawn before the post-pass added the inner ties) | the deck grows the tie reach from every Cont in 0.21 um steps inside Activ, gate contacts included, and a gate contact 0.20 um from the ptap segment seeds it. We don't rely on it: the post-pass ties every inner segment that the rail contacts leave out of reach (`doc/template.rst`, Generators) |
| signoff spec row hmerge_1_y_critical_charge (bench seu_hmerge_1) | with 10 fF on Y, Y pulled down with Y high upsets at 93.8 fC at typ_3p30V_25C and 65.5 fC at slow_3p00V_125C, and pulled up with Y low at 124 and 85.0 fC, against the 10 pC bar. Figures from the `signoff run` at 6e1e067; the row stays in `signoff/pending` | Y is HMERGE_1's plain output, with a p+ and an n+ drain and nothing to hold it but its own stack, so it is as soft as a plain gate's output. The sizings tried and what reaching 10 pC would take are in `doc/merge_sizing.rst` |
| HMERGE_1's Verilog model in the state PIN low with NIN high | the model drives Y low there, and the transistors leave Y floating, since each stack then has one device off | the state is not legal (it needs two strikes), so signoff's logic check does not run it, and Liberty's three_state, like the model, names only the split that one strike leaves (PIN high, NIN low). A netlist that crosses a pair into HMERGE_1 is caught by the decode block's rail check (`tests/faults/decode_crossed_merge.patch`). The testbench flags it too, but only because the model drives Y in this state |
| `tests/test_static_current.py`, static current of HNAND2_1 at mos_ff 3.6 V -40 C with the states run in the opposite order | inputs all low 0.185 against 0.827 uA, PB and NB high 0.284 against 0.824 uA, PA and NA high 0.267 against 0.861 uA; inputs all high agree (16.3 uA) (bar 5 %) | each op starts from the last solution, and a reduced-swing low level sits where currents of a few fA balance, far below ngspice's abstol of 1 pA, so it can stay where the state before left it. The datasheets therefore give the supply current 10 us and 1 ms after a driven edge, from a transient with abstol at 1 fA, which `tests/test_static_current.py` compares with a second simulation (`tests/cases/hnand2_1_static.sp`) |
| `tests/test_static_current.py`, HNAND2_1's static current 1 ms after the edge at mos_ff 3.6 V -40 C, inputs all high, against a second simulation | 1.135 uA from the characteriser against 12.8 uA from `tests/cases/hnand2_1_static.sp`; at 10 us the two agree (16.28 against 16.43 uA) | by 1 ms POUT has crept to 0.714 V in the characteriser's run, where M4 is nearly off, and stays at 1.12 V in the hand deck. The creep runs on currents of a few fA, so either run can land on either side. The ratio study therefore chooses on the 10 us figure, and the datasheet's 1 ms figure for this state is not a bound |

STA is no bound in a real chain. It reads late where a chain starts from the
levels that the window leaves, as in the misses above. It reads early where
a stage's P input falls only to the level that a driving gate's POUT reaches
within the window, above the tables' 0.99 V. A path through the decode block
can read early too. HMERGE_1's Y stage is the exception when its own
capacitance is kept off the load, and with it on, as OpenSTA reads the
Liberty, the chain is within 10 %.

## Layout

| path | holds |
|---|---|
| wolmark/ | template, corners, schematic loader, ngspice runner (`spice.py`: deck header, runs, retries of stopped transients, wrdata reader), characteriser, strike bench, ratio study, hardening QA, view writers |
| cells/ | one schematic module per cell |
| tech/ | lclayout technology file, post-pass, fallback generator |
| lef/, lib/, verilog/ | committed generated views |
| block/decode/ | decode block: netlist, reference, testbench, OpenROAD scripts (place and route, routed loads), GDS merge |
| benches/ | strike and ratio bench entry points, and in studies/ the study decks and scripts (load strike, output levels, strike step limits, max load, the ratio study and the extraction of its tied points, the merge sizing study) |
| signoff/ | sign-off configuration, locked limits and pending list |
| doc/ | template, placement, ratio study, merge sizing study, design review, datasheets |
| tests/ | pytest; tests/cases/ our own inputs, tests/fixtures/ files from elsewhere, tests/faults/ planted-fault patches |
