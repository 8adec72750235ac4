import pytest

from wolmark import characterise as ch
from wolmark import schematic
from wolmark.schematic import Cell
from wolmark.views import liberty


def merge_cell(**changes):
    fields = dict(name="TMERGE", ports=[("PIN", "input"), ("NIN", "input"), ("Y", "output")],
                  functions={"Y": "!(PIN | NIN)"}, three_state={"Y": "PIN & !NIN"},
                  legal_inputs="PIN | !NIN", legal_reason="two strikes", rails={"PIN": "P", "NIN": "N"},
                  pairs=[("PIN", "NIN")], plain_outputs=["Y"], not_receiver="a single full-swing output")
    fields.update(changes)
    return Cell(**fields)


def plain_cell(inputs, function, condition=""):
    ports = [(pin, "input") for pin in inputs] + [("Y", "output")]
    return Cell(name="TPLAIN", ports=ports, functions={"Y": function},
                three_state={"Y": condition} if condition else {})


def arc_summary(arc):
    return (arc.pin, arc.edge, arc.kind, arc.table, arc.before, arc.after, arc.level)


# legal states and driven values

def test_merge_cell_leaves_out_pin_low_with_nin_high():
    assert ch.pin_states(merge_cell()) == [(0, 0), (1, 0), (1, 1)]


def test_a_cell_without_pairs_has_every_state():
    assert ch.pin_states(plain_cell(["A", "EN"], "!A", "!EN")) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_driven_value_is_none_while_the_output_is_off():
    cell = merge_cell()
    assert [ch.driven(cell, "Y", bits) for bits in ((0, 0), (1, 0), (1, 1))] == [1, None, 0]


# arcs

def test_hmerge_has_exactly_four_arcs_with_liberty_edges():
    found = ch.pin_arcs(schematic.load("HMERGE_1"))
    assert sorted(arc_summary(arc) for arc in found) == sorted([
        ("PIN", 0, "three_state_enable", "rise", (1, 0), (0, 0), 1),
        ("PIN", 1, "three_state_disable", "fall", (0, 0), (1, 0), 1),
        ("NIN", 1, "three_state_enable", "fall", (1, 0), (1, 1), 0),
        ("NIN", 0, "three_state_disable", "rise", (1, 1), (1, 0), 0),
    ])
    assert {arc.output for arc in found} == {"Y"}


def test_combinational_arc_takes_the_level_after_the_edge():
    found = ch.pin_arcs(plain_cell(["A", "EN"], "!A", "!EN"))
    data = [arc for arc in found if arc.pin == "A"]
    assert {(arc.edge, arc.kind, arc.table) for arc in data} == {(1, "combinational", "fall"),
                                                                  (0, "combinational", "rise")}


# approach

def replay(cell, arc, states):
    """Whether the states move one input at a time through legal states, and the level the
    output was last driven to before the edge."""
    legal = set(ch.pin_states(cell))
    assert all(state in legal for state in states)
    assert all(sum(a != b for a, b in zip(first, second)) == 1 for first, second in zip(states, states[1:]))
    held = None
    for state in states[:-1]:
        value = ch.driven(cell, arc.output, state)
        held = held if value is None else value
    return held


@pytest.mark.parametrize("kind", ["three_state_enable", "three_state_disable"])
def test_hmerge_sequences_end_on_the_arc(kind):
    cell = schematic.load("HMERGE_1")
    for arc in [arc for arc in ch.pin_arcs(cell) if arc.kind == kind]:
        states = ch.approach(cell, arc)
        assert states[0] == (0, 0) and states[-2:] == [arc.before, arc.after]
        held = replay(cell, arc, states)
        assert held == (1 - arc.level if kind == "three_state_enable" else arc.level), arc.name()


def test_enable_of_pin_falling_first_drives_y_low():
    # Y is high from the start, so the sequence passes PIN = NIN = 1 before splitting again
    cell = schematic.load("HMERGE_1")
    arc = next(arc for arc in ch.pin_arcs(cell) if arc.pin == "PIN" and arc.kind == "three_state_enable")
    assert ch.approach(cell, arc) == [(0, 0), (1, 0), (1, 1), (1, 0), (0, 0)]


