"""Liberty libraries from the characterisation results, and a reader for them."""

import argparse
import json
import re
import sys
from pathlib import Path

from wolmark import bands, corners, schematic

MODULE = "wolmark.views.liberty"
TEMPLATE = "delay_{rows}x{columns}"
PG_TYPES = {"power": "primary_power", "ground": "primary_ground"}
# input_voltage groups of the library band, by rail
RAIL_VOLTAGES = {"P": "p_rail", "N": "n_rail"}


class LibertyError(ValueError):
    pass


def number(value):
    text = f"{value:.5g}"
    return "0" if text == "-0" else text


def values_lines(table, indent):
    rows = [", ".join(number(value) for value in row) for row in table]
    body = f", \\\n{indent}  ".join(f'"{row}"' for row in rows)
    return f"{indent}values ({body}) ;"


def lef_size(path, cell):
    """(width, height) of a macro, in um."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no LEF for {cell}")
    match = re.search(r"(?m)^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text())
    if not match:
        raise LibertyError(f"{path}: no SIZE in the macro of {cell}")
    return float(match.group(1)), float(match.group(2))


def lef_area(path, cell):
    width, height = lef_size(path, cell)
    return width * height


def check_result(result, cell, corner):
    for key in ("cell", "corner", "vdd", "temp", "slews_ns", "loads_pf", "timing", "capacitance", "static"):
        if key not in result:
            raise LibertyError(f"characterisation of {cell} at {corner.name} has no {key}")
    if result["cell"] != cell.name or result["corner"] != corner.name:
        raise LibertyError(f"characterisation file for {cell.name} at {corner.name} holds "
                           f"{result['cell']} at {result['corner']}")
    if abs(result["vdd"] - corner.vdd) > 1e-9 or abs(result["temp"] - corner.temp) > 1e-9:
        raise LibertyError(f"{cell.name}: characterised at {result['vdd']} V {result['temp']} C, "
                           f"not at the corner's {corner.vdd} V {corner.temp} C")


def max_capacitance(cell, result):
    """The cell's own limit where it has one, else the largest load of the tables."""
    largest = max(result["loads_pf"])
    if not cell.max_capacitance:
        return largest
    if cell.max_capacitance > largest:
        raise LibertyError(f"{cell.name}: max_capacitance {cell.max_capacitance:g} pF lies past the "
                           f"largest load of the tables, {largest:g} pF")
    return cell.max_capacitance


def cell_lines(cell, result, area, grid):
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)} ;"]
    signals = cell.inputs + cell.outputs
    if not signals:
        lines.append("    dont_touch : true ;")
        lines.append("    dont_use : true ;")

    # supplies
    for name, direction in cell.ports:
        if direction in PG_TYPES:
            lines += [f"    pg_pin ({name}) {{", f"      voltage_name : {name} ;",
                      f"      pg_type : {PG_TYPES[direction]} ;", "    }"]

    # static power
    if signals:
        powers = [state["power_w"] for state in result["static"]]
        lines.append(f"    cell_leakage_power : {number(sum(powers) / len(powers) * 1e9)} ;")
    if cell.inputs:
        for state in result["static"]:
            lines += ["    leakage_power () {", f'      when : "{state["when"]}" ;',
                      f"      value : {number(state['power_w'] * 1e9)} ;", "    }"]

    # pins
    timings = {}
    for arc in result["timing"]:
        kind = arc.get("type", "combinational")
        timings.setdefault(arc["pin"], {}).setdefault(arc["related"], {}).setdefault(kind, {})[arc["edge"]] = arc
    for name, direction in cell.ports:
        if direction not in ("input", "output"):
            continue
        lines += [f"    pin ({name}) {{", f"      direction : {direction} ;",
                  "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;"]
        if direction == "input":
            if name in cell.rails:
                lines.append(f"      input_voltage : {RAIL_VOLTAGES[cell.rails[name]]} ;")
            found = result["capacitance"].get(name)
            if not found:
                raise LibertyError(f"{cell.name}: no capacitance for input {name}")
            lines += [f"      capacitance : {number((found['rise_pf'] + found['fall_pf']) / 2)} ;",
                      f"      rise_capacitance : {number(found['rise_pf'])} ;",
                      f"      fall_capacitance : {number(found['fall_pf'])} ;"]
        else:
            lines += [f'      function : "{cell.functions[name]}" ;',
                      f"      max_capacitance : {number(max_capacitance(cell, result))} ;"]
            if name in cell.three_state:
                found = result.get("off_capacitance", {}).get(name)
                if not found:
                    raise LibertyError(f"{cell.name}: three-state output {name} has no capacitance with its driver off")
                lines += [f'      three_state : "{cell.three_state[name]}" ;',
                          f"      capacitance : {number((found['rise_pf'] + found['fall_pf']) / 2)} ;",
                          f"      rise_capacitance : {number(found['rise_pf'])} ;",
                          f"      fall_capacitance : {number(found['fall_pf'])} ;"]
            for related in cell.inputs:
                for kind, edges in sorted(timings.get(name, {}).get(related, {}).items()):
                    lines += timing_lines(cell, name, related, kind, edges, grid)
        lines.append("    }")
    lines.append("  }")
    return lines


