"""Strong/weak ratio study on HINV_1 chains, after the first paper's Sections 3 to 6."""

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, replace
from fractions import Fraction
from pathlib import Path

from wolmark import bands, characterise, corners, schematic, seu, spice, template
from wolmark.characterise import CharacterisationError

MODULE = "wolmark.ratio"
CELL = "HINV_1"

# the paper's fifteen ratios, 1/8 to 8/1
BETAS = tuple(Fraction(1, n) for n in range(8, 1, -1)) + tuple(Fraction(n) for n in range(1, 9))

# both devices of each pair scaled down together at the chosen ratios
FLOOR_WEAK_LENGTHS = (0.70, 1.4, 2.8)

# The grid on which the central cells' strike benches run (finding 26 of the design review)
GRID_BETA_P = (5, 6, 7, 8)
GRID_BETA_N = (2, 3, 4, 5)
CENTRAL = ("HINV_1", "HNAND2_1", "HNOR2_1")

# Junction areas as if every diffusion were a contacted end of the template (0.34 um long),
# since the schematic chain has no layout.
DIFFUSION_LENGTH = 0.34

# strikes, clamped as in the strike benches
GLITCH_S = 1e-9
RECOVERY_S = seu.FLAT_S
STRIKE_A = seu.FLAT_A
# the 10 ns strike again with the largest load of the Liberty tables on both struck outputs
LOADED_F = characterise.LOADS_FF[-1] * 1e-15
GLITCH_AFTER_NS = 30.0
RECOVERY_AFTER_NS = 100.0
STRIKE_STEP_NS = 0.05

# pair delay: a chain of six, every output carrying four inputs
STAGES = 6
FANOUT = 4
EDGE_S = 50e-12
FIRST_EDGE_NS = 2.0
SECOND_EDGE_NS = 100.0
PAIR_STOP_NS = 200.0
PAIR_STEP_NS = 0.1
PAIR_FROM, PAIR_TO = 3, 5

SWEEP_STEP_V = seu.SWEEP_STEP_V
OPTIONS = seu.OPTIONS


class RatioError(RuntimeError):
    pass


# Sizes

Pair = template.Pair


def pair_for(beta, weak_length=template.WEAK_LENGTH_MAX):
    try:
        return template.pair_for(beta, weak_length)
    except ValueError as error:
        raise RatioError(str(error)) from None


def label(beta):
    if Fraction(beta) not in BETAS:
        return f"{float(beta):.2f}"
    beta = Fraction(beta)
    return str(beta.numerator) if beta.denominator == 1 else f"{beta.numerator}/{beta.denominator}"


@dataclass(frozen=True)
class Point:
    """One sizing of HINV_1: p holds M1 over M2 (beta_P), n holds M4 over M3 (beta_N)."""

    sweep: str
    beta_p: Fraction
    beta_n: Fraction
    p: Pair
    n: Pair

    @property
    def name(self):
        if self.sweep == "provisional":
            return self.sweep
        slug = f"{self.sweep}_p{label(self.beta_p)}_n{label(self.beta_n)}".replace("/", "over")
        if self.sweep in ("floor", "long_m3"):
            slug += f"_l{self.n.weak_length:g}".replace(".", "p")
        return slug

    @property
    def past_bound(self):
        return self.p.past_bound or self.n.past_bound


def point(sweep, beta_p, beta_n, weak_length=template.WEAK_LENGTH_MAX):
    return Point(sweep, Fraction(beta_p), Fraction(beta_n), pair_for(beta_p, weak_length), pair_for(beta_n, weak_length))


# the sizes that the cells had before the study, for comparison
PROVISIONAL = template.Pair(1.0, template.STRONG_LENGTH, 0.30, template.WEAK_LENGTH_MAX)


def provisional():
    return Point("provisional", Fraction(PROVISIONAL.beta), Fraction(PROVISIONAL.beta), PROVISIONAL, PROVISIONAL)


def equal_sweep():
    return [point("equal", beta, beta) for beta in BETAS]


def beta_n_sweep(beta_p):
    return [point("beta_n", beta_p, beta) for beta in BETAS]


def floor_points(beta_p, beta_n):
    return [point("floor", beta_p, beta_n, length) for length in FLOOR_WEAK_LENGTHS]


def long_m3_points(beta_p, beta_n):
    """The chosen sizes with M3 alone made longer, as in the plan's probe, past the bound."""
    p, n = pair_for(beta_p), pair_for(beta_n)
    found = []
    for length in FLOOR_WEAK_LENGTHS[1:]:
        longer = template.Pair(n.strong_width, n.strong_length, n.weak_width, length)
        found.append(Point("long_m3", Fraction(beta_p), Fraction(longer.beta).limit_denominator(1000), p, longer))
    return found


def grid_points():
    return [point("grid", beta_p, beta_n) for beta_p in GRID_BETA_P for beta_n in GRID_BETA_N]


def drawable(pair, height=template.ROWS.active_height):
    """Whether a two-high stack (or HINV_2) of the strong device, twice as wide, fits its network."""
    return 2 * pair.strong_width <= height + 1e-9


# Netlist

def device(name, kind, drain, gate, source, body, width, length):
    area = width * DIFFUSION_LENGTH
    perimeter = 2 * (width + DIFFUSION_LENGTH)
    return (f"X{name} {drain} {gate} {source} {body} {schematic.MODELS[kind]} w={width:.4g}u l={length:.4g}u "
            f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u")


def sized_cell(cell, p, n):
    """A copy of a schematic with its strong and weak devices at the pairs p (p-devices) and
    n (n-devices). A strong device keeps its multiple of the drawn strong width, so a two-high
    stack stays twice as wide."""
    drawn = {"pmos": template.pair_for(template.BETA_P), "nmos": template.pair_for(template.BETA_N)}
    wanted = {"pmos": p, "nmos": n}
    devices = []
    for part in cell.devices:
        old, new = drawn[part.kind], wanted[part.kind]
        if part.role == "strong":
            multiple = part.width / old.strong_width
            if abs(multiple - round(multiple)) > 1e-6 or abs(part.length - old.strong_length) > 1e-9:
                raise RatioError(f"{cell.name} {part.name}: {part.width:g}/{part.length:g} um is no whole "
                                 f"multiple of the strong device {old.strong_width:g}/{old.strong_length:g} um")
            part = replace(part, width=round(round(multiple) * new.strong_width, 4), length=new.strong_length)
        elif part.role == "weak":
            if abs(part.width - old.weak_width) > 1e-9 or abs(part.length - old.weak_length) > 1e-9:
                raise RatioError(f"{cell.name} {part.name}: {part.width:g}/{part.length:g} um is not the weak "
                                 f"device {old.weak_width:g}/{old.weak_length:g} um")
            part = replace(part, width=new.weak_width, length=new.weak_length)
        devices.append(part)
    return replace(cell, devices=devices)


def subckt_lines(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.port_names)}"]
    for part in cell.devices:
        lines.append(device(part.name, part.kind, part.drain, part.gate, part.source, part.body, part.width,
                            part.length))
    return lines + [f".ends {cell.name}"]


