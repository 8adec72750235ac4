#!/usr/bin/env python3
"""Sizing study of HMERGE_1's output Y: critical charge, enable delays, input capacitance and area."""

import argparse
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tech"))

import klayout.db as kdb  # noqa: E402

import fallback  # noqa: E402
import postpass  # noqa: E402
from wolmark import characterise, corners, schematic, seu, template  # noqa: E402

MODULE = "benches/studies/merge_sizing.py"
CELL = "HMERGE_1"
TABLE = ROOT / "doc" / "merge_sizing_table.rst"

# strip order of each network from its rail, as hz_inverter draws the cell
STRIPS = {"pmos": ("M1", "M2"), "nmos": ("M4", "M3")}
FIRST_GATE_SITE = 2

SLEW_NS = 0.25
LOAD_FF = 10.0
MAX_SITES = 4000

TARGET_C = 10e-12
# cap_carea of the kit's cornerCAP.lib at its typical corner
MIM_F_PER_UM2 = 1.5e-15

SIZINGS = ("1", "2", "4", "8", "1:100", "1:1000")


class StudyError(RuntimeError):
    pass


# Sizings

@dataclass(frozen=True)
class Sizing:
    """Every device drive times as wide, drawn as that many fingers of the drawn device, and a
    fixed capacitance from Y to VSS on top of the devices' own."""

    drive: int
    extra_f: float = 0.0

    def __post_init__(self):
        if isinstance(self.drive, bool) or not isinstance(self.drive, int) or self.drive < 1:
            raise ValueError(f"drive {self.drive!r} is not a whole number of fingers, 1 or more")
        if isinstance(self.extra_f, bool) or not isinstance(self.extra_f, (int, float)) \
                or not math.isfinite(self.extra_f) or self.extra_f < 0:
            raise ValueError(f"extra capacitance {self.extra_f!r} F is not a finite value of 0 or more")

    @property
    def name(self):
        return f"D{self.drive}" + (f"_C{self.extra_f * 1e15:g}f" if self.extra_f else "")

    def describe(self):
        text = f"drive {self.drive}"
        if self.extra_f >= 1e-12:
            return text + f" + {self.extra_f * 1e12:g} pF on Y"
        return text + (f" + {self.extra_f * 1e15:g} fF on Y" if self.extra_f else "")


def parse_sizing(text):
    """DRIVE or DRIVE:EXTRA_FF, as the command line gives a sizing."""
    match = re.fullmatch(r"\s*(\d+)\s*(?::\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*)?", str(text))
    if not match:
        raise ValueError(f"sizing {text!r} is not DRIVE or DRIVE:EXTRA_FF")
    return Sizing(int(match.group(1)), float(match.group(2)) * 1e-15 if match.group(2) else 0.0)


def resized(cell, sizing):
    """The schematic with every device sizing.drive times as wide; nets and lengths stay."""
    devices = [replace(device, width=round(device.width * sizing.drive, 4)) for device in cell.devices]
    return replace(cell, devices=devices)


def drawn_devices(cell):
    devices = {device.name: device for device in cell.devices}
    wanted = [name for order in STRIPS.values() for name in order]
    if sorted(devices) != sorted(wanted):
        raise StudyError(f"{cell.name} has devices {' '.join(sorted(devices))}, the study wants {' '.join(wanted)}")
    output = seu.merge_output(cell)
    for (kind, order), rail in zip(STRIPS.items(), ("VDD", "VSS")):
        if any(devices[name].kind != kind for name in order):
            raise StudyError(f"{cell.name}: the {kind} strip {' '.join(order)} holds another kind")
        try:
            nets = fallback.column_nets([devices[name] for name in order])
        except ValueError as error:
            raise StudyError(f"{cell.name}: {error}") from None
        if output is None or (nets[0], nets[-1]) != (rail, output):
            raise StudyError(f"{cell.name}: the {kind} strip {' '.join(order)} does not run from {rail} "
                             "to a merged output")
    return devices


def fingers(cell, sizing):
    """The devices of each strip, left to right: drive copies of the drawn pair, every other
    one mirrored, so that neighbouring fingers share their Y or rail column."""
    devices = drawn_devices(cell)
    found = {}
    for kind, order in STRIPS.items():
        strip = []
        for finger in range(sizing.drive):
            pair = order if finger % 2 == 0 else order[::-1]
            strip += [replace(devices[name], name=f"{name}_{finger + 1}") for name in pair]
        found[kind] = strip
    return found


