"""Delay, slew, pin capacitance and static power of the cells, from ngspice."""

import argparse
import itertools
import json
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from wolmark import bands, corners, schematic, spice, template
from wolmark.views import verilog

MODULE = "wolmark.characterise"
SLEWS_NS = (0.05, 0.25, 1.0, 4.0, 16.0)
LOADS_FF = (2.0, 5.0, 10.0, 20.0, 40.0)
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8
# Gear at reltol 1e-4 left POUT's slow tail 12 mV low and its slew 3.6 % short. These
# settings came within 0.7 % of runs with a 1 ps step limit. Trapezoidal integration is
# no use here, because its ringing in the source currents spoils the pin charge.
SIMULATOR_OPTIONS = "method=gear reltol=1e-5 trtol=1"
MAX_STEP_NS = 0.5
DRIVER = "HINV_1"
TRANSFER_STEP_V = 0.002


class CharacterisationError(RuntimeError):
    pass


# Levels and logic

def pin_levels(cell, pin, vdd):
    """(low, high) drive of an input; (highest 0, lowest 1) of an output."""
    direction = cell.direction(pin)
    rail = cell.rails.get(pin)
    if rail:
        return template.level_pair(rail, direction, vdd)
    if direction == "input":
        return tuple(template.volts(level, vdd) for level in template.FULL_SWING_INPUT)
    return 0.1 * vdd, 0.9 * vdd


def evaluate(cell, text, state):
    """A Liberty function at one input state (a dict of 0 and 1)."""
    return verilog.value(text, set(cell.inputs), state)


def legal_states(cell):
    """Every legal input state, as bits over the cell's input groups."""
    return list(itertools.product((0, 1), repeat=len(cell.groups())))


def as_pins(cell, bits):
    return {pin: bit for group, bit in zip(cell.groups(), bits) for pin in group}


def outputs_at(cell, bits):
    state = as_pins(cell, bits)
    return {pin: evaluate(cell, cell.functions[pin], state) for pin in cell.outputs}


def walk(cell, bits):
    """States from the start (every input low) to bits, one group at a time."""
    states = [tuple(0 for _ in bits)]
    for index, bit in enumerate(bits):
        if bit:
            states.append(states[-1][:index] + (1,) + states[-1][index + 1:])
    return states


def sense(cell, output, group):
    """Liberty timing_sense of output against one input group."""
    moves = set()
    for bits in legal_states(cell):
        index = cell.groups().index(group)
        if bits[index]:
            continue
        low = outputs_at(cell, bits)[output]
        high = outputs_at(cell, bits[:index] + (1,) + bits[index + 1:])[output]
        if low != high:
            moves.add(high - low)
    if moves == {1}:
        return "positive_unate"
    if moves == {-1}:
        return "negative_unate"
    return "non_unate"


@dataclass(frozen=True)
class Arc:
    """One group of inputs moving in one direction from one side state."""

    group: tuple
    edge: int
    before: tuple
    after: tuple

    def name(self):
        direction = "rise" if self.edge else "fall"
        return f"{'_'.join(self.group)}_{direction}_{''.join(map(str, self.before))}"


def arcs(cell):
    found = []
    groups = cell.groups()
    for index, group in enumerate(groups):
        for edge in (1, 0):
            for before in legal_states(cell):
                if before[index] != 1 - edge:
                    continue
                after = before[:index] + (edge,) + before[index + 1:]
                if outputs_at(cell, before) != outputs_at(cell, after):
                    found.append(Arc(group, edge, before, after))
    return found


def slowest(results):
    """Per grid point, the delay and slew of the side state with the longest delay."""
    if not results:
        raise CharacterisationError("no side state to pick from")
    shapes = {(len(result["delay"]), len(result["delay"][0])) for result in results}
    if len(shapes) != 1:
        raise CharacterisationError("side states were measured on different grids")
    rows, columns = shapes.pop()
    delay = [[0.0] * columns for _ in range(rows)]
    slew = [[0.0] * columns for _ in range(rows)]
    for row, column in itertools.product(range(rows), range(columns)):
        worst = max(results, key=lambda result: result["delay"][row][column])
        delay[row][column] = worst["delay"][row][column]
        slew[row][column] = worst["slew"][row][column]
    return {"delay": delay, "slew": slew}


def check_window(timings, settle_ns):
    """Four delays and five slews of every arc, at the fastest input slew, must fit in the settle window.

    Sign-off holds each vector for that long or for step_ns, whichever is more, so a longer
    arc would be re-simulated with a later end level than ours."""
    for arc in timings:
        slews = arc["slew_ns"][0] if arc["slew_ns"] else [0.0] * len(arc["delay_ns"][0])
        for column, (delay, slew) in enumerate(zip(arc["delay_ns"][0], slews)):
            needed = 4 * delay + 5 * slew
            if needed >= settle_ns:
                raise CharacterisationError(
                    f"{arc['related']} to {arc['pin']} {arc['edge']} at load index {column} needs {needed:.4g} ns, "
                    f"more than the {settle_ns:g} ns settle window")


# Stimulus

def ramp_ns(slew_ns):
    """How long a straight edge lasts whose 20 to 80 % takes slew_ns."""
    return slew_ns / (UPPER - LOWER)


@dataclass(frozen=True)
class Timing:
    """When the edges of one run happen, in ns. The last edge is the one measured."""

    edges: tuple
    ramps: tuple
    settle: float

    @property
    def measured(self):
        return self.edges[-1]

    @property
    def start(self):
        return self.edges[-1] - self.ramps[-1] / 2

    @property
    def end(self):
        return self.edges[-1] + self.ramps[-1] + self.settle


def timing(transitions, slew_ns, settle_ns=template.SETTLE_NS):
    """Earlier edges one settle window apart, then the measured edge after one more window."""
    quick = ramp_ns(max(0.05, settle_ns / 200))
    earlier = [settle_ns * (at + 1) for at in range(transitions - 1)]
    watch = settle_ns * transitions if transitions > 1 else 0.02 * settle_ns
    ramp = ramp_ns(slew_ns)
    return Timing(tuple(earlier) + (watch + ramp,), (quick,) * len(earlier) + (ramp,), settle_ns)


