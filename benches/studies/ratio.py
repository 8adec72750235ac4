#!/usr/bin/env python3
"""Strong/weak ratio study: both sweeps, the floor and the long-M3 points and the grid of the
central cells' strikes on schematics, then the grid's tied points extracted, the choice, and
the tables."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from wolmark import ratio  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path("build/study/ratio"), help="run folder")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, and make's jobs for an extraction")
    parser.add_argument("--table", type=Path, default=Path("doc/ratio_study_table.rst"))
    args = parser.parse_args()
    results = args.out / "results.json"
    if ratio.main(["study", "--out", str(args.out), "--jobs", str(args.jobs)]):
        return 1
    extracted = args.out / "extracted"
    for name in json.loads(results.read_text())["extract"]:
        sized = next(sized for sized in ratio.grid_points() if sized.name == name)
        command = [str(ROOT / "benches" / "studies" / "ratio_extract.sh"), name, ratio.label(sized.beta_p),
                   ratio.label(sized.beta_n), str(extracted), str(args.jobs)]
        if subprocess.run(command).returncode:
            return 1
    if ratio.main(["choose", str(results), "--extracted", str(extracted)]):
        return 1
    return ratio.main(["table", str(results), "--out", str(args.table)])


if __name__ == "__main__":
    sys.exit(main())