# Netlist

END_LENGTH = fallback.SD_REACH + fallback.SD_END
SHARED_LENGTH = fallback.SD_REACH


def diffusion(width, end):
    """Area (um2) and perimeter (um) of one device's side of a column, split as Magic splits
    a shared column: an end column whole, an inner column half to each device."""
    if end:
        return width * END_LENGTH, 2 * (width + END_LENGTH)
    return width * SHARED_LENGTH, width + 2 * SHARED_LENGTH


def finger_lines(strip):
    """Device lines of one strip. Fingers of one device with the same diffusion are written once
    with m, which ngspice simulates as that many in parallel, so a wide sizing stays quick."""
    nets = fallback.column_nets(strip)
    last = len(nets) - 1
    groups = {}
    for index, device in enumerate(strip):
        sides = {nets[index]: index == 0, nets[index + 1]: index + 1 == last}
        if sorted(sides) != sorted((device.drain, device.source)):
            raise StudyError(f"{device.name}: its drain and source are not the columns beside its gate")
        drain_area, drain_perimeter = diffusion(device.width, sides[device.drain])
        source_area, source_perimeter = diffusion(device.width, sides[device.source])
        base = device.name.rsplit("_", 1)[0]
        text = (f"{device.drain} {device.gate} {device.source} {device.body} {device.model} "
                f"w={device.width:.4g}u l={device.length:.4g}u ad={drain_area:.4g}p as={source_area:.4g}p "
                f"pd={drain_perimeter:.4g}u ps={source_perimeter:.4g}u")
        groups.setdefault((base, text), []).append(device.name)
    lines, counts = [], {}
    for (base, text), names in groups.items():
        counts[base] = counts.get(base, 0) + 1
        lines.append(f"X{base}_{counts[base]} {text}" + (f" m={len(names)}" if len(names) > 1 else ""))
    return lines


def subckt_lines(cell, sizing):
    """The drawn cell at a sizing, finger by finger, with the extra capacitance from Y to VSS."""
    lines = [f"* {cell.name} at {sizing.describe()}, from its schematic",
             f".subckt {cell.name} {' '.join(cell.port_names)}"]
    for strip in fingers(cell, sizing).values():
        lines += finger_lines(strip)
    if sizing.extra_f:
        lines.append(f"CY Y VSS {sizing.extra_f:g}")
    return lines + [f".ends {cell.name}"]


# Area

def strips(cell, sizing, rows=template.ROWS):
    """The p-strip and n-strip of a sizing, the first gate on a site centre as hz_inverter puts it."""
    found = fingers(cell, sizing)
    trial = fallback.Strip(found["pmos"], 0.0, rows.p_active_bottom, +1)
    first = template.site_centre(FIRST_GATE_SITE) - trial.gates[0]
    return (fallback.Strip(found["pmos"], first, rows.p_active_bottom, +1),
            fallback.Strip(found["nmos"], first, rows.n_active_top, -1))


def draw(cell, sizing, rows=template.ROWS):
    """The strips of a sizing in the least even number of sites whose rings close around them,
    with the rings, rails and boundary. The Y and gate columns are not wired.

    Returns the layout, the sites, and whether the post-pass could tie each inner ring segment
    beside the strips' own Metal1 ("placed"), needed no tie ("not needed") or found no room."""
    layout = kdb.Layout()
    layout.dbu = template.DBU
    core = layout.create_cell(cell.name)
    for strip in strips(cell, sizing, rows):
        strip.draw(core, layout)
    for sites in range(2, MAX_SITES + 1, 2):
        try:
            postpass.check_core(core, layout, sites * template.SITE_WIDTH, rows)
            break
        except postpass.RingError:
            continue
    else:
        raise StudyError(f"{cell.name} at {sizing.describe()}: the rings do not close in {MAX_SITES} sites")
    width = sites * template.SITE_WIDTH

    postpass.draw_rings(core, layout, width, rows)
    try:
        ties = "placed" if postpass.draw_inner_ties(core, layout, width, rows) else "not needed"
    except postpass.RingError:
        ties = "no room"
    postpass.draw_rails(core, layout, width, rows)
    core.shapes(postpass.layer(layout, "prBoundary")).insert(postpass.box(0, 0, width, rows.height))
    return layout, sites, ties


