import shutil
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from wolmark import qa
from wolmark import template as tp

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tech"))

import fallback  # noqa: E402

DEVICE = (1.2, 1.0)
GATE_LENGTH = 0.45


def box(left, bottom, right, top):
    return kdb.Box(qa.dbu(left), qa.dbu(bottom), qa.dbu(right), qa.dbu(top))


class Sketch:
    """A small test layout drawn straight on the template's layers."""

    def __init__(self, name="SKETCH"):
        self.layout = kdb.Layout()
        self.layout.dbu = tp.DBU
        self.cell = self.layout.create_cell(name)

    def add(self, name, shape):
        self.cell.shapes(qa.source_layer(self.layout, name)).insert(shape)

    def contact(self, x, y, net=None):
        self.add("Cont", box(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
        self.add("Metal1", box(x - 0.13, y - 0.13, x + 0.13, y + 0.13))
        if net:
            self.add("Metal1.text", kdb.Text(net, kdb.Trans(qa.dbu(x), qa.dbu(y))))

    def device(self, kind, left, bottom, nets, vertical_gate=True):
        """One device with its gate across the middle and a labelled contact on each side."""
        width, height = DEVICE
        right, top = left + width, bottom + height
        self.add("Activ", box(left, bottom, right, top))
        middle_x, middle_y = left + width / 2, bottom + height / 2
        if vertical_gate:
            self.add("GatPoly", box(middle_x - GATE_LENGTH / 2, bottom - 0.18, middle_x + GATE_LENGTH / 2, top + 0.18))
            sides = [(left + 0.2, middle_y), (right - 0.2, middle_y)]
        else:
            self.add("GatPoly", box(left - 0.18, middle_y - GATE_LENGTH / 2, right + 0.18, middle_y + GATE_LENGTH / 2))
            sides = [(middle_x, bottom + 0.2), (middle_x, top - 0.2)]
        for (x, y), net in zip(sides, nets):
            self.contact(x, y, net)
        if kind == "p":
            self.add("pSD", box(left - 0.18, bottom - 0.18, right + 0.18, top + 0.18))
            self.add("NWell", box(left - 0.62, bottom - 0.62, right + 0.62, top + 0.62))

    def ring(self, kind, inner, width=tp.RING_WIDTH, drop_left=False, net=None, contacted=True):
        """A ring round the inner box: ptap on VSS or ntap on VDD."""
        left, bottom, right, top = inner
        shape = kdb.Region(box(left - width, bottom - width, right + width, top + width)) - kdb.Region(box(*inner))
        if drop_left:
            shape -= kdb.Region(box(left - width, bottom, left, top))
        self.add("Activ", shape)
        if kind == "p":
            self.add("pSD", shape.sized(qa.dbu(0.03)))
        else:
            self.add("NWell", box(left - width - 0.62, bottom - width - 0.62, right + width + 0.62, top + width + 0.62))
        if contacted:
            self.contact((left + right) / 2, bottom - width / 2, net or ("VSS" if kind == "p" else "VDD"))

    def check(self):
        return qa.check(qa.units_of(self.layout), "sketch")

    def write(self, path):
        self.layout.write(str(path))
        return path


def rules(result, rule):
    return [violation for violation in result.violations if violation.rule == rule]


def ringed_device(side_gap=0.6, end_gap=0.6, width=tp.RING_WIDTH, drop_left=False):
    sketch = Sketch()
    sketch.device("n", 0.0, 0.0, ("VSS", "NOUT"))
    sketch.ring("p", (-side_gap, -end_gap, DEVICE[0] + 0.6, DEVICE[1] + end_gap), width, drop_left)
    return sketch


def drain_pair(sketch, x, spacing):
    """An n-device with its NOUT drain and, the given distance above it, a p-device with its POUT drain."""
    sketch.device("n", x, 0.0, ("VSS", "NOUT"))
    sketch.device("p", x, DEVICE[1] + spacing, ("VDD", "POUT"))


# sensitive spacing
@pytest.mark.parametrize("spacing, count", [(1.995, 1), (2.0, 0)])
def test_sensitive_spacing_limit(spacing, count):
    sketch = Sketch()
    drain_pair(sketch, 0.0, spacing)
    result = sketch.check()
    assert len(rules(result, "sensitive_spacing")) == count
    assert result.spacing == pytest.approx(spacing)


@pytest.mark.parametrize("first, second", [(3.0, 2.5), (2.5, 3.0)])
def test_least_spacing_of_unequal_pairs(first, second):
    sketch = Sketch()
    drain_pair(sketch, 0.0, first)
    drain_pair(sketch, 20.0, second)
    result = sketch.check()
    assert result.spacing == pytest.approx(2.5)
    assert not rules(result, "sensitive_spacing")


@pytest.mark.parametrize("values", [(3.1, 2.2), (2.2, 3.1)])
def test_keep_holds_the_least(values):
    result = qa.Result("sketch")
    for value in values:
        result.keep("HINV_1", "sensitive_spacing", value)
    assert result.least["HINV_1"]["sensitive_spacing"] == 2.2


@pytest.mark.parametrize("values", [(3.1, 2.2), (2.2, 3.1)])
def test_run_spacing_is_the_least_layout(values):
    found = qa.Run()
    for value in values:
        result = qa.Result("sketch")
        result.keep("HINV_1", "sensitive_spacing", value)
        found.results.append(result)
    assert found.spacing == 2.2


@pytest.mark.parametrize("values", [(3.1, 2.2), (2.2, 3.1)])
def test_least_of_results_and_cells(values):
    results = []
    for value in values:
        result = qa.Result("sketch")
        result.keep("HINV_1", "ring_side_gap", value)
        results.append(result)
    assert qa.least_of(results, "HINV_1") == {"ring_side_gap": 2.2}

    result = qa.Result("sketch")
    for name, value in zip(("HINV_1", "HNOR2_1"), values):
        result.keep(name, "sensitive_spacing", value)
    assert result.spacing == 2.2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_owner_is_the_nearest_placement(order):
    unit = qa.Unit("CELL", box(0, 0, 3.84, 10.5), regions={}, drains=[])
    placements = [qa.Placement(unit, kdb.Trans(0, 0)), qa.Placement(unit, kdb.Trans(qa.dbu(20.0), 0))]
    placements = [placements[index] for index in order]
    # inside the second, then outside both and nearer the second
    assert qa.owner(placements, box(21.0, 1.0, 22.0, 2.0)).place == "CELL at (20.000, 0.000) R0"
    assert qa.owner(placements, box(15.0, 1.0, 16.0, 2.0)).place == "CELL at (20.000, 0.000) R0"
    assert [placement.place for placement in qa.overlapping(placements, box(3.0, 1.0, 21.0, 2.0))] == \
        [placements[0].place, placements[1].place]


def test_no_drains_is_an_error():
    found = qa.Run(results=[qa.Result("empty")])
    with pytest.raises(qa.QAError, match="no spacing"):
        found.spacing


@pytest.mark.parametrize("first, second", [((0, 0, 10, 10), (13, 14, 20, 20)), ((13, 14, 20, 20), (0, 0, 10, 10))])
def test_box_distance_is_a_lower_bound(first, second):
    # 3 across and 4 along, both orders
    assert qa.box_distance(kdb.Box(*first), kdb.Box(*second)) == 5.0
    assert qa.box_distance(kdb.Box(*first), kdb.Box(5, 5, 30, 30)) == 0


def test_polygon_distance_by_hand():
    # an L whose inner corner faces a square: the nearest points are a corner and an edge
    shape = kdb.Polygon([kdb.Point(0, 0), kdb.Point(0, 100), kdb.Point(40, 100), kdb.Point(40, 40),
                         kdb.Point(100, 40), kdb.Point(100, 0)])
    square = kdb.Polygon(kdb.Box(70, 70, 90, 90))
    assert qa.polygon_distance(shape, square) == qa.polygon_distance(square, shape) == 30
    assert qa.polygon_distance(shape, kdb.Polygon(kdb.Box(100, 0, 120, 20))) == 0


def test_supply_diffusion_is_not_sensitive():
    sketch = Sketch()
    sketch.device("n", 0.0, 0.0, ("VSS", "VDD"))
    sketch.device("p", 0.0, 2.0, ("VDD", "VSS"))
    assert sketch.check().spacing is None


def test_one_net_on_both_rails():
    sketch = Sketch()
    sketch.device("n", 0.0, 0.0, ("VSS", "OUT"))
    sketch.device("p", 0.0, 4.0, ("VDD", "OUT"))
    x = DEVICE[0] - 0.2
    sketch.add("Metal1", box(x - 0.13, 0.5, x + 0.13, 4.5))
    assert len(rules(sketch.check(), "net_both_rails")) == 1


def plain_sketch(plain):
    sketch = Sketch("HMERGE_1")
    sketch.device("n", 0.0, 0.0, ("VSS", "Y"))
    sketch.device("p", 0.0, 4.0, ("VDD", "Y"))
    x = DEVICE[0] - 0.2
    sketch.add("Metal1", box(x - 0.13, 0.5, x + 0.13, 4.5))
    # an NOUT drain 1.0 um beside the p-device, well inside the sensitive spacing
    sketch.device("n", DEVICE[0] + 1.0, 4.0, ("VSS", "NOUT"))
    return qa.check(qa.units_of(sketch.layout, {"HMERGE_1": plain}), "sketch")


def test_a_plain_output_may_carry_both_drains_and_pairs_with_nothing():
    plain = plain_sketch({"Y"})
    assert rules(plain, "net_both_rails") == [] and rules(plain, "sensitive_spacing") == []
    named = plain_sketch(set())
    assert len(rules(named, "net_both_rails")) == 1
    assert len(rules(named, "sensitive_spacing")) == 1


def test_a_plain_output_of_another_cell_is_not_plain_here():
    result = plain_sketch(set())
    assert rules(result, "net_both_rails")
    sketch = Sketch("HMERGE_1")
    sketch.device("n", 0.0, 0.0, ("VSS", "Y"))
    assert qa.units_of(sketch.layout, {"OTHER": {"Y"}})[0].unit.drains[0].rail == "N"


def test_two_labels_on_one_net():
    sketch = Sketch()
    sketch.device("n", 0.0, 0.0, ("VSS", "NOUT"))
    sketch.add("Metal1.text", kdb.Text("POUT", kdb.Trans(qa.dbu(DEVICE[0] - 0.2), qa.dbu(DEVICE[1] / 2))))
    assert len(rules(sketch.check(), "net_labels")) == 1


# gaps
@pytest.mark.parametrize("gap, count", [(0.295, 1), (0.30, 0)])
def test_side_gap_limit(gap, count):
    result = ringed_device(side_gap=gap).check()
    assert len(rules(result, "ring_side_gap")) == count
    assert result.least["SKETCH"]["ring_side_gap"] == pytest.approx(gap)
    assert not rules(result, "ring_gate_end_gap")


@pytest.mark.parametrize("gap, count", [(0.495, 2), (0.50, 0)])
def test_gate_end_gap_limit(gap, count):
    # both gate ends face a ring segment at the same gap
    result = ringed_device(end_gap=gap).check()
    assert len(rules(result, "ring_gate_end_gap")) == count
    assert result.least["SKETCH"]["ring_gate_end_gap"] == pytest.approx(gap)
    assert not rules(result, "ring_side_gap")


def test_device_touching_ring():
    sketch = ringed_device()
    sketch.add("Activ", box(-0.6, 0.2, 0.0, 0.4))
    assert len(rules(sketch.check(), "ring_overlap")) == 1


def test_gate_orientation():
    sketch = Sketch()
    sketch.device("n", 0.0, 0.0, ("VSS", "NOUT"), vertical_gate=False)
    assert len(rules(sketch.check(), "gate_orientation")) == 2


# rings
@pytest.mark.parametrize("width, count", [(0.355, 1), (0.36, 0)])
def test_ring_width_limit(width, count):
    # every segment of the ring is drawn at the same width
    result = ringed_device(width=width).check()
    assert len(rules(result, "ring_width")) == 4 * count
    assert result.least["SKETCH"]["ring_width"] == pytest.approx(width)


def test_ring_with_a_missing_segment():
    result = ringed_device(drop_left=True).check()
    found = rules(result, "ring_open")
    assert any("encloses nothing" in violation.text for violation in found)
    assert any("not inside a closed ptap ring" in violation.text for violation in found)
    assert not rules(ringed_device().check(), "ring_open")


def test_ring_without_contact_or_on_the_wrong_supply():
    sketch = Sketch()
    sketch.device("n", 0.0, 0.0, ("VSS", "NOUT"))
    sketch.ring("p", (-0.6, -0.6, 1.8, 1.6), contacted=False)
    assert len(rules(sketch.check(), "ring_contact")) == 1

    sketch = Sketch()
    sketch.device("n", 0.0, 0.0, ("VSS", "NOUT"))
    sketch.ring("p", (-0.6, -0.6, 1.8, 1.6), net="VDD")
    assert len(rules(sketch.check(), "ring_supply")) == 1


@pytest.mark.parametrize("spacing, count", [(1.395, 1), (1.40, 0)])
def test_ring_to_ring_limit(spacing, count):
    sketch = Sketch()
    sketch.device("n", 0.0, 0.0, ("VSS", "NOUT"))
    sketch.ring("p", (-0.6, -0.6, 1.8, 1.6))
    bottom = 1.6 + tp.RING_WIDTH + spacing + tp.RING_WIDTH
    sketch.device("p", 0.0, bottom + 0.6, ("VDD", "POUT"))
    sketch.ring("n", (-0.6, bottom, 1.8, bottom + 0.6 + DEVICE[1] + 0.6))
    result = sketch.check()
    assert len(rules(result, "ring_to_ring")) == count
    assert result.least["SKETCH"]["ring_to_ring"] == pytest.approx(spacing)


# inputs
def test_missing_gds(tmp_path):
    with pytest.raises(qa.QAError, match="no such GDS"):
        qa.read_layout(tmp_path / "HINV_1.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "HINV_1.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream")
    with pytest.raises(qa.QAError, match="not a readable GDS"):
        qa.read_layout(path)


def test_unlabelled_internal_node_is_named_by_place():
    # an n-device whose right-hand diffusion is an internal node, without label or pin
    sketch = Sketch()
    sketch.device("n", 0.0, 0.0, ("VSS", None))
    sketch.device("p", 0.0, 3.0, ("VDD", "POUT"))
    assert sketch.check().spacing == pytest.approx(2.0)
    drains = qa.units_of(sketch.layout)[0].unit.drains
    assert sorted(drain.net for drain in drains) == ["POUT", "node at (0.825, 0.000; 1.200, 1.000)"]


def test_missing_pin_label(tmp_path):
    layout = fallback.build("HINV_1")
    cell = layout.top_cell()
    texts = cell.shapes(qa.source_layer(layout, "Metal1.text"))
    for shape in list(texts.each()):
        if shape.text.string == "POUT":
            texts.erase(shape)
    layout.write(str(tmp_path / "HINV_1.gds"))
    with pytest.raises(qa.QAError, match=r"the pin at \(1\.\d+, 5\.\d+; .*\) has no label"):
        qa.run(["HINV_1"], tmp_path)
    assert qa.main(["HINV_1", "--gds", str(tmp_path)]) == 1


# the drawn cells
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for name in ("HINV_1", "HTAP_1", "HMERGE_1"):
        fallback.build(name).write(str(folder / f"{name}.gds"))
    return folder


def test_hinv_1_spacing_by_hand(drawn):
    # The POUT drain (between M1 and M2) sits right above the NOUT drain (between M3 and
    # M4), so the spacing is the gap between the strips' inner edges. p-strip bottom:
    # 10.50 - 0.18 - 0.50 - 3.01 = 6.81 um. n-strip top: ptap inner bottom 4.19 - 0.50 =
    # 3.69 um. Spacing 6.81 - 3.69 = 3.12 um.
    unit = qa.cell_unit(drawn / "HINV_1.gds", "HINV_1")
    assert sorted((drain.net, drain.rail) for drain in unit.drains) == [("NOUT", "N"), ("POUT", "P")]
    result = qa.check([qa.Placement(unit, kdb.Trans())], "HINV_1")
    assert result.spacing == pytest.approx(3.12, abs=1e-9)
    assert result.violations == []

    # M1's gate is centred on site 2 (1.20 um) and 0.45 um long, so its left edge is at
    # 0.975 um. The contact column is 0.19 um further left and the Activ ends 0.15 um past
    # it, at 0.635 um. The ring's inner edge is at 0.18 um, so the side gap is 0.455 um.
    # Across gate ends the n-strip's top (3.69 um) is 0.50 um under the ring (4.19 um), and
    # the rings lie 5.95 - 4.55 = 1.40 um apart.
    figures = result.least["HINV_1"]
    assert figures["ring_side_gap"] == pytest.approx(0.455, abs=1e-9)
    assert figures["ring_gate_end_gap"] == pytest.approx(0.50, abs=1e-9)
    assert figures["ring_to_ring"] == pytest.approx(1.40, abs=1e-9)
    assert figures["ring_width"] == pytest.approx(0.36, abs=1e-9)


def test_every_pair_and_flip(drawn):
    units = [qa.cell_unit(drawn / f"{name}.gds", name) for name in ("HINV_1", "HTAP_1")]
    layouts = list(qa.pairs(units))
    assert len(layouts) == 16
    names = {name for name, _ in layouts}
    assert "HINV_1 MY | HTAP_1 R0" in names and "HTAP_1 R0 | HINV_1 MY" in names
    for _, placements in layouts:
        boxes = [placement.box for placement in placements]
        # side by side, then the right cell in the flipped rows above and below
        assert boxes[0].right == boxes[1].left and boxes[0].bottom == boxes[1].bottom == 0
        assert boxes[2].bottom == boxes[1].top and boxes[3].top == boxes[1].bottom
        assert {placement.place.split()[-1] for placement in placements[2:]} <= {"MX", "R180"}
    found = qa.run(["HINV_1", "HTAP_1"], drawn)
    assert found.violations == []
    assert found.spacing == pytest.approx(3.12, abs=1e-9)


def test_placed_instances(drawn, tmp_path):
    # a two-row block: HINV_1 and a mirrored HINV_1, and one flipped into the row above
    cells = qa.read_layout(drawn / "HINV_1.gds")
    layout = kdb.Layout()
    layout.dbu = tp.DBU
    inverter = layout.create_cell("HINV_1")
    inverter.copy_tree(cells.top_cell())
    top = layout.create_cell("TOP")
    width, height = qa.dbu(8 * tp.SITE_WIDTH), qa.dbu(tp.ROW_HEIGHT)
    for trans in (kdb.Trans(0, 0), kdb.Trans(kdb.Trans.M90, 2 * width, 0), kdb.Trans(kdb.Trans.M0, 0, 2 * height)):
        top.insert(kdb.CellInstArray(inverter.cell_index(), trans))
    layout.write(str(tmp_path / "block.gds"))

    placements = qa.units_of(qa.read_layout(tmp_path / "block.gds"))
    assert sorted(placement.place for placement in placements) == [
        "HINV_1 at (0.000, 0.000) R0", "HINV_1 at (0.000, 21.000) MX", "HINV_1 at (7.680, 0.000) MY"]
    result = qa.check(placements, "block")
    assert result.violations == []
    assert result.spacing == pytest.approx(3.12, abs=1e-9)


# the extracted netlist as a second opinion
HINV_1_NETLIST = """* HINV_1 as an extractor writes it
.subckt HINV_1 PIN NIN POUT NOUT VDD VSS
X0 POUT PIN VDD VDD sg13_hv_pmos w=1u l=0.45u
X1 VSS NOUT POUT VDD sg13_hv_pmos w=0.3u
+ l=0.7u
X2 NOUT POUT VDD VSS sg13_hv_nmos w=0.3u l=0.7u
X3 VSS NIN NOUT VSS sg13_hv_nmos w=1u l=0.45u
Cw0 NIN NOUT 3.7e-16
.ends HINV_1
"""


def test_netlist_agrees_with_the_gds(drawn, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(HINV_1_NETLIST)
    found = qa.run(["HINV_1", "HTAP_1"], drawn, netlist=path)
    assert found.compared == ("HINV_1", {"P": ["POUT"], "N": ["NOUT"]})


def test_netlist_that_disagrees_fails(drawn, tmp_path):
    # POUT on an n-device's drain as well, as a plain CMOS output would be
    path = tmp_path / "cells.spice"
    path.write_text(HINV_1_NETLIST.replace("X3 VSS NIN NOUT", "X3 POUT NIN NOUT"))
    with pytest.raises(qa.QAError, match="extracted netlist"):
        qa.run(["HINV_1"], drawn, netlist=path)


def test_missing_or_garbled_netlist_fails(drawn, tmp_path):
    with pytest.raises(qa.QAError, match="no such netlist"):
        qa.run(["HINV_1"], drawn, netlist=tmp_path / "none.spice")
    path = tmp_path / "garbled.spice"
    path.write_text(HINV_1_NETLIST.replace("X2 NOUT POUT VDD VSS sg13_hv_nmos", "X2 NOUT POUT"))
    with pytest.raises(qa.QAError, match="cannot read the device line"):
        qa.run(["HINV_1"], drawn, netlist=path)
    path.write_text(HINV_1_NETLIST.replace("HINV_1", "HBUF_9"))
    with pytest.raises(qa.QAError, match="HBUF_9 is not among the cells"):
        qa.run(["HINV_1"], drawn, netlist=path)


def test_hmerge_1_y_is_plain_and_its_inner_nodes_keep_their_rails(drawn):
    unit = qa.cell_unit(drawn / "HMERGE_1.gds", "HMERGE_1", {"Y"})
    assert sorted((drain.net, drain.rail) for drain in unit.drains) == [("NMID", "N"), ("PMID", "P")]
    assert unit.findings == []
    bare = qa.cell_unit(drawn / "HMERGE_1.gds", "HMERGE_1")
    assert [rule for rule, _, _ in bare.findings] == ["net_both_rails"]
    found = qa.run(["HMERGE_1", "HINV_1"], drawn)
    assert found.violations == []


def test_a_cell_without_a_schematic_fails(drawn, tmp_path):
    shutil.copy(drawn / "HINV_1.gds", tmp_path / "HINV_1.gds")
    with pytest.raises(qa.QAError, match="NOSUCH: no schematic"):
        qa.run(["HINV_1", "NOSUCH"], tmp_path)