def netlist_text(sized):
    """The central cells at the sizes of one point, with the devices of their schematics."""
    lines = [f"* {', '.join(CENTRAL)} at beta_P {label(sized.beta_p)} and beta_N {label(sized.beta_n)} ({sized.name})"]
    for name in CENTRAL:
        lines += subckt_lines(sized_cell(schematic.load(name), sized.p, sized.n))
    return "\n".join(lines + [""])


# Reading ngspice

def read_table(path, scale, names):
    """Scale and named columns of a wrdata file, with at least three rows."""
    try:
        found, columns = spice.read_columns(path, scale, names)
    except spice.SpiceError as error:
        raise RatioError(str(error)) from None
    if len(found) < 3:
        raise RatioError(f"{path}: {len(found)} points")
    return found, columns


def simulate(deck, folder, stem):
    try:
        return spice.run(deck, folder, stem)
    except spice.SpiceError as error:
        raise RatioError(str(error)) from None


# DC transfer

def largest_gain(inputs, outputs):
    """Largest small-signal gain of a transfer and the input at which it falls."""
    best, where = 0.0, None
    for index in range(1, len(inputs)):
        slope = abs((outputs[index] - outputs[index - 1]) / (inputs[index] - inputs[index - 1]))
        if slope > best:
            best, where = slope, (inputs[index] + inputs[index - 1]) / 2
    return best, where


def transfer_figures(sweep, first, second):
    """Gain, band, levels and noise margins of each rail.

    first holds the POUT and NOUT transfers of the swept gate and second those of the gate it
    drives, whose ends are the levels the chain settles at.
    """
    found = {}
    for rail, net in (("P", "POUT"), ("N", "NOUT")):
        gain, bias = largest_gain(sweep, first[net])
        points = bands.slope_points(sweep, first[net])
        # the second gate is low while the swept input is low
        low, high = second[net][0], second[net][-1]
        entry = {"gain": gain, "gain_at_v": bias, "low_v": low, "high_v": high,
                 "vil_v": None, "vih_v": None, "nm_low_v": None, "nm_high_v": None}
        if points:
            entry |= {"vil_v": points[0], "vih_v": points[1], "nm_low_v": points[0] - low, "nm_high_v": high - points[1]}
        found[rail] = entry
    return found


def least_margin(rails, key):
    """Least of one noise margin over the rails, or None where a rail has no band."""
    values = [rails[rail][key] for rail in ("P", "N")]
    return None if any(value is None for value in values) else min(values)


# Strikes

@dataclass(frozen=True)
class StrikeCase:
    kind: str
    bits: tuple
    target: seu.Target

    @property
    def width_s(self):
        return GLITCH_S if self.kind == "glitch" else RECOVERY_S

    @property
    def load_f(self):
        return LOADED_F if self.kind == "loaded" else 0.0

    @property
    def end_ns(self):
        return seu.STRIKE_NS + (2 * seu.FLAT_EDGE_S + self.width_s) * 1e9

    @property
    def stop_ns(self):
        return self.end_ns + (GLITCH_AFTER_NS if self.kind == "glitch" else RECOVERY_AFTER_NS)


WATCHED = ("g1_pout", "g1_nout", "g2_pout", "g2_nout", "g3_pout", "g3_nout")


def strike_cases(chain):
    return [StrikeCase(kind, bits, target) for kind in ("glitch", "recovery", "loaded")
            for bits in chain.states for target in chain.targets]


def case_lines(chain, number, case, vdd, step_ns=STRIKE_STEP_NS):
    lines = [f"alter vlead = {vdd * seu.lead_for(chain.cell, case.bits[0], chain.side):g}"]
    lines += [f"alter cload_{net} = {case.load_f:g}" for net in ("pout", "nout")]
    for other in chain.targets:
        current = STRIKE_A if other == case.target else 0
        lines.append(f"alter @iexp_{other.key}[exp] = [ {seu.exp_values(0)} ]")
        lines.append(f"alter @iflat_{other.key}[pulse] = [ {seu.flat_values(current, case.width_s)} ]")
    lines += [f"echo start {number}", f"tran {step_ns / 10:g}n {case.stop_ns:g}n 0 {step_ns:g}n", f"echo case {number}",
              f"wrdata case{number}.txt {' '.join(f'v({name})' for name in WATCHED)}"]
    return lines


def glitch(times, waves, case, chain, rails):
    """Excursion of each output of the driven gate from its level before the strike, and its
    margin to the noise margin of its rail and state."""
    expected = chain.expected(case.bits)
    found = []
    for name in ("g3_pout", "g3_nout"):
        rail = "P" if name.endswith("pout") else "N"
        state = expected[name]
        values = waves[f"v({name})"]
        before = spice.at_time(times, values, seu.STRIKE_NS)
        after = [value for at, value in zip(times, values) if at >= seu.STRIKE_NS]
        excursion = max(after) - before if state == 0 else before - min(after)
        margin = rails[rail]["nm_low_v" if state == 0 else "nm_high_v"]
        found.append({"next": name, "next_state": state, "glitch_v": excursion,
                      "margin_v": None if margin is None else margin - excursion})
    return found


def recovery_time(times, waves, case, chain, chain_bands):
    """Time from the strike's end until every output of the three gates is back inside the
    band of its state for good, in ns; 0 where none left it, None where one is still out."""
    expected = chain.expected(case.bits)
    latest = 0.0
    for name in WATCHED:
        band = chain_bands["P" if name.endswith("pout") else "N"]
        state = expected[name]
        values = waves[f"v({name})"]
        inside = [(value < band.low) if state == 0 else (value > band.high) for value in values]
        if not inside[-1]:
            return None
        for index in range(len(times) - 1, 0, -1):
            if not inside[index - 1]:
                if times[index] > case.end_ns:
                    latest = max(latest, times[index] - case.end_ns)
                break
    return latest