def pwl(cell, pin, states, when, vdd, by_pin=False):
    """An input's source through the states, which hold a bit for each input group, or for
    each input where by_pin."""
    low, high = pin_levels(cell, pin, vdd)
    level = {0: low, 1: high}
    if by_pin:
        index = cell.inputs.index(pin)
    else:
        index = next(at for at, group in enumerate(cell.groups()) if pin in group)
    points = [(0.0, level[states[0][index]])]
    for at, (edge, ramp) in enumerate(zip(when.edges, when.ramps)):
        old, new = states[at][index], states[at + 1][index]
        if old != new:
            points += [(edge - ramp / 2, level[old]), (edge + ramp / 2, level[new])]
    return points


def pwl_text(points):
    return " ".join(f"{at * 1e-9:.6g} {volts:.6g}" for at, volts in points)


# Deck and measurement

def node(port):
    return port.lower()


def circuit(cell, netlist, corner, options=SIMULATOR_OPTIONS):
    lines = spice.header(corners.model_lines(corner), [netlist], options) + [
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        f"xdut {' '.join(node(port) for port in cell.port_names)} {cell.name}",
    ]
    return lines


def measure(times, values, when, rising, bounds, what):
    """Delay and slew of one output edge, on the swing it makes within the window."""
    start = spice.at_time(times, values, when.start)
    end = values[-1]
    highest_zero, lowest_one = bounds
    low, high = (start, end) if rising else (end, start)
    if low > highest_zero or high < lowest_one:
        raise CharacterisationError(f"{what}: runs from {start:.4g} V to {end:.4g} V, which does not pass "
                                    f"{highest_zero:.4g} V and {lowest_one:.4g} V within {when.settle:g} ns")
    marks = {}
    for name, share in (("lower", LOWER), ("middle", MIDDLE), ("upper", UPPER)):
        fraction = share if rising else 1 - share
        found = spice.crossing(times, values, low + fraction * (high - low), rising, when.start)
        if found is None:
            raise CharacterisationError(f"{what}: never crosses its {share:.0%} level "
                                        f"{low + fraction * (high - low):.4g} V")
        marks[name] = found
    return {"delay": marks["middle"] - when.measured, "slew": abs(marks["upper"] - marks["lower"])}


def charge(times, amperes, start):
    """Charge that a source delivered after start, less its standing current, in coulombs."""
    standing = amperes[-1]
    total = 0.0
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        left = max(times[index - 1], start)
        share = (left - times[index - 1]) / (times[index] - times[index - 1])
        current = amperes[index - 1] + share * (amperes[index] - amperes[index - 1])
        total += ((current + amperes[index]) / 2 - standing) * (times[index] - left) * 1e-9
    return total


# Delay and slew

def run_arc(cell, netlist, corner, arc, folder, slews=SLEWS_NS, loads=LOADS_FF):
    """One ngspice process over the slew and load grid of one arc."""
    states = walk(cell, arc.before) + [arc.after]
    moving = outputs_at(cell, arc.before), outputs_at(cell, arc.after)
    switching = [pin for pin in cell.outputs if moving[0][pin] != moving[1][pin]]
    vectors = [f"v({node(pin)})" for pin in cell.outputs] + [f"i(v{node(pin)})" for pin in cell.inputs]

    first = timing(len(states) - 1, slews[0])
    deck = [f"* {cell.name} {arc.name()} at {corner.name}"] + circuit(cell, netlist, corner)
    deck += [f"v{node(pin)} {node(pin)} 0 pwl({pwl_text(pwl(cell, pin, states, first, corner.vdd))})" for pin in cell.inputs]
    deck += [f"c{node(pin)} {node(pin)} 0 {loads[0]:g}f" for pin in cell.outputs]
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    points = list(itertools.product(range(len(slews)), range(len(loads))))
    windows = {}
    for row, column in points:
        when = timing(len(states) - 1, slews[row])
        windows[row, column] = when
        deck += [f"alter @v{node(pin)}[pwl] = [ {pwl_text(pwl(cell, pin, states, when, corner.vdd))} ]" for pin in cell.inputs]
        deck += [f"alter c{node(pin)} = {loads[column] * 1e-15:.6g}" for pin in cell.outputs]
        begin = max(0.0, when.start - when.ramps[-1])
        deck += [f"tran {MAX_STEP_NS / 50:g}n {when.end:.6g}n {begin:.6g}n {MAX_STEP_NS:g}n",
                 f"wrdata point_{row}_{column}.txt {' '.join(vectors)}", "destroy all"]
    deck += ["quit", ".endc", ".end"]
    spice.run(deck, folder, "arc")

    figures = {pin: {"delay": [[0.0] * len(loads) for _ in slews], "slew": [[0.0] * len(loads) for _ in slews]}
               for pin in switching}
    charges = {}
    for row, column in points:
        when = windows[row, column]
        times, waves = spice.read_waves(folder / f"point_{row}_{column}.txt", vectors, when.end)
        for pin in switching:
            what = f"{cell.name} {pin} for {arc.name()} at {corner.name}, slew {slews[row]:g} ns, load {loads[column]:g} fF"
            found = measure(times, waves[f"v({node(pin)})"], when, bool(moving[1][pin]), pin_levels(cell, pin, corner.vdd), what)
            figures[pin]["delay"][row][column] = found["delay"]
            figures[pin]["slew"][row][column] = found["slew"]
        if (row, column) == (0, 0):
            for pin in arc.group:
                low, high = pin_levels(cell, pin, corner.vdd)
                charges[pin] = abs(charge(times, waves[f"i(v{node(pin)})"], when.start)) / (high - low)
    return figures, charges


# Three-state outputs

# A disable arc is timed from the input's 50 % point until the output has moved a tenth of
# vdd from the level it starts at, with a resistor to the other rail beside the table's load.
# Against the driving stack the resistor leaves the output 0.07 to 0.15 V off its rail.
PULL_OHMS = 100e3
DISABLE_SHARE = 0.1
THREE_STATE_KINDS = ("three_state_enable", "three_state_disable")


def pin_states(cell):
    """Every legal input state, as bits over the cell's inputs one by one."""
    legal = cell.legal()
    return [bits for bits in itertools.product((0, 1), repeat=len(cell.inputs))
            if legal is None or evaluate(cell, legal, dict(zip(cell.inputs, bits)))]


def driven(cell, output, bits):
    """An output's value at a state over the inputs, or None where it is off."""
    state = dict(zip(cell.inputs, bits))
    if output in cell.three_state and evaluate(cell, cell.three_state[output], state):
        return None
    return evaluate(cell, cell.functions[output], state)


def flipped(bits, index):
    return bits[:index] + (1 - bits[index],) + bits[index + 1:]


