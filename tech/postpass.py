"""klayout.db pass that turns a transistor core into a Wolmark row cell."""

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


def draw_labels(cell, layout, pins):
    pin = layer(layout, "Metal1.pin")
    text = layer(layout, "Metal1.text")
    for name, shapes in sorted(pins.items()):
        for shape in shapes:
            cell.shapes(pin).insert(shape)
        first = shapes[0]
        cell.shapes(text).insert(kdb.Text(name, kdb.Trans(first.center())))


def finish(cell, layout, width, pins, rows=tp.ROWS):
    """Add rings, rails, wells, implants, boundary and labels to a core."""
    check_core(cell, layout, width, rows)
    has_p_devices = not (region(cell, layout, "Activ") & kdb.Region(
        box(0, rows.nwell_bottom, width, rows.height))).is_empty()

    ptap, _ = draw_rings(cell, layout, width, rows)
    all_pins = dict(pins)
    all_pins.update(draw_rails(cell, layout, width, rows))
    draw_wells(cell, layout, width, ptap, has_p_devices, rows)
    cell.shapes(layer(layout, "prBoundary")).insert(box(0, 0, width, rows.height))
    draw_labels(cell, layout, all_pins)

    missing = [name for name in all_pins if not all_pins[name]]
    if missing:
        raise ValueError(f"{cell.name}: pins without shapes: {missing}")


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
