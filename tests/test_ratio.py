import copy
import json
import shutil
from fractions import Fraction

import pytest

from wolmark import corners, ratio, template
from test_seu import CASES, EXTRACTED, ROOT, built, header, printed, simulate

STACK_WIDTH = 2 * template.pair_for(template.BETA_P).strong_width


# Sizes

@pytest.mark.parametrize("beta", ratio.BETAS, ids=ratio.label)
def test_sizes_keep_the_ratio_and_the_template_bounds(beta):
    pair = ratio.pair_for(beta)
    assert pair.beta == pytest.approx(float(beta), rel=0.02)
    assert pair.weak_width >= template.WEAK_WIDTH_MIN
    assert pair.weak_length <= template.WEAK_LENGTH_MAX
    assert pair.strong_width >= template.DEVICE_WIDTH_MIN
    assert not pair.past_bound
    # the smaller device sits at its least width
    assert min(pair.weak_width, pair.strong_width) == pytest.approx(template.DEVICE_WIDTH_MIN)


def test_floor_points_keep_the_ratio_and_are_marked_past_the_bound():
    found = ratio.floor_points(Fraction(5), Fraction(3))
    assert [sized.n.weak_length for sized in found] == list(ratio.FLOOR_WEAK_LENGTHS)
    assert [sized.past_bound for sized in found] == [False, True, True]
    for sized in found:
        assert sized.p.beta == pytest.approx(5, rel=0.02)
        assert sized.n.beta == pytest.approx(3, rel=0.02)


def test_eight_to_one_stack_overruns_its_network():
    assert ratio.drawable(ratio.pair_for(7))
    assert not ratio.drawable(ratio.pair_for(8))


def test_netlist_carries_every_device_at_its_size():
    sized = ratio.point("beta_n", 4, Fraction(1, 2))
    text = ratio.netlist_text(sized)
    assert ".subckt HINV_1 PIN NIN POUT NOUT VDD VSS" in text
    assert "XM1 POUT PIN VDD VDD sg13_hv_pmos w=0.77u l=0.45u" in text
    assert "XM2 VSS NOUT POUT VDD sg13_hv_pmos w=0.3u l=0.7u" in text
    assert "XM3 VDD POUT NOUT VSS sg13_hv_nmos w=0.935u l=0.7u" in text
    assert "XM4 NOUT NIN VSS VSS sg13_hv_nmos w=0.3u l=0.45u" in text


def test_sized_cells_keep_their_stacks_twice_as_wide():
    p, n = ratio.pair_for(7), ratio.pair_for(4)
    sizes = {part.name: (part.width, part.length)
             for part in ratio.sized_cell(ratio.schematic.load("HNOR2_1"), p, n).devices}
    assert sizes["M1"] == sizes["M2"] == (pytest.approx(2 * p.strong_width), p.strong_length)
    assert sizes["M3"] == (p.weak_width, p.weak_length)
    assert sizes["M4"] == (n.weak_width, n.weak_length)
    assert sizes["M5"] == sizes["M6"] == (n.strong_width, n.strong_length)
    text = ratio.netlist_text(ratio.point("grid", 7, 4))
    for name in ratio.CENTRAL:
        assert f".subckt {name} " in text
    # HNAND2_1's n-stack: 2 x 0.77 um at beta_N = 4
    assert "XM6 NMID NB VSS VSS sg13_hv_nmos w=1.54u l=0.45u" in text


def test_a_device_off_the_template_is_not_sized():
    cell = ratio.schematic.load("HINV_1")
    strong = cell.devices[0]
    odd = ratio.replace(cell, devices=[ratio.replace(strong, width=strong.width * 1.5)] + cell.devices[1:])
    with pytest.raises(ratio.RatioError, match="no whole multiple"):
        ratio.sized_cell(odd, ratio.pair_for(6), ratio.pair_for(4))
    weak = cell.devices[1]
    odd = ratio.replace(cell, devices=[strong, ratio.replace(weak, length=1.4)] + cell.devices[2:])
    with pytest.raises(ratio.RatioError, match="not the weak device"):
        ratio.sized_cell(odd, ratio.pair_for(6), ratio.pair_for(4))


