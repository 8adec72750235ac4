import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wolmark import corners, schematic
from wolmark.views import liberty

ROOT = Path(__file__).resolve().parent.parent
STATIC = ROOT / "build" / "char" / "static" / "HINV_1.json"


def built(path):
    assert path.is_file(), f"{path} is missing: run make all first"
    return path


def point(name):
    found = json.loads(built(STATIC).read_text())
    return next(entry for entry in found["points"] if entry["name"] == name)


def device_current(tmp_path, corner, device, drain, gate, source, body):
    """Drain current of one transistor of HINV_1, alone, at the given node voltages."""
    model = device.model
    deck = "\n".join(corners.model_lines(corner) + [
        f"* {device.name} alone",
        f"vd d 0 {drain}", f"vg g 0 {gate}", f"vs s 0 {source}", f"vb b 0 {body}",
        f"x1 d g s b {model} w={device.width}u l={device.length}u ng=1",
        ".control", "set num_threads=1", "op", "print i(vd)", "quit", ".endc", ".end"])
    (tmp_path / "device.sp").write_text(deck + "\n")
    shutil.copy(corners.spiceinit(), tmp_path / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "device.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=120)
    match = re.search(r"(?m)^i\(vd\)\s*=\s*(\S+)", done.stdout)
    assert match, f"no drain current in ngspice's output:\n{done.stdout[-2000:]}"
    return abs(float(match.group(1)))


@pytest.mark.parametrize("corner", sorted(corners.CORNERS))
def test_high_state_current_is_the_weak_pull_up(tmp_path, corner):
    # With the inputs high, M1 is off and the weak M3 holds NOUT up against the strong M4,
    # so the supply current is M3's drain current at the cell's own node voltages.
    cell = schematic.load("HINV_1")
    m3 = next(device for device in cell.devices if device.name == "M3")
    found = point(corner)
    state = next(state for state in found["states"] if state["when"] == "PIN & NIN")
    outputs = state["outputs_v"]
    hand = device_current(tmp_path, corners.CORNERS[corner], m3, found["vdd"], outputs["POUT"], outputs["NOUT"], 0)
    assert state["supply_a"] == pytest.approx(hand, rel=0.05)


def test_low_state_current_is_the_weak_pull_down(tmp_path):
    # With the inputs low, M1 holds POUT up and the weak M2 bleeds it towards VSS.
    cell = schematic.load("HINV_1")
    m2 = next(device for device in cell.devices if device.name == "M2")
    found = point("typ_3p30V_25C")
    state = next(state for state in found["states"] if state["when"] == "!PIN & !NIN")
    outputs = state["outputs_v"]
    hand = device_current(tmp_path, corners.CORNERS["typ_3p30V_25C"], m2, 0, outputs["NOUT"], outputs["POUT"], found["vdd"])
    assert state["supply_a"] == pytest.approx(hand, rel=0.10)


LOW_STATE_MISS = {
    "typ_3p30V_25C": pytest.mark.xfail(strict=True, reason=(
        "listed miss: 0.1187 uA from Liberty against 0.1274 uA driven (6.9 %), because the driver "
        "leaves NIN at 9.6 mV where the level table says 0 V, and M4's subthreshold current follows it")),
    "slow_3p00V_125C": pytest.mark.xfail(strict=True, reason=(
        "listed miss: 0.1488 uA from Liberty against 0.1572 uA driven (5.3 %), because the driver "
        "leaves NIN at 10.9 mV where the level table says 0 V, and M4's subthreshold current follows it")),
}


@pytest.mark.parametrize("corner, when", [
    pytest.param("typ_3p30V_25C", "!PIN & !NIN", marks=LOW_STATE_MISS["typ_3p30V_25C"]),
    ("typ_3p30V_25C", "PIN & NIN"),
    pytest.param("slow_3p00V_125C", "!PIN & !NIN", marks=LOW_STATE_MISS["slow_3p00V_125C"]),
    ("slow_3p00V_125C", "PIN & NIN"),
])
def test_liberty_leakage_agrees_with_the_driven_cell(corner, when):
    # Liberty takes the inputs at the level table, the static run from a real HINV_1 driver.
    path = built(ROOT / "build" / "lib" / f"wolmark_{corner}.lib")
    cell = liberty.read_liberty(path.read_text()).one("cell", "HINV_1")
    watts = {group.attributes["when"]: float(group.attributes["value"]) * 1e-9 for group in cell.all("leakage_power")}
    found = point(corner)
    state = next(state for state in found["states"] if state["when"] == when)
    assert watts[when] / found["vdd"] == pytest.approx(state["supply_a"], rel=0.05)


def test_fast_cold_point_draws_the_most():
    means = {name: sum(state["supply_a"] for state in point(name)["states"]) for name in corners.POINTS}
    assert max(means, key=means.get) == corners.STATIC_WORST.name


@pytest.mark.xfail(strict=True, reason="listed miss: at mos_ff -40 C three of HNAND2_1's four states keep levels "
                   "of the state run before them (see README, Listed misses)")
def test_static_current_does_not_depend_on_the_state_before(tmp_path):
    # Each op starts from the last solution. A reduced-swing low level sits where currents of a
    # few fA balance, far below ngspice's abstol, so it can stay wherever the last state left it.
    from wolmark import characterise

    cell = schematic.load("HNAND2_1")
    netlist = built(ROOT / "build" / "extracted" / "HNAND2_1.spice")
    driver = built(ROOT / "build" / "extracted" / "HINV_1.spice")
    cold = corners.POINTS["fast_3p60V_m40C"]
    states = characterise.legal_states(cell)
    forward = characterise.run_static_driven(cell, netlist, driver, cold, tmp_path / "forward")
    backward = characterise.run_static_driven(cell, netlist, driver, cold, tmp_path / "backward", states=states[::-1])
    for ahead, behind in zip(forward, backward[::-1]):
        assert ahead["supply_a"] == pytest.approx(behind["supply_a"], rel=0.05), ahead["when"]


def static_against_hand(tmp_path):
    # the deck is written by hand, apart from the characteriser
    cold = corners.POINTS["fast_3p60V_m40C"]
    for name in ("HINV_1", "HNAND2_1"):
        shutil.copy(built(ROOT / "build" / "extracted" / f"{name}.spice"), tmp_path)
    (tmp_path / "header.spice").write_text("\n".join(corners.header_lines(cold)) + "\n")
    shutil.copy(ROOT / "tests" / "cases" / "hnand2_1_static.sp", tmp_path)
    shutil.copy(corners.spiceinit(), tmp_path / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "hnand2_1_static.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}, timeout=600)
    hand = {}
    for name in ("supply_10us", "supply_1ms"):
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", done.stdout)
        assert match, f"no {name} in ngspice's output:\n{done.stdout[-2000:]}"
        hand[name] = -float(match.group(1))

    found = json.loads(built(ROOT / "build" / "char" / "static" / "HNAND2_1.json").read_text())
    point = next(entry for entry in found["points"] if entry["name"] == cold.name)
    state = next(state for state in point["after_edge"] if state["when"] == "PA & NA & PB & NB")
    assert state["after_s"] == [10e-6, 1e-3]
    print(f"10 us: {state['supply_a'][0] * 1e6:.3f} against {hand['supply_10us'] * 1e6:.3f} uA, "
          f"1 ms: {state['supply_a'][1] * 1e6:.3f} against {hand['supply_1ms'] * 1e6:.3f} uA")
    return state, hand


def test_static_figure_10_us_after_an_edge_against_a_second_simulation(tmp_path):
    state, hand = static_against_hand(tmp_path)
    assert state["supply_a"][0] == pytest.approx(hand["supply_10us"], rel=0.03)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: 1 ms after the edge at mos_ff 3.6 V -40 C the characteriser's HNAND2_1 draws 1.135 uA with POUT "
    "crept to 0.714 V, and the hand deck 12.8 uA with POUT at 1.12 V"))
