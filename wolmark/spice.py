"""ngspice runs for the characteriser, the strike benches and the ratio study."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from wolmark import corners

ERROR = r"(?i)^\s*error|simulation interrupted|timestep too small|no such command"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A transient that stops on 'timestep too small' is run again alone with the first limit, and
# then with the second. With both clamps of a floating stack conducting at once (10 pC on
# HNOR2_1's PMID with PA=1 PB=1) a 10 ps limit is not always enough.
RETRY_STEPS_NS = (0.01, 0.001)


class SpiceError(RuntimeError):
    pass


# Decks

def header(models, netlists, options):
    """Opening lines of a deck: the model lines, the netlists and the simulator options.
    Each caller passes its own options and adds its own supplies."""
    return [*models, *(f'.include "{netlist}"' for netlist in netlists), f".options {options}"]


def check_netlist(cell, netlist):
    path = Path(netlist)
    if not path.is_file():
        raise SpiceError(f"{path}: no netlist for {cell.name}; run signoff extract first")
    text = path.read_text(errors="replace")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell.name)}\s+(.*)$", text)
    if not match:
        raise SpiceError(f"{path}: no subcircuit {cell.name}")
    ports = match.group(1).split()
    if ports != cell.port_names:
        raise SpiceError(f"{path}: {cell.name} has ports {' '.join(ports)}, "
                         f"the schematic {' '.join(cell.port_names)}")
    return path.resolve()


# Running

def run(deck, folder, stem):
    """Run the lines of one deck in its folder, with one thread and the kit's start-up file."""
    returncode, log = output(deck, folder, stem)
    failures = [line for line in log.splitlines() if re.search(ERROR, line)]
    if returncode != 0 or failures:
        first = failures[0].strip() if failures else f"exit code {returncode}"
        raise SpiceError(f"{folder / stem}.log: ngspice failed ({first})")
    return log


def output(deck, folder, stem):
    """Exit code and output of one deck, which the caller judges."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(corners.spiceinit(), folder / ".spiceinit")
    (folder / f"{stem}.sp").write_text("\n".join(deck) + "\n")
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    # stderr goes into the same stream, so that an error stands among the lines of its run
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{stem}.log").write_text(done.stdout)
    return done.returncode, done.stdout


def simulate(deck, folder, stem):
    """Log of a deck of cases, whose error lines stopped_cases judges; a bad exit fails."""
    returncode, log = output(deck, folder, stem)
    if returncode != 0:
        raise SpiceError(f"{folder / stem}.log: ngspice exited with {returncode}")
    return log


def stopped_cases(log, path):
    """Cases whose transient stopped on an ngspice error; an error anywhere else fails.

    The measures of a stopped case read no run of their own, so their errors count for
    nothing: the case is run again.
    """
    stopped, section = set(), ("set-up", None)
    for line in log.splitlines():
        if match := re.fullmatch(r"(start|case) (\d+)", line.strip()):
            section = (match.group(1), int(match.group(2)))
            continue
        if not re.search(ERROR, line):
            continue
        if section[0] == "start":
            stopped.add(section[1])
        elif section[0] != "case" or section[1] not in stopped:
            where = f"case {section[1]}" if section[1] is not None else "the set-up and sweep"
            raise SpiceError(f"{path}: ngspice failed in {where} ({line.strip()})")
    return sorted(stopped)


def run_again(pending, deck_for, folder, stem):
    """Run the cases that stopped on an ngspice error again alone, at each of RETRY_STEPS_NS
    in turn. deck_for(numbers, step) gives the deck of those cases up to its control lines.

    Returns (step, cases finished, log, log path) of each retry, and the cases that
    stopped at every step.
    """
    rounds = []
    for attempt, step in enumerate(RETRY_STEPS_NS, start=1):
        if not pending:
            break
        name = f"{stem}_retry{attempt}"
        log = simulate(deck_for(pending, step) + ["quit", ".endc", ".end"], folder, name)
        path = folder / f"{name}.log"
        again = stopped_cases(log, path)
        rounds.append((step, [number for number in pending if number not in again], log, path))
        pending = again
    return rounds, pending


# Reading

def read_columns(path, scale, names):
    """The scale and the named columns of a wrdata file written with wr_singlescale and
    wr_vecnames, checked against the vectors asked for; the scale must rise."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no data")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != [scale, *names]:
        raise SpiceError(f"{path}: header is not {scale} {' '.join(names)}")
    columns = [[] for _ in range(len(names) + 1)]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise SpiceError(f"{path}: line {number} is garbled: {' '.join(words)[:80]}")
        for column, word in zip(columns, words):
            column.append(float(word))
    if len(columns[0]) < 2 or any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise SpiceError(f"{path}: {scale} does not rise")
    return columns[0], dict(zip(names, columns[1:]))


def read_waves(path, names, end_ns):
    """Columns of a transient's wrdata file, which must reach end_ns."""
    times, waves = read_columns(path, "time", names)
    if times[-1] < end_ns * 1e-9 * 0.9999:
        raise SpiceError(f"{path}: the run stops at {times[-1] * 1e9:.4g} ns, before {end_ns:.4g} ns")
    return [value * 1e9 for value in times], waves


def at_time(times, values, when):
    if when <= times[0]:
        return values[0]
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(times, values, volts, rising, after):
    """First time past after at which values cross volts in the given direction."""
    sign = 1 if rising else -1
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        below, above = sign * (values[index - 1] - volts), sign * (values[index] - volts)
        if below < 0 <= above:
            return times[index - 1] + (times[index] - times[index - 1]) * below / (below - above)
    return None
