import csv
import json
import re
import shutil
from pathlib import Path

import pytest

from wolmark import corners, schematic
from wolmark.views import datasheet, liberty

ROOT = Path(__file__).resolve().parent.parent
TYPICAL_LIB = ROOT / "lib" / "wolmark_typ_3p30V_25C.lib"
AREA = {"width": 3.84, "height": 10.5}


def static_result(names):
    after = [{"when": "!PIN & !NIN", "after_s": [1e-5, 1e-3], "supply_a": [2e-7, 1e-7]},
             {"when": "PIN & NIN", "after_s": [1e-5, 1e-3], "supply_a": [8e-6, 5e-6]}]
    return {"cell": "HINV_1", "driver": "HINV_1", "points": [{"name": name, "after_edge": after} for name in names]}


MISS = {"case": "x2 NOUT pulled down, PIN=0, 10pC", "window": "after",
        "nodes": [{"node": "g2_nout", "margin_v": -0.05}, {"node": "x2.nmid", "margin_v": -0.01}]}


def bench_record(corner, upset=False):
    nodes = [{"net": "POUT", "sense": "up", "upsets": 0}, {"net": "NOUT", "sense": "down", "upsets": 0}]
    if upset:
        nodes[1] |= {"upsets": 1, "critical_charge_c": 4.2e-12, "not_upset_c": 4.19e-12, "state": "PIN=0",
                     "loaded": False}
    return {"misses": [MISS] if upset else [],"generator": "wolmark.seu", "cell": "HINV_1", "corner": corner,
            "loads_f": {"POUT": 4e-14, "NOUT": 4e-14}, "bands_v": {"P": [1.84, 2.766], "N": [0.538, 1.453]},
            "strikes": 36, "loaded_strikes": 16, "loaded_upsets": 0, "unrecovered": int(upset), "propagated": 0,
            "recovery_margin_v": 0.1, "propagation_margin_v": 0.12, "flat_glitch_margin_v": -0.03,
            "bisection_steps": 12, "lowest_charge_c": 1e-15, "nodes": nodes}


TRANSFERS = {corner: [{"pair": ["PIN", "NIN"], "side": {}, "P": [1.833, 2.764], "N": [0.540, 1.465]}]
             for corner in corners.CORNERS}

QA_FIGURES = {"ring_width": 0.36, "ring_side_gap": 0.455, "ring_gate_end_gap": 0.5, "ring_to_ring": 1.4,
              "sensitive_spacing": 3.12}


def qa_record(spacing=3.12):
    cells = {"HINV_1": {"alone": QA_FIGURES, "pairs": QA_FIGURES, "block": QA_FIGURES, "violations": 0},
             "HTAP_1": {"alone": {"ring_width": 0.36}, "pairs": {"ring_width": 0.36}, "violations": 0}}
    return {"violations": 0, "sensitive_spacing_um": spacing, "layouts": 9, "cells": cells}