def rest_lines(stack_width):
    """A p-side series node as HNOR2_1's PMID with PA low and PB high: the upper device of a
    two-high stack off, the lower one's gate and drain at the P rail's low level, which a
    copy of the gate driven as the first one gives."""
    size = f"w={stack_width:.4g}u l={template.STRONG_LENGTH:g}u"
    return ["xrest lead lead rest_pout rest_nout vdd vss HINV_1",
            f"xrest_off rest vdd vdd vdd {schematic.MODELS['pmos']} {size}",
            f"xrest_on rest_pout rest_pout rest vdd {schematic.MODELS['pmos']} {size}"]


def run_chain(header, netlist, folder, stack_width):
    """DC transfer, the 1 ns glitch and the 10 ns recovery, unloaded and loaded, of an HINV_1
    chain at one corner, and the rest of a p-side series node of stack_width um."""
    chain = seu.Chain(schematic.load(CELL))
    header, folder = Path(header), Path(folder)
    if not header.is_file():
        raise RatioError(f"{header}: no model header")
    try:
        netlist = spice.check_netlist(chain.cell, netlist)
    except spice.SpiceError as error:
        raise RatioError(str(error)) from None
    vdd = seu.supply(header)
    circuit = chain.circuit(header.resolve(), Path(netlist).resolve(), vdd) + rest_lines(stack_width)
    cases = strike_cases(chain)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    deck = circuit + control + [f"dc vlead 0 {vdd:g} {SWEEP_STEP_V:g}",
                                f"wrdata transfer.txt {' '.join(TRANSFER)}"]
    for number, case in enumerate(cases):
        deck += case_lines(chain, number, case, vdd)
    log = spice.simulate(deck + ["quit", ".endc", ".end"], folder, "chain")
    stopped = spice.stopped_cases(log, folder / "chain.log")

    # a transient stopped on 'timestep too small' is run again alone with shorter steps
    def deck_for(numbers, step):
        deck = list(circuit) + control
        for number in numbers:
            deck += case_lines(chain, number, cases[number], vdd, step)
        return deck

    rounds, stopped = spice.run_again(stopped, deck_for, folder, "chain")
    retried = [{"case": number, "step_ns": step} for step, done, _, _ in rounds for number in done]
    if stopped:
        raise RatioError(f"{folder}: case {stopped[0]} stops on an ngspice error at a "
                         f"{spice.RETRY_STEPS_NS[-1]:g} ns step limit too")
    return chain_figures(chain, cases, folder) | {"retried": retried}


TRANSFER = ("v(g1_pout)", "v(g1_nout)", "v(g2_pout)", "v(g2_nout)", "v(rest)")


def chain_figures(chain, cases, folder):
    sweep, columns = read_table(folder / "transfer.txt", "v-sweep", TRANSFER)
    rails = transfer_figures(sweep, {"POUT": columns["v(g1_pout)"], "NOUT": columns["v(g1_nout)"]},
                             {"POUT": columns["v(g2_pout)"], "NOUT": columns["v(g2_nout)"]})
    chain_bands = {rail: bands.Band(rails[rail]["vil_v"], rails[rail]["vih_v"])
                   if rails[rail]["vil_v"] is not None else None for rail in rails}
    glitches, recoveries, loaded = [], [], []
    for number, case in enumerate(cases):
        times, waves = read_table(folder / f"case{number}.txt", "time", [f"v({name})" for name in WATCHED])
        times = [value * 1e9 for value in times]
        if times[-1] < case.stop_ns * 0.9999:
            raise RatioError(f"{folder / f'case{number}.txt'}: the run stops at {times[-1]:.4g} ns")
        where = {"state": case.bits[0], "node": case.target.net, "sense": case.target.sense}
        if case.kind == "glitch":
            glitches += [where | entry for entry in glitch(times, waves, case, chain, rails)]
        elif None not in chain_bands.values():
            found = where | {"recovery_ns": recovery_time(times, waves, case, chain, chain_bands)}
            (recoveries if case.kind == "recovery" else loaded).append(found)
    margins = [entry["margin_v"] for entry in glitches]
    figures = {"rails": rails, "gain": min(rails[rail]["gain"] for rail in rails),
               "nm_low_v": least_margin(rails, "nm_low_v"), "nm_high_v": least_margin(rails, "nm_high_v"),
               "glitches": glitches,
               "glitch_margin_v": None if None in margins else min(margins),
               "recoveries": recoveries, "loaded_recoveries": loaded,
               # with the swept input high the copy's POUT is low, as PA is
               "series_rest_v": columns["v(rest)"][-1]}
    for key, entries in (("recovery_ns", recoveries), ("loaded_recovery_ns", loaded)):
        times = [entry["recovery_ns"] for entry in entries]
        figures[key] = None if not times or None in times else max(times)
    return figures


# Pair delay

def pair_deck(name, corner, netlist):
    lines = [f"* pair delay of {CELL} at a fanout of {FANOUT} ({name})",
             *spice.header(corners.model_lines(corner), [Path(netlist).resolve()], OPTIONS),
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0",
             f"vin in 0 pulse(0 {corner.vdd:g} {FIRST_EDGE_NS:g}n {EDGE_S:g} {EDGE_S:g} "
             f"{SECOND_EDGE_NS - FIRST_EDGE_NS:g}n 1)"]
    inputs = ("in", "in")
    for stage in range(1, STAGES + 1):
        outputs = (f"s{stage}p", f"s{stage}n")
        lines.append(f"xs{stage} {inputs[0]} {inputs[1]} {outputs[0]} {outputs[1]} vdd vss {CELL}")
        for extra in range(1, FANOUT):
            lines.append(f"xs{stage}_load{extra} {outputs[0]} {outputs[1]} s{stage}_load{extra}p "
                         f"s{stage}_load{extra}n vdd vss {CELL}")
        inputs = outputs
    watched = [f"v(s{stage}{rail})" for stage in (PAIR_FROM, PAIR_TO) for rail in ("p", "n")]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {PAIR_STEP_NS / 10:g}n {PAIR_STOP_NS:g}n 0 {PAIR_STEP_NS:g}n",
              f"wrdata pair.txt {' '.join(watched)}", "quit", ".endc", ".end"]
    return lines, watched


