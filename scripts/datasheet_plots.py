#!/usr/bin/env python3
"""The datasheet's curves, drawn from the run folders of a whole sign-off and the model's records."""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from chopavg import chop_windows, column, crossings, read_wrdata, window_means  # noqa: E402
from model import noise, parameters  # noqa: E402

CORNERS = {"tt": 3.3, "slow": 3.0, "fast": 3.6}
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def figures(log, name):
    """Every 'name = number' line of a run's log, in order."""
    if not log.is_file():
        raise SystemExit(f"{log}: no such log")
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log.read_text(errors="replace"))
    if not values:
        raise SystemExit(f"{log} prints no {name}")
    return [float(value) for value in values]


def runs(spec, bench, corner):
    """The run folders of one bench at one corner, nominal or one a seed, in seed order."""
    folders = [path for path in (spec / bench).glob(f"{corner}*") if path.is_dir()]
    if not folders:
        raise SystemExit(f"{spec / bench}: no run at {corner}")
    return sorted(folders, key=lambda path: int(re.sub(r"\D", "", path.name[len(corner):]) or 0))


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


# gain at the three common modes over the seeds
def gain_vs_cm(spec, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner, vdd in CORNERS.items():
        cms = np.array([0.2, vdd / 2, vdd - 0.2])
        for n, folder in enumerate(runs(spec, "gain", corner)):
            gains = figures(folder / "post.log", "gain")
            if len(gains) != 3:
                raise SystemExit(f"{folder}: {len(gains)} gains, not one at each common mode")
            axis.plot(cms, gains, "o-", color=COLOURS[corner], alpha=0.5, markersize=3,
                      label=corner if n == 0 else None)
    for limit in (39.6, 40.4):
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("bridge common mode VCM (V)")
    axis.set_ylabel("gain at the pins (V/V)")
    axis.set_title("Gain, 5 to 25 mV, 10 seeds a corner")
    axis.legend()
    save(figure, out / "gain_vs_cm.png")


# residual offset of every seed
def offset_seeds(spec, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        values = [figures(folder / "post.log", "vos_uv")[-1] for folder in runs(spec, "offset", corner)]
        axis.plot(range(1, len(values) + 1), values, "o", color=COLOURS[corner], label=corner, markersize=4)
    for limit, style in ((50, "--"), (10, ":")):
        axis.axhline(limit, color="k", linestyle=style, linewidth=0.8)
        axis.axhline(-limit, color="k", linestyle=style, linewidth=0.8)
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("residual offset (uV)")
    axis.set_title("Residual offset, core extracted")
    axis.legend(ncol=3)
    save(figure, out / "offset_seeds.png")


# residual offset of every seed at the common mode's ends and at VDD/2
def offset_vs_cm(spec, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    shift = {"tt": -0.06, "slow": 0.0, "fast": 0.06}
    for corner, vdd in CORNERS.items():
        mid = [figures(folder / "post.log", "vos_uv")[-1] for folder in runs(spec, "offset", corner)]
        ends = [(figures(folder / "post.log", "vos_low_uv")[-1], figures(folder / "post.log", "vos_high_uv")[-1])
                for folder in runs(spec, "offset_cm", corner)]
        for cm, values in ((0.2, [low for low, _ in ends]), (vdd / 2, mid), (vdd - 0.2, [high for _, high in ends])):
            axis.plot([cm + shift[corner]] * len(values), values, "o", color=COLOURS[corner], alpha=0.6, markersize=3,
                      label=corner if cm == 0.2 else None)
    for limit in (50, -50):
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("bridge common mode VCM (V)")
    axis.set_ylabel("residual offset (uV)")
    axis.set_title("Residual offset at 0.2 V, VDD/2 and VDD - 0.2 V, 20 seeds", fontsize=9)
    axis.legend(ncol=3, loc="lower center")
    save(figure, out / "offset_vs_cm.png")


# a wake run at one corner: its folder, table, time and the instant EN rises
def wake_run(spec, bench, corner, data):
    folder = runs(spec, bench, corner)[0]
    table = read_wrdata(folder / data)
    time, en = column(table, "time"), column(table, "v(en)")
    return folder, table, time, crossings(time, en, (np.min(en) + np.max(en)) / 2)[0]


# the wake figures' axes: the 0.1 % band, the 40 us limit, labels and legend
def wake_axes(trace, error, span, trace_label, error_label, title):
    for band in (0.1, -0.1):
        error.axhline(band, color="k", linestyle="--", linewidth=0.8)
    error.axvline(40, color="k", linewidth=0.8)
    trace.set_xlim(-2, 45)
    error.set_ylim(-span, span)
    trace.set_ylabel(trace_label)
    error.set_ylabel(error_label)
    error.set_xlabel("time after EN rises (us)")
    trace.set_title(title)
    trace.legend(fontsize=7)


# the output after the enable's rise, and its chop-period means against the final signal
def wake(spec, out):
    figure, (trace, error) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    for corner in CORNERS:
        folder, table, time, rise = wake_run(spec, "wake", corner, "wake.dat")
        signal = (column(table, "v(out)") - column(table, "v(vcm)")) * 1e3
        windows = chop_windows(time, column(table, "pha"), start=rise)
        means = np.array(window_means(time, signal, windows))
        final = figures(folder / "post.log", "final_signal_mv")[-1]
        t_wake = figures(folder / "post.log", "t_wake_us")[-1]
        trace.plot((time - rise) * 1e6, signal, color=COLOURS[corner], linewidth=0.6,
                   label=f"{corner} (t_wake {t_wake:.1f} us)")
        error.step([(tb - rise) * 1e6 for _, tb in windows], 100 * (means - final) / final, where="pre",
                   color=COLOURS[corner], marker="o", markersize=3)
    wake_axes(trace, error, 1, "V(OUT) - VCM (mV)", "period mean less final (%)",
              "Wake-up, 10 mV bridge input")
    save(figure, out / "wake.png")


# the ripple at OUT and at OUTN in the notch mode, seed by seed
def notch_ripple(spec, out, corner="tt"):
    folders = runs(spec, "notch", corner)
    at_out = [figures(folder / "post.log", "out_ripple_mvpp")[-1] for folder in folders]
    at_outn = [figures(folder / "post.log", "ripple_mvpp")[-1] for folder in folders]
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    seeds = range(1, len(folders) + 1)
    axis.semilogy(seeds, at_out, "o", color="tab:red", markersize=4, label="V(OUT)")
    axis.semilogy(seeds, at_outn, "s", color="tab:blue", markersize=4, label="V(OUTN)")
    axis.axhline(5, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("peak-to-peak (mV)")
    axis.set_title(f"Notch mode: chop ripple at {corner}, two periods")
    axis.legend()
    save(figure, out / "notch_ripple.png")


# OUT and OUTN after the enable's rise in the notch mode, and OUTN against its final signal
def notch_wake(spec, out):
    figure, (trace, error) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    for corner in CORNERS:
        folder, table, time, rise = wake_run(spec, "notch_wake", corner, "notch_wake.dat")
        vcm = column(table, "v(vcm)")
        final = figures(folder / "post.log", "final_signal_mv")[-1]
        t_wake = figures(folder / "post.log", "t_wake_us")[-1]
        outn = (column(table, "v(outn)") - vcm) * 1e3
        trace.plot((time - rise) * 1e6, (column(table, "v(out)") - vcm) * 1e3, color=COLOURS[corner],
                   linewidth=0.4, alpha=0.4)
        trace.plot((time - rise) * 1e6, outn, color=COLOURS[corner], linewidth=0.9,
                   label=f"{corner} OUTN (t_wake {t_wake:.1f} us)")
        error.plot((time - rise) * 1e6, 100 * (outn - final) / final, color=COLOURS[corner], linewidth=0.7)
    trace.set_ylim(-100, 500)
    wake_axes(trace, error, 0.5, "V - VCM (mV), OUT faint", "OUTN less final (%)",
              "Notch mode wake-up, 10 mV bridge input")
    save(figure, out / "notch_wake.png")


# loop gain and phase from Tian's probe
def loop_gain(spec, out, corner="tt"):
    folder = runs(spec, "stability", corner)[0]
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    names = {1: "VCM 0.2 V", 2: "VCM VDD/2", 3: "VCM VDD-0.2 V"}
    colours = {1: "tab:blue", 2: "tab:orange", 3: "tab:green"}
    for held, style in ((1, "-"), (2, "--")):
        for cm in (1, 2, 3):
            table = read_wrdata(folder / f"loop_{3 * (held - 1) + cm}.dat")
            frequency = column(table, "frequency")
            label = f"{names[cm]}, {'A' if held == 1 else 'B'} held"
            magnitude.semilogx(frequency, column(table, "tdb"), style, color=colours[cm], linewidth=0.9, label=label)
            phase.semilogx(frequency, column(table, "tph"), style, color=colours[cm], linewidth=0.9)
    magnitude.axhline(0, color="k", linewidth=0.6)
    phase.axhline(-180, color="k", linewidth=0.6)
    magnitude.set_xlim(1, 1e7)
    magnitude.set_ylim(-60, 110)
    phase.set_ylim(-270, 0)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"Loop gain at {corner}, choppers held")
    magnitude.legend(fontsize=6, ncol=2)
    save(figure, out / "loop_gain.png")


def read_csv(path):
    if not path.is_file():
        raise SystemExit(f"{path}: no such record")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: empty record")
    return rows


# held spectra of the follower, the model's fit and its chopped baseband
def noise_spectrum(spec, out, corner="tt"):
    folder = runs(spec, "model", corner)[0]
    p = parameters.read(folder / "parameters.txt")
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for held in ("a", "b"):
        table = read_wrdata(folder / "follower" / f"noise_{held}.dat")
        axis.loglog(column(table, "frequency"), column(table, "inoise_spectrum") * 1e9, linewidth=0.9,
                    label=f"held in {held.upper()} (.noise)")
    frequency = np.logspace(-1, 7, 200)
    fit = np.sqrt(p["amp_white_v2hz"] + p["amp_flicker"] / frequency ** p["amp_alpha"])
    chopped = noise.chopped_baseband(p["amp_white_v2hz"], p["amp_flicker"], p["amp_alpha"], 250e3)
    axis.loglog(frequency, fit * 1e9, "k:", linewidth=0.9, label="model's fit, Sw + K/f^alpha")
    axis.axhline(np.sqrt(chopped) * 1e9, color="k", linestyle="--", linewidth=0.9,
                 label="chopped baseband (model)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title(f"Amplifier's input noise at {corner}, choppers held")
    axis.legend(fontsize=7)
    save(figure, out / "noise.png")


# the model's gain over the bridge input at the three common modes
def model_gain(records, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    styles = {0: "-", 1: "--", 2: ":"}
    for corner in CORNERS:
        rows = [row for row in read_csv(records / f"linearity_{corner}.csv") if row["gain_pins"]]
        for n, vcm in enumerate(sorted({row["vcm_v"] for row in rows}, key=float)):
            points = [(float(row["vd_mv"]), float(row["gain_pins"])) for row in rows if row["vcm_v"] == vcm]
            for side in (-1, 1):
                branch = sorted((vd, gain) for vd, gain in points if side * vd >= 5)
                if branch:
                    vd, gain = zip(*branch)
                    axis.plot(vd, gain, styles[n], color=COLOURS[corner], linewidth=0.9,
                              label=f"{corner}, VCM {float(vcm):.2f} V" if side == 1 or not any(v > 0 for v, _ in points) else None)
    for limit in (39.6, 40.4):
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("bridge input VD (mV)")
    axis.set_ylabel("gain at the pins (V/V)")
    axis.set_title("Model: OUT-INN over INP-INN, |VD| from 5 mV, output 0.3 V from the rails", fontsize=9)
    axis.legend(fontsize=6, ncol=3)
    save(figure, out / "model_gain.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/fatchop/spec"),
                        help="the spec folder of a whole signoff run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--corners", default=",".join(CORNERS), help="a subset, while trying a plot")
    parser.add_argument("--records", type=Path, default=Path("build/records"), help="the model's long records")
    parser.add_argument("plots", nargs="*",
                        default=["gain", "offset", "offset_cm", "wake", "loop", "noise", "model", "notch_ripple", "notch_wake"])
    args = parser.parse_args(argv)
    for corner in set(CORNERS) - set(args.corners.split(",")):
        del CORNERS[corner]
    makers = {"gain": gain_vs_cm, "offset": offset_seeds, "offset_cm": offset_vs_cm, "wake": wake, "loop": loop_gain, "noise": noise_spectrum,
              "notch_ripple": notch_ripple, "notch_wake": notch_wake}
    for name in args.plots:
        if name == "model":
            model_gain(args.records, args.out)
        else:
            makers[name](args.spec, args.out)


if __name__ == "__main__":
    main()
