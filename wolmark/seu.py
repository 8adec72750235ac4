"""Strike benches: a chain of three identical gates, every node of the middle one struck."""

import argparse
import itertools
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from wolmark import schematic
from wolmark.characterise import NGSPICE_ERROR, NUMBER, CharacterisationError, check_netlist, evaluate, ngspice_log

MODULE = "wolmark.seu"

# strike set
CHARGES = (("10fC", 10e-15), ("100fC", 100e-15), ("1pC", 1e-12), ("10pC", 10e-12))
RISE_S = 5e-12
FALL_S = 200e-12
FLAT_A = 10e-3
FLAT_S = 10e-9
FLAT_EDGE_S = 50e-12

# times of every run, in ns
STRIKE_NS = 2.0
BEFORE_NS = 1.0
# the double exponential is below 5e-5 of its peak 2 ns after it starts
TAIL_NS = 2.0
RECOVERY_NS = 20.0
JUDGED_NS = 10.0
SWEEP_STEP_V = 0.002

# The ideal clamp that every struck node carries in place of the forward junction, which the
# kit's model leaves linear. With n = 0.02 its saturation current would grow by about e^500
# at 125 C and short the node, so the instance is held at 27 C.
CLAMP_MODEL = "d(is=1e-15 n=0.02 cjo=0 rs=0)"
CLAMP_TEMP = 27

OPTIONS = "method=gear reltol=1e-4 trtol=1"
TIME_SLACK_NS = 1e-3


class StrikeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Strike:
    label: str
    kind: str
    charge: float

    @property
    def end_ns(self):
        if self.kind == "flat":
            return STRIKE_NS + (2 * FLAT_EDGE_S + FLAT_S) * 1e9
        return STRIKE_NS + TAIL_NS

    @property
    def stop_ns(self):
        return self.end_ns + RECOVERY_NS + JUDGED_NS


STRIKES = [Strike(label, "exp", charge) for label, charge in CHARGES]
STRIKES.append(Strike("10mA", "flat", FLAT_A * (FLAT_S + FLAT_EDGE_S)))


def peak_current(charge):
    """Peak of the ngspice exp source whose difference of exponentials carries charge."""
    return charge / (FALL_S - RISE_S)


def exp_values(charge):
    start = STRIKE_NS * 1e-9
    return f"0 {peak_current(charge):g} {start:g} {RISE_S:g} {start:g} {FALL_S:g}"


def flat_values(current):
    return f"0 {current:g} {STRIKE_NS * 1e-9:g} {FLAT_EDGE_S:g} {FLAT_EDGE_S:g} {FLAT_S:g} 1"


# Logic of the chain

def output_value(cell, pins):
    # POUT and NOUT equal F on every legal state
    return evaluate(cell, cell.functions["POUT"], pins)


def pins_of(cell, bits):
    return {pin: bit for group, bit in zip(cell.groups(), bits) for pin in group}


def non_controlling(cell):
    """Bits of the side groups under which the output follows the first group."""
    groups = cell.groups()
    for side in itertools.product((0, 1), repeat=len(groups) - 1):
        outputs = {output_value(cell, pins_of(cell, (lead, *side))) for lead in (0, 1)}
        if len(outputs) == 2:
            return side
    raise StrikeError(f"{cell.name}: no side inputs let the output follow {groups[0][0]}")


def lead_for(cell, value, side):
    """The first group's bit that gives the output value with the side bits."""
    for lead in (0, 1):
        if output_value(cell, pins_of(cell, (lead, *side))) == value:
            return lead
    raise StrikeError(f"{cell.name}: the output never takes {value}")


def series_nodes(cell):
    return [net for net in cell.nets() if net not in cell.port_names]


def node_kinds(cell, net):
    return {device.kind for device in cell.devices if net in (device.drain, device.source)}