def timing_lines(cell, pin, related, kind, edges, grid):
    """One timing group. A combinational arc has both edges; an enable or disable arc has
    the edges its pin makes. A disable arc's transition is a scalar 0: its output goes off,
    so no driver shapes an edge after it."""
    if kind not in ("combinational", "three_state_enable", "three_state_disable"):
        raise LibertyError(f"{cell.name}: arc {related} to {pin} has timing type {kind!r}")
    if kind == "combinational" and set(edges) != {"rise", "fall"}:
        raise LibertyError(f"{cell.name}: arc {related} to {pin} has only a {' '.join(edges)} edge")
    senses = {arc["sense"] for arc in edges.values()}
    if len(senses) != 1:
        raise LibertyError(f"{cell.name}: the {kind} arc {related} to {pin} has senses {' and '.join(sorted(senses))}")
    lines = ["      timing () {", f'        related_pin : "{related}" ;',
             f"        timing_sense : {senses.pop()} ;", f"        timing_type : {kind} ;"]
    for edge in ("rise", "fall"):
        if edge not in edges:
            continue
        tables = [(f"cell_{edge}", "delay_ns")]
        if kind != "three_state_disable":
            tables.append((f"{edge}_transition", "slew_ns"))
        for table_name, key in tables:
            if not edges[edge].get(key):
                raise LibertyError(f"{cell.name}: the {kind} arc {related} to {pin} has no {key} for {edge}")
            lines += [f"        {table_name} ({grid}) {{", values_lines(edges[edge][key], "          "), "        }"]
        if kind == "three_state_disable":
            lines += [f"        {edge}_transition (scalar) {{", '          values ("0") ;', "        }"]
    lines.append("      }")
    return lines


def receivers(cells, results):
    """Transfers of every receiver, by name; any other cell leaves the band alone."""
    found = {}
    for cell in cells:
        if not cell.receiver:
            continue
        if crossed := cell.crossed_inputs():
            raise LibertyError(f"{cell.name} is no receiver: {'; '.join(crossed)}")
        transfers = results[cell.name].get("transfers")
        if not transfers:
            raise LibertyError(f"{cell.name}: the characterisation has no transfer of its input pairs")
        found[cell.name] = transfers
    return found


def band_lines(corner, cells, results):
    """input_voltage groups of the library band: the least VIL and greatest VIH of every receiver."""
    found = receivers(cells, results)
    if not found:
        return []
    try:
        picked = bands.tightest(found)
    except bands.BandError as error:
        raise LibertyError(f"{corner.name}: {error}") from None
    lines = []
    for rail, name in RAIL_VOLTAGES.items():
        band, low, high = picked[rail]
        lines += [f"  /* {rail} rail: VIL from {low.cell} {low.pair}, VIH from {high.cell} {high.pair} */",
                  f"  input_voltage ({name}) {{", f"    vil : {number(band.low)} ;", f"    vih : {number(band.high)} ;",
                  "    vimin : 0 ;", f"    vimax : {number(corner.vdd)} ;", "  }"]
    return lines


