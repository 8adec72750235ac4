import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wolmark import characterise, corners, template
from wolmark.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"
CELL = "HMERGE_1"
CI_CORNERS = sorted(corners.CORNERS)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


# Build products

def built(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing: run `make all` first", pytrace=False)
    return Path(path)


def figure(value, where):
    """A finite number from a build product, or a failed test."""
    if isinstance(value, bool):
        pytest.fail(f"{where}: {value!r} is not a number", pytrace=False)
    try:
        found = float(value)
    except (TypeError, ValueError):
        pytest.fail(f"{where}: {value!r} is not a number", pytrace=False)
    if not math.isfinite(found):
        pytest.fail(f"{where}: {value!r} is not a finite number", pytrace=False)
    return found


def library(corner, folder=BUILD / "lib"):
    path = built(Path(folder) / f"wolmark_{corner}.lib")
    try:
        top = liberty.read_liberty(path.read_text())
        return path, top, top.one("cell", CELL).one("pin", "Y")
    except liberty.LibertyError as error:
        pytest.fail(f"{path}: {error}", pytrace=False)


def off_capacitance(corner, folder=BUILD / "lib"):
    """Y's capacitance, rise and fall capacitance with the driver off, in fF."""
    path, _, pin = library(corner, folder)
    if pin.attributes.get("three_state") != "PIN & !NIN":
        pytest.fail(f"{path}: {CELL} Y is not three-state on PIN & !NIN", pytrace=False)
    return {name: figure(pin.attributes.get(name), f"{path} {CELL} Y {name}") * 1000
            for name in ("capacitance", "rise_capacitance", "fall_capacitance")}


def disable_entry(corner, related, table, slew_ns, load_ff):
    """One entry of a disable arc's delay table, with the arc's timing sense."""
    path, top, pin = library(corner)
    timings = [group for group in pin.all("timing") if group.attributes.get("related_pin") == related
               and group.attributes.get("timing_type") == "three_state_disable"]
    if len(timings) != 1:
        pytest.fail(f"{path}: {CELL} Y has {len(timings)} disable groups from {related}", pytrace=False)
    tables = timings[0].all(table)
    if len(tables) != 1:
        pytest.fail(f"{path}: {CELL} Y's disable group from {related} has {len(tables)} {table} tables", pytrace=False)
    try:
        shape = top.one("lu_table_template", tables[0].arguments[0]).attributes
        slews = [float(value) for value in shape["index_1"][0].split(",")]
        loads = [float(value) for value in shape["index_2"][0].split(",")]
        values = liberty.table(tables[0])
    except (liberty.LibertyError, KeyError, ValueError, IndexError) as error:
        pytest.fail(f"{path}: cannot read {CELL} Y's {table} from {related} ({error})", pytrace=False)
    rows = [at for at, value in enumerate(slews) if math.isclose(value, slew_ns)]
    columns = [at for at, value in enumerate(loads) if math.isclose(value, load_ff / 1000)]
    if not rows or not columns:
        pytest.fail(f"{path}: no grid point at {slew_ns:g} ns and {load_ff:g} fF", pytrace=False)
    return values[rows[0]][columns[0]], timings[0].attributes.get("timing_sense"), timings[0]


# ngspice

def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        pytest.fail(f"cannot read {text!r} as a SPICE number", pytrace=False)
    return float(match.group(1)) * (1e6 if match.group(2) == "meg" else SUFFIXES[match.group(2)])


def run_deck(name, corner, folder, cells):
    """Run a deck of tests/cases with the corner's header and the extracted cells beside it."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH", pytrace=False)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        shutil.copy(built(BUILD / "extracted" / f"{cell}.spice"), folder)
    (folder / "header.spice").write_text("\n".join(corners.header_lines(corners.CORNERS[corner])) + "\n")
    shutil.copy(CASES / name, folder)
    shutil.copy(corners.spiceinit(), folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)

    # ngspice exits 0 after most errors, so the log is read as well
    problems = [line.strip() for line in log.splitlines()
                if re.search(r"(?i)^\s*(error|warning)|failed|timestep too small|no such", line)]
    if done.returncode or problems:
        pytest.fail(f"{folder / name}.log: ngspice failed ({problems[0] if problems else done.returncode})",
                    pytrace=False)
    return log


def printed(log, names, where):
    found = dict(re.findall(rf"(?m)^\s*(\S+)\s*=\s*({NUMBER})\s*$", log))
    missing = [name for name in names if name not in found]
    if missing:
        pytest.fail(f"{where}: no value for {', '.join(missing)}", pytrace=False)
    return [float(found[name]) for name in names]


# Y's capacitance with the driver off, from its admittance

ADMITTANCE_HZ = 10e6
BIASES = 21


@pytest.mark.parametrize("corner", CI_CORNERS)
def test_y_off_capacitance_against_admittance(tmp_path, corner):
    deck = (CASES / "hmerge_1_off_capacitance.sp").read_text()
    copies = re.findall(r"(?m)^vy(\d+) y\1 0 dc \{vdd\*(\d+)/20\} ac 1$", deck)
    if sorted(int(share) for _, share in copies) != list(range(BIASES)) or f"ac lin 1 10meg 10meg" not in deck:
        pytest.fail("hmerge_1_off_capacitance.sp must hold Y at vdd*k/20 for k = 0 to 20, at 10 MHz", pytrace=False)
    if "vpin pin 0 {vdd}" not in deck or "vnin nin 0 0" not in deck:
        pytest.fail("hmerge_1_off_capacitance.sp must split the pair with PIN at VDD and NIN at VSS", pytrace=False)

    log = run_deck("hmerge_1_off_capacitance.sp", corner, tmp_path, [CELL])
    admittance = printed(log, [f"imag(i(vy{copy}))" for copy in range(BIASES)], tmp_path)
    farads = [abs(value) / (2 * math.pi * ADMITTANCE_HZ) for value in admittance]
    # charge over swing is the mean of C(V) over 0 to vdd
    mean = sum((left + right) / 2 for left, right in zip(farads, farads[1:])) / (BIASES - 1) * 1e15
    found = off_capacitance(corner)
    print(f"{corner}: admittance {mean:.4f} fF (from {farads[0] * 1e15:.3f} fF at 0 V to "
          f"{farads[-1] * 1e15:.3f} fF at vdd); Liberty {found['capacitance']:.4f} fF, "
          f"rise {found['rise_capacitance']:.4f}, fall {found['fall_capacitance']:.4f}")
    for name, value in found.items():
        assert value == pytest.approx(mean, rel=0.05), name


# Disable delay: PIN rising at 1 ns and 10 fF, typ_3p30V_25C

DISABLE_CORNER = "typ_3p30V_25C"
DISABLE_SLEW_NS = 1.0
DISABLE_LOAD_FF = 10.0


def check_disable_deck(deck):
    """The deck's levels, slew, load, resistor and mark must be the characteriser's definitions."""
    vdd = corners.CORNERS[DISABLE_CORNER].vdd
    match = re.search(r"(?m)^vpin pin 0 pwl\(([^)]*)\)$", deck)
    if not match:
        pytest.fail("hmerge_1_disable.sp: no PWL source on PIN", pytrace=False)
    values = [spice_number(word) for word in match.group(1).split()]
    points = list(zip(values[::2], values[1::2]))
    low, high = template.level_pair("P", "input", vdd)
    if [level for _, level in points] != pytest.approx([low, low, high]):
        pytest.fail(f"hmerge_1_disable.sp: PIN does not rise from {low:g} to {high:g} V", pytrace=False)
    if not math.isclose((points[2][0] - points[1][0]) * 0.6e9, DISABLE_SLEW_NS, rel_tol=1e-5):
        pytest.fail(f"hmerge_1_disable.sp: PIN's ramp has no {DISABLE_SLEW_NS:g} ns 20-80 % slew", pytrace=False)
    nin_low = template.level_pair("N", "input", vdd)[0]
    checks = {
        f"vnin nin 0 {nin_low:g}": "NIN at its low level",
        f"cy y 0 {DISABLE_LOAD_FF:g}f": f"{DISABLE_LOAD_FF:g} fF on Y",
        f"rpull y vss {characterise.PULL_OHMS / 1e3:g}k": "the pull resistor to VSS",
        f"let y_moved_level = y_start - {characterise.DISABLE_SHARE * vdd:g}": "the disable mark",
        f"meas tran pin_half when v(pin)={(low + high) / 2:g} rise=1": "PIN's 50 % point",
    }
    for line, what in checks.items():
        if f"\n{line}\n" not in deck:
            pytest.fail(f"hmerge_1_disable.sp: {what} must read {line!r}", pytrace=False)


def test_disable_delay_against_second_simulation(tmp_path):
    deck = (CASES / "hmerge_1_disable.sp").read_text()
    check_disable_deck(deck)
    log = run_deck("hmerge_1_disable.sp", DISABLE_CORNER, tmp_path, [CELL])
    pin_half, y_start, y_moved = printed(log, ["pin_half", "y_start", "y_moved"], tmp_path)
    second = (y_moved - pin_half) * 1e9

    characterised, sense, group = disable_entry(DISABLE_CORNER, "PIN", "cell_fall", DISABLE_SLEW_NS, DISABLE_LOAD_FF)
    other, _, _ = disable_entry(DISABLE_CORNER, "NIN", "cell_rise", DISABLE_SLEW_NS, DISABLE_LOAD_FF)
    print(f"Y from {y_start:.4f} V: second simulation {second:.4f} ns, PIN cell_fall {characterised:.4f} ns, "
          f"NIN cell_rise {other:.4f} ns")
    assert sense == "negative_unate"
    assert not group.all("cell_rise")
    assert second == pytest.approx(characterised, rel=0.05)
    assert abs(second - characterised) < abs(second - other)


# Readers of the build products

def test_missing_or_garbled_liberty_capacitance_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        off_capacitance("typ_3p30V_25C", tmp_path)
    text = built(BUILD / "lib" / "wolmark_typ_3p30V_25C.lib").read_text()
    pin = text.index("pin (Y)", text.index(f"cell ({CELL})"))
    found = re.compile(r"fall_capacitance : (\S+) ;").search(text, pin)
    (tmp_path / "wolmark_typ_3p30V_25C.lib").write_text(text[:found.start(1)] + "6.4x" + text[found.end(1):])
    with pytest.raises(pytest.fail.Exception, match="not a number"):
        off_capacitance("typ_3p30V_25C", tmp_path)