@dataclass(frozen=True)
class PinArc:
    """One input moving alone from one legal state to another, as sign-off times a cell
    whose legal states let its pins move apart. level is the output's driven level: after
    the edge for an enable or combinational arc, before it for a disable arc."""

    output: str
    pin: str
    edge: int
    before: tuple
    after: tuple
    kind: str
    level: int

    @property
    def table(self):
        """Liberty's table edge: an enable arc's rise is Z to 1, a disable arc's rise is 0 to Z."""
        if self.kind == "three_state_disable":
            return "fall" if self.level else "rise"
        return "rise" if self.level else "fall"

    def name(self):
        return f"{self.output}_{self.pin}_{'rise' if self.edge else 'fall'}_{''.join(map(str, self.before))}"


def pin_arcs(cell):
    """Every arc of a cell with three-state outputs, one moving input at a time."""
    legal = set(pin_states(cell))
    found = []
    for before in sorted(legal):
        for index, pin in enumerate(cell.inputs):
            after = flipped(before, index)
            if after not in legal:
                continue
            for output in cell.outputs:
                old, new = driven(cell, output, before), driven(cell, output, after)
                if old == new:
                    continue
                if old is None:
                    kind, level = "three_state_enable", new
                elif new is None:
                    kind, level = "three_state_disable", old
                else:
                    kind, level = "combinational", new
                found.append(PinArc(output, pin, after[index], before, after, kind, level))
    return found


def approach(cell, arc):
    """The fewest legal states, one input moving at a time, from every input low to the
    arc's state before its edge with the output last driven to the other rail (enable) or
    driven there (disable, combinational), then the state after the edge."""
    legal = set(pin_states(cell))
    start = tuple(0 for _ in cell.inputs)
    if start not in legal or driven(cell, arc.output, start) is None:
        raise CharacterisationError(f"{cell.name}: the state with every input low must be legal and drive {arc.output}")
    wanted = 1 - arc.level if arc.kind == "three_state_enable" else None
    first = (start, driven(cell, arc.output, start))
    paths = {first: (start,)}
    frontier = [first]
    while frontier:
        bits, held = frontier.pop(0)
        if bits == arc.before and wanted in (None, held):
            return list(paths[bits, held]) + [arc.after]
        for index in range(len(cell.inputs)):
            following = flipped(bits, index)
            if following not in legal:
                continue
            value = driven(cell, arc.output, following)
            key = (following, held if value is None else value)
            if key not in paths:
                paths[key] = paths[bits, held] + (following,)
                frontier.append(key)
    raise CharacterisationError(f"{cell.name}: no legal sequence reaches {arc.name()} with {arc.output} "
                                f"at {wanted}")


def pin_sense(cell, output, pin, kind="combinational"):
    """timing_sense of an output against one input. An enable arc takes the sense of the
    enable (the three-state condition's negation) and a disable arc that of the condition
    itself, as Liberty's three-state arcs are read: the sense names the input edge that
    turns the output on, or off."""
    index = cell.inputs.index(pin)
    legal = set(pin_states(cell))
    moves = set()
    for bits in legal:
        after = flipped(bits, index)
        if bits[index] or after not in legal:
            continue
        old, new = driven(cell, output, bits), driven(cell, output, after)
        if kind == "three_state_enable":
            moves.add((new is not None) - (old is not None))
        elif kind == "three_state_disable":
            moves.add((new is None) - (old is None))
        elif old is not None and new is not None:
            moves.add(new - old)
    moves.discard(0)
    if moves == {1}:
        return "positive_unate"
    if moves == {-1}:
        return "negative_unate"
    return "non_unate"


def measure_disable(times, values, when, level, vdd, what):
    """Delay until an output driven to level has moved DISABLE_SHARE of vdd towards the other rail."""
    start = spice.at_time(times, values, when.start)
    target = start - DISABLE_SHARE * vdd if level else start + DISABLE_SHARE * vdd
    found = spice.crossing(times, values, target, not level, when.start)
    if found is None:
        raise CharacterisationError(f"{what}: never moves {DISABLE_SHARE * vdd:.3g} V from {start:.4g} V")
    return found - when.measured


def run_pin_arc(cell, netlist, corner, arc, folder, slews=SLEWS_NS, loads=LOADS_FF):
    """One ngspice process over the slew and load grid of one arc of a three-state cell."""
    states = approach(cell, arc)
    vectors = [f"v({node(arc.output)})"] + [f"i(v{node(pin)})" for pin in cell.inputs]
    first = timing(len(states) - 1, slews[0])
    deck = [f"* {cell.name} {arc.name()} at {corner.name}"] + circuit(cell, netlist, corner)
    deck += [f"v{node(pin)} {node(pin)} 0 pwl({pwl_text(pwl(cell, pin, states, first, corner.vdd, True))})"
             for pin in cell.inputs]
    deck += [f"c{node(pin)} {node(pin)} 0 {loads[0]:g}f" for pin in cell.outputs]
    disable = arc.kind == "three_state_disable"
    if disable:
        deck.append(f"rpull {node(arc.output)} {'vss' if arc.level else 'vdd'} {PULL_OHMS:g}")
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    points = list(itertools.product(range(len(slews)), range(len(loads))))
    windows = {}
    for row, column in points:
        when = timing(len(states) - 1, slews[row])
        windows[row, column] = when
        deck += [f"alter @v{node(pin)}[pwl] = [ {pwl_text(pwl(cell, pin, states, when, corner.vdd, True))} ]"
                 for pin in cell.inputs]
        deck += [f"alter c{node(pin)} = {loads[column] * 1e-15:.6g}" for pin in cell.outputs]
        begin = max(0.0, when.start - when.ramps[-1])
        deck += [f"tran {MAX_STEP_NS / 50:g}n {when.end:.6g}n {begin:.6g}n {MAX_STEP_NS:g}n",
                 f"wrdata point_{row}_{column}.txt {' '.join(vectors)}", "destroy all"]
    deck += ["quit", ".endc", ".end"]
    spice.run(deck, folder, "arc")

    found = {"delay": [[0.0] * len(loads) for _ in slews],
             "slew": None if disable else [[0.0] * len(loads) for _ in slews]}
    charge_f = None
    for row, column in points:
        when = windows[row, column]
        times, waves = spice.read_waves(folder / f"point_{row}_{column}.txt", vectors, when.end)
        what = (f"{cell.name} {arc.output} for {arc.name()} at {corner.name}, slew {slews[row]:g} ns, "
                f"load {loads[column]:g} fF")
        values = waves[f"v({node(arc.output)})"]
        if disable:
            found["delay"][row][column] = measure_disable(times, values, when, arc.level, corner.vdd, what)
        else:
            edge = measure(times, values, when, bool(arc.level), pin_levels(cell, arc.output, corner.vdd), what)
            found["delay"][row][column] = edge["delay"]
            found["slew"][row][column] = edge["slew"]
        if (row, column) == (0, 0):
            low, high = pin_levels(cell, arc.pin, corner.vdd)
            charge_f = abs(charge(times, waves[f"i(v{node(arc.pin)})"], when.start)) / (high - low)
    return found, charge_f


