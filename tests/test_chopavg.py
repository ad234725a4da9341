"""Short tests of benches/chopavg.py on synthetic waveforms with known answers.

Each synthetic record is a chopped output: a known mean, a triangle ripple of known
peak-to-peak whose mean over a whole period is zero but over a half period is not, and a
phase square wave of known period. A window taken over half a period, or over a period
twice too long, or started on the wrong edge, moves the answers by far more than the
tolerances below.
"""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import chopavg  # noqa: E402

T = 4e-6          # chop period
VDD = 3.3
VCM = VDD / 2


def square(t, period=T, delay=0.3e-6, edge=5e-9):
    """A phase signal that rises at delay + k period and falls half a period later, with real edges."""
    phase = ((t - delay) % period) / period
    up = np.clip(phase * period / edge, 0, 1)
    down = np.clip((phase * period - period / 2) / edge, 0, 1)
    return VDD * (up - down) * (t >= delay)


def triangle(t, pp, period=T, delay=0.3e-6):
    """Zero-mean over whole periods; zero at the phase's rising edge, peaking at +pp/2 a quarter period later,
    so its mean over the first half period is +pp/4."""
    phase = (((t - delay) % period) / period + 0.25) % 1
    return pp * np.where(phase < 0.5, 2 * phase - 0.5, 1.5 - 2 * phase)


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def grid(stop, step=10e-9):
    return np.arange(0, stop, step)


