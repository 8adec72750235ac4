import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wolmark import corners, ratio, schematic, spice, template

ROOT = Path(__file__).resolve().parent.parent
SWAP = ROOT / "tests" / "faults" / "hoai21_1_pin_nin_swap.patch"


def patched_cells(tmp_path, patch):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "cells"


def test_swap_patch_says_it_is_a_test_bug():
    assert SWAP.read_text().startswith("Deliberate test bug:")


def test_swap_changes_exactly_two_gate_connections(tmp_path):
    clean = schematic.load("HOAI21_1")
    swapped = schematic.load("HOAI21_1", patched_cells(tmp_path, SWAP))
    assert swapped.ports == clean.ports and swapped.rails == clean.rails and swapped.pairs == clean.pairs
    changed = {}
    for before, after in zip(clean.devices, swapped.devices, strict=True):
        if before != after:
            assert before.name == after.name
            assert [field for field in ("kind", "drain", "source", "body", "width", "length", "role")
                    if getattr(before, field) != getattr(after, field)] == []
            changed[before.name] = (before.gate, after.gate)
    assert changed == {"M1": ("PA1", "NA1"), "M6": ("NA1", "PA1")}
    assert clean.crossed_inputs() == []
    assert swapped.crossed_inputs() == ["N-rail input NA1 drives pmos M1", "P-rail input PA1 drives nmos M6"]


# NOUT with A1 = A2 = 0 and B1 = 1, each pin at its rail's drive level from the level table.
# The swapped M6 takes PA1's P low level (0.99 V) on its gate, so it conducts and drags NOUT
# down from its weak M5 high level.

def schematic_deck(cell, corner):
    vdd = corner.vdd
    lines = [f"* {cell.name} with A1 = A2 = 0 and B1 = 1 at {corner.name}",
             *spice.header(corners.model_lines(corner), [], "method=gear"), f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lows = {pin: template.level_pair(cell.rails[pin], "input", vdd)[0] for pin in ("PA1", "NA1", "PA2", "NA2")}
    highs = {pin: template.level_pair(cell.rails[pin], "input", vdd)[1] for pin in ("PB1", "NB1")}
    for pin, volts in (lows | highs).items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {volts:g}")
    lines += ratio.subckt_lines(cell)
    lines.append(f"xcell {' '.join(port.lower() for port in cell.port_names)} {cell.name}")
    lines += [".control", "set num_threads=1", "op", "print v(nout) v(pout)", "quit", ".endc", ".end"]
    return lines


def outputs(cell, corner, folder):
    log = spice.run(schematic_deck(cell, corner), folder, "swap")
    found = dict(re.findall(rf"(?m)^v\((nout|pout)\)\s*=\s*({spice.NUMBER})", log))
    assert sorted(found) == ["nout", "pout"], log[-2000:]
    return {net: float(value) for net, value in found.items()}


@pytest.mark.parametrize("name", sorted(corners.CORNERS))
def test_clean_cell_holds_nout_high_and_the_swap_drops_it(tmp_path, name):
    corner = corners.CORNERS[name]
    lowest_one = template.level_pair("N", "output", corner.vdd)[1]
    clean = outputs(schematic.load("HOAI21_1"), corner, tmp_path / "clean")
    swapped = outputs(schematic.load("HOAI21_1", patched_cells(tmp_path / "copy", SWAP)), corner, tmp_path / "swap")
    assert clean["nout"] > lowest_one + 0.2
    assert swapped["nout"] < lowest_one - 0.5