def test_enable_of_nin_rising_keeps_the_high_level_from_the_start():
    cell = schematic.load("HMERGE_1")
    arc = next(arc for arc in ch.pin_arcs(cell) if arc.pin == "NIN" and arc.kind == "three_state_enable")
    assert ch.approach(cell, arc) == [(0, 0), (1, 0), (1, 1)]


@pytest.mark.parametrize("inputs", [("A", "B", "C", "D"), ("A", "C", "D", "B")])
def test_approach_takes_the_shorter_of_two_routes_in_either_order(inputs):
    # Y is driven high by B alone (three states) or by C and D together (five)
    cell = plain_cell(list(inputs), "B | (C & D)", "A")

    def bits(*high):
        return tuple(int(pin in high) for pin in inputs)

    arc = ch.PinArc("Y", "A", 0, bits("A"), bits(), "three_state_enable", 0)
    assert ch.approach(cell, arc) == [bits(), bits("B"), bits("A", "B"), bits("A"), bits()]
    assert replay(cell, arc, ch.approach(cell, arc)) == 1


def test_approach_needs_the_all_low_state_to_drive():
    cell = plain_cell(["A", "EN"], "!A", "!EN")
    arc = next(arc for arc in ch.pin_arcs(cell) if arc.kind == "three_state_disable")
    with pytest.raises(ch.CharacterisationError, match="every input low must be legal and drive Y"):
        ch.approach(cell, arc)


def test_approach_fails_where_no_sequence_reaches_the_level():
    # Y can never be driven high, so no enable arc to low can start from a high Y
    cell = plain_cell(["A", "B"], "A & !A", "A")
    arc = ch.PinArc("Y", "A", 0, (1, 0), (0, 0), "three_state_enable", 0)
    with pytest.raises(ch.CharacterisationError, match="no legal sequence"):
        ch.approach(cell, arc)


# sense

def test_hmerge_senses():
    # an enable arc's sense names the edge that turns Y on, a disable arc's the edge that turns it off
    cell = schematic.load("HMERGE_1")
    assert ch.pin_sense(cell, "Y", "PIN", "three_state_enable") == "negative_unate"
    assert ch.pin_sense(cell, "Y", "NIN", "three_state_enable") == "positive_unate"
    assert ch.pin_sense(cell, "Y", "PIN", "three_state_disable") == "positive_unate"
    assert ch.pin_sense(cell, "Y", "NIN", "three_state_disable") == "negative_unate"


@pytest.mark.parametrize("function, condition, kind", [("A ^ B", "", "combinational"),
                                                       ("A", "A ^ B", "three_state_enable"),
                                                       ("A", "A ^ B", "three_state_disable")])
def test_an_input_that_moves_the_output_both_ways_is_non_unate(function, condition, kind):
    # with "A ^ B" off, A rising turns Y off where B is low and on where B is high
    assert ch.pin_sense(plain_cell(["A", "B"], function, condition), "Y", "A", kind) == "non_unate"


def test_enable_input_of_a_plain_three_state_inverter():
    cell = plain_cell(["A", "EN"], "!A", "!EN")
    assert ch.pin_sense(cell, "Y", "EN", "three_state_enable") == "positive_unate"
    assert ch.pin_sense(cell, "Y", "EN", "three_state_disable") == "negative_unate"
    assert ch.pin_sense(cell, "Y", "A") == "negative_unate"


# disable measurement

EDGE = ch.Timing(edges=(10.0,), ramps=(1.0,), settle=20)


def straight(level, end):
    """Output driven to level until 10 ns, then moving in a straight line for 1 ns to end."""
    start = 3.3 if level else 0.0
    return [0.0, 9.5, 10.0, 11.0, 30.0], [start, start, start, end, end]


