#!/usr/bin/env python3
"""Figures of the sequencing bench, from the waveforms it writes (benches/sequencing.sp)."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chopavg import MeasureError, column, integral, last_windows, mean_over, read_wrdata, show  # noqa: E402

# case: span of the disturbance in which ENH and the supply current are read (us), or None.
# The current is printed as a magnitude: with VDL absent the output still settles through the
# network, and a few nA flow back into VDD.
SPANS = {
    "vdl_first": (40.0, 49.9),
    "vdl_removed": (50.0, 59.9),
    "en_toggle": (45.0, 49.9),
    "test_mode": None,
}


def span_values(time, y, span):
    inside = (time >= span[0] * 1e-6) & (time <= span[1] * 1e-6)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"too few time points from {span[0]} to {span[1]} us")
    return time[inside], y[inside]


def case_figures(folder, case, periods):
    path = Path(folder) / f"seq_{case}.dat"
    table = read_wrdata(path)
    time = column(table, "time")
    span = SPANS[case]
    if span is not None:
        _, enh = span_values(time, column(table, "enh", path), span)
        supply = column(table, "idd", path) + column(table, "idl", path)
        start, stop = span[0] * 1e-6, span[1] * 1e-6
        show("enh_max_v", float(np.max(enh)))
        show("idd_span_ua", abs(integral(time, supply, start, stop)) / (stop - start) * 1e6)
    windows = last_windows(time, column(table, "pha", path), periods)
    out, inp, inn = (column(table, name, path) for name in ("v(out)", "v(inp)", "v(inn)"))
    error = mean_over(time, out - inn, windows) - 40 * mean_over(time, inp - inn, windows)
    show("out_err_mv", error * 1e3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--periods", type=int, default=2)
    args = parser.parse_args(argv)
    if not args.dir:
        print("sequencing: no run folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        for case in SPANS:
            case_figures(args.dir, case, args.periods)
    except MeasureError as error:
        print(f"sequencing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