def signoff_folder(folder, upset=False):
    """A signoff run folder with the spec rows and bench results of HINV_1, and the QA's."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    figures = {"hinv_1_recovery": int(upset), "hinv_1_propagation": 0, "hinv_1_strikes": 36,
               "hardening_qa_violations": 0, "hardening_qa_spacing": 3.12}
    with (spec / "values.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, value in figures.items():
            for corner in corners.CORNERS:
                writer.writerow([row, corner, float(value), "", "layout"])
    items = [{"name": row, "status": "fail" if value and row == "hinv_1_recovery" else "pass"}
             for row, value in figures.items()]
    if upset:
        items[0]["pending"] = "a listed miss"
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    for corner in corners.CORNERS:
        bench = spec / "seu_hinv_1" / corner / "HINV_1"
        bench.mkdir(parents=True)
        (bench / "result.json").write_text(json.dumps(bench_record(corner, upset)))
        qa = spec / "hardening_qa" / corner
        qa.mkdir(parents=True)
        (qa / "qa.json").write_text(json.dumps(qa_record()))
    return folder


def written(folder, upset=False):
    cell = schematic.load("HINV_1")
    strikes = datasheet.read_signoff(signoff_folder(folder, upset), [cell])
    typical = liberty.read_liberty(TYPICAL_LIB.read_text())
    return datasheet.write_datasheet(cell, AREA, static_result(corners.POINTS), typical, strikes["HINV_1"],
                                     strikes["hardening_qa"], TRANSFERS)


def hardening(folder):
    return datasheet.read_signoff(signoff_folder(folder), [schematic.load("HINV_1")])["hardening_qa"]


# Writing

def test_datasheet_gives_static_current_at_every_point(tmp_path):
    text = written(tmp_path)
    assert "mos_ff, 3.6 V, -40 C" in text
    assert "5.000" in text and "2.550" in text and "8.000" in text and "4.100" in text
    assert "10 us after the edge:" in text and "1 ms after the edge:" in text
    assert "40.32 um2" in text


def test_datasheet_without_the_fast_point_fails():
    with pytest.raises(datasheet.DatasheetError, match="not at every point"):
        datasheet.write_datasheet(schematic.load("HINV_1"), AREA, static_result(corners.CORNERS), None)


def test_datasheet_with_garbled_results_fails(tmp_path):
    path = tmp_path / "HINV_1.json"
    path.write_text("{ not json")
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.read_json(path, "static-current results")


def test_hardened_cell_without_strike_results_fails():
    with pytest.raises(datasheet.DatasheetError, match="no strike results"):
        datasheet.write_datasheet(schematic.load("HINV_1"), AREA, static_result(corners.POINTS), None)


def test_tap_cell_needs_no_static_or_strike_figures(tmp_path):
    text = datasheet.write_datasheet(schematic.load("HTAP_1"), {"width": 0.96, "height": 10.5}, None, None,
                                     hardening=hardening(tmp_path))
    assert "Upset hardness" not in text and "Static current" not in text and "Hardening QA" in text


HNOR2_1_STATES = ["!PA & !NA & !PB & !NB", "!PA & !NA & PB & NB", "PA & NA & !PB & !NB", "PA & NA & PB & NB"]


def test_listed_static_figures_name_the_state_run_before_them():
    text = "\n".join(datasheet.history_lines(schematic.load("HNOR2_1"), HNOR2_1_STATES, 0, [1e-5, 1e-3]))
    assert "mos_ff, 3.6 V, -40 C column" in text
    assert "``!PA & !NA & PB & NB`` follows ``!PA & !NA & !PB & !NB`` held for 1 ms" in text
    assert "``PA & NA & !PB & !NB`` follows its complement held for 1 ms" in text
    assert not datasheet.history_lines(schematic.load("HNOR2_1"), HNOR2_1_STATES, 1, [1e-5, 1e-3])
    assert not datasheet.history_lines(schematic.load("HNAND2_1"), HNOR2_1_STATES, 0, [1e-5, 1e-3])


@pytest.mark.parametrize("states", [HNOR2_1_STATES[2:], HNOR2_1_STATES[1:]])
def test_a_listed_static_figure_missing_or_first_in_its_table_fails(states):
    with pytest.raises(datasheet.DatasheetError, match="not in the table after another state"):
        datasheet.history_lines(schematic.load("HNOR2_1"), states, 0, [1e-5, 1e-3])


def test_strike_section_says_what_is_known_under_a_deeper_clamp(tmp_path):
    text = written(tmp_path)
    assert "within about 15 mV of its rail. The figures hold under that clamp only." in text
    assert "a strike of several pC on NOUT passes a glitch beyond the next gate's band" in text
    assert "HNAND2_1's margin to a clamp" in datasheet.clamp_margin(schematic.load("HNAND2_1"))
    assert "has not been measured" in datasheet.clamp_margin(schematic.load("HNAND2_1"))


# Logic bands

def test_bands_give_the_library_band_beside_the_cell_own_points(tmp_path):
    text = written(tmp_path)
    lines = text.splitlines()
    library = next(line for line in lines if line.startswith("VIL_N, library"))
    own = next(line for line in lines if line.startswith("VIL_N, PIN/NIN swept"))
    assert library.split()[-2:] == ["0.538", "0.538"] and own.split()[-2:] == ["0.540", "0.540"]
    assert "input_voltage groups p_rail and n_rail" in text
    assert "VIL_P, V" not in text


@pytest.mark.parametrize("transfers, message", [
    (None, "no transfer of its input pairs at every corner"),
    ({"typ_3p30V_25C": TRANSFERS["typ_3p30V_25C"]}, "no transfer of its input pairs at every corner"),
    ({corner: [{"pair": ["PA", "NA"], "P": None, "N": None}] for corner in corners.CORNERS}, "not those of its pairs"),
])
def test_missing_or_wrong_transfers_fail(tmp_path, transfers, message):
    cell = schematic.load("HINV_1")
    strikes = datasheet.read_signoff(signoff_folder(tmp_path), [cell])
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.write_datasheet(cell, AREA, static_result(corners.POINTS), liberty.read_liberty(TYPICAL_LIB.read_text()),
                                  strikes["HINV_1"], strikes["hardening_qa"], transfers)


# Hardening QA
def test_qa_section_gives_each_rule_alone_in_pairs_and_in_the_block(tmp_path):
    text = written(tmp_path)
    row = next(line for line in text.splitlines() if line.startswith("ring to device diffusion, along"))
    assert re.search(r">= 0\.30\s+0\.455\s+0\.455\s+0\.455$", row)
    assert "least sensitive spacing of 3.120 um (hardening_qa_violations pass, hardening_qa_spacing pass)" in \
        " ".join(text.split())


def test_tap_cell_without_drains_says_none(tmp_path):
    text = datasheet.write_datasheet(schematic.load("HTAP_1"), {"width": 0.96, "height": 10.5}, None, None,
                                     hardening=hardening(tmp_path))
    row = next(line for line in text.splitlines() if line.startswith("p+ drain on the P rail"))
    assert row.split()[-2:] == ["none", "none"]


def test_cell_without_qa_figures_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no hardening QA figures"):
        datasheet.write_datasheet(schematic.load("HTAP_1"), {"width": 0.96, "height": 10.5}, None, None)
    found = hardening(tmp_path)
    del found["record"]["cells"]["HTAP_1"]
    with pytest.raises(datasheet.DatasheetError, match="no hardening QA figures"):
        datasheet.write_datasheet(schematic.load("HTAP_1"), {"width": 0.96, "height": 10.5}, None, None, hardening=found)


def test_qa_result_missing_or_apart_from_its_row_fails(tmp_path):
    cell = schematic.load("HINV_1")
    folder = signoff_folder(tmp_path / "missing")
    (folder / "spec" / "hardening_qa" / "slow_3p00V_125C" / "qa.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no hardening QA results"):
        datasheet.read_signoff(folder, [cell])

    folder = signoff_folder(tmp_path / "apart")
    (folder / "spec" / "hardening_qa" / "typ_3p30V_25C" / "qa.json").write_text(json.dumps(qa_record(3.5)))
    with pytest.raises(datasheet.DatasheetError, match="row hardening_qa_spacing holds 3.12"):
        datasheet.read_signoff(folder, [cell])

    folder = signoff_folder(tmp_path / "garbled")
    (folder / "spec" / "hardening_qa" / "typ_3p30V_25C" / "qa.json").write_text("{violations")
    with pytest.raises(datasheet.DatasheetError, match="unreadable hardening QA results"):
        datasheet.read_signoff(folder, [cell])


def test_qa_figures_that_differ_between_corners_fail(tmp_path):
    folder = signoff_folder(tmp_path)
    record = qa_record()
    record["cells"]["HINV_1"]["violations"] = 1
    (folder / "spec" / "hardening_qa" / "slow_3p00V_125C" / "qa.json").write_text(json.dumps(record))
    with pytest.raises(datasheet.DatasheetError, match="different figures at different corners"):
        datasheet.read_signoff(folder, [schematic.load("HINV_1")])


def test_a_node_that_no_charge_upsets_gets_the_no_upset_line(tmp_path):
    text = written(tmp_path)
    rows = [line for line in text.splitlines() if line.startswith(("POUT pulled up", "NOUT pulled down"))]
    assert len(rows) == 2
    assert all(line.count("no upset at 10 fC, 100 fC, 1 pC or 10 pC") == 2 for line in rows)
    assert not re.search(r"\d fC \(", text) and "Listed miss" not in text
    assert "none of those strikes upsets the chain" in text
    assert "max_capacitance is 0.04 pF on POUT and NOUT" in text


def test_unrecovered_strikes_are_listed_with_the_nodes_out_of_band(tmp_path):
    text = written(tmp_path, upset=True)
    for name in corners.CORNERS:
        assert (f"Unrecovered at {name}: x2 NOUT pulled down, PIN=0, 10pC (g2_nout 0.050 V, x2.nmid 0.010 V outside "
                "its band from 20 ns after the strike). Of the chain's outputs, g2_nout leaves its band in them.") in text


def test_a_miss_on_series_nodes_alone_says_that_no_output_moves():
    record = bench_record("typ_3p30V_25C", upset=True)
    record["misses"] = [MISS | {"nodes": MISS["nodes"][1:], "window": "before"}]
    [line, _] = datasheet.miss_lines(schematic.load("HINV_1"), "typ_3p30V_25C", record)
    assert line.endswith("(x2.nmid 0.010 V outside its band before the strike). Only series nodes leave their "
                         "band in them; no output of the chain does.")
    assert datasheet.miss_lines(schematic.load("HINV_1"), "typ_3p30V_25C", bench_record("typ_3p30V_25C")) == []


@pytest.mark.parametrize("misses", [None, [], [MISS, MISS], [MISS | {"nodes": []}]],
                         ids=["none", "empty", "two for one", "no node"])
def test_unrecovered_strikes_that_the_result_does_not_list_fail(misses):
    record = bench_record("typ_3p30V_25C", upset=True)
    record["misses"] = misses
    with pytest.raises(datasheet.DatasheetError, match="does not list"):
        datasheet.miss_lines(schematic.load("HINV_1"), "typ_3p30V_25C", record)


def test_an_upset_node_gets_its_charge_and_a_listed_miss(tmp_path):
    text = written(tmp_path, upset=True)
    assert "4.2 pC (PIN=0, no load)" in text
    assert "Listed miss: at typ_3p30V_25C NOUT pulled down upsets below 10 pC" in text
    assert "Listed miss: at slow_3p00V_125C NOUT pulled down upsets below 10 pC" in text
    assert "hinv_1_recovery fails and is open in signoff/pending" in text


# Reading the signoff run

def test_missing_or_garbled_signoff_run_fails(tmp_path):
    cell = schematic.load("HINV_1")
    with pytest.raises(datasheet.DatasheetError, match="no spec values"):
        datasheet.read_signoff(tmp_path / "none", [cell])

    folder = signoff_folder(tmp_path / "garbled")
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("36.0", "3x6", 1))
    with pytest.raises(datasheet.DatasheetError, match="line .* is garbled"):
        datasheet.read_signoff(folder, [cell])

    folder = signoff_folder(tmp_path / "no_spec")
    (folder / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(datasheet.DatasheetError, match="no spec check"):
        datasheet.read_signoff(folder, [cell])

    folder = signoff_folder(tmp_path / "no_bench")
    shutil.rmtree(folder / "spec" / "seu_hinv_1" / "slow_3p00V_125C")
    with pytest.raises(datasheet.DatasheetError, match="no strike bench results"):
        datasheet.read_signoff(folder, [cell])

    folder = signoff_folder(tmp_path / "other_corner")
    path = folder / "spec" / "seu_hinv_1" / "slow_3p00V_125C" / "HINV_1" / "result.json"
    path.write_text(json.dumps(bench_record("typ_3p30V_25C")))
    with pytest.raises(datasheet.DatasheetError, match="results for HINV_1 at typ_3p30V_25C"):
        datasheet.read_signoff(folder, [cell])


def test_bench_result_that_disagrees_with_the_spec_row_fails(tmp_path):
    cell = schematic.load("HINV_1")
    folder = signoff_folder(tmp_path)
    path = folder / "spec" / "seu_hinv_1" / "typ_3p30V_25C" / "HINV_1" / "result.json"
    path.write_text(json.dumps(bench_record("typ_3p30V_25C") | {"strikes": 20}))
    strikes = datasheet.read_signoff(folder, [cell])
    with pytest.raises(datasheet.DatasheetError, match="stale"):
        datasheet.write_datasheet(cell, AREA, static_result(corners.POINTS),
                                  liberty.read_liberty(TYPICAL_LIB.read_text()), strikes["HINV_1"],
                                  transfers=TRANSFERS)


def test_bench_load_that_is_not_max_capacitance_fails(tmp_path):
    cell = schematic.load("HINV_1")
    folder = signoff_folder(tmp_path)
    path = folder / "spec" / "seu_hinv_1" / "typ_3p30V_25C" / "HINV_1" / "result.json"
    path.write_text(json.dumps(bench_record("typ_3p30V_25C") | {"loads_f": {"POUT": 2e-14, "NOUT": 4e-14}}))
    strikes = datasheet.read_signoff(folder, [cell])
    with pytest.raises(datasheet.DatasheetError, match="loaded POUT with 0.02 pF"):
        datasheet.write_datasheet(cell, AREA, static_result(corners.POINTS),
                                  liberty.read_liberty(TYPICAL_LIB.read_text()), strikes["HINV_1"],
                                  transfers=TRANSFERS)


# Comparing with the committed copies

COMMITTED = ROOT / "doc" / "datasheets" / "HINV_1.rst"


def changed(text, share):
    """text with its first static-current figure scaled by 1 + share."""
    lines = text.splitlines(keepends=True)
    for number, line in enumerate(lines):
        if line.startswith("``PIN & NIN``"):
            figure = line.split()[3]
            lines[number] = line.replace(figure, f"{float(figure) * (1 + share):.3f}", 1)
            return "".join(lines)
    raise AssertionError("no static-current row")


@pytest.mark.parametrize("share, fails", [(0.02, True), (-0.02, True), (0.005, False)])
def test_committed_datasheet_against_a_copy_with_one_figure_changed(share, fails):
    committed = COMMITTED.read_text()
    found = datasheet.differences(committed, changed(committed, share), "HINV_1.rst")
    assert bool(found) == fails
    if fails:
        assert len(found) == 1 and "committed" in found[0]


def test_a_wider_figure_that_moves_the_table_rules_is_no_text_difference():
    committed = "====  ====\nA     9.99\n====  ====\n"
    fresh = "====  =====\nA     10.01\n====  =====\n"
    assert datasheet.differences(committed, fresh, "X.rst") == []


def test_changed_words_and_lines_are_differences():
    assert datasheet.differences("POUT pulled up\n", "POUT pulled down\n", "X.rst")
    assert datasheet.differences("a 1\nb 2\n", "a 1\n", "X.rst")
    assert datasheet.differences("no upset at 10 fC\n", "3.2 fC\n", "X.rst")


def test_missing_and_extra_datasheets_fail(tmp_path):
    committed, fresh = tmp_path / "committed", tmp_path / "fresh"
    committed.mkdir()
    fresh.mkdir()
    (committed / "HINV_1.rst").write_text("a 1\n")
    (fresh / "HINV_1.rst").write_text("a 1\n")
    assert datasheet.compare(committed, fresh, ["HINV_1"]) == []
    (committed / "HOLD_1.rst").write_text("a 1\n")
    assert any("not built" in line for line in datasheet.compare(committed, fresh, ["HINV_1"]))
    (committed / "HOLD_1.rst").unlink()
    assert any("no datasheet" in line for line in datasheet.compare(committed, fresh, ["HINV_1", "HNOR2_1"]))


# HINV_2 against HINV_1 at twice the load

def test_hinv_2_drives_twice_the_load_of_hinv_1_in_the_same_delay():
    typical = liberty.read_liberty(TYPICAL_LIB.read_text())
    row, column = datasheet.verilog.SPECIFY_POINT
    ratios, loads = datasheet.drive_ratios(typical, schematic.load("HINV_2"), row, column)
    assert loads[column + 1] == pytest.approx(2 * loads[column])
    assert len(ratios) == 4
    for arc, (own, other, ratio) in ratios.items():
        print(arc, " ".join(f"{value:.3f}" for value in own + other + ratio))
        assert all(abs(value - 1) <= 0.10 for value in ratio), arc


def drive_library(own, other, loads="0.002, 0.005, 0.01, 0.02, 0.04"):
    def cell(name, rise, fall):
        table = lambda value: f'values ("1, 1, 1, 1, 1", "1, 1, {value}, {value}, 1") ;'
        return (f"  cell ({name}) {{\n    pin (POUT) {{\n      timing () {{\n        related_pin : \"PIN\" ;\n"
                f"        cell_rise (delay_2x5) {{\n          {table(rise)}\n        }}\n"
                f"        cell_fall (delay_2x5) {{\n          {table(fall)}\n        }}\n      }}\n    }}\n  }}\n")
    return liberty.read_liberty(f'library (l) {{\n  lu_table_template (delay_2x5) {{\n    index_1 ("0.05, 0.25") ;\n'
                                f'    index_2 ("{loads}") ;\n  }}\n' + cell("HINV_2", *own) + cell("HINV_1", *other) + "}\n")


def test_drive_ratio_of_a_hand_made_library():
    # HINV_2 at 20 fF (column 3) over HINV_1 at 10 fF (column 2): 0.44 / 0.40 and 0.30 / 0.60
    found, _ = datasheet.drive_ratios(drive_library((0.44, 0.30), (0.40, 0.60)), schematic.load("HINV_2"), 1, 2)
    own, other, ratio = found["PIN", "POUT"]
    assert ratio == pytest.approx((1.10, 0.50))
    with pytest.raises(datasheet.DatasheetError, match="no load 2 times as large"):
        datasheet.drive_ratios(drive_library((0.44, 0.30), (0.40, 0.60), "0.002, 0.005, 0.01, 0.03, 0.04"),
                               schematic.load("HINV_2"), 1, 2)
    with pytest.raises(datasheet.DatasheetError, match="no delays to set against HINV_1"):
        datasheet.drive_ratios(drive_library((0.44, 0.30), (0.40, 0.60)).one("cell", "HINV_1"),
                               schematic.load("HINV_2"), 1, 2)
    garbled = drive_library((0.44, 0.30), (0.40, 0.60))
    garbled.one("cell", "HINV_1").all("pin")[0].all("timing")[0].all("cell_fall")[0].attributes["values"] = ["1, x"]
    with pytest.raises(datasheet.DatasheetError, match="no delays"):
        datasheet.drive_ratios(garbled, schematic.load("HINV_2"), 1, 2)


# series nodes

def series_record(corner, margins):
    return {"series_levels": [{"net": net, "node": f"x2.{net.lower()}", "state": 1, "margin_v": margin,
                               "smallest_v": 1.0, "largest_v": 1.1, "case": f"x2 {net} pulled up, A1=0 A2=1 B1=1, 10fC"}
                              for net, margin in margins.items()]}


def test_each_series_node_gets_its_least_margin_at_each_corner():
    cell = schematic.load("HOAI21_1")
    names = list(corners.CORNERS)
    results = {names[0]: series_record(names[0], {"PMID": -0.021, "NMID": 0.3}),
               names[1]: series_record(names[1], {"PMID": 0.05, "NMID": 0.25})}
    lines = datasheet.series_lines(cell, names, results)
    rows = {line.split()[0]: line for line in lines if line.startswith(("PMID", "NMID"))}
    assert "-0.021 (x2.pmid" in rows["PMID"] and "0.050 (x2.pmid" in rows["PMID"]
    assert rows["PMID"].index("-0.021") < rows["PMID"].index("0.050")
    assert "0.300 (x2.nmid" in rows["NMID"] and "0.250 (x2.nmid" in rows["NMID"]


@pytest.mark.parametrize("margins", [{"PMID": -0.021}, {"PMID": None, "NMID": 0.3}])
def test_a_series_node_without_its_margin_fails(margins):
    cell = schematic.load("HOAI21_1")
    names = list(corners.CORNERS)
    results = {name: series_record(name, margins) for name in names}
    with pytest.raises(datasheet.DatasheetError, match="gives no least margin"):
        datasheet.series_lines(cell, names, results)


def test_a_cell_without_series_nodes_gets_no_series_section():
    assert datasheet.series_lines(schematic.load("HINV_1"), list(corners.CORNERS), {}) == []


# HMERGE_1

def merge_record(corner, charge=93.8e-15, upsets=0):
    nodes = [{"net": "POUT", "sense": "up", "upsets": 0}, {"net": "NOUT", "sense": "down", "upsets": 0},
             {"net": "Y", "sense": "down", "upsets": 3, "critical_charge_c": charge, "not_upset_c": charge * 0.999,
              "state": "PIN=0", "loaded": False}]
    return {"misses": [], "cell": "HMERGE_1", "corner": corner, "loads_f": {}, "strikes": 60, "loaded_strikes": 0,
            "loaded_upsets": 0, "unrecovered": 0, "propagated": 3, "recovery_margin_v": 0.4,
            "propagation_margin_v": -2.0, "flat_glitch_margin_v": -2.0, "nodes": nodes,
            "plain_band_v": [1.2, 1.69], "load_f": 1e-14, "output_upsets": upsets,
            "output_upset_cases": ["x2 NOUT pulled down, PIN=0, 1pC"] * upsets, "output_critical_charge_c": charge}


def merge_strikes(charge=93.8e-15, upsets=0, row_charge=None):
    rows = {"hmerge_1_output": {"values": {corner: float(upsets) for corner in corners.CORNERS}, "status": "pass"},
            "hmerge_1_strikes": {"values": {corner: 60.0 for corner in corners.CORNERS}, "status": "pass"},
            "hmerge_1_y_critical_charge": {"values": {corner: (row_charge or charge) * 1e15
                                                      for corner in corners.CORNERS},
                                           "status": "fail", "pending": "a listed miss"}}
    return {"rows": rows, "results": {corner: merge_record(corner, charge, upsets) for corner in corners.CORNERS}}


def test_merge_strikes_give_the_driver_and_y_with_a_listed_miss_below_10_pc():
    lines = datasheet.merge_strike_lines(schematic.load("HMERGE_1"), merge_strikes())
    text = "\n".join(lines)
    assert "Y critical charge                             93.8 fC" in text
    assert "driver NOUT pulled down" in text and "HMERGE_1 Y pulled down" in text
    assert "Listed miss: Y is a plain output" in text
    assert "hmerge_1_y_critical_charge fails and is open in signoff/pending" in text


def test_merge_at_the_bar_gets_no_listed_miss_and_an_output_upset_is_named():
    text = "\n".join(datasheet.merge_strike_lines(schematic.load("HMERGE_1"), merge_strikes(10e-12, upsets=1)))
    assert "Listed miss" not in text
    assert "Output upsets at typ_3p30V_25C: x2 NOUT pulled down, PIN=0, 1pC." in text


def test_merge_bench_that_disagrees_with_its_spec_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="hmerge_1_y_critical_charge is 120 at"):
        datasheet.merge_strike_lines(schematic.load("HMERGE_1"), merge_strikes(93.8e-15, row_charge=120e-15))
    strikes = merge_strikes()
    del strikes["results"]["slow_3p00V_125C"]["output_upsets"]
    with pytest.raises(datasheet.DatasheetError, match="no hmerge_1_output value at slow_3p00V_125C"):
        datasheet.merge_strike_lines(schematic.load("HMERGE_1"), strikes)


def test_merge_timing_rows_name_enable_and_disable_arcs():
    typical = liberty.read_liberty(TYPICAL_LIB.read_text())
    cell = schematic.load("HMERGE_1")
    static = merge_static()
    text = datasheet.write_datasheet(cell, AREA, static, typical, merge_strikes(), hardening_for("HMERGE_1"))
    assert re.search(r"(?m)^PIN to Y \(enable\)\s+\d\.\d{3}\s+\d\.\d{3}\s+--\s+--$", text)
    assert re.search(r"(?m)^NIN to Y \(disable\)\s+\d\.\d{3}\s+--\s+--\s+--$", text)
    assert "Supply current of the cell alone, in pA" in text
    assert re.search(r"(?m)^``PIN & NIN``\s+0\.0000\s+0\.0000\s+0\.0000$", text)
    assert "The schematic names Y a plain output" in text


def hardening_for(name):
    record = qa_record()
    record["cells"][name] = {"alone": QA_FIGURES, "pairs": QA_FIGURES, "violations": 0}
    return {"record": record, "rows": {}}


HOLD = [{"output": "Y", "pin": "PIN", "edge": "rise", "held": 1, "window_ns": 10.0, "load_pf": 0.01,
         "step_v": 0.1663, "change_v": -3.12e-05, "droop_bound_v": 3.61e-05},
        {"output": "Y", "pin": "NIN", "edge": "fall", "held": 0, "window_ns": 10.0, "load_pf": 0.01,
         "step_v": -0.5266, "change_v": 0.2251, "droop_bound_v": 1.689}]


def merge_static(hold=HOLD):
    return {"cell": "HMERGE_1", "driver": "HINV_1", "points": [
        {"name": name, "hold": hold,
         "after_edge": [{"when": when, "after_s": [1e-5, 1e-3], "supply_a": [1e-11, 2e-11],
                         "outputs_v": [{"Y": level}, {"Y": level}]}
                        for when, level in (("!PIN & !NIN", 3.3), ("PIN & NIN", 0.0))]}
        for name in corners.POINTS]}


def test_hold_rows_give_step_change_and_bound_in_their_own_units():
    text = "\n".join(datasheet.hold_lines(schematic.load("HMERGE_1"), merge_static()))
    assert re.search(r"(?m)^mos_tt, 3.3 V, 25 C\s+PIN rises\s+high\s+\+166.3 mV\s+-31.2 uV\s+36.1 uV$", text)
    assert re.search(r"(?m)^mos_tt, 3.3 V, 25 C\s+NIN falls\s+low\s+-526.6 mV\s+\+225.1 mV\s+1689 mV$", text)


@pytest.mark.parametrize("hold", [[], [{"pin": "PIN"}]])
def test_missing_or_garbled_hold_figures_fail(hold):
    with pytest.raises(datasheet.DatasheetError, match="hold figures"):
        datasheet.hold_lines(schematic.load("HMERGE_1"), merge_static(hold))
