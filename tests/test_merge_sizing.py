import importlib.util
import math
from pathlib import Path

import klayout.db as kdb
import pytest

from wolmark import corners, schematic, template

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("merge_sizing", ROOT / "benches" / "studies" / "merge_sizing.py")
merge_sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_sizing)

import fallback  # noqa: E402  (on the path once the study is loaded)
import postpass  # noqa: E402

Sizing = merge_sizing.Sizing


@pytest.fixture(scope="module")
def cell():
    return schematic.load("HMERGE_1")


# Sizings

def test_resized_cell_keeps_its_nets_and_scales_every_width(cell):
    sized = merge_sizing.resized(cell, Sizing(3))
    assert sized.port_names == cell.port_names and sized.nets() == cell.nets()
    for before, after in zip(cell.devices, sized.devices, strict=True):
        assert (after.name, after.kind, after.drain, after.gate, after.source, after.body, after.length) == \
            (before.name, before.kind, before.drain, before.gate, before.source, before.body, before.length)
        assert after.width == pytest.approx(3 * before.width)
    assert merge_sizing.resized(cell, Sizing(1)).devices == cell.devices


def test_least_sizing_is_drive_1_with_no_extra_capacitance():
    assert Sizing(1).name == "D1"
    assert Sizing(1, 0.0).describe() == "drive 1"


@pytest.mark.parametrize("drive, extra", [
    (0, 0.0), (-1, 0.0), (1.5, 0.0), (True, 0.0), ("2", 0.0),
    (1, -1e-18), (1, math.nan), (1, math.inf), (1, "100f"),
], ids=["drive 0", "drive -1", "half a finger", "bool", "text", "negative capacitance", "nan", "inf",
        "capacitance as text"])
def test_bad_sizings_fail(drive, extra):
    with pytest.raises(ValueError):
        Sizing(drive, extra)


def test_sizings_parse_from_the_command_line():
    assert merge_sizing.parse_sizing("4") == Sizing(4)
    assert merge_sizing.parse_sizing("1:100") == Sizing(1, 100e-15)
    assert merge_sizing.parse_sizing("2:1.5e3").extra_f == pytest.approx(1.5e-12)


@pytest.mark.parametrize("text", ["", "x", "1:", ":100", "1:-5", "0", "-2", "2.5", "1:100:3"])
def test_garbled_sizings_fail(text):
    with pytest.raises(ValueError):
        merge_sizing.parse_sizing(text)


def test_a_series_needs_two_sizes():
    merge_sizing.check_series([Sizing(1), Sizing(2), Sizing(1, 1e-13)])
    with pytest.raises(merge_sizing.StudyError, match="extra"):
        merge_sizing.check_series([Sizing(1), Sizing(2), Sizing(4)])
    with pytest.raises(merge_sizing.StudyError, match="drive"):
        merge_sizing.check_series([Sizing(1), Sizing(1, 1e-13), Sizing(2, 1e-13)])


def test_a_cell_with_other_devices_is_refused(cell):
    other = schematic.load("HINV_1")
    with pytest.raises(merge_sizing.StudyError, match="merged output"):
        merge_sizing.fingers(other, Sizing(1))
    with pytest.raises(merge_sizing.StudyError, match="devices"):
        merge_sizing.fingers(schematic.load("HNAND2_1"), Sizing(1))


# Netlist

def device_lines(cell, sizing):
    return [line.split() for line in merge_sizing.subckt_lines(cell, sizing) if line.startswith("X")]


def test_drive_1_has_the_extracted_cell_diffusions(cell):
    found = {words[0]: dict(word.split("=") for word in words[6:]) for words in device_lines(cell, Sizing(1))}
    # as signoff extract gives them for the drawn cell
    assert found["XM2_1"] == {"w": "2.7u", "l": "0.45u", "ad": "0.918p", "as": "0.513p", "pd": "6.08u", "ps": "3.08u"}
    assert found["XM4_1"] == {"w": "1.54u", "l": "0.45u", "ad": "0.2926p", "as": "0.5236p", "pd": "1.92u",
                              "ps": "3.76u"}


