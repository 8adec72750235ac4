"""klayout.db pass that turns a transistor core into a Wolmark row cell."""

import argparse
from pathlib import Path

import klayout.db as kdb

from wolmark import template as tp


class RingError(ValueError):
    pass


def dbu(value):
    return int(round(tp.on_grid(value) / tp.DBU))


def box(left, bottom, right, top):
    return kdb.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))


def layer(layout, name):
    number, datatype = tp.LAYERS[name]
    return layout.layer(number, datatype)


def region(cell, layout, name):
    return kdb.Region(cell.begin_shapes_rec(layer(layout, name)))


def ring(outer, inner):
    return kdb.Region(outer) - kdb.Region(inner)


def ring_outlines(width, rows=tp.ROWS):
    half = tp.RING_WIDTH / 2
    ptap = ring(box(-half, -half, width + half, rows.ptap_inner_top),
                box(half, half, width - half, rows.ptap_inner_bottom))
    ntap = ring(box(-half, rows.ntap_inner_bottom, width + half, rows.height + half),
                box(half, rows.ntap_inner_top, width - half, rows.height - half))
    return ptap, ntap


def keep_out(width, rows=tp.ROWS):
    """Region where no device Activ may lie: the rings grown by their gaps."""
    half = tp.RING_WIDTH / 2
    inside_n = box(half + tp.RING_SIDE_GAP, half + tp.RING_GATE_END_GAP,
                   width - half - tp.RING_SIDE_GAP, rows.ptap_inner_bottom - tp.RING_GATE_END_GAP)
    inside_p = box(half + tp.RING_SIDE_GAP, rows.ntap_inner_top + tp.RING_GATE_END_GAP,
                   width - half - tp.RING_SIDE_GAP, rows.height - half - tp.RING_GATE_END_GAP)
    whole = kdb.Region(box(-half, -half, width + half, rows.height + half))
    return whole - kdb.Region(inside_n) - kdb.Region(inside_p)


def check_core(cell, layout, width, rows=tp.ROWS):
    tp.check_width(width)
    if width < 2 * tp.SITE_WIDTH:
        raise RingError(f"{cell.name}: {width} um leaves no room inside the rings")

    activ = region(cell, layout, "Activ")
    intruding = activ & keep_out(width, rows)
    if not intruding.is_empty():
        where = intruding.bbox()
        raise RingError(f"{cell.name}: device Activ at {where} leaves the rings no room to close")

    ptap, ntap = ring_outlines(width, rows)
    poly = region(cell, layout, "GatPoly")
    near = poly.separation_check(ptap + ntap, dbu(tp.POLY_TO_ACTIV))
    if not (poly & (ptap + ntap)).is_empty() or not near.is_empty():
        raise RingError(f"{cell.name}: GatPoly reaches a ring")


def draw_rings(cell, layout, width, rows=tp.ROWS):
    ptap, ntap = ring_outlines(width, rows)
    activ = layer(layout, "Activ")
    cell.shapes(activ).insert(ptap)
    cell.shapes(activ).insert(ntap)

    # contacts on the outer segments, under the rails, at site centres
    cont = layer(layout, "Cont")
    half = tp.CONT_SIZE / 2
    for index in range(tp.check_width(width)):
        x = tp.site_centre(index)
        for y in (0.0, rows.height):
            cell.shapes(cont).insert(box(x - half, y - half, x + half, y + half))
    return ptap, ntap


def untied(width, rows=tp.ROWS):
    """Part of each inner ring segment, as (low, high) in x, that the contacts under the rails
    leave out of reach, or None. The reach is walked up the side segment and along the inner
    one, so it is no longer than the kit's own measure."""
    rise = rows.ptap_inner_bottom - tp.CONT_SIZE / 2
    if abs(rise - (rows.height - tp.CONT_SIZE / 2 - rows.ntap_inner_top)) > 1e-9:
        raise RingError("the two inner ring segments stand at different distances from the rails")
    reach = tp.site_centre(0) + tp.CONT_SIZE / 2 + tp.TIE_REACH - rise
    if reach >= width - reach:
        return None
    return reach, width - reach


