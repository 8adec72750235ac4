"""Hardening QA of the GDS: sensitive-drain spacing and the guard rings of the template."""

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import klayout.db as kdb

from wolmark import schematic, template as tp

MODULE = "wolmark.qa"
SUPPLIES = {"ptap": "VSS", "ntap": "VDD"}
TEXT_LAYERS = ("Metal1.text", "Metal1.pin")

RULES = {
    "sensitive_spacing": tp.SENSITIVE_SPACING,
    "ring_width": tp.RING_WIDTH,
    "ring_gate_end_gap": tp.RING_GATE_END_GAP,
    "ring_side_gap": tp.RING_SIDE_GAP,
    "ring_to_ring": tp.RING_TO_RING,
}
# gaps and widths are also measured past their limits, for the datasheets
SEARCH = 2.0

# flips of a cell in a row, and the same cells in the flipped row that shares a rail
FLIPS = {"R0": kdb.Trans.R0, "MY": kdb.Trans.M90}
ROW_FLIPS = {"R0": kdb.Trans.M0, "MY": kdb.Trans.R180}
ROW_NAMES = {kdb.Trans.R0.rot: "R0", kdb.Trans.M90.rot: "MY", kdb.Trans.M0.rot: "MX", kdb.Trans.R180.rot: "R180"}


class QAError(ValueError):
    pass


def dbu(value):
    return int(round(value / tp.DBU))


def um(value):
    return value * tp.DBU


def where(point):
    return f"({um(point.x):.3f}, {um(point.y):.3f})"


@dataclass
class Drain:
    polygon: kdb.Polygon
    net: str
    rail: str


@dataclass
class Unit:
    """One cell with devices or rings, its diffusion classified by net."""

    name: str
    boundary: kdb.Box
    regions: dict
    drains: list
    findings: list = field(default_factory=list)


@dataclass
class Placement:
    unit: Unit
    trans: kdb.Trans

    @property
    def place(self):
        origin = self.trans.disp
        return f"{self.unit.name} at {where(origin)} {ROW_NAMES.get(self.trans.rot, str(self.trans))}"

    @property
    def box(self):
        return self.unit.boundary.transformed(self.trans)


@dataclass
class Violation:
    layout: str
    place: str
    rule: str
    text: str

    def line(self):
        return f"violation: {self.layout}: {self.place}: {self.rule}: {self.text}"


@dataclass
class Result:
    layout: str
    violations: list = field(default_factory=list)
    # least figure of each rule per cell name, in um
    least: dict = field(default_factory=dict)

    def keep(self, cell, figure, value):
        value = round(value, 4)
        figures = self.least.setdefault(cell, {})
        if figure not in figures or value < figures[figure]:
            figures[figure] = value

    @property
    def spacing(self):
        values = [figures["sensitive_spacing"] for figures in self.least.values() if "sensitive_spacing" in figures]
        return min(values) if values else None


# Reading
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise QAError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise QAError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    if abs(layout.dbu - tp.DBU) > 1e-12:
        raise QAError(f"{path}: database unit {layout.dbu} um, not {tp.DBU} um")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise QAError(f"{path}: {len(tops)} top cells, not one")
    return layout


def source_layer(layout, name):
    number, datatype = tp.LAYERS[name]
    return layout.layer(number, datatype)


