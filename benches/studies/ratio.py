#!/usr/bin/env python3
"""Strong/weak ratio study: both sweeps, the floor and the long-M3 points, then the tables."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from wolmark import ratio  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path("build/study/ratio"), help="run folder")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--table", type=Path, default=Path("doc/ratio_study_table.rst"))
    args = parser.parse_args()
    if ratio.main(["study", "--out", str(args.out), "--jobs", str(args.jobs)]):
        return 1
    return ratio.main(["table", str(args.out / "results.json"), "--out", str(args.table)])


if __name__ == "__main__":
    sys.exit(main())
