"""Cell schematics: device lists with roles and sizes."""

import importlib.util
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
# max_capacitance_reason of a cell whose load search reached the tables' largest load
TABLE_LOAD_REASON = ("the largest load of the delay tables: up to it, in steps of 1 fF, the loaded strikes "
                     "upset nothing that they do not upset with no load, judged against the library band "
                     "at slow_3p00V_125C")
DIRECTIONS = ("input", "output", "inout", "power", "ground")
ROLES = ("strong", "weak", "plain")
RAILS = ("P", "N")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    role: str = "plain"

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"{self.name}: device kind {self.kind!r} is not nmos or pmos")
        if self.role not in ROLES:
            raise ValueError(f"{self.name}: role {self.role!r} is not one of {ROLES}")
        if self.width <= 0 or self.length <= 0:
            raise ValueError(f"{self.name}: width and length must be positive")

    @property
    def model(self):
        return MODELS[self.kind]


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)
    note: str = ""
    generator: str = "fallback"
    rails: dict = field(default_factory=dict)
    pairs: list = field(default_factory=list)
    three_state: dict = field(default_factory=dict)
    held: dict = field(default_factory=dict)
    # The legal input states as a Liberty expression, where they are not every pair agreeing,
    # with the reason for each state it leaves out
    legal_inputs: str = ""
    legal_reason: str = ""
    # Full-swing outputs of a dual-rail cell, which carry both diffusions and no rail
    plain_outputs: list = field(default_factory=list)
    # pF on every output where the loaded strikes hold less than the delay tables reach, with the
    # reason and the library band at slow_3p00V_125C that the load search judged against, by rail
    max_capacitance: float = 0.0
    max_capacitance_reason: str = ""
    max_capacitance_band: dict = field(default_factory=dict)
    # A receiver's P inputs drive only p-devices and its N inputs only n-devices, and it has POUT
    # and NOUT, so its transfer joins the library band. A dual-rail cell that is not one says why.
    receiver: bool = False
    not_receiver: str = ""
    # (cell, drive) for a copy of another cell at a multiple of its widths, as HINV_2 of HINV_1
    drive_of: tuple = ()

    def __post_init__(self):
        names = [name for name, _ in self.ports]
        if len(set(names)) != len(names):
            raise ValueError(f"{self.name}: repeated port")
        for name, direction in self.ports:
            if direction not in DIRECTIONS:
                raise ValueError(f"{self.name}: port {name} has direction {direction!r}")
        for output in self.functions:
            if self.direction(output) != "output":
                raise ValueError(f"{self.name}: function given for {output}, which is not an output")
        devices = [device.name for device in self.devices]
        if len(set(devices)) != len(devices):
            raise ValueError(f"{self.name}: repeated device name")

        if self.max_capacitance < 0 or bool(self.max_capacitance) != bool(self.max_capacitance_reason):
            raise ValueError(f"{self.name}: max_capacitance needs a positive value and its reason")
        if self.max_capacitance_band:
            if not self.max_capacitance:
                raise ValueError(f"{self.name}: a band record belongs beside a max_capacitance")
            if sorted(self.max_capacitance_band) != sorted(RAILS):
                raise ValueError(f"{self.name}: the max_capacitance band needs the P and N rails")
            for rail, points in self.max_capacitance_band.items():
                if (not isinstance(points, tuple) or len(points) != 2
                        or not all(isinstance(value, float) for value in points) or points[0] >= points[1]):
                    raise ValueError(f"{self.name}: the max_capacitance band of rail {rail} is not (VIL, VIH)")

        for output in self.held:
            if output not in self.functions:
                raise ValueError(f"{self.name}: held function given for {output}, which has no function")

        for output in self.three_state:
            if output not in self.functions:
                raise ValueError(f"{self.name}: three-state condition given for {output}, which has no function")
        if bool(self.legal_inputs) != bool(self.legal_reason):
            raise ValueError(f"{self.name}: a legal expression of its own needs the reason for what it leaves out")
        if self.legal_inputs and not self.pairs:
            raise ValueError(f"{self.name}: a legal expression of its own belongs to a cell with input pairs")
        for output in self.plain_outputs:
            if output not in self.outputs or output in self.rails:
                raise ValueError(f"{self.name}: plain output {output} is not an output without a rail")

        if self.drive_of and (len(self.drive_of) != 2 or not isinstance(self.drive_of[0], str)
                              or not isinstance(self.drive_of[1], int) or self.drive_of[1] < 2):
            raise ValueError(f"{self.name}: drive_of is a cell name and a whole drive of 2 or more")

        # dual-rail pins and input pairs
        for port, rail in self.rails.items():
            if rail not in RAILS:
                raise ValueError(f"{self.name}: rail {rail!r} of {port} is not P or N")
            if self.direction(port) not in ("input", "output"):
                raise ValueError(f"{self.name}: {port} has a rail but is not a signal")
        paired = [port for pair in self.pairs for port in pair]
        if len(set(paired)) != len(paired):
            raise ValueError(f"{self.name}: an input is in two pairs")
        for pair in self.pairs:
            if len(pair) != 2 or [self.rails.get(port) for port in pair] != list(RAILS):
                raise ValueError(f"{self.name}: pair {pair} is not a P-rail input and an N-rail input")
            if any(self.direction(port) != "input" for port in pair):
                raise ValueError(f"{self.name}: pair {pair} holds a pin that is not an input")

        # receivers of the library band
        if self.receiver and self.not_receiver:
            raise ValueError(f"{self.name}: a receiver gives no reason for being left out")
        if self.rails and not self.receiver and not self.not_receiver:
            raise ValueError(f"{self.name}: a dual-rail cell says whether it is a receiver, and if not, why")
        # The device kinds of a receiver are checked where its transfer joins the band
        # (crossed_inputs), not here, so a cell with a crossed pair still builds and meets
        # signoff's logic check.
        if self.receiver:
            self.check_receiver()

    def check_receiver(self):
        if {pin: self.rails.get(pin) for pin in ("POUT", "NOUT")} != {"POUT": "P", "NOUT": "N"}:
            raise ValueError(f"{self.name}: a receiver has a P-rail POUT and an N-rail NOUT")
        if any(len(group) != 2 for group in self.groups()):
            raise ValueError(f"{self.name}: every input of a receiver is in a pair")

    def crossed_inputs(self):
        """Each device whose gate is a rail input of the other kind's network, as a sentence."""
        kinds = {"P": "pmos", "N": "nmos"}
        found = []
        for device in self.devices:
            rail = self.rails.get(device.gate)
            if device.gate in self.inputs and rail and device.kind != kinds[rail]:
                found.append(f"{rail}-rail input {device.gate} drives {device.kind} {device.name}")
        return found

    @property
    def port_names(self):
        return [name for name, _ in self.ports]

    @property
    def inputs(self):
        return [name for name, direction in self.ports if direction == "input"]

    @property
    def outputs(self):
        return [name for name, direction in self.ports if direction == "output"]

    def groups(self):
        """Inputs that switch together: each pair, and every other input alone."""
        paired = {port for pair in self.pairs for port in pair}
        found = [tuple(pair) for pair in self.pairs]
        found += [(port,) for port in self.inputs if port not in paired]
        return found

    def legal(self):
        """The legal input states as a Liberty expression, or None where every state is legal."""
        if self.legal_inputs:
            return self.legal_inputs
        if not self.pairs:
            return None
        return " & ".join(f"!({p} ^ {n})" for p, n in self.pairs)

    def direction(self, port):
        for name, direction in self.ports:
            if name == port:
                return direction
        raise KeyError(f"{self.name} has no port {port}")

    def nets(self):
        found = list(self.port_names)
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.body):
                if net not in found:
                    found.append(net)
        return found


CELL_DIR = Path(__file__).resolve().parent.parent / "cells"


def load(name, folder=CELL_DIR):
    path = Path(folder) / f"{name}.py"
    if not path.is_file():
        raise FileNotFoundError(f"no schematic for cell {name} at {path}")
    spec = importlib.util.spec_from_file_location(f"cells_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cell = getattr(module, "CELL", None)
    if not isinstance(cell, Cell) or cell.name != name:
        raise ValueError(f"{path} does not define CELL for {name}")
    return cell
