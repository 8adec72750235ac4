"""Rail check and strike list of a structural block on dual-rail cells."""

import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from wolmark import schematic

MODULE = "wolmark.block"
PORT_RAILS = {"_P": "P", "_N": "N"}
# a pin with no rail in its schematic, and a port with no rail suffix
FULL_SWING = "full-swing"
# the testbench's last word, as in "decode: 1888 checks, 0 misses"
FIGURE = r"\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SUMMARY = re.compile(r"^\w+: \d+ checks, (\d+) misses$")


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pin:
    """One end of a net: a cell pin (instance, pin) or a block port (None, port[index])."""

    instance: str | None
    name: str
    rail: str

    def __str__(self):
        where = f"{self.instance}.{self.name}" if self.instance else f"port {self.name}"
        return f"{where} ({self.rail})"


class Block:
    def __init__(self, design, top, cells):
        modules = design.get("modules", {})
        if top not in modules:
            raise NetlistError(f"no module {top} in the netlist")
        module = modules[top]
        self.top = top
        self.names = {}
        for name, net in sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 0)):
            bits = net["bits"]
            for index, bit in enumerate(bits):
                self.names.setdefault(bit, name if len(bits) == 1 else f"{name}[{index}]")
        self.drivers = {}
        self.loads = {}
        self.instances = {}

        for name, port in module.get("ports", {}).items():
            rail = port_rail(name)
            bits = port["bits"]
            for index, bit in enumerate(bits):
                label = name if len(bits) == 1 else f"{name}[{index}]"
                pin = Pin(None, label, rail)
                if port["direction"] == "input":
                    self.drive(bit, pin)
                elif port["direction"] == "output":
                    self.load(bit, pin)
                else:
                    raise NetlistError(f"port {label} is {port['direction']}, not an input or an output")

        for instance, body in module.get("cells", {}).items():
            kind = body["type"]
            if kind not in cells:
                raise NetlistError(f"{instance}: no schematic for cell {kind}")
            cell = cells[kind]
            # an empty connection, as in .NIN(), is an unconnected pin
            connections = {pin: bits for pin, bits in body["connections"].items() if bits}
            self.instances[instance] = (cell, connections)
            for pin, bits in connections.items():
                direction = cell.direction(pin)
                if direction in ("power", "ground"):
                    continue
                if len(bits) != 1:
                    raise NetlistError(f"{instance}.{pin} is connected to {len(bits)} bits")
                end = Pin(instance, pin, cell.rails.get(pin, FULL_SWING))
                if direction == "output":
                    self.drive(bits[0], end)
                else:
                    self.load(bits[0], end)

    def net(self, bit):
        if isinstance(bit, str):
            raise NetlistError(f"a pin is tied to the constant {bit}, which has no rails")
        return self.names.get(bit, f"net {bit}")

    def drive(self, bit, pin):
        if bit in self.drivers:
            raise NetlistError(f"{self.net(bit)} is driven by {self.drivers[bit]} and {pin}")
        self.net(bit)
        self.drivers[bit] = pin

    def load(self, bit, pin):
        self.net(bit)
        self.loads.setdefault(bit, []).append(pin)

    def source(self, instance, pin):
        bits = self.instances[instance][1].get(pin)
        return self.drivers.get(bits[0]) if bits else None

    def violations(self):
        """Every load on another rail than its driver's, every undriven load or unconnected input,
        and every broken pair.

        A full-swing load takes only a full-swing source, and a P or N load only a source on its own rail.
        A merge cell's output (HMERGE_1's Y) has no rail in its schematic, so it is a full-swing source.
        """
        found = []
        for bit, loads in sorted(self.loads.items(), key=lambda item: self.net(item[0])):
            driver = self.drivers.get(bit)
            for pin in loads:
                if driver is None:
                    found.append(f"{self.net(bit)}: {pin} has no driver")
                elif driver.rail != pin.rail:
                    found.append(f"{self.net(bit)}: {driver} drives {pin}")

        for instance, (cell, connections) in sorted(self.instances.items()):
            for pin in cell.inputs:
                if pin not in connections:
                    found.append(f"{instance}.{pin} ({cell.rails.get(pin, FULL_SWING)}) is not connected")
            for p_pin, n_pin in cell.pairs:
                pair = (self.source(instance, p_pin), self.source(instance, n_pin))
                if None not in pair and not same_pair(*pair):
                    found.append(f"{instance}: pair {p_pin}/{n_pin} is fed by {pair[0]} and {pair[1]}")

        outputs = {}
        for bit, loads in self.loads.items():
            for pin in loads:
                if pin.instance is None:
                    outputs[pin.name] = self.drivers.get(bit)
        for name, driver in sorted(outputs.items()):
            partner = partner_port(name)
            if partner and partner in outputs and name < partner:
                pair = (driver, outputs[partner])
                if None not in pair and not same_pair(*pair):
                    found.append(f"ports {name}/{partner} are fed by {pair[0]} and {pair[1]}")
        return found

    def depths(self):
        """Fewest and most gates from each input pair or full-swing input to a block output,
        as {input: (fewest, most)}."""
        reach = {}

        def span(depths):
            depths = [depth for depth in depths if depth is not None]
            if not depths:
                return None
            return min(fewest for fewest, _ in depths), max(most for _, most in depths)

        def through(bit):
            depths = []
            for pin in self.loads.get(bit, []):
                if pin.instance is None:
                    depths.append((0, 0))
                elif gate(pin.instance) is not None:
                    fewest, most = gate(pin.instance)
                    depths.append((fewest + 1, most + 1))
            return span(depths)

        def gate(instance):
            if instance not in reach:
                reach[instance] = "open"
                cell, connections = self.instances[instance]
                reach[instance] = span([through(connections[pin][0]) for pin in cell.outputs if pin in connections])
            elif reach[instance] == "open":
                raise NetlistError(f"{instance} lies on a loop, so its depth is unbounded")
            return reach[instance]

        pairs = {}
        for bit, pin in self.drivers.items():
            if pin.instance is None:
                depth = through(bit)
                if depth is None:
                    raise NetlistError(f"input {pin.name} reaches no output")
                pairs.setdefault(pair_name(pin.name), []).append(depth)
        return {pair: span(depths) for pair, depths in pairs.items()}

    def strike_sites(self):
        """Each instance with both rail outputs, and the block output that it drives, if any.

        The output is a port on its POUT, or the full-swing port of a merge cell (HMERGE_1) whose
        input pair it drives.
        """
        sites = []
        for instance, (cell, connections) in sorted(self.instances.items()):
            outputs = {cell.rails[pin]: pin for pin in cell.outputs if pin in cell.rails}
            if set(outputs) != {"P", "N"} or not all(pin in connections for pin in outputs.values()):
                continue
            bit = connections[outputs["P"]][0]
            ports = []
            for load in self.loads.get(bit, []):
                if load.instance is None:
                    ports.append(load.name)
                else:
                    ports += self.merged_ports(load)
            sites.append((instance, outputs["P"], outputs["N"], ports[0] if ports else None))
        return sites

    def merged_ports(self, load):
        """The ports on the full-swing outputs of a merge cell, where load is a pin of its input pair."""
        cell, connections = self.instances[load.instance]
        if not any(load.name in pair for pair in cell.pairs):
            return []
        ports = []
        for output in cell.plain_outputs:
            for bit in connections.get(output, []):
                ports += [pin.name for pin in self.loads.get(bit, []) if pin.instance is None]
        return ports