def area_um2(sites, rows=template.ROWS):
    return sites * template.SITE_WIDTH * rows.height


# Runs

def corner_header(folder, name):
    header = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(corners.header_lines(corners.CORNERS[name])) + "\n")
    return header


def y_charges(result):
    """Critical charge of Y in each sense, in C: None where nothing up to the bench's largest
    charge upsets it, 0.0 where even its least charge does."""
    found = {}
    for sense in ("down", "up"):
        charge = result["charges"].get(f"y_{sense}")
        if charge is None:
            found[sense] = None
        elif result["bisections"][charge[1]].low is None:
            found[sense] = 0.0
        else:
            found[sense] = charge[0]
    return found


def strike(cell, netlist, driver, header, band, folder):
    result = seu.run(cell, header, netlist, folder, band, follower_netlist=driver)
    chain = seu.chain_for(cell)
    (folder / "report.txt").write_text("\n".join(seu.report_lines(chain, result)) + "\n")
    outcomes = result["outcomes"]
    return {"y_critical_c": y_charges(result),
            "plain_band_v": [result["plain"].low, result["plain"].high],
            "unrecovered": [seu.describe(chain, outcome.case) for outcome in outcomes if not outcome.recovered],
            "output_upsets": [seu.describe(chain, outcome.case) for outcome in chain.output_upsets(outcomes)],
            "seconds": round(result["seconds"], 1)}


def arc_run(cell, netlist, corner, arc, folder, slew_ns, load_ff, refused):
    """One point of one arc, or None where refusals are kept and the characteriser refuses it."""
    try:
        return characterise.run_pin_arc(cell, netlist, corner, arc, folder, slews=(slew_ns,), loads=(load_ff,))
    except characterise.CharacterisationError as error:
        if refused is None:
            raise
        refused.append(str(error))
        return None


def timing(cell, netlist, corner, folder, refused=None):
    """Enable delays of Y at SLEW_NS and LOAD_FF, and each input's capacitance as the
    characteriser takes it for Liberty: at its least slew and load, the mean of the input's
    rising and falling charge. A figure the characteriser refuses is None, and its reason goes
    to refused where that is given; otherwise the refusal fails the study."""
    arcs = characterise.pin_arcs(cell)
    if sorted(arc.level for arc in arcs if arc.kind == "three_state_enable") != [0, 1]:
        raise StudyError(f"{cell.name}: its enable arcs are not one to each level")
    delays = {"z_to_0_ns": None, "z_to_1_ns": None}
    charges = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for arc in arcs:
        if arc.kind == "three_state_enable":
            found = arc_run(cell, netlist, corner, arc, folder / arc.name() / "delay", SLEW_NS, LOAD_FF, refused)
            if found is not None:
                delays[f"z_to_{arc.level}_ns"] = found[0]["delay"][0][0]
        found = arc_run(cell, netlist, corner, arc, folder / arc.name() / "capacitance",
                        characterise.SLEWS_NS[0], characterise.LOADS_FF[0], refused)
        if found is not None:
            charges[arc.pin]["rise" if arc.edge else "fall"].append(found[1])
    capacitance = {}
    for pin, directions in charges.items():
        if all(directions.values()):
            means = [sum(values) / len(values) for values in directions.values()]
            capacitance[pin] = sum(means) / len(means) * 1e15
        elif refused is None:
            raise StudyError(f"{cell.name}: input {pin} does not both rise and fall in the arcs")
        else:
            capacitance[pin] = None
    return delays | {"input_ff": capacitance}


def measure(name, cell, netlist, driver, folder, bands, check=False):
    """Strikes and timing of one netlist at both CI corners. A check point keeps the
    characteriser's refusals as figures of their own."""
    found = {}
    for corner in corners.CORNERS:
        where = folder / name / corner
        header = corner_header(where, corner)
        refused = [] if check else None
        found[corner] = (strike(cell, netlist, driver, header, bands[corner], where / "strikes")
                         | timing(cell, netlist, corners.CORNERS[corner], where / "timing", refused)
                         | {"refused": refused or []})
    return found


