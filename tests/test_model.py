"""Short tests of the error-and-noise model (model/) on inputs with known answers."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import amplifier, bench, channel, network, noise, parameters  # noqa: E402

RG, RF, R_ARM = 15e3, 585e3, 2.5e3
VCM = 1.65


def one_pole(frequency, a0, gbw):
    return a0 / (1 + 1j * frequency * a0 / gbw)


def injected_loop(frequency, a0, gbw, z_out, z_in):
    """T = -V(OUT)/V(IM) with a voltage injected between OUT and IM: A + Zout/Zin."""
    return one_pole(frequency, a0, gbw) + z_out / z_in


def closed_loop(vd, a0):
    """<V(OUT)> - VCM of the channel by hand: beta = (RG + R_ARM)/(RG + R_ARM + RF) and
    x = VD (1 - beta/2) / (beta + 1/A0), which is Gb VD for an infinite A0."""
    beta = (RG + R_ARM) / (RG + R_ARM + RF)
    return vd * (1 - beta / 2) / (beta + 1 / a0)


# ---------------------------------------------------------------- network and amplifier

def test_closed_loop_average_of_a_one_pole_amplifier():
    """A0 = 1000 puts the output 3.4 % under Gb VD, so a factor of 2 in A0 moves it by 1.7 %."""
    for a0 in (1e3, 2e3, 1e9, -1e3):
        out = network.solve(10e-3, VCM, RG, RF, a0).out - VCM
        assert out == pytest.approx(closed_loop(10e-3, a0), rel=1e-9)
    assert network.solve(10e-3, VCM, RG, RF, 1e12).out - VCM == pytest.approx(network.gb(RG, RF) * 10e-3, rel=1e-9)
    assert network.gb(RG, RF) == pytest.approx(33.9286, abs=1e-4)


def test_recovered_a0_and_gbw_of_a_one_pole_amplifier():
    """The loop broken at IM, a gate of 1 pF, behind 200 kOhm of output resistance."""
    frequency = np.logspace(-1, 7, 41)
    gate = 1 / (2j * math.pi * frequency * 1e-12)
    for a0, gbw in ((1e5, 4e6), (6.5e6, 4.5e6), (3e3, 2e6), (4.9e6, 2.2e6)):
        got_a0, got_gbw = amplifier.a0_and_gbw(frequency, injected_loop(frequency, a0, gbw, 200e3, gate))
        assert got_a0 == pytest.approx(a0, rel=1e-6)
        assert got_gbw == pytest.approx(gbw, rel=1e-6)


def test_a_resistive_break_adds_its_divider():
    """With 600 kOhm at the break, T = A + Zout/Zin: A0 + 1/3 at DC for 200 kOhm out."""
    frequency = np.logspace(-1, 7, 41)
    got_a0, _ = amplifier.a0_and_gbw(frequency, injected_loop(frequency, 20.0, 4e6, 200e3, 600e3))
    assert got_a0 == pytest.approx(20 + 1 / 3, rel=1e-6)


def test_a_follower_overstates_a0_by_its_common_mode_gain():
    """The follower's input common mode follows its output: with Vout = Ad (Vip - Vim) + Acm (Vip + Vim)/2,
    H/(1 - H) = (Ad + Acm/2)/(1 - Acm), 83 times Ad at Acm = 0.988 and negative past 1, while the loop
    broken at IM gives Ad - Acm/2."""
    frequency = np.logspace(-1, 7, 41)
    ad = one_pole(frequency, 6.5e6, 4.5e6)

    def closed(acm):
        h = (ad + acm / 2) / (1 + ad - acm / 2)
        return h / (1 - h)

    for acm in (0.988, 1.012):
        got_a0, _ = amplifier.a0_and_gbw(frequency, ad - acm / 2)
        assert got_a0 == pytest.approx(6.5e6, rel=1e-6)
    assert amplifier.a0_and_gbw(frequency, closed(0.988))[0] == pytest.approx(6.5e6 / 0.012, rel=1e-5)
    with pytest.raises(amplifier.AmplifierError, match="not positive"):
        amplifier.a0_and_gbw(frequency, closed(1.012))


def test_channel_loop_of_a_one_pole_amplifier():
    """beta = 17.5k/602.5k; with the pole at GBW/A0 = 0.69 Hz, |A beta| at 10 Hz is beta GBW/10 less
    0.02 dB, and the crossover is at beta GBW."""
    beta = amplifier.feedback(RG, RF, R_ARM)
    assert beta == pytest.approx(17.5 / 602.5, rel=1e-12)
    assert amplifier.loop_db(6.5e6, 4.5e6, beta) == pytest.approx(20 * math.log10(6.5e6 * beta), abs=1e-9)
    pole = 4.5e6 / 6.5e6
    expected = 20 * math.log10(beta * 4.5e6 / 10) - 10 * math.log10(1 + (pole / 10) ** 2)
    assert amplifier.loop_db(6.5e6, 4.5e6, beta, 10) == pytest.approx(expected, abs=1e-9)
    assert amplifier.crossover(6.5e6, 4.5e6, beta) == pytest.approx(beta * 4.5e6, rel=1e-6)
    with pytest.raises(amplifier.AmplifierError, match="never reaches 1"):
        amplifier.crossover(20.0, 4.5e6, beta)


@pytest.mark.parametrize("bad", ["empty_low", "zero", "nan", "falling"])
def test_a_loop_gain_that_cannot_be_read_fails(bad):
    frequency = np.logspace(-1, 7, 41)
    loop = one_pole(frequency, 6.5e6, 4.5e6)
    if bad == "empty_low":
        frequency, loop = frequency[:1], loop[:1]
    elif bad == "zero":
        loop[3] = 0
    elif bad == "nan":
        loop[3] = np.nan
    elif bad == "falling":
        frequency = frequency[::-1]
    with pytest.raises(amplifier.AmplifierError):
        amplifier.a0_and_gbw(frequency, loop)


def test_model_average_from_a_parameter_file(tmp_path):
    """The model's output with A0 = 1000 and no offset or bias current is the hand result."""
    values = parameter_values(a0=1e3, static_v=0.0, ip_a=0.0, im_a=0.0, transistors_out_v=closed_loop(10e-3, 1e3) * 1.002)
    path = tmp_path / "parameters.txt"
    parameters.write(path, values, "test")
    result = channel.evaluate(parameters.read(path))
    assert result.out == pytest.approx(closed_loop(10e-3, 1e3), rel=1e-9)
    assert channel.error_pct(result.out, values["transistors_out_v"]) == pytest.approx(100 * (1 / 1.002 - 1), rel=1e-6)


