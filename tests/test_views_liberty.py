import copy
import dataclasses
import json
from pathlib import Path

import pytest

from wolmark import corners, schematic
from wolmark.views import liberty, verilog

TYPICAL = corners.CORNERS["typ_3p30V_25C"]


def plain(name):
    """A schematic without a max_capacitance of its own, for Liberty written from the small tables here."""
    return dataclasses.replace(schematic.load(name), max_capacitance=0.0, max_capacitance_reason="",
                               max_capacitance_band={})


def result(delay=0.5):
    table = [[delay, delay * 2], [delay * 3, delay * 4]]
    timing = []
    for pin, edge in (("POUT", "rise"), ("POUT", "fall"), ("NOUT", "rise"), ("NOUT", "fall")):
        for related in ("PIN", "NIN"):
            timing.append({"pin": pin, "related": related, "edge": edge, "sense": "negative_unate",
                           "delay_ns": table, "slew_ns": table})
    return {
        "cell": "HINV_1", "corner": TYPICAL.name, "vdd": TYPICAL.vdd, "temp": TYPICAL.temp,
        "slews_ns": [0.1, 1.0], "loads_pf": [0.002, 0.01], "timing": timing,
        "capacitance": {"PIN": {"rise_pf": 0.002, "fall_pf": 0.0022}, "NIN": {"rise_pf": 0.003, "fall_pf": 0.003}},
        "static": [{"when": "!PIN & !NIN", "power_w": 4e-7}, {"when": "PIN & NIN", "power_w": 1.6e-5}],
        "transfers": [{"pair": ["PIN", "NIN"], "side": {}, "P": [1.83, 2.76], "N": [0.54, 1.46]}],
    }


def library(found=None):
    cell = plain("HINV_1")
    return liberty.write_liberty(TYPICAL, [cell], {"HINV_1": found or result()}, {"HINV_1": 40.32})


def test_written_library_reads_back():
    top = liberty.read_liberty(library())
    cell = top.one("cell", "HINV_1")
    assert cell.attributes["area"] == "40.32"
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(8200)
    pin = cell.one("pin", "PIN")
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.0021)
    arcs = cell.one("pin", "POUT").all("timing")
    assert [arc.attributes["related_pin"] for arc in arcs] == ["PIN", "NIN"]
    assert liberty.table(arcs[0].all("cell_fall")[0]) == [[0.5, 1.0], [1.5, 2.0]]
    assert cell.one("pin", "NOUT").attributes["function"] == "!(PIN | NIN)"


def test_leakage_states_are_written_in_nanowatts():
    cell = liberty.read_liberty(library()).one("cell", "HINV_1")
    values = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.all("leakage_power")}
    assert values == {"!PIN & !NIN": pytest.approx(400), "PIN & NIN": pytest.approx(16000)}


def test_max_capacitance_is_the_largest_load_or_the_cell_own_limit():
    cell = plain("HINV_1")
    top = liberty.read_liberty(library())
    assert top.one("cell", "HINV_1").one("pin", "POUT").attributes["max_capacitance"] == "0.01"
    limited = dataclasses.replace(cell, max_capacitance=0.005, max_capacitance_reason="a test limit")
    text = liberty.write_liberty(TYPICAL, [limited], {"HINV_1": result()}, {"HINV_1": 40.32})
    pins = liberty.read_liberty(text).one("cell", "HINV_1")
    assert [pins.one("pin", pin).attributes["max_capacitance"] for pin in ("POUT", "NOUT")] == ["0.005", "0.005"]
    past = dataclasses.replace(cell, max_capacitance=0.011, max_capacitance_reason="a test limit")
    with pytest.raises(liberty.LibertyError, match="past the largest load"):
        liberty.write_liberty(TYPICAL, [past], {"HINV_1": result()}, {"HINV_1": 40.32})
    with pytest.raises(ValueError, match="its reason"):
        dataclasses.replace(cell, max_capacitance=0.005)


def test_missing_capacitance_fails():
    found = result()
    del found["capacitance"]["NIN"]
    with pytest.raises(liberty.LibertyError, match="no capacitance for input NIN"):
        library(found)


