"""Strike benches: a chain of three identical gates, every node of the middle one struck."""

import argparse
import itertools
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from wolmark import schematic, spice
from wolmark.bands import RAILS, Band, rail_bands, slope_points
from wolmark.characterise import CharacterisationError, evaluate, side_bits
from wolmark.spice import NUMBER
from wolmark.views import liberty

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
# the first gate's transfer, printed beside the library band
TRANSFER = ("v(g1_pout)", "v(g1_nout)")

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

# critical charge
LOWEST_C = 1e-15
BISECTION_STEPS = 12


def charge_label(charge):
    return f"{charge * 1e15:.4g}fC"


def exp_strike(charge):
    return Strike(charge_label(charge), "exp", charge)


def peak_current(charge):
    """Peak of the ngspice exp source whose difference of exponentials carries charge."""
    return charge / (FALL_S - RISE_S)


def exp_values(charge):
    start = STRIKE_NS * 1e-9
    return f"0 {peak_current(charge):g} {start:g} {RISE_S:g} {start:g} {FALL_S:g}"


def flat_values(current, width_s=FLAT_S):
    return f"0 {current:g} {STRIKE_NS * 1e-9:g} {FLAT_EDGE_S:g} {FLAT_EDGE_S:g} {width_s:g} 1"


# Logic of the chain

def output_value(cell, pins):
    # POUT and NOUT equal F on every legal state; a merge has one output
    output = "POUT" if "POUT" in cell.functions else cell.outputs[0]
    return evaluate(cell, cell.functions[output], pins)


def pins_of(cell, bits):
    return {pin: bit for group, bit in zip(cell.groups(), bits) for pin in group}


def non_controlling(cell):
    """Bits of the side groups under which the output follows the first group."""
    try:
        return side_bits(cell, 0)
    except CharacterisationError as error:
        raise StrikeError(str(error)) from None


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


# Judge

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
class Case:
    """One strike: the middle gate's state, the struck node, the strike, and whether the
    middle gate's outputs carry their max_capacitance."""

    bits: tuple
    target: Target
    strike: Strike
    loaded: bool = False

    @property
    def group(self):
        """What a bisection keeps while it changes the charge."""
        return self.bits, self.target, self.loaded


@dataclass(frozen=True)
class Measure:
    name: str
    node: str
    window: str
    kind: str
    start: float
    stop: float


def struck_targets(cell, series):
    """Every node of the struck gate x2 in each sense its diffusion allows."""
    found = []
    for net in ["POUT", "NOUT"] + series:
        node = f"g2_{net.lower()}" if net in cell.port_names else f"x2.{net.lower()}"
        found += [Target(net, node, sense) for sense in senses(cell, net)]
    return found


def output_loads(cell, loads):
    """Farads on each output of the struck gate in a loaded case."""
    found = dict(loads) if loads else {}
    if found and sorted(found) != ["NOUT", "POUT"]:
        raise StrikeError(f"{cell.name}: a load is needed on POUT and NOUT, not on {', '.join(sorted(found))}")
    return found


