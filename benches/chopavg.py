#!/usr/bin/env python3
"""Chop-period averages for the fatchop benches.

The channel's output is read by an ADC that averages over whole chop periods, so every
output figure of the specification is a mean over whole periods of the modulator's phase
PHA, taken at the input switches' gates: a window runs from one rising edge of PHA to the
next (fatchop architecture, section "Measurement definitions"). The benches write their
waveforms with ngspice's wrdata (wr_singlescale, wr_vecnames: one header line of vector
names, then one row a time point); this script reads them from $SIGNOFF_DIR (or --dir)
and prints the figures as 'name = number' lines.

    <y>_k = 1/(t_k+1 - t_k) * integral from t_k to t_k+1 of y dt     (trapezoids, edges interpolated)

Every input that is missing, empty, garbled or too short is an error (exit status 1), never
a zero: a figure that can't be measured must fail its row.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# the held-phase tester's arithmetic lives in the model package at the project's root
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import tester  # noqa: E402


class MeasureError(Exception):
    """A figure could not be measured from the waveforms."""


# ---------------------------------------------------------------- reading

def read_wrdata(path):
    """{vector name: array} of one wrdata file with a header line; the first column is the scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two time points")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: a line that is not numbers ({error})") from None
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: rows do not all have the {len(names)} columns of its header")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    table = {name.lower(): data[:, n] for n, name in enumerate(names)}
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise at every point")
    table["time"] = time
    return table


def column(table, name, path="the waveform"):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"{path} has no vector {name}; it has {', '.join(sorted(table))}") from None


def log_value(folder, name):
    """A figure that the deck printed as 'name = number' in run.log (the last one)."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such log")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{log} prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{log}: {name} = {found[-1]} is not a number") from None


# ---------------------------------------------------------------- windows and averages

def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level upwards (or downwards), linearly interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, y0, y1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def chop_windows(time, phase, start=None, stop=None):
    """Whole chop periods, (t_k, t_k+1) between rising edges of the phase, lying within [start, stop]."""
    low, high = float(np.min(phase)), float(np.max(phase))
    if high - low < 0.5:
        return []
    edges = crossings(time, phase, (low + high) / 2)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    edges = edges[(edges >= start) & (edges <= stop)]
    return list(zip(edges[:-1], edges[1:]))


def integral(time, y, ta, tb):
    """Trapezoidal integral of y from ta to tb, with the ends interpolated."""
    if not time[0] <= ta < tb <= time[-1]:
        raise MeasureError(f"window {ta:.4g} to {tb:.4g} s lies outside the run")
    inside = (time > ta) & (time < tb)
    t = np.concatenate(([ta], time[inside], [tb]))
    v = np.concatenate(([np.interp(ta, time, y)], y[inside], [np.interp(tb, time, y)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def mean_over(time, y, windows):
    """The mean of y over the union of whole windows."""
    if not windows:
        raise MeasureError("no whole chop period to average over")
    span = sum(tb - ta for ta, tb in windows)
    return sum(integral(time, y, ta, tb) for ta, tb in windows) / span


def window_means(time, y, windows):
    return [integral(time, y, ta, tb) / (tb - ta) for ta, tb in windows]


def peak_to_peak(time, y, windows):
    if not windows:
        raise MeasureError("no whole chop period for a peak-to-peak")
    inside = (time >= windows[0][0]) & (time <= windows[-1][1])
    return float(np.max(y[inside]) - np.min(y[inside]))


def last_windows(time, phase, count):
    """The last `count` whole chop periods of a run; fewer is an error."""
    windows = chop_windows(time, phase)
    if len(windows) < count:
        raise MeasureError(f"the run holds {len(windows)} whole chop periods, fewer than the {count} asked for")
    return windows[-count:]


def settled_time(means, ends, target, band):
    """End of the first window after which every window lies within band of target; None if the last does not.

    Reading back from the last window finds the last entry into the band, so a channel that passes
    through the band and leaves it again is timed from its final entry."""
    if not means:
        raise MeasureError("no window to judge settling on")
    inside = [abs(value - target) <= band for value in means]
    if not inside[-1]:
        return None
    first = len(inside) - 1
    while first > 0 and inside[first - 1]:
        first -= 1
    return ends[first]


def last_entry(time, y, start, target, band):
    """Time after start at which y last entered the band around target: 0 if it was inside from start on,
    None if it is outside at the end of the run."""
    after = time >= start
    t, v = time[after], y[after]
    if len(t) < 2:
        raise MeasureError("the run ends at or before the event it is timed from")
    outside = np.abs(v - target) > band
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last_out = np.nonzero(outside)[0][-1]
    return float(t[last_out + 1] - start)


def edge_excursion(time, y, edges, before, after):
    """Largest |y(t) - y(te - before)| for t from te - before to te + after, over the edges te."""
    if len(edges) == 0:
        raise MeasureError("no chop edge to measure an excursion at")
    worst = 0.0
    for te in edges:
        ta, tb = te - before, te + after
        if not time[0] <= ta < tb <= time[-1]:
            raise MeasureError(f"edge at {te:.4g} s: its window lies outside the run")
        inside = (time > ta) & (time < tb)
        v = np.concatenate((y[inside], [np.interp(tb, time, y)]))
        worst = max(worst, float(np.max(np.abs(v - np.interp(ta, time, y)))))
    return worst


# ---------------------------------------------------------------- the benches' figures

def error_at_pins(time, out, inp, inn, windows):
    """<OUT - INN> - 40 <INP - INN> over the windows: the channel's error against a gain of 40 at the pins."""
    return mean_over(time, out - inn, windows) - 40 * mean_over(time, inp - inn, windows)