def sized_point(cell, sizing, driver, folder, bands, check=False):
    where = folder / sizing.name
    where.mkdir(parents=True, exist_ok=True)
    netlist = where / f"{cell.name}.spice"
    netlist.write_text("\n".join(subckt_lines(cell, sizing)) + "\n")
    layout, sites, ties = draw(cell, sizing)
    layout.write(str(where / f"{cell.name}_strips.gds"))
    return {"sizing": sizing.name, "drive": sizing.drive, "extra_f": sizing.extra_f, "netlist": "schematic",
            "sites": sites, "area_um2": round(area_um2(sites), 2), "inner_ties": ties,
            "check": check,
            "corners": measure(sizing.name, resized(cell, sizing), netlist, driver, folder, bands, check)}


def extracted_point(cell, netlist, driver, folder, bands):
    sites = fallback.FLOORPLANS[cell.name][0]
    return {"sizing": "extracted", "drive": 1, "extra_f": 0.0, "netlist": "extracted",
            "sites": sites, "area_um2": round(area_um2(sites), 2), "inner_ties": "not needed", "check": False,
            "corners": measure("extracted", cell, netlist, driver, folder, bands)}


# Extrapolation

def weaker(charges):
    """The lesser critical charge of Y's two senses, or None where neither sense upsets."""
    found = [charge for charge in charges.values() if charge is not None]
    return min(found) if found else None


def line(points):
    """Least-squares intercept and slope through (x, y) points with at least two distinct x."""
    points = list(points)
    if len({x for x, _ in points}) < 2:
        raise StudyError("a line needs points at two different sizes at least")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in points)
             / sum((x - mean_x) ** 2 for x, _ in points))
    return mean_y - slope * mean_x, slope


def reach(points, target=TARGET_C):
    """Where the line through points reaches target, or None where it never rises."""
    intercept, slope = line(points)
    if slope <= 0:
        return None
    return (target - intercept) / slope


def varies(sizing, vary):
    """The size that a point of the drive series or the extra-capacitance series is fitted at,
    or None where the sizing belongs to neither."""
    if vary == "drive" and sizing.extra_f == 0:
        return sizing.drive
    if vary == "extra" and sizing.drive == 1:
        return sizing.extra_f
    return None


def check_series(sizings):
    for vary in ("drive", "extra"):
        sizes = {varies(sizing, vary) for sizing in sizings} - {None}
        if len(sizes) < 2:
            raise StudyError(f"the {vary} series needs two sizes at least, and the sizings give "
                             f"{len(sizes)}")


def series(results, corner, vary):
    """(size, lesser critical charge of Y) of the fitted schematic points in one series."""
    found = []
    for result in results:
        if result["netlist"] != "schematic" or result.get("check"):
            continue
        x = varies(Sizing(result["drive"], result["extra_f"]), vary)
        if x is None:
            continue
        charge = weaker(result["corners"][corner]["y_critical_c"])
        if charge is None:
            raise StudyError(f"{result['sizing']} at {corner}: Y never upsets, so it has no critical charge to fit")
        found.append((x, charge))
    return found


def extrapolate(results, cell):
    found = {}
    for corner in corners.CORNERS:
        drive = reach(series(results, corner, "drive"))
        extra = reach(series(results, corner, "extra"))
        entry = {"drive": None, "extra_f": None}
        if drive is not None:
            whole = max(1, math.ceil(drive))
            _, sites, ties = draw(cell, Sizing(whole))
            entry["drive"] = {"fit": drive, "drive": whole, "sites": sites, "area_um2": round(area_um2(sites), 2),
                              "inner_ties": ties}
        if extra is not None:
            entry["extra_f"] = {"fit": extra, "mim_um2": round(extra / MIM_F_PER_UM2, 1)}
        found[corner] = entry
    return found


def check_sizings(extrapolation):
    """The sizings that the lines put at the bar at the corner that needs the most, one for
    each series that reaches it: whole fingers, and the capacitance rounded up to 10 fF."""
    drives = [entry["drive"]["drive"] for entry in extrapolation.values() if entry["drive"]]
    extras = [entry["extra_f"]["fit"] for entry in extrapolation.values() if entry["extra_f"]]
    found = []
    if drives:
        found.append(Sizing(max(drives)))
    if extras:
        found.append(Sizing(1, math.ceil(max(extras) / 10e-15) * 10e-15))
    return found


# Table

def charge_text(value):
    if value is None:
        return "above 10 pC"
    if value == 0.0:
        return f"below {seu.LOWEST_C * 1e15:g} fC"
    return f"{value * 1e15:.0f}" if value >= 1e-12 else f"{value * 1e15:.3g}"


