import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wolmark import corners, template
from wolmark.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNER = corners.CORNERS["typ_3p30V_25C"]
NETLIST = ROOT / "build" / "extracted" / "HINV_1.spice"
LIBERTY = ROOT / "build" / "lib" / f"wolmark_{CORNER.name}.lib"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
EPSILON0 = 8.854e-12


# Build products and decks

def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make all` first", pytrace=False)
    return path


def filled(name, netlist=None):
    text = (CASES / name).read_text()
    models = corners.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    places = {"%MODELS%": models}
    if netlist:
        places["%NETLIST%"] = netlist
    for place, path in places.items():
        if text.count(place) != 1:
            pytest.fail(f"{name}: {place} must appear exactly once", pytrace=False)
        text = text.replace(place, str(path))
    if re.search(r"%[A-Z]+%", text):
        pytest.fail(f"{name}: a place is left unfilled", pytrace=False)
    return text


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", text.strip().lower())
    if not match:
        pytest.fail(f"cannot read {text!r} as a SPICE number", pytrace=False)
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def run_ngspice(deck, folder, stem):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH", pytrace=False)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(corners.spiceinit(), folder / ".spiceinit")
    (folder / f"{stem}.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)

    # ngspice exits 0 after most errors, so the log is read as well
    problems = [line.strip() for line in log.splitlines()
                if re.search(r"(?i)^\s*(error|warning)|failed|timestep too small|no such", line)]
    if done.returncode or problems:
        first = problems[0] if problems else f"exit code {done.returncode}"
        pytest.fail(f"{folder / stem}.log: ngspice failed ({first})", pytrace=False)
    return log


def measurements(log, names, where):
    found = dict(re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", log))
    missing = [name for name in names if name not in found]
    if missing:
        pytest.fail(f"{where}: no measurement for {', '.join(missing)}", pytrace=False)
    return {name: float(found[name]) for name in names}


# Liberty

def arc(pin, related):
    library = liberty.read_liberty(built(LIBERTY).read_text())
    cell = library.one("cell", "HINV_1")
    timings = [group for group in cell.one("pin", pin).all("timing")
               if group.attributes.get("related_pin") == related]
    if len(timings) != 1:
        pytest.fail(f"{LIBERTY}: HINV_1 {pin} has {len(timings)} timing groups from {related}", pytrace=False)
    return library, timings[0]


def entry(library, timing, kind, slew_ns, load_ff):
    tables = timing.all(kind)
    if len(tables) != 1:
        pytest.fail(f"{LIBERTY}: {len(tables)} {kind} tables in one timing group", pytrace=False)
    shape = library.one("lu_table_template", tables[0].arguments[0]).attributes
    if (shape.get("variable_1"), shape.get("variable_2")) != ("input_net_transition", "total_output_net_capacitance"):
        pytest.fail(f"{LIBERTY}: {tables[0].arguments[0]} is not indexed by slew, then load", pytrace=False)
    slews = [float(value) for value in shape["index_1"][0].split(",")]
    loads = [float(value) for value in shape["index_2"][0].split(",")]
    rows = [at for at, value in enumerate(slews) if math.isclose(value, slew_ns)]
    columns = [at for at, value in enumerate(loads) if math.isclose(value, load_ff / 1000)]
    if not rows or not columns:
        pytest.fail(f"{LIBERTY}: no grid point at {slew_ns:g} ns, {load_ff:g} fF", pytrace=False)
    return liberty.table(tables[0])[rows[0]][columns[0]]


# Hand calculation: NOUT falls through M4 at 0.05 ns and 40 fF

HAND_SLEW_NS = 0.05
HAND_LOAD_FF = 40.0


def read_sweep(path, names):
    if not path.is_file():
        pytest.fail(f"{path}: ngspice wrote no data", pytrace=False)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != names:
        pytest.fail(f"{path}: header is not {' '.join(names)}", pytrace=False)
    columns = [[] for _ in names]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names) or not all(re.fullmatch(NUMBER, word) for word in words):
            pytest.fail(f"{path}: line {number} is garbled", pytrace=False)
        for column, word in zip(columns, words):
            column.append(float(word))
    return columns


def interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        if xs[index - 1] <= x <= xs[index]:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    pytest.fail(f"{x:.4g} V is outside the sweep", pytrace=False)


def balance(volts, weak, leak):
    """Where the current M3 sources falls to what M4 leaks, on a log scale since both are subthreshold."""
    for index in range(1, len(volts)):
        if weak[index] <= leak[index] and weak[index - 1] > leak[index - 1] > 0:
            before = math.log(weak[index - 1] / leak[index - 1])
            after = math.log(weak[index] / leak[index])
            return volts[index - 1] + (volts[index] - volts[index - 1]) * before / (before - after)
    pytest.fail("M3 never falls to M4's leakage in the sweep", pytrace=False)


def wiring_on(netlist, net):
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("cw") and net in words[1:3]:
            total += spice_number(words[3])
    if total == 0.0:
        pytest.fail(f"{netlist}: no Cw lines on {net}", pytrace=False)
    return total


def test_nout_fall_against_hand_calculation(tmp_path):
    netlist = built(NETLIST)
    library, timing = arc("NOUT", "NIN")
    nin_high = template.level_pair("N", "input", CORNER.vdd)[1]

    # device currents, with M4 as drawn
    deck = filled("hinv_1_arc_devices.sp")
    if f"vnin nin 0 {nin_high:g}\n" not in deck:
        pytest.fail(f"hinv_1_arc_devices.sp does not drive NIN at {nin_high:g} V", pytrace=False)
    drawn = template.pair_for(template.BETA_N)
    if f"xstrong strong nin 0 0 sg13_hv_nmos w={drawn.strong_width:g}u l={drawn.strong_length:g}u\n" not in deck:
        pytest.fail(f"hinv_1_arc_devices.sp does not size M4 as drawn ({drawn.strong_width:g} um)", pytrace=False)
    run_ngspice(deck, tmp_path, "devices")
    volts, strong, leak, weak = read_sweep(tmp_path / "devices.txt", ["v-sweep", "i(vstrong)", "i(vleak)", "i(vweak)"])

    # swing, from the all-low operating point to M4 fully on
    # NOUT ends a few tens of mV above VSS, where M3 still conducts, and 0 V is taken
    # because that moves the 50 % point by under 1 %.
    start = balance(volts, weak, leak)
    end = 0.0
    half = (start + end) / 2
    middle = (start + half) / 2
    current = interpolate(volts, strong, middle) - interpolate(volts, weak, middle)

    # capacitance on NOUT
    # Devices are counted roughly from the kit's tt parameters: the full W L Cox of the M2
    # and M3 gates, the zero-bias junctions of M4's drain and M3's source (0.1414 um2 and
    # 1.18 um each, as extracted at beta_N = 4) and M4's gate-drain overlap (0.054 um).
    oxide_n = 3.9 * EPSILON0 / 7.4256e-9
    oxide_p = 3.9 * EPSILON0 / 6.945e-9
    gates = 0.3e-6 * 0.7e-6 * (oxide_p + oxide_n)
    junctions = 2 * (0.1414e-12 * 0.85856e-3 + 1.18e-6 * 2.4557e-11)
    overlap = drawn.strong_width * 1e-6 * 0.054e-6 * oxide_n
    devices = gates + junctions + overlap
    wiring = wiring_on(netlist, "NOUT")
    load = HAND_LOAD_FF * 1e-15
    capacitance = load + wiring + devices

    hand = capacitance * (start - half) / current * 1e9
    characterised = entry(library, timing, "cell_fall", HAND_SLEW_NS, HAND_LOAD_FF)
    swapped = entry(library, timing, "cell_rise", HAND_SLEW_NS, HAND_LOAD_FF)
    figures = (f"C {load * 1e15:.1f} + {wiring * 1e15:.2f} wiring + {devices * 1e15:.2f} devices fF, "
               f"dV {start:.3f} to {half:.3f} V, I {current * 1e6:.1f} uA at {middle:.3f} V: hand {hand:.4f} ns, "
               f"cell_fall {characterised:.4f} ns, cell_rise {swapped:.4f} ns")

    # The hand figure leaves out the input ramp and NIN's coupling into NOUT, which stay well
    # inside 30 %, and a factor of 2 either way lies outside it.
    assert timing.attributes.get("timing_sense") == "negative_unate"
    assert abs(characterised / hand - 1) <= 0.3, figures
    assert abs(swapped / hand - 1) > 0.3, figures


# Second simulation: POUT falls through M2 at 1 ns and 10 fF

SECOND_SLEW_NS = 1.0
SECOND_LOAD_FF = 10.0
MEASURED = ("pin_half", "nin_half", "pout_start", "pout_end", "pout_half", "pout_upper", "pout_lower")


def pwl(deck, source):
    match = re.search(rf"(?im)^{source}\s+\S+\s+0\s+pwl\(([^)]*)\)", deck)
    if not match:
        pytest.fail(f"hinv_1_arc_pout_fall.sp: no PWL source {source}", pytrace=False)
    values = [spice_number(word) for word in match.group(1).split()]
    return list(zip(values[::2], values[1::2]))


def check_stimulus(deck):
    """The deck's levels, slew, load and end time must be the characteriser's definitions."""
    edges = []
    for source, rail in (("vpin", "P"), ("vnin", "N")):
        points = pwl(deck, source)
        levels = template.level_pair(rail, "input", CORNER.vdd)
        if len(points) != 3 or not all(math.isclose(points[at][1], levels[level]) for at, level in ((0, 0), (1, 0), (2, 1))):
            pytest.fail(f"{source} does not rise from {levels[0]:g} to {levels[1]:g} V", pytrace=False)
        ramp = points[2][0] - points[1][0]
        if not math.isclose(ramp * 0.6 * 1e9, SECOND_SLEW_NS, rel_tol=1e-5):
            pytest.fail(f"{source} ramp of {ramp * 1e9:.4g} ns has no {SECOND_SLEW_NS:g} ns 20-80 % slew", pytrace=False)
        edges.append((points[1][0] + points[2][0]) / 2)
    if not math.isclose(edges[0], edges[1], abs_tol=1e-15):
        pytest.fail("PIN and NIN do not share their 50 % point", pytrace=False)

    loads = dict(re.findall(rf"(?im)^c(pout|nout)\s+\1\s+0\s+(\S+)$", deck))
    if len(loads) != 2 or not all(math.isclose(spice_number(value), SECOND_LOAD_FF * 1e-15) for value in loads.values()):
        pytest.fail(f"POUT and NOUT must both carry {SECOND_LOAD_FF:g} fF", pytrace=False)

    end = re.search(r"(?m)^meas tran pout_end find v\(pout\) at=(\S+)$", deck)
    settled = edges[0] + SECOND_SLEW_NS / 0.6 * 1e-9 + template.SETTLE_NS * 1e-9
    if not end or not math.isclose(spice_number(end.group(1)), settled, rel_tol=1e-6):
        pytest.fail(f"POUT's end level must be taken at {settled * 1e9:.6g} ns", pytrace=False)
    return edges[0]


@pytest.fixture(scope="module")
def second_simulation(tmp_path_factory):
    deck = filled("hinv_1_arc_pout_fall.sp", netlist=built(NETLIST))
    edge = check_stimulus(deck)
    folder = tmp_path_factory.mktemp("hinv_1_arc_pout_fall")
    log = run_ngspice(deck, folder, "pout_fall")
    found = measurements(log, MEASURED, folder / "pout_fall.log")
    for name in ("pin_half", "nin_half"):
        if not math.isclose(found[name], edge, abs_tol=1e-13):
            pytest.fail(f"{name} came out at {found[name] * 1e9:.6g} ns, not {edge * 1e9:.6g} ns", pytrace=False)
    return {"delay": (found["pout_half"] - edge) * 1e9, "slew": (found["pout_lower"] - found["pout_upper"]) * 1e9}


def characterised_pout(kind):
    library, timing = arc("POUT", "PIN")
    if timing.attributes.get("timing_sense") != "negative_unate":
        pytest.fail(f"{LIBERTY}: HINV_1 POUT from PIN is {timing.attributes.get('timing_sense')}", pytrace=False)
    return entry(library, timing, kind, SECOND_SLEW_NS, SECOND_LOAD_FF)


def test_pout_fall_delay_against_second_simulation(second_simulation):
    characterised = characterised_pout("cell_fall")
    assert second_simulation["delay"] == pytest.approx(characterised, rel=0.02)


def test_pout_fall_slew_against_second_simulation(second_simulation):
    characterised = characterised_pout("fall_transition")
    assert second_simulation["slew"] == pytest.approx(characterised, rel=0.02)


def test_second_simulation_is_not_the_rise_edge(second_simulation):
    for figure, fall, rise in (("delay", "cell_fall", "cell_rise"), ("slew", "fall_transition", "rise_transition")):
        measured = second_simulation[figure]
        falling, rising = characterised_pout(fall), characterised_pout(rise)
        assert abs(measured - falling) < abs(measured - rising), f"{figure} {measured:.4f} ns: fall {falling}, rise {rising}"