def test_offset_and_bias_currents_through_the_network():
    """With a large A0: an offset at the pins reaches OUT with 1 + RF/(RG + R_ARM), a current into IM
    lifts OUT by Im RF, one into IP lowers it by Ip R_ARM (1 + RF/(RG + R_ARM))."""
    noise_gain = 1 + RF / (RG + R_ARM)
    assert network.output_per_offset(RG, RF, 1e12) == pytest.approx(noise_gain, rel=1e-9)
    base = network.solve(0, VCM, RG, RF, 1e12).out
    assert network.solve(0, VCM, RG, RF, 1e12, im=1e-9).out - base == pytest.approx(1e-9 * RF, rel=1e-6)
    assert network.solve(0, VCM, RG, RF, 1e12, ip=1e-9).out - base == pytest.approx(-1e-9 * R_ARM * noise_gain, rel=1e-6)


def test_static_term_becomes_the_residual_with_no_bias_current():
    values = parameter_values(static_v=4e-6, ip_a=0.0, im_a=0.0)
    assert channel.evaluate(values).residual == pytest.approx(4e-6, rel=1e-6)


# ---------------------------------------------------------------- noise

@pytest.mark.parametrize("alpha", [1.0, 1.05])
def test_known_white_level_and_corner(alpha):
    """15 nV/rtHz with a 20 kHz corner comes back within 1 %; half or twice the corner would not."""
    white, f_corner = (15e-9) ** 2, 20e3
    frequency = np.logspace(-1, 7, 41)
    density = np.sqrt(white * (1 + (f_corner / frequency) ** alpha))
    got_white, got_flicker, got_alpha = noise.fit_white_flicker(frequency, density, 100e3)
    assert got_white == pytest.approx(white, rel=0.01)
    assert noise.corner(got_white, got_flicker, got_alpha) == pytest.approx(f_corner, rel=0.01)
    assert got_alpha == pytest.approx(alpha, abs=0.005)