def figure_text(value, digits):
    return "refused" if value is None else f"{value:.{digits}f}"


def both(values):
    return " / ".join(values)


def number(value, what, allow_none=False):
    if value is None and allow_none:
        return
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{what} is {value!r}, not a number")


def check_results(results):
    """Every figure the table reads, present and of its type."""
    if not isinstance(results, dict) or not isinstance(results.get("points"), list) or not results["points"]:
        raise StudyError("the results hold no points")
    if not isinstance(results.get("commit"), str) or not isinstance(results.get("extrapolation"), dict):
        raise StudyError("the results name no commit or hold no extrapolation")
    for point in results["points"]:
        name = point.get("sizing", "?")
        for key in ("sizing", "drive", "extra_f", "sites", "area_um2", "inner_ties", "corners"):
            if key not in point:
                raise StudyError(f"point {name} has no {key}")
        if sorted(point["corners"]) != sorted(corners.CORNERS):
            raise StudyError(f"point {name} is not at both CI corners")
        for corner, figures in point["corners"].items():
            where = f"point {name} at {corner}"
            charges = figures.get("y_critical_c")
            if not isinstance(charges, dict) or sorted(charges) != ["down", "up"]:
                raise StudyError(f"{where}: no critical charge of Y in both senses")
            for sense, value in charges.items():
                number(value, f"{where}: Y's critical charge pulled {sense}", allow_none=True)
            # a refused figure is kept only at a check point, which says why
            refusing = bool(point.get("check")) and bool(figures.get("refused"))
            for key in ("z_to_1_ns", "z_to_0_ns"):
                number(figures.get(key), f"{where}: {key}", allow_none=refusing)
            inputs = figures.get("input_ff")
            if not isinstance(inputs, dict) or sorted(inputs) != ["NIN", "PIN"]:
                raise StudyError(f"{where}: no input capacitance of PIN and NIN")
            for pin, value in inputs.items():
                number(value, f"{where}: input capacitance of {pin}", allow_none=refusing)
            for key in ("unrecovered", "output_upsets"):
                if not isinstance(figures.get(key), list):
                    raise StudyError(f"{where}: no list of {key}")
    if sorted(results["extrapolation"]) != sorted(corners.CORNERS):
        raise StudyError("the extrapolation is not at both CI corners")


