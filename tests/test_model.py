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


def follower(frequency, a0, gbw):
    a = one_pole(frequency, a0, gbw)
    return a / (1 + a)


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
    frequency = np.logspace(-1, 7, 41)
    for a0, gbw in ((1e5, 4e6), (5.4e8, 4.5e6), (3e3, 2e6), (-2.65e7, 3.8e6)):
        got_a0, got_gbw = amplifier.a0_and_gbw(frequency, follower(frequency, a0, gbw))
        assert got_a0 == pytest.approx(a0, rel=1e-6)
        assert got_gbw == pytest.approx(gbw, rel=1e-6)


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


def test_worst_a0_by_magnitude_in_either_order():
    """A negative A0 of 2.6e7 is a larger gain error than a positive 5e8, and a negative 9e8 a smaller one."""
    positive = bench.Phase(a0=5e8, gbw=4e6, white=2e-16, flicker=4e-12, alpha=1.0)
    for other, expected in ((-2.6e7, -2.6e7), (-9e8, 5e8)):
        negative = bench.Phase(a0=other, gbw=4e6, white=2e-16, flicker=4e-12, alpha=1.0)
        assert bench.worst_of([positive, negative]).a0 == expected
        assert bench.worst_of([negative, positive]).a0 == expected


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
        "temp_c": 27.0, "vdd_v": 3.3, "vcm_v": VCM, "a0": 5.4e8, "gbw_hz": 4.5e6, "ratio": RF / RG, "rg_ohm": RG,
        "gb": network.gb(RG, RF), "raw_v": -1e-7, "static_v": 2e-7, "chopped_v": -2.6e-6, "ip_a": 7e-11,
        "im_a": -1.3e-10, "amp_white_v2hz": 2.3e-16, "amp_flicker": 4.8e-12, "amp_alpha": 1.04,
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
    for name in ("out_model_mv", "out_transistors_mv", "err_pct", "noise_uvrms", "floor_nv", "a0_db", "gbw_mhz"):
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
