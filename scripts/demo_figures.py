#!/usr/bin/env python3
"""The figures that the demo's benches printed, one table a bench, from a `signoff sim` output folder.

    python3 scripts/demo_figures.py build/demo function offset supply wake

Reads each run's run.log and post.log ('name = number' lines, as the benches print them) and
signoff's table of the rows' states (spec/table.md). Exits 1 when a bench has no run folder, or a
run stopped, printed no figure or printed a figure that is not a number, so a demo that could
not measure fails.
"""
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")
STOPPED = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|^error")


def figures(run):
    found = []
    for name in ("run.log", "post.log"):
        path = run / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found.append(match.groups())
    return found


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    top, benches = Path(argv[1]), argv[2:]
    failed = []
    for bench in benches:
        runs = sorted(path for path in (top / "spec" / bench).glob("*") if path.is_dir())
        if not runs:
            failed.append(f"{bench}: no run folder")
            continue
        for run in runs:
            log = run / "run.log"
            if not log.is_file() or any(STOPPED.search(line) for line in log.read_text(errors="replace").splitlines()):
                failed.append(f"{bench} {run.name}: the simulation did not run to its end")
                continue
            values = figures(run)
            if not values:
                failed.append(f"{bench} {run.name}: no figure printed")
                continue
            print(f"{bench} ({run.name})")
            for name, text in values:
                try:
                    number = float(text)
                except ValueError:
                    number = math.nan
                if not math.isfinite(number):
                    failed.append(f"{bench} {run.name}: {name} = {text}")
                print(f"    {name:20s} {text}")
    table = top / "spec" / "table.md"
    if table.is_file():
        print(table.read_text())
    for line in failed:
        print(f"not measured: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