def test_chopped_baseband_is_the_sum_over_odd_harmonics():
    white, flicker, alpha, f_chop = 2.3e-16, 4.8e-12, 1.04, 250e3
    total = sum(8 / (math.pi ** 2 * n ** 2) * (white + flicker / (n * f_chop) ** alpha) for n in range(1, 400001, 2))
    assert noise.chopped_baseband(white, flicker, alpha, f_chop) == pytest.approx(total, rel=1e-5)


@pytest.mark.parametrize("alpha", [1.0, 0.9])
def test_band_noise_is_the_integral(alpha):
    white, flicker = 2.4e-16, 7.9e-17
    expected = math.sqrt(quad(lambda f: white + flicker / f ** alpha, 0.1, 10)[0])
    assert noise.band_rms(white, flicker, alpha, 0.1, 10) == pytest.approx(expected, rel=1e-6)


def test_network_floor_at_85_c():
    """RG 15 kOhm and RF 585 kOhm at the pins are 4kT (RG || RF): 17.0 nV/rtHz at 85 C."""
    density = math.sqrt(noise.network_thermal(RG, RF, 85))
    assert density == pytest.approx(math.sqrt(4 * 1.380649e-23 * 358.15 * RG * RF / (RG + RF)), rel=1e-9)
    assert density * 1e9 == pytest.approx(17.0, abs=0.05)


@pytest.mark.parametrize("bad", [np.nan, -1e-9, 0.0])
def test_spectrum_with_a_bad_point_fails(bad):
    frequency = np.logspace(-1, 7, 41)
    density = np.full_like(frequency, 15e-9)
    density[7] = bad
    with pytest.raises(noise.NoiseError):
        noise.fit_white_flicker(frequency, density, 100e3)


# ---------------------------------------------------------------- the worst phase and the noise terms

def test_worst_phase_in_either_order():
    quiet = bench.Phase(a0=5e8, gbw=4.6e6, white=2.2e-16, flicker=4e-12, alpha=1.04)
    noisy = bench.Phase(a0=6e8, gbw=4.4e6, white=2.4e-16, flicker=3e-12, alpha=1.02)
    for order in ([quiet, noisy], [noisy, quiet]):
        worst = bench.worst_of(order)
        assert (worst.a0, worst.gbw) == (5e8, 4.4e6)
        assert (worst.white, worst.flicker, worst.alpha) == (2.4e-16, 3e-12, 1.02)


def noise_log(value_a="1.2e-05", value_b="3.4e-06"):
    return ("noise terms of phase a\ninoise_total = 2.0e-05\n"
            f"onoise_total_n.xamp.xcore.xm1_body thermal noise = {value_a}\n"
            "noise terms of phase b\ninoise_total = 2.0e-05\n"
            f"onoise_total_n.xamp.xcore.xm1_body thermal noise = {value_b}\n")


def test_noise_terms_read_in_both_phases():
    assert bench.noise_terms(noise_log(), "a") == 2
    assert bench.noise_terms(noise_log(), "b") == 2


@pytest.mark.parametrize("value", ["-1.0e-07", "nan", "-nan"])
def test_negative_or_nan_noise_term_fails_in_either_phase(value):
    with pytest.raises(bench.BenchError, match="noise term"):
        bench.noise_terms(noise_log(value_a=value), "a")
    with pytest.raises(bench.BenchError, match="noise term"):
        bench.noise_terms(noise_log(value_b=value), "b")


def test_missing_noise_terms_fail():
    with pytest.raises(bench.BenchError, match="no noise terms"):
        bench.noise_terms("noise terms of phase a\n", "a")
    with pytest.raises(bench.BenchError, match="no noise terms of phase b"):
        bench.noise_terms(noise_log().split("noise terms of phase b")[0], "b")


# ---------------------------------------------------------------- the parameter file

