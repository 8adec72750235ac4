import dataclasses
from pathlib import Path

import pytest

from wolmark import characterise as ch
from wolmark import corners, schematic, spice, template
from wolmark.views import liberty
from wolmark.schematic import Cell, Device

TYPICAL = corners.CORNERS["typ_3p30V_25C"]


def hnand2():
    ports = [("PA", "input"), ("NA", "input"), ("PB", "input"), ("NB", "input"),
             ("POUT", "output"), ("NOUT", "output"), ("VDD", "power"), ("VSS", "ground")]
    return Cell(name="TNAND", ports=ports,
                functions={"POUT": "!(PA & PB) | !(NA & NB)", "NOUT": "!(PA & PB) & !(NA & NB)"},
                rails={"PA": "P", "NA": "N", "PB": "P", "NB": "N", "POUT": "P", "NOUT": "N"},
                pairs=[("PA", "NA"), ("PB", "NB")], receiver=True)


def falling(times, start, end, corner=1.0, tau=1.0):
    return [start if at < corner else end + (start - end) * 2.718281828 ** (-(at - corner) / tau) for at in times]


# levels

def test_levels_of_hinv():
    cell = schematic.load("HINV_1")
    assert ch.pin_levels(cell, "PIN", 3.3) == (0.99, 3.3)
    assert ch.pin_levels(cell, "NIN", 3.0) == pytest.approx((0.0, 2.31))
    assert ch.pin_levels(cell, "POUT", 3.3) == pytest.approx((1.6, 3.0))
    assert ch.pin_levels(cell, "NOUT", 3.0) == pytest.approx((0.3, 1.8))


@pytest.mark.parametrize("text", ["vdd + 1", "vd - 0.3", "", "1.2.3"])
def test_garbled_level_is_refused(text):
    with pytest.raises(ValueError):
        template.volts(text, 3.3)


def test_levels_must_rise(monkeypatch):
    monkeypatch.setitem(template.LEVELS, "P", {"input": ("vdd", "0.99"), "output": ("1.6", "vdd - 0.3")})
    with pytest.raises(ValueError, match="not rising"):
        template.level_pair("P", "input", 3.3)


# logic

def test_hinv_has_one_arc_each_way():
    found = ch.arcs(schematic.load("HINV_1"))
    assert [(arc.group, arc.edge) for arc in found] == [(("PIN", "NIN"), 1), (("PIN", "NIN"), 0)]


def test_nand_arcs_take_the_side_state_that_lets_the_pair_through():
    cell = hnand2()
    found = ch.arcs(cell)
    assert {(arc.group, arc.edge, arc.before) for arc in found} == {
        (("PA", "NA"), 1, (0, 1)), (("PA", "NA"), 0, (1, 1)),
        (("PB", "NB"), 1, (1, 0)), (("PB", "NB"), 0, (1, 1))}
    assert ch.sense(cell, "POUT", ("PA", "NA")) == "negative_unate"


def test_nor_arcs_take_the_other_pair_low():
    cell = schematic.load("HNOR2_1")
    found = ch.arcs(cell)
    assert {(arc.group, arc.edge, arc.before) for arc in found} == {
        (("PA", "NA"), 1, (0, 0)), (("PA", "NA"), 0, (1, 0)),
        (("PB", "NB"), 1, (0, 0)), (("PB", "NB"), 0, (0, 1))}
    assert ch.sense(cell, "NOUT", ("PB", "NB")) == "negative_unate"


def test_schematic_nand_agrees_with_the_stand_in():
    cell = schematic.load("HNAND2_1")
    assert cell.functions == hnand2().functions
    assert cell.pairs == hnand2().pairs


def test_walk_goes_one_group_at_a_time():
    assert ch.walk(hnand2(), (1, 1)) == [(0, 0), (1, 0), (1, 1)]
    assert ch.walk(hnand2(), (0, 0)) == [(0, 0)]