def grid(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return text + [rule]


def label(point):
    if point["sizing"] == "extracted":
        return "drive 1, extracted"
    text = Sizing(point["drive"], point["extra_f"]).describe()
    return text + " (check)" if point.get("check") else text


def table_lines(results, source):
    check_results(results)
    names = list(corners.CORNERS)
    points = results["points"]
    lines = [f".. Generated by {MODULE} from {source} (make study-merge-sizing at {results['commit']}); do not edit",
             "", f"Figures at {both(names)}.", ""]

    rows = []
    for point in points:
        figures = [point["corners"][name] for name in names]
        rows.append([label(point), point["sites"], f"{point['area_um2']:.2f}", point["inner_ties"],
                     both(charge_text(found["y_critical_c"]["down"]) for found in figures),
                     both(charge_text(found["y_critical_c"]["up"]) for found in figures),
                     both(str(len(found["unrecovered"])) for found in figures)])
    lines += ["Critical charge of Y (fC):", ""]
    lines += grid(["sizing", "sites", "area (um2)", "inner ring ties", "Y high, pulled down", "Y low, pulled up",
                   "strikes not recovered"], rows) + [""]

    rows = []
    for point in points:
        figures = [point["corners"][name] for name in names]
        rows.append([label(point)]
                    + [both(figure_text(found[key], 3) for found in figures) for key in ("z_to_1_ns", "z_to_0_ns")]
                    + [both(figure_text(found["input_ff"][pin], 2) for found in figures) for pin in ("PIN", "NIN")])
    lines += [f"Enable delays of Y (ns) at {SLEW_NS:g} ns input slew and {LOAD_FF:g} fF, and input capacitance (fF):",
              ""]
    lines += grid(["sizing", "Z to 1, PIN falls", "Z to 0, NIN rises", "PIN", "NIN"], rows) + [""]

    rows = []
    for name in names:
        found = results["extrapolation"][name]
        drive, extra = found["drive"], found["extra_f"]
        rows.append([name,
                     "never" if drive is None else f"{drive['fit']:.1f}, drawn as {drive['drive']} "
                                                   f"({drive['sites']} sites, {drive['area_um2']:.0f} um2)",
                     "never" if extra is None else f"{extra['fit'] * 1e12:.2f} pF ({extra['mim_um2']:.0f} um2 of MIM)"])
    lines += [f"Where the least-squares lines through the fitted points put the lesser critical charge of Y at "
              f"{TARGET_C * 1e12:g} pC:", ""]
    lines += grid(["corner", "drive, no extra capacitance", "extra capacitance, drive 1"], rows) + [""]

    notes = []
    for point in points:
        for name in names:
            figures = point["corners"][name]
            notes += [f"- {label(point)}, {name}: not recovered, {case}" for case in figures["unrecovered"]]
            notes += [f"- {label(point)}, {name}: Y upset by a strike on the driver, {case}"
                      for case in figures["output_upsets"]]
            notes += [f"- {label(point)}, {name}: characteriser refused, {reason}" for reason in figures["refused"]]
    if notes:
        lines += ["Strikes not recovered, upsets of Y from the driver and refused figures:", ""] + notes + [""]
    lines.append(f"Study time: {results['seconds']:g} s with {results['jobs']} points at once.")
    return lines + [""]


# Command line

def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode:
        raise StudyError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def inputs(extracted, liberty):
    """The extracted cell and driver and the library band at each corner; every one must exist."""
    netlist, driver = (extracted / f"{name}.spice" for name in (CELL, seu.FOLLOWER))
    for path in (netlist, driver):
        if not path.is_file():
            raise StudyError(f"{path}: no extracted netlist; run make all first")
    # ngspice runs in each run folder, so every path it reads is absolute
    netlist, driver = netlist.resolve(), driver.resolve()
    bands = {corner: seu.liberty_band(liberty / f"wolmark_{corner}.lib") for corner in corners.CORNERS}
    return netlist, driver, bands


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path("build/studies/merge_sizing"), help="run folder")
    parser.add_argument("--sizings", nargs="+", default=list(SIZINGS), metavar="DRIVE[:EXTRA_FF]")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--liberty", type=Path, default=Path("build/lib"), help="folder of the corners' Liberty")
    parser.add_argument("--jobs", type=int, default=1, help="points run at once")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--table-only", action="store_true", help="write the table from the run folder's results")
    args = parser.parse_args(argv)

    args.out = args.out.resolve()
    results_path = args.out / "results.json"
    try:
        if args.table_only:
            if not results_path.is_file():
                raise StudyError(f"{results_path}: no results")
            results = json.loads(results_path.read_text())
        else:
            sizings = [parse_sizing(text) for text in args.sizings]
            if len({sizing.name for sizing in sizings}) != len(sizings):
                raise StudyError("a sizing is given twice")
            check_series(sizings)
            netlist, driver, bands = inputs(args.extracted, args.liberty)
            cell = schematic.load(CELL)
            started = time.monotonic()
            args.out.mkdir(parents=True, exist_ok=True)
            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as jobs:
                futures = [jobs.submit(extracted_point, cell, netlist, driver, args.out, bands)]
                futures += [jobs.submit(sized_point, cell, sizing, driver, args.out, bands) for sizing in sizings]
                points = [future.result() for future in futures]
                # the points are kept at once, in case the extrapolation or its checks fail
                results = {"commit": commit(), "jobs": args.jobs, "points": points}
                results_path.write_text(json.dumps(results, indent=1) + "\n")

                results["extrapolation"] = extrapolate(points, cell)
                checks = [sizing for sizing in check_sizings(results["extrapolation"])
                          if sizing.name not in {point["sizing"] for point in points}]
                futures = [jobs.submit(sized_point, cell, sizing, driver, args.out, bands, True) for sizing in checks]
                points += [future.result() for future in futures]
            results["seconds"] = round(time.monotonic() - started, 1)
            results_path.write_text(json.dumps(results, indent=1) + "\n")
        source = results_path.relative_to(ROOT) if results_path.is_relative_to(ROOT) else results_path
        args.table.write_text("\n".join(table_lines(results, source)))
    except (RuntimeError, OSError, ValueError) as error:
        print(f"{MODULE}: {error}", file=sys.stderr)
        return 1
    print(f"{len(results['points'])} points in {results['seconds']} s; table in {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