@pytest.mark.parametrize("level, end", [(1, 2.969), (0, 0.331)])
def test_disable_delay_just_past_its_tenth(level, end):
    # the output moves 0.331 V in 1 ns from the input's 50 % point, so it has moved 0.33 V at 0.33/0.331 ns
    times, values = straight(level, end)
    assert ch.measure_disable(times, values, EDGE, level, 3.3, "test") == pytest.approx(0.33 / 0.331, rel=1e-9)


@pytest.mark.parametrize("level, end", [(1, 2.971), (0, 0.329)])
def test_disable_just_short_of_its_tenth_fails(level, end):
    times, values = straight(level, end)
    with pytest.raises(ch.CharacterisationError, match="never moves 0.33 V"):
        ch.measure_disable(times, values, EDGE, level, 3.3, "test")


@pytest.mark.parametrize("level", [0, 1])
def test_output_that_never_moves_fails(level):
    times, values = straight(level, 3.3 if level else 0.0)
    with pytest.raises(ch.CharacterisationError, match="never moves"):
        ch.measure_disable(times, values, EDGE, level, 3.3, "test")


def test_output_moving_away_from_the_other_rail_fails():
    times = [0.0, 9.5, 10.0, 11.0, 30.0]
    with pytest.raises(ch.CharacterisationError, match="never moves"):
        ch.measure_disable(times, [2.9, 2.9, 2.9, 3.3, 3.3], EDGE, 1, 3.3, "test")


# timing groups of the three-state arcs

def wrapped(lines):
    """Timing lines inside a library, read back."""
    text = "\n".join(["library (x) {", "  cell (TMERGE) {", "    pin (Y) {", *lines, "    }", "  }", "}"])
    return liberty.read_liberty(text).one("cell", "TMERGE").all("pin")[0].all("timing")[0]


def test_disable_arc_transition_is_a_scalar_zero():
    edges = {"fall": {"sense": "negative_unate", "delay_ns": [[0.2, 0.3]], "slew_ns": None}}
    timing = wrapped(liberty.timing_lines(merge_cell(), "Y", "PIN", "three_state_disable", edges, "delay_1x2"))
    assert timing.attributes["timing_type"] == "three_state_disable"
    assert timing.attributes["timing_sense"] == "negative_unate"
    assert [group.arguments for group in timing.all("cell_fall")] == [["delay_1x2"]]
    assert liberty.table(timing.all("cell_fall")[0]) == [[0.2, 0.3]]
    transitions = timing.all("fall_transition")
    assert [group.arguments for group in transitions] == [["scalar"]]
    assert transitions[0].attributes["values"] == ["0"]
    assert not timing.all("cell_rise") and not timing.all("rise_transition")


def test_enable_arc_keeps_its_transition_table():
    table = [[0.1, 0.2]]
    edges = {"rise": {"sense": "negative_unate", "delay_ns": table, "slew_ns": table}}
    timing = wrapped(liberty.timing_lines(merge_cell(), "Y", "PIN", "three_state_enable", edges, "delay_1x2"))
    assert [group.arguments for group in timing.all("rise_transition")] == [["delay_1x2"]]


def test_unknown_timing_type_fails():
    edges = {"fall": {"sense": "negative_unate", "delay_ns": [[0.2]], "slew_ns": None}}
    with pytest.raises(liberty.LibertyError, match="timing type 'three_state'"):
        liberty.timing_lines(merge_cell(), "Y", "PIN", "three_state", edges, "delay_1x1")


def test_combinational_arc_with_one_edge_fails():
    edges = {"rise": {"sense": "negative_unate", "delay_ns": [[0.2]], "slew_ns": [[0.1]]}}
    with pytest.raises(liberty.LibertyError, match="only a rise edge"):
        liberty.timing_lines(merge_cell(), "Y", "PIN", "combinational", edges, "delay_1x1")


def test_mixed_senses_fail():
    edges = {"rise": {"sense": "negative_unate", "delay_ns": [[0.2]], "slew_ns": [[0.1]]},
             "fall": {"sense": "positive_unate", "delay_ns": [[0.2]], "slew_ns": [[0.1]]}}
    with pytest.raises(liberty.LibertyError, match="senses negative_unate and positive_unate"):
        liberty.timing_lines(merge_cell(), "Y", "PIN", "three_state_enable", edges, "delay_1x1")