def test_legal_states_keep_pairs_together():
    states = [ch.as_pins(hnand2(), bits) for bits in ch.legal_states(hnand2())]
    assert len(states) == 4
    assert all(state["PA"] == state["NA"] and state["PB"] == state["NB"] for state in states)


# slowest side state

def grid(delay, slew):
    return {"delay": [[delay, delay]], "slew": [[slew, slew]]}


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_picks_the_longer_delay_in_either_order(order):
    results = [grid(1.0, 5.0), grid(1.2, 3.0)]
    if order:
        results.reverse()
    picked = ch.slowest(results)
    assert picked["delay"] == [[1.2, 1.2]]
    assert picked["slew"] == [[3.0, 3.0]]


def test_slowest_decides_each_grid_point_alone():
    first = {"delay": [[1.0, 2.0]], "slew": [[10.0, 20.0]]}
    second = {"delay": [[1.5, 1.9]], "slew": [[15.0, 19.0]]}
    assert ch.slowest([first, second]) == {"delay": [[1.5, 2.0]], "slew": [[15.0, 20.0]]}
    assert ch.slowest([second, first]) == {"delay": [[1.5, 2.0]], "slew": [[15.0, 20.0]]}


def test_slowest_refuses_mixed_grids_and_nothing():
    with pytest.raises(ch.CharacterisationError):
        ch.slowest([])
    with pytest.raises(ch.CharacterisationError):
        ch.slowest([grid(1.0, 1.0), {"delay": [[1.0]], "slew": [[1.0]]}])


@pytest.mark.parametrize("slew, fails", [(19.99, False), (20.01, True)])
def test_window_must_hold_four_delays_and_five_slews(slew, fails):
    arc = {"pin": "POUT", "related": "PIN", "edge": "fall", "delay_ns": [[0.1, 25.0]], "slew_ns": [[1.0, slew]]}
    if fails:
        with pytest.raises(ch.CharacterisationError, match="settle window"):
            ch.check_window([arc], 200)
    else:
        ch.check_window([arc], 200)


# stimulus

def test_first_edge_comes_from_the_operating_point():
    when = ch.timing(1, 0.6, settle_ns=100)
    assert when.edges == (pytest.approx(2.0 + 1.0),)
    assert when.start == pytest.approx(2.5)
    assert when.end == pytest.approx(3.0 + 1.0 + 100)


def test_later_edge_waits_one_window_after_the_earlier():
    when = ch.timing(2, 0.6, settle_ns=100)
    assert when.edges == (100, pytest.approx(201.0))
    assert when.ramps[0] == pytest.approx(0.5 / 0.6)


def test_pair_ramps_between_its_own_levels():
    cell = schematic.load("HINV_1")
    when = ch.timing(1, 0.6, settle_ns=100)
    states = [(0,), (1,)]
    assert ch.pwl(cell, "PIN", states, when, 3.3) == [(0.0, 0.99), (2.5, 0.99), (3.5, 3.3)]
    assert ch.pwl(cell, "NIN", states, when, 3.3) == [(0.0, 0.0), (2.5, 0.0), pytest.approx((3.5, 2.61))]


# measurement

def test_edge_delay_and_slew_of_a_straight_ramp():
    when = ch.Timing(edges=(10.0,), ramps=(1.0,), settle=20)
    times = [0, 9.5, 10.5, 12.5, 31]
    volts = [3.3, 3.3, 3.3, 1.3, 1.3]
    found = ch.measure(times, volts, when, False, (1.6, 3.0), "test")
    assert found["delay"] == pytest.approx(1.5)
    assert found["slew"] == pytest.approx(1.2)


@pytest.mark.parametrize("end, fails", [(1.599, False), (1.601, True)])
def test_output_that_stops_short_of_its_zero_fails(end, fails):
    when = ch.Timing(edges=(1.0,), ramps=(0.1,), settle=20)
    times = [at / 10 for at in range(0, 220)]
    volts = falling(times, 3.3, end)
    if fails:
        with pytest.raises(ch.CharacterisationError, match="does not pass"):
            ch.measure(times, volts, when, False, (1.6, 3.0), "test")
    else:
        assert ch.measure(times, volts, when, False, (1.6, 3.0), "test")["slew"] > 0