def unit_from_cell(layout, cell, plain=()):
    """Classify a cell's diffusion by the nets that its own connectivity and labels give.

    A net in plain is a full-swing output that its schematic names as such (HMERGE_1's Y).
    It carries no rail, so its drains pair with nothing and may be of both kinds."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def make(name):
        return l2n.make_layer(source_layer(layout, name), name)

    activ, poly, cont = make("Activ"), make("GatPoly"), make("Cont")
    metal1, via1, metal2 = make("Metal1"), make("Via1"), make("Metal2")
    psd, nwell = make("pSD"), make("NWell")
    texts = [l2n.make_text_layer(source_layer(layout, name), name) for name in TEXT_LAYERS]
    pins = l2n.make_polygon_layer(source_layer(layout, "Metal1.pin"), "Metal1.pin.shapes")

    # p+ is Activ under pSD; everything else is n+, since the template draws no nSD
    pactiv = activ & psd
    nactiv = activ - psd
    layers = {"ptap": pactiv - nwell, "ntap": nactiv & nwell, "pdev": pactiv & nwell, "ndev": nactiv - nwell}
    pieces = {"P": layers["pdev"] - poly, "N": layers["ndev"] - poly}
    for name, region in list(layers.items()) + [("pdiff", pieces["P"]), ("ndiff", pieces["N"])]:
        l2n.register(region, name)

    conductors = [layers["ptap"], layers["ntap"], pieces["P"], pieces["N"], poly]
    for region in conductors:
        l2n.connect(region)
        l2n.connect(region, cont)
    for region in (cont, metal1, via1, metal2):
        l2n.connect(region)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal1, pins)
    for text in texts:
        l2n.connect(metal1, text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise QAError(f"{cell.name}: no circuit extracted")
    unit = Unit(cell.name, boundary_of(layout, cell), regions={}, drains=[])
    unit.regions = {name: flattened(region) for name, region in list(layers.items()) + [("cont", cont), ("poly", poly)]}

    for net in circuit.each_net():
        names = sorted({part for part in (net.name or "").split(",") if part})
        shapes = {rail: flattened(l2n.shapes_of_net(net, region, True)) for rail, region in pieces.items()}
        taps = {name: flattened(l2n.shapes_of_net(net, layers[name], True)) for name in SUPPLIES}
        diffusion = shapes["P"] + shapes["N"]
        if not names:
            pin = l2n.shapes_of_net(net, pins, True)
            if not pin.is_empty():
                raise QAError(f"{cell.name}: the pin at {box_text(pin.bbox())} has no label")
            # an internal node that carries no label is named by where it lies
            if not diffusion.is_empty():
                names = [f"node at {box_text(diffusion.bbox())}"]
        if len(names) > 1:
            unit.findings.append(("net_labels", net_box(shapes, taps),
                                  f"one net carries the labels {', '.join(names)}"))

        for tap, supply in SUPPLIES.items():
            for polygon in taps[tap].each():
                if kdb.Region(polygon).interacting(unit.regions["cont"]).is_empty():
                    unit.findings.append(("ring_contact", polygon.bbox(), f"{tap} ring piece has no contact"))
                elif names != [supply]:
                    label = ", ".join(names) if names else "a net with no label"
                    unit.findings.append(("ring_supply", polygon.bbox(), f"{tap} ring on {label}, not {supply}"))

        if set(names) & set(SUPPLIES.values()):
            continue
        if names and set(names) <= set(plain):
            continue
        if not shapes["P"].is_empty() and not shapes["N"].is_empty():
            unit.findings.append(("net_both_rails", diffusion.bbox(),
                                  f"{names[0] if names else 'net'} has both p+ and n+ drains"))
        for rail, region in shapes.items():
            unit.drains += [Drain(polygon, "/".join(names), rail) for polygon in region.each()]
    return unit


def flattened(region):
    return kdb.Region(list(region.dup().flatten().each())).merged()


def boundary_of(layout, cell):
    boundary = kdb.Region(cell.begin_shapes_rec(source_layer(layout, "prBoundary")))
    return boundary.bbox() if not boundary.is_empty() else cell.bbox()


def box_text(box):
    return f"({um(box.left):.3f}, {um(box.bottom):.3f}; {um(box.right):.3f}, {um(box.top):.3f})"


def net_box(shapes, taps):
    total = kdb.Region()
    for region in list(shapes.values()) + list(taps.values()):
        total += region
    return total.bbox()


def has_devices_or_rings(layout, cell):
    return not cell.shapes(source_layer(layout, "Activ")).is_empty()


def units_of(layout, plain=None):
    """Every cell that holds Activ of its own, with where each sits under the top cell.
    plain maps a cell name to the plain outputs of its schematic."""
    top = layout.top_cells()[0]
    units = {}
    for cell in layout.each_cell():
        if not has_devices_or_rings(layout, cell):
            continue
        for child in cell.each_child_cell():
            if not kdb.Region(layout.cell(child).begin_shapes_rec(source_layer(layout, "Activ"))).is_empty():
                raise QAError(f"{cell.name}: Activ both in the cell and in its child {layout.cell(child).name}")
        units[cell.cell_index()] = unit_from_cell(layout, cell, (plain or {}).get(cell.name, ()))

    placements = []
    if top.cell_index() in units:
        placements.append(Placement(units[top.cell_index()], kdb.Trans()))
    iterator = kdb.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        index = iterator.inst_cell().cell_index()
        if index in units:
            whole = iterator.trans() * iterator.inst_trans()
            if whole.is_mag() or not whole.is_ortho():
                raise QAError(f"{units[index].name}: placed with magnification or at an angle")
            placements.append(Placement(units[index], whole.s_trans()))
        iterator.next()
    if not placements:
        raise QAError(f"{top.name}: no cell with Activ")
    return placements


# Checks over placed cells
def flat(placements, name):
    region = kdb.Region()
    for placement in placements:
        region += placement.unit.regions[name].transformed(placement.trans)
    return region.merged()


def owner(placements, box):
    """The placement whose boundary holds the middle of a box."""
    centre = box.center()
    for placement in placements:
        if placement.box.contains(centre):
            return placement
    return min(placements, key=lambda placement: placement.box.center().distance(centre))


def overlapping(placements, box):
    """Every placement that a shared shape, such as a ring merged along a row, passes through."""
    found = [placement for placement in placements if placement.box.overlaps(box)]
    return found or [owner(placements, box)]


def edge_box(pair):
    return pair.first.bbox() + pair.second.bbox()


def check(placements, layout_name):
    result = Result(layout_name)

    def report(placement, rule, text, place=None):
        result.violations.append(Violation(layout_name, place or placement.place, rule, text))

    def measure(pair, rule, placement, holders, what):
        # every cell the pair passes through keeps the figure; the violation goes to one
        distance = pair.distance()
        for each in holders:
            result.keep(each.unit.name, rule, um(distance))
        if distance < dbu(RULES[rule]):
            report(placement, rule, f"{what} {um(distance):.3f} um at {box_text(edge_box(pair))}, "
                   f"under {RULES[rule]:.2f} um")

    # findings of each cell's own nets
    for placement in placements:
        for rule, box, text in placement.unit.findings:
            report(placement, rule, f"{text} at {box_text(box.transformed(placement.trans))}")

    rings = {name: flat(placements, name) for name in SUPPLIES}
    devices = {"ndev": flat(placements, "ndev"), "pdev": flat(placements, "pdev")}
    everything = devices["ndev"] + devices["pdev"]
    poly = flat(placements, "poly")

    # closure: every device lies in a hole of the ring of the other implant
    for ring_name, device_name in (("ptap", "ndev"), ("ntap", "pdev")):
        ring = rings[ring_name]
        for polygon in ring.each():
            if polygon.holes() == 0:
                report(owner(placements, polygon.bbox()), "ring_open",
                       f"{ring_name} ring at {box_text(polygon.bbox())} encloses nothing")
        for polygon in devices[device_name].not_inside(ring.holes()).each():
            report(owner(placements, polygon.bbox()), "ring_open",
                   f"{device_name[0]}-device diffusion at {box_text(polygon.bbox())} is not inside a closed "
                   f"{ring_name} ring")

    # width
    for ring_name, ring in rings.items():
        for pair in ring.width_check(dbu(SEARCH), False, kdb.Metrics.Projection).each():
            measure(pair, "ring_width", owner(placements, edge_box(pair)), overlapping(placements, edge_box(pair)),
                    f"{ring_name} ring width")

    # gaps to device diffusion: across gate ends to the top and bottom segments, along
    # source and drain to the side segments
    all_rings = rings["ptap"] + rings["ntap"]
    for polygon in everything.interacting(all_rings).each():
        report(owner(placements, polygon.bbox()), "ring_overlap",
               f"device diffusion at {box_text(polygon.bbox())} touches a ring")
    for edge in everything.edges().interacting(poly).each():
        if edge.dx() == 0:
            report(owner(placements, edge.bbox()), "gate_orientation",
                   f"a gate crosses the vertical diffusion edge at {box_text(edge.bbox())}, so its gate ends face "
                   "the side segments")
    for pair in everything.separation_check(all_rings, dbu(SEARCH), False, kdb.Metrics.Projection).each():
        rule = "ring_gate_end_gap" if pair.first.dy() == 0 else "ring_side_gap"
        placement = owner(placements, pair.first.bbox())
        measure(pair, rule, placement, [placement], "device diffusion to ring")

    # n-ring to p-ring
    if not (rings["ptap"] & rings["ntap"]).is_empty():
        box = (rings["ptap"] & rings["ntap"]).bbox()
        report(owner(placements, box), "ring_to_ring", f"ptap and ntap rings overlap at {box_text(box)}")
    for pair in rings["ptap"].separation_check(rings["ntap"], dbu(SEARCH)).each():
        measure(pair, "ring_to_ring", owner(placements, edge_box(pair)), overlapping(placements, edge_box(pair)),
                "ptap to ntap ring")

    # sensitive drains of opposite rails
    drains = {"P": [], "N": []}
    for placement in placements:
        for drain in placement.unit.drains:
            drains[drain.rail].append((placement, drain, drain.polygon.transformed(placement.trans)))
    limit = dbu(RULES["sensitive_spacing"])
    best = {}
    for (p_place, p_drain, p_shape), (n_place, n_drain, n_shape) in product(drains["P"], drains["N"]):
        # a pair whose boxes lie further apart than the limit and than what both cells
        # already have can change no figure, so it is not measured exactly
        bound = box_distance(p_shape.bbox(), n_shape.bbox())
        if bound >= max(limit, best.get(id(p_place), math.inf), best.get(id(n_place), math.inf)):
            continue
        distance = polygon_distance(p_shape, n_shape)
        for placement in (p_place, n_place):
            best[id(placement)] = min(distance, best.get(id(placement), math.inf))
            result.keep(placement.unit.name, "sensitive_spacing", um(distance))
        if distance < limit:
            place = p_place.place if p_place is n_place else f"{p_place.place} and {n_place.place}"
            report(p_place, "sensitive_spacing", f"{um(distance):.3f} um between p+ drain on {p_drain.net} at "
                   f"{box_text(p_shape.bbox())} and n+ drain on {n_drain.net} at {box_text(n_shape.bbox())}, "
                   f"under {RULES['sensitive_spacing']:.2f} um", place)
    return result


def box_distance(first, second):
    """Least distance between two boxes, a lower bound for the shapes inside them."""
    across = max(0, second.left - first.right, first.left - second.right)
    along = max(0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(across, along)


def polygon_distance(first, second):
    """Least Euclidean distance between two polygons, in database units."""
    if box_distance(first.bbox(), second.bbox()) == 0:
        if not kdb.Region(first).interacting(kdb.Region(second)).is_empty():
            return 0.0
    edges = [list(polygon.each_edge()) for polygon in (first, second)]
    best = math.inf
    for one in edges[0]:
        for other in edges[1]:
            best = min(best, one.euclidian_distance(other.p1), one.euclidian_distance(other.p2),
                       other.euclidian_distance(one.p1), other.euclidian_distance(one.p2))
    return best


# A second reading of one cell's nets, from an extracted netlist
def netlist_rails(path):
    """Cell name and, per net, the device kinds whose source or drain it is."""
    path = Path(path)
    if not path.is_file():
        raise QAError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    names = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    if len(names) != 1:
        raise QAError(f"{path}: {len(names)} subcircuits, not one")
    rails = {}
    for line in lines:
        words = line.split()
        if words[0][0] not in "XxMm":
            continue
        # drain, gate, source and body, then the model
        if len(words) < 6 or not words[5].lower().endswith(("pmos", "nmos")):
            raise QAError(f"{path}: cannot read the device line {line!r}")
        rail = "P" if words[5].lower().endswith("pmos") else "N"
        for net in (words[1], words[3]):
            rails.setdefault(net.upper(), set()).add(rail)
    if not rails:
        raise QAError(f"{path}: no transistor in {names[0]}")
    return names[0], rails


def compare_netlist(unit, rails):
    """The sensitive nets of the GDS against the source and drain nets of the extraction."""
    found = {rail: sorted({drain.net.upper() for drain in unit.drains if drain.rail == rail}) for rail in "PN"}
    supplies = set(SUPPLIES.values())
    expected = {rail: sorted(net for net, kinds in rails.items() if kinds == {rail} and net not in supplies)
                for rail in "PN"}
    mixed = sorted(net for net, kinds in rails.items() if len(kinds) > 1 and net not in supplies)
    if found != expected or mixed:
        raise QAError(f"{unit.name}: the GDS gives P drains on {found['P']} and N drains on {found['N']}, the "
                      f"extracted netlist {expected['P']} and {expected['N']}"
                      + (f", and {mixed} on both" if mixed else ""))
    return found


# Layouts to check
def plain_outputs(names, folder=schematic.CELL_DIR):
    """The plain outputs of each cell's schematic, by cell name."""
    found = {}
    for name in names:
        try:
            found[name] = set(schematic.load(name, folder).plain_outputs)
        except (FileNotFoundError, ValueError) as error:
            raise QAError(f"{name}: no schematic to take its plain outputs from ({error})") from None
    return found