def port_rail(name):
    for suffix, rail in PORT_RAILS.items():
        if name.endswith(suffix):
            return rail
    return FULL_SWING


def pair_name(name):
    """The signal that a port belongs to (SEL_P[2] and SEL_N[2] are SEL[2], and SEL[2] is itself)."""
    base, bracket, index = name.partition("[")
    if port_rail(base) == FULL_SWING:
        return name
    return base[:-2] + bracket + index


def partner_port(name):
    base, _, index = name.partition("[")
    for suffix, other in (("_P", "_N"), ("_N", "_P")):
        if base.endswith(suffix):
            return base[: -len(suffix)] + other + ("[" + index if index else "")
    return None


def same_pair(p_source, n_source):
    """A P-rail source and an N-rail source that are the two rails of one signal."""
    if p_source.instance is not None or n_source.instance is not None:
        return p_source.instance == n_source.instance
    return partner_port(p_source.name) == n_source.name


def read(netlist, models, top):
    """The block as yosys reads it, with the cells' models as black boxes."""
    for path in [netlist, *models]:
        if not Path(path).is_file():
            raise NetlistError(f"{path}: no such file")
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "netlist.json"
        script = (f"read_verilog -lib {' '.join(str(path) for path in models)}; read_verilog {netlist}; "
                  f"hierarchy -check -top {top}; write_json {output}")
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if result.returncode != 0 or not output.is_file():
            message = (result.stderr or result.stdout).strip().splitlines()
            raise NetlistError(f"yosys cannot read {netlist}: {message[-1] if message else 'no output'}")
        design = json.loads(output.read_text())
    kinds = {body["type"] for body in design["modules"].get(top, {}).get("cells", {}).values()}
    cells = {}
    for kind in sorted(kinds):
        try:
            cells[kind] = schematic.load(kind)
        except FileNotFoundError as error:
            raise NetlistError(str(error)) from None
    return Block(design, top, cells)