def pin_timings(cell, netlist, corner, folder):
    """Timing entries of a three-state cell, the slowest side state of each table, and the
    input capacitance by direction."""
    tables, capacitance = {}, {}
    for arc in pin_arcs(cell):
        found, farads = run_pin_arc(cell, netlist, corner, arc, folder / arc.name())
        tables.setdefault((arc.output, arc.pin, arc.kind, arc.table), []).append(found)
        direction = "rise" if arc.edge else "fall"
        capacitance.setdefault(arc.pin, {}).setdefault(direction, []).append(farads)
    timings = []
    for (output, pin, kind, edge), results in sorted(tables.items()):
        if kind == "three_state_disable":
            padded = [{"delay": result["delay"], "slew": result["delay"]} for result in results]
            picked = {"delay": slowest(padded)["delay"], "slew": None}
        else:
            picked = slowest(results)
        timings.append({"pin": output, "related": pin, "edge": edge, "type": kind,
                        "sense": pin_sense(cell, output, pin, kind), "delay_ns": picked["delay"],
                        "slew_ns": picked["slew"]})
    return timings, capacitance


def off_state(cell, pin):
    """The first legal input state that turns a three-state output off.

    Every input is searched alone, not pair by pair, because a dual-rail cell such as
    HMERGE_1 is off only while a strike holds its pair apart."""
    for bits in pin_states(cell):
        state = dict(zip(cell.inputs, bits))
        if evaluate(cell, cell.three_state[pin], state):
            return state
    raise CharacterisationError(f"{cell.name}: no input state turns {pin} off")


def run_off_capacitance(cell, netlist, corner, pin, folder, slew_ns=SLEWS_NS[0]):
    """Capacitance of a three-state output with its driver off: charge over swing of a source on it."""
    pins = off_state(cell, pin)
    low, high = 0.0, corner.vdd
    ramp = ramp_ns(slew_ns)
    settle = template.SETTLE_NS
    rise, fall = settle / 4, settle / 2
    end = fall + ramp + settle / 4
    deck = [f"* {cell.name} {pin} with its driver off at {corner.name}"] + circuit(cell, netlist, corner)
    deck += [f"v{node(name)} {node(name)} 0 {pin_levels(cell, name, corner.vdd)[pins[name]]:.6g}" for name in cell.inputs]
    points = [(0.0, low), (rise - ramp / 2, low), (rise + ramp / 2, high), (fall - ramp / 2, high), (fall + ramp / 2, low)]
    deck.append(f"v{node(pin)} {node(pin)} 0 pwl({pwl_text(points)})")
    deck += [f"c{node(other)} {node(other)} 0 {LOADS_FF[0]:g}f" for other in cell.outputs if other != pin]
    vector = f"i(v{node(pin)})"
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {MAX_STEP_NS / 50:g}n {end:.6g}n 0 {MAX_STEP_NS:g}n", f"wrdata off.txt {vector}", "quit", ".endc", ".end"]
    spice.run(deck, folder, "off")
    times, waves = spice.read_waves(folder / "off.txt", [vector], end)
    amperes = waves[vector]
    middle = [at for at, when in enumerate(times) if when <= (rise + fall) / 2]
    charged = abs(charge(times[:middle[-1] + 1], amperes[:middle[-1] + 1], rise - ramp))
    discharged = abs(charge(times, amperes, fall - ramp))
    return {"rise_pf": charged / (high - low) * 1e12, "fall_pf": discharged / (high - low) * 1e12,
            "state": " & ".join(name if pins[name] else f"!{name}" for name in cell.inputs)}


# Static power

def operating_points(log, path, count, needed):
    """The printed values of each state, in order, from a log of echo state N and print lines."""
    blocks = re.split(r"(?m)^state (\d+)\s*$", log)
    if len(blocks) != 2 * count + 1:
        raise CharacterisationError(f"{path}: found {len(blocks) // 2} of {count} states")
    found = []
    for at in range(count):
        if int(blocks[2 * at + 1]) != at:
            raise CharacterisationError(f"{path}: states out of order")
        values = dict(re.findall(rf"(?m)^\s*(\S+)\s*=\s*({spice.NUMBER})\s*$", blocks[2 * at + 2]))
        if missing := [name for name in needed if name not in values]:
            raise CharacterisationError(f"{path}: state {at} has no value for {', '.join(missing)}")
        found.append({name: float(values[name]) for name in needed})
    return found


def check_levels(cell, bits, values, vdd, where):
    """Each output of an operating point sits at the logic level its function gives."""
    for pin, level in (outputs_at(cell, bits) if cell.inputs else {}).items():
        volts = values[f"v({node(pin)})"]
        highest_zero, lowest_one = pin_levels(cell, pin, vdd)
        if (level and volts < lowest_one) or (not level and volts > highest_zero):
            raise CharacterisationError(f"{cell.name} at {where}: {pin} sits at {volts:.4g} V in state "
                                        f"{liberty_when(cell, bits)}, not at logic {level}")