def cell_unit(path, name, plain=()):
    layout = read_layout(path)
    top = layout.top_cells()[0]
    if top.name != name:
        raise QAError(f"{path}: top cell {top.name}, not {name}")
    placements = units_of(layout, {name: plain})
    if len(placements) != 1:
        raise QAError(f"{path}: {len(placements)} cells with Activ, not one")
    return placements[0].unit


def pairs(units):
    """Every ordered pair side by side in every flip, with the right cell in both flipped rows."""
    height = dbu(tp.ROW_HEIGHT)
    for left, right in product(units, repeat=2):
        for (left_flip, left_rot), (right_flip, right_rot) in product(FLIPS.items(), repeat=2):
            left_width, right_width = left.boundary.width(), right.boundary.width()
            mirrored = {kdb.Trans.M90, kdb.Trans.R180}
            placements = [
                Placement(left, kdb.Trans(left_rot, left_width if left_rot in mirrored else 0, 0)),
                Placement(right, kdb.Trans(right_rot, left_width + (right_width if right_rot in mirrored else 0), 0)),
            ]
            row_rot = ROW_FLIPS[right_flip]
            shift = right_width if row_rot in mirrored else 0
            placements += [Placement(right, kdb.Trans(row_rot, shift, 2 * height)),
                           Placement(right, kdb.Trans(row_rot, shift, 0))]
            yield f"{left.name} {left_flip} | {right.name} {right_flip}", placements