def test_output_moving_the_wrong_way_fails():
    when = ch.Timing(edges=(1.0,), ramps=(0.1,), settle=20)
    times = [at / 10 for at in range(0, 220)]
    with pytest.raises(ch.CharacterisationError):
        ch.measure(times, falling(times, 3.3, 0.5), when, True, (1.6, 3.0), "test")


def test_charge_of_a_current_pulse():
    times = [0, 1, 1.001, 3, 3.001, 10]
    amperes = [0, 0, 1e-3, 1e-3, 0, 0]
    assert ch.charge(times, amperes, 0.5) == pytest.approx(2e-12, rel=1e-3)


# netlists

def test_cli_fails_on_missing_netlist(tmp_path, capsys):
    code = ch.main(["HINV_1", "--corner", "typ_3p30V_25C", "--netlist", str(tmp_path / "none.spice"),
                    "--out", str(tmp_path)])
    assert code == 1
    assert "no netlist" in capsys.readouterr().err


# runs in ngspice

STUCK = """\
* an HINV_1 whose outputs never move
.subckt HINV_1 PIN NIN POUT NOUT VDD VSS
rp POUT VDD 1k
rn NOUT VSS 1k
rpin PIN VSS 1meg
rnin NIN VSS 1meg
.ends
"""

BROKEN = """\
.subckt HINV_1 PIN NIN POUT NOUT VDD VSS
X0 POUT PIN VDD VDD sg13_hv_nowhere w=1u l=0.45u
.ends
"""


def test_output_that_never_switches_is_a_failed_measure(tmp_path):
    netlist = tmp_path / "HINV_1.spice"
    netlist.write_text(STUCK)
    cell = schematic.load("HINV_1")
    arc = ch.arcs(cell)[0]
    with pytest.raises(ch.CharacterisationError, match="does not pass"):
        ch.run_arc(cell, netlist, TYPICAL, arc, tmp_path / "run", slews=(0.05,), loads=(2.0,))


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "HINV_1.spice"
    netlist.write_text(BROKEN)
    cell = schematic.load("HINV_1")
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        ch.run_arc(cell, netlist, TYPICAL, ch.arcs(cell)[0], tmp_path / "run", slews=(0.05,), loads=(2.0,))


def test_static_state_off_its_level_fails(tmp_path):
    netlist = tmp_path / "HINV_1.spice"
    netlist.write_text(STUCK)
    with pytest.raises(ch.CharacterisationError, match="not at logic"):
        ch.run_static(schematic.load("HINV_1"), netlist, TYPICAL, tmp_path / "run")


def test_pin_capacitance_of_a_known_load(tmp_path):
    # a 3 fF capacitor on each input stands in for the gates
    netlist = tmp_path / "HINV_1.spice"
    netlist.write_text(""".subckt HINV_1 PIN NIN POUT NOUT VDD VSS
cp PIN VSS 3f
cn NIN VSS 3f
bp POUT VSS v=3.3-(v(PIN)-0.99)*3.3/2.31
bn NOUT VSS v=3.3-v(NIN)*3.3/2.61
.ends
""")
    cell = schematic.load("HINV_1")
    _, charges = ch.run_arc(cell, netlist, TYPICAL, ch.arcs(cell)[0], tmp_path / "run", slews=(0.05,), loads=(2.0,))
    assert charges["PIN"] == pytest.approx(3e-15, rel=0.01)
    assert charges["NIN"] == pytest.approx(3e-15, rel=0.01)



# three-state outputs

CASES = Path(__file__).resolve().parent / "cases"


def tristate(condition="!EN"):
    return Cell(name="TTRI", ports=[("A", "input"), ("EN", "input"), ("Y", "output"), ("VDD", "power"), ("VSS", "ground")],
                functions={"Y": "!A"}, three_state={"Y": condition})


