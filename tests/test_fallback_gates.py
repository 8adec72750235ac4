import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from wolmark import schematic, template as tp
from wolmark.schematic import Device

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tech"))
import fallback  # noqa: E402
import postpass  # noqa: E402

SERIES_NODES = {"HNAND2_1": ("NMID",), "HNOR2_1": ("PMID",), "HOAI21_1": ("PMID", "NMID"),
                "HAOI21_1": ("PMID", "NMID")}
# devices on each series node, counted in the schematic
SERIES_DEVICES = {("HNAND2_1", "NMID"): 2, ("HNOR2_1", "PMID"): 2, ("HOAI21_1", "PMID"): 2, ("HOAI21_1", "NMID"): 3,
                  ("HAOI21_1", "PMID"): 3, ("HAOI21_1", "NMID"): 2}


def device(name, drain, source, kind="nmos"):
    body = "VSS" if kind == "nmos" else "VDD"
    return Device(name, kind, drain=drain, gate="G", source=source, body=body, width=1.0, length=0.45)


def labels(layout, cell):
    text = postpass.layer(layout, "Metal1.text")
    return {shape.text.string: shape.text.trans.disp for shape in cell.shapes(text).each()}


def test_strip_columns_follow_the_shared_diffusion():
    cell = schematic.load("HNAND2_1")
    devices = {item.name: item for item in cell.devices}
    assert fallback.column_nets([devices[name] for name in ("M3", "M1", "M2")]) == ["VSS", "POUT", "VDD", "POUT"]
    assert fallback.column_nets([devices[name] for name in ("M6", "M5", "M4")]) == ["VSS", "NMID", "NOUT", "VDD"]


def test_strip_in_either_order_reads_back_reversed():
    strip = [device("MA", "OUT", "MID"), device("MB", "MID", "VSS")]
    assert fallback.column_nets(strip) == ["OUT", "MID", "VSS"]
    assert fallback.column_nets(strip[::-1]) == ["VSS", "MID", "OUT"]


def test_strip_that_does_not_chain_is_refused():
    with pytest.raises(ValueError):
        fallback.column_nets([device("MA", "OUT", "MID"), device("MB", "X", "VSS")])


def test_strip_that_chains_two_ways_is_refused():
    with pytest.raises(ValueError):
        fallback.column_nets([device("MA", "A", "B"), device("MB", "A", "B")])


@pytest.mark.parametrize("name, node", [(name, node) for name in sorted(SERIES_NODES) for node in SERIES_NODES[name]])
def test_series_node_is_labelled_without_a_pin(name, node):
    layout = fallback.build(name)
    cell = layout.cell(name)
    found = labels(layout, cell)
    assert node in found
    metal = postpass.region(cell, layout, "Metal1").merged()
    under = metal.interacting(kdb.Region(kdb.Box(found[node], found[node]).enlarged(1, 1)))
    assert under.count() == 1
    contacts = postpass.region(cell, layout, "Cont")
    assert not contacts.interacting(under).is_empty()
    assert (postpass.region(cell, layout, "Metal1.pin") & under).is_empty()


def joined_columns(name, node):
    """Diffusion columns of a series node that its Metal1, Via1 and Metal2 join, as x in dbu."""
    layout = fallback.build(name)
    cell = layout.cell(name)
    point = labels(layout, cell)[node]
    metal1 = postpass.region(cell, layout, "Metal1").merged()
    metal2 = postpass.region(cell, layout, "Metal2").merged()
    vias = postpass.region(cell, layout, "Via1")
    reached = metal1.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
    for _ in range(4):
        bridges = metal2.interacting(vias.interacting(reached))
        reached = metal1.interacting(vias.interacting(bridges)) + reached
    contacts = postpass.region(cell, layout, "Cont").interacting(reached) & postpass.region(cell, layout, "Activ")
    return {contact.bbox().center().x for contact in contacts.each()}


@pytest.mark.parametrize("name, node, columns", [("HOAI21_1", "NMID", 2), ("HOAI21_1", "PMID", 1),
                                                 ("HAOI21_1", "PMID", 2), ("HAOI21_1", "NMID", 1)])
def test_series_node_columns_are_joined_on_the_rail_side(name, node, columns):
    assert len(joined_columns(name, node)) == columns


def test_rail_column_between_series_columns_is_crossed_in_metal2():
    # HAOI21_1's PMID has a column on each side of the p-strip's VDD column
    layout = fallback.build("HAOI21_1")
    cell = layout.cell("HAOI21_1")
    assert postpass.region(cell, layout, "Metal2").count() == 1
    assert postpass.region(cell, layout, "Via1").count() == 2
    layout = fallback.build("HOAI21_1")
    assert postpass.region(layout.cell("HOAI21_1"), layout, "Metal2").is_empty()


def test_islands_of_one_network_keep_the_activ_space():
    cell = schematic.load("HOAI21_1")
    devices = {item.name: item for item in cell.devices}
    strips, nets = fallback.network(devices, (("M8", "M6", "M7"), ("NOUT", "M5")), 0.0, tp.ROWS.n_active_top, -1)
    assert nets == [["VSS", "NMID", "NOUT", "NMID"], ["NOUT", "VDD"]]
    gap = (strips[1].columns[0] - fallback.SD_END) - (strips[0].columns[-1] + fallback.SD_END)
    assert gap == pytest.approx(0.21)


@pytest.mark.parametrize("name", sorted(SERIES_NODES))
def test_pins_are_on_site_centres(name):
    layout = fallback.build(name)
    cell = layout.cell(name)
    found = labels(layout, cell)
    cell_schematic = schematic.load(name)
    assert set(found) == set(cell_schematic.port_names) | set(SERIES_NODES[name])
    width = tp.check_width(cell.bbox_per_layer(postpass.layer(layout, "prBoundary")).width() * tp.DBU)
    centres = {round(tp.site_centre(index), 3) for index in range(width)}
    for port in cell_schematic.inputs + cell_schematic.outputs:
        assert round(found[port].x * tp.DBU, 3) in centres, port


@pytest.mark.parametrize("name", ["HINV_1", "HINV_2", "HNAND2_1", "HNOR2_1", "HOAI21_1", "HAOI21_1"])
def test_every_device_is_one_unfolded_gate(name):
    layout = fallback.build(name)
    cell = layout.cell(name)
    gates = (postpass.region(cell, layout, "GatPoly") & postpass.region(cell, layout, "Activ")).merged()
    drawn = sorted((round(box.width() * tp.DBU, 3), round(box.height() * tp.DBU, 3))
                   for box in (polygon.bbox() for polygon in gates.each()))
    wanted = sorted((item.length, item.width) for item in schematic.load(name).devices)
    assert drawn == wanted


@pytest.mark.parametrize("name, node", sorted(SERIES_DEVICES))
def test_extracted_netlist_keeps_the_series_node(name, node):
    path = Path(__file__).resolve().parent.parent / "build" / "extracted" / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: run make all first"
    devices = [line.split() for line in path.read_text().lower().splitlines() if line.startswith("x")]
    assert sum(node.lower() in fields[1:5] for fields in devices) == SERIES_DEVICES[name, node]


def test_order_that_mixes_devices_and_islands_is_refused():
    assert fallback.islands(("M1", "M2")) == [("M1", "M2")]
    assert fallback.islands((("M1",), ("NOUT", "M2"))) == [("M1",), ("NOUT", "M2")]
    with pytest.raises(ValueError, match="mixes devices and islands"):
        fallback.islands(("M1", ("NOUT", "M2")))