@dataclass
class Run:
    results: list = field(default_factory=list)
    seconds: dict = field(default_factory=dict)
    compared: tuple = None

    @property
    def violations(self):
        return [violation for result in self.results for violation in result.violations]

    @property
    def spacing(self):
        values = [result.spacing for result in self.results if result.spacing is not None]
        if not values:
            raise QAError("no p+ drain and n+ drain of opposite rails in any layout, so no spacing was measured")
        return min(values)


def run(cells, gds_folder, block=None, netlist=None, folder=schematic.CELL_DIR):
    found = Run()
    start = time.perf_counter()
    plain = plain_outputs(cells, folder)
    units = [cell_unit(Path(gds_folder) / f"{name}.gds", name, plain[name]) for name in cells]
    if netlist is not None:
        name, rails = netlist_rails(netlist)
        matching = [unit for unit in units if unit.name == name]
        if not matching:
            raise QAError(f"{netlist}: {name} is not among the cells checked")
        found.compared = (name, compare_netlist(matching[0], rails))
    for unit in units:
        found.results.append(check([Placement(unit, kdb.Trans())], unit.name))
    found.seconds["cells"] = time.perf_counter() - start

    start = time.perf_counter()
    for name, placements in pairs(units):
        found.results.append(check(placements, name))
    found.seconds["pairs"] = time.perf_counter() - start

    if block is not None:
        start = time.perf_counter()
        layout = read_layout(block)
        found.results.append(check(units_of(layout, plain), f"block {layout.top_cells()[0].name}"))
        found.seconds["block"] = time.perf_counter() - start
    return found