def test_disable_arc_without_delays_fails():
    edges = {"rise": {"sense": "positive_unate", "delay_ns": [], "slew_ns": None}}
    with pytest.raises(liberty.LibertyError, match="has no delay_ns for rise"):
        liberty.timing_lines(merge_cell(), "Y", "NIN", "three_state_disable", edges, "delay_1x1")


# timing entries from the arcs

def test_pin_timings_pick_the_slowest_and_leave_disable_slews_out(monkeypatch, tmp_path):
    cell = schematic.load("HMERGE_1")

    def run(cell, netlist, corner, arc, folder):
        delay = {"three_state_enable": 0.1, "three_state_disable": 0.4}[arc.kind] + 0.01 * arc.edge
        slew = None if arc.kind == "three_state_disable" else [[0.05]]
        return {"delay": [[delay]], "slew": slew}, 1e-15 * (2 + arc.edge)

    monkeypatch.setattr(ch, "run_pin_arc", run)
    timings, capacitance = ch.pin_timings(cell, tmp_path / "cell.spice", None, tmp_path)
    found = {(entry["related"], entry["type"]): entry for entry in timings}
    assert sorted(found) == [("NIN", "three_state_disable"), ("NIN", "three_state_enable"),
                             ("PIN", "three_state_disable"), ("PIN", "three_state_enable")]
    assert found["PIN", "three_state_disable"]["edge"] == "fall"
    assert found["PIN", "three_state_disable"]["slew_ns"] is None
    assert found["PIN", "three_state_disable"]["delay_ns"] == [[pytest.approx(0.41)]]
    assert found["NIN", "three_state_enable"]["slew_ns"] == [[0.05]]
    assert found["PIN", "three_state_enable"]["sense"] == "negative_unate"
    assert found["PIN", "three_state_disable"]["sense"] == "positive_unate"
    assert capacitance["PIN"] == {"rise": [pytest.approx(3e-15)], "fall": [pytest.approx(2e-15)]}


# hold of a split pair

HOLD = ch.Timing(edges=(1.0,), ramps=(0.002,), settle=10)


def hold_wave(points, end=25.0, step=0.001):
    """Times every step ns to end, and a wave through (time, volts) points, flat outside them."""
    times = [at * step for at in range(int(round(end / step)) + 1)]
    values = []
    for at in times:
        if at <= points[0][0]:
            values.append(points[0][1])
        elif at >= points[-1][0]:
            values.append(points[-1][1])
        else:
            index = next(number for number, point in enumerate(points) if point[0] >= at)
            (left, low), (right, high) = points[index - 1], points[index]
            values.append(low + (high - low) * (at - left) / (right - left))
    return times, values


def test_hmerge_splits_two_ways():
    ways = ch.hold_ways(schematic.load("HMERGE_1"))
    assert sorted((way.pin, way.edge, way.before, way.level) for way in ways) == [
        ("NIN", 0, (1, 1), 0), ("PIN", 1, (0, 0), 1)]


def test_hold_figures_of_a_step_and_a_recovery():
    times, values = hold_wave([(0.999, 0.0), (1.001, -0.5), (3.0, -0.4), (25.0, -0.4)])
    found = ch.hold_figures(times, values, HOLD)
    assert found["before_v"] == pytest.approx(0.0)
    assert found["step_v"] == pytest.approx(-0.5)
    assert found["step_after_ns"] == pytest.approx(0.001)
    assert found["change_v"] == pytest.approx(0.1)


@pytest.mark.parametrize("first, second", [(0.1, -0.2), (-0.1, 0.2), (0.2, -0.1), (-0.2, 0.1)])
def test_hold_step_is_the_further_of_two_excursions_in_either_order(first, second):
    times, values = hold_wave([(0.999, 3.0), (1.5, 3.0 + first), (2.0, 3.0), (3.0, 3.0 + second), (4.0, 3.0)])
    found = ch.hold_figures(times, values, HOLD)
    further = first if abs(first) > abs(second) else second
    assert found["step_v"] == pytest.approx(further)
    assert found["step_after_ns"] == pytest.approx(0.5 if further == first else 2.0)