def show(name, value):
    if value is None or not math.isfinite(value):
        print(f"{name} = inf")
    else:
        print(f"{name} = {value:.6g}")


def function(folder, args):
    """out_err_mv and chop_periods over the whole periods in the last --window-us; fold_step_mv, the
    folding nodes' largest excursion at a chop edge (either edge of PHA) in those periods."""
    path = Path(folder) / "function.dat"
    table = read_wrdata(path)
    time, pha = column(table, "time"), column(table, "pha", path)
    out, inp, inn = column(table, "v(out)", path), column(table, "v(inp)", path), column(table, "v(inn)", path)
    windows = chop_windows(time, pha, start=time[-1] - args.window_us * 1e-6)
    print(f"chop_periods = {len(windows)}")
    if not windows:
        raise MeasureError("PHA does not chop in the measured window")
    err = error_at_pins(time, out, inp, inn, windows)
    show("out_err_mv", err * 1e3)
    show("gain_pins", mean_over(time, out - inn, windows) / mean_over(time, inp - inn, windows))
    low, high = float(np.min(pha)), float(np.max(pha))
    edges = np.sort(np.concatenate([crossings(time, pha, (low + high) / 2, rising) for rising in (True, False)]))
    edges = edges[(edges >= windows[0][0]) & (edges < windows[-1][1])]
    step = max(edge_excursion(time, column(table, node, path), edges, args.before_ns * 1e-9, args.after_ns * 1e-9)
               for node in ("dn1", "dn2", "dp1", "dp2"))
    show("fold_step_mv", step * 1e3)


def offset(folder, args):
    """vos_uv = (<V(OUT)> - VCM) / Gb over the last --periods periods; ripple_mvpp over the same periods."""
    path = Path(folder) / "offset.dat"
    table = read_wrdata(path)
    time, pha = column(table, "time"), column(table, "pha", path)
    out, vcm = column(table, "v(out)", path), column(table, "v(vcm)", path)
    gb = log_value(folder, "gb")
    windows = last_windows(time, pha, args.periods)
    print(f"chop_periods = {len(windows)}")
    show("vos_uv", (mean_over(time, out, windows) - mean_over(time, vcm, windows)) / gb * 1e6)
    show("ripple_mvpp", peak_to_peak(time, out, windows) * 1e3)