def run_static(cell, netlist, corner, folder):
    """DC power from every source in each legal state, driven at the table's levels."""
    deck = [f"* {cell.name} static power at {corner.name}"] + circuit(cell, netlist, corner)
    states = legal_states(cell) if cell.inputs else [()]
    start = as_pins(cell, states[0])
    for pin in cell.inputs:
        deck.append(f"v{node(pin)} {node(pin)} 0 {pin_levels(cell, pin, corner.vdd)[start[pin]]:.6g}")
    sources = ["vvdd", "vvss"] + [f"v{node(pin)}" for pin in cell.inputs]
    deck += [".control", "set num_threads=1"]
    for at, bits in enumerate(states):
        pins = as_pins(cell, bits)
        deck += [f"alter v{node(pin)} = {pin_levels(cell, pin, corner.vdd)[pins[pin]]:.6g}" for pin in cell.inputs]
        deck += ["op", f"echo state {at}"]
        deck += [f"print i({source})" for source in sources] + [f"print v({node(pin)})" for pin in cell.outputs]
    deck += ["quit", ".endc", ".end"]
    log = spice.run(deck, folder, "static")
    needed = [f"i({source})" for source in sources] + [f"v({node(pin)})" for pin in cell.outputs]
    points = operating_points(log, folder / "static.log", len(states), needed)

    results = []
    for bits, values in zip(states, points):
        pins = as_pins(cell, bits)
        levels = {"vvdd": corner.vdd, "vvss": 0.0}
        levels |= {f"v{node(pin)}": pin_levels(cell, pin, corner.vdd)[pins[pin]] for pin in cell.inputs}
        power = -sum(levels[source] * values[f"i({source})"] for source in sources)
        check_levels(cell, bits, values, corner.vdd, corner.name)
        results.append({"when": liberty_when(cell, bits) if cell.inputs else "", "power_w": power,
                        "supply_a": -values["i(vvdd)"]})
    return results


def driven_cell(title, cell, netlist, driver_netlist, point, options):
    """Deck lines of the cell on its own supply vdut, with the drivers' netlist at hand."""
    deck = [title] + spice.header(corners.model_lines(point), [netlist], options) + [
        f"vvdd vdd 0 {point.vdd:g}",
        f"vdut vdd_dut 0 {point.vdd:g}",
        "vvss vss 0 0",
    ]
    if driver_netlist != netlist:
        deck.append(f'.include "{driver_netlist}"')
    nodes = {port: node(port) for port in cell.port_names}
    nodes["VDD"] = "vdd_dut"
    deck.append(f"xdut {' '.join(nodes[port] for port in cell.port_names)} {cell.name}")
    return deck


def run_static_driven(cell, netlist, driver_netlist, point, folder, states=None):
    """Supply current of the cell alone in each legal state, each input pair driven by an HINV_1."""
    deck = driven_cell(f"* {cell.name} static current at {point.name}", cell, netlist, driver_netlist, point,
                       SIMULATOR_OPTIONS)
    if states is None:
        states = legal_states(cell) if cell.inputs else [()]
    sources = []
    for index, group in enumerate(cell.groups()):
        source = f"vdrive{index}"
        sources.append(source)
        if len(group) == 2:
            # the driver inverts, so its own input takes the opposite level
            deck.append(f"xdrive{index} d{index} d{index} {node(group[0])} {node(group[1])} vdd vss {DRIVER}")
            deck.append(f"{source} d{index} 0 0")
        else:
            deck.append(f"{source} {node(group[0])} 0 0")
    deck += [".control", "set num_threads=1"]
    for at, bits in enumerate(states):
        for index, group in enumerate(cell.groups()):
            level = 1 - bits[index] if len(group) == 2 else bits[index]
            deck.append(f"alter {sources[index]} = {point.vdd * level:g}")
        deck += ["op", f"echo state {at}", "print i(vdut)"]
        deck += [f"print v({node(pin)})" for pin in cell.inputs + cell.outputs]
    deck += ["quit", ".endc", ".end"]
    log = spice.run(deck, folder, "static_driven")
    needed = ["i(vdut)"] + [f"v({node(pin)})" for pin in cell.inputs + cell.outputs]
    points = operating_points(log, folder / "static_driven.log", len(states), needed)

    results = []
    for bits, values in zip(states, points):
        check_levels(cell, bits, values, point.vdd, point.name)
        results.append({"when": liberty_when(cell, bits) if cell.inputs else "", "supply_a": -values["i(vdut)"],
                        "inputs_v": {pin: values[f"v({node(pin)})"] for pin in cell.inputs},
                        "outputs_v": {pin: values[f"v({node(pin)})"] for pin in cell.outputs}})
    return results


# Static current a fixed time after the last input edge. A reduced-swing low level creeps on
# currents of a few fA, so a DC solution depends on where ngspice starts it; a driven transient
# does not. The step is bounded because longer steps make the current noisy, and abstol sits
# below those currents: at ngspice's 1 pA HNAND2_1's POUT stays near 1.11 V for 1 ms at
# mos_ff -40 C instead of creeping to 0.67 V.
STATIC_TIMES_S = (10e-6, 1e-3)
STATIC_EDGE_S = 1e-9
STATIC_MAX_STEP_S = 1e-6
STATIC_ABSTOL_A = 1e-15


def run_static_transient(cell, netlist, driver_netlist, point, folder, states=None):
    """Supply current of the cell alone at each of STATIC_TIMES_S after every input pair
    switches into a legal state from its complement, each pair driven by an HINV_1 and a
    full-swing input by a 1 ns edge, with the outputs at the logic levels of the table at
    the last time."""
    if states is None:
        states = legal_states(cell)
    results = static_transient(cell, netlist, driver_netlist, point, folder, states)
    for bits, result in zip(states, results):
        check_levels(cell, bits, {f"v({node(pin)})": volts for pin, volts in result["outputs_v"][-1].items()},
                     point.vdd, point.name)
    return results


