#!/usr/bin/env python3
"""Largest output load under which the loaded strikes upset nothing that the unloaded ones don't."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from wolmark import corners, schematic, seu  # noqa: E402


def upsets(result, loaded):
    """(state, node, strike) of every double exponential that upsets, with or without the load."""
    return {(outcome.case.bits, outcome.case.target, outcome.case.strike)
            for outcome in result["outcomes"]
            if outcome.case.strike.kind == "exp" and outcome.case.loaded == loaded and outcome.upset}


def try_load(cell, header, netlist, folder, band, load):
    """The strike bench with load fF on both outputs, without the critical-charge bisection."""
    farads = load * 1e-15
    result = seu.run(cell, header, netlist, folder / f"{load:g}fF", band, {"POUT": farads, "NOUT": farads},
                     bisection=False, follower_netlist=Path("build/extracted") / f"{seu.FOLLOWER}.spice")
    chain = seu.chain_for(cell, {"POUT": farads, "NOUT": farads})
    added = sorted(upsets(result, True) - upsets(result, False), key=str)
    return {"load_ff": load, "unloaded_upsets": len(upsets(result, False)),
            "loaded_upsets": len(upsets(result, True)),
            "added": [seu.describe(chain, seu.Case(bits, target, strike, True)) for bits, target, strike in added]}


def largest_passing(rows):
    """The largest load below the first one that adds an upset; every load up to it must pass.
    None where the least load run adds one."""
    if not rows:
        raise ValueError("no load was run")
    for row in rows:
        if not isinstance(row.get("load_ff"), (int, float)) or not isinstance(row.get("added"), list):
            raise ValueError(f"garbled load row {row!r}")
    if len({row["load_ff"] for row in rows}) != len(rows):
        raise ValueError("a load was run twice")
    largest = None
    for row in sorted(rows, key=lambda row: row["load_ff"]):
        if row["added"]:
            break
        largest = row["load_ff"]
    return largest


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--corner", choices=sorted(corners.CORNERS), required=True)
    parser.add_argument("--loads", nargs="+", type=float, required=True, metavar="FF",
                        help="loads on both outputs of the struck gate, in fF")
    parser.add_argument("--liberty", type=Path, help="Liberty whose input_voltage groups give the library band "
                        "(default build/lib/wolmark_CORNER.lib)")
    parser.add_argument("--out", type=Path, default=Path("build/studies/max_load"))
    parser.add_argument("--jobs", type=int, default=1,
                        help="loads run at once, in rising batches; the search stops after a batch that adds an upset")
    args = parser.parse_args()

    cell = schematic.load(args.cell)
    folder = args.out / f"{args.cell}_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(corners.header_lines(corners.CORNERS[args.corner])) + "\n")
    netlist = Path("build/extracted") / f"{args.cell}.spice"
    band = seu.liberty_band(args.liberty or Path("build/lib") / f"wolmark_{args.corner}.lib")

    loads = sorted(args.loads)
    rows = []
    with ThreadPoolExecutor(max_workers=args.jobs) as jobs:
        for start in range(0, len(loads), args.jobs):
            batch = loads[start:start + args.jobs]
            found = list(jobs.map(lambda load: try_load(cell, header, netlist, folder, band, load), batch))
            for row in found:
                print(json.dumps(row))
            rows += found
            if any(row["added"] for row in found):
                break

    largest = largest_passing(rows)
    summary = {"cell": args.cell, "corner": args.corner,
               "band_v": {rail: [found.low, found.high] for rail, found in band.items()},
               "largest_passing_ff": largest, "not_run_ff": [load for load in loads if load > rows[-1]["load_ff"]],
               "loads": rows}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"{args.cell} at {args.corner}: largest load that adds no upset "
          f"{'none' if largest is None else f'{largest:g} fF'} of {loads[0]:g} to {rows[-1]['load_ff']:g} fF run, "
          "judged against the band "
          + ", ".join(f"{rail} {found.low:.5g} to {found.high:.5g} V" for rail, found in band.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