def strike_include(block, source):
    """Verilog tasks that strike each gate's outputs as a particle would and release them."""
    sites = block.strike_sites()
    lines = [f"// Generated by {MODULE} from {source}; do not edit",
             f"localparam STRIKES = {len(sites)};",
             "",
             "// a strike lifts a POUT that holds 0, or pulls down a NOUT that holds 1",
             "task strike(input integer site, input apply);",
             "  case (site)"]
    for index, (instance, p_pin, n_pin, _) in enumerate(sites):
        p_node, n_node = f"dut.{instance}.{p_pin}", f"dut.{instance}.{n_pin}"
        lines += [f"    {index}: if (apply) begin",
                  f"      if ({p_node} === 1'b0) force {p_node} = 1'b1; else force {n_node} = 1'b0;",
                  "    end else begin",
                  f"      release {p_node}; release {n_node};",
                  "    end"]
    lines += ["  endcase", "endtask", "",
              "function integer struck_output(input integer site);",
              "  case (site)"]
    for index, (_, _, _, port) in enumerate(sites):
        if port is not None:
            lines.append(f"    {index}: struck_output = {port.partition('[')[2].rstrip(']') or 0};")
    lines += ["    default: struck_output = -1;", "  endcase", "endfunction", "",
              "// the output port that a struck gate drives from its POUT, or through a merge cell's",
              "// full-swing output, without its index",
              "function [8*32:1] struck_port(input integer site);",
              "  case (site)"]
    for index, (_, _, _, port) in enumerate(sites):
        if port is not None:
            lines.append(f'    {index}: struck_port = "{port.partition("[")[0]}";')
    lines += ['    default: struck_port = "";', "  endcase", "endfunction", "",
              "function [8*32:1] strike_name(input integer site);",
              "  case (site)"]
    for index, (instance, _, _, _) in enumerate(sites):
        lines.append(f'    {index}: strike_name = "{instance}";')
    lines += ['    default: strike_name = "?";', "  endcase", "endfunction"]
    return "\n".join(lines) + "\n"


