import tomllib
from pathlib import Path

import pytest

from wolmark import corners, schematic, template
from wolmark.views import config

ROOT = Path(__file__).resolve().parent.parent


def committed():
    return tomllib.loads((ROOT / "signoff" / "wolmark.toml").read_text())


def test_committed_configuration_is_the_generated_one():
    cells = [schematic.load(name) for name in config.CELLS]
    assert (ROOT / "signoff" / "wolmark.toml").read_text() == config.write_config(cells), \
        "signoff/wolmark.toml is stale: run make config"


@pytest.mark.parametrize("corner", sorted(corners.CORNERS))
def test_signoff_levels_equal_the_template_table(corner):
    vdd = corners.CORNERS[corner].vdd
    hinv = schematic.load("HINV_1")
    entry = next(cell for cell in committed()["cell"] if cell["name"] == "HINV_1")
    assert set(entry["levels"]) == {"PIN", "NIN", "POUT", "NOUT"}
    for pin, pair in entry["levels"].items():
        rail, direction = hinv.rails[pin], hinv.direction(pin)
        given = tuple(template.volts(value, vdd) for value in pair)
        assert given == pytest.approx(template.level_pair(rail, direction, vdd)), pin
    assert entry["step_ns"] == template.SETTLE_NS
    assert entry["legal"] == "!(PIN ^ NIN)"


def test_levels_follow_a_changed_table(monkeypatch):
    monkeypatch.setitem(template.LEVELS, "P", {"input": ("1.05", "vdd"), "output": ("1.7", "vdd - 0.3")})
    text = config.write_config([schematic.load("HINV_1")])
    entry = tomllib.loads(text)["cell"][0]
    assert entry["levels"]["PIN"] == [1.05, "vdd"]
    assert entry["levels"]["POUT"] == [1.7, "vdd - 0.3"]


def test_corners_are_the_locked_ones():
    limits = tomllib.loads((ROOT / "signoff" / "wolmark.limits.toml").read_text())
    locked = {entry["name"]: (entry["process"], entry["vdd"], entry["temp"]) for entry in limits["corner"]}
    ours = {name: (corner.process, corner.vdd, corner.temp) for name, corner in corners.CORNERS.items()}
    assert ours == locked


def test_tap_has_no_levels_and_says_why():
    lines = config.cell_table(schematic.load("HTAP_1"))
    assert not any(line.startswith(("[[cell]]", "levels", "legal")) for line in lines)
    assert "no signal pin" in lines[0]


def test_split_cell_has_full_swing_levels_on_a():
    entry = next(cell for cell in committed()["cell"] if cell["name"] == "HSPLIT_1")
    assert entry["levels"]["A"] == [0, "vdd"]
    assert "legal" not in entry


def test_split_bench_holds_the_cell_and_the_inverter_it_drives():
    benches = {bench["name"]: bench for bench in committed()["bench"]}
    assert benches["seu_hsplit_1"]["cell"] == ["HSPLIT_1", "HINV_1"]
    assert benches["seu_hinv_2"]["cell"] == "HINV_2"
