#!/usr/bin/env python3
"""Records too long for CI, from the model: its gain over VD at the gain row's common modes, and the
held-phase tester's terms over the offset row's seeds. Each is written as a small CSV file.

    python3 -m model.records linearity OUT_FOLDER      (a command bench under signoff, one corner)
    python3 -m model.records offset STATIC_RUNS OUT_FOLDER
"""
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from model import bench, network, tester

VD_STEPS = (5e-3, 25e-3)
RAIL_MARGIN = 0.3
TERMS = ("raw_uv", "static_uv", "chopped_uv", "dynamic_uv")
FIGURE = re.compile(r"(?m)^\s*(raw_uv|static_uv|chopped_uv|dynamic_uv)\s*=\s*(\S+)\s*$")
RUN_FOLDER = re.compile(r"(.+?)(?:_sample_(\d+))?")


def common_modes(vdd):
    """(name, VCM, polarity) of the gain row: VD positive at 0.2 V and mid-supply, negative at VDD - 0.2 V."""
    return (("low", 0.2, 1), ("mid", vdd / 2, 1), ("high", vdd - 0.2, -1))


def network_sweep(folder):
    """VD and RG, RF at each point of the network's sweep (the sweep's scale, VD, is its first column)."""
    table = bench.chopavg.read_wrdata(folder / "network_dc.dat")
    vd = table["time"]
    outf, fb, inn, bn = (bench.chopavg.column(table, name) for name in ("v(outf)", "v(fb)", "v(inn)", "v(bn)"))
    current = (inn - bn) / network.R_ARM
    used = np.abs(vd) > 1e-6
    return vd[used], (fb - inn)[used] / current[used], (outf - fb)[used] / current[used]


def linearity_rows(values, vcm, sweep, vdd):
    """The model's nodes at each VD of the sweep with its own RG and RF, OUT kept 0.3 V from the rails."""
    vos = network.pins_offset(values["static_v"] * values["gb"], values["rg_ohm"], values["ratio"] * values["rg_ohm"],
                              values["a0"])
    rows = []
    for vd, rg, rf in zip(*sweep):
        nodes = network.solve(vd, vcm, rg, rf, values["a0"], vos=vos, ip=values["ip_a"], im=values["im_a"])
        if RAIL_MARGIN <= nodes.out <= vdd - RAIL_MARGIN:
            rows.append({"vd": vd, "rg": rg, "rf": rf, "nodes": nodes})
    return rows


def gain_at_pins(rows, polarity):
    """d(OUT - INN)/d(INP - INN) between VD = 5 and 25 mV in the row's polarity."""
    points = []
    for step in VD_STEPS:
        row = min(rows, key=lambda row: abs(row["vd"] - polarity * step))
        if abs(row["vd"] - polarity * step) > 1e-6:
            raise bench.BenchError(f"no point of the sweep at VD = {polarity * step * 1e3:g} mV within the output range")
        points.append(row["nodes"])
    (a, b) = points
    return ((b.out - b.inn) - (a.out - a.inn)) / ((b.inp - b.inn) - (a.inp - a.inn))


def linearity(out_folder):
    """At the corner signoff gives: the model's parameters from the bench's runs (no chopping run at
    10 mV), the network swept at each common mode, and linearity_CORNER.csv in out_folder."""
    corner = bench.corner_from_environment()
    values = bench.extract(corner, chop=False)
    init = bench.prepare(corner)
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    path = out_folder / f"linearity_{corner.name}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vcm_v", "vd_mv", "out_v", "out_minus_vcm_mv", "gain_pins", "rg_ohm", "ratio", "line_dev_uv"])
        for name, vcm, polarity in common_modes(corner.vdd):
            folder = bench.run(corner, init, f"network_{name}", f"fc_fb at common mode {vcm:.3g} V", "model_network.inc",
                               params=[f"vd_net = {polarity * 10e-3}", f"vcm_net = {vcm}"],
                               outputs=["network_noise.dat", "network_dc.dat"])
            rows = linearity_rows(values, vcm, network_sweep(folder), corner.vdd)
            if len(rows) < 3:
                raise bench.BenchError(f"fewer than three points of the sweep keep OUT 0.3 V from the rails at {vcm:.3g} V")
            vd = np.array([row["vd"] for row in rows])
            out = np.array([row["nodes"].out for row in rows])
            line = np.polyval(np.polyfit(vd, out, 1), vd)
            for row, deviation in zip(rows, out - line):
                nodes = row["nodes"]
                writer.writerow([corner.name, f"{vcm:.4f}", f"{row['vd'] * 1e3:.1f}", f"{nodes.out:.9f}",
                                 f"{(nodes.out - vcm) * 1e3:.6f}", f"{(nodes.out - nodes.inn) / (nodes.inp - nodes.inn):.6f}",
                                 f"{row['rg']:.3f}", f"{row['rf'] / row['rg']:.7f}", f"{deviation * 1e6:.3f}"])
            print(f"gain = {gain_at_pins(rows, polarity):.7g}")
            print(f"line_dev_uv = {np.max(np.abs(out - line)) * 1e6:.4g}")
            print(f"vd_span_mv = {(vd.max() - vd.min()) * 1e3:.4g}")
    print(f"note: the linearity record is {path}")


def offset(runs, out_folder):
    """The tester's terms of each held-phase run under a `signoff sim ... static` output folder (its
    post.log files), written as offset_spread.csv with a summary line a corner. A run that printed no
    terms (it stopped, or the tester refused it) is written as such, and makes the command fail."""
    folders = sorted(path for path in Path(runs).glob("spec/static/*") if path.is_dir())
    if not folders:
        raise bench.BenchError(f"{runs}: no held-phase run folder")
    table, failed = {}, []
    for folder in folders:
        run = RUN_FOLDER.fullmatch(folder.name)
        log = folder / "post.log"
        found = dict(FIGURE.findall(log.read_text(errors="replace"))) if log.is_file() else {}
        key = (run.group(1), int(run.group(2) or 0))
        table[key] = {name: float(value) for name, value in found.items()} if len(found) == len(TERMS) else None
        if table[key] is None:
            failed.append(folder.name)

    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    path = out_folder / "offset_spread.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "sample"] + list(TERMS) + ["state"])
        for (corner, sample), terms in sorted(table.items()):
            values = [f"{terms[name]:.6g}" for name in TERMS] if terms else [""] * len(TERMS)
            writer.writerow([corner, sample] + values + ["measured" if terms else "no terms"])

    for corner in sorted({corner for corner, _ in table}):
        measured = [terms for (name, _), terms in table.items() if name == corner and terms]
        summary = []
        for name in TERMS:
            values = np.array([terms[name] for terms in measured])
            sigma = values.std(ddof=1) if len(values) > 1 else math.nan
            summary.append(f"{name} {values.min():.4g} to {values.max():.4g} (sigma {sigma:.3g})" if len(values) else f"{name} none")
        print(f"{corner}, {len(measured)} runs measured: " + ", ".join(summary))
    print(f"note: the offset record is {path}")
    if failed:
        raise bench.BenchError(f"no tester terms from {', '.join(failed)}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 2 and argv[0] == "linearity":
            linearity(argv[1])
        elif len(argv) == 3 and argv[0] == "offset":
            offset(argv[1], argv[2])
        else:
            print("\n".join(__doc__.strip().splitlines()[-2:]), file=sys.stderr)
            return 1
    except (bench.BenchError, bench.chopavg.MeasureError, tester.TesterError, ValueError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