def two_levels(folder, path, time, pha, case, periods):
    """The whole chop periods of a common mode's two input levels: the deck prints the span of the
    common mode (cm_start_us_<case> to cm_end_us_<case>) and the step of VD within it
    (vd_step_us_<case>); the first level's are the last `periods` before the step, the second's the
    last `periods` before the span ends."""
    start, step, end = (log_value(folder, f"{name}_us_{case}") * 1e-6 for name in ("cm_start", "vd_step", "cm_end"))
    if not start < step < end:
        raise MeasureError(f"{case}: the step at {step * 1e6:.4g} us lies outside its span, {start * 1e6:.4g} to {end * 1e6:.4g} us")
    if end > time[-1] + 1e-9:
        raise MeasureError(f"{path}: the span of {case} ends at {end * 1e6:.4g} us, after the run")
    levels = [chop_windows(time, pha, start=ta, stop=tb)[-periods:] for ta, tb in ((start, step), (step, end))]
    for windows, name in zip(levels, ("before", "after")):
        if len(windows) < periods:
            raise MeasureError(f"{case}: {len(windows)} whole chop periods {name} the step, fewer than the {periods} asked for")
    return levels


def gain(folder, args):
    """gain = d<OUT-INN> / d<INP-INN> between the bridge input's two levels, at each common mode of the
    run, each level averaged over its last --periods whole chop periods (two_levels)."""
    path = Path(folder) / "gain.dat"
    table = read_wrdata(path)
    time, pha = column(table, "time"), column(table, "pha", path)
    out, inp, inn = column(table, "v(out)", path), column(table, "v(inp)", path), column(table, "v(inn)", path)
    x, y = inp - inn, out - inn
    for case in args.cases:
        levels = two_levels(folder, path, time, pha, case, args.periods)
        print(f"chop_periods = {sum(len(windows) for windows in levels)}")
        (x0, y0), (x1, y1) = [(mean_over(time, x, w), mean_over(time, y, w)) for w in levels]
        show("gain", intercept(x0, y0, x1, y1, f"gain at {case}")[0])


def intercept(x0, y0, x1, y1, where):
    """The slope G and input offset Vos of the straight line y = G (x + Vos) through two levels: with G
    taken from the two, y0/G - x0 = y1/G - x1, so Vos is the same read at either level."""
    if abs(x1 - x0) < 1e-4:
        raise MeasureError(f"{where}: the input's two levels differ by {abs(x1 - x0) * 1e3:.3g} mV at the pins")
    slope = (y1 - y0) / (x1 - x0)
    return slope, y0 / slope - x0


def offset_cm(folder, args):
    """At each common mode of the run, vos_<case>_uv = <OUT-INN>/G - <INP-INN> (intercept), G the slope
    between the two levels, each level averaged over its last --periods whole chop periods (two_levels);
    settle_uv, the spread of the same intercept read from each of the last --settle-periods single
    periods of both levels, period k of one with period k of the other; and gain_<case>, the slope."""
    path = Path(folder) / "offset_cm.dat"
    table = read_wrdata(path)
    time, pha = column(table, "time"), column(table, "pha", path)
    out, inp, inn = column(table, "v(out)", path), column(table, "v(inp)", path), column(table, "v(inn)", path)
    x, y = inp - inn, out - inn

    def line(first, second, where):
        return intercept(mean_over(time, x, first), mean_over(time, y, first),
                         mean_over(time, x, second), mean_over(time, y, second), where)

    for case in args.cases:
        levels = two_levels(folder, path, time, pha, case, max(args.periods, args.settle_periods))
        print(f"chop_periods = {sum(len(windows) for windows in levels)}")
        where = f"offset_cm at {case}"
        slope, vos = line(levels[0][-args.periods:], levels[1][-args.periods:], where)
        show(f"gain_{case}", slope)
        show(f"vos_{case}_uv", vos * 1e6)
        single = [line([a], [b], where)[1] for a, b in zip(levels[0][-args.settle_periods:], levels[1][-args.settle_periods:])]
        show("settle_uv", (max(single) - min(single)) * 1e6)


