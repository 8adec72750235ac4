"""Draw one cell with LibreCell lclayout on the Wolmark sg13_hv tech file."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wolmark import schematic  # noqa: E402
from wolmark.views.cdl import write_lclayout_netlist  # noqa: E402

TECH = ROOT / "tech" / "lclayout_sg13_hv.py"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--venv", required=True, help="virtualenv holding lclayout and klayout")
    parser.add_argument("--out", required=True, help="folder for the netlist, GDS and log")
    parser.add_argument("--tech", default=str(TECH), help="lclayout technology file")
    parser.add_argument("--placer", default="meta")
    parser.add_argument("--signal-router", default="dijkstra")
    args = parser.parse_args()

    lclayout = Path(args.venv).resolve() / "bin" / "lclayout"
    if not lclayout.is_file():
        print(f"no lclayout in {args.venv}", file=sys.stderr)
        return 2

    cell = schematic.load(args.cell)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{cell.name}.sp"
    netlist.write_text(write_lclayout_netlist(cell))
    log = out / f"{cell.name}.log"
    gds = out / f"{cell.name}.gds"
    placement = out / f"{cell.name}.placement.json"
    for stale in (log, gds, placement):
        stale.unlink(missing_ok=True)

    # lclayout loads the tech file by path, so wolmark has to be on its module path.
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    # The placer walks sets of nets, so a fixed hash seed keeps the placement from run to run.
    environment["PYTHONHASHSEED"] = "0"
    environment["WOLMARK_ACTIVE_WIDTH"] = f"{max(device.width for device in cell.devices):g}"

    command = [
        str(lclayout),
        "--cell", cell.name,
        "--netlist", str(netlist),
        "--tech", str(Path(args.tech).resolve()),
        "--output-dir", str(out),
        "--placer", args.placer,
        "--signal-router", args.signal_router,
        "--placement-file", str(placement),
        "--log", str(log),
        "-v",
    ]

    start = time.monotonic()
    result = subprocess.run(command, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - start
    with open(log, "a") as handle:
        handle.write(result.stdout)
        handle.write(f"wall seconds {seconds:.1f}, exit code {result.returncode}\n")

    # lclayout still writes the GDS and exits 0 when its minimum-area repair fails, so we
    # count its logged errors as a failure too.
    errors = [line for line in log.read_text().splitlines() if " ERROR: " in line]
    if result.returncode != 0 or errors or not gds.is_file():
        for line in errors:
            print(line, file=sys.stderr)
        print(f"{cell.name}: lclayout failed after {seconds:.1f} s, see {log}", file=sys.stderr)
        return 1
    print(f"{cell.name}: {gds} in {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