def pair_delays(times, waves, middles):
    """The four pair delays (each rail, after each input edge), in ns, from the midpoint of
    each rail's swing at one stage to the same crossing two stages on."""
    found = {}
    for rail, middle in middles.items():
        # an odd stage falls after the input rises
        for edge, start, rising in (("rise", FIRST_EDGE_NS, False), ("fall", SECOND_EDGE_NS, True)):
            marks = []
            for stage in (PAIR_FROM, PAIR_TO):
                values = waves[f"v(s{stage}{rail.lower()})"]
                mark = spice.crossing(times, values, middle, rising, start)
                if mark is None or (edge == "rise" and mark >= SECOND_EDGE_NS):
                    raise RatioError(f"stage {stage} {rail}OUT does not cross {middle:.3f} V after the input's {edge}")
                marks.append(mark)
            found[f"{rail}_{edge}"] = marks[1] - marks[0]
    return found


def run_pair(name, corner, netlist, rails, folder):
    deck, watched = pair_deck(name, corner, netlist)
    simulate(deck, folder, "pair")
    times, waves = read_table(folder / "pair.txt", "time", watched)
    times = [value * 1e9 for value in times]
    if times[-1] < PAIR_STOP_NS * 0.9999:
        raise RatioError(f"{folder / 'pair.txt'}: the run stops at {times[-1]:.4g} ns")
    middles = {rail: (rails[rail]["low_v"] + rails[rail]["high_v"]) / 2 for rail in ("P", "N")}
    delays = pair_delays(times, waves, middles)
    return {"middles_v": middles, "delays_ns": delays, "pair_delay_ns": max(delays.values())}


# Static current

def run_static(netlist, point_name, folder):
    cell = schematic.load(CELL)
    results = characterise.static_transient(cell, Path(netlist).resolve(), Path(netlist).resolve(),
                                            corners.POINTS[point_name], folder)
    return [{"when": entry["when"], "supply_a": entry["supply_a"], "outputs_v": entry["outputs_v"]}
            for entry in results]


# Strikes of the central cells

def library_band(netlist, name, folder):
    """The library band at one corner as the Liberty writer takes it: the tightest over the
    transfers of every input pair of the central cells, each held by HINV_1 of the same sizes."""
    transfers = {}
    for cell_name in CENTRAL:
        cell = schematic.load(cell_name)
        transfers[cell_name] = characterise.run_transfers(cell, netlist, netlist, corners.CORNERS[name],
                                                          Path(folder) / cell_name)
    try:
        found = bands.tightest(transfers)
    except bands.BandError as error:
        raise RatioError(f"{folder}: {error}") from None
    return {rail: {"vil_v": band.low, "vih_v": band.high, "vil_from": f"{low.cell} {low.pair}",
                   "vih_from": f"{high.cell} {high.pair}"} for rail, (band, low, high) in found.items()}


def bench_loads(cell):
    """The loads of the strike bench: max_capacitance as the Liberty writer states it, in farads."""
    farads = (cell.max_capacitance or characterise.LOADS_FF[-1] / 1000) * 1e-12
    return {"POUT": farads, "NOUT": farads}


def strike_record(chain, result):
    """Counts, misses and series-node levels of one strike bench run, as the grid keeps them."""
    outcomes = result["outcomes"]
    lines = seu.report_lines(chain, result)
    return {"strikes": len(outcomes), "unrecovered": sum(not outcome.recovered for outcome in outcomes),
            "propagated": sum(outcome.propagated for outcome in outcomes),
            "misses": [line for line in lines if line.startswith(("unrecovered:", "propagated:"))],
            "series": seu.series_records(chain, outcomes)}


def run_strikes(cell_name, header, netlist, band, folder):
    """The strike bench of one central cell on a sized netlist, judged against band, with the
    bench's loads and without the critical-charge bisection."""
    cell = schematic.load(cell_name)
    loads = bench_loads(cell)
    rails = {rail: bands.Band(band[rail]["vil_v"], band[rail]["vih_v"]) for rail in bands.RAILS}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = seu.run(cell, header, netlist, folder, rails, loads, bisection=False)
    chain = seu.Chain(cell, loads)
    (folder / "report.txt").write_text("\n".join(seu.report_lines(chain, result)) + "\n")
    return strike_record(chain, result) | {"loads_f": loads}


# One point

def corner_header(folder, name):
    header = folder / name / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(corners.header_lines(corners.CORNERS[name])) + "\n")
    return header


def at_corner(sized, netlist, name, folder):
    header = corner_header(folder, name)
    chain = run_chain(header, netlist, folder / name / "chain", 2 * sized.p.strong_width)
    pair = None
    if chain["rails"]["P"]["vil_v"] is not None and chain["rails"]["N"]["vil_v"] is not None:
        pair = run_pair(sized.name, corners.CORNERS[name], netlist, chain["rails"], folder / name / "pair")
    return chain | {"pair": pair}


def measure_point(sized, folder, jobs):
    """Futures of every figure of one point, each simulation in a run folder of its own."""
    folder = Path(folder) / sized.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text(sized))
    chains = {name: jobs.submit(at_corner, sized, netlist, name, folder) for name in corners.CORNERS}
    statics = {name: jobs.submit(run_static, netlist, name, folder / name / "static") for name in corners.POINTS}
    return sized, chains, statics


def point_result(sized, chains, statics):
    return {"name": sized.name, "sweep": sized.sweep, "beta_p": label(sized.beta_p), "beta_n": label(sized.beta_n),
            "p": asdict(sized.p), "n": asdict(sized.n), "past_bound": sized.past_bound,
            "drawable": drawable(sized.p) and drawable(sized.n),
            "corners": {name: future.result() for name, future in chains.items()},
            "static": {name: future.result() for name, future in statics.items()}}


