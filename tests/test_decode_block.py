import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wolmark import block
from wolmark.views import liberty

ROOT = Path(__file__).resolve().parent.parent
DECODE = ROOT / "block" / "decode"
MODELS = [ROOT / "verilog" / f"{name}.v"
          for name in ("HINV_1", "HINV_2", "HNAND2_1", "HNOR2_1", "HOAI21_1", "HAOI21_1", "HSPLIT_1", "HMERGE_1")]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


def patched(tmp_path, fault):
    """A copy of the decode netlist with one planted bug."""
    (tmp_path / "block" / "decode").mkdir(parents=True)
    shutil.copy(DECODE / "decode.v", tmp_path / "block" / "decode" / "decode.v")
    result = subprocess.run(["git", "apply", str(FAULTS / f"{fault}.patch")], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return tmp_path / "block" / "decode" / "decode.v"


def simulate(netlist, folder, bench=DECODE / "decode_tb.v", defines=()):
    """Run a decode testbench on a netlist; (passed, printed lines)."""
    found = block.read(netlist, MODELS, "decode")
    return block.simulate(found, netlist, MODELS, [bench, DECODE / "decode_ref.v"], folder, defines)


def split_case(netlist, folder, pair, sense):
    """The directed split testbench for one input's HSPLIT_1 pair (EN, FAULT, FMASK, SEL[0..2]) and one sense."""
    return simulate(netlist, folder, CASES / "decode_split_tb.v", (f"PAIR={pair}", f"SENSE={sense}"))


def check(netlist, top="decode", models=MODELS):
    return block.main(["check", str(netlist), "--top", top, "--models", *map(str, models)])


# the block as built

def test_decode_matches_reference(tmp_path):
    passed, lines = simulate(DECODE / "decode.v", tmp_path)
    assert passed, "\n".join(lines[:20])
    assert "decode: 5824 checks, 0 misses" in lines


def test_decode_rails(capsys):
    assert check(DECODE / "decode.v") == 0
    assert "0 violations in 42 instances" in capsys.readouterr().out


def readme_depths():
    """The depth table of the README's Decode block section, as {input: (fewest, most)}."""
    section = (ROOT / "README.md").read_text().split("\n## Decode block\n")[1].split("\n## ")[0]
    lines = section.splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("| input |")), None)
    assert start is not None, "no depth table in the Decode block section"
    found = {}
    for line in lines[start + 2:]:
        if not line.startswith("| "):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[cells[0]] = (int(cells[1]), int(cells[2]))
    return found


def test_decode_depths_match_the_readme_and_a_hand_count():
    depths = block.read(DECODE / "decode.v", MODELS, "decode").depths()
    # counted by hand: EN passes u_en_b and u_en, then u_run_b and u_run, or u_en_low_b*, u_low*, u_on_b*
    # and u_on*. FAULT passes u_fault_b and u_fault ahead of u_low*, or u_fault_b straight into u_run_b.
    # FMASK passes u_fmask_b into u_low*, or u_fmask_b and u_fmask into u_run_b. SEL[0] passes its split,
    # its inverter or not, u_en_low_b*, u_low*, u_on_b* and u_on*. SEL[1] and SEL[2] pass their split,
    # their inverter or not, u_high*, u_on_b* and u_on*.
    assert depths == {"EN": (4, 6), "FAULT": (3, 5), "FMASK": (4, 4), "SEL[0]": (5, 6), "SEL[1]": (4, 5),
                      "SEL[2]": (4, 5)}
    assert readme_depths() == depths
    # the split, then two gates to hold a split of its pair
    assert min(fewest for fewest, _ in depths.values()) >= 3


@pytest.mark.parametrize("sense", [0, 1], ids=["P_high", "N_high"])
@pytest.mark.parametrize("pair", [0, 1, 2, 3, 4, 5], ids=["EN", "FAULT", "FMASK", "SEL0", "SEL1", "SEL2"])
def test_split_is_held_by_the_second_gate(tmp_path, pair, sense):
    passed, lines = split_case(DECODE / "decode.v", tmp_path, pair, sense)
    assert passed, "\n".join(lines[:20])
    assert "decode_split: 192 checks, 0 misses" in lines


# planted bugs