def write_liberty(corner, cells, results, areas):
    """One library for one corner. results and areas are keyed by cell name."""
    grids = {(tuple(results[cell.name]["slews_ns"]), tuple(results[cell.name]["loads_pf"])) for cell in cells}
    if len(grids) != 1:
        raise LibertyError(f"{corner.name}: the cells were characterised on different grids")
    slews, loads = grids.pop()
    grid = TEMPLATE.format(rows=len(slews), columns=len(loads))
    library = f"wolmark_{corner.name}"
    lines = [
        f"/* Generated by {MODULE} from the wolmark.characterise results; do not edit */",
        f"library ({library}) {{",
        "  delay_model : table_lookup ;",
        "  in_place_swap_mode : match_footprint ;",
        '  time_unit : "1ns" ;',
        '  voltage_unit : "1V" ;',
        '  current_unit : "1uA" ;',
        '  pulling_resistance_unit : "1kohm" ;',
        '  leakage_power_unit : "1nW" ;',
        "  capacitive_load_unit (1, pf) ;",
        "  slew_derate_from_library : 1 ;",
    ]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50 ;", f"  output_threshold_pct_{edge} : 50 ;",
                  f"  slew_lower_threshold_pct_{edge} : 20 ;", f"  slew_upper_threshold_pct_{edge} : 80 ;"]
    lines += [
        "  nom_process : 1 ;",
        f"  nom_temperature : {number(corner.temp)} ;",
        f"  nom_voltage : {number(corner.vdd)} ;",
        f"  voltage_map (VDD, {number(corner.vdd)}) ;",
        "  voltage_map (VSS, 0) ;",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1 ;",
        f"    temperature : {number(corner.temp)} ;",
        f"    voltage : {number(corner.vdd)} ;",
        "  }",
        f"  default_operating_conditions : {corner.name} ;",
        f"  default_max_transition : {number(max(slews))} ;",
        "  default_fanout_load : 1 ;",
        "  default_input_pin_cap : 0 ;",
        "  default_output_pin_cap : 0 ;",
        "  default_inout_pin_cap : 0 ;",
        "  default_cell_leakage_power : 0 ;",
        "  default_leakage_power_density : 0 ;",
        f"  lu_table_template ({grid}) {{",
        "    variable_1 : input_net_transition ;",
        "    variable_2 : total_output_net_capacitance ;",
        f'    index_1 ("{", ".join(number(value) for value in slews)}") ;',
        f'    index_2 ("{", ".join(number(value) for value in loads)}") ;',
        "  }",
    ]
    lines += band_lines(corner, cells, results)
    for cell in cells:
        check_result(results[cell.name], cell, corner)
        lines += cell_lines(cell, results[cell.name], areas[cell.name], grid)
    lines.append("}")
    return "\n".join(lines) + "\n"


# Reader

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.groups = []

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name):
        for group in self.all(kind):
            if group.arguments and group.arguments[0] == name:
                return group
        raise LibertyError(f"{self.kind} {' '.join(self.arguments)} has no {kind} {name}")


def tokens(text):
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise LibertyError(f"cannot read Liberty at {text[position:position + 40]!r}")
            break
        position = match.end()
        if match.group(1) or match.group(4):
            continue
        token = match.group(2) or match.group(3) or match.group(5)
        if token:
            found.append(token)
    return found


def read_liberty(text):
    words = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise LibertyError("Liberty ends early")
        word = words[position]
        if expected and word != expected:
            raise LibertyError(f"Liberty has {word!r} where {expected!r} belongs")
        position += 1
        return word

    def peek():
        if position >= len(words):
            raise LibertyError("Liberty ends early")
        return words[position]

    def arguments():
        found = []
        take("(")
        while peek() != ")":
            word = take()
            if word != ",":
                found.append(word.strip('"'))
        take(")")
        return found

    def group(kind, found_arguments):
        made = Group(kind, found_arguments)
        take("{")
        while peek() != "}":
            name = take()
            if peek() == ":":
                take(":")
                made.attributes[name] = take().strip('"')
                take(";")
            elif peek() == "(":
                found = arguments()
                if position < len(words) and words[position] == "{":
                    made.groups.append(group(name, found))
                else:
                    made.attributes[name] = found
                    take(";")
            else:
                raise LibertyError(f"Liberty has {peek()!r} after {name!r}")
        take("}")
        return made

    kind = take()
    top = group(kind, arguments())
    if kind != "library":
        raise LibertyError(f"Liberty starts with {kind}, not library")
    if position != len(words):
        raise LibertyError(f"Liberty goes on after the library: {words[position]!r}")
    return top