def static_transient(cell, netlist, driver_netlist, point, folder, states=None):
    """Figures of run_static_transient, whatever levels the outputs reach."""
    deck = driven_cell(f"* {cell.name} static current after an edge at {point.name}", cell, netlist,
                       driver_netlist, point, f"{SIMULATOR_OPTIONS} abstol={STATIC_ABSTOL_A:g}")
    groups = cell.groups()
    for index, group in enumerate(groups):
        if len(group) == 2:
            # the driver inverts, so its own input takes the opposite level
            deck.append(f"xdrive{index} d{index} d{index} {node(group[0])} {node(group[1])} vdd vss {DRIVER}")
            driven = f"d{index}"
        elif cell.rails.get(group[0]):
            raise CharacterisationError(f"{cell.name}: {group[0]} is on the {cell.rails[group[0]]} rail "
                                        f"but in no pair, so no driver gives its levels")
        else:
            driven = node(group[0])
        deck.append(f"vdrive{index} {driven} 0 pulse(0 0 {STATIC_EDGE_S:g} {STATIC_EDGE_S:g} {STATIC_EDGE_S:g} 1 2)")
    if states is None:
        states = legal_states(cell)
    stop = STATIC_EDGE_S * 2 + max(STATIC_TIMES_S)
    deck += [".control", "set num_threads=1"]
    for at, bits in enumerate(states):
        for index, group in enumerate(groups):
            final = 1 - bits[index] if len(group) == 2 else bits[index]
            before, after = point.vdd * (1 - final), point.vdd * final
            deck.append(f"alter @vdrive{index}[pulse] = [ {before:g} {after:g} {STATIC_EDGE_S:g} "
                        f"{STATIC_EDGE_S:g} {STATIC_EDGE_S:g} 1 2 ]")
        deck += [f"tran {STATIC_MAX_STEP_S / 10:g} {stop:g} 0 {STATIC_MAX_STEP_S:g}", f"echo state {at}"]
        for number, when in enumerate(STATIC_TIMES_S):
            at_time = 2 * STATIC_EDGE_S + when
            deck.append(f"meas tran supply{number} find i(vdut) at={at_time:g}")
            deck += [f"meas tran {node(pin)}_{number} find v({node(pin)}) at={at_time:g}" for pin in cell.outputs]
    deck += ["quit", ".endc", ".end"]
    log = spice.run(deck, folder, "static_transient")
    needed = [f"supply{number}" for number in range(len(STATIC_TIMES_S))]
    needed += [f"{node(pin)}_{number}" for number in range(len(STATIC_TIMES_S)) for pin in cell.outputs]
    points = operating_points(log, folder / "static_transient.log", len(states), needed)

    results = []
    for bits, values in zip(states, points):
        results.append({"when": liberty_when(cell, bits),
                        "after_s": list(STATIC_TIMES_S),
                        "supply_a": [-values[f"supply{number}"] for number in range(len(STATIC_TIMES_S))],
                        "outputs_v": [{pin: values[f"{node(pin)}_{number}"] for pin in cell.outputs}
                                      for number in range(len(STATIC_TIMES_S))]})
    return results


# Hold of a three-state output

# A split pair leaves a three-state output floating at the level it was driven to. The hold run
# splits it with one input edge, follows it for two HOLD_NS windows and takes the furthest it
# strays in the first as its step and the change in the HOLD_NS after that as its droop. The
# droop bound comes from no transient: the largest DC current into the output between its rail
# and the level it stepped to, over HOLD_NS and the smaller off capacitance with the load.
HOLD_NS = 10.0
HOLD_LOAD_FF = 10.0
HOLD_EDGE_NS = 1.0
HOLD_MAX_STEP_NS = 0.01
HOLD_SWEEP_POINTS = 21
# The edge stands for a strike, which moves its node in a few ps. At the tables' fastest slew
# HMERGE_1's Y stepped to -0.28 V at typ_3p30V_25C against -0.53 V on a 1.7 ps ramp, because the
# charge its PMID shares with Y catches up during a slower edge.
HOLD_SLEW_NS = 0.001
# The droop after the edge is tens of microvolts at the high rail, so the node tolerance sits
# well below it.
HOLD_OPTIONS = f"method=gear reltol=1e-6 abstol={STATIC_ABSTOL_A:g} vntol=1e-7 trtol=1"


def hold_ways(cell):
    """Every edge of one input that turns an output off from a legal state that drives it."""
    return [arc for arc in pin_arcs(cell) if arc.kind == "three_state_disable"]


def hold_timing():
    return Timing((HOLD_EDGE_NS,), (ramp_ns(HOLD_SLEW_NS),), HOLD_NS)


def hold_figures(times, values, when, window_ns=HOLD_NS):
    """The output's level before the edge, the furthest it strays from that level by window_ns
    after the edge (its step, with the time after the input's 50 % point), and its change over
    window_ns from there, in V and ns."""
    finished = when.measured + when.ramps[-1] / 2
    before = spice.at_time(times, values, when.start)
    inside = [(at, value - before) for at, value in zip(times, values) if when.start <= at <= finished + window_ns]
    if not inside:
        raise CharacterisationError(f"the hold run has no point between {when.start:.4g} and "
                                    f"{finished + window_ns:.4g} ns")
    peak, step = max(inside, key=lambda point: abs(point[1]))
    end = peak + window_ns
    if times[-1] < end * 0.9999:
        raise CharacterisationError(f"the hold run stops at {times[-1]:.4g} ns, before {end:.4g} ns")
    return {"before_v": before, "step_v": step, "step_after_ns": peak - when.measured,
            "change_v": spice.at_time(times, values, end) - (before + step)}


def hold_sweep(rail, figures, count=HOLD_SWEEP_POINTS):
    """Output levels from its held rail to the level it stepped to, in order of level."""
    low, high = sorted((rail, figures["before_v"] + figures["step_v"]))
    return [low + (high - low) * at / (count - 1) for at in range(count)]


def droop_bound(currents, levels, capacitance_pf, load_ff=HOLD_LOAD_FF, window_ns=HOLD_NS):
    """The most an output can move in window_ns on the largest of the currents into it, with
    that current and the level it was found at."""
    if not currents or len(currents) != len(levels):
        raise CharacterisationError(f"{len(currents)} currents for {len(levels)} output levels")
    farads = capacitance_pf * 1e-12 + load_ff * 1e-15
    if farads <= 0:
        raise CharacterisationError(f"an off capacitance of {capacitance_pf:g} pF and {load_ff:g} fF holds nothing")
    current, level = max(zip(currents, levels), key=lambda pair: abs(pair[0]))
    return {"droop_bound_v": abs(current) * window_ns * 1e-9 / farads, "largest_current_a": current,
            "current_at_v": level}


def pin_when(cell, bits):
    return " & ".join(pin if bit else f"!{pin}" for pin, bit in zip(cell.inputs, bits))