def wake(folder, args):
    """t_wake_us from EN rising to the end of the first window after which every window is within 0.1 %
    of the final signal, taken from a separate run whose reference is checked as conducting."""
    final_path, path = Path(folder) / "wake_final.dat", Path(folder) / "wake.dat"
    ref = read_wrdata(final_path)
    conducting = float(column(ref, "iref", final_path)[-1])
    if conducting < args.min_ua * 1e-6:
        raise MeasureError(f"the final run's reference is not conducting ({conducting * 1e6:.3g} uA): no final value to time against")
    final_windows = last_windows(column(ref, "time"), column(ref, "pha", final_path), 2)
    final = mean_over(ref["time"], column(ref, "v(out)", final_path) - column(ref, "v(vcm)", final_path), final_windows)
    table = read_wrdata(path)
    time, en = column(table, "time"), column(table, "v(en)", path)
    rises = crossings(time, en, (np.min(en) + np.max(en)) / 2)
    if len(rises) != 1:
        raise MeasureError(f"{path}: EN rises {len(rises)} times, not once")
    windows = chop_windows(time, column(table, "pha", path), start=rises[0])
    if not windows:
        raise MeasureError("PHA never chops after EN rises")
    print(f"chop_periods = {len(windows)}")
    means = window_means(time, column(table, "v(out)", path) - column(table, "v(vcm)", path), windows)
    show("final_signal_mv", final * 1e3)
    done = settled_time(means, [tb for _, tb in windows], final, abs(final) * args.band_pct / 100)
    show("t_wake_us", None if done is None else (done - rises[0]) * 1e6)


def notch(folder, args):
    """vos_uv = (<V(OUTN)> - VCM) / Gb and ripple_mvpp, V(OUTN)'s peak-to-peak, over the last --periods
    periods of the offset run in the notch mode; out_vos_uv and out_ripple_mvpp are the same at OUT.
    settle_uv estimates what OUTN still had to settle: each share leaves k = 1/3 of OUTN's error, so
    after a share of step d the error left is d k / (1 - k) = d / 2. The banks share at the middle of
    phase B, a quarter period before the end of the last window (which ends as PHA rises), and d is
    taken from OUTN an eighth of a period either side."""
    path = Path(folder) / "offset.dat"
    table = read_wrdata(path)
    time, pha = column(table, "time"), column(table, "pha", path)
    vcm = column(table, "v(vcm)", path)
    gb = log_value(folder, "gb")
    windows = last_windows(time, pha, args.periods)
    print(f"chop_periods = {len(windows)}")
    outn = column(table, "v(outn)", path)
    for prefix, signal in (("", outn), ("out_", column(table, "v(out)", path))):
        show(f"{prefix}vos_uv", (mean_over(time, signal, windows) - mean_over(time, vcm, windows)) / gb * 1e6)
        show(f"{prefix}ripple_mvpp", peak_to_peak(time, signal, windows) * 1e3)
    period = windows[-1][1] - windows[-1][0]
    share = windows[-1][1] - period / 4
    step = np.interp(share + period / 8, time, outn) - np.interp(share - period / 8, time, outn)
    show("settle_uv", abs(step) / 2 / gb * 1e6)


def notch_wake(folder, args):
    """t_wake_us from EN rising to the last entry of V(OUTN) - VCM, sample by sample, into 0.1 % of its
    final value, the mean of the run's last --final-periods periods: OUTN is what a sampling converter
    reads, so no window averages it. out_err_mv, the function bench's error with OUTN for OUT, over the
    same periods."""
    path = Path(folder) / "notch_wake.dat"
    table = read_wrdata(path)
    time, en, pha = column(table, "time"), column(table, "v(en)", path), column(table, "pha", path)
    outn, vcm = column(table, "v(outn)", path), column(table, "v(vcm)", path)
    rises = crossings(time, en, (np.min(en) + np.max(en)) / 2)
    if len(rises) != 1:
        raise MeasureError(f"{path}: EN rises {len(rises)} times, not once")
    windows = chop_windows(time, pha, start=rises[0])
    print(f"chop_periods = {len(windows)}")
    if len(windows) < args.final_periods + 1:
        raise MeasureError(f"{path}: {len(windows)} whole chop periods after EN rises, too few for a final value")
    final_windows = windows[-args.final_periods:]
    final = mean_over(time, outn - vcm, final_windows)
    show("final_signal_mv", final * 1e3)
    band = abs(final) * args.band_pct / 100
    # the final value comes from the same run, so a channel that never woke would meet it at once
    at_rise = float(np.interp(rises[0], time, outn - vcm))
    if abs(at_rise - final) <= 10 * band:
        raise MeasureError(f"{path}: V(OUTN) - VCM is {at_rise * 1e3:.4g} mV as EN rises and {final * 1e3:.4g} mV at the end: "
                           "it never moved, so there is no wake to time")
    done = last_entry(time, outn - vcm, rises[0], final, band)
    show("t_wake_us", None if done is None else done * 1e6)
    inp, inn = column(table, "v(inp)", path), column(table, "v(inn)", path)
    show("out_err_mv", error_at_pins(time, outn, inp, inn, final_windows) * 1e3)


