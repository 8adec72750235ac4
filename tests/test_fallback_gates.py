import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from wolmark import schematic, template as tp
from wolmark.schematic import Device

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tech"))
import fallback  # noqa: E402
import postpass  # noqa: E402

SERIES_NODES = {"HNAND2_1": "NMID", "HNOR2_1": "PMID"}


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


@pytest.mark.parametrize("name", sorted(SERIES_NODES))
def test_series_node_is_labelled_without_a_pin(name):
    layout = fallback.build(name)
    cell = layout.cell(name)
    found = labels(layout, cell)
    node = SERIES_NODES[name]
    assert node in found
    metal = postpass.region(cell, layout, "Metal1").merged()
    under = metal.interacting(kdb.Region(kdb.Box(found[node], found[node]).enlarged(1, 1)))
    assert under.count() == 1
    contacts = postpass.region(cell, layout, "Cont")
    assert not contacts.interacting(under).is_empty()
    assert (postpass.region(cell, layout, "Metal1.pin") & under).is_empty()


@pytest.mark.parametrize("name", sorted(SERIES_NODES))
def test_pins_are_on_site_centres(name):
    layout = fallback.build(name)
    cell = layout.cell(name)
    found = labels(layout, cell)
    ports = schematic.load(name).port_names
    assert set(found) == set(ports) | {SERIES_NODES[name]}
    width = tp.check_width(cell.bbox_per_layer(postpass.layer(layout, "prBoundary")).width() * tp.DBU)
    centres = {round(tp.site_centre(index), 3) for index in range(width)}
    for port in ("PA", "NA", "PB", "NB", "POUT", "NOUT"):
        assert round(found[port].x * tp.DBU, 3) in centres, port


@pytest.mark.parametrize("name", ["HINV_1", "HNAND2_1", "HNOR2_1"])
def test_every_device_is_one_unfolded_gate(name):
    layout = fallback.build(name)
    cell = layout.cell(name)
    gates = (postpass.region(cell, layout, "GatPoly") & postpass.region(cell, layout, "Activ")).merged()
    drawn = sorted((round(box.width() * tp.DBU, 3), round(box.height() * tp.DBU, 3))
                   for box in (polygon.bbox() for polygon in gates.each()))
    wanted = sorted((item.length, item.width) for item in schematic.load(name).devices)
    assert drawn == wanted



@pytest.mark.parametrize("name", sorted(SERIES_NODES))
def test_extracted_netlist_keeps_the_series_node(name):
    path = Path(__file__).resolve().parent.parent / "build" / "extracted" / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: run make all first"
    node = SERIES_NODES[name].lower()
    devices = [line.split() for line in path.read_text().lower().splitlines() if line.startswith("x")]
    assert sum(node in fields[1:5] for fields in devices) == 2