def parameter_values(**changes):
    values = {
        "temp_c": 27.0, "vdd_v": 3.3, "vcm_v": VCM, "a0": 4.9e6, "gbw_a_hz": 4.5e6, "gbw_b_hz": 4.5e6,
        "ratio": RF / RG, "rg_ohm": RG, "gb": network.gb(RG, RF), "raw_v": -1e-7, "static_v": 2e-7,
        "chopped_v": -5.9e-6, "ip_a": 9.5e-11, "im_a": -1.2e-10, "notch_chopped_v": -6.1e-6,
        "notch_ripple_v": 1.6e-4, "out_ripple_v": 1.4e-2, "amp_white_v2hz": 2.3e-16, "amp_flicker": 4.8e-12, "amp_alpha": 1.04,
        "net_flicker": 7.9e-17, "net_alpha": 1.0, "vd_v": 10e-3, "transistors_out_v": 0.3393,
    }
    values.update(changes)
    return values


def model_main(path):
    return subprocess.run([sys.executable, "-m", "model.channel", str(path)], capture_output=True, text=True, cwd=ROOT)


def test_parameter_file_round_trip_prints_the_figures(tmp_path):
    path = tmp_path / "parameters.txt"
    parameters.write(path, parameter_values(), "test")
    assert parameters.read(path) == parameter_values()
    done = model_main(path)
    assert done.returncode == 0, done.stderr
    for name in ("out_model_mv", "out_transistors_mv", "err_pct", "noise_uvrms", "floor_nv", "a0_db", "gbw_mhz",
                 "loop_dc_db", "lg10_model_db", "notch_ripple_model", "notch_offset_model", "notch_noise_uvrms"):
        assert f"\n{name} = " in "\n" + done.stdout
    assert "estimates from .noise with the choppers held" in done.stdout


@pytest.mark.parametrize("edit", ["missing", "empty", "drop", "garble", "twice", "unknown", "nan", "no_equals"])
def test_missing_or_garbled_parameter_file_fails(tmp_path, edit):
    path = tmp_path / "parameters.txt"
    parameters.write(path, parameter_values(), "test")
    lines = path.read_text().splitlines()
    rg_line = next(n for n, line in enumerate(lines) if line.startswith("rg_ohm"))
    if edit == "missing":
        path.unlink()
    elif edit == "empty":
        path.write_text("")
    elif edit == "drop":
        del lines[rg_line]
    elif edit == "garble":
        lines[rg_line] = "rg_ohm = 15.0.0e3"
    elif edit == "twice":
        lines.append(lines[rg_line])
    elif edit == "unknown":
        lines.append("rg_kohm = 15")
    elif edit == "nan":
        lines[rg_line] = "rg_ohm = nan"
    elif edit == "no_equals":
        lines[rg_line] = "rg_ohm 15000"
    if edit not in ("missing", "empty"):
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(parameters.ParameterError):
        parameters.read(path)
    done = model_main(path)
    assert done.returncode == 1 and "model:" in done.stderr
    assert "err_pct" not in done.stdout


def test_transistors_output_of_zero_gives_no_error_figure(tmp_path):
    path = tmp_path / "parameters.txt"
    parameters.write(path, parameter_values(transistors_out_v=0.0), "test")
    done = model_main(path)
    assert done.returncode == 1 and "err_pct" not in done.stdout


# ---------------------------------------------------------------- the held-phase run in the notch mode

def square(t, period, delay, high):
    """0 to high, high in the first half of each period from delay on, 5 ns edges."""
    phase = ((t - delay) % period) / period
    up = np.clip(phase * period / 5e-9, 0, 1)
    down = np.clip((phase * period - period / 2) / 5e-9, 0, 1)
    return high * (up - down) * (t >= delay)