def senses(cell, net):
    """An n+ diffusion can only be pulled down and a p+ one only pulled up."""
    kinds = node_kinds(cell, net)
    if not kinds:
        raise StrikeError(f"{cell.name}: node {net} has no diffusion")
    return [sense for kind, sense in (("nmos", "down"), ("pmos", "up")) if kind in kinds]


def node_rail(cell, net):
    if net in cell.rails:
        return cell.rails[net]
    kinds = node_kinds(cell, net)
    if len(kinds) != 1:
        raise StrikeError(f"{cell.name}: series node {net} joins both networks")
    return "N" if kinds == {"nmos"} else "P"


def series_state(cell, net, pins):
    """Logic state of a series node from the devices that conduct, or None where it floats."""
    values = dict(pins)
    values.update({output: output_value(cell, pins) for output in cell.outputs})
    values.update({"VDD": 1, "VSS": 0})
    reached, frontier, found = {net}, [net], set()
    while frontier:
        here = frontier.pop()
        for device in cell.devices:
            if here not in (device.drain, device.source):
                continue
            if values.get(device.gate) != (1 if device.kind == "nmos" else 0):
                continue
            other = device.source if here == device.drain else device.drain
            if other in values:
                found.add(values[other])
            elif other not in reached:
                reached.add(other)
                frontier.append(other)
    if len(found) > 1:
        raise StrikeError(f"{cell.name}: node {net} is driven both ways in state {pins}")
    return found.pop() if found else None


# Bands

def slope_points(inputs, outputs):
    """(VIL, VIH) of a falling transfer: the first and last inputs at which its slope is -1.

    None where the slope never reaches -1 twice, so that the gate has no logic band.
    """
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise StrikeError("a transfer needs at least three points of input and output")
    middles, slopes = [], []
    for index in range(1, len(inputs)):
        step = inputs[index] - inputs[index - 1]
        if step <= 0:
            raise StrikeError("the swept input does not rise")
        middles.append((inputs[index] + inputs[index - 1]) / 2)
        slopes.append((outputs[index] - outputs[index - 1]) / step)
    crossings = []
    for index in range(1, len(slopes)):
        before, after = slopes[index - 1] + 1, slopes[index] + 1
        if (before > 0) != (after > 0):
            share = before / (before - after)
            crossings.append(middles[index - 1] + share * (middles[index] - middles[index - 1]))
    if len(crossings) < 2:
        return None
    return crossings[0], crossings[-1]


@dataclass(frozen=True)
class Band:
    low: float
    high: float

    def state(self, smallest, largest):
        """0 or 1 where a window lies wholly inside one band, else None."""
        if largest < self.low:
            return 0
        if smallest > self.high:
            return 1
        return None

    def margin(self, state, smallest, largest):
        """Distance of a window inside the band of a state, in volts; negative when it strays out."""
        if state == 0:
            return self.low - largest
        return smallest - self.high


def rail_bands(sweep, pout, nout):
    """Band of each rail, or None for a rail whose transfer never reaches slope -1 twice."""
    found = {}
    for rail, outputs in (("P", pout), ("N", nout)):
        points = slope_points(sweep, outputs)
        found[rail] = Band(*points) if points else None
    return found


@dataclass(frozen=True)
class Verdict:
    margin: float
    node: str
    state: object
    smallest: float
    largest: float


def judge(windows, expected, bands):
    """Every node of windows with its margin to the band of its state, least first.

    windows maps a node to (smallest, largest), expected maps it to its state (None where
    the window itself sets the state) and bands maps it to its Band, or None where its
    rail has no band, which no window can be inside.
    """
    verdicts = []
    for name, (smallest, largest) in windows.items():
        band = bands[name]
        state = expected[name]
        if band is None:
            verdicts.append(Verdict(-math.inf, name, state, smallest, largest))
            continue
        if state is None:
            state = band.state(smallest, largest)
            if state is None:
                # between the two bands: the margin to the nearer one
                worst = max(band.margin(0, smallest, largest), band.margin(1, smallest, largest))
                verdicts.append(Verdict(worst, name, None, smallest, largest))
                continue
        verdicts.append(Verdict(band.margin(state, smallest, largest), name, state, smallest, largest))
    return sorted(verdicts, key=lambda verdict: verdict.margin)