def inner_segments(rows=tp.ROWS):
    return {"ptap": (rows.ptap_inner_bottom, rows.ptap_inner_top), "ntap": (rows.ntap_inner_bottom, rows.ntap_inner_top)}


TIE_PAD_WIDTH = 0.26


def draw_inner_ties(cell, layout, width, rows=tp.ROWS):
    """A contact on each inner ring segment that the rails' contacts leave out of reach.

    Each goes where its Metal1 pad keeps clear of the core's Metal1, as near the middle
    of the untied part as that allows. Returns the x of each tie by segment."""
    gap = untied(width, rows)
    if gap is None:
        return {}
    low, high = gap
    # a tie reaches along its own segment, less the segment's height to be safe
    reach = tp.TIE_REACH + tp.CONT_SIZE / 2 - tp.RING_WIDTH
    metal = region(cell, layout, "Metal1").merged()
    half = TIE_PAD_WIDTH / 2
    left = tp.RING_WIDTH / 2 + tp.RING_SIDE_GAP + half
    steps = int(round((width - 2 * left) / tp.GRID))
    middle = (low + high) / 2
    found = {}
    for name, (bottom, top) in inner_segments(rows).items():
        candidates = sorted((tp.on_grid(left + step * tp.GRID) for step in range(steps + 1)),
                            key=lambda x: (abs(x - middle), x))
        for x in candidates:
            if x - reach > low or x + reach < high:
                continue
            pad = box(x - half, bottom, x + half, top)
            if metal.interacting(kdb.Region(pad).sized(dbu(tp.METAL1_SPACE) - 1)).is_empty():
                break
        else:
            raise RingError(f"{cell.name}: no room on the {name} ring's inner segment for a tie "
                            f"between {low:.3f} and {high:.3f} um")
        y = (bottom + top) / 2
        cell.shapes(layer(layout, "Cont")).insert(box(x - tp.CONT_SIZE / 2, y - tp.CONT_SIZE / 2,
                                                      x + tp.CONT_SIZE / 2, y + tp.CONT_SIZE / 2))
        cell.shapes(layer(layout, "Metal1")).insert(pad)
        found[name] = x
    return found


def draw_rails(cell, layout, width, rows=tp.ROWS):
    metal = layer(layout, "Metal1")
    half = tp.RAIL_WIDTH / 2
    vss = box(0, -half, width, half)
    vdd = box(0, rows.height - half, width, rows.height + half)
    cell.shapes(metal).insert(vss)
    cell.shapes(metal).insert(vdd)
    return {"VSS": [vss], "VDD": [vdd]}


def draw_wells(cell, layout, width, ptap, has_p_devices, rows=tp.ROWS):
    reach = tp.RING_WIDTH / 2 + tp.NWELL_OVER_TAP
    cell.shapes(layer(layout, "NWell")).insert(
        box(-reach, rows.nwell_bottom, width + reach, rows.height + reach))

    beyond = tp.THICK_OXIDE_BEYOND
    cell.shapes(layer(layout, "ThickGateOx")).insert(
        box(-beyond, -beyond, width + beyond, rows.height + beyond))

    psd = layer(layout, "pSD")
    cell.shapes(psd).insert(ptap.sized(dbu(tp.PSD_OVER_TAP)))
    if has_p_devices:
        # fixed band inside the ntap ring, so abutted cells agree
        half = tp.RING_WIDTH / 2 + tp.PSD_OVER_TAP
        cell.shapes(psd).insert(box(half, rows.ntap_inner_top + tp.PSD_OVER_TAP,
                                    width - half, rows.height - half))