def test_driver_off_capacitance_sees_a_known_capacitor(tmp_path):
    plain = (CASES / "tristate_inverter.spice").read_text()
    loaded = tmp_path / "loaded.spice"
    loaded.write_text(plain.replace(".ends", "cextra Y VSS 5f\n.ends"))
    bare = ch.run_off_capacitance(tristate(), CASES / "tristate_inverter.spice", TYPICAL, "Y", tmp_path / "bare")
    more = ch.run_off_capacitance(tristate(), loaded, TYPICAL, "Y", tmp_path / "more")
    assert bare["state"] == "!A & !EN"
    assert 0 < bare["rise_pf"] < 0.01 and 0 < bare["fall_pf"] < 0.01
    assert more["rise_pf"] - bare["rise_pf"] == pytest.approx(0.005, rel=0.02)
    assert more["fall_pf"] - bare["fall_pf"] == pytest.approx(0.005, rel=0.02)


def test_output_that_is_never_off_fails(tmp_path):
    with pytest.raises(ch.CharacterisationError, match="no input state turns Y off"):
        ch.run_off_capacitance(tristate("A & !A"), CASES / "tristate_inverter.spice", TYPICAL, "Y", tmp_path)


def test_three_state_needs_a_function():
    with pytest.raises(ValueError, match="has no function"):
        Cell(name="TTRI", ports=[("A", "input"), ("Y", "output")], three_state={"Y": "A"})


# operating points

def test_operating_points_in_order():
    log = "state 0\ni(vvdd) = -1.0e-06\nstate 1\ni(vvdd) = -2.0e-06\n"
    assert ch.operating_points(log, "static.log", 2, ["i(vvdd)"]) == [{"i(vvdd)": -1e-6}, {"i(vvdd)": -2e-6}]


@pytest.mark.parametrize("log, reason", [
    ("state 0\ni(vvdd) = -1.0e-06\n", "found 1 of 2"),
    ("state 1\ni(vvdd) = -1.0e-06\nstate 0\ni(vvdd) = -2.0e-06\n", "out of order"),
    ("state 0\ni(vvdd) = -1.0e-06\nstate 1\ni(vvdd) = garbled\n", "no value"),
])
def test_garbled_operating_points_fail(log, reason):
    with pytest.raises(ch.CharacterisationError, match=reason):
        ch.operating_points(log, "static.log", 2, ["i(vvdd)"])


# schematic rails and pairs

PAIR_PORTS = [("PA", "input"), ("NA", "input"), ("POUT", "output"), ("VDD", "power")]


@pytest.mark.parametrize("rails, pairs, reason", [
    ({"PA": "Q", "NA": "N"}, [("PA", "NA")], "is not P or N"),
    ({"PA": "P", "NA": "N", "VDD": "P"}, [("PA", "NA")], "not a signal"),
    ({"PA": "N", "NA": "P"}, [("PA", "NA")], "not a P-rail input and an N-rail input"),
    ({"PA": "P", "NA": "N", "POUT": "P"}, [("PA", "POUT")], "not a P-rail input and an N-rail input"),
    ({"PA": "P", "NA": "N"}, [("PA", "NA"), ("PA", "NA")], "in two pairs"),
])
def test_bad_rails_and_pairs_are_refused(rails, pairs, reason):
    with pytest.raises(ValueError, match=reason):
        Cell(name="TPAIR", ports=PAIR_PORTS, rails=rails, pairs=pairs)