def reset_adc(folder, args):
    """The notch mode into a converter that resets its 10 pF to VCM once a period: its readings, V(ADC) as
    it opens each period, over the run's last --periods periods; read_mv is their mean less VCM, err_mv
    the function bench's error with the readings for OUT."""
    path = Path(folder) / "notch_reset_adc.dat"
    table = read_wrdata(path)
    time, pha = column(table, "time"), column(table, "pha", path)
    adc, acq, vcm = column(table, "v(adc)", path), column(table, "v(acq)", path), column(table, "v(vcm)", path)
    inp, inn = column(table, "v(inp)", path), column(table, "v(inn)", path)
    opens = list(crossings(time, acq, 0.5, rising=False))      # the acquisition switch opens
    if len(opens) < args.periods:
        raise MeasureError(f"{path}: the converter opens {len(opens)} times, fewer than {args.periods}")
    readings = np.array([np.interp(tf - 1e-9, time, adc - vcm) for tf in opens[-args.periods:]])
    windows = last_windows(time, pha, args.periods)
    print(f"chop_periods = {len(windows)}")
    show("read_mv", float(np.mean(readings)) * 1e3)
    expected = mean_over(time, inn - vcm, windows) + 40 * mean_over(time, inp - inn, windows)
    show("err_mv", (float(np.mean(readings)) - expected) * 1e3)


def startup(folder, args):
    """t_ref_us for each case: last entry of the reference current into 10 % of its conducting value."""
    ref_path = Path(folder) / "startup_ref.dat"
    ref = read_wrdata(ref_path)
    final = float(column(ref, "iref", ref_path)[-1])
    show("iref_final_ua", final * 1e6)
    if final < args.min_ua * 1e-6:
        raise MeasureError(f"the reference run is not conducting ({final * 1e6:.3g} uA): no final value to time against")
    for case in args.cases:
        path = Path(folder) / f"startup_{case}.dat"
        table = read_wrdata(path)
        time, iref = column(table, "time"), column(table, "iref", path)
        if case == "pulse":
            # EN may rise first with the logic supply at power-up; the event is its rise after the pulse
            en = column(table, "v(en)", path)
            level = (np.min(en) + np.max(en)) / 2
            falls = crossings(time, en, level, rising=False)
            if len(falls) != 1:
                raise MeasureError(f"{path}: EN falls {len(falls)} times, not once")
            rises = crossings(time, en, level)
            rises = rises[rises > falls[0]]
            if len(rises) != 1:
                raise MeasureError(f"{path}: EN rises {len(rises)} times after its fall, not once")
            event = rises[0]
        else:
            vdd = column(table, "v(vdd)", path)
            reached = np.nonzero(vdd >= 0.999 * vdd[-1])[0]
            event = time[reached[0]]
        t = last_entry(time, iref, event, final, abs(final) * args.band_pct / 100)
        show("t_ref_us", None if t is None else t * 1e6)


