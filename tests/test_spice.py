import pytest

from wolmark import schematic, spice


# decks

def test_header_keeps_models_then_netlists_then_options():
    lines = spice.header([".lib models.lib mos_tt", ".temp 25"], ["cell.spice", "driver.spice"], "reltol=1e-4")
    assert lines == [".lib models.lib mos_tt", ".temp 25", '.include "cell.spice"', '.include "driver.spice"',
                     ".options reltol=1e-4"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="run signoff extract"):
        spice.check_netlist(schematic.load("HINV_1"), tmp_path / "HINV_1.spice")


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "HINV_1.spice"
    path.write_text(".subckt HINV_1 NIN PIN POUT NOUT VDD VSS\n.ends\n")
    with pytest.raises(spice.SpiceError, match="has ports"):
        spice.check_netlist(schematic.load("HINV_1"), path)
    path.write_text(".subckt HTAP_1 VDD VSS\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no subcircuit"):
        spice.check_netlist(schematic.load("HINV_1"), path)


# runs

DIVIDER = ["* divider", "v1 top 0 3", "r1 top middle 1k", "r2 middle 0 2k",
           ".control", "op", "print v(middle)", "quit", ".endc", ".end"]


def test_a_clean_run_returns_its_log(tmp_path):
    log = spice.run(DIVIDER, tmp_path, "divider")
    assert "v(middle) = 2.000000e+00" in log
    assert (tmp_path / "divider.log").read_text() == log


def test_an_error_line_fails_the_run(tmp_path):
    deck = DIVIDER[:5] + ["frobnicate"] + DIVIDER[5:]
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(deck, tmp_path, "divider")
    # simulate leaves the error lines to stopped_cases
    assert "frobnicate" in spice.simulate(deck, tmp_path, "cases")


def test_a_stopped_transient_is_run_again_and_any_other_error_fails():
    stopped = "start 0\ncase 0\nstart 1\ndoAnalyses: TRAN:  Timestep too small; time = 2e-09\ncase 1\n"
    stopped += "Error: measure  g1_pout_after_min  (MIN) : out of interval\nstart 2\ncase 2\n"
    assert spice.stopped_cases(stopped, "strikes.log") == [1]
    with pytest.raises(spice.SpiceError, match="in case 0"):
        spice.stopped_cases("start 0\ncase 0\nError: measure x failed\n", "strikes.log")
    with pytest.raises(spice.SpiceError, match="set-up and sweep"):
        spice.stopped_cases("Error: no such vector v(r_pout)\nstart 0\ncase 0\n", "strikes.log")


def test_each_retry_takes_the_cases_still_stopped(tmp_path, monkeypatch):
    stuck = "start {0}\ndoAnalyses: TRAN:  Timestep too small; time = 2e-09\ncase {0}\n"
    logs = {"chain_retry1": "start 1\ncase 1\n" + stuck.format(3), "chain_retry2": "start 3\ncase 3\n"}
    decks = []

    def deck_for(numbers, step):
        decks.append((list(numbers), step))
        return []

    monkeypatch.setattr(spice, "simulate", lambda deck, folder, stem: logs[stem])
    rounds, pending = spice.run_again([1, 3], deck_for, tmp_path, "chain")
    assert decks == [([1, 3], spice.RETRY_STEPS_NS[0]), ([3], spice.RETRY_STEPS_NS[1])]
    assert [(step, done) for step, done, _, _ in rounds] == [(spice.RETRY_STEPS_NS[0], [1]),
                                                              (spice.RETRY_STEPS_NS[1], [3])]
    assert pending == []

    logs["chain_retry2"] = stuck.format(3)
    assert spice.run_again([1, 3], deck_for, tmp_path, "chain")[1] == [3]


# wrdata files

def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_waves_are_read(tmp_path):
    path = write(tmp_path / "w.txt", [" time v(pout)", " 0 3.3", " 1e-9 1.0"])
    times, waves = spice.read_waves(path, ["v(pout)"], 1.0)
    assert times == [0, 1.0]
    assert waves["v(pout)"] == [3.3, 1.0]


@pytest.mark.parametrize("lines, reason", [
    ([" time v(nout)", " 0 3.3", " 1e-9 1.0"], "header"),
    ([" time v(pout)", " 0 3.3", " 1e-9 1.0 2.0"], "garbled"),
    ([" time v(pout)", " 0 3.3", " 1e-9 nan"], "garbled"),
    ([" time v(pout)", " 0 3.3", " 1e-9 1.0x"], "garbled"),
    ([" time v(pout)", " 0 3.3", " 0 1.0"], "does not rise"),
    ([" time v(pout)", " 0 3.3", " 0.5e-9 1.0"], "stops"),
    ([], "header"),
])
def test_garbled_waves_fail(tmp_path, lines, reason):
    path = write(tmp_path / "w.txt", lines)
    with pytest.raises(spice.SpiceError, match=reason):
        spice.read_waves(path, ["v(pout)"], 1.0)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no data"):
        spice.read_waves(tmp_path / "none.txt", ["v(pout)"], 1.0)


def test_a_sweep_is_read_by_its_scale(tmp_path):
    names = ["v(g1_pout)", "v(g1_nout)"]
    path = write(tmp_path / "transfer.txt", [" v-sweep v(g1_pout) v(g1_nout)", " 0 3.3 2.6", " 0.002 3.3 2.59"])
    sweep, columns = spice.read_columns(path, "v-sweep", names)
    assert sweep == [0, 0.002] and columns["v(g1_nout)"] == [2.6, 2.59]
    with pytest.raises(spice.SpiceError, match="header"):
        spice.read_columns(path, "time", names)
    write(path, [" v-sweep v(g1_pout) v(g1_nout)", " 0 3.3 2.6", " 0.002 3.3 nan?"])
    with pytest.raises(spice.SpiceError, match="line 3 is garbled"):
        spice.read_columns(path, "v-sweep", names)


def test_crossing_is_interpolated_and_direction_matters():
    assert spice.crossing([0, 1, 2], [0, 1, 2], 1.5, True, 0) == pytest.approx(1.5)
    assert spice.crossing([0, 1, 2], [0, 1, 2], 1.5, False, 0) is None
    assert spice.crossing([0, 1, 2, 3], [0, 2, 0, 2], 1.0, True, 1.5) == pytest.approx(2.5)


def test_value_at_a_time_is_interpolated_and_held_past_the_ends():
    assert spice.at_time([0, 1, 2], [0, 2, 1], 0.25) == pytest.approx(0.5)
    assert spice.at_time([0, 1, 2], [0, 2, 1], 1.5) == pytest.approx(1.5)
    assert spice.at_time([0, 1, 2], [0, 2, 1], -1) == 0
    assert spice.at_time([0, 1, 2], [0, 2, 1], 5) == 1