def run_hold(cell, netlist, point, folder):
    """Each edge that turns a three-state output off, with HOLD_LOAD_FF on every output: the
    output's level, step and change after the edge, and the droop bound."""
    ways = hold_ways(cell)
    if not ways:
        raise CharacterisationError(f"{cell.name}: no input edge from a legal state turns an output off")
    folder = Path(folder)
    when = hold_timing()
    end = when.measured + when.ramps[-1] / 2 + 2 * HOLD_NS

    # split transients
    deck = [f"* {cell.name} outputs after the edges that turn them off, at {point.name}"]
    deck += circuit(cell, netlist, point, HOLD_OPTIONS)
    states = [ways[0].before, ways[0].after]
    deck += [f"v{node(pin)} {node(pin)} 0 pwl({pwl_text(pwl(cell, pin, states, when, point.vdd, True))})"
             for pin in cell.inputs]
    deck += [f"c{node(pin)} {node(pin)} 0 {HOLD_LOAD_FF:g}f" for pin in cell.outputs]
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for number, way in enumerate(ways):
        states = [way.before, way.after]
        deck += [f"alter @v{node(pin)}[pwl] = [ {pwl_text(pwl(cell, pin, states, when, point.vdd, True))} ]"
                 for pin in cell.inputs]
        deck += [f"tran {HOLD_MAX_STEP_NS / 10:g}n {end:.6g}n 0 {HOLD_MAX_STEP_NS:g}n",
                 f"wrdata hold_{number}.txt v({node(way.output)})", "destroy all"]
    deck += ["quit", ".endc", ".end"]
    spice.run(deck, folder, "hold")
    found = []
    for number, way in enumerate(ways):
        vector = f"v({node(way.output)})"
        times, waves = spice.read_waves(folder / f"hold_{number}.txt", [vector], end)
        found.append(hold_figures(times, waves[vector], when))

    # DC current into each output with its pair split
    deck = [f"* {cell.name} current into each output with the inputs after an edge that turns it off, at {point.name}"]
    deck += circuit(cell, netlist, point, HOLD_OPTIONS)
    deck += [f"v{node(pin)} {node(pin)} 0 0" for pin in cell.inputs]
    deck += [f"vhold_{node(pin)} {node(pin)} 0 0" for pin in cell.outputs]
    deck += [".control", "set num_threads=1"]
    sweeps, count = [], 0
    for way, figures in zip(ways, found):
        sweeps.append(hold_sweep(point.vdd if way.level else 0.0, figures))
        after = dict(zip(cell.inputs, way.after))
        deck += [f"alter v{node(pin)} = {pin_levels(cell, pin, point.vdd)[after[pin]]:.6g}" for pin in cell.inputs]
        for volts in sweeps[-1]:
            deck += [f"alter vhold_{node(way.output)} = {volts:.9g}", "op", f"echo state {count}"]
            deck += [f"print i(vhold_{node(pin)})" for pin in cell.outputs]
            count += 1
    deck += ["quit", ".endc", ".end"]
    log = spice.run(deck, folder, "hold_current")
    currents = operating_points(log, folder / "hold_current.log", count,
                                [f"i(vhold_{node(pin)})" for pin in cell.outputs])

    # droop bound over the off capacitance at this point
    off = {pin: run_off_capacitance(cell, netlist, point, pin, folder / f"off_{pin}") for pin in cell.three_state}
    results, taken = [], 0
    for way, figures, levels in zip(ways, found, sweeps):
        into = [values[f"i(vhold_{node(way.output)})"] for values in currents[taken:taken + len(levels)]]
        taken += len(levels)
        capacitance = min(off[way.output]["rise_pf"], off[way.output]["fall_pf"])
        results.append({"output": way.output, "pin": way.pin, "edge": "rise" if way.edge else "fall",
                        "from": pin_when(cell, way.before), "held": way.level, "slew_ns": HOLD_SLEW_NS,
                        "load_pf": HOLD_LOAD_FF / 1000, "window_ns": HOLD_NS, **figures,
                        "swept_v": [levels[0], levels[-1]], "off_capacitance_pf": capacitance,
                        **droop_bound(into, levels, capacitance)})
    return results


def static_points(cell, netlist, driver_netlist, folder):
    netlist = spice.check_netlist(cell, netlist)
    driver_netlist = spice.check_netlist(schematic.load(DRIVER), driver_netlist)
    return {
        "generator": MODULE,
        "cell": cell.name,
        "driver": DRIVER,
        "points": [{"name": point.name, "models": point.section, "vdd": point.vdd, "temp": point.temp,
                    "states": run_static_driven(cell, netlist, driver_netlist, point, Path(folder) / point.name),
                    "after_edge": run_static_transient(cell, netlist, driver_netlist, point,
                                                       Path(folder) / point.name / "transient"),
                    **({"hold": run_hold(cell, netlist, point, Path(folder) / point.name / "hold")}
                       if cell.three_state else {})}
                   for point in corners.POINTS.values()],
    }


def liberty_when(cell, bits):
    pins = as_pins(cell, bits)
    return " & ".join(pin if pins[pin] else f"!{pin}" for pin in cell.inputs)


# Receiver transfer

def output_follows(cell, lead, side):
    """Whether the output takes both values as group lead moves, with the other groups at side."""
    values = set()
    for bit in (0, 1):
        bits = list(side)
        bits.insert(lead, bit)
        values.add(outputs_at(cell, bits)["POUT"])
    return len(values) == 2


def side_bits(cell, lead):
    """Bits of the other groups under which the output follows group lead."""
    for side in itertools.product((0, 1), repeat=len(cell.groups()) - 1):
        if output_follows(cell, lead, side):
            return side
    raise CharacterisationError(f"{cell.name}: no side inputs let the output follow {cell.groups()[lead][0]}")


def transfer_deck(cell, netlist, driver_netlist, corner):
    """One copy of the cell for each input pair, that pair swept and the other pairs held
    non-controlling by HINV_1 drivers, every output loaded by an HINV_1. Returns the deck
    with its vectors and, for each copy, the swept pair with the bits that hold the other pairs."""
    groups = cell.groups()
    if any(len(group) != 2 for group in groups):
        raise CharacterisationError(f"{cell.name}: a receiver's transfer needs every input in a pair")
    deck = [f"* {cell.name} transfer of each input pair at {corner.name}"]
    deck += spice.header(corners.model_lines(corner), [netlist], SIMULATOR_OPTIONS)
    deck += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0", "vsweep sweep 0 0"]
    if driver_netlist != netlist:
        deck.append(f'.include "{driver_netlist}"')
    copies = []
    for lead, group in enumerate(groups):
        others = [index for index in range(len(groups)) if index != lead]
        side = dict(zip(others, side_bits(cell, lead)))
        nets = {pin: "sweep" for pin in group}
        for other, bit in side.items():
            # the driver inverts, so its own input takes the opposite level
            held = f"hold{lead}_{other}"
            deck.append(f"v{held} {held} 0 {corner.vdd * (1 - bit):g}")
            deck.append(f"x{held} {held} {held} {held}_p {held}_n vdd vss {DRIVER}")
            nets[groups[other][0]], nets[groups[other][1]] = f"{held}_p", f"{held}_n"
        nets |= {"POUT": f"pout{lead}", "NOUT": f"nout{lead}", "VDD": "vdd", "VSS": "vss"}
        deck.append(f"xdut{lead} {' '.join(nets[port] for port in cell.port_names)} {cell.name}")
        deck.append(f"xload{lead} pout{lead} nout{lead} load{lead}_p load{lead}_n vdd vss {DRIVER}")
        copies.append((group, {groups[other][0]: bit for other, bit in side.items()}))
    names = [f"v({net}{lead})" for lead in range(len(groups)) for net in ("pout", "nout")]
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"dc vsweep 0 {corner.vdd:g} {TRANSFER_STEP_V:g}", f"wrdata transfer.txt {' '.join(names)}",
             "quit", ".endc", ".end"]
    return deck, names, copies