class Chain:
    """The chain of gates with its drivers, strike sources and clamps, for one cell."""

    def __init__(self, cell, loads=None):
        if "POUT" not in cell.functions or "NOUT" not in cell.functions or not cell.pairs:
            raise StrikeError(f"{cell.name} is not a dual-rail gate with POUT and NOUT")
        self.cell = cell
        self.groups = cell.groups()
        if any(len(group) != 2 for group in self.groups):
            raise StrikeError(f"{cell.name}: every input of a chained gate must be in a pair")
        self.side = non_controlling(cell)
        self.states = list(itertools.product((0, 1), repeat=len(self.groups)))
        self.series = series_nodes(cell)
        self.targets = struck_targets(cell, self.series)
        self.loads = output_loads(cell, loads)

    @staticmethod
    def outputs(stage):
        return f"g{stage}_pout", f"g{stage}_nout"

    @staticmethod
    def place(target):
        return f"x2 {target.net}"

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
        lines = [f"* strikes on a chain of {self.cell.name}", *spice.header([f'.include "{header}"'], [netlist], OPTIONS),
                 f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vlead lead 0 0"]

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

        # the first gate's own transfer is printed beside the library band, so its side inputs are held as the third's
        lines.append(self.instance("x1", [("lead", "lead")] + held_side, self.outputs(1)))
        lines.append(self.instance("x2", [self.outputs(1)] + middle_side, self.outputs(2)))
        lines.append(self.instance("x3", [self.outputs(2)] + held_side, self.outputs(3)))
        lines.append(self.instance("x4", [self.outputs(3)] + held_side, self.outputs(4)))
        return lines + self.strike_lines()

    def strike_lines(self):
        """The middle gate's load capacitors, and a strike source of each kind with its clamp on
        every struck node, all off until a case sets them."""
        lines = self.load_lines()
        for target in self.targets:
            key = target.key
            into, out_of = ("vdd", target.node) if target.sense == "up" else (target.node, "vss")
            lines.append(f"iexp_{key} {into} {out_of} exp({exp_values(0)})")
            lines.append(f"iflat_{key} {into} {out_of} pulse({flat_values(0)})")
            anode, cathode = (target.node, "vdd") if target.sense == "up" else ("vss", target.node)
            lines.append(f"dclamp_{key} {anode} {cathode} dclamp_{key} temp={CLAMP_TEMP}")
            lines.append(f".model dclamp_{key} {CLAMP_MODEL}")
        return lines

    def load_lines(self):
        return [f"cload_{net.lower()} g2_{net.lower()} 0 0" for net in ("POUT", "NOUT")]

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
        """Every node in every state with every strike, then the double exponentials again
        with the middle gate's outputs at max_capacitance."""
        found = [Case(bits, target, strike) for bits in self.states for target in self.targets for strike in STRIKES]
        if self.loads:
            found += [Case(bits, target, strike, True) for bits in self.states for target in self.targets
                      for strike in STRIKES if strike.kind == "exp"]
        return found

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

    def drive_lines(self, bits, vdd):
        lines = [f"alter vlead = {vdd * lead_for(self.cell, bits[0], self.side):g}"]
        for index in range(1, len(self.groups)):
            # each side driver inverts its input
            lines.append(f"alter vside{index} = {vdd * lead_for(self.cell, bits[index], self.side):g}")
        return lines

    def load_alters(self, case):
        if case.loaded and not self.loads:
            raise StrikeError(f"{self.cell.name}: a loaded case needs the loads from Liberty")
        return [f"alter cload_{net.lower()} = {self.loads[net] if case.loaded else 0:g}" for net in ("POUT", "NOUT")]

    def case_lines(self, number, case, step_ns, vdd):
        bits, strike = case.bits, case.strike
        lines = self.drive_lines(bits, vdd) + self.load_alters(case)
        for other in self.targets:
            struck = other == case.target
            charge = strike.charge if struck and strike.kind == "exp" else 0
            current = FLAT_A if struck and strike.kind == "flat" else 0
            lines.append(f"alter @iexp_{other.key}[exp] = [ {exp_values(charge)} ]")
            lines.append(f"alter @iflat_{other.key}[pulse] = [ {flat_values(current)} ]")
        lines += [f"echo start {number}", f"tran {step_ns:g}n {strike.stop_ns:g}n", f"echo case {number}"]
        lines += [f"meas tran {measure.name} {measure.kind} v({measure.node}) "
                  f"from={measure.start:g}n to={measure.stop:g}n" for measure in self.measures(strike)]
        return lines


# HSPLIT_1's chain

# a plain hv inverter at full swing drives A
DRIVER_P = "xdrive_p a lead vdd vdd sg13_hv_pmos w=2u l=0.45u"
DRIVER_N = "xdrive_n a lead vss vss sg13_hv_nmos w=1u l=0.45u"
FOLLOWER = "HINV_1"


def full_swing_input(cell):
    """The one input of a cell that enters a dual-rail path from a full-swing signal, or None."""
    if cell.pairs or len(cell.inputs) != 1 or cell.inputs[0] in cell.rails:
        return None
    if {pin: cell.rails.get(pin) for pin in ("POUT", "NOUT")} != {"POUT": "P", "NOUT": "N"}:
        return None
    return cell.inputs[0]


class SplitChain(Chain):
    """HSPLIT_1 at the head of a chain of HINV_1, A driven at full swing by a plain inverter.

    The struck gate is x2, as in every chain, and x3 is the HINV_1 it drives, on whose outputs
    propagation is judged. x4 is the third gate and x5 the load. The driver has no band of its
    own here, so A is not judged."""

    def __init__(self, cell, follower, loads=None):
        self.input = full_swing_input(cell)
        if self.input is None or "POUT" not in cell.functions or "NOUT" not in cell.functions:
            raise StrikeError(f"{cell.name} does not enter a dual-rail path from one full-swing input")
        if not follower.receiver or len(follower.pairs) != 1 or len(follower.inputs) != 2:
            raise StrikeError(f"{follower.name} is no one-pair receiver to follow {cell.name}")
        self.cell = cell
        self.follower = follower
        self.groups = cell.groups()
        self.side = ()
        self.states = [(0,), (1,)]
        self.series = series_nodes(cell)
        self.follower_series = series_nodes(follower)
        self.targets = struck_targets(cell, self.series)
        self.loads = output_loads(cell, loads)

    def stages(self):
        return ((2, self.cell, self.series), (3, self.follower, self.follower_series),
                (4, self.follower, self.follower_series))

    def stage_nodes(self):
        """(node, net, cell) of every judged node."""
        for stage, cell, series in self.stages():
            yield from ((f"g{stage}_{net.lower()}", net, cell) for net in ("POUT", "NOUT"))
            yield from ((f"x{stage}.{net.lower()}", net, cell) for net in series)

    def judged(self):
        return [(name, net) for name, net, _ in self.stage_nodes()]

    def follower_line(self, stage):
        nets = {self.follower.pairs[0][0]: f"g{stage - 1}_pout", self.follower.pairs[0][1]: f"g{stage - 1}_nout",
                "POUT": f"g{stage}_pout", "NOUT": f"g{stage}_nout", "VDD": "vdd", "VSS": "vss"}
        return f"x{stage} {' '.join(nets[port] for port in self.follower.port_names)} {self.follower.name}"

    def circuit(self, header, netlist, vdd, follower_netlist=None):
        netlists = [netlist] + ([follower_netlist] if follower_netlist and follower_netlist != netlist else [])
        lines = [f"* strikes on {self.cell.name} heading a chain of {self.follower.name}",
                 *spice.header([f'.include "{header}"'], netlists, OPTIONS),
                 f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vlead lead 0 0", DRIVER_P, DRIVER_N]
        nets = {self.input: "a", "POUT": "g2_pout", "NOUT": "g2_nout", "VDD": "vdd", "VSS": "vss"}
        lines.append(f"x2 {' '.join(nets[port] for port in self.cell.port_names)} {self.cell.name}")
        lines += [self.follower_line(stage) for stage in (3, 4, 5)]
        return lines + self.strike_lines()

    def expected(self, bits):
        found = {}
        pins = {self.input: bits[0]}
        for stage, cell, series in self.stages():
            value = output_value(cell, pins)
            found[f"g{stage}_pout"] = found[f"g{stage}_nout"] = value
            for net in series:
                found[f"x{stage}.{net.lower()}"] = series_state(cell, net, pins)
            pins = pins_of(self.follower, (value,))
        return found

    def bands(self, rails):
        return {name: rails[node_rail(cell, net)] for name, net, cell in self.stage_nodes()}

    def drive_lines(self, bits, vdd):
        # the driver inverts
        return [f"alter vlead = {vdd * (1 - bits[0]):g}"]


# HMERGE_1's chain

# Until INV_1 is drawn, this schematic inverter at its sizes stands in for the plain receiver
# whose transfer gives the plain band that judges a full-swing node.
PLAIN_STAND_IN = Path(__file__).resolve().parent.parent / "tests" / "cases" / "plain_inverter_stand_in.sp"
PLAIN_STAND_IN_CELL = "plain_inverter_stand_in"
MERGE_LOAD_F = 10e-15


def merge_output(cell):
    """The plain output of a cell that merges one input pair into one full-swing signal, or None."""
    if len(cell.pairs) != 1 or len(cell.inputs) != 2 or cell.plain_outputs != cell.outputs or len(cell.outputs) != 1:
        return None
    return cell.outputs[0]


def plain_band(sweep, outputs):
    points = slope_points(sweep, outputs)
    if points is None:
        raise StrikeError("the plain inverter's transfer never reaches slope -1 twice, so no plain band holds")
    return Band(*points)


class MergeChain(Chain):
    """HMERGE_1 after two HINV_1, with a fixed load on its output Y.

    x1 and x2 are the drivers and x3 the merge. The state bit is the merge's input pair, so
    Y is its complement. Every node of x2 and of x3 is struck. x1 and x2 are judged against
    the library band and Y against the plain band. The merge's inner nodes sit in the stack
    that is off and drive no gate, so they are struck but not judged."""

    def __init__(self, cell, driver, load=MERGE_LOAD_F):
        self.output = merge_output(cell)
        if self.output is None or cell.rails.get(self.output):
            raise StrikeError(f"{cell.name} does not merge one input pair into one plain output")
        if not driver.receiver or len(driver.pairs) != 1 or len(driver.inputs) != 2:
            raise StrikeError(f"{driver.name} is no one-pair receiver to drive {cell.name}")
        self.cell = cell
        self.driver = driver
        self.groups = cell.groups()
        self.side = ()
        self.states = [(0,), (1,)]
        self.series = series_nodes(cell)
        self.driver_series = series_nodes(driver)
        self.load = load
        self.loads = {}
        self.targets = [Target(net, f"g2_{net.lower()}" if net in driver.port_names else f"x2.{net.lower()}", sense)
                        for net in ["POUT", "NOUT"] + self.driver_series for sense in senses(driver, net)]
        self.targets += [Target(net, self.node(net), sense)
                         for net in [self.output] + self.series for sense in senses(cell, net)]

    def node(self, net):
        return f"g3_{net.lower()}" if net == self.output else f"x3.{net.lower()}"

    def place(self, target):
        return f"x2 {target.net}" if self.driven_by(target) else f"x3 {target.net}"

    def outputs(self, stage):
        if stage == 3:
            return (self.node(self.output),)
        return f"g{stage}_pout", f"g{stage}_nout"

    def driven_by(self, target):
        """Whether a struck node belongs to the driving gate."""
        return target.node.startswith(("g2_", "x2."))

    def judged(self):
        found = []
        for stage in (1, 2):
            found += [(f"g{stage}_{net.lower()}", net) for net in ("POUT", "NOUT")]
            found += [(f"x{stage}.{net.lower()}", net) for net in self.driver_series]
        return found + [(self.node(self.output), self.output)]

    def driver_line(self, name, inputs, outputs):
        nets = {self.driver.pairs[0][0]: inputs[0], self.driver.pairs[0][1]: inputs[1],
                "POUT": outputs[0], "NOUT": outputs[1], "VDD": "vdd", "VSS": "vss"}
        return f"{name} {' '.join(nets[port] for port in self.driver.port_names)} {self.driver.name}"

    def circuit(self, header, netlist, vdd, driver_netlist=None):
        netlists = [netlist] + ([driver_netlist] if driver_netlist and driver_netlist != netlist else [])
        lines = [f"* strikes on {self.cell.name} after two {self.driver.name}",
                 *spice.header([f'.include "{header}"'], netlists + [PLAIN_STAND_IN], OPTIONS),
                 f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vlead lead 0 0", "vplain plain_in 0 0",
                 f"xplain plain_in plain_out vdd vss {PLAIN_STAND_IN_CELL}",
                 self.driver_line("x1", ("lead", "lead"), self.outputs(1)),
                 self.driver_line("x2", self.outputs(1), self.outputs(2))]
        pair = self.cell.pairs[0]
        nets = {pair[0]: "g2_pout", pair[1]: "g2_nout", self.output: self.node(self.output), "VDD": "vdd", "VSS": "vss"}
        lines.append(f"x3 {' '.join(nets[port] for port in self.cell.port_names)} {self.cell.name}")
        lines.append(f"cload_{self.output.lower()} {self.node(self.output)} 0 {self.load:g}")
        return lines + self.strike_lines()

    def expected(self, bits):
        found = {}
        for stage, value in ((1, 1 - bits[0]), (2, bits[0])):
            found[f"g{stage}_pout"] = found[f"g{stage}_nout"] = value
            for net in self.driver_series:
                found[f"x{stage}.{net.lower()}"] = series_state(self.driver, net, pins_of(self.driver, (1 - value,)))
        found[self.node(self.output)] = 1 - bits[0]
        return found

    def pushes(self, bits, target):
        if target.net in self.series:
            pins = pins_of(self.cell, bits)
            state = series_state(self.cell, target.net, pins)
        else:
            state = self.expected(bits)[target.node]
        return state is None or state == (1 if target.sense == "down" else 0)

    def bands(self, rails):
        found = {name: rails[node_rail(self.driver, net)] for name, net in self.judged() if net != self.output}
        found[self.node(self.output)] = rails["plain"]
        return found

    def drive_lines(self, bits, vdd):
        # x1 and x2 each invert, so the lead takes the merge's input level
        return [f"alter vlead = {vdd * bits[0]:g}"]

    # the load on the output is part of the circuit and every case keeps it
    def load_lines(self):
        return []

    def load_alters(self, case):
        return []

    def output_upsets(self, outcomes):
        """Strikes on the driving gate, of any kind, under which Y left its band during the run."""
        return [outcome for outcome in outcomes if self.driven_by(outcome.case.target) and failures(outcome.spread)]


def chain_for(cell, loads=None, folder=None):
    """The strike chain of a cell: three copies and a load, or HSPLIT_1's or HMERGE_1's own."""
    if full_swing_input(cell):
        return SplitChain(cell, schematic.load(FOLLOWER, folder or schematic.CELL_DIR), loads)
    if merge_output(cell):
        return MergeChain(cell, schematic.load(FOLLOWER, folder or schematic.CELL_DIR))
    return Chain(cell, loads)


def measure_name(node, window, kind):
    return f"{node.replace('.', '_')}_{window}_{kind}"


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


# Judging

@dataclass
class Outcome:
    number: int
    case: Case
    before: list = field(default_factory=list)
    after: list = field(default_factory=list)
    spread: list = field(default_factory=list)

    @property
    def recovered(self):
        return not failures(self.before) and not failures(self.after)

    @property
    def propagated(self):
        # the flat pulse stands for no particle and is judged for recovery only
        return self.case.strike.kind == "exp" and bool(failures(self.spread))

    @property
    def upset(self):
        return not self.recovered or self.propagated


def window(values, name, which):
    return values[measure_name(name, which, "min")], values[measure_name(name, which, "max")]


def assess(chain, cases, values, bands):
    outcomes = []
    for number, (case, measured) in enumerate(zip(cases, values)):
        outcome = Outcome(number, case)
        expected = chain.expected(case.bits)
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

        third = {name: window(measured, name, "run") for name in chain.outputs(3)}
        outcome.spread = judge(third, expected, bands)
        outcomes.append(outcome)
    return outcomes


# Critical charge

@dataclass(frozen=True)
class Bisection:
    """Largest charge found not to upset and least charge found to upset.

    low is None where even the lowest charge upsets.
    """

    low: object
    high: float


def bisect(upsets, highest, steps=BISECTION_STEPS, lowest=LOWEST_C):
    """Critical charge of each key, halving the interval on a log scale a fixed number of times.

    highest maps each key to the least charge known to upset it. upsets takes a map of
    key to charge and returns the set of keys that upset, so that every key of one step
    shares a simulation.
    """
    keys = list(highest)
    if any(highest[key] <= lowest for key in keys):
        raise StrikeError(f"a bisection needs an upsetting charge above {charge_label(lowest)}")
    at_lowest = upsets({key: lowest for key in keys})
    found = {key: Bisection(None, lowest) for key in keys if key in at_lowest}
    live = {key: [lowest, highest[key]] for key in keys if key not in at_lowest}
    for _ in range(steps if live else 0):
        middle = {key: math.sqrt(low * high) for key, (low, high) in live.items()}
        hit = upsets(middle)
        for key, charge in middle.items():
            live[key][1 if key in hit else 0] = charge
    found.update({key: Bisection(low, high) for key, (low, high) in live.items()})
    return found


def upset_groups(outcomes):
    """Least of the four charges that upset each (state, node, load), for the groups any of them upsets."""
    found = {}
    for outcome in outcomes:
        case = outcome.case
        if case.strike.kind != "exp" or not outcome.upset:
            continue
        found[case.group] = min(found.get(case.group, math.inf), case.strike.charge)
    return found


def node_charges(chain, groups, bisections):
    """Per struck node, the bisection with the least upsetting charge and its group, or None."""
    found = {}
    for target in chain.targets:
        own = [(bisections[group].high, group) for group in groups if group[1] == target]
        found[target.key] = min(own, key=lambda item: item[0]) if own else None
    return found


# Running

def simulate_cases(chain, circuit, cases, folder, stem, vdd):
    """Measured values of every case, one transient a case in one ngspice process."""
    deck = list(circuit) + [".control", "set num_threads=1"]
    for number, case in enumerate(cases):
        step = step_for(case.strike, chain.pushes(case.bits, case.target))
        deck += chain.case_lines(number, case, step, vdd)
    return finish(chain, circuit, deck, cases, folder, stem, vdd)


def finish(chain, circuit, deck, cases, folder, stem, vdd):
    """Values of every case of deck, and (stem, case, step) of each case run again.

    A transient that stops on 'timestep too small' is run again alone at each of
    spice.RETRY_STEPS_NS in turn, and fails the bench if it stops at the last.
    """
    deck = deck + ["quit", ".endc", ".end"]
    log = spice.simulate(deck, folder, stem)
    path = folder / f"{stem}.log"
    pending = spice.stopped_cases(log, path)
    measures = [chain.measures(case.strike) for case in cases]
    kept = [number for number in range(len(cases)) if number not in pending]
    values = dict(zip(kept, case_values(log, path, [measures[number] for number in kept], kept)))

    def deck_for(numbers, step):
        deck = list(circuit) + [".control", "set num_threads=1"]
        for number in numbers:
            deck += chain.case_lines(number, cases[number], step, vdd)
        return deck

    retried = []
    rounds, pending = spice.run_again(pending, deck_for, folder, stem)
    for step, done, log, path in rounds:
        for number, found in zip(done, case_values(log, path, [measures[number] for number in done], done)):
            values[number] = found
            retried.append((stem, number, step))
    if pending:
        raise StrikeError(f"{folder / stem}: case {pending[0]} ({describe(chain, cases[pending[0]])}) "
                          f"stops on an ngspice error at a {spice.RETRY_STEPS_NS[-1]:g} ns step limit too")
    return [values[number] for number in range(len(cases))], retried


def run(cell, header, netlist, folder, band, loads=None, bisection=True, follower_netlist=None,
        cells=schematic.CELL_DIR):
    """Every strike at one corner, then the critical charge of every group that upsets.

    band holds the library's Band of each rail, which judges every node. loads holds
    max_capacitance of POUT and NOUT in farads; without it no loaded case runs. HSPLIT_1's
    chain takes its HINV_1 from follower_netlist, by default the cell's own netlist.
    """
    if sorted(band) != sorted(RAILS) or not all(isinstance(found, Band) for found in band.values()):
        raise StrikeError(f"{cell.name}: the bench needs the library band of each rail")
    header = Path(header)
    if not header.is_file():
        raise StrikeError(f"{header}: no model header")
    try:
        netlist = spice.check_netlist(cell, netlist)
    except spice.SpiceError as error:
        raise StrikeError(str(error)) from None
    text = netlist.read_text(errors="replace").lower()
    for net in series_nodes(cell):
        if not re.search(rf"(?m)\s{re.escape(net.lower())}\s", text):
            raise StrikeError(f"{netlist}: series node {net} of {cell.name} is not in the extracted netlist")

    chain = chain_for(cell, loads, cells)
    cases = chain.cases()
    vdd = supply(header)
    if isinstance(chain, (SplitChain, MergeChain)):
        other = chain.follower if isinstance(chain, SplitChain) else chain.driver
        try:
            follower_netlist = spice.check_netlist(other, follower_netlist or netlist)
        except spice.SpiceError as error:
            raise StrikeError(str(error)) from None
        circuit = chain.circuit(header.resolve(), netlist, vdd, follower_netlist)
    else:
        circuit = chain.circuit(header.resolve(), netlist, vdd)
    folder = Path(folder)
    started = time.monotonic()

    # the first gate's own transfer goes first, in the same process as the strikes; HSPLIT_1's
    # chain has no first gate of its own kind, so it gets none
    deck = circuit + [".control", "set num_threads=1"]
    if isinstance(chain, MergeChain):
        deck += ["set wr_singlescale", "set wr_vecnames", f"dc vplain 0 {vdd:g} {SWEEP_STEP_V:g}",
                 "wrdata plain.txt v(plain_out)"]
    elif not isinstance(chain, SplitChain):
        deck += ["set wr_singlescale", "set wr_vecnames", f"dc vlead 0 {vdd:g} {SWEEP_STEP_V:g}",
                 f"wrdata transfer.txt {' '.join(TRANSFER)}"]
    for number, case in enumerate(cases):
        deck += chain.case_lines(number, case, step_for(case.strike, chain.pushes(case.bits, case.target)), vdd)
    values, retried = finish(chain, circuit, deck, cases, folder, "strikes", vdd)
    own, rails = {}, dict(band)
    if isinstance(chain, MergeChain):
        sweep, columns = spice.read_columns(folder / "plain.txt", "v-sweep", ["v(plain_out)"])
        rails["plain"] = plain_band(sweep, columns["v(plain_out)"])
    elif not isinstance(chain, SplitChain):
        sweep, columns = spice.read_columns(folder / "transfer.txt", "v-sweep", TRANSFER)
        own = rail_bands(sweep, *(columns[name] for name in TRANSFER))
    bands = chain.bands(rails)
    outcomes = assess(chain, cases, values, bands)

    groups = upset_groups(outcomes)
    steps = []

    def upsets(charges):
        keys = list(charges)
        trial = [Case(key[0], key[1], exp_strike(charges[key]), key[2]) for key in keys]
        stem = f"bisection_{len(steps):02d}"
        found, again = simulate_cases(chain, circuit, trial, folder, stem, vdd)
        steps.append(stem)
        retried.extend(again)
        judged = assess(chain, trial, found, bands)
        return {key for key, outcome in zip(keys, judged) if outcome.upset}

    bisections = bisect(upsets, groups) if groups and bisection else {}
    return {"rails": dict(band), "plain": rails.get("plain"), "own": own, "outcomes": outcomes,
            "seconds": time.monotonic() - started,
            "retried": retried, "loads": chain.loads,
            "groups": groups, "bisections": bisections,
            "charges": node_charges(chain, groups, bisections) if bisection else None,
            "bisection_runs": len(steps)}


def liberty_band(path):
    """The library band of each rail, from the Liberty's input_voltage groups."""
    path = Path(path)
    if not path.is_file():
        raise StrikeError(f"{path}: no Liberty")
    try:
        found = liberty.input_bands(liberty.read_liberty(path.read_text()))
    except liberty.LibertyError as error:
        raise StrikeError(f"{path}: no library band ({error})") from None
    return {rail: Band(*points) for rail, points in found.items()}


def liberty_loads(path, cell):
    """max_capacitance of POUT and NOUT in the cell's Liberty, in farads."""
    path = Path(path)
    if not path.is_file():
        raise StrikeError(f"{path}: no Liberty")
    try:
        found = liberty.pin_max_capacitances(liberty.read_liberty(path.read_text()).one("cell", cell.name))
    except (liberty.LibertyError, KeyError, ValueError) as error:
        raise StrikeError(f"{path}: unreadable Liberty for {cell.name} ({error})") from None
    for name in ("POUT", "NOUT"):
        if name not in found:
            raise StrikeError(f"{path}: {cell.name} pin {name} has no max_capacitance")
    return {name: found[name] * 1e-12 for name in ("POUT", "NOUT")}


# Report

def load_text(chain, loaded):
    if isinstance(chain, MergeChain):
        return f"{chain.load * 1e15:g} fF on {chain.output}"
    if not loaded:
        return "no load"
    return " and ".join(f"{chain.loads[net] * 1e15:g} fF on {net}" for net in ("POUT", "NOUT"))


def state_text(cell, bits):
    return " ".join(f"{group[0]}={bit}" for group, bit in zip(cell.groups(), bits))


def describe(chain, case):
    text = f"{chain.place(case.target)} pulled {case.target.sense}, {state_text(chain.cell, case.bits)}, {case.strike.label}"
    return text + (f", {load_text(chain, True)}" if case.loaded else "")


def verdict_text(verdict, where):
    if verdict.margin == -math.inf:
        return f"{verdict.node} spans {verdict.smallest:.3f} to {verdict.largest:.3f} V {where}, and its rail has no band"
    band = f"the band of {verdict.state}" if verdict.state is not None else "either band"
    return (f"{verdict.node} spans {verdict.smallest:.3f} to {verdict.largest:.3f} V {where}, "
            f"{-verdict.margin:.3f} V outside {band}")


def series_levels(chain, outcomes):
    """For each series net, the verdict of the case that leaves it least inside its band from
    20 ns after the strike, over the three gates, with that case's outcome; {} for a gate
    without series nodes. A margin below 0 is the distance out of the band."""
    nets = {name: net for name, net in chain.judged() if net in chain.series}
    found = {}
    for outcome in outcomes:
        for verdict in outcome.after:
            net = nets.get(verdict.node)
            if net is not None and (net not in found or verdict.margin < found[net][0].margin):
                found[net] = (verdict, outcome)
    return found


def finite(value):
    """A margin for JSON: None where there is none or where a rail without a band made it infinite."""
    return value if value is not None and math.isfinite(value) else None


def series_records(chain, outcomes):
    """series_levels as JSON: each series net's least margin, its window and the case that set it."""
    return [{"net": net, "node": verdict.node, "state": verdict.state,
             "margin_v": finite(verdict.margin),
             "smallest_v": verdict.smallest, "largest_v": verdict.largest, "case": describe(chain, outcome.case)}
            for net, (verdict, outcome) in series_levels(chain, outcomes).items()]


def least(outcomes, which):
    margins = [getattr(outcome, which)[0].margin for outcome in outcomes if getattr(outcome, which)]
    return min(margins) if margins else None


def report_lines(chain, result):
    cell = chain.cell
    lines = []
    # the library band judges; the first gate's own points are printed beside it
    for rail, band in result["rails"].items():
        if band is None:
            lines.append(f"no {rail} band in the library")
            continue
        lines.append(f"vil_{rail.lower()}_v = {band.low:.4f}")
        lines.append(f"vih_{rail.lower()}_v = {band.high:.4f}")
    if result.get("plain"):
        lines.append(f"vil_plain_v = {result['plain'].low:.4f}")
        lines.append(f"vih_plain_v = {result['plain'].high:.4f}")
    for rail, band in result.get("own", {}).items():
        if band is None:
            lines.append(f"no own {rail} band: the first gate's {rail}OUT transfer never reaches slope -1 twice")
            continue
        lines.append(f"own_vil_{rail.lower()}_v = {band.low:.4f}")
        lines.append(f"own_vih_{rail.lower()}_v = {band.high:.4f}")
    if result.get("loads"):
        lines.append(f"loaded cases: the middle gate's outputs carry {load_text(chain, True)} (max_capacitance)")

    outcomes = result["outcomes"]
    for outcome in outcomes:
        if not outcome.recovered:
            where, verdicts = (("before the strike", outcome.before) if failures(outcome.before)
                               else ("from 20 ns after the strike", outcome.after))
            lines.append(f"unrecovered: case {outcome.number}, {describe(chain, outcome.case)}: "
                         f"{verdict_text(verdicts[0], where)}")
    for outcome in outcomes:
        if outcome.propagated:
            lines.append(f"propagated: case {outcome.number}, {describe(chain, outcome.case)}: "
                         f"{verdict_text(outcome.spread[0], 'during the run')}")

    exp = [outcome for outcome in outcomes if outcome.case.strike.kind == "exp"]
    flat = [outcome for outcome in outcomes if outcome.case.strike.kind == "flat"]
    margins = {"recovery_margin_v": least(outcomes, "after"), "propagation_margin_v": least(exp, "spread"),
               "flat_glitch_margin_v": least(flat, "spread")}
    for name, value in margins.items():
        if value is not None and math.isfinite(value):
            lines.append(f"{name} = {value:.4f}")
    for stem, number, step in result.get("retried", []):
        lines.append(f"run again with a {step:g} ns step limit after ngspice stopped: {stem} case {number}")

    # critical charge
    for group, bisection in result.get("bisections", {}).items():
        case = Case(group[0], group[1], exp_strike(result["groups"][group]), group[2])
        where = (f"{chain.place(case.target)} pulled {case.target.sense}, {state_text(cell, case.bits)}, "
                 f"{load_text(chain, case.loaded)}")
        if bisection.low is None:
            lines.append(f"critical charge: {where}: upsets at {charge_label(LOWEST_C)}, the lowest charge tried")
        else:
            lines.append(f"critical charge: {where}: upsets at {charge_label(bisection.high)}, "
                         f"not at {charge_label(bisection.low)} ({BISECTION_STEPS} steps from "
                         f"{charge_label(LOWEST_C)} to {case.strike.label})")
    for target in chain.targets if result.get("charges") is not None else []:
        found = result["charges"][target.key]
        if found is None:
            lines.append(f"no upset: {chain.place(target)} pulled {target.sense} at 10 fC, 100 fC, 1 pC or 10 pC")
        elif result["bisections"][found[1]].low is None:
            lines.append(f"qcrit_{target.key}_fc below {LOWEST_C * 1e15:g}, the lowest charge tried")
        else:
            lines.append(f"qcrit_{target.key}_fc = {found[0] * 1e15:.4g}")

    if isinstance(chain, MergeChain):
        for outcome in chain.output_upsets(outcomes):
            lines.append(f"output upset: case {outcome.number}, {describe(chain, outcome.case)}: "
                         f"{verdict_text(outcome.spread[0], 'during the run')}")
        lines.append(f"output_upsets = {len(chain.output_upsets(outcomes))}")
        found = output_charge(chain, result)
        if found is not None:
            lines.append(f"y_qcrit_fc = {found * 1e15:.4g}")
        elif result.get("charges") is not None:
            # no strike on the output upsets it, so its critical charge lies above the largest one
            largest = max(charge for _, charge in CHARGES)
            lines.append(f"no upset of {chain.output} up to {charge_label(largest)}: its critical charge is given "
                         "as that charge, a lower bound")
            lines.append(f"y_qcrit_fc = {largest * 1e15:.4g}")
    lines.append(f"ngspice time: {result['seconds']:.1f} s for {len(outcomes)} strikes and "
                 f"{result.get('bisection_runs', 0)} bisection runs")
    lines.append(f"strikes = {len(outcomes)}")
    lines.append(f"loaded_strikes = {sum(outcome.case.loaded for outcome in outcomes)}")
    lines.append(f"unrecovered = {sum(not outcome.recovered for outcome in outcomes)}")
    lines.append(f"propagated = {sum(outcome.propagated for outcome in outcomes)}")
    return lines


def output_charge(chain, result):
    """Least critical charge over the strikes on a merge's own output, in C, or None where none
    of them upsets it up to the largest charge. Below the lowest charge tried it is that charge."""
    found = [result["charges"][target.key] for target in chain.targets
             if target.net == chain.output and result.get("charges") and result["charges"][target.key]]
    return min(charge for charge, _ in found) if found else None


def miss_record(chain, outcome):
    """An unrecovered strike: the case, the window in which it fails and every node outside its band there."""
    window, verdicts = (("before", outcome.before) if failures(outcome.before) else ("after", outcome.after))
    return {"case": describe(chain, outcome.case), "window": window,
            "nodes": [{"node": verdict.node, "margin_v": finite(verdict.margin)}
                      for verdict in failures(verdicts)]}


def record(chain, result, corner):
    """The figures a datasheet takes from one bench run, as JSON."""
    outcomes = result["outcomes"]
    exp = [outcome for outcome in outcomes if outcome.case.strike.kind == "exp"]
    flat = [outcome for outcome in outcomes if outcome.case.strike.kind == "flat"]

    nodes = []
    for target in chain.targets:
        found = result["charges"].get(target.key)
        entry = {"net": target.net, "sense": target.sense,
                 "upsets": sum(outcome.upset for outcome in exp if outcome.case.target == target)}
        if found is not None:
            high, group = found
            bisection = result["bisections"][group]
            entry |= {"critical_charge_c": high, "not_upset_c": bisection.low,
                      "state": state_text(chain.cell, group[0]), "loaded": group[2]}
        nodes.append(entry)
    return {
        "generator": MODULE,
        "cell": chain.cell.name,
        "corner": corner,
        "loads_f": chain.loads,
        "bands_v": {rail: [band.low, band.high] if band else None for rail, band in result["rails"].items()},
        "own_bands_v": {rail: [band.low, band.high] if band else None for rail, band in result.get("own", {}).items()},
        "strikes": len(outcomes),
        "loaded_strikes": sum(outcome.case.loaded for outcome in outcomes),
        "loaded_upsets": sum(outcome.case.loaded and outcome.upset for outcome in outcomes),
        "unrecovered": sum(not outcome.recovered for outcome in outcomes),
        "propagated": sum(outcome.propagated for outcome in outcomes),
        "recovery_margin_v": finite(least(outcomes, "after")),
        "propagation_margin_v": finite(least(exp, "spread")),
        "flat_glitch_margin_v": finite(least(flat, "spread")),
        "bisection_steps": BISECTION_STEPS,
        "lowest_charge_c": LOWEST_C,
        "nodes": nodes,
        "misses": [miss_record(chain, outcome) for outcome in outcomes if not outcome.recovered],
        "series_levels": series_records(chain, outcomes),
    } | (merge_record(chain, result) if isinstance(chain, MergeChain) else {})


def merge_record(chain, result):
    """The figures of HMERGE_1's bench: the plain band, Y's upsets from the driver and Y's critical charge."""
    return {"plain_band_v": [result["plain"].low, result["plain"].high],
            "load_f": chain.load,
            "output_upsets": len(chain.output_upsets(result["outcomes"])),
            "output_upset_cases": [describe(chain, outcome.case) for outcome in chain.output_upsets(result["outcomes"])],
            "output_critical_charge_c": output_charge(chain, result)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {MODULE}")
    parser.add_argument("cell")
    parser.add_argument("--header", required=True, help="models and supply of the corner ($SIGNOFF_HEADER)")
    parser.add_argument("--netlist", required=True, help="extracted cell ($SIGNOFF_NETLIST)")
    parser.add_argument("--out", required=True, type=Path, help="run folder ($SIGNOFF_DIR)")
    parser.add_argument("--corner", required=True, help="corner name ($SIGNOFF_CORNER)")
    parser.add_argument("--liberty", type=Path, help="Liberty whose max_capacitance loads the struck gate and whose "
                        "input_voltage groups give the library band (default lib/wolmark_CORNER.lib)")
    parser.add_argument("--cells", dest="folder", default=schematic.CELL_DIR, type=Path, help="folder of the schematics")
    args = parser.parse_args(argv)

    try:
        cell = schematic.load(args.cell, args.folder)
        library = args.liberty or Path("lib") / f"wolmark_{args.corner}.lib"
        loads = None if merge_output(cell) else liberty_loads(library, cell)
        band = liberty_band(library)
        folder = args.out / args.cell
        result = run(cell, args.header, args.netlist, folder, band, loads, cells=args.folder)
        chain = chain_for(cell, loads, args.folder)
        (folder / "result.json").write_text(json.dumps(record(chain, result, args.corner), indent=1) + "\n")
    except (StrikeError, spice.SpiceError, OSError, ValueError) as error:
        print(f"{MODULE}: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(chain, result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