def notch_record(folder, columns=None, raw=100e-6, static=3e-6, chopped=5e-6, shift=-0.2e-6):
    """Held in A to 16 us, in B to 32 us, then chopping to 72 us, as benches/static.inc runs the notch mode.

    OUT heads for Gb (static +- raw) through 1.1 us and carries a 10 mVpp square ripple while chopping;
    OUTN follows OUT while a phase is held, and holds Gb (chopped + shift) while chopping."""
    gb = network.gb(RG, RF)
    t = np.arange(0, 72e-6, 5e-9)
    in_a, in_b = t < 16e-6, (t >= 16e-6) & (t < 32e-6)
    target = gb * np.where(in_a, static + raw, np.where(in_b, static - raw, chopped))
    out = np.zeros_like(t)
    for k in range(1, len(t)):
        out[k] = target[k] + (out[k - 1] - target[k]) * np.exp(-(t[k] - t[k - 1]) / 1.1e-6)
    pha = np.where(in_a, 3.3, np.where(in_b, 0.0, square(t, 4e-6, 33.5e-6, 3.3)))
    ripple = np.where(in_a | in_b, 0.0, 10e-3 * (pha / 3.3 - 0.5))
    outn = np.where(in_a | in_b, out, gb * (chopped + shift))
    table = {"time": t, "v(out)": VCM + out + ripple, "v(vcm)": np.full_like(t, VCM),
             "v(clk)": square(t, 2e-6, 1.5e-6, 1.2), "v(tm1)": np.where(in_b, 1.2, 0.0),
             "v(tm0)": np.where(in_a & (t >= 20e-9), 1.2, 0.0), "pha": pha, "v(bp)": np.full_like(t, VCM),
             "v(bn)": np.full_like(t, VCM), "v(inp)": np.full_like(t, VCM), "v(inn)": np.full_like(t, VCM),
             "fb": VCM + out + ripple, "v(outn)": VCM + outn}
    names = list(table) if columns is None else columns
    with open(folder / "static.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([table[name] for name in names]):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    (folder / "run.log").write_text(f"gb = {gb}\nt_static_us = 72\n")


def test_tester_terms_read_at_out_and_at_outn(tmp_path):
    """The held phases read the same at both nodes; while chopping OUTN reads 0.2 uV lower and carries none
    of OUT's 10 mVpp."""
    notch_record(tmp_path)
    static = bench.static_values(tmp_path, RF)
    for name in ("raw", "static"):
        assert getattr(static.outn, name) == pytest.approx(getattr(static.out, name), abs=1e-12)
    assert static.out.raw == pytest.approx(100e-6, rel=0.01)
    assert static.out.static == pytest.approx(3e-6, abs=0.05e-6)
    assert static.out.chopped == pytest.approx(5e-6, abs=0.05e-6)
    assert static.outn.chopped - static.out.chopped == pytest.approx(-0.2e-6, abs=0.01e-6)
    assert static.out_ripple == pytest.approx(10e-3, rel=0.01)
    assert static.outn_ripple < 1e-9
    assert (static.ip, static.im) == pytest.approx((0.0, 0.0), abs=1e-15)


def test_a_held_phase_run_without_outn_fails(tmp_path):
    notch_record(tmp_path, columns=["time", "v(out)", "v(vcm)", "v(clk)", "v(tm1)", "v(tm0)", "pha", "v(bp)",
                                    "v(bn)", "v(inp)", "v(inn)", "fb"])
    with pytest.raises(bench.chopavg.MeasureError, match="v\\(outn\\)"):
        bench.static_values(tmp_path, RF)


# ---------------------------------------------------------------- a run's end

def finished_run(folder, log="Note: Simulation executed from .control section\n", stop_us=25.0):
    (folder / "run.log").write_text(log)
    time = np.linspace(0, stop_us * 1e-6, 50)
    (folder / "offset.dat").write_text(" time v(out)\n" + "".join(f" {t:.9e} 1.65\n" for t in time))


def test_a_run_that_ended_passes(tmp_path):
    finished_run(tmp_path)
    bench.check(tmp_path, 0, ["offset.dat"], stop=25e-6)


@pytest.mark.parametrize("log", ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 6.25e-21\n",
                                 "Error: unknown subckt: xbck clk ck_s vdlb 0 sg13g2_inv_1\n",
                                 "noise simulation(s) aborted\n"])
def test_a_run_that_stopped_or_erred_fails(tmp_path, log):
    finished_run(tmp_path, log=log)
    with pytest.raises(bench.BenchError, match="ngspice says"):
        bench.check(tmp_path, 0, ["offset.dat"], stop=25e-6)


def test_a_run_cut_short_or_missing_an_output_fails(tmp_path):
    finished_run(tmp_path, stop_us=12.0)
    with pytest.raises(bench.BenchError, match="ends at 12 us"):
        bench.check(tmp_path, 0, ["offset.dat"], stop=25e-6)
    with pytest.raises(bench.BenchError, match="not written"):
        bench.check(tmp_path, 0, ["offset.dat", "static.dat"])
    with pytest.raises(bench.BenchError, match="exited 1"):
        bench.check(tmp_path, 1, ["offset.dat"])
