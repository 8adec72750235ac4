import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from wolmark import template as tp

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tech"))
import fallback  # noqa: E402
import postpass  # noqa: E402

WIDTH = 8 * tp.SITE_WIDTH


def core(activ=(), poly=()):
    layout = kdb.Layout()
    layout.dbu = tp.DBU
    cell = layout.create_cell("CORE")
    for shape in activ:
        cell.shapes(postpass.layer(layout, "Activ")).insert(postpass.box(*shape))
    for shape in poly:
        cell.shapes(postpass.layer(layout, "GatPoly")).insert(postpass.box(*shape))
    return cell, layout


def side_gap_activ(gap):
    left = tp.RING_WIDTH / 2 + gap
    top = tp.ROWS.n_active_top
    return (left, top - 1.0, left + 1.0, top)


def test_device_at_the_side_gap_is_accepted():
    cell, layout = core(activ=[side_gap_activ(tp.RING_SIDE_GAP)])
    postpass.finish(cell, layout, WIDTH, {})


def test_device_just_inside_the_side_gap_is_refused():
    cell, layout = core(activ=[side_gap_activ(tp.RING_SIDE_GAP - 0.005)])
    with pytest.raises(postpass.RingError):
        postpass.finish(cell, layout, WIDTH, {})


def test_device_past_the_gate_end_gap_is_refused():
    top = tp.ROWS.ptap_inner_bottom - tp.RING_GATE_END_GAP + 0.005
    cell, layout = core(activ=[(1.0, top - 1.0, 2.0, top)])
    with pytest.raises(postpass.RingError):
        postpass.finish(cell, layout, WIDTH, {})


def test_poly_across_a_ring_is_refused():
    y = tp.ROWS.ptap_inner_bottom
    cell, layout = core(poly=[(1.0, y - 0.5, 1.45, y + 0.1)])
    with pytest.raises(postpass.RingError):
        postpass.finish(cell, layout, WIDTH, {})


def test_one_site_cell_cannot_close_its_rings():
    cell, layout = core()
    with pytest.raises(postpass.RingError):
        postpass.finish(cell, layout, tp.SITE_WIDTH, {})


def test_width_off_the_site_grid_is_refused():
    cell, layout = core()
    with pytest.raises(ValueError):
        postpass.finish(cell, layout, WIDTH + 0.01, {})


@pytest.mark.parametrize("name", ["HINV_1", "HNAND2_1", "HNOR2_1", "HTAP_1"])
def test_rings_close_round_each_network(name):
    layout = fallback.build(name)
    cell = layout.cell(name)
    width = cell.bbox_per_layer(postpass.layer(layout, "prBoundary")).width() * tp.DBU
    ptap, ntap = postpass.ring_outlines(width)
    activ = postpass.region(cell, layout, "Activ")
    for ring in (ptap, ntap):
        drawn = (activ & ring).merged()
        assert drawn.count() == 1
        assert (ring - drawn).is_empty()
        assert drawn[0].holes() == 1


def test_hardened_inverter_pins_are_on_site_centres():
    layout = fallback.build("HINV_1")
    cell = layout.cell("HINV_1")
    text = postpass.layer(layout, "Metal1.text")
    labels = {shape.text.string: shape.text.trans.disp.x * tp.DBU for shape in cell.shapes(text).each()}
    assert set(labels) == {"PIN", "NIN", "POUT", "NOUT", "VDD", "VSS"}
    centres = {round(tp.site_centre(index), 3) for index in range(8)}
    for name in ("PIN", "NIN", "POUT", "NOUT"):
        assert round(labels[name], 3) in centres, name


def test_unknown_cell_is_refused():
    with pytest.raises(FileNotFoundError):
        fallback.build("nokit_cell")


def write_core(path, width=WIDTH, labels=(("A", 1.2, 5.0),), boundary=True):
    cell, layout = core(activ=[side_gap_activ(tp.RING_SIDE_GAP)])
    cell.name = "CORE"
    cell.shapes(postpass.layer(layout, "Metal1")).insert(postpass.box(1.07, 4.5, 1.33, 5.5))
    for name, x, y in labels:
        position = kdb.Trans(postpass.dbu(x), postpass.dbu(y))
        cell.shapes(postpass.layer(layout, "Metal1.text")).insert(kdb.Text(name, position))
    if boundary:
        cell.shapes(postpass.layer(layout, "prBoundary")).insert(postpass.box(0, 0, width, tp.ROW_HEIGHT))
    layout.write(str(path))
    return path