def test_result_of_another_corner_fails():
    found = result()
    found["corner"] = "slow_3p00V_125C"
    with pytest.raises(liberty.LibertyError, match="holds"):
        library(found)
    found = result()
    found["vdd"] = 3.0
    with pytest.raises(liberty.LibertyError, match="characterised at"):
        library(found)


def test_arc_with_one_edge_fails():
    found = result()
    found["timing"] = [arc for arc in found["timing"] if not (arc["pin"] == "NOUT" and arc["edge"] == "rise")]
    with pytest.raises(liberty.LibertyError, match="only a fall edge"):
        library(found)


@pytest.mark.parametrize("text", ["library (x) { cell (A) { area : 1 ; }", "cell (A) { }", "library (x) { a b ; }"])
def test_garbled_liberty_fails(text):
    with pytest.raises(liberty.LibertyError):
        liberty.read_liberty(text)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no LEF"):
        liberty.lef_area(tmp_path / "HINV_1.lef", "HINV_1")


def test_cli_fails_on_missing_results(tmp_path, capsys):
    assert liberty.main(["HINV_1", "--corner", TYPICAL.name, "--results", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "not characterised" in capsys.readouterr().err


# specify delays

def bigger_result(delay):
    found = result(delay)
    table = [[delay * (row + 1) + column for column in range(5)] for row in range(5)]
    for arc in found["timing"]:
        arc["delay_ns"] = arc["slew_ns"] = table
    found["slews_ns"] = [0.05, 0.25, 1, 4, 16]
    found["loads_pf"] = [0.002, 0.005, 0.01, 0.02, 0.04]
    return found


def test_specify_takes_the_entry_at_a_quarter_nanosecond_and_ten_femtofarads():
    top = liberty.read_liberty(library(bigger_result(0.1)))
    text = verilog.write_verilog(plain("HINV_1"), top)
    assert "    (PIN => POUT) = (2.2, 2.2);" in text
    assert text.count("=>") == 4


def test_negative_specify_delay_fails():
    top = liberty.read_liberty(library(bigger_result(-1.0)))
    with pytest.raises(ValueError, match="delay of"):
        verilog.write_verilog(plain("HINV_1"), top)


def test_small_table_fails_for_specify():
    with pytest.raises(ValueError, match="smaller than"):
        verilog.write_verilog(plain("HINV_1"), liberty.read_liberty(library()))


# three-state outputs

def tristate_result(off=True):
    table = [[0.1, 0.2], [0.3, 0.4]]
    timing = [{"pin": "Y", "related": "A", "edge": edge, "sense": "negative_unate", "delay_ns": table, "slew_ns": table}
              for edge in ("rise", "fall")]
    found = {"cell": "TTRI", "corner": TYPICAL.name, "vdd": TYPICAL.vdd, "temp": TYPICAL.temp,
             "slews_ns": [0.1, 1.0], "loads_pf": [0.002, 0.01], "timing": timing,
             "capacitance": {"A": {"rise_pf": 0.002, "fall_pf": 0.002}, "EN": {"rise_pf": 0.001, "fall_pf": 0.001}},
             "static": [{"when": "!A & !EN", "power_w": 1e-12}]}
    if off:
        found["off_capacitance"] = {"Y": {"rise_pf": 0.001, "fall_pf": 0.0012, "state": "!A & !EN"}}
    return found


def tristate_cell():
    return schematic.Cell(name="TTRI", ports=[("A", "input"), ("EN", "input"), ("Y", "output"), ("VDD", "power"),
                                              ("VSS", "ground")], functions={"Y": "!A"}, three_state={"Y": "!EN"})


def test_three_state_output_has_its_off_capacitance():
    text = liberty.write_liberty(TYPICAL, [tristate_cell()], {"TTRI": tristate_result()}, {"TTRI": 10.0})
    pin = liberty.read_liberty(text).one("cell", "TTRI").one("pin", "Y")
    assert pin.attributes["three_state"] == "!EN"
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.0011)


def test_three_state_output_without_off_capacitance_fails():
    with pytest.raises(liberty.LibertyError, match="driver off"):
        liberty.write_liberty(TYPICAL, [tristate_cell()], {"TTRI": tristate_result(off=False)}, {"TTRI": 10.0})


def test_tie_cell_stays_usable_and_tap_does_not():
    tie = schematic.Cell(name="TTIE", ports=[("Y", "output"), ("VDD", "power"), ("VSS", "ground")], functions={"Y": "1"})
    tap = schematic.load("HTAP_1")
    found = {"TTIE": {"cell": "TTIE", "corner": TYPICAL.name, "vdd": TYPICAL.vdd, "temp": TYPICAL.temp,
                      "slews_ns": [0.1, 1.0], "loads_pf": [0.002, 0.01], "timing": [], "capacitance": {},
                      "static": [{"when": "", "power_w": 2e-12}]},
             "HTAP_1": {"cell": "HTAP_1", "corner": TYPICAL.name, "vdd": TYPICAL.vdd, "temp": TYPICAL.temp,
                        "slews_ns": [0.1, 1.0], "loads_pf": [0.002, 0.01], "timing": [], "capacitance": {},
                        "static": [{"when": "", "power_w": 0.0}]}}
    top = liberty.read_liberty(liberty.write_liberty(TYPICAL, [tie, tap], found, {"TTIE": 5.0, "HTAP_1": 10.08}))
    assert "dont_use" not in top.one("cell", "TTIE").attributes
    assert float(top.one("cell", "TTIE").attributes["cell_leakage_power"]) == pytest.approx(0.002)
    assert not top.one("cell", "TTIE").all("leakage_power")
    assert top.one("cell", "HTAP_1").attributes["dont_use"] == "true"


# Library band

def test_library_band_is_written_and_every_rail_input_points_at_it():
    top = liberty.read_liberty(library())
    assert liberty.input_bands(top) == {"P": (1.83, 2.76), "N": (0.54, 1.46)}
    group = top.one("input_voltage", "p_rail")
    assert (group.attributes["vimin"], group.attributes["vimax"]) == ("0", "3.3")
    cell = top.one("cell", "HINV_1")
    assert [cell.one("pin", pin).attributes["input_voltage"] for pin in ("PIN", "NIN")] == ["p_rail", "n_rail"]


def band_of(cells, results):
    """The library band that band_lines writes for these cells, read back."""
    text = liberty.band_lines(TYPICAL, cells, results)
    return liberty.input_bands(liberty.read_liberty("library (l) {\n" + "\n".join(text) + "\n}\n")), text


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_library_band_takes_the_tightest_of_two_receivers_in_either_order(order):
    cells = [plain("HINV_1"), plain("HNAND2_1")]
    results = {"HINV_1": result(), "HNAND2_1": copy.deepcopy(result())}
    results["HNAND2_1"]["cell"] = "HNAND2_1"
    results["HNAND2_1"]["transfers"] = [
        {"pair": ["PA", "NA"], "side": {"PB": 1}, "P": [1.84, 2.75], "N": [0.50, 1.29]},
        {"pair": ["PB", "NB"], "side": {"PA": 1}, "P": [1.84, 2.77], "N": [0.51, 1.21]}]
    picked = [cells[index] for index in order]
    band, text = band_of(picked, results)
    assert band == {"P": (1.83, 2.77), "N": (0.50, 1.46)}
    assert "VIH from HNAND2_1 PB/NB" in text[0] and "VIL from HNAND2_1 PA/NA" in text[7]


def test_a_cell_left_out_leaves_the_band_and_a_receiver_moves_it():
    wide = [{"pair": ["PA", "NA"], "side": {"PB": 1}, "P": [1.20, 2.90], "N": [0.30, 1.80]},
            {"pair": ["PB", "NB"], "side": {"PA": 1}, "P": [1.84, 2.75], "N": [0.51, 1.21]}]
    results = {"HINV_1": result(), "HNAND2_1": copy.deepcopy(result())}
    results["HNAND2_1"] |= {"cell": "HNAND2_1", "transfers": wide}
    alone = liberty.input_bands(liberty.read_liberty(library()))

    left_out = dataclasses.replace(plain("HNAND2_1"), receiver=False, not_receiver="a test of the rule")
    assert band_of([plain("HINV_1"), left_out], results)[0] == alone

    moved = band_of([plain("HINV_1"), plain("HNAND2_1")], results)[0]
    assert moved == {"P": (1.20, 2.90), "N": (0.30, 1.80)} != alone


def test_receiver_without_a_transfer_fails():
    found = result()
    del found["transfers"]
    with pytest.raises(liberty.LibertyError, match="no transfer of its input pairs"):
        library(found)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("    vil : 1.83 ;\n", ""), "has no vil"),
    (lambda text: text.replace("vih : 2.76", "vih : 2.7x6"), "does not read as a number"),
    (lambda text: text.replace("vih : 2.76", "vih : 1.5"), "is not below vih"),
    (lambda text: text.replace("input_voltage (n_rail)", "input_voltage (n_other)"), "no input_voltage n_rail"),
])
def test_missing_or_garbled_library_band_fails(change, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.input_bands(liberty.read_liberty(change(library())))


# band record of each max_capacitance

SLOW_LIBERTY = Path(__file__).resolve().parents[1] / "build" / "lib" / f"wolmark_{liberty.LOAD_SEARCH_CORNER}.lib"
RECORD = {"P": (1.6839, 2.5727), "N": (0.48775, 1.4109)}


def limited(record):
    return dataclasses.replace(plain("HINV_1"), max_capacitance=0.005, max_capacitance_reason="a test limit",
                               max_capacitance_band=record)


def test_a_limit_searched_against_the_same_band_stands():
    liberty.check_band_record(limited(RECORD), RECORD)
    liberty.check_band_record(schematic.load("HTAP_1"), RECORD)


@pytest.mark.parametrize("rail, end, shift", [("P", 0, 1e-3), ("P", 1, -1e-3), ("N", 0, -1e-3), ("N", 1, 1e-3)])
def test_a_band_one_millivolt_off_the_record_fails(rail, end, shift):
    band = copy.deepcopy(RECORD)
    points = list(band[rail])
    points[end] += shift
    band[rail] = tuple(points)
    with pytest.raises(liberty.LibertyError, match=f"{('VIL', 'VIH')[end]}_{rail}.*study-max-load"):
        liberty.check_band_record(limited(RECORD), band)
    with pytest.raises(liberty.LibertyError, match=f"{('VIL', 'VIH')[end]}_{rail}"):
        liberty.check_band_record(limited(band), RECORD)


@pytest.mark.parametrize("shift, stands", [(4e-5, True), (-4e-5, True), (6e-5, False), (-6e-5, False)])
def test_the_record_stands_only_within_the_printed_resolution(shift, stands):
    band = RECORD | {"N": (RECORD["N"][0] + shift, RECORD["N"][1])}
    if stands:
        liberty.check_band_record(limited(RECORD), band)
    else:
        with pytest.raises(liberty.LibertyError, match="VIL_N"):
            liberty.check_band_record(limited(RECORD), band)


def test_a_liberty_without_a_rail_fails():
    with pytest.raises(liberty.LibertyError, match="no N band"):
        liberty.check_band_record(limited(RECORD), {"P": RECORD["P"]})


def test_a_limit_without_its_band_fails():
    with pytest.raises(liberty.LibertyError, match="no record of the band"):
        liberty.check_band_record(limited({}), RECORD)


@pytest.mark.parametrize("record, message", [
    ({"P": (1.6839, 2.5727)}, "needs the P and N rails"),
    ({"P": (2.5727, 1.6839), "N": (0.48775, 1.4109)}, "not \\(VIL, VIH\\)"),
    ({"P": (1.6839, "2.5727"), "N": (0.48775, 1.4109)}, "not \\(VIL, VIH\\)"),
])
def test_a_garbled_band_record_is_refused(record, message):
    with pytest.raises(ValueError, match=message):
        limited(record)


def test_a_band_record_without_a_limit_is_refused():
    with pytest.raises(ValueError, match="beside a max_capacitance"):
        dataclasses.replace(plain("HINV_1"), max_capacitance_band=RECORD)


def test_every_max_capacitance_was_searched_against_the_built_band():
    assert SLOW_LIBERTY.is_file(), f"{SLOW_LIBERTY} is missing: run make all first"
    band = liberty.input_bands(liberty.read_liberty(SLOW_LIBERTY.read_text()))
    names = sorted(path.stem for path in schematic.CELL_DIR.glob("*.py"))
    for name in names:
        liberty.check_band_record(schematic.load(name), band)