@pytest.mark.parametrize("drive", [2, 3, 8])
def test_fingers_add_up_to_the_sized_width_on_the_drawn_nets(cell, drive):
    drawn = {device.name: device for device in cell.devices}
    totals = dict.fromkeys(drawn, 0.0)
    for words in device_lines(cell, Sizing(drive)):
        device = drawn[words[0][1:].rsplit("_", 1)[0]]
        assert words[1:6] == [device.drain, device.gate, device.source, device.body, device.model]
        params = dict(word.split("=") for word in words[6:])
        totals[device.name] += float(params["w"].rstrip("u")) * int(params.get("m", 1))
    assert totals == pytest.approx({name: drive * device.width for name, device in drawn.items()})


def test_extra_capacitance_goes_from_y_to_vss(cell):
    assert "CY Y VSS 1e-13" in merge_sizing.subckt_lines(cell, Sizing(2, 1e-13))
    assert not any(line.startswith("C") for line in merge_sizing.subckt_lines(cell, Sizing(2)))


# Area

def layer_region(layout, name):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*template.LAYERS[name]))).merged()


def test_drive_1_draws_as_the_fallback_draws_hmerge_1(cell):
    layout, sites, ties = merge_sizing.draw(cell, Sizing(1))
    assert sites == fallback.FLOORPLANS["HMERGE_1"][0] == 8 and ties == "not needed"
    assert merge_sizing.area_um2(sites) == pytest.approx(40.32)
    drawn = fallback.build("HMERGE_1")
    for name in ("Activ", "GatPoly"):
        assert (layer_region(layout, name) ^ layer_region(drawn, name)).is_empty(), name


@pytest.mark.parametrize("drive", range(1, 13))
def test_sites_follow_the_strip_formula(cell, drive):
    # the first gate on site 2, 0.83 um from gate to gate, and the ring's keep-out on the right
    _, sites, _ = merge_sizing.draw(cell, Sizing(drive))
    assert sites == 2 * math.ceil((1.415 + 1.66 * drive) / 0.96)


def test_the_least_width_is_the_first_the_rings_close_around(cell):
    layout, sites, _ = merge_sizing.draw(cell, Sizing(4))
    narrower = (sites - 2) * template.SITE_WIDTH
    fresh = kdb.Layout()
    fresh.dbu = template.DBU
    core = fresh.create_cell("HMERGE_1")
    for strip in merge_sizing.strips(cell, Sizing(4)):
        strip.draw(core, fresh)
    with pytest.raises(postpass.RingError):
        postpass.check_core(core, fresh, narrower)
    postpass.check_core(core, fresh, sites * template.SITE_WIDTH)


def test_extra_capacitance_takes_no_sites(cell):
    assert merge_sizing.draw(cell, Sizing(2, 1e-12))[1] == merge_sizing.draw(cell, Sizing(2))[1]


# Extrapolation

@pytest.mark.parametrize("reverse", [False, True])
def test_the_line_reaches_the_bar_whatever_the_order(reverse):
    points = [(1, 95e-15), (2, 163e-15), (4, 299e-15), (8, 571e-15)]
    points = points[::-1] if reverse else points
    intercept, slope = merge_sizing.line(points)
    assert slope == pytest.approx(68e-15, rel=1e-3) and intercept == pytest.approx(27e-15, rel=2e-2)
    assert merge_sizing.reach(points) == pytest.approx((10e-12 - intercept) / slope)


def test_a_flat_or_falling_line_never_reaches_and_one_size_fails():
    assert merge_sizing.reach([(1, 5e-15), (2, 5e-15)]) is None
    assert merge_sizing.reach([(1, 5e-15), (2, 4e-15)]) is None
    with pytest.raises(merge_sizing.StudyError):
        merge_sizing.line([(1, 5e-15), (1, 6e-15)])


@pytest.mark.parametrize("reverse", [False, True])
def test_the_weaker_sense_is_the_lesser_charge(reverse):
    charges = {"down": 95e-15, "up": 123e-15}
    if reverse:
        charges = {"down": 123e-15, "up": 95e-15}
    assert merge_sizing.weaker(charges) == 95e-15
    assert merge_sizing.weaker({"down": None, "up": 9.3e-12}) == 9.3e-12
    assert merge_sizing.weaker({"down": None, "up": None}) is None


@pytest.mark.parametrize("reverse", [False, True])
def test_the_check_takes_the_corner_that_needs_most(reverse):
    needs = [{"drive": {"drive": 147}, "extra_f": {"fit": 7.26e-12}},
             {"drive": {"drive": 224}, "extra_f": {"fit": 7.811e-12}}]
    extrapolation = dict(zip(corners.CORNERS, needs[::-1] if reverse else needs))
    drive, extra = merge_sizing.check_sizings(extrapolation)
    assert drive == Sizing(224)
    assert extra.drive == 1 and extra.extra_f == pytest.approx(7.82e-12)