def simulate(block, netlist, models, bench, folder, defines=()):
    """Compile and run a testbench on the netlist with the strike tasks; (passed, printed lines)."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise NetlistError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{block.top}_strikes.vh").write_text(strike_include(block, netlist))
    program = folder / f"{block.top}_tb"
    folders = dict.fromkeys([folder, *(Path(path).parent for path in bench)])
    compiled = subprocess.run(["iverilog", "-g2012", *(f"-I{path}" for path in folders),
                               *(f"-D{define}" for define in defines), "-o", str(program),
                               *map(str, bench), str(netlist), *map(str, models)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise NetlistError(f"iverilog: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=600)
    lines = (run.stdout + run.stderr).splitlines()
    summaries = [line for line in lines if SUMMARY.match(line)]
    if len(summaries) != 1:
        raise NetlistError(f"the testbench printed {len(summaries)} summary lines, not one")
    return run.returncode == 0 and SUMMARY.match(summaries[0]).group(1) == "0", lines


@dataclass(frozen=True)
class Load:
    pin: str
    cell: str
    load_pf: float
    limit_pf: float

    @property
    def slack_pf(self):
        return self.limit_pf - self.load_pf


def read_loads(path, limits):
    """Every output of the routed block with its load, from the report_net lines that
    block/decode/loads.tcl writes, and the worst pin that OpenSTA's own check names.

    limits maps (cell, pin) to max_capacitance in pF. Returns the loads, worst slack first,
    and OpenSTA's worst as a Load.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no load report; run make block first")
    text = path.read_text()
    nets = re.split(r"(?m)^Net (\S+)\n", text)
    if len(nets) < 3:
        raise NetlistError(f"{path}: no net in the load report")
    found = []
    for name, body in zip(nets[1::2], nets[2::2]):
        total = re.search(rf"(?m)^ Total capacitance: ({FIGURE})(?:-({FIGURE}))?$", body)
        # OpenSTA calls a three-state output (HMERGE_1's Y) tristate
        driver = re.search(r"(?m)^Driver pins\n (\S+) (output|tristate|input) (port|\((\w+)\))", body)
        if not total or not driver:
            raise NetlistError(f"{path}: net {name} has no total capacitance or driver")
        if driver.group(3) == "port":
            continue
        cell, pin = driver.group(4), driver.group(1).rsplit("/", 1)[1]
        if (cell, pin) not in limits:
            raise NetlistError(f"{path}: no max_capacitance for {cell} pin {pin}")
        found.append(Load(driver.group(1), cell, float(total.group(2) or total.group(1)), limits[(cell, pin)]))

    worst = re.search(rf"(?m)^Pin (\S+) \S+\s*\nmax capacitance\s+({FIGURE})\s*\ncapacitance\s+({FIGURE})\s*$",
                      text)
    if not worst:
        raise NetlistError(f"{path}: OpenSTA's max_capacitance check is missing or garbled")
    sta = Load(worst.group(1), "", float(worst.group(3)), float(worst.group(2)))
    return sorted(found, key=lambda load: load.slack_pf), sta


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {MODULE}")
    parser.add_argument("command", choices=("check", "simulate", "depths"))
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--models", nargs="+", type=Path, required=True, help="the cells' Verilog models")
    parser.add_argument("--bench", nargs="+", type=Path, help="testbench and reference files (simulate)")
    parser.add_argument("--out", type=Path, help="run folder (simulate)")
    args = parser.parse_args(argv)

    try:
        block = read(args.netlist, args.models, args.top)
        if args.command == "simulate":
            if not args.bench or not args.out:
                raise NetlistError("simulate needs --bench and --out")
            passed, lines = simulate(block, args.netlist, args.models, args.bench, args.out)
            print("\n".join(lines))
            return 0 if passed else 1
        if args.command == "depths":
            depths = block.depths()
            print(f"{'input':12} {'fewest':>6} {'most':>6}")
            for name, (fewest, most) in depths.items():
                print(f"{name:12} {fewest:6d} {most:6d}")
            return 0
        found = block.violations()
    except (NetlistError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"{MODULE}: {error}", file=sys.stderr)
        return 2

    for line in found:
        print(line)
    print(f"rail check of {args.top}: {len(found)} violation{'' if len(found) == 1 else 's'} "
          f"in {len(block.instances)} instances and {len(block.loads)} loaded nets")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