def pin_max_capacitances(cell):
    """max_capacitance in pF of every pin of a cell group that states one."""
    found = {}
    for pin in cell.all("pin"):
        value = pin.attributes.get("max_capacitance")
        if value is None:
            continue
        try:
            found[pin.arguments[0]] = float(value)
        except (TypeError, ValueError):
            raise LibertyError(f"{cell.arguments[0]} pin {pin.arguments[0]} has no max_capacitance that "
                               f"reads as a number ({value!r})") from None
    return found


def max_capacitances(top):
    """max_capacitance in pF of every output pin that states one, by (cell, pin)."""
    return {(cell.arguments[0], pin): value for cell in top.all("cell")
            for pin, value in pin_max_capacitances(cell).items()}


# Every cell's own max_capacitance is searched at this corner. The band is written to five
# significant digits, so a record within 0.05 mV of it is the same band.
LOAD_SEARCH_CORNER = "slow_3p00V_125C"
BAND_RECORD_TOLERANCE_V = 5e-5


def check_band_record(cell, band):
    """A cell's own max_capacitance must have been searched against band, the input bands of
    the Liberty at LOAD_SEARCH_CORNER, so a receiver that moves the band sends the search round again."""
    if not cell.max_capacitance:
        return
    if not cell.max_capacitance_band:
        raise LibertyError(f"{cell.name}: max_capacitance {cell.max_capacitance:g} pF has no record of "
                           f"the band it was searched against")
    for rail, points in sorted(cell.max_capacitance_band.items()):
        if rail not in band:
            raise LibertyError(f"{cell.name}: the Liberty gives no {rail} band to hold the record to")
        for label, recorded, built in zip(("VIL", "VIH"), points, band[rail]):
            if abs(recorded - built) > BAND_RECORD_TOLERANCE_V:
                raise LibertyError(f"{cell.name}: max_capacitance was searched with {label}_{rail} at "
                                   f"{recorded:.5g} V, and the Liberty now gives {built:.5g} V; "
                                   f"run make study-max-load again")


def input_bands(top):
    """(vil, vih) of the library band's input_voltage groups, by rail."""
    found = {}
    for rail, name in RAIL_VOLTAGES.items():
        group = top.one("input_voltage", name)
        try:
            low, high = float(group.attributes["vil"]), float(group.attributes["vih"])
        except KeyError as error:
            raise LibertyError(f"input_voltage {name} has no {error.args[0]}") from None
        except (TypeError, ValueError):
            raise LibertyError(f"input_voltage {name}: vil or vih does not read as a number") from None
        if not low < high:
            raise LibertyError(f"input_voltage {name}: vil {low:g} is not below vih {high:g}")
        found[rail] = (low, high)
    return found


def table(group):
    rows = [[float(value) for value in row.split(",")] for row in group.attributes["values"]]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {MODULE}")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corner", required=True, choices=sorted(corners.CORNERS))
    parser.add_argument("--results", type=Path, default=Path("build/char"))
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--cells", dest="folder", default=schematic.CELL_DIR, type=Path, help="folder of the schematics")
    args = parser.parse_args(argv)

    corner = corners.CORNERS[args.corner]
    try:
        cells = [schematic.load(name, args.folder) for name in args.cells]
        results, areas = {}, {}
        for cell in cells:
            path = args.results / corner.name / f"{cell.name}.json"
            if not path.is_file():
                raise LibertyError(f"{path}: {cell.name} is not characterised at {corner.name}")
            try:
                results[cell.name] = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise LibertyError(f"{path}: unreadable ({error})") from None
            areas[cell.name] = lef_area(args.lef / f"{cell.name}.lef", cell.name)
        text = write_liberty(corner, cells, results, areas)
    except Exception as error:
        print(f"{MODULE}: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / f"wolmark_{corner.name}.lib").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
