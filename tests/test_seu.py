import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wolmark import corners, schematic, seu, spice
from wolmark.views import verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"


def built(path):
    assert path.is_file(), f"{path} is missing: run make all first"
    return path


def header(folder, corner):
    point = corners.CORNERS[corner]
    path = folder / "header.spice"
    path.write_text("\n".join(corners.header_lines(point)) + "\n")
    return path


def simulate(folder, deck):
    (folder / "deck.sp").write_text(deck)
    shutil.copy(corners.spiceinit(), folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}, timeout=600)
    return done.stdout + done.stderr


def library_band(corner):
    return seu.liberty_band(ROOT / "lib" / f"wolmark_{corner}.lib")


def printed(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    assert match, f"ngspice printed no {name}:\n{log[-2000:]}"
    return float(match.group(1))


# Logic of the chain

@pytest.mark.parametrize("name, strikes, targets", [
    ("HINV_1", 20, [("POUT", "up"), ("NOUT", "down")]),
    ("HNAND2_1", 60, [("POUT", "up"), ("NOUT", "down"), ("NMID", "down")]),
    ("HNOR2_1", 60, [("POUT", "up"), ("NOUT", "down"), ("PMID", "up")]),
])
def test_every_node_in_every_state_gets_every_strike(name, strikes, targets):
    chain = seu.Chain(schematic.load(name))
    assert [(target.net, target.sense) for target in chain.targets] == targets
    assert len(chain.cases()) == strikes


def test_series_node_states_of_the_nand_stack():
    cell = schematic.load("HNAND2_1")
    state = {(1, 1): 0, (0, 1): 0, (1, 0): 1, (0, 0): None}
    for (a, b), expected in state.items():
        pins = {"PA": a, "NA": a, "PB": b, "NB": b}
        assert seu.series_state(cell, "NMID", pins) == expected, (a, b)


def test_chain_expects_the_gate_function_at_each_stage():
    chain = seu.Chain(schematic.load("HNOR2_1"))
    assert chain.side == (0,)
    found = chain.expected((0, 1))
    assert (found["g1_pout"], found["g2_pout"], found["g3_pout"]) == (0, 0, 1)
    assert found["x2.pmid"] == 0
    assert found["x3.pmid"] == 1


def test_strike_that_pushes_a_node_away_from_its_level_gets_short_steps():
    chain = seu.Chain(schematic.load("HINV_1"))
    pout, nout = chain.targets
    assert chain.pushes((1,), pout) and not chain.pushes((0,), pout)
    assert chain.pushes((0,), nout) and not chain.pushes((1,), nout)
    exp, flat = seu.STRIKES[0], seu.STRIKES[-1]
    assert seu.step_for(exp, True) < seu.step_for(flat, True) < seu.step_for(exp, False)


# HSPLIT_1's chain

def test_split_chain_strikes_both_outputs_in_both_states():
    chain = seu.chain_for(schematic.load("HSPLIT_1"), {"POUT": 40e-15, "NOUT": 40e-15})
    assert isinstance(chain, seu.SplitChain) and chain.follower.name == "HINV_1"
    assert [(target.node, target.sense) for target in chain.targets] == [("g2_pout", "up"), ("g2_nout", "down")]
    assert chain.states == [(0,), (1,)]
    assert len(chain.cases()) == 2 * 2 * len(seu.STRIKES) + 2 * 2 * 4


def test_split_chain_judges_propagation_one_stage_after_the_struck_gate():
    chain = seu.chain_for(schematic.load("HSPLIT_1"))
    assert [name for name, _ in chain.judged()] == ["g2_pout", "g2_nout", "g3_pout", "g3_nout", "g4_pout", "g4_nout"]
    runs = {measure.node for measure in chain.measures(seu.STRIKES[0]) if measure.window == "run"}
    assert runs == {"g3_pout", "g3_nout"}
    assert chain.expected((1,)) == {"g2_pout": 0, "g2_nout": 0, "g3_pout": 1, "g3_nout": 1, "g4_pout": 0, "g4_nout": 0}
    assert chain.expected((0,))["g3_pout"] == 0
    bands = chain.bands(BAND_TYP)
    assert bands["g2_pout"] is BAND_TYP["P"] and bands["g4_nout"] is BAND_TYP["N"]


def test_split_chain_deck_drives_a_through_an_inverter():
    chain = seu.chain_for(schematic.load("HSPLIT_1"))
    lines = chain.circuit("header.spice", "cells.spice", 3.3)
    assert seu.DRIVER_P in lines and seu.DRIVER_N in lines
    assert "x2 a g2_pout g2_nout vdd vss HSPLIT_1" in lines
    assert "x3 g2_pout g2_nout g3_pout g3_nout vdd vss HINV_1" in lines
    assert "x5 g4_pout g4_nout g5_pout g5_nout vdd vss HINV_1" in lines
    # A high needs the driver's input low, and A low needs it high
    assert chain.drive_lines((1,), 3.3) == ["alter vlead = 0"]
    assert chain.drive_lines((0,), 3.3) == ["alter vlead = 3.3"]


def test_only_a_one_input_full_swing_cell_heads_a_split_chain():
    assert seu.full_swing_input(schematic.load("HSPLIT_1")) == "A"
    assert seu.full_swing_input(schematic.load("HINV_1")) is None
    assert type(seu.chain_for(schematic.load("HINV_2"))) is seu.Chain
    with pytest.raises(seu.StrikeError, match="does not enter a dual-rail path"):
        seu.SplitChain(schematic.load("HINV_1"), schematic.load("HINV_1"))
    with pytest.raises(seu.StrikeError, match="no one-pair receiver"):
        seu.SplitChain(schematic.load("HSPLIT_1"), schematic.load("HNAND2_1"))


def test_split_chain_holds_its_levels_before_the_strike(tmp_path):
    # a swapped driver sense would put every judged node in the other band before the strike
    netlist = tmp_path / "cells.spice"
    netlist.write_text(built(EXTRACTED / "HSPLIT_1.spice").read_text() + built(EXTRACTED / "HINV_1.spice").read_text())
    corner = "typ_3p30V_25C"
    chain = seu.chain_for(schematic.load("HSPLIT_1"))
    cases = [seu.Case(bits, chain.targets[1], seu.STRIKES[0]) for bits in chain.states]
    circuit = chain.circuit(header(tmp_path, corner), netlist, 3.3)
    values, _ = seu.simulate_cases(chain, circuit, cases, tmp_path, "split", 3.3)
    bands = chain.bands(library_band(corner))
    for outcome in seu.assess(chain, cases, values, bands):
        assert not seu.failures(outcome.before), outcome.before
        assert not seu.failures(outcome.after), outcome.after


# HMERGE_1's chain

def test_merge_chain_strikes_the_driver_and_the_merge():
    chain = seu.chain_for(schematic.load("HMERGE_1"))
    assert isinstance(chain, seu.MergeChain) and chain.driver.name == "HINV_1"
    assert [(target.node, target.sense) for target in chain.targets] == [
        ("g2_pout", "up"), ("g2_nout", "down"), ("g3_y", "down"), ("g3_y", "up"), ("x3.pmid", "up"),
        ("x3.nmid", "down")]
    assert [chain.place(target) for target in chain.targets] == ["x2 POUT", "x2 NOUT", "x3 Y", "x3 Y", "x3 PMID",
                                                                 "x3 NMID"]
    # no loaded repeats: the load on Y is fixed
    assert len(chain.cases()) == 2 * 6 * len(seu.STRIKES)


def test_merge_chain_expects_y_as_the_complement_of_its_pair():
    chain = seu.chain_for(schematic.load("HMERGE_1"))
    assert chain.expected((1,)) == {"g1_pout": 0, "g1_nout": 0, "g2_pout": 1, "g2_nout": 1, "g3_y": 0}
    assert chain.expected((0,))["g3_y"] == 1
    assert chain.drive_lines((1,), 3.3) == ["alter vlead = 3.3"]
    bands = chain.bands({**BAND_TYP, "plain": BAND})
    assert bands["g3_y"] is BAND and bands["g2_pout"] is BAND_TYP["P"] and bands["g1_nout"] is BAND_TYP["N"]
    runs = {measure.node for measure in chain.measures(seu.STRIKES[0]) if measure.window == "run"}
    assert runs == {"g3_y"}


def test_merge_chain_pushes_follow_each_node_state():
    chain = seu.chain_for(schematic.load("HMERGE_1"))
    pout, nout, y_down, y_up, pmid, nmid = chain.targets
    # Y high with the pair low, so pulling it down pushes it
    assert chain.pushes((0,), y_down) and not chain.pushes((0,), y_up)
    assert chain.pushes((1,), y_up) and not chain.pushes((1,), y_down)
    # PMID sits at VDD with the pair low, and floats with the pair high
    assert not chain.pushes((0,), pmid) and chain.pushes((1,), pmid)
    assert not chain.pushes((1,), nmid) and chain.pushes((0,), nmid)


def test_merge_chain_deck_loads_y_and_sweeps_the_plain_stand_in():
    chain = seu.chain_for(schematic.load("HMERGE_1"))
    lines = chain.circuit("header.spice", "cells.spice", 3.3)
    assert "x1 lead lead g1_pout g1_nout vdd vss HINV_1" in lines
    assert "x2 g1_pout g1_nout g2_pout g2_nout vdd vss HINV_1" in lines
    assert "x3 g2_pout g2_nout g3_y vdd vss HMERGE_1" in lines
    assert "cload_y g3_y 0 1e-14" in lines
    assert f"xplain plain_in plain_out vdd vss {seu.PLAIN_STAND_IN_CELL}" in lines
    assert any(str(seu.PLAIN_STAND_IN) in line for line in lines)


def test_only_a_pair_into_one_plain_output_makes_a_merge_chain():
    assert seu.merge_output(schematic.load("HMERGE_1")) == "Y"
    assert seu.merge_output(schematic.load("HINV_1")) is None
    assert seu.merge_output(schematic.load("HSPLIT_1")) is None
    with pytest.raises(seu.StrikeError, match="does not merge one input pair"):
        seu.MergeChain(schematic.load("HINV_1"), schematic.load("HINV_1"))
    with pytest.raises(seu.StrikeError, match="no one-pair receiver"):
        seu.MergeChain(schematic.load("HMERGE_1"), schematic.load("HNAND2_1"))


def merge_levels(bit):
    high, low = {"g1_pout": 1.0, "g1_nout": 0.0}, {"g2_pout": 3.3, "g2_nout": 2.6}
    return {**high, **low, "g3_y": 0.0} if bit else {**high, **low, "g3_y": 3.3}


@pytest.mark.parametrize("dip, upset", [(1.402, False), (1.398, True)])
def test_an_output_upset_is_y_just_past_the_plain_band_under_a_driver_strike(dip, upset):
    chain = seu.chain_for(schematic.load("HMERGE_1"))
    case = next(case for case in chain.cases() if case.bits == (0,) and case.target.node == "g2_nout")
    values = {}
    for measure in chain.measures(case.strike):
        level = {"g1_pout": 3.3, "g1_nout": 2.6, "g2_pout": 1.0, "g2_nout": 0.0, "g3_y": 3.3}[measure.node]
        if measure.node == "g3_y" and measure.window == "run" and measure.kind == "min":
            level = dip
        values[measure.name] = level
    outcomes = seu.assess(chain, [case], [values], chain.bands({**BAND_TYP, "plain": BAND}))
    assert [outcome.number for outcome in chain.output_upsets(outcomes)] == ([0] if upset else [])
    # a strike on the merge's own output is no output upset, whatever it does to Y
    own = seu.Case(case.bits, chain.targets[3], case.strike)
    outcomes = seu.assess(chain, [own], [values], chain.bands({**BAND_TYP, "plain": BAND}))
    assert chain.output_upsets(outcomes) == []
    assert outcomes[0].propagated == upset


def test_plain_band_of_a_transfer_without_gain_fails():
    sweep = [0.1 * step for step in range(34)]
    with pytest.raises(seu.StrikeError, match="plain inverter"):
        seu.plain_band(sweep, [3.3 - 0.5 * value for value in sweep])
    band = seu.plain_band(sweep, [3.3 if value < 1.4 else 0.0 if value > 1.8 else 3.3 - 8.25 * (value - 1.4)
                                  for value in sweep])
    assert 1.3 < band.low < band.high < 1.9


def test_the_output_charge_is_the_least_over_y_in_either_order():
    chain = seu.chain_for(schematic.load("HMERGE_1"))
    keys = {target.key: target for target in chain.targets}
    for first, second in ((90e-15, 120e-15), (120e-15, 90e-15)):
        charges = {key: None for key in keys}
        charges["y_down"], charges["y_up"] = (first, "a"), (second, "b")
        charges["pmid_up"] = (10e-15, "c")
        assert seu.output_charge(chain, {"charges": charges}) == 90e-15
    assert seu.output_charge(chain, {"charges": {key: None for key in keys}}) is None


def test_a_y_that_no_strike_upsets_prints_the_largest_charge_as_a_lower_bound():
    chain = seu.chain_for(schematic.load("HMERGE_1"))
    result = {"rails": {}, "outcomes": [], "seconds": 1.0, "bisections": {},
              "charges": {target.key: None for target in chain.targets}}
    lines = seu.report_lines(chain, result)
    assert "y_qcrit_fc = 1e+04" in lines
    assert any(line.startswith("no upset of Y up to 1e+04fC") for line in lines)
    target = next(target for target in chain.targets if target.key == "y_up")
    group = ((1,), target, False)
    result |= {"groups": {group: 100e-15}, "bisections": {group: seu.Bisection(84.9e-15, 85e-15)}}
    result["charges"]["y_up"] = (85e-15, group)
    assert "y_qcrit_fc = 85" in seu.report_lines(chain, result)


def test_merge_bench_against_a_second_reading_of_y(tmp_path):
    # Y's strike on the extracted cell, read once by the bench and once by a deck's own measure
    netlist = tmp_path / "cells.spice"
    netlist.write_text(built(EXTRACTED / "HMERGE_1.spice").read_text() + built(EXTRACTED / "HINV_1.spice").read_text())
    corner = "typ_3p30V_25C"
    chain = seu.chain_for(schematic.load("HMERGE_1"))
    target = next(target for target in chain.targets if target.key == "y_down")
    case = seu.Case((0,), target, seu.exp_strike(100e-15))
    circuit = chain.circuit(header(tmp_path, corner), netlist, 3.3)
    values, _ = seu.simulate_cases(chain, circuit, [case], tmp_path, "merge", 3.3)
    lowest = values[0][seu.measure_name("g3_y", "run", "min")]
    deck = "\n".join(circuit + [".control", "set num_threads=1"] + chain.case_lines(0, case, 0.1, 3.3)[:-len(
        chain.measures(case.strike))] + ["meas tran dip min v(g3_y) from=2n to=4n", "quit", ".endc", ".end"]) + "\n"
    log = simulate(tmp_path, deck)
    assert printed(log, "dip") == pytest.approx(lowest, abs=0.01)
    # 100 fC on 10 fF and Y's own capacitance, less what the p-stack returns, moves Y about 1.5 to 3 V
    assert 0.3 < lowest < 1.8


# Judge

BAND = seu.Band(0.53, 1.40)
BAND_TYP = {"P": seu.Band(1.83, 2.80), "N": seu.Band(0.51, 1.46)}


@pytest.mark.parametrize("state, window, fails", [
    (0, (0.0, 0.529), False),
    (0, (0.0, 0.531), True),
    (1, (1.401, 2.6), False),
    (1, (1.399, 2.6), True),
])
def test_node_just_inside_and_just_outside_its_band(state, window, fails):
    verdicts = seu.judge({"node": window}, {"node": state}, {"node": BAND})
    assert bool(seu.failures(verdicts)) == fails
    assert abs(verdicts[0].margin) == pytest.approx(0.001, abs=1e-9)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_judge_puts_the_worst_node_first_in_either_order(order):
    windows = {"a": (0.0, 0.60), "b": (0.0, 0.70)}
    verdicts = seu.judge({name: windows[name] for name in order}, {"a": 0, "b": 0}, {"a": BAND, "b": BAND})
    assert [verdict.node for verdict in verdicts] == ["b", "a"]
    assert verdicts[0].margin == pytest.approx(-0.17)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_judge_puts_the_least_margin_first_when_all_pass(order):
    windows = {"a": (1.9, 2.6), "b": (1.5, 2.6)}
    verdicts = seu.judge({name: windows[name] for name in order}, {"a": 1, "b": 1}, {"a": BAND, "b": BAND})
    assert [verdict.node for verdict in verdicts] == ["b", "a"]
    assert not seu.failures(verdicts)


def test_floating_node_between_the_bands_fails():
    verdicts = seu.judge({"mid": (0.8, 0.9)}, {"mid": None}, {"mid": BAND})
    assert seu.failures(verdicts) and verdicts[0].state is None


def test_node_of_a_rail_without_a_band_fails():
    verdicts = seu.judge({"pout": (1.0, 1.0)}, {"pout": 0}, {"pout": None})
    assert verdicts[0].margin == -math.inf


def fake_values(chain, strike, levels, after=None):
    """Measures of one case with every node flat at its level, and some moved after the strike."""
    values = {}
    for measure in chain.measures(strike):
        level = levels[measure.node]
        if measure.window == "after" and after and measure.node in after:
            level = after[measure.node]
        values[measure.name] = level
    return values


def test_assess_finds_a_node_left_outside_its_band():
    chain = seu.Chain(schematic.load("HINV_1"))
    case = chain.cases()[7]
    strike = case.strike
    rails = {"P": seu.Band(1.84, 2.77), "N": seu.Band(0.54, 1.45)}
    levels = {"g1_pout": 1.0, "g1_nout": 0.0, "g2_pout": 3.3, "g2_nout": 2.6, "g3_pout": 1.0, "g3_nout": 0.0}
    healthy = fake_values(chain, strike, levels)
    struck = fake_values(chain, strike, levels, after={"g2_nout": 1.2})
    outcomes = seu.assess(chain, [case] * 2, [healthy, struck], chain.bands(rails))
    assert outcomes[0].recovered and not outcomes[0].propagated
    assert not outcomes[1].recovered
    assert outcomes[1].after[0].node == "g2_nout"
    lines = seu.report_lines(chain, {"rails": rails, "outcomes": outcomes, "seconds": 1.0, "charges": None})
    assert "unrecovered = 1" in lines and "propagated = 0" in lines and "strikes = 2" in lines
    assert any(line.startswith("unrecovered: case 1, x2 NOUT pulled down, PIN=0, 1pC: g2_nout") for line in lines)
    # 1.2 V against VIH_N 1.45 V
    assert seu.miss_record(chain, outcomes[1]) == {"case": "x2 NOUT pulled down, PIN=0, 1pC", "window": "after",
                                                   "nodes": [{"node": "g2_nout", "margin_v": pytest.approx(-0.25)}]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_series_levels_keep_the_case_that_leaves_each_node_least_inside(order):
    chain = seu.Chain(schematic.load("HNOR2_1"))
    # PA=0 PB=1: PMID follows the low POUT through M2
    case = next(case for case in chain.cases() if case.bits == (0, 1))
    rails = {"P": seu.Band(1.68, 2.57), "N": seu.Band(0.49, 1.41)}
    state = chain.expected(case.bits)
    levels = {name: (3.0 if state[name] else 0.2) if name.startswith("g") else
              (1.60 if state[name] == 0 else 3.0) for name, _ in chain.judged()}
    # PMID of the middle gate 60 mV and 20 mV above VIL_P from 20 ns after the strike
    high = [fake_values(chain, case.strike, levels, after={"x2.pmid": 1.74}),
            fake_values(chain, case.strike, levels, after={"x2.pmid": 1.70})]
    assert state["x2.pmid"] == 0
    outcomes = seu.assess(chain, [case] * 2, [high[index] for index in order], chain.bands(rails))
    found = seu.series_levels(chain, outcomes)
    assert list(found) == ["PMID"]
    verdict, outcome = found["PMID"]
    assert verdict.node == "x2.pmid" and verdict.margin == pytest.approx(1.68 - 1.74)
    assert outcome.number == order.index(0)
    assert seu.series_levels(seu.Chain(schematic.load("HINV_1")), []) == {}


# Reading ngspice

def test_garbled_and_failed_measures_fail():
    chain = seu.Chain(schematic.load("HINV_1"))
    strike = seu.STRIKES[0]
    measures = chain.measures(strike)
    lines = [f"{measure.name} = 1.0e+00 at= {measure.start * 1e-9:.4e}" for measure in measures]
    good = "case 0\n" + "\n".join(lines) + "\n"
    assert seu.case_values(good, "strikes.log", [measures])[0][measures[0].name] == 1.0

    failed = good.replace(lines[3] + "\n", f" meas tran {measures[3].name} max v(x) failed!\n")
    with pytest.raises(seu.StrikeError, match="failed or is missing"):
        seu.case_values(failed, "strikes.log", [measures])
    garbled = good.replace(lines[5], f"{measures[5].name} = 1.0e+0x at= 1e-9")
    with pytest.raises(seu.StrikeError, match="garbled"):
        seu.case_values(garbled, "strikes.log", [measures])
    early = good.replace(lines[-1], f"{measures[-1].name} = 0.0 at= -1e-9")
    with pytest.raises(seu.StrikeError, match="lies outside"):
        seu.case_values(early, "strikes.log", [measures])
    with pytest.raises(seu.StrikeError, match="case 1 is missing"):
        seu.case_values(good, "strikes.log", [measures, measures])


def test_missing_netlist_and_header_fail(tmp_path):
    cell = schematic.load("HINV_1")
    with pytest.raises(seu.StrikeError, match="no netlist for HINV_1"):
        seu.run(cell, header(tmp_path, "typ_3p30V_25C"), tmp_path / "none.spice", tmp_path / "run", BAND_TYP)
    with pytest.raises(seu.StrikeError, match="no model header"):
        seu.run(cell, tmp_path / "none.spice", built(EXTRACTED / "HINV_1.spice"), tmp_path / "run", BAND_TYP)


def test_extracted_netlist_without_the_series_node_fails(tmp_path):
    netlist = tmp_path / "HNAND2_1.spice"
    netlist.write_text(built(EXTRACTED / "HNAND2_1.spice").read_text().replace("nmid", "n7"))
    with pytest.raises(seu.StrikeError, match="series node NMID"):
        seu.run(schematic.load("HNAND2_1"), header(tmp_path, "typ_3p30V_25C"), netlist, tmp_path / "run", BAND_TYP)


def test_bench_fails_when_its_command_fails(tmp_path):
    done = subprocess.run(["python3", "benches/seu.py", "HINV_1", "--header", str(header(tmp_path, "typ_3p30V_25C")),
                           "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path),
                           "--corner", "typ_3p30V_25C"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "no netlist for HINV_1" in done.stderr


# Against ngspice

@pytest.mark.parametrize("strike", [seu.STRIKES[2], seu.STRIKES[-1]], ids=["1pC", "10mA"])
def test_charge_of_one_pulse_equals_its_integral(tmp_path, strike):
    if strike.kind == "exp":
        source = f"exp({seu.exp_values(strike.charge)})"
    else:
        source = f"pulse({seu.flat_values(seu.FLAT_A)})"
    deck = "\n".join(["* strike charge", f"istrike 0 n {source}", "vsense n 0 0", ".control",
                      "tran 1p 20n", "meas tran charge integ i(vsense) from=0 to=20n", "quit", ".endc", ".end"])
    charge = abs(printed(simulate(tmp_path, deck + "\n"), "charge"))
    assert charge == pytest.approx(strike.charge, rel=0.02)


def case_deck(chain, folder, corner, number, clamp=True):
    """A deck of one case of the bench, with the struck node's clamp left out if asked."""
    case = chain.cases()[number]
    target = case.target
    netlist = shutil.copy(built(EXTRACTED / f"{chain.cell.name}.spice"), folder)
    vdd = corners.CORNERS[corner].vdd
    lines = chain.circuit(header(folder, corner), netlist, vdd)
    if not clamp:
        lines = [line for line in lines if f"dclamp_{target.key}" not in line]
    lines += [".control", "set num_threads=1"]
    lines += chain.case_lines(number, case, seu.step_for(case.strike, True), vdd)
    lines += [f"meas tran struck_min min v({target.node})", f"meas tran third_max max v({chain.outputs(3)[1]})",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_flat_strike_with_and_without_the_clamp(tmp_path):
    # Without the diode the kit's junction model lets 10 mA hold the n+ drain far below
    # VSS, and M2 of the struck gate then sees many volts of gate drive.
    chain = seu.Chain(schematic.load("HINV_1"))
    number = 9
    case = chain.cases()[number]
    assert (case.bits, case.target.net, case.target.sense, case.strike.kind) == ((0,), "NOUT", "down", "flat")
    clamped = simulate(tmp_path, case_deck(chain, tmp_path, "slow_3p00V_125C", number))
    bare = simulate(tmp_path, case_deck(chain, tmp_path, "slow_3p00V_125C", number, clamp=False))
    print(f"struck NOUT with the clamp {printed(clamped, 'struck_min'):.3f} V, "
          f"without it {printed(bare, 'struck_min'):.3f} V")
    assert printed(clamped, "struck_min") > -0.1
    assert printed(bare, "struck_min") < -10


def test_one_recovery_against_a_second_simulation(tmp_path):
    cell = schematic.load("HINV_1")
    shutil.copy(built(EXTRACTED / "HINV_1.spice"), tmp_path)
    header(tmp_path, "typ_3p30V_25C")
    log = simulate(tmp_path, (CASES / "hinv_1_strike.sp").read_text())

    result = seu.run(cell, tmp_path / "header.spice", tmp_path / "HINV_1.spice", tmp_path / "bench",
                     library_band("typ_3p30V_25C"))
    chain = seu.Chain(cell)
    assert chain.cases()[7].target.net == "NOUT" and chain.cases()[7].strike.label == "1pC"
    case = result["outcomes"][7]
    assert case.recovered and not case.propagated
    after = {verdict.node: verdict for verdict in case.after}
    spread = {verdict.node: verdict for verdict in case.spread}
    assert after["g2_nout"].smallest == pytest.approx(printed(log, "struck_min"), abs=0.01)
    assert after["g2_nout"].largest == pytest.approx(printed(log, "struck_max"), abs=0.01)
    assert spread["g3_pout"].largest == pytest.approx(printed(log, "third_pout_max"), abs=0.01)
    assert spread["g3_nout"].largest == pytest.approx(printed(log, "third_nout_max"), abs=0.01)


def test_bands_against_ngspice_own_slope_measure(tmp_path):
    cell = schematic.load("HINV_1")
    netlist = shutil.copy(built(EXTRACTED / "HINV_1.spice"), tmp_path)
    path = header(tmp_path, "typ_3p30V_25C")
    deck = "\n".join([
        "* HINV_1 transfer", f".include {path}", f".include {netlist}", "vvdd vdd 0 3.3", "vvss vss 0 0",
        "vin in 0 0", "x1 in in pout nout vdd vss HINV_1", ".control", "dc vin 0 3.3 1m",
        "let sp = deriv(v(pout))", "let sn = deriv(v(nout))",
        "meas dc vil_p when sp=-1 cross=1", "meas dc vih_p when sp=-1 cross=last",
        "meas dc vil_n when sn=-1 cross=1", "meas dc vih_n when sn=-1 cross=last", "quit", ".endc", ".end"])
    log = simulate(tmp_path, deck + "\n")
    rails = seu.run(cell, path, netlist, tmp_path / "bench", library_band("typ_3p30V_25C"))["own"]
    assert rails["P"].low == pytest.approx(printed(log, "vil_p"), abs=0.005)
    assert rails["P"].high == pytest.approx(printed(log, "vih_p"), abs=0.005)
    assert rails["N"].low == pytest.approx(printed(log, "vil_n"), abs=0.005)
    assert rails["N"].high == pytest.approx(printed(log, "vih_n"), abs=0.005)


def test_the_band_passed_in_judges_and_the_own_points_are_only_printed(tmp_path):
    # POUT of a healthy HINV_1 rests near 1 V when low, so a band with VIL_P at 0.9 V fails
    # every node before any strike while the chain's own points stay where they are
    cell = schematic.load("HINV_1")
    netlist = built(EXTRACTED / "HINV_1.spice")
    library = library_band("typ_3p30V_25C")
    narrow = {"P": seu.Band(0.9, library["P"].high), "N": library["N"]}
    result = seu.run(cell, header(tmp_path, "typ_3p30V_25C"), netlist, tmp_path / "run", narrow, bisection=False)
    assert all(not outcome.recovered for outcome in result["outcomes"])
    assert result["own"]["P"].low == pytest.approx(library["P"].low, abs=0.002)
    lines = seu.report_lines(seu.Chain(cell), result)
    assert "vil_p_v = 0.9000" in lines
    assert f"own_vil_p_v = {result['own']['P'].low:.4f}" in lines


@pytest.mark.parametrize("band", [{}, {"P": seu.Band(1.8, 2.8)}, {"P": seu.Band(1.8, 2.8), "N": (0.5, 1.4)}])
def test_a_bench_without_a_library_band_of_each_rail_fails(tmp_path, band):
    with pytest.raises(seu.StrikeError, match="needs the library band of each rail"):
        seu.run(schematic.load("HINV_1"), header(tmp_path, "typ_3p30V_25C"), built(EXTRACTED / "HINV_1.spice"),
                tmp_path / "run", band)


def test_library_band_comes_from_the_liberty(tmp_path):
    band = library_band("slow_3p00V_125C")
    assert band["P"].low < band["P"].high and band["N"].low < band["N"].high
    path = tmp_path / "l.lib"
    path.write_text(liberty_text())
    with pytest.raises(seu.StrikeError, match="no library band"):
        seu.liberty_band(path)
    with pytest.raises(seu.StrikeError, match="no Liberty"):
        seu.liberty_band(tmp_path / "none.lib")


def test_window_past_the_run_fails_as_a_failed_measure(tmp_path, monkeypatch):
    cell = schematic.load("HINV_1")
    measures = seu.Chain.measures

    def past_the_end(chain, strike):
        found = measures(chain, strike)
        last = found[-1]
        found[-1] = seu.Measure(last.name, last.node, last.window, last.kind, strike.stop_ns + 5, strike.stop_ns + 9)
        return found

    monkeypatch.setattr(seu.Chain, "measures", past_the_end)
    with pytest.raises(seu.StrikeError, match="lies outside|failed"):
        seu.run(cell, header(tmp_path, "typ_3p30V_25C"), built(EXTRACTED / "HINV_1.spice"), tmp_path / "run",
                BAND_TYP)


# Loaded strikes

def test_loaded_cases_repeat_every_double_exponential():
    cell = schematic.load("HINV_1")
    chain = seu.Chain(cell, {"POUT": 40e-15, "NOUT": 40e-15})
    loaded = [case for case in chain.cases() if case.loaded]
    assert len(chain.cases()) == 36 and len(loaded) == 16
    assert {case.strike.kind for case in loaded} == {"exp"}
    lines = chain.case_lines(0, loaded[0], 0.1, 3.3)
    assert "alter cload_pout = 4e-14" in lines and "alter cload_nout = 4e-14" in lines
    assert "alter cload_pout = 0" in chain.case_lines(0, chain.cases()[0], 0.1, 3.3)
    with pytest.raises(seu.StrikeError, match="not on POUT"):
        seu.Chain(cell, {"POUT": 40e-15})
    with pytest.raises(seu.StrikeError, match="needs the loads"):
        seu.Chain(cell).case_lines(0, loaded[0], 0.1, 3.3)


def liberty_text(pout="0.04", nout="0.012"):
    return ("library (l) {\n  cell (HINV_1) {\n"
            f"    pin (POUT) {{\n      direction : output ;\n      max_capacitance : {pout} ;\n    }}\n"
            f"    pin (NOUT) {{\n      direction : output ;\n      max_capacitance : {nout} ;\n    }}\n"
            "  }\n}\n")


def test_loads_come_from_liberty_max_capacitance(tmp_path):
    cell = schematic.load("HINV_1")
    path = tmp_path / "l.lib"
    path.write_text(liberty_text())
    loads = seu.liberty_loads(path, cell)
    assert loads["POUT"] == pytest.approx(40e-15) and loads["NOUT"] == pytest.approx(12e-15)
    path.write_text(liberty_text(nout="0.0x2"))
    with pytest.raises(seu.StrikeError, match="NOUT has no max_capacitance"):
        seu.liberty_loads(path, cell)
    path.write_text(liberty_text().replace("      max_capacitance : 0.04 ;\n", ""))
    with pytest.raises(seu.StrikeError, match="POUT has no max_capacitance"):
        seu.liberty_loads(path, cell)
    path.write_text(liberty_text()[:40])
    with pytest.raises(seu.StrikeError, match="unreadable Liberty"):
        seu.liberty_loads(path, cell)
    with pytest.raises(seu.StrikeError, match="no Liberty"):
        seu.liberty_loads(tmp_path / "none.lib", cell)


# Critical charge

def threshold_upsets(thresholds, calls):
    def upsets(charges):
        calls.append(dict(charges))
        return {key for key, charge in charges.items() if charge >= thresholds[key]}
    return upsets


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_bisection_finds_unequal_thresholds_in_either_order(order):
    thresholds = {"a": 3.7e-15, "b": 420e-15}
    highest = {"a": 10e-15, "b": 1e-12}
    calls = []
    found = seu.bisect(threshold_upsets(thresholds, calls), {key: highest[key] for key in order})
    assert len(calls) == 1 + seu.BISECTION_STEPS
    for key in order:
        step = (highest[key] / seu.LOWEST_C) ** (1 / 2 ** seu.BISECTION_STEPS)
        assert found[key].low < thresholds[key] <= found[key].high
        assert found[key].high / found[key].low == pytest.approx(step)


def test_bisection_of_a_node_that_upsets_at_the_lowest_charge():
    calls = []
    found = seu.bisect(threshold_upsets({"a": 0.5e-15}, calls), {"a": 10e-15})
    assert found["a"] == seu.Bisection(None, seu.LOWEST_C) and len(calls) == 1
    with pytest.raises(seu.StrikeError, match="above 1fC"):
        seu.bisect(threshold_upsets({"a": 0.5e-15}, []), {"a": 1e-15})


def outcome(number, case, upset):
    verdict = seu.Verdict(-0.01 if upset else 0.1, "g2_nout", 1, 1.0, 1.0)
    return seu.Outcome(number, case, before=[verdict], after=[verdict], spread=[verdict])


@pytest.mark.parametrize("charges", [(0, 1, 2), (2, 1, 0)])
def test_upset_groups_take_the_least_upsetting_charge_in_either_order(charges):
    chain = seu.Chain(schematic.load("HINV_1"))
    target = chain.targets[0]
    cases = [seu.Case((1,), target, seu.STRIKES[index]) for index in charges]
    outcomes = [outcome(number, case, case.strike.charge > 50e-15) for number, case in enumerate(cases)]
    outcomes.append(outcome(3, seu.Case((1,), target, seu.STRIKES[-1]), True))
    assert seu.upset_groups(outcomes) == {((1,), target, False): 100e-15}


def test_a_node_that_no_charge_upsets_is_reported_without_a_number():
    chain = seu.Chain(schematic.load("HINV_1"), {"POUT": 40e-15, "NOUT": 40e-15})
    rails = {"P": seu.Band(1.84, 2.77), "N": seu.Band(0.54, 1.45)}
    outcomes = [outcome(number, case, False) for number, case in enumerate(chain.cases())]
    result = {"rails": rails, "outcomes": outcomes, "seconds": 1.0, "groups": {}, "bisections": {},
              "charges": seu.node_charges(chain, {}, {})}
    lines = seu.report_lines(chain, result)
    assert "no upset: x2 POUT pulled up at 10 fC, 100 fC, 1 pC or 10 pC" in lines
    assert not any(line.startswith("qcrit_") for line in lines)
    record = seu.record(chain, result, "typ_3p30V_25C")
    assert all("critical_charge_c" not in node and node["upsets"] == 0 for node in record["nodes"])


def test_an_upset_node_is_reported_with_its_charge():
    chain = seu.Chain(schematic.load("HINV_1"), {"POUT": 40e-15, "NOUT": 40e-15})
    rails = {"P": seu.Band(1.84, 2.77), "N": seu.Band(0.54, 1.45)}
    outcomes = [outcome(number, case, case.target.net == "NOUT" and case.strike.label == "10pC" and case.bits == (0,))
                for number, case in enumerate(chain.cases())]
    groups = seu.upset_groups(outcomes)
    bisections = {group: seu.Bisection(2.0e-12, 2.01e-12) for group in groups}
    result = {"rails": rails, "outcomes": outcomes, "seconds": 1.0, "groups": groups, "bisections": bisections,
              "charges": seu.node_charges(chain, groups, bisections)}
    lines = seu.report_lines(chain, result)
    assert "qcrit_nout_down_fc = 2010" in lines
    record = seu.record(chain, result, "typ_3p30V_25C")
    nout = [node for node in record["nodes"] if node["net"] == "NOUT"][0]
    assert nout["critical_charge_c"] == 2.01e-12 and nout["upsets"] == 2 and nout["state"] == "PIN=0"


# A stand-in node: 100 fF held at VSS through 100 Mohm. Its time constant (10 us) is 50,000
# times the strike's 200 ps fall, so the node peaks at Q / C within 2e-5, and it passes
# 0.35 V at Q = 100 fF * 0.35 V = 35 fC.
STAND_IN_C = 100e-15
STAND_IN_R = 100e6
STAND_IN_V = 0.35
STAND_IN_Q = STAND_IN_C * STAND_IN_V


def stand_in_upsets(folder, calls):
    def upsets(charges):
        keys = list(charges)
        lines = ["* stand-in node", f"rhold n 0 {STAND_IN_R:g}", f"chold n 0 {STAND_IN_C:g}",
                 f"istrike 0 n exp({seu.exp_values(0)})", ".options reltol=1e-6",
                 ".control", "set num_threads=1"]
        for number, key in enumerate(keys):
            lines += [f"alter @istrike[exp] = [ {seu.exp_values(charges[key])} ]",
                      f"tran 1p {seu.STRIKE_NS + 3}n", f"echo case {number}", "meas tran peak max v(n)"]
        log = simulate(folder, "\n".join(lines + ["quit", ".endc", ".end"]) + "\n")
        peaks = [float(value) for value in re.findall(r"(?m)^peak\s*=\s*(\S+)", log)]
        assert len(peaks) == len(keys), log[-2000:]
        calls.append(len(keys))
        return {key for key, peak in zip(keys, peaks) if peak >= STAND_IN_V}
    return upsets


def test_bisection_finds_the_hand_worked_threshold_of_a_stand_in_node(tmp_path):
    calls = []
    upsets = stand_in_upsets(tmp_path, calls)
    four = {strike.label: strike.charge for strike in seu.STRIKES if strike.kind == "exp"}
    hit = upsets(four)
    assert hit == {"100fC", "1pC", "10pC"}
    found = seu.bisect(upsets, {"node": min(four[label] for label in hit)})["node"]
    step = (100e-15 / seu.LOWEST_C) ** (1 / 2 ** seu.BISECTION_STEPS)
    print(f"found {found.high * 1e15:.4f} fC against {STAND_IN_Q * 1e15:.4f} fC by hand")
    assert found.low <= STAND_IN_Q * step and found.high >= STAND_IN_Q / step
    assert found.high / found.low == pytest.approx(step)

    # just below the found value the node holds, and at it the node upsets
    assert upsets({"below": found.low, "at": found.high}) == {"at"}


def test_a_case_that_stops_is_run_again_at_each_shorter_limit(tmp_path, monkeypatch):
    chain = seu.Chain(schematic.load("HINV_1"))
    cases = chain.cases()[:2]
    good = "".join(f"start {number}\ncase {number}\n" + "".join(
        f"{measure.name} = 1.0e+00 at= {measure.start * 1e-9:.4e}\n" for measure in chain.measures(case.strike))
        for number, case in enumerate(cases))
    stuck = "start 1\ndoAnalyses: TRAN:  Timestep too small; time = 2e-09\ncase 1\n"
    logs = {"strikes": good.split("start 1")[0] + stuck, "strikes_retry1": stuck,
            "strikes_retry2": "start 1" + good.split("start 1")[1]}
    monkeypatch.setattr(spice, "simulate", lambda deck, folder, stem: logs[stem])
    values, retried = seu.finish(chain, [], [], cases, tmp_path, "strikes", 3.3)
    assert len(values) == 2 and retried == [("strikes", 1, spice.RETRY_STEPS_NS[-1])]

    logs["strikes_retry2"] = stuck
    with pytest.raises(seu.StrikeError, match="case 1 .* at a 0.001 ns step limit too"):
        seu.finish(chain, [], [], cases, tmp_path, "strikes", 3.3)


# A split pair through two gates, in ngspice and in the Verilog models

def settle(cell, inputs, present):
    operands = set(cell.inputs) | set(cell.outputs)
    for _ in range(len(present) + 2):
        following = verilog.step(cell, operands, inputs, present, {})
        if following == present:
            return present
        present = following
    raise AssertionError(f"the held model of {cell.name} does not settle at {inputs}")


def test_split_through_two_gates_against_the_held_models(tmp_path):
    # the deck is written by hand, apart from the models; nodes are read at VDD/2
    for name in ("HINV_1", "HNAND2_1", "HNOR2_1"):
        shutil.copy(built(EXTRACTED / f"{name}.spice"), tmp_path)
    header(tmp_path, "typ_3p30V_25C")
    log = simulate(tmp_path, (CASES / "split_chain.sp").read_text())

    first, second = schematic.load("HNAND2_1"), schematic.load("HNOR2_1")
    phases = [("legal_0", 0, 0), ("n_high_from_0", 0, 1), ("legal_1", 1, 1), ("n_high_from_1", 0, 1),
              (None, 0, 0), ("p_high_from_0", 1, 0), (None, 1, 1), ("p_high_from_1", 1, 0)]
    first_out = second_out = {"POUT": 0, "NOUT": 0}
    for name, pa, na in phases:
        first_out = settle(first, {"PA": pa, "NA": na, "PB": 1, "NB": 1}, first_out)
        second_out = settle(second, {"PA": first_out["POUT"], "NA": first_out["NOUT"], "PB": 0, "NB": 0}, second_out)
        if name is None:
            continue
        model = {"p1": first_out["POUT"], "n1": first_out["NOUT"], "p2": second_out["POUT"], "n2": second_out["NOUT"]}
        volts = {node: printed(log, f"{node}_{name}") for node in model}
        print(name, " ".join(f"{node} {value:.3f} V" for node, value in volts.items()))
        assert {node: int(value > 1.65) for node, value in volts.items()} == model, name

        # PIN low and NIN high leave the first gate split the other way, and the second
        # gate keeps A's last legal value, which ends each phase name
        if name.startswith("n_high"):
            assert (model["p1"], model["n1"]) == (1, 0)
        else:
            assert model["p1"] == model["n1"]
        assert model["p2"] == model["n2"] == int(name[-1])
