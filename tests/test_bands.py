import dataclasses
import math
import shutil

import pytest

from wolmark import bands, characterise, corners, schematic, spice
from test_seu import CASES, EXTRACTED, built, header, printed, simulate

# Slope points


def test_slope_points_of_a_transfer_in_closed_form():
    # out = 2.0 - 1.5 tanh((v - 1.65) / 0.3) has slope -(1.5 / 0.3) sech^2, which is -1 where
    # cosh((v - 1.65) / 0.3) = sqrt(5), at v = 1.65 -+ 0.3 ln(sqrt(5) + 2) = 1.2169 and 2.0831 V.
    inputs = [step * 0.002 for step in range(1651)]
    outputs = [2.0 - 1.5 * math.tanh((v - 1.65) / 0.3) for v in inputs]
    low, high = bands.slope_points(inputs, outputs)
    assert low == pytest.approx(1.2169, abs=0.002)
    assert high == pytest.approx(2.0831, abs=0.002)


def test_a_transfer_without_gain_has_no_band():
    inputs = [step * 0.01 for step in range(331)]
    assert bands.slope_points(inputs, [3.3 - 0.5 * v for v in inputs]) is None
    assert bands.rail_bands(inputs, [3.3] * len(inputs), [3.3 - 2 * v for v in inputs])["P"] is None


def test_a_sweep_that_does_not_rise_fails():
    with pytest.raises(bands.BandError, match="does not rise"):
        bands.slope_points([0.0, 0.1, 0.1, 0.2], [3.0, 2.0, 1.0, 0.0])


# Library band

def transfer(pair, p, n):
    return {"pair": pair, "side": {}, "P": p, "N": n}


RECEIVERS = {
    "HINV_1": [transfer(["PIN", "NIN"], [1.684, 2.524], [0.532, 1.411])],
    "HNAND2_1": [transfer(["PA", "NA"], [1.688, 2.523], [0.488, 1.265]),
                 transfer(["PB", "NB"], [1.689, 2.522], [0.495, 1.193])],
    "HNOR2_1": [transfer(["PA", "NA"], [1.782, 2.573], [0.532, 1.407]),
                transfer(["PB", "NB"], [1.878, 2.572], [0.532, 1.405])],
}


@pytest.mark.parametrize("order", [("HINV_1", "HNAND2_1", "HNOR2_1"), ("HNOR2_1", "HNAND2_1", "HINV_1")])
def test_library_band_takes_the_least_vil_and_greatest_vih_in_either_order(order):
    picked = bands.tightest({name: RECEIVERS[name] for name in order})
    band, low, high = picked["P"]
    assert band == bands.Band(1.684, 2.573)
    assert (low.cell, low.pair, high.cell, high.pair) == ("HINV_1", "PIN/NIN", "HNOR2_1", "PA/NA")
    band, low, high = picked["N"]
    assert band == bands.Band(0.488, 1.411)
    assert (low.cell, low.pair, high.cell, high.pair) == ("HNAND2_1", "PA/NA", "HINV_1", "PIN/NIN")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_pairs_of_one_receiver_in_either_order(order):
    pairs = [transfer(["PA", "NA"], [1.70, 2.50], [0.50, 1.20]), transfer(["PB", "NB"], [1.60, 2.60], [0.51, 1.30])]
    band, low, high = bands.tightest({"HNOR2_1": [pairs[index] for index in order]})["P"]
    assert band == bands.Band(1.60, 2.60) and low.pair == high.pair == "PB/NB"