# Transfer figures against a hand reading

def test_noise_margins_against_a_hand_reading_of_one_transfer():
    # A falling transfer in 0.1 V steps: flat at 3.0 V, slope -0.5, slope -2 from 1.0 to 2.0 V,
    # slope -0.5 and flat at 0.6 V. Each step's slope stands at its middle and is interpolated
    # between middles, so it passes -1 a third of the way from 0.95 to 1.05 V (VIL) and two
    # thirds of the way from 1.95 to 2.05 V (VIH). The largest gain is 2.
    inputs = [index / 10 for index in range(31)]
    outputs = []
    for volts in inputs:
        if volts <= 0.6:
            outputs.append(3.0)
        elif volts <= 1.0:
            outputs.append(3.0 - 0.5 * (volts - 0.6))
        elif volts <= 2.0:
            outputs.append(2.8 - 2.0 * (volts - 1.0))
        elif volts <= 2.4:
            outputs.append(0.8 - 0.5 * (volts - 2.0))
        else:
            outputs.append(0.6)
    # the gate it drives: low 0.2 V while the swept input is low, high 3.1 V at the end
    second = [0.2] * 15 + [3.1] * 16
    found = ratio.transfer_figures(inputs, {"POUT": outputs, "NOUT": outputs}, {"POUT": second, "NOUT": second})
    for rail in ("P", "N"):
        assert found[rail]["vil_v"] == pytest.approx(0.95 + 0.1 / 3, abs=1e-9)
        assert found[rail]["vih_v"] == pytest.approx(1.95 + 0.2 / 3, abs=1e-9)
        assert found[rail]["gain"] == pytest.approx(2.0)
        assert found[rail]["nm_low_v"] == pytest.approx(0.95 + 0.1 / 3 - 0.2)
        assert found[rail]["nm_high_v"] == pytest.approx(3.1 - 1.95 - 0.2 / 3)


@pytest.mark.parametrize("order", ["P first", "N first"])
def test_least_margin_over_the_rails_in_either_order(order):
    rails = {"P": {"nm_low_v": 0.42}, "N": {"nm_low_v": 0.31}}
    if order == "N first":
        rails = {"N": rails["N"], "P": rails["P"]}
    assert ratio.least_margin(rails, "nm_low_v") == 0.31


def test_a_rail_without_a_band_has_no_margin():
    assert ratio.least_margin({"P": {"nm_low_v": 0.4}, "N": {"nm_low_v": None}}, "nm_low_v") is None


# Selection

def fake(name, gain=2.0, nm_low=0.5, nm_high=0.5, glitch=0.1, delay=2.0, static=1e-6, past_bound=False, recovery=1.0):
    figures = {"gain": gain, "nm_low_v": nm_low, "nm_high_v": nm_high, "glitch_margin_v": glitch,
               "recovery_ns": recovery, "loaded_recovery_ns": recovery, "series_rest_v": 1.6,
               "rails": {"P": {"vil_v": 1.7}, "N": {"vil_v": 0.5}},
               "glitches": [{"glitch_v": 0.3, "margin_v": glitch}], "pair": {"pair_delay_ns": delay}}
    states = [{"supply_a": [static, static / 2]}, {"supply_a": [static / 10, static / 20]}]
    return {"name": name, "past_bound": past_bound,
            "corners": {corner: copy.deepcopy(figures) for corner in corners.CORNERS},
            "static": {point: copy.deepcopy(states) for point in corners.POINTS}}


