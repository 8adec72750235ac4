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