def supply(folder, args):
    """idd_on_ua over the last --periods chop periods; idd_off_ua over whole clock periods after --off-after-us."""
    on_path, off_path = Path(folder) / "supply_on.dat", Path(folder) / "supply_off.dat"
    on = read_wrdata(on_path)
    time = column(on, "time")
    windows = last_windows(time, column(on, "pha", on_path), args.periods)
    show("idd_on_ua", mean_over(time, column(on, "idd", on_path), windows) * 1e6)
    off = read_wrdata(off_path)
    time = column(off, "time")
    windows = chop_windows(time, column(off, "v(clk)", off_path), start=args.off_after_us * 1e-6)
    show("idd_off_ua", mean_over(time, column(off, "idd", off_path), windows) * 1e6)


def supply_novdl(folder, args):
    """idd_novdl_ua and enh_max_v for each case (EN high, EN low) of the VDL-absent run: the
    magnitudes of VDD's and VDL's mean currents added (leakage may flow either way at either pin),
    over whole clock periods after --off-after-us, and ENH's highest level there."""
    for case in (1, 2):
        path = Path(folder) / f"supply_novdl_{case}.dat"
        table = read_wrdata(path)
        time = column(table, "time")
        windows = chop_windows(time, column(table, "v(clk)", path), start=args.off_after_us * 1e-6)
        drawn = sum(abs(mean_over(time, column(table, name, path), windows)) for name in ("idd", "idl"))
        show("idd_novdl_ua", drawn * 1e6)
        show("enh_max_v", float(np.max(column(table, "enh", path)[time >= args.off_after_us * 1e-6])))


def level_spans(time, signal, high):
    """(start, stop) spans in which the signal lies above (high) or below half its swing."""
    level = (np.min(signal) + np.max(signal)) / 2
    state = signal > level if high else signal <= level
    edges = np.flatnonzero(np.diff(state.astype(int)))
    bounds = np.concatenate(([0], edges + 1, [len(time)]))
    return [(time[a], time[b - 1]) for a, b in zip(bounds[:-1], bounds[1:]) if state[a]]


def held_windows(time, clock, start, stop, count, settle):
    """The last `count` whole chop periods (two clock periods, from rising clock edges) within
    [start + settle, stop]; fewer is an error."""
    edges = crossings(time, clock, (np.min(clock) + np.max(clock)) / 2)
    edges = edges[(edges >= start + settle) & (edges <= stop)][::-1]
    windows = [(edges[k + 2], edges[k]) for k in range(0, len(edges) - 2, 2)][:count]
    if len(windows) < count:
        raise MeasureError(f"{len(windows)} whole chop periods from {(start + settle) * 1e6:.3g} to {stop * 1e6:.3g} us, fewer than {count}")
    return windows[::-1]


def phase_shown(time, pha, windows):
    """The state PHA showed over the windows: a (high throughout), b (low throughout) or chopping."""
    swing = np.max(pha) - np.min(pha)
    if swing < 0.5:
        raise MeasureError(f"PHA swings {swing:.3g} V in the whole run, so no phase can be read from it")
    inside = (time >= windows[0][0]) & (time <= windows[-1][1])
    high = pha[inside] > np.min(pha) + swing / 2
    return "a" if np.all(high) else "b" if not np.any(high) else "chopping"


# averaging of the held-phase run: settling after each change of state, whole periods averaged
STATIC_WINDOWS = {"settle_us": 10.0, "held_periods": 1, "periods": 2}