@pytest.mark.parametrize("key, value, dropped", [
    ("gain", 1.0, True),
    ("gain", 1.001, False),
    ("nm_low_v", -0.001, True),
    ("nm_low_v", 0.0, False),
    ("nm_high_v", -0.001, True),
    ("nm_high_v", 0.0, False),
    ("glitch_margin_v", -0.001, True),
    ("glitch_margin_v", 0.0, False),
])
@pytest.mark.parametrize("corner", sorted(corners.CORNERS))
def test_a_point_just_past_each_limit_is_dropped(key, value, dropped, corner):
    result = fake("point")
    result["corners"][corner][key] = value
    if key == "glitch_margin_v":
        result["corners"][corner]["glitches"][0]["margin_v"] = value
    assert (ratio.drop_reason(result) is not None) == dropped


def test_the_drops_run_in_the_papers_order():
    result = fake("point", gain=0.9, glitch=-0.2)
    assert ratio.drop_reason(result).startswith("gain")
    result = fake("point", nm_low=None)
    assert ratio.drop_reason(result) == "no logic band at typ_3p30V_25C"


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_pair_delays_choose_the_faster_in_either_order(reverse):
    points = [fake("slow", delay=3.0), fake("fast", delay=2.0)]
    assert ratio.choose(points[::-1] if reverse else points)["name"] == "fast"


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_static_currents_choose_the_lower_in_either_order(reverse):
    points = [fake("hungry", static=2e-6), fake("frugal", static=1e-6)]
    assert ratio.choose(points[::-1] if reverse else points)["name"] == "frugal"


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_margins_leave_the_choice_to_the_merit(reverse):
    points = [fake("wide", glitch=0.3, delay=2.5), fake("narrow", glitch=0.01, delay=2.0)]
    assert ratio.choose(points[::-1] if reverse else points)["name"] == "narrow"


def test_the_merit_weighs_static_current_against_pair_delay():
    # 2 uA at 2 ns against 1 uA at 3 ns: 4 against 3 uA ns
    assert ratio.choose([fake("quick", static=2e-6, delay=2.0), fake("lean", static=1e-6, delay=3.0)])["name"] == "lean"


def test_the_merit_takes_the_worst_state_at_the_fast_cold_point():
    result = fake("point")
    result["static"]["fast_3p60V_m40C"][1]["supply_a"] = [5e-6, 1e-9]
    assert ratio.static_figure(result) == 5e-6


@pytest.mark.parametrize("key", ["recovery_ns", "loaded_recovery_ns"])
@pytest.mark.parametrize("recovery, kept", [(20.0, True), (20.001, False), (None, False)])
@pytest.mark.parametrize("corner", sorted(corners.CORNERS))
def test_a_survivor_must_recover_within_the_window(key, recovery, kept, corner):
    points = [fake("steady", delay=3.0), fake("late", delay=2.0)]
    points[1]["corners"][corner][key] = recovery
    assert ratio.choose(points)["name"] == ("late" if kept else "steady")


@pytest.mark.parametrize("rest, kept", [(1.699, True), (1.7, False), (1.701, False)])
@pytest.mark.parametrize("corner", sorted(corners.CORNERS))
def test_a_p_side_series_node_must_rest_below_vil_p(rest, kept, corner):
    points = [fake("steady", delay=3.0), fake("high rest", delay=2.0)]
    points[1]["corners"][corner]["series_rest_v"] = rest
    assert ratio.choose(points)["name"] == ("high rest" if kept else "steady")
    assert (ratio.shortfall(points[1]) is None) == kept


@pytest.mark.parametrize("changes, wins", [
    ({}, True),
    ({"static": 3e-6}, False),
    ({"glitch": -0.001}, False),
    ({"recovery": 20.001}, False),
])
def test_a_point_past_the_bound_would_win_only_on_a_lesser_merit(changes, wins):
    chosen = fake("chosen", static=2e-6)
    beyond = fake("beyond", past_bound=True, **({"static": 1e-6} | changes))
    assert ratio.would_win(beyond, chosen) == wins
    assert not ratio.would_win(fake("inside", static=1e-6), chosen)


def test_a_point_past_the_bound_is_never_chosen():
    points = [fake("inside", static=2e-6), fake("beyond", static=1e-7, past_bound=True)]
    assert ratio.choose(points)["name"] == "inside"