def test_crossed_pair_fails_both(tmp_path, capsys):
    netlist = patched(tmp_path, "decode_crossed_pair")
    passed, lines = simulate(netlist, tmp_path)
    assert not passed
    # a strike on u_high6 reaches u_on_b6 as P low and N high, which floats ON[6] where low[0] is high
    assert any(line.startswith("MISS u_high6") for line in lines)
    assert check(netlist) == 1
    out = capsys.readouterr().out
    assert "u_high6.POUT (P) drives u_on_b6.NB (N)" in out
    assert "u_high6.NOUT (N) drives u_on_b6.PB (P)" in out


def test_crossed_merge_fails_rail_check(tmp_path, capsys):
    assert check(patched(tmp_path, "decode_crossed_merge")) == 1
    out = capsys.readouterr().out
    assert "u_on_b6.POUT (P) drives u_on6.NIN (N)" in out
    assert "u_on_b6.NOUT (N) drives u_on6.PIN (P)" in out
    assert "rail check of decode: 2 violations in 42 instances" in out


def test_swapped_select_fails_testbench(tmp_path):
    passed, lines = simulate(patched(tmp_path, "decode_select_swap"), tmp_path)
    assert not passed
    assert any(line.startswith("MISS legal") for line in lines)


def test_inner_crossed_pair_fails_rail_check(tmp_path, capsys):
    assert check(patched(tmp_path, "decode_crossed_pair_inner")) == 1
    assert "u_sel_b2.POUT (P) drives u_high4.NA (N)" in capsys.readouterr().out


@pytest.mark.xfail(strict=True, reason="listed miss: the crossing only moves the hold of a split of sel_b[2] from "
                                       "u_high4 to u_on_b4, so no output moves; the rail check sees it")
def test_inner_crossed_pair_fails_testbench(tmp_path):
    passed, _ = simulate(patched(tmp_path, "decode_crossed_pair_inner"), tmp_path)
    assert not passed


@pytest.mark.parametrize("sense", [0, 1], ids=["P_high", "N_high"])
def test_inner_crossed_pair_fails_split_case(tmp_path, sense):
    passed, lines = split_case(patched(tmp_path, "decode_crossed_pair_inner"), tmp_path / "sim", 5, sense)
    assert not passed
    # u_high4 takes the split the wrong way round where its other input, sel[1], does not control
    # it, which is with SEL[1] low, whatever EN, FAULT and FMASK
    misses = [line for line in lines if line.startswith("MISS split")]
    assert len(misses) == 32
    assert {line.split(" SEL ")[1][:3] for line in misses} == {"000", "001", "100", "101"}


def test_pout_on_split_fails_rail_check(tmp_path, capsys):
    assert check(patched(tmp_path, "decode_pout_on_split")) == 1
    out = capsys.readouterr().out
    assert "sel_b_p[0]: u_sel_b0.POUT (P) drives u_sel0.A (full-swing)" in out
    assert "rail check of decode: 1 violation in 42 instances" in out


# depth count on small cases

@pytest.mark.parametrize("netlist, top, depth", [
    ("rails.v", "chain_ok", (2, 2)),
    ("rails.v", "crossed_output", (1, 1)),
    ("rails.v", "split_ok", (2, 2)),
    ("rails.v", "merge_ok", (2, 2)),
    ("rails.v", "merge_then_split", (3, 3)),
    ("depths.v", "short_first", (1, 2)),
    ("depths.v", "short_last", (1, 2)),
    ("depths.v", "short_p", (1, 2)),
    ("depths.v", "short_n", (1, 2)),
])
def test_depth_cases(netlist, top, depth):
    assert block.read(CASES / netlist, MODELS, top).depths() == {"A": depth}


@pytest.mark.parametrize("top, message", [
    ("loop", "u1 lies on a loop"),
    ("dead_end", "input C_P reaches no output"),
])
def test_depth_count_refuses(top, message, capsys):
    with pytest.raises(block.NetlistError, match=message):
        block.read(CASES / "depths.v", MODELS, top).depths()
    assert block.main(["depths", str(CASES / "depths.v"), "--top", top, "--models", *map(str, MODELS)]) == 2