def run(bench, folder, *extra):
    return subprocess.run([sys.executable, str(HERE.parent / "benches" / "chopavg.py"), "--dir", str(folder), bench, *extra],
                          capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        found.setdefault(name.strip(), []).append(float(value))
    return found


def test_offset_known_mean_and_ripple(tmp_path):
    t = grid(20e-6)
    gb, vos, pp = 34.0, 30e-6, 0.12
    out = VCM + gb * vos + triangle(t, pp)
    write(tmp_path / "offset.dat", {"time": t, "v(out)": out, "v(vcm)": np.full_like(t, VCM), "pha": square(t)})
    (tmp_path / "run.log").write_text(f"gb = {gb}\n")
    done = run("offset", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["vos_uv"][0] == pytest.approx(30.0, abs=0.3)
    assert got["ripple_mvpp"][0] == pytest.approx(120.0, rel=0.01)


def test_half_period_window_would_be_caught():
    """The triangle's mean over the first half of a period is pp/4 away from its whole-period mean."""
    t = grid(12e-6, 5e-9)
    y = triangle(t, 0.1)
    whole = chopavg.chop_windows(t, square(t))
    assert chopavg.mean_over(t, y, whole) == pytest.approx(0, abs=2e-4)
    half = [(ta, ta + T / 2) for ta, _ in whole]
    assert abs(chopavg.mean_over(t, y, half)) > 0.02


def test_windows_follow_the_phase_period():
    t = grid(30e-6)
    windows = chopavg.chop_windows(t, square(t))
    lengths = np.array([tb - ta for ta, tb in windows])
    assert lengths == pytest.approx(T, rel=1e-3)
    assert windows[0][0] == pytest.approx(0.3e-6 + 2.5e-9, abs=6e-9)   # the rising edge's middle, not the falling one at 2.3 us


def test_function_counts_periods_and_error(tmp_path):
    t = grid(50e-6)
    vd_pins = 10e-3
    inn = np.full_like(t, VCM - 5e-3)
    inp = inn + vd_pins
    out = inn + 40 * vd_pins + 2e-3 + triangle(t, 0.05)          # 2 mV above the ideal 40 x
    flat = np.full_like(t, 1.0)
    write(tmp_path / "function.dat", {"time": t, "v(out)": out, "v(inp)": inp, "v(inn)": inn, "pha": square(t),
                                      "dn1": flat, "dn2": flat, "dp1": flat, "dp2": flat})
    done = run("function", tmp_path, "--window-us", "44")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["chop_periods"] == [10]           # edges at 0.3 + 4k us: 10 whole periods from 6.3 to 46.3
    assert got["out_err_mv"][0] == pytest.approx(2.0, abs=0.02)


def test_function_without_chopping_fails(tmp_path):
    t = grid(50e-6)
    flat = np.full_like(t, VCM)
    write(tmp_path / "function.dat", {"time": t, "v(out)": flat, "v(inp)": flat, "v(inn)": flat, "pha": np.zeros_like(t),
                                      "dn1": flat, "dn2": flat, "dp1": flat, "dp2": flat})
    done = run("function", tmp_path)
    assert done.returncode == 1
    assert figures(done.stdout)["chop_periods"] == [0]


def bump(t, edges, height, width=20e-9, delay=5e-9):
    """A pulse of the given height starting delay after each edge: a folding node's excursion."""
    y = np.zeros_like(t)
    for te in edges:
        y += height * ((t >= te + delay) & (t < te + delay + width))
    return y


def test_fold_step_at_both_edges(tmp_path):
    """A 60 mV dip on DP2 after every falling edge of PHA only and a 30 mV rise on DN1 after every
    rising edge only: the largest, 60 mV, is found, so the falling edge is not missed."""
    t = grid(50e-6, 2e-9)
    inn = np.full_like(t, VCM - 5e-3)
    rises = 0.3e-6 + 2.5e-9 + T * np.arange(13)
    falls = rises + T / 2
    base = np.full_like(t, 1.0)
    write(tmp_path / "function.dat", {"time": t, "v(out)": inn + 0.4, "v(inp)": inn + 0.01, "v(inn)": inn,
                                      "pha": square(t), "dn1": base + bump(t, rises, 0.03), "dn2": base,
                                      "dp1": base, "dp2": base - bump(t, falls, 0.06)})
    done = run("function", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["fold_step_mv"][0] == pytest.approx(60.0, abs=0.5)


# the gain bench's spans (us): common mode's start, VD's step, common mode's end
SPANS = {"mid": (0.0, 20.4, 40.4), "low": (40.4, 60.4, 80.4), "high": (80.4, 100.4, 120.4)}
INN = {"mid": 1.65, "low": 0.2, "high": 3.1}


def gain_record(folder, gains, spans=SPANS, first=25e-3, second=5e-3, offsets=None, tau=1e-6, name="gain.dat"):
    """One run through the common modes of spans, each at VD = first and then second at the pins
    (negated at high): OUT settles to INN + offset + gain VD with tau after every change, from where
    the level before left it, and carries a ripple. run.log gets the spans as the deck prints them."""
    offsets = offsets or {case: 5e-3 for case in spans}
    levels = []
    for case, (start, step, end) in spans.items():
        sign = -1 if case == "high" else 1
        levels += [(start, case, sign * first), (step, case, sign * second)]
    stop = max(end for _, _, end in spans.values()) * 1e-6
    t = np.linspace(0, stop, round(stop / 10e-9) + 1)
    inn, vd, out = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    left = 0.0
    for k, (start, case, level) in enumerate(levels):
        end = levels[k + 1][0] * 1e-6 if k + 1 < len(levels) else stop
        start *= 1e-6
        inside = (t >= start) & (t < end)
        target = INN[case] + offsets[case] + gains[case] * level
        out[inside] = target + (left - target) * np.exp(-(t[inside] - start) / tau)
        inn[inside], vd[inside] = INN[case], level
        left = target + (left - target) * np.exp(-(end - start) / tau)
    write(folder / name, {"time": t, "v(out)": out + triangle(t, 0.04), "v(inp)": inn + vd, "v(inn)": inn,
                          "pha": square(t)})
    (folder / "run.log").write_text(spans_log(spans))


def spans_log(spans):
    return "".join(f"cm_start_us_{case} = {start}\nvd_step_us_{case} = {step}\ncm_end_us_{case} = {end}\n"
                   for case, (start, step, end) in spans.items())


def test_gain_slope_at_each_common_mode(tmp_path):
    gain_record(tmp_path, {"mid": 40.0, "low": 39.9, "high": 40.3})
    done = run("gain", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["gain"] == pytest.approx([39.9, 40.0, 40.3], abs=1e-3)
    assert got["chop_periods"] == [4, 4, 4]


def test_gain_step_down_and_levels_not_swapped(tmp_path):
    """A step from 5 to 25 mV gives the same slope as one from 25 to 5 mV; the offsets of 50 mV are far
    larger than the tolerance, so a level's output paired with the other level's input, or a window
    inside the settling after a change (tau 1 us against the 4 us period), misses by far more than 1e-3."""
    offsets = {"mid": 50e-3, "low": -50e-3, "high": 50e-3}
    gain_record(tmp_path, {"mid": 40.2, "low": 39.7, "high": 40.0}, first=5e-3, second=25e-3, offsets=offsets)
    done = run("gain", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gain"] == pytest.approx([39.7, 40.2, 40.0], abs=1e-3)


def test_gain_windows_are_the_last_periods_of_each_level(tmp_path):
    """Every level lasts 48 us: its last two periods are settled (tau 3 us), its first two, inside the
    settling after the change, give a slope off by more than 0.1 at each common mode, so a reader that
    took them fails."""
    spans = {"mid": (0.0, 48.4, 96.4), "low": (96.4, 144.4, 192.4), "high": (192.4, 240.4, 288.4)}
    gain_record(tmp_path, {"mid": 40.0, "low": 40.0, "high": 40.0}, spans=spans, tau=3e-6)
    done = run("gain", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gain"] == pytest.approx([40.0, 40.0, 40.0], abs=1e-3)
    table = chopavg.read_wrdata(tmp_path / "gain.dat")
    time, pha = table["time"], table["pha"]
    for start, step, end in spans.values():
        first = [chopavg.chop_windows(time, pha, start=a * 1e-6, stop=b * 1e-6)[:2] for a, b in ((start, step), (step, end))]
        (x0, y0), (x1, y1) = [(chopavg.mean_over(time, table["v(inp)"] - table["v(inn)"], w),
                               chopavg.mean_over(time, table["v(out)"] - table["v(inn)"], w)) for w in first]
        assert abs((y1 - y0) / (x1 - x0) - 40.0) > 0.1


def test_gain_spans_of_each_common_mode(tmp_path):
    """The spans differ from one common mode to the next, so a reader that took one common mode's times
    for another would average a level of the wrong common mode or inside a settling."""
    spans = {"mid": (0.0, 24.4, 44.4), "low": (44.4, 68.4, 92.4), "high": (92.4, 112.4, 132.4)}
    gain_record(tmp_path, {"mid": 40.1, "low": 39.8, "high": 40.2}, spans=spans)
    done = run("gain", tmp_path, "--cases", "high", "low", "mid")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gain"] == pytest.approx([40.2, 39.8, 40.1], abs=1e-3)


def test_gain_level_with_too_few_periods_fails(tmp_path):
    gain_record(tmp_path, {"mid": 40.0, "low": 40.0, "high": 40.0})
    (tmp_path / "run.log").write_text(spans_log(SPANS | {"mid": (0.0, 6.0, 40.4)}))   # one whole period before the step
    done = run("gain", tmp_path, "--cases", "mid")
    assert done.returncode == 1 and "before the step" in done.stderr
    (tmp_path / "run.log").write_text(spans_log(SPANS | {"mid": (0.0, 20.4, 27.0)}))  # none after it
    done = run("gain", tmp_path, "--cases", "mid")
    assert done.returncode == 1 and "after the step" in done.stderr


def test_gain_without_a_step_fails(tmp_path):
    gain_record(tmp_path, {"mid": 40.0, "low": 40.0, "high": 40.0}, second=25e-3)
    done = run("gain", tmp_path, "--cases", "mid")
    assert done.returncode == 1 and "gain" not in figures(done.stdout)


def test_gain_missing_or_garbled_input_fails(tmp_path):
    gain_record(tmp_path, {"mid": 40.0, "low": 40.0, "high": 40.0})
    log = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").unlink()
    assert run("gain", tmp_path).returncode == 1                                       # no run.log: no spans
    (tmp_path / "run.log").write_text(log.replace("vd_step_us_high", "vd_step_us"))
    done = run("gain", tmp_path)                                                       # a span not printed
    assert done.returncode == 1 and "vd_step_us_high" in done.stderr
    (tmp_path / "run.log").write_text(spans_log(SPANS | {"high": (80.4, 100.4, 130.4)}))
    done = run("gain", tmp_path)                                                       # ends after the run
    assert done.returncode == 1 and "after the run" in done.stderr
    (tmp_path / "run.log").write_text(spans_log(SPANS | {"low": (40.4, 90.4, 80.4)}))
    done = run("gain", tmp_path)                                                       # step outside its span
    assert done.returncode == 1 and "outside its span" in done.stderr
    (tmp_path / "run.log").write_text(log)
    lines = (tmp_path / "gain.dat").read_text().splitlines()
    lines[3000] = lines[3000].replace("e", "#", 1)
    (tmp_path / "gain.dat").write_text("\n".join(lines) + "\n")
    done = run("gain", tmp_path)
    assert done.returncode == 1 and "gain" not in figures(done.stdout)
    (tmp_path / "gain.dat").unlink()
    done = run("gain", tmp_path)
    assert done.returncode == 1 and "gain.dat" in done.stderr


# the offset_cm bench's spans (us), and its levels: 5 then 25 mV at low, -25 then -5 mV at high
CM_SPANS = {"low": (0.0, 40.4, 80.4), "high": (80.4, 120.4, 160.4)}


def test_offset_cm_intercept_at_each_end(tmp_path):
    """OUT = INN + G (VD + Vos) at each end, -30 uV at low and +20 uV at high with different slopes: the
    intercept is read at the pins, so a reader that took the offset as OUT's departure from 40 VD, or
    swapped the ends, misses by far more than the tolerance."""
    gains = {"low": 39.9, "high": 40.2}
    offsets = {"low": -30e-6 * gains["low"], "high": 20e-6 * gains["high"]}
    gain_record(tmp_path, gains, spans=CM_SPANS, first=5e-3, second=25e-3, offsets=offsets, name="offset_cm.dat")
    done = run("offset_cm", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["vos_low_uv"] == pytest.approx([-30.0], abs=0.05)
    assert got["vos_high_uv"] == pytest.approx([20.0], abs=0.05)
    assert got["gain_low"] == pytest.approx([39.9], abs=1e-3) and got["gain_high"] == pytest.approx([40.2], abs=1e-3)
    assert got["chop_periods"] == [8, 8] and max(got["settle_uv"]) < 0.05


def test_offset_cm_unsettled_levels_show_in_the_spread(tmp_path):
    """With tau = 3 us the levels of 40 us are still moving over their last four periods, which start 24 us
    after each change: the intercepts read period by period spread by far more than 0.1 uV."""
    gain_record(tmp_path, {"low": 40.0, "high": 40.0}, spans=CM_SPANS, first=5e-3, second=25e-3, tau=3e-6,
                name="offset_cm.dat")
    done = run("offset_cm", tmp_path)
    assert done.returncode == 0, done.stderr
    assert min(figures(done.stdout)["settle_uv"]) > 1.0


def test_offset_cm_missing_end_or_short_level_fails(tmp_path):
    gain_record(tmp_path, {"low": 40.0, "high": 40.0}, spans=CM_SPANS, first=5e-3, second=25e-3, name="offset_cm.dat")
    (tmp_path / "run.log").write_text(spans_log({"low": CM_SPANS["low"]}))              # high's span not printed
    done = run("offset_cm", tmp_path)
    assert done.returncode == 1 and "cm_start_us_high" in done.stderr
    (tmp_path / "run.log").write_text(spans_log(CM_SPANS | {"low": (0.0, 10.0, 80.4)}))  # two periods before the step
    done = run("offset_cm", tmp_path)
    assert done.returncode == 1 and "before the step" in done.stderr


def wake_records(folder, tau, final=0.34, dead=False, final_iref=5e-6):
    t = grid(60e-6)
    en_at = 2e-6
    en = np.where(t >= en_at, 1.2, 0.0)
    settle = np.where(t >= en_at + 5e-6, 1 - np.exp(-(t - en_at - 5e-6) / tau), 0)
    out = VCM + final * settle + triangle(t, 0.02)
    if dead:                                    # never starts: OUT rests at INN through RF
        out = np.full_like(t, VCM - 5e-3)
    pha = np.where(t >= en_at + 1e-6, square(t, delay=en_at + 1e-6 + 0.3e-6), 0)
    write(folder / "wake.dat", {"time": t, "v(out)": out, "v(vcm)": np.full_like(t, VCM), "pha": pha, "v(en)": en})
    tf = grid(40e-6)
    write(folder / "wake_final.dat", {"time": tf, "v(out)": VCM + final + triangle(tf, 0.02),
                                      "v(vcm)": np.full_like(tf, VCM), "pha": square(tf), "iref": np.full_like(tf, final_iref)})
    return en_at


def test_wake_time_is_window_end_after_settling(tmp_path):
    tau = 1.6e-6
    en_at = wake_records(tmp_path, tau)
    done = run("wake", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)["t_wake_us"][0]
    # In band once exp(-x/tau) < 1e-3 give or take the window's own averaging: about 5 + 6.9 tau us after EN.
    edges = np.arange(en_at + 1.3e-6, 60e-6, T)
    expected = [tb for ta, tb in zip(edges[:-1], edges[1:])
                if abs(np.mean(1 - np.exp(-(np.linspace(ta, tb, 4001) - en_at - 5e-6) / tau)) - 1) <= 1e-3][0]
    assert got == pytest.approx((expected - en_at) * 1e6, abs=0.05)
    assert got % 4 == pytest.approx((1.3 % 4), abs=0.05)    # on a rising edge of PHA, not a falling one


def test_wake_that_never_settles_is_not_a_pass(tmp_path):
    wake_records(tmp_path, tau=40e-6)
    done = run("wake", tmp_path)
    assert figures(done.stdout)["t_wake_us"] == [float("inf")]


def test_wake_of_a_channel_that_never_starts_is_not_a_pass(tmp_path):
    """A dead channel's own output is constant, so a final value taken from the same run would be met at
    once; the final value comes from the conducting run, so the dead one never enters the band."""
    wake_records(tmp_path, tau=1.6e-6, dead=True)
    done = run("wake", tmp_path)
    assert figures(done.stdout)["t_wake_us"] == [float("inf")]


def test_wake_final_run_not_conducting_fails(tmp_path):
    wake_records(tmp_path, tau=1.6e-6, final_iref=3e-9)
    done = run("wake", tmp_path)
    assert done.returncode == 1 and "not conducting" in done.stderr
    assert "t_wake_us" not in done.stdout


def test_settled_time_takes_the_last_entry_in_either_order():
    ends = [1, 2, 3, 4, 5]
    assert chopavg.settled_time([0, 1, 1, 0, 1], ends, 1, 0.1) == 5      # left the band again
    assert chopavg.settled_time([1, 0, 0, 1, 1], ends, 1, 0.1) == 4
    assert chopavg.settled_time([1, 1, 1, 1, 1], ends, 1, 0.1) == 1
    assert chopavg.settled_time([1, 1, 1, 1, 0], ends, 1, 0.1) is None


def test_last_entry_in_either_order_and_from_the_event():
    t = np.arange(0, 10, 1.0)
    assert chopavg.last_entry(t, np.array([0, 0, 5, 5, 0, 5, 5, 5, 5, 5.0]), 2, 5, 0.5) == 3.0
    assert chopavg.last_entry(t, np.array([5, 5, 0, 0, 5, 0, 5, 5, 5, 5.0]), 2, 5, 0.5) == 4.0
    assert chopavg.last_entry(t, np.full(10, 5.0), 2, 5, 0.5) == 0.0
    assert chopavg.last_entry(t, np.array([5, 5, 5, 5, 5, 5, 5, 5, 5, 0.0]), 2, 5, 0.5) is None


def test_startup_stuck_reference_fails(tmp_path):
    t = grid(40e-6, 50e-9)
    stuck = np.full_like(t, 2e-9)
    write(tmp_path / "startup_ref.dat", {"time": t, "iref": stuck})
    done = run("startup", tmp_path)
    assert done.returncode == 1 and "not conducting" in done.stderr


def test_startup_times_each_case(tmp_path):
    t = grid(60e-6, 20e-9)
    write(tmp_path / "startup_ref.dat", {"time": t, "iref": np.full_like(t, 5e-6)})
    ramp_end = 10e-6
    vdd = np.clip(t / ramp_end, 0, 1) * VDD
    iref = np.where(t > ramp_end + 3e-6, 5e-6, 0.0)
    write(tmp_path / "startup_r10u.dat", {"time": t, "iref": iref, "v(vdd)": vdd})
    write(tmp_path / "startup_r2m.dat", {"time": t, "iref": np.full_like(t, 5e-6), "v(vdd)": vdd})
    en = np.where((t > 5e-6) & (t < 6e-6), 0.0, 1.2)
    write(tmp_path / "startup_pulse.dat", {"time": t, "iref": np.where((t > 5e-6) & (t < 8e-6), 0.0, 5e-6), "v(en)": en})
    done = run("startup", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["t_ref_us"] == pytest.approx([3.0, 0.0, 2.0], abs=0.05)


def test_startup_pulse_timed_from_the_rise_after_the_pulse(tmp_path):
    """EN also rises at power-up with the logic supply; the pulse case is timed from its rise after the fall."""
    t = grid(40e-6, 20e-9)
    write(tmp_path / "startup_ref.dat", {"time": t, "iref": np.full_like(t, 5e-6)})
    vdd = np.clip(t / 1e-6, 0, 1) * VDD
    ramp = np.where(t > 4e-6, 5e-6, 0.0)
    write(tmp_path / "startup_r10u.dat", {"time": t, "iref": ramp, "v(vdd)": vdd})
    write(tmp_path / "startup_r2m.dat", {"time": t, "iref": ramp, "v(vdd)": vdd})
    en = np.clip(t / 1e-6, 0, 1) * 1.2 * np.where((t > 10e-6) & (t < 11e-6), 0.0, 1.0)
    iref = np.where((t > 10e-6) & (t < 13.5e-6), 0.0, 5e-6)
    write(tmp_path / "startup_pulse.dat", {"time": t, "iref": iref, "v(en)": en})
    done = run("startup", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["t_ref_us"][2] == pytest.approx(2.5, abs=0.05)


def test_supply_on_and_off(tmp_path):
    t = grid(20e-6)
    idd = 300e-6 + 50e-6 * triangle(t, 1.0)
    write(tmp_path / "supply_on.dat", {"time": t, "idd": idd, "pha": square(t)})
    t2 = grid(60e-6)
    write(tmp_path / "supply_off.dat", {"time": t2, "idd": np.where(t2 > 50e-6, 0.2e-6, 3e-6), "v(clk)": square(t2, period=2e-6)})
    done = run("supply", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["idd_on_ua"][0] == pytest.approx(300.0, abs=0.5)
    assert got["idd_off_ua"][0] == pytest.approx(0.2, abs=0.01)


def test_supply_novdl_adds_both_pins_magnitudes(tmp_path):
    t = grid(30e-6)
    clk = square(t, period=2e-6)
    for case, enh in ((1, 0.0), (2, 0.0)):
        idd = np.where(t > 20e-6, 0.3e-6, 6e-6)
        write(tmp_path / f"supply_novdl_{case}.dat", {"time": t, "idd": idd, "idl": np.full_like(t, -0.1e-6),
                                                      "enh": np.where(t > 1e-6, enh, 2.0), "v(clk)": clk})
    done = run("supply_novdl", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["idd_novdl_ua"] == pytest.approx([0.4, 0.4], abs=0.01)
    assert got["enh_max_v"] == pytest.approx([0.0, 0.0], abs=1e-6)
    (tmp_path / "supply_novdl_2.dat").unlink()
    assert run("supply_novdl", tmp_path).returncode == 1


@pytest.mark.parametrize("case", ["garbled_offset.dat", "short_row_offset.dat"])
def test_garbled_file_fails(tmp_path, case):
    shutil.copy(HERE / "cases" / case, tmp_path / "offset.dat")
    (tmp_path / "run.log").write_text("gb = 34\n")
    done = run("offset", tmp_path)
    assert done.returncode == 1
    assert "vos_uv" not in done.stdout


def test_missing_file_or_gb_fails(tmp_path):
    assert run("offset", tmp_path).returncode == 1
    t = grid(20e-6)
    write(tmp_path / "offset.dat", {"time": t, "v(out)": np.full_like(t, VCM), "v(vcm)": np.full_like(t, VCM), "pha": square(t)})
    done = run("offset", tmp_path)                      # no run.log, so no Gb
    assert done.returncode == 1 and "run.log" in done.stderr


def late_record(folder, burst_half):
    """An offset run of three periods: a 40 mVpp triangle ripple at OUT, plus a 200 MHz burst of 1.7 Vpp through
    one half period of the last two (0 to 3 in time order; None for none)."""
    t = grid(12.6e-6, 0.25e-9)
    pha = square(t)
    out = VCM + triangle(t, 40e-3)
    if burst_half is not None:
        start = 0.3e-6 + T + burst_half * T / 2
        inside = (t >= start) & (t < start + T / 2)
        out = out + 0.85 * np.sin(2 * np.pi * 200e6 * t) * inside
    write(folder / "offset.dat", {"time": t, "v(out)": out, "v(vcm)": np.full_like(t, VCM), "pha": pha})


def test_late_ringing_reads_the_ripple_as_smooth(tmp_path):
    late_record(tmp_path, None)
    done = run("late_ringing", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)["late_ring_mv"]
    assert len(got) == 4 and max(got) < 0.05


def test_late_ringing_finds_a_burst_in_its_own_half_period(tmp_path):
    for half in (1, 2):
        late_record(tmp_path, half)
        done = run("late_ringing", tmp_path)
        assert done.returncode == 0, done.stderr
        got = figures(done.stdout)["late_ring_mv"]
        assert got[half] == pytest.approx(1700, rel=0.03)
        assert max(got[:half] + got[half + 1:]) < 0.05


def test_late_ringing_window_past_the_half_period_fails(tmp_path):
    late_record(tmp_path, None)
    assert run("late_ringing", tmp_path, "--to-us", "2.1").returncode == 1
    (tmp_path / "offset.dat").unlink()
    assert run("late_ringing", tmp_path).returncode == 1


def ring_records(folder, decay_tau):
    """OUT after a current step at 0.5 us: a slow exponential recovery plus a 60 MHz ring of 4 mV that
    decays with decay_tau (None: it never decays)."""
    t = grid(2e-6, 0.2e-9)
    after = np.clip(t - 0.5e-6, 0, None)
    envelope = np.ones_like(t) if decay_tau is None else np.exp(-after / decay_tau)
    out = 1.65 + 0.02 * (1 - np.exp(-after / 1.6e-6)) + 4e-3 * envelope * np.sin(2 * np.pi * 60e6 * after) * (t >= 0.5e-6)
    for phase in ("a", "b"):
        for case in ("low", "mid", "high"):
            write(folder / f"ring_{phase}_{case}.dat", {"time": t, "v(out)": out})


def test_ringing_that_decays_scores_low(tmp_path):
    ring_records(tmp_path, decay_tau=30e-9)
    done = run("ringing", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)["ring_pct"]
    assert len(got) == 6 and max(got) < 1


def test_ringing_that_persists_scores_near_100(tmp_path):
    ring_records(tmp_path, decay_tau=None)
    done = run("ringing", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["ring_pct"] == pytest.approx([100] * 6, abs=5)


def test_ringing_reads_only_the_cases_named(tmp_path):
    ring_records(tmp_path, decay_tau=30e-9)
    for phase in ("a", "b"):
        for case in ("low", "high"):
            (tmp_path / f"ring_{phase}_{case}.dat").unlink()
    done = run("ringing", tmp_path, "--cases", "mid")
    assert done.returncode == 0, done.stderr
    assert len(figures(done.stdout)["ring_pct"]) == 2


def test_ringing_reads_only_the_phases_named(tmp_path):
    ring_records(tmp_path, decay_tau=None)
    for case in ("low", "mid", "high"):
        (tmp_path / f"ring_b_{case}.dat").unlink()
    done = run("ringing", tmp_path, "--phases", "a", "--cases", "mid", "high")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["ring_pct"] == pytest.approx([100] * 2, abs=5)
    assert run("ringing", tmp_path, "--cases", "mid").returncode == 1


def test_ringing_missing_point_fails(tmp_path):
    ring_records(tmp_path, decay_tau=30e-9)
    (tmp_path / "ring_b_high.dat").unlink()
    assert run("ringing", tmp_path).returncode == 1


def static_record(folder, raw, held, chopped, gb=33.9, swap=False, order="ab"):
    """A run held in A to 16 us, in B to 32 us, then chopping to 56 us: each state's output in bridge
    volts times gb, reached with a 1.1 us time constant from the state before (so a window taken
    less than about 8 us after a change is off by more than the tolerances), with a triangle
    ripple while chopping. swap puts PHA low while A is held; order "ba" holds B first."""
    t = grid(56e-6, 5e-9)
    first, second = (0, 1) if order == "ab" else (1, 0)
    held_a = (t >= 1e-6) & (t < 16e-6) if order == "ab" else (t >= 16e-6) & (t < 32e-6)
    held_b = (t >= 16e-6) & (t < 32e-6) if order == "ab" else (t >= 1e-6) & (t < 16e-6)
    levels = [held + raw, held - raw]
    target = np.where(t < 16e-6, levels[first], np.where(t < 32e-6, levels[second], chopped)) * gb
    out = np.zeros_like(t)
    for k in range(1, len(t)):
        out[k] = target[k] + (out[k - 1] - target[k]) * np.exp(-(t[k] - t[k - 1]) / 1.1e-6)
    chop = square(t, delay=33.5e-6) * (t >= 32e-6)
    pha = np.where(held_a, 0.0 if swap else VDD, np.where(held_b, VDD if swap else 0.0, chop))
    out = VCM + out + triangle(t, 0.02, delay=33.5e-6) * (t >= 33.5e-6)
    columns = {"time": t, "v(out)": out, "v(vcm)": np.full_like(t, VCM), "v(clk)": square(t, period=2e-6, delay=1.5e-6) * 1.2 / VDD,
               "v(tm1)": np.where(held_b if order == "ab" else held_a, 1.2, 0.0) * (t >= 1e-6),
               "v(tm0)": np.where(held_a if order == "ab" else held_b, 1.2, 0.0), "pha": pha}
    if order == "ba":
        columns["v(tm1)"], columns["v(tm0)"] = columns["v(tm0)"], columns["v(tm1)"]
    write(folder / "static.dat", columns)
    (folder / "run.log").write_text(f"gb = {gb}\n")


def test_static_known_terms(tmp_path):
    """Raw 1.5 mV, static -4 uV, chopped 6 uV, so dynamic 10 uV; a sign slip, a factor of 2 or a
    window inside the settling moves each well past the tolerance."""
    static_record(tmp_path, raw=1.5e-3, held=-4e-6, chopped=6e-6)
    done = run("static", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["raw_uv"][0] == pytest.approx(1500.0, abs=0.5)
    assert got["static_uv"][0] == pytest.approx(-4.0, abs=0.1)
    assert got["chopped_uv"][0] == pytest.approx(6.0, abs=0.1)
    assert got["dynamic_uv"][0] == pytest.approx(10.0, abs=0.2)


def test_static_negative_raw(tmp_path):
    static_record(tmp_path, raw=-0.8e-3, held=3e-6, chopped=2e-6)
    got = figures(run("static", tmp_path).stdout)
    assert got["raw_uv"][0] == pytest.approx(-800.0, abs=0.5)
    assert got["static_uv"][0] == pytest.approx(3.0, abs=0.1)
    assert got["dynamic_uv"][0] == pytest.approx(-1.0, abs=0.2)


def test_static_swapped_phases_fail(tmp_path):
    static_record(tmp_path, raw=1e-3, held=0, chopped=0, swap=True)
    done = run("static", tmp_path)
    assert done.returncode == 1 and "PHA" in done.stderr
    assert "raw_uv" not in done.stdout


def test_static_b_held_first_fails(tmp_path):
    static_record(tmp_path, raw=1e-3, held=0, chopped=0, order="ba")
    assert run("static", tmp_path).returncode == 1


def test_static_missing_reading_fails(tmp_path):
    static_record(tmp_path, raw=1e-3, held=0, chopped=0)
    lines = (tmp_path / "static.dat").read_text().splitlines()
    header = lines[0].split()
    drop = header.index("v(tm0)")
    (tmp_path / "static.dat").write_text("\n".join(" ".join(w for n, w in enumerate(line.split()) if n != drop) for line in lines) + "\n")
    done = run("static", tmp_path)
    assert done.returncode == 1 and "v(tm0)" in done.stderr


def test_static_run_cut_short_fails(tmp_path):
    """A run that stopped at 45 us has no two whole chop periods 11 us after chopping began."""
    static_record(tmp_path, raw=1e-3, held=0, chopped=0)
    lines = (tmp_path / "static.dat").read_text().splitlines()
    (tmp_path / "static.dat").write_text("\n".join(lines[:int(45e-6 / 5e-9)]) + "\n")
    assert run("static", tmp_path).returncode == 1


def sequencing_records(folder, error=2e-3, enh_peak=0.2, current=-0.5e-6, missing=None):
    """Four sequencing runs: OUT - INN = 40 (INP - INN) + error over the last periods, ENH with one
    peak inside each off span, and a steady supply current (negative: flowing back into VDD)."""
    t = grid(90e-6, step=20e-9)
    inn = np.full_like(t, 1.645)
    inp = inn + 10e-3
    for case, span in chopavg.SEQUENCING_SPANS.items():
        if case == missing:
            continue
        enh = np.zeros_like(t)
        if span is not None:
            enh[np.argmin(abs(t - (span[0] + 1) * 1e-6))] = enh_peak
            enh[np.argmin(abs(t - (span[1] + 0.05) * 1e-6))] = 3.0   # the channel enabling after the span
        write(folder / f"seq_{case}.dat", {"time": t, "v(out)": inn + 40 * (inp - inn) + error + triangle(t, 0.05),
                                            "v(inp)": inp, "v(inn)": inn, "v(vdl)": np.full_like(t, 1.2),
                                            "pha": square(t), "enh": enh, "idd": np.full_like(t, current),
                                            "idl": np.zeros_like(t)})


def test_sequencing_known_enable_current_and_error(tmp_path):
    sequencing_records(tmp_path)
    done = run("sequencing", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["enh_max_v"] == pytest.approx([0.2] * 3, abs=1e-9)
    assert got["idd_span_ua"] == pytest.approx([0.5] * 3, rel=1e-3)
    assert got["out_err_mv"] == pytest.approx([2.0] * 4, abs=0.02)


def test_sequencing_missing_case_fails(tmp_path):
    sequencing_records(tmp_path, missing="en_toggle")
    assert run("sequencing", tmp_path).returncode == 1


# ---- the notch mode: OUTN held between shares, OUT with its ripple ----

def notch_record(folder, vos_out, vos_outn, pp_out, step, gb=34.0, stop=20e-6):
    """OUT chopping around VCM + gb vos_out with a triangle ripple; OUTN flat at VCM + gb vos_outn
    but for a step of `step` volts held for 5 ns after each falling phase edge (a bank share)."""
    t = grid(stop, 1e-9)
    pha = square(t)
    out = VCM + gb * vos_out + triangle(t, pp_out)
    falls = np.arange(0.3e-6 + T / 2, stop, T)
    spike = np.zeros_like(t)
    for tf in falls:
        spike[(t >= tf) & (t < tf + 5e-9)] = step
    outn = VCM + gb * vos_outn + spike
    write(folder / "offset.dat", {"time": t, "v(out)": out, "v(outn)": outn, "v(vcm)": np.full_like(t, VCM), "pha": pha})
    (folder / "run.log").write_text(f"gb = {gb}\n")


def test_notch_known_offset_and_ripple_at_both_outputs(tmp_path):
    notch_record(tmp_path, vos_out=-8e-6, vos_outn=12e-6, pp_out=0.04, step=0.4e-3)
    done = run("notch", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["chop_periods"] == [2]
    assert got["vos_uv"][0] == pytest.approx(12.0, abs=0.1)          # a 5 ns step moves a 4 us mean by 0.5 uV at OUTN
    assert got["ripple_mvpp"][0] == pytest.approx(0.4, rel=0.02)
    assert got["out_vos_uv"][0] == pytest.approx(-8.0, abs=0.2)
    assert got["out_ripple_mvpp"][0] == pytest.approx(40.0, rel=0.01)


def notch_wake_record(folder, tau, spike_at=None, spike=0.0, dead=False, stop=50e-6):
    t = grid(stop, 2e-9)
    en_at, release = 6e-6, 18e-6
    final = 0.339
    en = np.where(t >= en_at, 1.2, 0.0)
    pha = np.where(t >= en_at + 1e-6, square(t, delay=en_at + 1e-6 + 0.3e-6), 0)
    outn = np.where(t < en_at, -1.0, final + (-1.0 - final) * np.exp(-np.clip(t - en_at, 0, None) / tau))
    if spike_at is not None:
        outn = outn + np.where((t >= spike_at) & (t < spike_at + 5e-9), spike, 0.0)
    if dead:
        outn = np.full_like(t, final)
    inn = np.full_like(t, VCM - 5e-3)
    inp = inn + 10e-3
    write(folder / "notch_wake.dat", {"time": t, "v(out)": VCM + outn, "v(outn)": VCM + outn, "v(vcm)": np.full_like(t, VCM),
                                      "v(en)": en, "v(inp)": inp, "v(inn)": inn, "pha": pha})
    return en_at


def test_notch_wake_is_timed_sample_by_sample(tmp_path):
    tau = 1.5e-6
    en_at = notch_wake_record(tmp_path, tau)
    done = run("notch_wake", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    # |1.339 exp(-t/tau)| falls to 0.1 % of 0.339 V at t = tau ln(1.339/0.000339)
    assert got["t_wake_us"][0] == pytest.approx(tau * np.log(1.339 / 0.339e-3) * 1e6, abs=0.01)
    assert got["final_signal_mv"][0] == pytest.approx(339.0, abs=0.01)


def test_notch_wake_counts_a_late_spike_that_a_window_mean_would_hide(tmp_path):
    en_at = notch_wake_record(tmp_path, 1.5e-6, spike_at=40e-6, spike=1e-3)
    done = run("notch_wake", tmp_path)
    got = figures(done.stdout)
    assert got["t_wake_us"][0] == pytest.approx(40e-6 * 1e6 + 0.005 - en_at * 1e6, abs=0.01)


def test_notch_wake_of_a_channel_that_never_moves_fails(tmp_path):
    notch_wake_record(tmp_path, 1.5e-6, dead=True)
    done = run("notch_wake", tmp_path)
    assert done.returncode == 1 and "never moved" in done.stderr
    assert "t_wake_us" not in done.stdout


def test_notch_settle_estimate_of_a_lag_still_settling(tmp_path):
    """OUTN steps toward its final value at the middle of each phase B, leaving a third of its error:
    the last step d leaves d/2, which settle_uv gives in input volts."""
    gb, final, error0 = 34.0, 0.0, 3e-3
    t = grid(20e-6, 2e-9)
    shares = np.arange(0.3e-6 - T / 4, 20e-6, T)          # mid-B: a quarter period before each PHA rise
    count = np.searchsorted(shares, t, side="right")
    outn = VCM + final + error0 * (1 / 3) ** count
    write(tmp_path / "offset.dat", {"time": t, "v(out)": np.full_like(t, VCM), "v(outn)": outn,
                                    "v(vcm)": np.full_like(t, VCM), "pha": square(t)})
    (tmp_path / "run.log").write_text(f"gb = {gb}\n")
    done = run("notch", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    # the last window ends at the last whole period's PHA rise; the share before it is number n
    last_rise = 0.3e-6 + T * (np.floor((20e-6 - 0.3e-6) / T))
    n = int(np.searchsorted(shares, last_rise - T / 4, side="right"))
    left = error0 * (1 / 3) ** n
    assert got["settle_uv"][0] == pytest.approx(left / gb * 1e6, rel=0.05)


def test_reset_adc_reads_the_converter_as_it_opens(tmp_path):
    """A converter node that ramps within each period and is read as its switch opens: the reading
    is the node's value just before each opening, averaged over the last two periods."""
    t = grid(20e-6, 2e-9)
    pha = square(t)
    opens = np.arange(1.0e-6, 20e-6, T)
    acq = np.ones_like(t)
    for to in opens:
        acq[(t >= to) & (t < to + 100e-9)] = 0.0
    phase = ((t - 1.0e-6) % T) / T
    adc = VCM + 0.2 + 0.03 * phase                     # 0.23 V above VCM just before each opening
    inn = np.full_like(t, VCM - 5e-3)
    inp = inn + 10e-3
    write(tmp_path / "notch_reset_adc.dat", {"time": t, "v(adc)": adc, "v(acq)": acq, "v(vcm)": np.full_like(t, VCM),
                                             "v(inp)": inp, "v(inn)": inn, "pha": pha})
    done = run("reset_adc", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["read_mv"][0] == pytest.approx(230.0, abs=0.1)
    assert got["err_mv"][0] == pytest.approx(230.0 - (-5.0 + 400.0), abs=0.1)