def failures(verdicts):
    return [verdict for verdict in verdicts if verdict.margin <= 0]


# Deck

@dataclass(frozen=True)
class Target:
    net: str
    node: str
    sense: str

    @property
    def key(self):
        return f"{self.net.lower()}_{self.sense}"


@dataclass(frozen=True)
class Measure:
    name: str
    node: str
    window: str
    kind: str
    start: float
    stop: float


class Chain:
    """The chain of gates with its drivers, strike sources and clamps, for one cell."""

    def __init__(self, cell):
        if "POUT" not in cell.functions or "NOUT" not in cell.functions or not cell.pairs:
            raise StrikeError(f"{cell.name} is not a dual-rail gate with POUT and NOUT")
        self.cell = cell
        self.groups = cell.groups()
        if any(len(group) != 2 for group in self.groups):
            raise StrikeError(f"{cell.name}: every input of a chained gate must be in a pair")
        self.side = non_controlling(cell)
        self.states = list(itertools.product((0, 1), repeat=len(self.groups)))
        self.series = series_nodes(cell)
        self.targets = []
        for net in ["POUT", "NOUT"] + self.series:
            node = f"g2_{net.lower()}" if net in cell.port_names else f"x2.{net.lower()}"
            self.targets += [Target(net, node, sense) for sense in senses(cell, net)]

    @staticmethod
    def outputs(stage):
        return f"g{stage}_pout", f"g{stage}_nout"

    def judged(self):
        """(node, net) of every judged node: outputs and series nodes of gates 1 to 3."""
        found = []
        for stage in (1, 2, 3):
            found += [(f"g{stage}_{net.lower()}", net) for net in ("POUT", "NOUT")]
            found += [(f"x{stage}.{net.lower()}", net) for net in self.series]
        return found

    def instance(self, name, inputs, stage_outputs):
        nets = {}
        for group, (positive, negative) in zip(self.groups, inputs):
            nets[group[0]], nets[group[1]] = positive, negative
        nets["POUT"], nets["NOUT"] = stage_outputs
        nets["VDD"], nets["VSS"] = "vdd", "vss"
        return f"{name} {' '.join(nets[port] for port in self.cell.port_names)} {self.cell.name}"

    def circuit(self, header, netlist, vdd):
        lines = [f"* strikes on a chain of {self.cell.name}", f'.include "{header}"', f'.include "{netlist}"',
                 f".options {OPTIONS}", f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vlead lead 0 0"]

        # Drivers are copies of the cell that invert their first pair, fed at full swing. The
        # d-drivers set the middle gate's side inputs and the q-drivers hold the others' side
        # inputs at the bits under which the output follows the first pair.
        quiet = [(f"quiet{index}", f"quiet{index}") for index in range(1, len(self.groups))]
        middle_side, held_side = [], []
        for index, bit in enumerate(self.side, start=1):
            lines.append(f"vquiet{index} quiet{index} 0 {vdd * bit:g}")
            lines.append(f"vside{index} side{index} 0 0")
            lines.append(self.instance(f"xd{index}", [(f"side{index}", f"side{index}")] + quiet,
                                       (f"d{index}_pout", f"d{index}_nout")))
            lines.append(f"vhold{index} hold{index} 0 {vdd * lead_for(self.cell, bit, self.side):g}")
            lines.append(self.instance(f"xq{index}", [(f"hold{index}", f"hold{index}")] + quiet,
                                       (f"q{index}_pout", f"q{index}_nout")))
            middle_side.append((f"d{index}_pout", f"d{index}_nout"))
            held_side.append((f"q{index}_pout", f"q{index}_nout"))

        # the first gate also gives the receiving gate's transfer, so its side inputs are held as the third's
        lines.append(self.instance("x1", [("lead", "lead")] + held_side, self.outputs(1)))
        lines.append(self.instance("x2", [self.outputs(1)] + middle_side, self.outputs(2)))
        lines.append(self.instance("x3", [self.outputs(2)] + held_side, self.outputs(3)))
        lines.append(self.instance("x4", [self.outputs(3)] + held_side, self.outputs(4)))

        # a strike source of each kind on every struck node, off until a case sets it
        for target in self.targets:
            key = target.key
            into, out_of = ("vdd", target.node) if target.sense == "up" else (target.node, "vss")
            lines.append(f"iexp_{key} {into} {out_of} exp({exp_values(0)})")
            lines.append(f"iflat_{key} {into} {out_of} pulse({flat_values(0)})")
            anode, cathode = (target.node, "vdd") if target.sense == "up" else ("vss", target.node)
            lines.append(f"dclamp_{key} {anode} {cathode} dclamp_{key} temp={CLAMP_TEMP}")
            lines.append(f".model dclamp_{key} {CLAMP_MODEL}")
        return lines

    def expected(self, bits):
        """State of every judged node with the middle gate in state bits."""
        cell = self.cell
        first = pins_of(cell, (lead_for(cell, bits[0], self.side), *self.side))
        middle = pins_of(cell, bits)
        last = pins_of(cell, (output_value(cell, middle), *self.side))
        found = {}
        for stage, pins in ((1, first), (2, middle), (3, last)):
            value = output_value(cell, pins)
            found[f"g{stage}_pout"] = found[f"g{stage}_nout"] = value
            for net in self.series:
                found[f"x{stage}.{net.lower()}"] = series_state(cell, net, pins)
        return found

    def pushes(self, bits, target):
        """Whether a strike moves its node away from the level of its state."""
        state = self.expected(bits)[target.node]
        return state is None or state == (1 if target.sense == "down" else 0)

    def bands(self, rails):
        return {name: rails[node_rail(self.cell, net)] for name, net in self.judged()}

    def cases(self):
        return [(bits, target, strike) for bits in self.states for target in self.targets for strike in STRIKES]

    def measures(self, strike):
        windows = {"before": (STRIKE_NS - BEFORE_NS, STRIKE_NS),
                   "after": (strike.end_ns + RECOVERY_NS, strike.stop_ns)}
        found = []
        for name, _ in self.judged():
            for window, (start, stop) in windows.items():
                found += [Measure(measure_name(name, window, kind), name, window, kind, start, stop)
                          for kind in ("min", "max")]
        for name in self.outputs(3):
            found += [Measure(measure_name(name, "run", kind), name, "run", kind, 0.0, strike.stop_ns)
                      for kind in ("min", "max")]
        return found

    def case_lines(self, number, bits, target, strike, step_ns, vdd):
        lines = [f"alter vlead = {vdd * lead_for(self.cell, bits[0], self.side):g}"]
        for index in range(1, len(self.groups)):
            # each side driver inverts its input
            lines.append(f"alter vside{index} = {vdd * lead_for(self.cell, bits[index], self.side):g}")
        for other in self.targets:
            struck = other == target
            charge = strike.charge if struck and strike.kind == "exp" else 0
            current = FLAT_A if struck and strike.kind == "flat" else 0
            lines.append(f"alter @iexp_{other.key}[exp] = [ {exp_values(charge)} ]")
            lines.append(f"alter @iflat_{other.key}[pulse] = [ {flat_values(current)} ]")
        lines += [f"echo start {number}", f"tran {step_ns:g}n {strike.stop_ns:g}n", f"echo case {number}"]
        lines += [f"meas tran {measure.name} {measure.kind} v({measure.node}) "
                  f"from={measure.start:g}n to={measure.stop:g}n" for measure in self.measures(strike)]
        return lines


def measure_name(node, window, kind):
    return f"{node.replace('.', '_')}_{window}_{kind}"


# a transient that stops on 'timestep too small' is run again alone with this limit
RETRY_STEP_NS = 0.01


def step_for(strike, pushes):
    """Step limit of a case, in ns.

    A strike that pushes its node away from its level needs short steps for the glitch
    peaks of the next gates; one that pushes it further into its rail barely moves the chain.
    """
    if not pushes:
        return 1.0
    return 0.1 if strike.kind == "exp" else 0.3


# Reading ngspice

def supply(header):
    """The vdd parameter of a signoff header."""
    found = re.findall(rf"(?im)^\.param\s+vdd\s*=\s*({NUMBER})\s*$", Path(header).read_text(errors="replace"))
    if len(found) != 1:
        raise StrikeError(f"{header}: no single .param vdd line")
    return float(found[0])


def read_transfer(path):
    """Swept input, POUT and NOUT from a wrdata file of two vectors."""
    if not path.is_file():
        raise StrikeError(f"{path}: ngspice wrote no transfer")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise StrikeError(f"{path}: line {number} is garbled: {line[:80]}")
        rows.append([float(word) for word in words])
    if len(rows) < 3:
        raise StrikeError(f"{path}: the transfer has {len(rows)} points")
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def case_values(log, path, measures, numbers=None):
    """Values of each case's measures, from the block after its 'case N' line.

    measures holds the Measure list of every case, in the order of numbers (by default
    0, 1, ...). A measure whose time lies outside its window read a run that stopped
    early, and fails as a missing one does.
    """
    numbers = list(range(len(measures))) if numbers is None else list(numbers)
    pieces = re.split(r"(?m)^case (\d+)\s*$", log)
    blocks = {int(pieces[index]): pieces[index + 1] for index in range(1, len(pieces) - 1, 2)}
    if missing := [number for number in numbers if number not in blocks]:
        raise StrikeError(f"{path}: case {missing[0]} is missing; found {len(blocks)} cases")
    found = []
    for at, wanted in zip(numbers, measures):
        printed = {}
        for line in blocks[at].splitlines():
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)(?:\s+at=\s*(\S+))?", line)
            if match:
                printed[match.group(1)] = (match.group(2), match.group(3))
        values = {}
        for measure in wanted:
            if measure.name not in printed:
                raise StrikeError(f"{path}: case {at}: measure {measure.name} failed or is missing")
            value, when = printed[measure.name]
            if not re.fullmatch(NUMBER, value) or when is None or not re.fullmatch(NUMBER, when):
                raise StrikeError(f"{path}: case {at}: measure {measure.name} is garbled")
            when_ns = float(when) * 1e9
            if not measure.start - TIME_SLACK_NS <= when_ns <= measure.stop + TIME_SLACK_NS:
                raise StrikeError(f"{path}: case {at}: measure {measure.name} at {when_ns:.4g} ns lies outside "
                                  f"{measure.start:g} to {measure.stop:g} ns")
            values[measure.name] = float(value)
        found.append(values)
    return found