def summary(found, cells):
    """Least figures and violation counts per cell: alone, over every pair and flip, and in the block."""
    table = {}
    for name in cells:
        alone = next(result for result in found.results if result.layout == name)
        paired = [result for result in found.results if " | " in result.layout]
        blocks = [result for result in found.results if result.layout.startswith("block ")]
        entry = {"alone": alone.least.get(name, {}), "pairs": least_of(paired, name),
                 "violations": sum(1 for violation in found.violations if violation.place.startswith(f"{name} at"))}
        if blocks:
            entry["block"] = least_of(blocks, name)
        table[name] = entry
    return table


def least_of(results, name):
    figures = {}
    for result in results:
        for figure, value in result.least.get(name, {}).items():
            figures[figure] = min(value, figures.get(figure, value))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {MODULE}")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of the cell GDS")
    parser.add_argument("--block", type=Path, help="GDS of a routed block of these cells")
    parser.add_argument("--netlist", type=Path, help="extracted netlist of one of the cells, read as a second "
                        "opinion on its sensitive nets")
    parser.add_argument("--out", type=Path, help="folder for qa.json")
    args = parser.parse_args(argv)

    try:
        found = run(args.cells, args.gds, args.block, args.netlist)
        spacing = found.spacing
    except QAError as error:
        print(f"{MODULE}: {error}", file=sys.stderr)
        return 1

    for violation in found.violations:
        print(violation.line())
    table = summary(found, args.cells)
    for name, entry in table.items():
        alone = entry["alone"].get("sensitive_spacing")
        paired = entry["pairs"].get("sensitive_spacing")
        text = "no drains of opposite rails" if alone is None else f"{alone:.3f} um alone"
        if paired is not None:
            text += f", {paired:.3f} um in pairs"
        print(f"{name}: least sensitive spacing {text}; {entry['violations']} violations")
    blocks = [result for result in found.results if result.layout.startswith("block ")]
    for result in blocks:
        print(f"{result.layout}: least sensitive spacing {result.spacing:.3f} um; "
              f"{len(result.violations)} violations")
    if found.compared:
        name, nets = found.compared
        print(f"{name}: the extracted netlist agrees on the P drain nets {', '.join(nets['P'])} and the N drain "
              f"nets {', '.join(nets['N'])}")
    print(f"checked {len(found.results)} layouts in " +
          ", ".join(f"{part} {seconds:.1f} s" for part, seconds in found.seconds.items()))
    print(f"violations = {len(found.violations)}")
    print(f"sensitive_spacing_um = {spacing:.3f}")

    if args.out:
        args.out.mkdir(parents=True, exist_ok=True)
        record = {"violations": len(found.violations), "sensitive_spacing_um": round(spacing, 3),
                  "layouts": len(found.results), "cells": table,
                  "block": {result.layout: {"sensitive_spacing_um": result.spacing,
                                            "violations": len(result.violations)} for result in blocks},
                  "seconds": found.seconds}
        (args.out / "qa.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