def test_core_pins_come_from_its_labels(tmp_path):
    layout, cell, width, pins, points = postpass.take_core(write_core(tmp_path / "core.gds"), "CORE")
    assert width == pytest.approx(WIDTH)
    assert list(pins) == ["A"]
    postpass.finish(cell, layout, width, pins, points=points)


def test_core_label_off_metal_is_refused(tmp_path):
    with pytest.raises(ValueError, match="not on Metal1"):
        postpass.take_core(write_core(tmp_path / "core.gds", labels=[("A", 2.0, 5.0)]), "CORE")


def test_core_without_boundary_is_refused(tmp_path):
    with pytest.raises(ValueError, match="prBoundary"):
        postpass.take_core(write_core(tmp_path / "core.gds", boundary=False), "CORE")


def test_core_of_another_name_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no cell"):
        postpass.take_core(write_core(tmp_path / "core.gds"), "nokit_inv")


def test_garbled_core_is_refused(tmp_path):
    path = tmp_path / "core.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(RuntimeError):
        postpass.take_core(path, "CORE")


def test_pin_without_shapes_is_refused():
    cell, layout = core()
    with pytest.raises(ValueError, match="without shapes"):
        postpass.finish(cell, layout, WIDTH, {"A": []})


# inner ring ties

def test_untied_part_by_hand():
    # the corner contact's inner edge at 0.24 + 0.08 um, 4.19 - 0.08 um up the side segment,
    # leaves 6.0 - 4.11 = 1.89 um along the inner segment
    assert postpass.untied(8 * tp.SITE_WIDTH) is None
    low, high = postpass.untied(10 * tp.SITE_WIDTH)
    assert low == pytest.approx(2.21)
    assert high == pytest.approx(4.80 - 2.21)


@pytest.mark.parametrize("sites, ties", [(8, 0), (10, 2), (12, 2)])
def test_ring_cell_gets_a_tie_on_each_inner_segment_past_the_reach(sites, ties):
    cell, layout = core()
    postpass.finish(cell, layout, sites * tp.SITE_WIDTH, {})
    contacts = postpass.region(cell, layout, "Cont")
    inner = [contact for contact in contacts.each()
             if tp.ROWS.ptap_inner_bottom * 1000 < contact.bbox().center().y < tp.ROWS.ntap_inner_top * 1000]
    assert len(inner) == ties
    metal = postpass.region(cell, layout, "Metal1")
    activ = postpass.region(cell, layout, "Activ")
    for contact in inner:
        assert (kdb.Region(contact) - metal).is_empty()
        assert (kdb.Region(contact) - activ).is_empty()


def test_tie_keeps_clear_of_core_metal_and_covers_the_untied_part():
    width = 12 * tp.SITE_WIDTH
    low, high = postpass.untied(width)
    y = (tp.ROWS.ptap_inner_bottom + tp.ROWS.ptap_inner_top) / 2
    # a wire over the middle of the ptap segment pushes the tie aside
    cell, layout = core()
    cell.shapes(postpass.layer(layout, "Metal1")).insert(postpass.box(2.0, y - 0.13, 4.0, y + 0.13))
    found = postpass.draw_inner_ties(cell, layout, width)
    assert found["ntap"] == pytest.approx(width / 2)
    # the nearest free place to the middle (2.88 um) is left of the wire: 2.0 - 0.18 - 0.13 um
    x = found["ptap"]
    assert x == pytest.approx(1.69)
    reach = tp.TIE_REACH + tp.CONT_SIZE / 2 - tp.RING_WIDTH
    assert x - reach <= low and x + reach >= high


def test_segment_with_no_room_for_a_tie_is_refused():
    cell, layout = core()
    y = (tp.ROWS.ntap_inner_bottom + tp.ROWS.ntap_inner_top) / 2
    cell.shapes(postpass.layer(layout, "Metal1")).insert(postpass.box(0.0, y - 0.13, 12 * tp.SITE_WIDTH, y + 0.13))
    with pytest.raises(postpass.RingError, match="no room on the ntap ring"):
        postpass.finish(cell, layout, 12 * tp.SITE_WIDTH, {})
