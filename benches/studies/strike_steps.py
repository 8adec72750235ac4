#!/usr/bin/env python3
"""Step limits of the strike bench against a run of every case at a 2 ps limit."""

import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from wolmark import corners, schematic, seu  # noqa: E402

REFERENCE_NS = 0.002


def values(cell, header, netlist, folder, band):
    started = time.monotonic()
    result = seu.run(cell, header, netlist, folder, band)
    measured = {outcome.number: {verdict.node: (verdict.smallest, verdict.largest)
                                 for verdict in outcome.after + outcome.spread}
                for outcome in result["outcomes"]}
    return measured, time.monotonic() - started, len(result["outcomes"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--corner", choices=sorted(corners.CORNERS), required=True)
    parser.add_argument("--out", type=Path, default=Path("build/studies/strike_steps"))
    args = parser.parse_args()

    cell = schematic.load(args.cell)
    folder = args.out / f"{args.cell}_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    point = corners.CORNERS[args.corner]
    header = folder / "header.spice"
    header.write_text("\n".join(corners.header_lines(point)) + "\n")
    netlist = Path("build/extracted") / f"{args.cell}.spice"
    band = seu.liberty_band(Path("build/lib") / f"wolmark_{args.corner}.lib")

    per_case, seconds, count = values(cell, header, netlist, folder / "per_case", band)
    seu.step_for = lambda strike, pushes: REFERENCE_NS
    reference, reference_seconds, _ = values(cell, header, netlist, folder / "reference", band)

    worst = max((abs(a - b), number, node)
                for number in per_case for node in per_case[number]
                for a, b in zip(per_case[number][node], reference[number][node]))
    summary = {"cell": args.cell, "corner": args.corner, "strikes": count,
               "per_case_s": round(seconds, 1), "reference_s": round(reference_seconds, 1),
               "largest_difference_v": round(worst[0], 4), "case": worst[1], "node": worst[2]}
    print(json.dumps(summary))
    (folder / "summary.json").write_text(json.dumps(summary) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