def draw_labels(cell, layout, pins, points=None, internal=None):
    pin = layer(layout, "Metal1.pin")
    text = layer(layout, "Metal1.text")
    for name, shapes in sorted(pins.items()):
        for shape in shapes:
            cell.shapes(pin).insert(shape)
        point = (points or {}).get(name, shapes[0].bbox().center())
        cell.shapes(text).insert(kdb.Text(name, kdb.Trans(point)))

    # internal nets get a label and no pin, so the extracted netlist keeps their names
    for name, point in sorted((internal or {}).items()):
        cell.shapes(text).insert(kdb.Text(name, kdb.Trans(point)))


def finish(cell, layout, width, pins, rows=tp.ROWS, points=None, internal=None):
    """Add rings, rails, wells, implants, boundary and labels to a core."""
    check_core(cell, layout, width, rows)
    has_p_devices = not (region(cell, layout, "Activ") & kdb.Region(
        box(0, rows.nwell_bottom, width, rows.height))).is_empty()

    ptap, _ = draw_rings(cell, layout, width, rows)
    draw_inner_ties(cell, layout, width, rows)
    all_pins = dict(pins)
    all_pins.update(draw_rails(cell, layout, width, rows))
    draw_wells(cell, layout, width, ptap, has_p_devices, rows)
    cell.shapes(layer(layout, "prBoundary")).insert(box(0, 0, width, rows.height))

    missing = [name for name in all_pins if not all_pins[name]]
    if missing:
        raise ValueError(f"{cell.name}: pins without shapes: {missing}")
    draw_labels(cell, layout, all_pins, points, internal)


def snap(layout):
    """Snap every shape to the 5 nm grid; return how many moved."""
    grid = dbu(tp.GRID)

    def fix(points):
        return [kdb.Point(round(p.x / grid) * grid, round(p.y / grid) * grid) for p in points]

    moved = 0
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            for shape in list(shapes.each()):
                if shape.is_text():
                    continue
                polygon = shape.polygon
                fixed = kdb.Polygon(fix(polygon.each_point_hull()))
                for hole in range(polygon.holes()):
                    fixed.insert_hole(fix(polygon.each_point_hole(hole)))
                if fixed != polygon:
                    shapes.replace(shape, fixed)
                    moved += 1
    return moved


REDRAWN = ("prBoundary", "Metal1.pin", "Metal1.text")


def take_core(path, name):
    """Read a generator's core, keep its pins and drop what finish() redraws."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path} has no cell {name}")
    cell.flatten(True)

    boundary = region(cell, layout, "prBoundary").merged()
    boundary.flatten()
    if boundary.count() != 1 or not boundary[0].is_box():
        raise ValueError(f"{name}: the core has no single prBoundary box")
    width = boundary.bbox().width() * tp.DBU
    if boundary.bbox().left != 0 or boundary.bbox().bottom != 0:
        raise ValueError(f"{name}: the core's prBoundary does not start at 0 0")

    metal = region(cell, layout, "Metal1").merged()
    pins = {}
    points = {}
    for shape in cell.shapes(layer(layout, "Metal1.text")).each():
        text = shape.text
        point = kdb.Box(text.trans.disp, text.trans.disp).enlarged(1, 1)
        under = metal.interacting(kdb.Region(point))
        if under.is_empty():
            raise ValueError(f"{name}: label {text.string} is not on Metal1")
        pins.setdefault(text.string, []).extend(under.each())
        points.setdefault(text.string, text.trans.disp)

    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in [tp.LAYERS[item] for item in REDRAWN]:
            cell.shapes(index).clear()
            continue
        for shape in list(cell.shapes(index).each()):
            if shape.is_text():
                cell.shapes(index).erase(shape)
    return layout, cell, width, pins, points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--core", required=True, help="GDS of the transistor core")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

    layout, cell, width, pins, points = take_core(args.core, args.cell)
    # rails are redrawn here, so lclayout's own rail pins are dropped
    for rail in ("VDD", "VSS"):
        pins.pop(rail, None)
        points.pop(rail, None)
    finish(cell, layout, width, pins, points=points)
    snap(layout)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    layout.write(str(out / f"{args.cell}.gds"))
    print(f"{args.cell}: {out / (args.cell + '.gds')}")


if __name__ == "__main__":
    main()