def stopped_cases(log, path):
    """Cases whose transient stopped on an ngspice error; an error anywhere else fails.

    The measures of a stopped case read no run of their own, so their errors count for
    nothing: the case is run again.
    """
    stopped, section = set(), ("set-up", None)
    for line in log.splitlines():
        if match := re.fullmatch(r"(start|case) (\d+)", line.strip()):
            section = (match.group(1), int(match.group(2)))
            continue
        if not re.search(NGSPICE_ERROR, line):
            continue
        if section[0] == "start":
            stopped.add(section[1])
        elif section[0] != "case" or section[1] not in stopped:
            where = f"case {section[1]}" if section[1] is not None else "the set-up and sweep"
            raise StrikeError(f"{path}: ngspice failed in {where} ({line.strip()})")
    return sorted(stopped)


# Judging

@dataclass
class Outcome:
    number: int
    bits: tuple
    target: Target
    strike: Strike
    before: list = field(default_factory=list)
    after: list = field(default_factory=list)
    spread: list = field(default_factory=list)

    @property
    def recovered(self):
        return not failures(self.before) and not failures(self.after)

    @property
    def propagated(self):
        return bool(failures(self.spread))


def window(values, name, which):
    return values[measure_name(name, which, "min")], values[measure_name(name, which, "max")]


