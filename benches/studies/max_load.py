#!/usr/bin/env python3
"""Largest output load under which the loaded strikes upset nothing that the unloaded ones don't."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from wolmark import corners, schematic, seu  # noqa: E402


def upsets(result, loaded):
    """(state, node, strike) of every double exponential that upsets, with or without the load."""
    return {(outcome.case.bits, outcome.case.target, outcome.case.strike)
            for outcome in result["outcomes"]
            if outcome.case.strike.kind == "exp" and outcome.case.loaded == loaded and outcome.upset}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--corner", choices=sorted(corners.CORNERS), required=True)
    parser.add_argument("--loads", nargs="+", type=float, required=True, metavar="FF",
                        help="loads on both outputs of the struck gate, in fF")
    parser.add_argument("--liberty", type=Path, help="Liberty whose input_voltage groups give the library band "
                        "(default build/lib/wolmark_CORNER.lib)")
    parser.add_argument("--out", type=Path, default=Path("build/studies/max_load"))
    args = parser.parse_args()

    cell = schematic.load(args.cell)
    folder = args.out / f"{args.cell}_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(corners.header_lines(corners.CORNERS[args.corner])) + "\n")
    netlist = Path("build/extracted") / f"{args.cell}.spice"
    band = seu.liberty_band(args.liberty or Path("build/lib") / f"wolmark_{args.corner}.lib")

    rows = []
    for load in sorted(args.loads):
        farads = load * 1e-15
        result = seu.run(cell, header, netlist, folder / f"{load:g}fF", band, {"POUT": farads, "NOUT": farads},
                         bisection=False)
        chain = seu.Chain(cell, {"POUT": farads, "NOUT": farads})
        added = sorted(upsets(result, True) - upsets(result, False), key=str)
        rows.append({"load_ff": load, "unloaded_upsets": len(upsets(result, False)),
                     "loaded_upsets": len(upsets(result, True)),
                     "added": [seu.describe(chain, seu.Case(bits, target, strike, True))
                               for bits, target, strike in added]})
        print(json.dumps(rows[-1]))

    # every load up to the answer must pass, not just the answer
    largest = None
    for row in rows:
        if row["added"]:
            break
        largest = row["load_ff"]
    summary = {"cell": args.cell, "corner": args.corner,
               "band_v": {rail: [found.low, found.high] for rail, found in band.items()},
               "largest_passing_ff": largest, "loads": rows}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"{args.cell} at {args.corner}: largest load that adds no upset "
          f"{'none' if largest is None else f'{largest:g} fF'}, judged against the band "
          + ", ".join(f"{rail} {found.low:.5g} to {found.high:.5g} V" for rail, found in band.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