def static_readings(path, settle_us, held_periods, periods):
    """The held-phase tester's readings of one run held in A (TM = 01), then in B (TM = 10), then
    chopping (TM = 00), with the windows of each: the states asked for are read from TM1 and TM0, and
    each reading carries the state that PHA showed."""
    table = read_wrdata(path)
    time, pha, clock = column(table, "time"), column(table, "pha", path), column(table, "v(clk)", path)
    out, vcm = column(table, "v(out)", path), column(table, "v(vcm)", path)
    tm1, tm0 = column(table, "v(tm1)", path), column(table, "v(tm0)", path)
    a_spans, b_spans = level_spans(time, tm0, True), level_spans(time, tm1, True)
    if len(a_spans) != 1 or len(b_spans) != 1:
        raise MeasureError(f"{path}: {len(a_spans)} spans held in A and {len(b_spans)} in B, not one of each")
    (a_start, a_stop), (b_start, b_stop) = a_spans[0], b_spans[0]
    if a_stop > b_start + 20e-9:
        raise MeasureError(f"{path}: phase B is held before phase A")
    settle = settle_us * 1e-6
    windows = {state: held_windows(time, clock, start, stop, held_periods, settle)
               for state, (start, stop) in (("a", a_spans[0]), ("b", b_spans[0]))}
    chop = chop_windows(time, pha, start=b_stop + settle)
    if len(chop) < periods:
        raise MeasureError(f"{path}: {len(chop)} whole chop periods after phase B, fewer than the {periods} asked for")
    windows["chopping"] = chop[-periods:]
    readings = [tester.Reading(state, phase_shown(time, pha, spans), mean_over(time, out, spans) - mean_over(time, vcm, spans))
                for state, spans in windows.items()]
    return readings, windows, table


def static(folder, args):
    """raw_uv, static_uv, chopped_uv and dynamic_uv from the held-phase tester, of one run held in A,
    then in B, then chopping (static_readings)."""
    readings, _, _ = static_readings(Path(folder) / "static.dat", args.settle_us, args.held_periods, args.periods)
    try:
        tester.show(tester.terms(readings, log_value(folder, "gb")))
    except tester.TesterError as error:
        raise MeasureError(str(error)) from None


def residual_pp(time, y, ta, tb, degree=2):
    """Peak-to-peak of y over [ta, tb] less its least-squares polynomial of the given degree: the part
    that a smooth (slow-loop) response does not explain, such as ringing."""
    inside = (time >= ta) & (time <= tb)
    if np.count_nonzero(inside) < 4 * (degree + 1):
        raise MeasureError(f"too few time points from {ta:.4g} to {tb:.4g} s for a fit")
    t, v = time[inside], y[inside]
    x = (t - ta) / (tb - ta)
    rest = v - np.polyval(np.polyfit(x, v, degree), x)
    return float(np.max(rest) - np.min(rest))


def late_ringing(folder, args):
    """late_ring_mv for each half period of the last --periods chop periods of the offset run: OUT's
    residual peak-to-peak (less a quadratic, which takes out the ripple's smooth segment) from --from-us
    to --to-us after the chop edge, late in the half period, after the notch's quarter-point edge."""
    path = Path(folder) / "offset.dat"
    table = read_wrdata(path)
    time, pha, out = column(table, "time"), column(table, "pha", path), column(table, "v(out)", path)
    for ta, tb in last_windows(time, pha, args.periods):
        half = (tb - ta) / 2
        if args.to_us * 1e-6 >= half:
            raise MeasureError(f"the window ends {args.to_us:.4g} us after a chop edge, past the half period")
        for edge in (ta, ta + half):
            show("late_ring_mv", residual_pp(time, out, edge + args.from_us * 1e-6, edge + args.to_us * 1e-6) * 1e3)


def ringing(folder, args):
    """ring_pct for each point: the late residual peak-to-peak of OUT after the current step, in percent
    of the early one (each less a quadratic, which takes out the slow outer loop's recovery)."""
    for phase in args.phases:
        for case in args.cases:
            path = Path(folder) / f"ring_{phase}_{case}.dat"
            table = read_wrdata(path)
            time, out = column(table, "time"), column(table, "v(out)", path)
            step, span = args.step_us * 1e-6, args.span_us * 1e-6
            early = residual_pp(time, out, step, step + span)
            late = residual_pp(time, out, step + span, step + 2 * span)
            if early <= 0:
                raise MeasureError(f"{path}: OUT does not move at the step")
            show("ring_pct", 100 * late / early)


# sequencing case: span (us) in which the channel must be off, where ENH and the supply current
# are read, or None. The current is printed as a magnitude: with VDL absent the output still
# settles through the network, and a few nA flow back into VDD.
SEQUENCING_SPANS = {
    "vdl_first": (40.0, 49.9),
    "vdl_removed": (50.0, 59.9),
    "en_toggle": (45.0, 49.9),
    "test_mode": None,
}