def test_no_survivor_fails():
    with pytest.raises(ratio.RatioError, match="no point survives"):
        ratio.choose([fake("flat", gain=0.8), fake("noisy", nm_high=-0.1)])


# Hardening first: the grid's choice

def cell_records(unrecovered=0, distance=-0.05, propagated=0):
    """Strike records of the central cells at one corner: unrecovered strikes on HNOR2_1 and its
    PMID standing distance volts out of its band, with HNAND2_1's NMID well inside."""
    return {"cells": {
        "HINV_1": {"strikes": 60, "unrecovered": 0, "propagated": 0, "series": []},
        "HNAND2_1": {"strikes": 108, "unrecovered": 0, "propagated": propagated,
                     "series": [{"net": "NMID", "margin_v": 0.3}]},
        "HNOR2_1": {"strikes": 108, "unrecovered": unrecovered, "propagated": 0,
                    "series": [{"net": "PMID", "margin_v": -distance}]}}}


def strike_set(typ=0, slow=0, distance=-0.05):
    return {"typ_3p30V_25C": cell_records(typ, distance), "slow_3p00V_125C": cell_records(slow, distance)}


def grid_point(name, typ=0, slow=0, distance=-0.05, drawable=True, **figures):
    return fake(name, **figures) | {"drawable": drawable, "strikes": strike_set(typ, slow, distance)}


def in_order(points, reverse):
    return points[::-1] if reverse else points


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_unrecovered_counts_extract_the_fewest_in_either_order(reverse):
    points = [grid_point("more", typ=2, slow=3, static=1e-7), grid_point("fewer", typ=2, slow=2, static=2e-6)]
    assert [result["name"] for result in ratio.to_extract(in_order(points, reverse))] == ["fewer"]


@pytest.mark.parametrize("reverse", [False, True])
def test_every_point_tied_at_the_fewest_is_extracted(reverse):
    points = [grid_point("a", typ=1, slow=2), grid_point("b", typ=2, slow=1), grid_point("c", typ=2, slow=2)]
    assert sorted(result["name"] for result in ratio.to_extract(in_order(points, reverse))) == ["a", "b"]


def test_a_tied_point_that_needs_a_folded_stack_is_not_extracted():
    points = [grid_point("folded", drawable=False), grid_point("flat", slow=1), grid_point("drawn")]
    assert [result["name"] for result in ratio.to_extract(points)] == ["drawn"]
    with pytest.raises(ratio.RatioError, match="folded stack"):
        ratio.to_extract([grid_point("folded", drawable=False), grid_point("flat", slow=1)])


def test_the_table_marks_every_point_that_needs_a_folded_stack():
    grid = [grid_point("folded", drawable=False), grid_point("folded and flat", drawable=False, gain=0.9),
            grid_point("drawn")]
    chosen = grid[2]
    assert ratio.outcome(grid[0], chosen, grid) == ("needs a folded stack; tied at the fewest (0) on the schematic, "
                                                    "not extracted")
    assert ratio.outcome(grid[1], chosen, grid).startswith("needs a folded stack; dropped: gain 0.900")
    assert ratio.outcome(grid[2], chosen, grid) == "tied at the fewest (0) on the schematic; extracted and chosen"


def test_a_point_dropped_or_short_of_the_conditions_is_never_extracted():
    points = [grid_point("flat", gain=0.9), grid_point("late", recovery=20.001, slow=0), grid_point("kept", slow=4)]
    assert [result["name"] for result in ratio.to_extract(points)] == ["kept"]
    with pytest.raises(ratio.RatioError, match="no point of the grid"):
        ratio.to_extract(points[:2])


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_extracted_counts_choose_the_fewer_in_either_order(reverse):
    # both tie on the schematic, where "quick" also has the lesser merit; extraction decides
    points = [grid_point("quick", delay=2.0), grid_point("hard", delay=3.0)]
    extracted = {"quick": strike_set(2, 3), "hard": strike_set(2, 2)}
    assert ratio.choose_extracted(in_order(points, reverse), extracted)["name"] == "hard"


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_counts_choose_the_lesser_series_distance_in_either_order(reverse):
    points = [grid_point("quick", delay=2.0), grid_point("close", delay=3.0)]
    extracted = {"quick": strike_set(2, 2, distance=0.031), "close": strike_set(2, 2, distance=0.030)}
    assert ratio.choose_extracted(in_order(points, reverse), extracted)["name"] == "close"