def test_static_figure_1_ms_after_an_edge_against_a_second_simulation(tmp_path):
    state, hand = static_against_hand(tmp_path)
    assert state["supply_a"][1] == pytest.approx(hand["supply_1ms"], rel=0.03)


# HSPLIT_1, whose full-swing A is driven directly

@pytest.mark.parametrize("corner", sorted(corners.CORNERS))
def test_split_cell_high_state_current_is_the_weak_pull_up(tmp_path, corner):
    # As in HINV_1 with its inputs high: M1 is off and the weak M3 holds NOUT up against M4
    cell = schematic.load("HSPLIT_1")
    m3 = next(device for device in cell.devices if device.name == "M3")
    found = next(entry for entry in json.loads(built(ROOT / "build" / "char" / "static" / "HSPLIT_1.json").read_text())
                 ["points"] if entry["name"] == corner)
    state = next(state for state in found["states"] if state["when"] == "A")
    assert state["inputs_v"]["A"] == pytest.approx(found["vdd"])
    outputs = state["outputs_v"]
    hand = device_current(tmp_path, corners.CORNERS[corner], m3, found["vdd"], outputs["POUT"], outputs["NOUT"], 0)
    assert state["supply_a"] == pytest.approx(hand, rel=0.05)


def captured_deck(monkeypatch, cell, tmp_path):
    from wolmark import characterise, spice
    decks = []

    def run(deck, folder, stem):
        decks.append(deck)
        raise spice.SpiceError("stopped after the deck was written")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError):
        characterise.static_transient(cell, tmp_path / "cell.spice", tmp_path / "driver.spice",
                                      corners.CORNERS["typ_3p30V_25C"], tmp_path, [(1,)])
    return decks[0]


def test_split_cell_static_transient_drives_a_at_full_swing(monkeypatch, tmp_path):
    deck = captured_deck(monkeypatch, schematic.load("HSPLIT_1"), tmp_path)
    assert any(line.startswith("vdrive0 a 0 pulse(") for line in deck)
    assert not any(line.startswith("xdrive0") for line in deck)
    # state A = 1 is reached from 0, straight from the source
    assert "alter @vdrive0[pulse] = [ 0 3.3 1e-09 1e-09 1e-09 1 2 ]" in deck


def test_static_transient_refuses_a_rail_input_outside_a_pair(monkeypatch, tmp_path):
    from wolmark import characterise
    cell = schematic.load("HINV_1")
    odd = schematic.Cell(name="ODD", ports=[("PIN", "input"), ("POUT", "output"), ("NOUT", "output"),
                                            ("VDD", "power"), ("VSS", "ground")],
                         rails={"PIN": "P", "POUT": "P", "NOUT": "N"}, not_receiver="a test case",
                         devices=cell.devices)
    with pytest.raises(characterise.CharacterisationError, match="PIN is on the P rail but in no pair"):
        captured_deck(monkeypatch, odd, tmp_path)