def measure_grid(points, folder, jobs):
    """Every figure of the grid's points, with the strike benches of the central cells at each
    point and corner against the band rebuilt from the same sizes."""
    measured = [measure_point(sized, folder, jobs) for sized in points]
    folder = Path(folder)
    bands_at = {}
    for sized in points:
        netlist = (folder / sized.name / "cells.spice").resolve()
        for name in corners.CORNERS:
            bands_at[jobs.submit(library_band, netlist, name, folder / sized.name / name / "band")] = (sized, name)
    found, strikes = {}, {}
    for future in as_completed(bands_at):
        sized, name = bands_at[future]
        band = future.result()
        found.setdefault(sized.name, {})[name] = {"band": band}
        header = corner_header(folder / sized.name, name)
        netlist = (folder / sized.name / "cells.spice").resolve()
        for cell_name in CENTRAL:
            strikes[(sized.name, name, cell_name)] = jobs.submit(
                run_strikes, cell_name, header, netlist, band, folder / sized.name / name / "strikes" / cell_name)
    for (point_name, name, cell_name), future in strikes.items():
        found[point_name][name].setdefault("cells", {})[cell_name] = future.result()
    return [point_result(*entry) | {"strikes": {name: found[entry[0].name][name] for name in corners.CORNERS}}
            for entry in measured]


# Selection

def static_figure(result):
    """Largest supply current over the legal states at mos_ff, 3.6 V, -40 C, 10 us after the edge, in A.

    The 1 ms figure is not used: by then a low POUT has crept on currents of a few fA to
    wherever they balance, and the current can differ by orders between neighbouring points.
    """
    return max(state["supply_a"][0] for state in result["static"][corners.STATIC_WORST.name])


def pair_figure(result):
    """Pair delay at slow_3p00V_125C, in ns."""
    pair = result["corners"]["slow_3p00V_125C"]["pair"]
    return None if pair is None else pair["pair_delay_ns"]


def drop_reason(result):
    """Why a point is dropped, or None where it survives the paper's drops at both corners."""
    for step in ("dc", "glitch"):
        for name in corners.CORNERS:
            figures = result["corners"][name]
            if step == "dc":
                if figures["gain"] <= 1:
                    return f"gain {figures['gain']:.3f} at {name}"
                for key in ("nm_low_v", "nm_high_v"):
                    if figures[key] is None:
                        return f"no logic band at {name}"
                    if figures[key] < 0:
                        return f"{key.split('_')[1]} noise margin {figures[key]:.3f} V at {name}"
            elif figures["glitch_margin_v"] < 0:
                worst = min(figures["glitches"], key=lambda entry: entry["margin_v"])
                return (f"glitch {worst['glitch_v']:.3f} V against a noise margin of "
                        f"{worst['glitch_v'] + worst['margin_v']:.3f} V at {name}")
    return None


def shortfall(result):
    """Why a survivor can't be chosen, or None.

    Every 10 ns strike, with and without the largest table load, must recover within the
    window that the strike benches allow, and a p-side series node must rest below VIL_P,
    because the strike benches judge it against the P rail's band.
    """
    for name in corners.CORNERS:
        figures = result["corners"][name]
        for key, words in (("recovery_ns", ""), ("loaded_recovery_ns", f" with {LOADED_F * 1e15:g} fF")):
            if figures[key] is None or figures[key] > seu.RECOVERY_NS:
                return f"recovers in more than {seu.RECOVERY_NS:g} ns{words} at {name}"
        rest, vil = figures["series_rest_v"], figures["rails"]["P"]["vil_v"]
        if rest >= vil:
            return f"a p-side series node rests at {rest:.3f} V, above VIL_P {vil:.3f} V at {name}"
    return None


def merit(result):
    """The figure of merit of a survivor: static current times pair delay (A ns), least wins."""
    delay = pair_figure(result)
    if delay is None:
        raise RatioError(f"{result['name']}: a survivor without a pair delay")
    return static_figure(result) * delay


def candidates(results):
    """Survivors within the template's bounds that meet the conditions of shortfall."""
    return [result for result in results
            if drop_reason(result) is None and not result["past_bound"] and shortfall(result) is None]


def choose(results):
    """The candidate with the least figure of merit."""
    found = candidates(results)
    if not found:
        raise RatioError("no point survives the drops and meets the recovery and series-node conditions")
    return min(found, key=merit)


# Hardening first: the grid's choice (findings 26 and 30 of the design review)

COUNTS = ("strikes", "unrecovered", "propagated")


def strike_records(strikes, where):
    """(corner, cell, record) of every central cell at both corners, each record checked.

    A missing or garbled record fails, so that a point without its strikes never counts as
    one with none unrecovered.
    """
    if not isinstance(strikes, dict):
        raise RatioError(f"{where}: no strike records")
    found = []
    for name in corners.CORNERS:
        cells = strikes.get(name, {}).get("cells") if isinstance(strikes.get(name), dict) else None
        if not isinstance(cells, dict):
            raise RatioError(f"{where}: no strike records at {name}")
        for cell_name in CENTRAL:
            record = cells.get(cell_name)
            if not isinstance(record, dict):
                raise RatioError(f"{where}: no strike record of {cell_name} at {name}")
            for key in COUNTS:
                value = record.get(key)
                if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                    raise RatioError(f"{where}: {cell_name} at {name}: garbled {key} {value!r}")
            if record["unrecovered"] > record["strikes"] or record["propagated"] > record["strikes"]:
                raise RatioError(f"{where}: {cell_name} at {name}: more misses than the "
                                 f"{record['strikes']} strikes")
            series = record.get("series")
            if not isinstance(series, list) or not all(
                    isinstance(entry, dict) and isinstance(entry.get("margin_v"), (int, float))
                    and not isinstance(entry.get("margin_v"), bool) and math.isfinite(entry["margin_v"])
                    for entry in series):
                raise RatioError(f"{where}: {cell_name} at {name}: garbled series-node levels")
            found.append((name, cell_name, record))
    return found


def unrecovered(strikes, where):
    """Unrecovered strikes over the central cells at both corners."""
    return sum(record["unrecovered"] for _, _, record in strike_records(strikes, where))


def series_distance(strikes, where):
    """The greatest distance by which a series node of the central cells stands out of its band
    from 20 ns after a strike, at either corner, in volts; negative where every one stays inside."""
    margins = [entry["margin_v"] for _, _, record in strike_records(strikes, where) for entry in record["series"]]
    if not margins:
        raise RatioError(f"{where}: no series-node levels")
    return -min(margins)


def hardening_candidates(results):
    """Points within the template's bounds that pass the paper's drops and the study's conditions."""
    return [result for result in candidates(results) if "strikes" in result]