@pytest.mark.parametrize("reverse", [False, True])
def test_a_series_node_inside_its_band_beats_one_just_out(reverse):
    points = [grid_point("out"), grid_point("in")]
    extracted = {"out": strike_set(0, 0, distance=0.001), "in": strike_set(0, 0, distance=-0.001)}
    assert ratio.choose_extracted(in_order(points, reverse), extracted)["name"] == "in"
    assert ratio.series_distance(extracted["out"], "out") == pytest.approx(0.001)


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_counts_and_distances_fall_through_to_the_merit(reverse):
    points = [grid_point("slow", delay=3.1), grid_point("fast", delay=2.9)]
    extracted = {"slow": strike_set(2, 2, distance=0.03), "fast": strike_set(2, 2, distance=0.03)}
    assert ratio.choose_extracted(in_order(points, reverse), extracted)["name"] == "fast"


def test_the_series_distance_is_the_worst_node_at_either_corner():
    strikes = strike_set(0, 0, distance=0.02)
    strikes["slow_3p00V_125C"]["cells"]["HNAND2_1"]["series"][0]["margin_v"] = -0.045
    assert ratio.series_distance(strikes, "point") == pytest.approx(0.045)
    assert ratio.unrecovered(strike_set(3, 4), "point") == 7


def garble(strikes, change):
    found = copy.deepcopy(strikes)
    change(found)
    return found


GARBLED = {
    "no corner": lambda found: found.pop("slow_3p00V_125C"),
    "no cell": lambda found: found["typ_3p30V_25C"]["cells"].pop("HNOR2_1"),
    "count as text": lambda found: found["typ_3p30V_25C"]["cells"]["HNOR2_1"].update(unrecovered="2"),
    "count missing": lambda found: found["typ_3p30V_25C"]["cells"]["HINV_1"].pop("unrecovered"),
    "negative count": lambda found: found["slow_3p00V_125C"]["cells"]["HINV_1"].update(propagated=-1),
    "more misses than strikes": lambda found: found["slow_3p00V_125C"]["cells"]["HINV_1"].update(unrecovered=61),
    "no series levels": lambda found: found["slow_3p00V_125C"]["cells"]["HNOR2_1"].pop("series"),
    "series margin missing": lambda found: found["slow_3p00V_125C"]["cells"]["HNOR2_1"]["series"][0].update(
        margin_v=None),
}


