#!/usr/bin/env python3
"""Wall time of every bench run under a signoff output folder, and their sum in core-seconds.

    python3 scripts/run_times.py build/signoff/fatchop

Each run folder holds the deck signoff wrote (run.sp) and the log ngspice wrote (run.log); a run's
time is the log's last change less the deck's. A command bench's folder holds its command line
(command.log.cmd) and its output (command.log) instead, and the decks it runs below it are part of
its time. Every run ran on one thread but the flow, which runs ORFS on up to NUM_CORES threads, so
the sum over runs is the run's core-seconds with the flow counted once at its wall time.
"""
import sys
from collections import defaultdict
from pathlib import Path


def run_times(top):
    times = defaultdict(list)
    commands = [cmd.parent for cmd in Path(top).glob("**/command.log.cmd")]
    for folder in commands:
        log = folder / "command.log"
        if not log.is_file():
            raise SystemExit(f"{folder}: no command.log")
        bench, corner = folder.parent.name, folder.name.split("_sample_")[0]
        times[(bench, corner)].append(log.stat().st_mtime - (folder / "command.log.cmd").stat().st_mtime)
    for deck in sorted(Path(top).glob("**/run.sp")):
        if any(folder in deck.parents for folder in commands):
            continue
        log = deck.with_name("run.log")
        if not log.is_file():
            raise SystemExit(f"{deck.parent}: no run.log")
        bench, corner = deck.parent.parent.name, deck.parent.name.split("_sample_")[0]
        times[(bench, corner)].append(log.stat().st_mtime - deck.stat().st_mtime)
    if not times:
        raise SystemExit(f"{top}: no run folders")
    return times


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    times = run_times(argv[1])
    print(f"{'bench':14s} {'corner':8s} {'runs':>4s} {'least s':>8s} {'most s':>8s} {'sum s':>8s}")
    for (bench, corner), values in sorted(times.items()):
        print(f"{bench:14s} {corner:8s} {len(values):4d} {min(values):8.0f} {max(values):8.0f} {sum(values):8.0f}")
    print(f"core-seconds {sum(sum(v) for v in times.values()):.0f}")


if __name__ == "__main__":
    main(sys.argv)