@pytest.mark.parametrize("receivers, message", [
    ({}, "no receivers"),
    ({"HINV_1": []}, "no transfer"),
    ({"HINV_1": [transfer(["PIN", "NIN"], None, [0.5, 1.4])]}, "never reaches slope -1 twice"),
    ({"HINV_1": [{"pair": ["PIN", "NIN"], "P": [1.7, 2.5]}]}, "garbled transfer"),
    ({"HINV_1": [transfer(["PIN", "NIN"], [1.7], [0.5, 1.4])]}, "garbled P points"),
    ({"HINV_1": [transfer(["PIN", "NIN"], [1.7, "2.5"], [0.5, 1.4])]}, "garbled P points"),
    ({"HINV_1": [transfer(["PIN", "NIN"], [1.7, 2.5], [0.5, math.nan])]}, "garbled N points"),
    ({"HINV_1": [transfer(["PIN", "NIN"], [2.5, 1.7], [0.5, 1.4])]}, "garbled P points"),
    ({"HINV_1": ["PIN NIN 1.7 2.5"]}, "garbled transfer"),
])
def test_missing_or_garbled_transfer_fails(receivers, message):
    with pytest.raises(bands.BandError, match=message):
        bands.tightest(receivers)


# Receiver transfer against ngspice

def test_side_pairs_are_held_where_the_output_follows_the_swept_pair():
    assert pair_sides("HNAND2_1") == [(1,), (1,)]
    assert pair_sides("HNOR2_1") == [(0,), (0,)]
    assert pair_sides("HINV_1") == [()]


def pair_sides(name):
    cell = schematic.load(name)
    return [characterise.side_bits(cell, lead) for lead in range(len(cell.groups()))]


def test_second_pair_of_a_receiver_against_a_hand_deck(tmp_path):
    for name in ("HNAND2_1", "HINV_1"):
        shutil.copy(built(EXTRACTED / f"{name}.spice"), tmp_path)
    header(tmp_path, "typ_3p30V_25C")
    log = simulate(tmp_path, (CASES / "hnand2_1_pair_b_transfer.sp").read_text())

    found = characterise.run_transfers(schematic.load("HNAND2_1"), tmp_path / "HNAND2_1.spice",
                                       tmp_path / "HINV_1.spice", corners.CORNERS["typ_3p30V_25C"], tmp_path / "run")
    second = found[1]
    assert second["pair"] == ["PB", "NB"] and second["side"] == {"PA": 1}
    for rail in ("P", "N"):
        for index, end in enumerate(("vil", "vih")):
            hand = printed(log, f"{end}_{rail.lower()}")
            print(f"{end}_{rail.lower()}: {second[rail][index]:.4f} V characterised, {hand:.4f} V by the hand deck")
            assert second[rail][index] == pytest.approx(hand, abs=0.005)


def test_transfer_of_a_missing_driver_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no netlist for HINV_1"):
        characterise.run_transfers(schematic.load("HNAND2_1"), built(EXTRACTED / "HNAND2_1.spice"),
                                   tmp_path / "none.spice", corners.CORNERS["typ_3p30V_25C"], tmp_path / "run")


def test_receiver_with_an_input_outside_a_pair_fails():
    with pytest.raises(ValueError, match="every input of a receiver is in a pair"):
        dataclasses.replace(schematic.load("HNAND2_1"), pairs=[("PA", "NA")])
    cell = dataclasses.replace(schematic.load("HNAND2_1"), pairs=[("PA", "NA")], receiver=False,
                               not_receiver="PB and NB are no pair")
    with pytest.raises(characterise.CharacterisationError, match="needs every input in a pair"):
        characterise.transfer_deck(cell, "cell.spice", "driver.spice", corners.CORNERS["typ_3p30V_25C"])


def test_a_cell_left_out_gets_no_transfer(tmp_path):
    cell = dataclasses.replace(schematic.load("HINV_1"), receiver=False, not_receiver="a test of the rule")
    with pytest.raises(characterise.CharacterisationError, match=r"HINV_1 is no receiver \(a test of the rule\)"):
        characterise.run_transfers(cell, tmp_path / "none.spice", tmp_path / "none.spice",
                                   corners.CORNERS["typ_3p30V_25C"], tmp_path / "run")