def inverter(**changes):
    """A dual-rail inverter on PA and NA, a receiver unless changes say otherwise."""
    devices = [Device("M1", "pmos", "POUT", "PA", "VDD", "VDD", 1.0, 0.45, "strong"),
               Device("M2", "pmos", "VSS", "NOUT", "POUT", "VDD", 0.3, 0.7, "weak"),
               Device("M3", "nmos", "VDD", "POUT", "NOUT", "VSS", 0.3, 0.7, "weak"),
               Device("M4", "nmos", "NOUT", "NA", "VSS", "VSS", 1.0, 0.45, "strong")]
    ports = PAIR_PORTS[:2] + [("POUT", "output"), ("NOUT", "output"), ("VDD", "power"), ("VSS", "ground")]
    fields = {"name": "TINV", "ports": ports, "devices": devices,
              "functions": {"POUT": "!PA | !NA", "NOUT": "!PA & !NA"},
              "rails": {"PA": "P", "NA": "N", "POUT": "P", "NOUT": "N"}, "pairs": [("PA", "NA")], "receiver": True}
    return Cell(**(fields | changes))


def test_receiver_is_declared_and_follows_the_rule():
    assert inverter().receiver
    assert inverter(receiver=False, not_receiver="a test of the reason").not_receiver
    names = ("HINV_1", "HINV_2", "HNAND2_1", "HNOR2_1", "HOAI21_1", "HAOI21_1", "HTAP_1")
    assert [schematic.load(name).receiver for name in names] == [True] * 6 + [False]
    assert all(schematic.load(name).crossed_inputs() == [] for name in names)
    # A is full-swing and drives both networks
    with pytest.raises(ValueError, match="every input of a receiver is in a pair"):
        dataclasses.replace(schematic.load("HSPLIT_1"), receiver=True, not_receiver="")


@pytest.mark.parametrize("drive_of, refused", [
    (("HINV_1", 2), False),
    (("HINV_1", 1), True),
    (("HINV_1", 2.0), True),
    ((2, "HINV_1"), True),
    (("HINV_1",), True),
])
def test_drive_of_names_a_cell_and_a_whole_drive_above_one(drive_of, refused):
    if refused:
        with pytest.raises(ValueError, match="drive_of is a cell name and a whole drive"):
            inverter(drive_of=drive_of)
    else:
        assert inverter(drive_of=drive_of).drive_of == ("HINV_1", 2)


@pytest.mark.parametrize("changes, reason", [
    ({"receiver": False}, "says whether it is a receiver"),
    ({"not_receiver": "left out"}, "gives no reason"),
    ({"rails": {"PA": "P", "NA": "N", "POUT": "P"}}, "P-rail POUT and an N-rail NOUT"),
    ({"ports": PAIR_PORTS[:2] + [("B", "input"), ("POUT", "output"), ("NOUT", "output")]},
     "every input of a receiver is in a pair"),
])
def test_a_receiver_that_breaks_the_rule_is_refused(changes, reason):
    with pytest.raises(ValueError, match=reason):
        inverter(**changes)


def test_an_input_that_drives_the_other_device_kind_is_no_receiver(tmp_path):
    merge = inverter()
    crossed = [dataclasses.replace(device, gate="PA") if device.name == "M4" else device for device in merge.devices]
    assert inverter().crossed_inputs() == []
    assert inverter(devices=crossed).crossed_inputs() == ["P-rail input PA drives nmos M4"]
    with pytest.raises(ch.CharacterisationError, match="no receiver: P-rail input PA drives nmos M4"):
        ch.run_transfers(inverter(devices=crossed), tmp_path / "none.spice", tmp_path / "none.spice",
                         corners.CORNERS["typ_3p30V_25C"], tmp_path)
    with pytest.raises(liberty.LibertyError, match="no receiver: P-rail input PA drives nmos M4"):
        liberty.receivers([inverter(devices=crossed)], {"TINV": {"transfers": [{"pair": ["PA", "NA"]}]}})
    assert not inverter(devices=crossed, receiver=False, not_receiver="PA also drives an n-device").receiver


def test_pairs_give_the_legal_expression():
    assert hnand2().legal() == "!(PA ^ NA) & !(PB ^ NB)"
    assert hnand2().groups() == [("PA", "NA"), ("PB", "NB")]
    assert tristate().legal() is None