def sequencing(folder, args):
    """For each case: enh_max_v and idd_span_ua over its off span, then out_err_mv, the function
    bench's error, over the last --periods chop periods."""
    for case, span in SEQUENCING_SPANS.items():
        path = Path(folder) / f"seq_{case}.dat"
        table = read_wrdata(path)
        time = column(table, "time")
        if span is not None:
            start, stop = span[0] * 1e-6, span[1] * 1e-6
            inside = (time >= start) & (time <= stop)
            if np.count_nonzero(inside) < 2:
                raise MeasureError(f"{path}: too few time points from {span[0]} to {span[1]} us")
            supply = column(table, "idd", path) + column(table, "idl", path)
            show("enh_max_v", float(np.max(column(table, "enh", path)[inside])))
            show("idd_span_ua", abs(integral(time, supply, start, stop)) / (stop - start) * 1e6)
        windows = last_windows(time, column(table, "pha", path), args.periods)
        out, inp, inn = (column(table, name, path) for name in ("v(out)", "v(inp)", "v(inn)"))
        show("out_err_mv", error_at_pins(time, out, inp, inn, windows) * 1e3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    sub = parser.add_subparsers(dest="bench", required=True)
    p = sub.add_parser("function")
    p.add_argument("--window-us", type=float, default=44.0)
    p.add_argument("--before-ns", type=float, default=20.0)
    p.add_argument("--after-ns", type=float, default=200.0)
    p = sub.add_parser("offset")
    p.add_argument("--periods", type=int, default=2)
    p = sub.add_parser("gain")
    p.add_argument("--periods", type=int, default=2)
    p.add_argument("--cases", nargs="+", default=["low", "mid", "high"])
    p = sub.add_parser("offset_cm")
    p.add_argument("--periods", type=int, default=2)
    p.add_argument("--settle-periods", type=int, default=4)
    p.add_argument("--cases", nargs="+", default=["low", "high"])
    p = sub.add_parser("wake")
    p.add_argument("--band-pct", type=float, default=0.1)
    p.add_argument("--min-ua", type=float, default=1.0)
    p = sub.add_parser("notch")
    p.add_argument("--periods", type=int, default=2)
    p = sub.add_parser("notch_wake")
    p.add_argument("--band-pct", type=float, default=0.1)
    p.add_argument("--final-periods", type=int, default=2)
    p = sub.add_parser("reset_adc")
    p.add_argument("--periods", type=int, default=2)
    p = sub.add_parser("startup")
    p.add_argument("--band-pct", type=float, default=10.0)
    p.add_argument("--min-ua", type=float, default=1.0)
    p.add_argument("--cases", nargs="+", default=["r10u", "r2m", "pulse"])
    p = sub.add_parser("supply")
    p.add_argument("--periods", type=int, default=2)
    p.add_argument("--off-after-us", type=float, default=50.0)
    p = sub.add_parser("static")
    p.add_argument("--periods", type=int, default=STATIC_WINDOWS["periods"])
    p.add_argument("--held-periods", type=int, default=STATIC_WINDOWS["held_periods"])
    p.add_argument("--settle-us", type=float, default=STATIC_WINDOWS["settle_us"])
    p = sub.add_parser("supply_novdl")
    p.add_argument("--off-after-us", type=float, default=20.0)
    p = sub.add_parser("sequencing")
    p.add_argument("--periods", type=int, default=2)
    p = sub.add_parser("late_ringing")
    p.add_argument("--periods", type=int, default=2)
    p.add_argument("--from-us", type=float, default=1.2)
    p.add_argument("--to-us", type=float, default=1.9)
    p = sub.add_parser("ringing")
    p.add_argument("--step-us", type=float, default=0.5)
    p.add_argument("--span-us", type=float, default=0.5)
    p.add_argument("--cases", nargs="+", default=["low", "mid", "high"])
    p.add_argument("--phases", nargs="+", default=["a", "b"])
    args = parser.parse_args(argv)
    if not args.dir:
        print("chopavg: no run folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        globals()[args.bench](args.dir, args)
    except MeasureError as error:
        print(f"chopavg {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