# Table

def figures(down=95e-15, up=123e-15, delay=0.2):
    return {"y_critical_c": {"down": down, "up": up}, "z_to_1_ns": delay, "z_to_0_ns": delay,
            "input_ff": {"PIN": 9.3, "NIN": 10.7}, "unrecovered": [], "output_upsets": [], "refused": []}


def point(sizing="D1", check=False, **values):
    return {"sizing": sizing, "drive": 1, "extra_f": 0.0, "netlist": "schematic", "sites": 8, "area_um2": 40.32,
            "inner_ties": "not needed", "check": check,
            "corners": {name: figures(**values) for name in corners.CORNERS}}


def results(*points):
    return {"commit": "abc1234", "jobs": 2, "seconds": 100.0, "points": list(points),
            "extrapolation": {name: {"drive": None, "extra_f": None} for name in corners.CORNERS}}


def test_the_table_names_its_run_and_gives_both_corners():
    lines = merge_sizing.table_lines(results(point(), point("D8", up=None)), "results.json")
    assert lines[0].startswith(".. Generated by benches/studies/merge_sizing.py from results.json "
                               "(make study-merge-sizing at abc1234)")
    text = "\n".join(lines)
    assert "95 / 95" in text and "123 / 123" in text
    assert "above 10 pC / above 10 pC" in text


def garbled(change):
    found = results(point())
    change(found)
    return found


@pytest.mark.parametrize("found", [
    {},
    results(),
    garbled(lambda found: found.pop("commit")),
    garbled(lambda found: found["points"][0]["corners"].pop("slow_3p00V_125C")),
    garbled(lambda found: found["points"][0].pop("sites")),
    garbled(lambda found: found["points"][0]["corners"]["typ_3p30V_25C"]["y_critical_c"].pop("up")),
    garbled(lambda found: found["points"][0]["corners"]["typ_3p30V_25C"]["y_critical_c"].update(down="95 fC")),
    garbled(lambda found: found["points"][0]["corners"]["typ_3p30V_25C"].update(z_to_1_ns=None)),
    garbled(lambda found: found["points"][0]["corners"]["typ_3p30V_25C"]["input_ff"].pop("NIN")),
    garbled(lambda found: found["extrapolation"].pop("typ_3p30V_25C")),
], ids=["empty", "no points", "no commit", "one corner", "no sites", "one sense", "charge as text",
        "refused delay outside a check", "one input", "extrapolation at one corner"])
def test_garbled_results_fail(found):
    with pytest.raises(merge_sizing.StudyError):
        merge_sizing.table_lines(found, "results.json")


def test_a_check_point_may_carry_a_refused_figure_with_its_reason():
    found = results(point("D224", check=True))
    figures_at = found["points"][0]["corners"]["slow_3p00V_125C"]
    figures_at.update(z_to_1_ns=None, refused=["runs from 0.32 V"])
    text = "\n".join(merge_sizing.table_lines(found, "results.json"))
    assert "refused" in text and "runs from 0.32 V" in text


# Inputs

def test_a_missing_netlist_or_liberty_fails(tmp_path):
    with pytest.raises(merge_sizing.StudyError, match="no extracted netlist"):
        merge_sizing.inputs(tmp_path, tmp_path)
    for name in ("HMERGE_1", "HINV_1"):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name}\n.ends\n")
    with pytest.raises(merge_sizing.seu.StrikeError, match="no Liberty"):
        merge_sizing.inputs(tmp_path, tmp_path)


def test_the_command_fails_on_a_missing_input_or_results(tmp_path, capsys):
    assert merge_sizing.main(["--out", str(tmp_path / "run"), "--extracted", str(tmp_path),
                              "--table", str(tmp_path / "table.rst")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert merge_sizing.main(["--out", str(tmp_path / "run"), "--table-only",
                              "--table", str(tmp_path / "table.rst")]) == 1
    assert "no results" in capsys.readouterr().err
    assert merge_sizing.main(["--out", str(tmp_path / "run"), "--sizings", "1", "2",
                              "--table", str(tmp_path / "table.rst")]) == 1
    assert "series" in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()