def test_depth_command_prints_the_table(capsys):
    assert block.main(["depths", str(DECODE / "decode.v"), "--top", "decode", "--models", *map(str, MODELS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["input", "fewest", "most"]
    assert lines[1].split() == ["EN", "4", "6"]
    assert len(lines) == 7


# rail check on small cases

@pytest.mark.parametrize("top, found", [
    ("chain_ok", []),
    ("one_wrong_load", ["b_p: u1.POUT (P) drives u2.NIN (N)"]),
    ("mixed_pair", ["u3: pair PIN/NIN is fed by u1.POUT (P) and u2.NOUT (N)"]),
    ("crossed_output", ["Y_N: u1.POUT (P) drives port Y_N (N)", "Y_P: u1.NOUT (N) drives port Y_P (P)"]),
    ("undriven", ["floating: u1.NIN (N) has no driver"]),
])
def test_rail_cases(top, found):
    assert block.read(CASES / "rails.v", MODELS, top).violations() == found


# a pin with no rail (HSPLIT_1's A) takes only a full-swing source, and a full-swing source only such a pin
@pytest.mark.parametrize("top, found", [
    ("split_ok", []),
    ("pout_on_split", ["b_p: u1.POUT (P) drives u2.A (full-swing)"]),
    ("nout_on_split", ["b_n: u1.NOUT (N) drives u2.A (full-swing)"]),
    ("port_on_pin", ["A: port A (full-swing) drives u2.PIN (P)",
                     "u2: pair PIN/NIN is fed by port A (full-swing) and u1.NOUT (N)"]),
    ("port_on_pair", ["A: port A (full-swing) drives u1.NIN (N)", "A: port A (full-swing) drives u1.PIN (P)",
                      "u1: pair PIN/NIN is fed by port A (full-swing) and port A (full-swing)"]),
])
def test_full_swing_rail_cases(top, found):
    assert block.read(CASES / "rails.v", MODELS, top).violations() == found


# HMERGE_1 takes a P source on PIN and an N source on NIN, both from one instance, and its Y is a
# full-swing source
@pytest.mark.parametrize("top, found", [
    ("merge_ok", []),
    ("merge_then_split", []),
    ("merge_nin_on_pout", ["b_p: u1.POUT (P) drives u2.NIN (N)"]),
    ("merge_pin_on_nout", ["b_n: u1.NOUT (N) drives u2.PIN (P)"]),
    ("merge_mixed_pair", ["u3: pair PIN/NIN is fed by u1.POUT (P) and u2.NOUT (N)"]),
    ("merge_on_rail_port", ["Y_P: u2.Y (full-swing) drives port Y_P (P)"]),
    ("merge_on_pin", ["c: u2.Y (full-swing) drives u3.PIN (P)",
                      "u3: pair PIN/NIN is fed by u2.Y (full-swing) and u1.NOUT (N)"]),
    ("merge_from_port", ["A: port A (full-swing) drives u1.NIN (N)", "A: port A (full-swing) drives u1.PIN (P)",
                         "u1: pair PIN/NIN is fed by port A (full-swing) and port A (full-swing)"]),
    ("merge_missing_nin", ["u2.NIN (N) is not connected"]),
    ("merge_empty_nin", ["u2.NIN (N) is not connected"]),
])
def test_merge_rail_cases(top, found):
    assert block.read(CASES / "rails.v", MODELS, top).violations() == found


def test_merge_with_a_pin_it_lacks_fails(capsys):
    assert check(CASES / "rails_bad_pin.v", "merge_bad_pin") == 2
    assert "does not have a port named 'NINN'" in capsys.readouterr().err


# a strike site names the port on its POUT, or the one that a merge cell drives from its pair
@pytest.mark.parametrize("top, sites", [
    ("chain_ok", [("u1", "POUT", "NOUT", None), ("u2", "POUT", "NOUT", "Y_P")]),
    ("merge_ok", [("u1", "POUT", "NOUT", "Y")]),
    ("merge_then_split", [("u1", "POUT", "NOUT", None), ("u3", "POUT", "NOUT", "Y_P")]),
])
def test_strike_sites(top, sites):
    assert block.read(CASES / "rails.v", MODELS, top).strike_sites() == sites


def test_decode_strikes_reach_every_output():
    sites = block.read(DECODE / "decode.v", MODELS, "decode").strike_sites()
    assert len(sites) == 33
    reached = {(instance, port) for instance, _, _, port in sites if port}
    assert reached == {(f"u_on_b{index}", f"ON[{index}]") for index in range(8)} | {("u_run_b", "RUN")}


def test_rail_check_refuses_a_constant():
    with pytest.raises(block.NetlistError, match="tied to the constant 0"):
        block.read(CASES / "rails.v", MODELS, "tied")


@pytest.mark.parametrize("netlist, top", [
    ("rails_garbled.v", "garbled"),
    ("missing.v", "decode"),
    ("rails.v", "no_such_module"),
])
def test_rail_check_fails_on_bad_input(netlist, top, capsys):
    assert check(CASES / netlist, top) == 2
    assert capsys.readouterr().err.startswith("wolmark.block: ")


def test_unknown_cell(tmp_path, capsys):
    netlist = tmp_path / "other.v"
    netlist.write_text("module other (A_P, Y_P);\n  input A_P;\n  output Y_P;\n"
                       "  HBUF_9 u1 (.A(A_P), .Y(Y_P));\nendmodule\n")
    model = tmp_path / "HBUF_9.v"
    model.write_text("module HBUF_9 (A, Y);\n  input A;\n  output Y;\n  assign Y = A;\nendmodule\n")
    assert check(netlist, "other", [model]) == 2
    assert "no schematic for cell HBUF_9" in capsys.readouterr().err


# GDS merge of the routed block

BLOCK_CELLS = ("HINV_1", "HINV_2", "HNAND2_1", "HNOR2_1", "HOAI21_1", "HAOI21_1", "HSPLIT_1", "HMERGE_1")


def merge(tmp_path, cells, definition=ROOT / "build" / "block" / "decode.def"):
    lefs = [ROOT / "build" / "lef" / "wolmark_site.lef"] + [ROOT / "build" / "lef" / f"{name}.lef"
                                                            for name in BLOCK_CELLS + ("HTAP_1",)]
    return subprocess.run([sys.executable, str(DECODE / "merge.py"), str(definition), "--lef", *map(str, lefs),
                           "--gds", *(str(ROOT / "build" / "gds" / f"{name}.gds") for name in cells),
                           "--out", str(tmp_path / "decode.gds")], capture_output=True, text=True)


def test_merge_places_our_cells(tmp_path):
    import klayout.db as db
    result = merge(tmp_path, BLOCK_CELLS + ("HTAP_1",))
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "decode.gds"))
    counts = {}
    for instance in layout.top_cell().each_inst():
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + 1
    assert {name: counts[name] for name in BLOCK_CELLS} == {"HINV_1": 5, "HINV_2": 1, "HNAND2_1": 10, "HNOR2_1": 8,
                                                          "HOAI21_1": 1, "HAOI21_1": 2, "HSPLIT_1": 6,
                                                          "HMERGE_1": 9}
    assert counts["HTAP_1"] > 0


def test_merge_fails_without_a_cell_gds(tmp_path):
    result = merge(tmp_path, BLOCK_CELLS)
    assert result.returncode != 0
    assert "no GDS for HTAP_1" in result.stderr
    assert not (tmp_path / "decode.gds").exists()


# the testbench runner

def bench(tmp_path, body):
    path = tmp_path / "bench.v"
    path.write_text(f"module bench;\n  initial begin\n{body}\n    $finish;\n  end\nendmodule\n")
    return path


@pytest.mark.parametrize("body, passed", [
    ('    $display("decode: 4 checks, 0 misses");', True),
    ('    $display("decode: 4 checks, 1 misses");', False),
])
def test_runner_reads_the_summary(tmp_path, body, passed):
    found = block.read(CASES / "rails.v", MODELS, "chain_ok")
    assert block.simulate(found, CASES / "rails.v", MODELS, [bench(tmp_path, body)], tmp_path)[0] is passed


@pytest.mark.parametrize("body", ['    $display("done");', '    $display("a: 1 checks, 0 misses");\n'
                                                        '    $display("b: 1 checks, 0 misses");'])
def test_runner_fails_without_one_summary(tmp_path, body):
    found = block.read(CASES / "rails.v", MODELS, "chain_ok")
    with pytest.raises(block.NetlistError, match="summary lines"):
        block.simulate(found, CASES / "rails.v", MODELS, [bench(tmp_path, body)], tmp_path)


# routed loads against max_capacitance

LOADS = ROOT / "build" / "block" / "decode.loads.rpt"
SLOW_LIB = ROOT / "build" / "lib" / "wolmark_slow_3p00V_125C.lib"
LIMITS = {("HNOR2_1", "NOUT"): 0.012, ("HNAND2_1", "POUT"): 0.04, ("HMERGE_1", "Y"): 0.04}
GO_N = """Net go_n
 Pin capacitance: 0.0091-0.0092
 Wire capacitance: 0.0037
 Total capacitance: 0.0127-0.0128
 Number of drivers: 1

Driver pins
 u_go/NOUT output (HNOR2_1) (13, 36)

"""
LOW_B = """Net low_b_p[0]
 Pin capacitance: 0.0119-0.0119
 Total capacitance: 0.0204-0.0204

Driver pins
 u_low_b0/POUT output (HNAND2_1) (27, 47)

"""
ON_6 = """Net ON[6]
 Pin capacitance: 0.0065-0.0065
 Wire capacitance: 0.0084
 Total capacitance: 0.0149-0.0149

Driver pins
 u_on6/Y tristate (HMERGE_1) 0.0065-0.0065 (63, 16)

"""
EN_N = """Net EN_N
 Total capacitance: 0.0042-0.0042

Driver pins
 EN_N input port (0, 35)

"""
WORST = """max capacitance

Pin u_go/NOUT ^
max capacitance    0.0120
capacitance        0.0128
-------------------------
Slack             -0.0008 (VIOLATED)
"""

def built_loads():
    assert LOADS.is_file() and SLOW_LIB.is_file(), "run make all first"
    limits = liberty.max_capacitances(liberty.read_liberty(SLOW_LIB.read_text()))
    return block.read_loads(LOADS, limits)


def test_routed_loads_are_within_max_capacitance():
    loads, _ = built_loads()
    assert [load.pin for load in loads if load.slack_pf < 0] == []


def test_worst_routed_load_agrees_with_opensta():
    loads, sta = built_loads()
    print(f"worst: {loads[0].pin} {loads[0].load_pf * 1000:.1f} fF against {loads[0].limit_pf * 1000:.1f} fF")
    assert loads[0].pin == sta.pin
    assert loads[0].load_pf == pytest.approx(sta.load_pf, abs=1e-4)
    assert loads[0].limit_pf == pytest.approx(sta.limit_pf, abs=1e-4)


@pytest.mark.parametrize("order", [(GO_N, LOW_B), (LOW_B, GO_N)])
def test_load_report_puts_the_least_slack_first_in_either_order(tmp_path, order):
    path = tmp_path / "loads.rpt"
    path.write_text(EN_N + "".join(order) + WORST)
    loads, sta = block.read_loads(path, LIMITS)
    assert [load.pin for load in loads] == ["u_go/NOUT", "u_low_b0/POUT"]
    assert loads[0].load_pf == 0.0128 and loads[0].slack_pf == pytest.approx(-0.0008)
    assert sta == block.Load("u_go/NOUT", "", 0.0128, 0.012)


def test_load_just_past_and_just_inside_its_limit(tmp_path):
    path = tmp_path / "loads.rpt"
    path.write_text(GO_N + WORST)
    assert block.read_loads(path, {("HNOR2_1", "NOUT"): 0.01279})[0][0].slack_pf < 0
    assert block.read_loads(path, {("HNOR2_1", "NOUT"): 0.0128})[0][0].slack_pf >= 0


def test_missing_or_garbled_load_report_fails(tmp_path):
    with pytest.raises(block.NetlistError, match="no load report"):
        block.read_loads(tmp_path / "none.rpt", LIMITS)
    path = tmp_path / "loads.rpt"
    path.write_text(WORST)
    with pytest.raises(block.NetlistError, match="no net"):
        block.read_loads(path, LIMITS)
    path.write_text(GO_N.replace("0.0127-0.0128", "0.01x7") + WORST)
    with pytest.raises(block.NetlistError, match="net go_n has no total capacitance"):
        block.read_loads(path, LIMITS)
    path.write_text(GO_N)
    with pytest.raises(block.NetlistError, match="OpenSTA's max_capacitance check"):
        block.read_loads(path, LIMITS)
    path.write_text(GO_N + WORST)
    with pytest.raises(block.NetlistError, match="no max_capacitance for HNOR2_1 pin NOUT"):
        block.read_loads(path, {})


def test_load_report_reads_a_three_state_driver(tmp_path):
    path = tmp_path / "loads.rpt"
    path.write_text(ON_6 + GO_N + WORST)
    loads, _ = block.read_loads(path, LIMITS)
    assert [(load.pin, load.cell, load.load_pf, load.limit_pf) for load in loads] == [
        ("u_go/NOUT", "HNOR2_1", 0.0128, 0.012), ("u_on6/Y", "HMERGE_1", 0.0149, 0.04)]
    path.write_text(ON_6.replace("tristate", "bidirect") + WORST)
    with pytest.raises(block.NetlistError, match=r"net ON\[6\] has no total capacitance or driver"):
        block.read_loads(path, LIMITS)