@pytest.mark.parametrize("change", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_strike_records_fail_and_never_count_as_none(change):
    points = [grid_point("good", slow=1), grid_point("bad")]
    points[1]["strikes"] = garble(points[1]["strikes"], change)
    with pytest.raises(ratio.RatioError):
        ratio.to_extract(points)
    extracted = {"good": strike_set(1, 1), "bad": garble(strike_set(0, 0), change)}
    with pytest.raises(ratio.RatioError):
        ratio.choose_extracted([grid_point("good"), grid_point("bad")], extracted)


def test_a_point_without_extracted_records_fails():
    with pytest.raises(ratio.RatioError, match="no extracted strike records"):
        ratio.choose_extracted([grid_point("a"), grid_point("b")], {"a": strike_set()})


def bench_result(cell, corner, unrecovered=0):
    record = cell_records(unrecovered)["cells"][cell]
    return {"generator": "wolmark.seu", "cell": cell, "corner": corner, "strikes": record["strikes"],
            "unrecovered": record["unrecovered"], "propagated": record["propagated"],
            "series_levels": record["series"]}


def write_bench_results(folder, change=None):
    for corner in corners.CORNERS:
        (folder / corner).mkdir(parents=True, exist_ok=True)
        for cell in ratio.CENTRAL:
            found = bench_result(cell, corner, 2 if cell == "HNOR2_1" else 0)
            (folder / corner / f"{cell}.json").write_text(json.dumps(found))
    if change:
        change(folder)


def test_extracted_results_are_read_from_each_bench(tmp_path):
    write_bench_results(tmp_path)
    found = ratio.read_extracted(tmp_path)
    assert ratio.unrecovered(found, "point") == 4
    # PMID 50 mV inside its band
    assert ratio.series_distance(found, "point") == pytest.approx(-0.05)


BROKEN_RESULTS = {
    "missing": lambda folder: (folder / "slow_3p00V_125C" / "HNOR2_1.json").unlink(),
    "not json": lambda folder: (folder / "typ_3p30V_25C" / "HINV_1.json").write_text("unrecovered = 0\n"),
    "another cell": lambda folder: (folder / "typ_3p30V_25C" / "HINV_1.json").write_text(
        json.dumps(bench_result("HNAND2_1", "typ_3p30V_25C"))),
    "another corner": lambda folder: (folder / "typ_3p30V_25C" / "HNOR2_1.json").write_text(
        json.dumps(bench_result("HNOR2_1", "slow_3p00V_125C"))),
    "no count": lambda folder: (folder / "typ_3p30V_25C" / "HNOR2_1.json").write_text(
        json.dumps({key: value for key, value in bench_result("HNOR2_1", "typ_3p30V_25C").items()
                    if key != "unrecovered"})),
    "no series levels": lambda folder: (folder / "typ_3p30V_25C" / "HNOR2_1.json").write_text(
        json.dumps({key: value for key, value in bench_result("HNOR2_1", "typ_3p30V_25C").items()
                    if key != "series_levels"})),
}


@pytest.mark.parametrize("change", BROKEN_RESULTS.values(), ids=BROKEN_RESULTS.keys())
def test_a_missing_or_garbled_bench_result_fails(tmp_path, change):
    write_bench_results(tmp_path, change)
    with pytest.raises(ratio.RatioError):
        ratio.read_extracted(tmp_path)


# Reading ngspice

def write_table(path, header, rows):
    path.write_text("\n".join(" ".join(str(word) for word in row) for row in [header] + rows) + "\n")


def test_a_table_is_read_by_name(tmp_path):
    write_table(tmp_path / "t.txt", ["v-sweep", "v(a)", "v(b)"], [[0, 1, 2], [0.1, 1.5, 2.5], [0.2, 2, 3]])
    scale, columns = ratio.read_table(tmp_path / "t.txt", "v-sweep", ["v(a)", "v(b)"])
    assert scale == [0, 0.1, 0.2]
    assert columns["v(b)"] == [2, 2.5, 3]


@pytest.mark.parametrize("header, rows, message", [
    (["v-sweep", "v(a)"], [[0, 1], [0.1, 1], [0.2, 1]], "header"),
    (["v-sweep", "v(a)", "v(b)"], [[0, 1, 2], [0.1, "nan", 2], [0.2, 1, 2]], "garbled"),
    (["v-sweep", "v(a)", "v(b)"], [[0, 1, 2], [0.1, 1], [0.2, 1, 2]], "garbled"),
    (["v-sweep", "v(a)", "v(b)"], [[0, 1, 2], [0.1, 1, 2]], "2 points"),
    (["v-sweep", "v(a)", "v(b)"], [[0, 1, 2], [0.2, 1, 2], [0.1, 1, 2]], "does not rise"),
])
def test_a_garbled_sweep_output_fails(tmp_path, header, rows, message):
    write_table(tmp_path / "t.txt", header, rows)
    with pytest.raises(ratio.RatioError, match=message):
        ratio.read_table(tmp_path / "t.txt", "v-sweep", ["v(a)", "v(b)"])


def test_a_missing_sweep_output_fails(tmp_path):
    with pytest.raises(ratio.RatioError, match="wrote no data"):
        ratio.read_table(tmp_path / "transfer.txt", "v-sweep", ["v(a)"])


def test_a_missing_case_output_fails(tmp_path):
    chain = ratio.seu.Chain(ratio.schematic.load("HINV_1"))
    cases = ratio.strike_cases(chain)
    sweep = [index * 0.1 for index in range(34)]
    falling = [3.3 - min(3.3, max(0.0, 3 * (volts - 1.1))) for volts in sweep]
    rising = [3.3 - value for value in falling]
    write_table(tmp_path / "transfer.txt", ["v-sweep", *ratio.TRANSFER],
                [[volts, fall, fall, rise, rise, 1.6] for volts, fall, rise in zip(sweep, falling, rising)])
    with pytest.raises(ratio.RatioError, match="case0.txt: ngspice wrote no data"):
        ratio.chain_figures(chain, cases, tmp_path)


def test_bench_fails_without_its_netlist(tmp_path, capsys):
    path = header(tmp_path, "typ_3p30V_25C")
    assert ratio.main(["bench", "--header", str(path), "--netlist", str(tmp_path / "none.spice"),
                       "--out", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


# Against second simulations, on the extracted HINV_1 at typ_3p30V_25C

@pytest.fixture(scope="module")
def typical_chain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ratio_chain")
    netlist = built(EXTRACTED / "HINV_1.spice")
    figures = ratio.run_chain(header(folder, "typ_3p30V_25C"), netlist, folder / "chain", STACK_WIDTH)
    return folder, netlist, figures


def test_gain_against_an_ac_run_at_the_same_bias(typical_chain):
    folder, netlist, figures = typical_chain
    for rail, net in (("P", "g1_pout"), ("N", "g1_nout")):
        bias = figures["rails"][rail]["gain_at_v"]
        deck = "\n".join([
            "* small-signal gain of the first gate at one bias",
            '.include "header.spice"', f'.include "{netlist}"', f".options {ratio.OPTIONS}",
            "vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vlead lead 0 dc {bias} ac 1",
            "x1 lead lead g1_pout g1_nout vdd vss HINV_1", "x2 g1_pout g1_nout g2_pout g2_nout vdd vss HINV_1",
            ".control", "set num_threads=1", "ac lin 1 1k 1k", f"let gain = mag(v({net}))", "print gain",
            "quit", ".endc", ".end"]) + "\n"
        found = printed(simulate(folder, deck), "gain")
        print(f"{rail}: {figures['rails'][rail]['gain']:.4f} from the sweep against {found:.4f} from ac at {bias:.3f} V")
        assert figures["rails"][rail]["gain"] == pytest.approx(found, rel=0.02)


def hand_run(folder, netlist, case, params=""):
    """Log of a deck of tests/cases on the netlist, with a parameter file where it reads one."""
    shutil.copy(netlist, folder / "HINV_1.spice")
    if params:
        name, text = params
        (folder / name).write_text(text)
    return simulate(folder, (CASES / case).read_text())


def test_glitch_against_a_second_simulation(typical_chain):
    folder, netlist, figures = typical_chain
    log = hand_run(folder, netlist, "hinv_1_glitch.sp")
    hand = printed(log, "peak") - printed(log, "before")
    found = next(entry for entry in figures["glitches"]
                 if entry["node"] == "NOUT" and entry["state"] == 0 and entry["next"] == "g3_nout")
    print(f"glitch {found['glitch_v']:.4f} V against {hand:.4f} V")
    assert found["glitch_v"] == pytest.approx(hand, rel=0.03)


def test_recovery_time_against_a_second_simulation(typical_chain):
    folder, netlist, figures = typical_chain
    log = hand_run(folder, netlist, "hinv_1_recovery.sp",
                   ("bands.spice", f".param vilp={figures['rails']['P']['vil_v']:.6f}\n"))
    # the strike ends 2 ns + 10 ns + two 50 ps edges after the start
    hand = printed(log, "back") * 1e9 - 12.1
    found = next(entry for entry in figures["recoveries"] if entry["node"] == "POUT" and entry["state"] == 1)
    print(f"recovery {found['recovery_ns']:.4f} ns against {hand:.4f} ns")
    assert found["recovery_ns"] == pytest.approx(hand, rel=0.1)


def test_series_rest_against_a_second_simulation(typical_chain):
    folder, netlist, figures = typical_chain
    log = hand_run(folder, netlist, "hinv_1_series_rest.sp", ("stack.spice", f".param width={STACK_WIDTH:.4g}u\n"))
    hand = printed(log, "v\\(mid\\)")
    print(f"series rest {figures['series_rest_v']:.4f} V against {hand:.4f} V")
    assert figures["series_rest_v"] == pytest.approx(hand, abs=0.01)


def test_static_current_against_a_second_simulation(typical_chain, tmp_path):
    _, netlist, _ = typical_chain
    found = ratio.run_static(netlist, "fast_3p60V_m40C", tmp_path / "study")
    high = next(state for state in found if state["when"] == "PIN & NIN")

    cold = corners.POINTS["fast_3p60V_m40C"]
    header_text = "\n".join(corners.header_lines(cold)) + "\n"
    hand = -printed(hand_run(tmp_path, netlist, "hinv_1_static.sp", ("header.spice", header_text)), "supply_10us")
    print(f"10 us: {high['supply_a'][0] * 1e6:.3f} against {hand * 1e6:.3f} uA")
    assert high["supply_a"][0] == pytest.approx(hand, rel=0.03)


def test_pair_delay_against_a_second_simulation(typical_chain, tmp_path):
    folder, netlist, figures = typical_chain
    corner = corners.CORNERS["typ_3p30V_25C"]
    found = ratio.run_pair("extracted HINV_1", corner, netlist, figures["rails"], tmp_path / "study")

    middles = found["middles_v"]
    log = hand_run(folder, netlist, "hinv_1_pair_fo4.sp",
                   ("middles.spice", f".param midp={middles['P']:.6f} midn={middles['N']:.6f}\n"))
    for key, name in (("P_rise", "p_rise"), ("N_rise", "n_rise"), ("P_fall", "p_fall"), ("N_fall", "n_fall")):
        hand = printed(log, name) * 1e9
        print(f"{key}: {found['delays_ns'][key]:.4f} ns against {hand:.4f} ns")
        assert found["delays_ns"][key] == pytest.approx(hand, rel=0.03)


# The committed study

def test_committed_table_chooses_the_template_ratios():
    text = (ROOT / "doc" / "ratio_study_table.rst").read_text()
    assert text.startswith(".. Generated by wolmark.ratio")
    chosen = [line.split() for line in text.splitlines() if line.rstrip().endswith("; extracted and chosen")]
    assert chosen, "the committed table has no chosen row"
    assert {(Fraction(row[0]), Fraction(row[1])) for row in chosen} == {(Fraction(template.BETA_P), Fraction(template.BETA_N))}


# two-high stacks, which are twice as wide so that they keep the ratio
STACKED = {("HNAND2_1", "nmos"), ("HNOR2_1", "pmos")}


@pytest.mark.parametrize("name", ["HINV_1", "HNAND2_1", "HNOR2_1"])
def test_cells_are_drawn_at_the_template_ratios(name):
    cell = ratio.schematic.load(name)
    for kind, beta in (("pmos", template.BETA_P), ("nmos", template.BETA_N)):
        [weak] = [device for device in cell.devices if device.kind == kind and device.role == "weak"]
        series = 2 if (name, kind) in STACKED else 1
        for device in cell.devices:
            if device.kind == kind and device.role == "strong":
                drawn = (device.width / series / device.length) / (weak.width / weak.length)
                assert drawn == pytest.approx(beta, rel=0.02), device.name
