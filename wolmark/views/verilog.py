"""Functional Verilog models of the cells."""

import argparse
import itertools
import re
import sys
from pathlib import Path

from wolmark import schematic
from wolmark.views import liberty

MODULE = "wolmark.views.verilog"
# Specify delays are the Liberty tables' entry at this slew and load index (0.25 ns, 10 fF).
# At 1 ns the strong edge of a gate with a wide stack comes out slightly negative, because
# the reduced-swing input has turned the stack on well before its own 50 % point.
SPECIFY_POINT = (1, 2)
SIGNAL_DIRECTIONS = ("input", "output", "inout")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


def tokens(text):
    found = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"cannot read {text[position:]!r} in function {text!r}")
        found.append(match.group(match.lastindex))
        position = match.end()
    return found


class Expression:
    """Recursive descent over ! & ^ | with Liberty's precedence, which Verilog shares."""

    LEVELS = ("|", "^", "&")

    def __init__(self, text, inputs):
        self.text = text
        self.inputs = inputs
        self.tokens = tokens(text)
        self.position = 0

    def fail(self, reason):
        raise ValueError(f"function {self.text!r}: {reason}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail("ends early")
        self.position += 1
        return token

    def translate(self):
        if not self.tokens:
            self.fail("is empty")
        result = self.binary(0)
        if self.peek() is not None:
            self.fail(f"unexpected {self.peek()!r}")
        return result

    def binary(self, level):
        if level == len(self.LEVELS):
            return self.unary()
        operator = self.LEVELS[level]
        result = self.binary(level + 1)
        while self.peek() == operator:
            self.take()
            result = f"{result} {operator} {self.binary(level + 1)}"
        return result

    def unary(self):
        token = self.take()
        if token == "!":
            return f"~{self.unary()}"
        if token == "(":
            inner = self.binary(0)
            if self.take() != ")":
                self.fail("unbalanced parentheses")
            return f"({inner})"
        if token in ("0", "1"):
            return f"1'b{token}"
        if token in self.inputs:
            return token
        self.fail(f"{token!r} is not an input of the cell")


def signal_ports(cell):
    return [(name, direction) for name, direction in cell.ports if direction in SIGNAL_DIRECTIONS]


def function_lines(cell):
    inputs = {name for name, direction in cell.ports if direction in ("input", "inout")}
    check_held(cell)
    lines = []
    for name, direction in signal_ports(cell):
        if direction != "output":
            continue
        if name not in cell.functions:
            raise ValueError(f"{cell.name}: output {name} has no function")
        if name in cell.held:
            text = Expression(cell.held[name], inputs | set(cell.outputs)).translate()
        else:
            text = Expression(cell.functions[name], inputs).translate()
        if name in cell.three_state:
            # a three-state output floats while its condition holds
            text = f"({Expression(cell.three_state[name], inputs).translate()}) ? 1'bz : {text}"
        lines.append(f"  assign {name} = {text};")
    return lines


def value(text, operands, state):
    """A function's value (0 or 1) with its operands set from state."""
    python = Expression(text, operands).translate().replace("1'b", "")
    return eval(python, {"__builtins__": {}}, dict(state)) & 1


def step(cell, operands, state, present, expected):
    return {name: value(cell.held[name], operands, {**state, **present}) if name in cell.held else expected[name]
            for name in present}


def check_held(cell):
    """A held model must settle to the cell's function on every legal input, from any output state."""
    if not cell.held:
        return
    inputs = set(cell.inputs)
    outputs = list(cell.outputs)
    operands = inputs | set(outputs)
    groups = cell.groups()
    for bits in itertools.product((0, 1), repeat=len(groups)):
        state = {pin: bit for group, bit in zip(groups, bits) for pin in group}
        expected = {name: value(cell.functions[name], inputs, state) for name in outputs}
        for start in itertools.product((0, 1), repeat=len(outputs)):
            present = dict(zip(outputs, start))
            for _ in range(len(outputs) + 2):
                present = step(cell, operands, state, present, expected)
            if present != expected or step(cell, operands, state, present, expected) != present:
                raise ValueError(f"{cell.name}: held model settles to {present} at {state} from "
                                 f"{dict(zip(outputs, start))}, not to the function's {expected}")


def specify_lines(cell, library):
    """(related => pin) = (rise, fall) for every related pin of each output in the library.

    A three-state output's pin has an enable and a disable arc, each with one edge. With two
    delays Verilog takes the rise for 0 to 1, 0 to z and z to 1, and the fall for the others,
    which are the rise and fall tables of those arcs (a disable arc's rise is 0 to z)."""
    group = library.one("cell", cell.name)
    row, column = SPECIFY_POINT
    lines = []
    for pin in group.all("pin"):
        related_pins = []
        tables = {}
        for arc in pin.all("timing"):
            related = arc.attributes.get("related_pin")
            if related not in related_pins:
                related_pins.append(related)
            for kind in ("cell_rise", "cell_fall"):
                tables.setdefault(related, {}).setdefault(kind, []).extend(arc.all(kind))
        for related in related_pins:
            delays = []
            for kind in ("cell_rise", "cell_fall"):
                found = tables[related][kind]
                if len(found) != 1:
                    raise ValueError(f"{cell.name}: arc {related} to {pin.arguments[0]} has {len(found)} {kind} tables")
                values = liberty.table(found[0])
                try:
                    delays.append(values[row][column])
                except IndexError:
                    raise ValueError(f"{cell.name}: {kind} of {related} to {pin.arguments[0]} is smaller than "
                                     f"{row + 1} by {column + 1}") from None
            if min(delays) <= 0:
                raise ValueError(f"{cell.name}: {related} to {pin.arguments[0]} has a delay of {min(delays)} ns "
                                 f"at the specify point")
            lines.append(f"    ({related} => {pin.arguments[0]}) = ({delays[0]:g}, {delays[1]:g});")
    return lines


def write_verilog(cell, library=None):
    if not isinstance(cell, schematic.Cell):
        raise TypeError(f"expected a schematic Cell, got {type(cell).__name__}")
    ports = signal_ports(cell)
    lines = [
        f"// Generated by {MODULE} from cells/{cell.name}.py"
        + (" and the typical Liberty" if library and cell.functions else "") + "; do not edit",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(name for name, _ in ports)});",
    ]
    lines += [f"  {direction} {name};" for name, direction in ports]

    body = function_lines(cell)
    if body:
        lines += [""] + body
    timing = specify_lines(cell, library) if library and body else []
    if timing:
        lines += ["", "  specify"] + timing + ["  endspecify"]

    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {MODULE}")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--out", default="verilog", type=Path)
    parser.add_argument("--liberty", type=Path, help="typical Liberty that the specify delays come from")
    parser.add_argument("--cells", dest="folder", default=schematic.CELL_DIR, type=Path,
                        help="folder of the schematics")
    args = parser.parse_args(argv)

    try:
        library = None
        if args.liberty:
            if not args.liberty.is_file():
                raise FileNotFoundError(f"{args.liberty}: no such Liberty file")
            library = liberty.read_liberty(args.liberty.read_text())
        written = {name: write_verilog(schematic.load(name, args.folder), library) for name in args.cells}
    except Exception as error:
        print(f"{MODULE}: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in written.items():
        (args.out / f"{name}.v").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