def test_hold_step_looks_no_further_than_its_window():
    # the excursion 10.5 ns after the edge lies past the window and does not count as the step
    times, values = hold_wave([(1.0, 0.0), (1.5, 0.05), (2.0, 0.0), (11.5, 0.0), (12.0, 0.3), (12.5, 0.0)])
    found = ch.hold_figures(times, values, HOLD)
    assert found["step_v"] == pytest.approx(0.05)
    assert found["change_v"] == pytest.approx(-0.05)


@pytest.mark.parametrize("end, fails", [(11.002, False), (10.99, True)])
def test_hold_run_that_stops_before_the_window_ends_fails(end, fails):
    # the step comes 1.001 ns into the run, so its window ends at 11.001 ns
    times, values = hold_wave([(0.999, 0.0), (1.001, -0.5), (20.0, -0.4)], end=end)
    if fails:
        with pytest.raises(ch.CharacterisationError, match="stops at"):
            ch.hold_figures(times, values, HOLD)
    else:
        assert ch.hold_figures(times, values, HOLD)["step_v"] == pytest.approx(-0.5)


@pytest.mark.parametrize("rail, before, step, ends", [(3.3, 3.3, 0.1, (3.3, 3.4)), (0.0, 0.0, -0.5, (-0.5, 0.0)),
                                                       (0.0, 0.001, 0.2, (0.0, 0.201))])
def test_hold_sweep_runs_from_the_rail_to_the_stepped_level(rail, before, step, ends):
    levels = ch.hold_sweep(rail, {"before_v": before, "step_v": step}, count=11)
    assert len(levels) == 11
    assert (levels[0], levels[-1]) == pytest.approx(ends)
    assert levels == sorted(levels)


@pytest.mark.parametrize("order", [1, -1])
def test_droop_bound_takes_the_largest_current_in_either_order(order):
    currents = [1e-9, -3e-9, 2e-9][::order]
    levels = [0.0, -0.1, -0.2][::order]
    found = ch.droop_bound(currents, levels, 0.0065)
    assert found["largest_current_a"] == -3e-9
    assert found["current_at_v"] == -0.1
    assert found["droop_bound_v"] == pytest.approx(3e-9 * 10e-9 / 16.5e-15)


@pytest.mark.parametrize("currents, levels, capacitance, load, message", [
    ([], [], 0.0065, 10.0, "0 currents for 0"),
    ([1e-9], [0.0, 0.1], 0.0065, 10.0, "1 currents for 2"),
    ([1e-9], [0.0], 0.0, 0.0, "holds nothing"),
])
def test_droop_bound_of_missing_or_garbled_inputs_fails(currents, levels, capacitance, load, message):
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.droop_bound(currents, levels, capacitance, load_ff=load)


def test_hold_run_needs_an_edge_that_turns_an_output_off(tmp_path):
    cell = plain_cell(["A"], "!A")
    with pytest.raises(ch.CharacterisationError, match="no input edge from a legal state turns an output off"):
        ch.run_hold(cell, tmp_path / "none.spice", None, tmp_path)


def test_hold_edge_is_far_faster_than_the_tables():
    assert ch.hold_timing().ramps[-1] == pytest.approx(ch.HOLD_SLEW_NS / 0.6)
    assert ch.HOLD_SLEW_NS * 10 < min(ch.SLEWS_NS)


# the off state

def test_off_state_of_a_dual_rail_output_is_a_split_pair():
    assert ch.off_state(merge_cell(), "Y") == {"PIN": 1, "NIN": 0}


def test_a_three_state_output_that_no_legal_state_turns_off_is_refused():
    # with only the agreeing states legal, nothing turns Y off
    with pytest.raises(ch.CharacterisationError, match="no input state turns Y off"):
        ch.off_state(merge_cell(legal_inputs="", legal_reason=""), "Y")