def fewest_unrecovered(results):
    """The candidates tied at the fewest unrecovered strikes on the schematic."""
    found = hardening_candidates(results)
    if not found:
        raise RatioError("no point of the grid survives the drops and meets the recovery and series-node conditions")
    counts = {result["name"]: unrecovered(result["strikes"], result["name"]) for result in found}
    fewest = min(counts.values())
    return [result for result in found if counts[result["name"]] == fewest]


def to_extract(results):
    """The tied candidates that a two-high stack draws unfolded, which the choice extracts."""
    found = [result for result in fewest_unrecovered(results) if result["drawable"]]
    if not found:
        raise RatioError("every point tied at the fewest unrecovered strikes needs a folded stack")
    return found


def extracted_key(result, extracted):
    """Order of the extracted choice: fewest unrecovered strikes, then the least series-node
    distance out of band, then the least merit."""
    if result["name"] not in extracted:
        raise RatioError(f"{result['name']}: no extracted strike records")
    strikes = extracted[result["name"]]
    where = f"{result['name']} extracted"
    return unrecovered(strikes, where), series_distance(strikes, where), merit(result)


def choose_extracted(results, extracted):
    """The point the library is drawn at, from the extracted figures of every point to extract.
    The schematic order is not used."""
    return min(to_extract(results), key=lambda result: extracted_key(result, extracted))


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise RatioError(f"{path}: no {what}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RatioError(f"{path}: garbled {what} ({error})") from None


def read_extracted(folder):
    """Strike records of one extracted point, from the result.json of each strike bench run as
    signoff runs it, kept as FOLDER/CORNER/CELL.json."""
    folder = Path(folder)
    found = {}
    for name in corners.CORNERS:
        cells = {}
        for cell_name in CENTRAL:
            path = folder / name / f"{cell_name}.json"
            record = read_json(path, "strike bench result")
            if not isinstance(record, dict) or record.get("cell") != cell_name or record.get("corner") != name:
                raise RatioError(f"{path}: not the strike bench result of {cell_name} at {name}")
            cells[cell_name] = {key: record.get(key) for key in COUNTS} | {"series": record.get("series_levels")}
        found[name] = {"cells": cells}
    strike_records(found, folder)
    return found


def would_win(result, chosen):
    """Whether a point past the template's bound would be chosen over chosen if the bound moved."""
    return (result["past_bound"] and drop_reason(result) is None and shortfall(result) is None
            and merit(result) < merit(chosen))


# Study

def sweep(points, folder, jobs):
    pending = [measure_point(sized, folder, jobs) for sized in points]
    return [point_result(*entry) for entry in pending]


def study(folder, workers):
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as jobs:
        before = measure_point(provisional(), folder, jobs)
        equal = sweep(equal_sweep(), folder, jobs)
        beta_p = Fraction(choose(equal)["beta_p"])
        across = sweep([sized for sized in beta_n_sweep(beta_p) if sized.beta_n != beta_p], folder, jobs)
        chosen = choose([result for result in equal if Fraction(result["beta_p"]) == beta_p] + across)
        beta_n = Fraction(chosen["beta_n"])
        floor = sweep(floor_points(beta_p, beta_n) + long_m3_points(beta_p, beta_n), folder, jobs)
        grid = measure_grid(grid_points(), folder, jobs)
        provisional_result = point_result(*before)
    return {"generator": MODULE, "cell": CELL, "equal": equal, "beta_n": across, "floor": floor,
            "provisional": [provisional_result], "grid": grid,
            "beta_p": label(beta_p), "merit_choice": chosen["name"],
            "extract": [result["name"] for result in to_extract(grid)],
            "seconds": time.monotonic() - started, "jobs": workers}


# Tables

def number(value, digits=3):
    return "none" if value is None else f"{value:.{digits}f}"


def both(result, key, digits=3):
    return " / ".join(number(result["corners"][name][key], digits) for name in corners.CORNERS)


def sizes_text(pair):
    return f"{pair.strong_width:g}/{pair.strong_length:g}, {pair.weak_width:g}/{pair.weak_length:g}"


def outcome(result, chosen, grid=None):
    if grid is not None and not result["drawable"]:
        return f"needs a folded stack; {plain_outcome(result, chosen, grid)}"
    return plain_outcome(result, chosen, grid)


def plain_outcome(result, chosen, grid=None):
    reason = drop_reason(result)
    if reason:
        return f"dropped: {reason}"
    if shortfall(result):
        return f"survives, but {shortfall(result)}"
    if grid is not None:
        return grid_outcome(result, chosen, grid)
    if result["past_bound"]:
        beyond = "past the template's bound"
        if not all(BETAS[0] <= Fraction(result[key]) <= BETAS[-1] for key in ("beta_p", "beta_n")):
            beyond += " and outside 1/8 to 8"
        if would_win(result, chosen.get("merit_result", chosen)):
            return f"would win on merit, but lies {beyond}"
        return f"survives, {beyond}, with a greater merit"
    if result["name"] == chosen["name"]:
        return "chosen"
    return "least merit" if result["name"] == chosen.get("merit_choice") else "survives"


def grid_outcome(result, chosen, grid):
    """Where a surviving grid point stops in the hardening-first choice."""
    if result["past_bound"]:
        return "survives, past the template's bound"
    tied = [entry["name"] for entry in fewest_unrecovered(grid)]
    count = unrecovered(result["strikes"], result["name"])
    if result["name"] not in tied:
        return f"survives, with {count} unrecovered strikes on the schematic"
    if not result["drawable"]:
        return f"tied at the fewest ({count}) on the schematic, not extracted"
    if result["name"] == chosen["name"]:
        return f"tied at the fewest ({count}) on the schematic; extracted and chosen"
    return f"tied at the fewest ({count}) on the schematic; extracted"


def figure_rows(results, chosen, grid=None):
    rows = []
    for result in results:
        pairs = [result["corners"][name]["pair"] for name in corners.CORNERS]
        rows.append([result["beta_p"], result["beta_n"], both(result, "gain"), both(result, "nm_low_v"),
                     both(result, "nm_high_v"), both(result, "glitch_margin_v"), both(result, "recovery_ns", 2),
                     both(result, "loaded_recovery_ns", 2),
                     " / ".join(number(pair and pair["pair_delay_ns"], 2) for pair in pairs),
                     outcome(result, chosen, grid)])
    return rows


STATES = ("!PIN & !NIN", "PIN & NIN")


def static_rows(results):
    rows = []
    for result in results:
        row = [result["beta_p"], result["beta_n"]]
        for name in corners.POINTS:
            states = result["static"][name]
            if tuple(state["when"] for state in states) != STATES:
                raise RatioError(f"{result['name']}: static current at {name} is not for {' and '.join(STATES)}")
            for state in states:
                row.append(" / ".join(f"{amperes * 1e6:.3f}" for amperes in state["supply_a"]))
        pair = pair_figure(result)
        row.append("none" if pair is None else f"{static_figure(result) * 1e6 * pair:.2f}")
        rows.append(row)
    return rows


def rail_rows(results):
    rows = []
    for result in results:
        rails = [result["corners"][name]["rails"]["P"] for name in corners.CORNERS]
        rows.append([result["beta_p"], result["beta_n"], " / ".join(number(rail["low_v"]) for rail in rails),
                     both(result, "series_rest_v"), " / ".join(number(rail["vil_v"]) for rail in rails)])
    return rows


def size_rows(results):
    rows = []
    for result in results:
        p, n = Pair(**result["p"]), Pair(**result["n"])
        rows.append([result["beta_p"], result["beta_n"], f"{p.beta:.3f}", f"{n.beta:.3f}", sizes_text(p),
                     sizes_text(n), "yes" if result["drawable"] else "no",
                     "yes" if result["past_bound"] else "no"])
    return rows


FIGURE_HEADER = ["beta_P", "beta_N", "gain", "NM low (V)", "NM high (V)", "glitch margin (V)", "recovery (ns)",
                 "loaded recovery (ns)", "pair delay (ns)", "outcome"]
STATIC_HEADER = ["beta_P", "beta_N"] + [f"{corners.POINTS[name].section}, input {level} (uA)"
                                        for name in corners.POINTS for level in ("low", "high")] + ["merit (uA ns)"]
RAIL_HEADER = ["beta_P", "beta_N", "POUT low (V)", "series rest (V)", "VIL_P (V)"]
SIZE_HEADER = ["beta_P", "beta_N", "drawn beta_P", "drawn beta_N", "M1, M2 W/L (um)", "M4, M3 W/L (um)",
               "stack fits", "past bound"]


def count_pair(record):
    return f"{record['unrecovered']} / {record['propagated']}"


def series_entries(strikes):
    """(cell, net) of every series node in the strike records, in the central cells' order."""
    found = []
    for cell_name in CENTRAL:
        for name in corners.CORNERS:
            for entry in strikes[name]["cells"][cell_name]["series"]:
                if (cell_name, entry["net"]) not in found:
                    found.append((cell_name, entry["net"]))
    return found


def series_text(strikes, cell_name, net):
    """Distance out of band of one series node at each corner, in mV (negative: inside)."""
    found = []
    for name in corners.CORNERS:
        margins = [entry["margin_v"] for entry in strikes[name]["cells"][cell_name]["series"] if entry["net"] == net]
        found.append(f"{-min(margins) * 1000:.0f}" if margins else "none")
    return " / ".join(found)


def strike_rows(results, nodes):
    rows = []
    for result in results:
        strikes = result["strikes"]
        strike_records(strikes, result["name"])
        row = [result["beta_p"], result["beta_n"]]
        for cell_name in CENTRAL:
            row.append("; ".join(count_pair(strikes[name]["cells"][cell_name]) for name in corners.CORNERS))
        row.append(str(unrecovered(strikes, result["name"])))
        row += [series_text(strikes, cell_name, net) for cell_name, net in nodes]
        rows.append(row)
    return rows


def band_rows(results):
    rows = []
    for result in results:
        row = [result["beta_p"], result["beta_n"]]
        for rail in bands.RAILS:
            for key in ("vil_v", "vih_v"):
                row.append(" / ".join(f"{result['strikes'][name]['band'][rail][key]:.3f}" for name in corners.CORNERS))
        rows.append(row)
    return rows


def extracted_rows(results, extracted, nodes):
    rows = []
    for result in results:
        found = extracted[result["name"]]
        row = [result["beta_p"], result["beta_n"]]
        for cell_name in CENTRAL:
            row.append("; ".join(count_pair(found[name]["cells"][cell_name]) for name in corners.CORNERS))
        row.append(f"{unrecovered(result['strikes'], result['name'])} / {unrecovered(found, result['name'])}")
        row += [series_text(found, cell_name, net) for cell_name, net in nodes]
        row.append(f"{merit(result) * 1e6:.2f}")
        rows.append(row)
    return rows


def grid_lines(result, chosen):
    from wolmark.views.datasheet import table

    grid = result["grid"]
    nodes = series_entries(grid[0]["strikes"])
    lines = ["The central cells' strikes on the grid", "^" * 38, "",
             "Figures of the HINV_1 chains at typ_3p30V_25C / slow_3p00V_125C:", ""]
    lines += table(FIGURE_HEADER, figure_rows(grid, chosen, grid)) + [""]
    lines += ["Strike benches on the sized schematics, each as unrecovered / propagated strikes at "
              "typ_3p30V_25C; slow_3p00V_125C, the unrecovered strikes over the three cells and both "
              "corners, and each series node's greatest distance out of its band from 20 ns after a strike "
              "at typ_3p30V_25C / slow_3p00V_125C (negative: inside by that much):", ""]
    header = (["beta_P", "beta_N"] + list(CENTRAL) + ["unrecovered"]
              + [f"{cell_name} {net} out (mV)" for cell_name, net in nodes])
    lines += table(header, strike_rows(grid, nodes)) + [""]
    lines += ["The library band rebuilt at each point from the central cells' transfers, at "
              "typ_3p30V_25C / slow_3p00V_125C:", ""]
    lines += table(["beta_P", "beta_N", "VIL_P (V)", "VIH_P (V)", "VIL_N (V)", "VIH_N (V)"], band_rows(grid)) + [""]
    extracted = result.get("extracted", {})
    points = [entry for entry in grid if entry["name"] in extracted]
    lines += ["Extracted points: the strike benches as signoff runs them on the drawn and extracted cells "
              "(benches/studies/ratio_extract.sh), with the unrecovered strikes over the three cells on the "
              "schematic / extracted, the series nodes out of band as above, and the merit (uA ns):", ""]
    header = (["beta_P", "beta_N"] + list(CENTRAL) + ["unrecovered"]
              + [f"{cell_name} {net} out (mV)" for cell_name, net in nodes] + ["merit"])
    lines += table(header, extracted_rows(points, extracted, nodes)) + [""]
    lines += ["Static current of HINV_1 in each legal state, as in the sections above:", ""]
    lines += table(STATIC_HEADER, static_rows(grid)) + [""]
    lines += ["The P rail at typ_3p30V_25C / slow_3p00V_125C:", ""]
    lines += table(RAIL_HEADER, rail_rows(grid)) + [""]
    lines += ["Sizes:", ""] + table(SIZE_HEADER, size_rows(grid)) + [""]
    return lines


def table_text(result, source):
    from wolmark.views.datasheet import table

    everything = result["equal"] + result["beta_n"] + result["grid"]
    chosen = next(entry for entry in everything if entry["name"] == result["chosen"])
    merit_result = next(entry for entry in everything if entry["name"] == result["merit_choice"])
    chosen = chosen | {"merit_choice": result["merit_choice"], "merit_result": merit_result}
    lines = [f".. Generated by {MODULE} from {source} (make study-ratio); do not edit", ""]
    # the equal sweep's point at the chosen beta_P belongs to the second sweep too
    across = result["beta_n"] + [entry for entry in result["equal"] if entry["beta_p"] == result["beta_p"]]
    across.sort(key=lambda entry: Fraction(entry["beta_n"]))
    sections = (("Equal ratios", result["equal"]), (f"beta_N alone at beta_P = {result['beta_p']}", across),
                ("Both devices of each pair scaled down together, and M3 alone made longer",
                 result["floor"]),
                ("Provisional sizes", result["provisional"]))
    for title, results in sections:
        lines += [title, "^" * len(title), "", "Figures at typ_3p30V_25C / slow_3p00V_125C:", ""]
        lines += table(FIGURE_HEADER, figure_rows(results, chosen)) + [""]
        lines += ["Static current in each legal state, 10 us / 1 ms after the edge, at mos_tt 3.3 V 25 C, "
                  "mos_ss 3 V 125 C and mos_ff 3.6 V -40 C, and the merit (the larger 10 us figure at mos_ff "
                  "times the pair delay at slow_3p00V_125C):", ""]
        lines += table(STATIC_HEADER, static_rows(results)) + [""]
        lines += ["The P rail at typ_3p30V_25C / slow_3p00V_125C:", ""]
        lines += table(RAIL_HEADER, rail_rows(results)) + [""]
        lines += ["Sizes:", ""] + table(SIZE_HEADER, size_rows(results)) + [""]
    lines += grid_lines(result, chosen)
    lines.append(f"Run time of the schematic study: {result['seconds']:.0f} s on {result['jobs']} ngspice runs "
                 "at once.")
    return "\n".join(lines) + "\n"


def bench_lines(figures):
    """Figures of one chain run as signoff reads them, with the worst glitch in words."""
    lines = []
    for rail, entry in figures["rails"].items():
        lines.append(f"gain_{rail.lower()} = {entry['gain']:.4f}")
        for key in ("vil_v", "vih_v", "low_v", "high_v"):
            if entry[key] is not None:
                lines.append(f"{key.replace('_v', '')}_{rail.lower()}_v = {entry[key]:.4f}")
    lines.append(f"gain = {figures['gain']:.4f}")
    for key in ("nm_low_v", "nm_high_v", "glitch_margin_v"):
        if figures[key] is not None:
            lines.append(f"{key} = {figures[key]:.4f}")
    if figures["recovery_ns"] is not None:
        lines.append(f"recovery_ns = {figures['recovery_ns']:.4f}")
    if figures["glitch_margin_v"] is not None:
        worst = min(figures["glitches"], key=lambda entry: entry["margin_v"])
        lines.append(f"least glitch margin: x2 {worst['node']} pulled {worst['sense']} for 1 ns with the input at "
                     f"{worst['state']}, {worst['glitch_v']:.3f} V on {worst['next']}")
    return lines




def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {MODULE}")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("study", help="both sweeps and the floor points on schematic chains")
    run.add_argument("--out", type=Path, default=Path("build/study/ratio"), help="run folder")
    run.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    render = commands.add_parser("table", help="the study's tables in reStructuredText")
    render.add_argument("results", type=Path, help="results.json of a study run")
    render.add_argument("--out", required=True, type=Path)
    pick = commands.add_parser("choose", help="the grid's choice from the extracted strike results")
    pick.add_argument("results", type=Path, help="results.json of a study run, to which the choice is added")
    pick.add_argument("--extracted", required=True, type=Path,
                      help="folder of benches/studies/ratio_extract.sh, a subfolder for each point")
    bench = commands.add_parser("bench", help="the chain figures of one netlist at one corner")
    bench.add_argument("--header", required=True, help="models and supply of the corner ($SIGNOFF_HEADER)")
    bench.add_argument("--netlist", required=True, help="HINV_1 netlist ($SIGNOFF_NETLIST)")
    bench.add_argument("--out", required=True, type=Path, help="run folder ($SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            stack = 2 * template.pair_for(template.BETA_P).strong_width
            print("\n".join(bench_lines(run_chain(args.header, args.netlist, args.out / CELL, stack))))
            return 0
        if args.command == "choose":
            result = read_json(args.results, "study results")
            result["extracted"] = {name: read_extracted(args.extracted / name) for name in result["extract"]}
            chosen = choose_extracted(result["grid"], result["extracted"])
            result["chosen"] = chosen["name"]
            args.results.write_text(json.dumps(result, indent=1) + "\n")
            print(f"chosen {chosen['name']} on extracted strikes")
            return 0
        if args.command == "table":
            args.out.write_text(table_text(read_json(args.results, "study results"), args.results.as_posix()))
            return 0
        result = study(args.out, args.jobs)
    except (RatioError, CharacterisationError, seu.StrikeError, spice.SpiceError, OSError) as error:
        print(f"{MODULE}: {error}", file=sys.stderr)
        return 1
    (args.out / "results.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"least merit {result['merit_choice']}; to extract: {', '.join(result['extract'])} ({result['seconds']:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