def assess(chain, cases, values, bands):
    outcomes = []
    for number, ((bits, target, strike), measured) in enumerate(zip(cases, values)):
        outcome = Outcome(number, bits, target, strike)
        expected = chain.expected(bits)
        before = {name: window(measured, name, "before") for name, _ in chain.judged()}
        outcome.before = judge(before, expected, bands)

        # a floating node keeps the band it held before the strike
        held = {}
        for name, state in expected.items():
            held[name] = state
            if state is None and bands[name] is not None:
                held[name] = bands[name].state(*before[name])
        after = {name: window(measured, name, "after") for name, _ in chain.judged()}
        outcome.after = judge(after, held, bands)

        if strike.kind == "exp":
            third = {name: window(measured, name, "run") for name in chain.outputs(3)}
            outcome.spread = judge(third, expected, bands)
        outcomes.append(outcome)
    return outcomes


def run(cell, header, netlist, folder):
    """Every strike at one corner: one ngspice process, one transient a case."""
    header = Path(header)
    if not header.is_file():
        raise StrikeError(f"{header}: no model header")
    try:
        netlist = check_netlist(cell, netlist)
    except CharacterisationError as error:
        raise StrikeError(str(error)) from None
    text = netlist.read_text(errors="replace").lower()
    for net in series_nodes(cell):
        if not re.search(rf"(?m)\s{re.escape(net.lower())}\s", text):
            raise StrikeError(f"{netlist}: series node {net} of {cell.name} is not in the extracted netlist")

    chain = Chain(cell)
    cases = chain.cases()
    vdd = supply(header)
    circuit = chain.circuit(header.resolve(), netlist, vdd)
    deck = circuit + [".control", "set num_threads=1",
                      f"dc vlead 0 {vdd:g} {SWEEP_STEP_V:g}", "wrdata transfer.txt v(g1_pout) v(g1_nout)"]
    for number, (bits, target, strike) in enumerate(cases):
        step = step_for(strike, chain.pushes(bits, target))
        deck += chain.case_lines(number, bits, target, strike, step, vdd)
    deck += ["quit", ".endc", ".end"]

    folder = Path(folder)
    started = time.monotonic()
    log = simulate(deck, folder, "strikes")
    stopped = stopped_cases(log, folder / "strikes.log")
    measures = [chain.measures(strike) for _, _, strike in cases]
    kept = [number for number in range(len(cases)) if number not in stopped]
    values = dict(zip(kept, case_values(log, folder / "strikes.log", [measures[number] for number in kept], kept)))

    if stopped:
        deck = circuit + [".control", "set num_threads=1"]
        for number in stopped:
            deck += chain.case_lines(number, *cases[number], RETRY_STEP_NS, vdd)
        deck += ["quit", ".endc", ".end"]
        log = simulate(deck, folder, "retried")
        if again := stopped_cases(log, folder / "retried.log"):
            raise StrikeError(f"{folder / 'retried.log'}: case {again[0]} ({describe(cell, *cases[again[0]])}) "
                              f"stops on an ngspice error at a {RETRY_STEP_NS:g} ns step limit too")
        for number, found in zip(stopped, case_values(log, folder / "retried.log",
                                                      [measures[number] for number in stopped], stopped)):
            values[number] = found
    seconds = time.monotonic() - started

    rails = rail_bands(*read_transfer(folder / "transfer.txt"))
    values = [values[number] for number in range(len(cases))]
    return {"rails": rails, "outcomes": assess(chain, cases, values, chain.bands(rails)), "seconds": seconds,
            "retried": stopped}