def run_transfers(cell, netlist, driver_netlist, corner, folder):
    """VIL and VIH of each rail for every input pair of a receiver."""
    if not cell.receiver:
        raise CharacterisationError(f"{cell.name} is no receiver ({cell.not_receiver or 'no rails'})")
    if crossed := cell.crossed_inputs():
        raise CharacterisationError(f"{cell.name} is no receiver: {'; '.join(crossed)}")
    netlist = spice.check_netlist(cell, netlist)
    driver_netlist = spice.check_netlist(schematic.load(DRIVER), driver_netlist)
    deck, names, copies = transfer_deck(cell, netlist, driver_netlist, corner)
    folder = Path(folder)
    spice.run(deck, folder, "transfer")
    sweep, columns = spice.read_columns(folder / "transfer.txt", "v-sweep", names)
    if len(sweep) < 3 or abs(sweep[-1] - corner.vdd) > TRANSFER_STEP_V:
        raise CharacterisationError(f"{folder / 'transfer.txt'}: the sweep stops short of {corner.vdd:g} V")
    found = []
    for lead, (group, side) in enumerate(copies):
        rails = bands.rail_bands(sweep, columns[f"v(pout{lead})"], columns[f"v(nout{lead})"])
        found.append({"pair": list(group), "side": side,
                      **{rail: [rails[rail].low, rails[rail].high] if rails[rail] else None for rail in bands.RAILS}})
    return found


# Cell

def characterise(cell, netlist, corner, folder, driver_netlist=None):
    """Liberty figures of a cell at a corner; a dual-rail cell also gets the transfer of each
    input pair, with its side pairs driven by HINV_1 from driver_netlist."""
    netlist = spice.check_netlist(cell, netlist)
    folder = Path(folder)
    started = time.time()
    tables, capacitance = {}, {}
    for arc in arcs(cell) if cell.functions and not cell.three_state else []:
        figures, charges = run_arc(cell, netlist, corner, arc, folder / arc.name())
        for pin, found in figures.items():
            edge = "rise" if outputs_at(cell, arc.after)[pin] else "fall"
            tables.setdefault((pin, arc.group, edge), []).append(found)
        direction = "rise" if arc.edge else "fall"
        for pin, farads in charges.items():
            capacitance.setdefault(pin, {}).setdefault(direction, []).append(farads)

    timings = []
    for (pin, group, edge), results in sorted(tables.items()):
        picked = slowest(results)
        for related in group:
            timings.append({"pin": pin, "related": related, "edge": edge, "type": "combinational",
                            "sense": sense(cell, pin, group), "delay_ns": picked["delay"], "slew_ns": picked["slew"]})
    if cell.three_state:
        found, farads = pin_timings(cell, netlist, corner, folder)
        timings += found
        for pin, directions in farads.items():
            for direction, values in directions.items():
                capacitance.setdefault(pin, {}).setdefault(direction, []).extend(values)

    check_window(timings, template.SETTLE_NS)

    off = {pin: run_off_capacitance(cell, netlist, corner, pin, folder / f"off_{pin}") for pin in cell.three_state}

    pins = {}
    for pin in cell.inputs:
        if pin not in capacitance:
            raise CharacterisationError(f"{cell.name}: input {pin} moved in no arc")
        values = {direction: sum(found) / len(found) for direction, found in capacitance[pin].items()}
        pins[pin] = {"rise_pf": values["rise"] * 1e12, "fall_pf": values["fall"] * 1e12}

    static = run_static(cell, netlist, corner, folder / "static")
    transfers = []
    if cell.receiver:
        if driver_netlist is None:
            raise CharacterisationError(f"{cell.name}: the transfer of its pairs needs the netlist of {DRIVER}")
        transfers = run_transfers(cell, netlist, driver_netlist, corner, folder / "transfer")
    return {
        "generator": MODULE,
        "cell": cell.name,
        "corner": corner.name,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "netlist": str(netlist),
        "settle_ns": template.SETTLE_NS,
        "slews_ns": list(SLEWS_NS),
        "loads_pf": [load / 1000 for load in LOADS_FF],
        "timing": timings,
        "capacitance": pins,
        "off_capacitance": off,
        "static": static,
        "transfers": transfers,
        "seconds": round(time.time() - started, 1),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {MODULE}")
    parser.add_argument("cell")
    parser.add_argument("--corner", choices=sorted(corners.CORNERS))
    parser.add_argument("--static", action="store_true",
                        help="instead, supply current in each legal state at every point, driven by HINV_1")
    parser.add_argument("--netlist", type=Path, help="default: build/extracted/CELL.spice")
    parser.add_argument("--out", type=Path, default=Path("build/char"))
    parser.add_argument("--cells", dest="folder", default=schematic.CELL_DIR, type=Path, help="folder of the schematics")
    args = parser.parse_args(argv)

    if bool(args.corner) == args.static:
        parser.error("give either --corner or --static")
    netlist = args.netlist or Path("build/extracted") / f"{args.cell}.spice"
    folder = "static" if args.static else args.corner
    work = args.out / "run" / folder / args.cell
    try:
        cell = schematic.load(args.cell, args.folder)
        if work.exists():
            shutil.rmtree(work)
        if args.static:
            result = static_points(cell, netlist, Path("build/extracted") / f"{DRIVER}.spice", work)
        else:
            result = characterise(cell, netlist, corners.CORNERS[args.corner], work,
                                  Path("build/extracted") / f"{DRIVER}.spice")
    except (CharacterisationError, RuntimeError, ValueError, OSError) as error:
        print(f"{MODULE}: {error}", file=sys.stderr)
        return 1

    target = args.out / folder / f"{args.cell}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=1) + "\n")
    if args.static:
        print(f"{args.cell}: static current at {len(result['points'])} points")
    else:
        print(f"{args.cell} at {args.corner}: {len(result['timing'])} arcs in {result['seconds']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