def simulate(deck, folder, stem):
    try:
        returncode, log = ngspice_log("\n".join(deck) + "\n", folder, stem)
    except CharacterisationError as error:
        raise StrikeError(str(error)) from None
    if returncode != 0:
        raise StrikeError(f"{folder / stem}.log: ngspice exited with {returncode}")
    return log


# Report

def describe(cell, bits, target, strike):
    state = " ".join(f"{group[0]}={bit}" for group, bit in zip(cell.groups(), bits))
    return f"x2 {target.net} pulled {target.sense}, {state}, {strike.label}"


def verdict_text(verdict, where):
    if verdict.margin == -math.inf:
        return f"{verdict.node} spans {verdict.smallest:.3f} to {verdict.largest:.3f} V {where}, and its rail has no band"
    band = f"the band of {verdict.state}" if verdict.state is not None else "either band"
    return (f"{verdict.node} spans {verdict.smallest:.3f} to {verdict.largest:.3f} V {where}, "
            f"{-verdict.margin:.3f} V outside {band}")


def report_lines(cell, result):
    lines = []
    for rail, band in result["rails"].items():
        if band is None:
            lines.append(f"no {rail} band: the receiving gate's {rail}OUT transfer never reaches slope -1 twice")
            continue
        lines.append(f"vil_{rail.lower()}_v = {band.low:.4f}")
        lines.append(f"vih_{rail.lower()}_v = {band.high:.4f}")

    outcomes = result["outcomes"]
    for outcome in outcomes:
        if not outcome.recovered:
            where, verdicts = (("before the strike", outcome.before) if failures(outcome.before)
                               else ("from 20 ns after the strike", outcome.after))
            lines.append(f"unrecovered: case {outcome.number}, {describe(cell, outcome.bits, outcome.target, outcome.strike)}: "
                         f"{verdict_text(verdicts[0], where)}")
    for outcome in outcomes:
        if outcome.propagated:
            lines.append(f"propagated: case {outcome.number}, {describe(cell, outcome.bits, outcome.target, outcome.strike)}: "
                         f"{verdict_text(outcome.spread[0], 'during the run')}")

    recovery = min(outcome.after[0].margin for outcome in outcomes)
    spread = min(outcome.spread[0].margin for outcome in outcomes if outcome.spread)
    if math.isfinite(recovery) and math.isfinite(spread):
        lines.append(f"recovery_margin_v = {recovery:.4f}")
        lines.append(f"propagation_margin_v = {spread:.4f}")
    for number in result.get("retried", []):
        outcome = outcomes[number]
        lines.append(f"run again with a {RETRY_STEP_NS:g} ns step limit after ngspice stopped: case {number}, "
                     f"{describe(cell, outcome.bits, outcome.target, outcome.strike)}")
    lines.append(f"ngspice time: {result['seconds']:.1f} s for {len(outcomes)} strikes")
    lines.append(f"strikes = {len(outcomes)}")
    lines.append(f"unrecovered = {sum(not outcome.recovered for outcome in outcomes)}")
    lines.append(f"propagated = {sum(outcome.propagated for outcome in outcomes)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {MODULE}")
    parser.add_argument("cell")
    parser.add_argument("--header", required=True, help="models and supply of the corner ($SIGNOFF_HEADER)")
    parser.add_argument("--netlist", required=True, help="extracted cell ($SIGNOFF_NETLIST)")
    parser.add_argument("--out", required=True, type=Path, help="run folder ($SIGNOFF_DIR)")
    parser.add_argument("--cells", dest="folder", default=schematic.CELL_DIR, type=Path, help="folder of the schematics")
    args = parser.parse_args(argv)

    try:
        cell = schematic.load(args.cell, args.folder)
        result = run(cell, args.header, args.netlist, args.out / args.cell)
    except (StrikeError, OSError, ValueError) as error:
        print(f"{MODULE}: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(cell, result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
