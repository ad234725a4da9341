"""Short tests of the notch's model (model/notch.py) on inputs with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import channel, notch  # noqa: E402

T = notch.CHOP_PERIOD
KT = notch.BOLTZMANN * (27 + notch.KELVIN)


def quarter_samples(wave, periods):
    """One sample at T/4 (phase A) and one at 3T/4 (the next phase B) in each period."""
    return [wave(n * T + T / 4) for n in range(periods)], [wave(n * T + 3 * T / 4) for n in range(periods)]


def triangle(t, mean=5e-3, peak_to_peak=20e-3):
    """Lowest at each chop edge into phase A, highest at the edge into phase B."""
    x = (t % T) / T
    return mean + peak_to_peak * (2 * min(x, 1 - x) - 0.5)


# ---------------------------------------------------------------- transfer

def test_lag_of_the_design():
    assert notch.lag() == pytest.approx(1 / 3, rel=1e-12)
    assert notch.lag(cs=20e-12) == pytest.approx(0.2, rel=1e-12)


def test_triangle_leaves_no_ripple_and_keeps_its_mean():
    """Each quarter-point sample of a 20 mVpp triangle sits at its mean, so OUTN settles there and stays."""
    samples_a, samples_b = quarter_samples(triangle, 20)
    values = notch.transfer(samples_a, samples_b, outn=0.0)
    assert values[-1] == pytest.approx(5e-3, abs=1e-9)
    assert max(values[-4:]) - min(values[-4:]) < 1e-9


def test_triangle_shifted_from_the_edges_still_cancels():
    """Sampled a sixth of a period after the quarter points, the A sample sits 6.7 mV above the mean and
    the B sample 6.7 mV below: each alone would leave it, their mean does not."""
    shifted = lambda t: triangle(t + T / 6)
    samples_a, samples_b = quarter_samples(shifted, 20)
    assert samples_a[0] - 5e-3 == pytest.approx(20e-3 / 3, rel=1e-9)
    assert samples_b[0] - 5e-3 == pytest.approx(-20e-3 / 3, rel=1e-9)
    assert notch.transfer(samples_a, samples_b, outn=0.0)[-1] == pytest.approx(5e-3, abs=1e-9)


def test_exponential_ripple_through_the_notch():
    """The closed loop's ripple, +-1 mV held outputs through 1.1 us: 1.44 mVpp at OUT, quarter-point samples at
    +-21.3 % of it, and none of it at OUTN, whose mean is OUT's."""
    ripple = notch.Ripple(held_a=1.65 + 1e-3, held_b=1.65 - 1e-3, tau_a=1.1e-6, tau_b=1.1e-6)
    assert ripple.peak_to_peak == pytest.approx(2e-3 * math.tanh(T / (4 * 1.1e-6)), rel=1e-12)
    assert ripple.peak_to_peak == pytest.approx(1.4414e-3, rel=1e-4)
    assert (ripple.sample_a - ripple.mean) / ripple.peak_to_peak == pytest.approx(math.tanh(T / (8 * 1.1e-6)) / 2, rel=1e-9)
    assert (ripple.sample_a - ripple.mean) / ripple.peak_to_peak == pytest.approx(0.2129, abs=1e-4)
    assert ripple.mean == pytest.approx(1.65, abs=1e-15)
    samples_a, samples_b = quarter_samples(ripple.value, 25)
    values = notch.transfer(samples_a, samples_b, outn=1.65 + 0.3e-3)
    assert values[-1] == pytest.approx(1.65, abs=1e-12)
    held = notch.held_output(ripple)
    assert held.peak_to_peak < 1e-15
    assert held.mean == pytest.approx(1.65, abs=1e-15)


def test_ripple_segments_meet_at_the_edges_and_average_as_integrated():
    """Unequal time constants: the waveform is continuous and periodic, its mean is its integral, and the even
    part is the samples' mean less it."""
    ripple = notch.Ripple(held_a=3e-3, held_b=-1e-3, tau_a=0.9e-6, tau_b=1.4e-6)
    assert ripple.value(T / 2 - 1e-15) == pytest.approx(ripple.value(T / 2), abs=1e-12)
    assert ripple.value(T - 1e-15) == pytest.approx(ripple.value(0.0), abs=1e-12)
    t = np.linspace(0, T, 200001)
    integrated = np.trapezoid([ripple.value(x) for x in t], t) / T
    assert ripple.mean == pytest.approx(integrated, abs=1e-9)
    assert ripple.even == pytest.approx((ripple.value(T / 4) + ripple.value(3 * T / 4)) / 2 - integrated, abs=1e-9)
    assert abs(ripple.even) > 1e-6
    assert notch.held_output(ripple).mean - ripple.mean == pytest.approx(ripple.even, abs=1e-12)


def test_chopped_ripple_heads_for_the_held_outputs():
    """Raw 100 uV and static 10 uV at Gb 33.93: phase A heads for 3.733 mV, phase B for -3.054 mV."""
    ripple = notch.chopped_ripple(raw=100e-6, static=10e-6, gb=33.93, tau_a=1.2e-6, tau_b=1.2e-6)
    assert (ripple.held_a, ripple.held_b) == pytest.approx((33.93 * 110e-6, -33.93 * 90e-6), rel=1e-12)
    assert ripple.mean == pytest.approx(33.93 * 10e-6, rel=1e-9)


def test_step_through_the_lag():
    """From 0, samples of 1 V leave 1 - k^n after n shares; 7 shares reach 0.1 % at k = 1/3, 5 at k = 0.2."""
    values = notch.transfer([1.0] * 8, [1.0] * 8, outn=0.0)
    for n, value in enumerate(values, 1):
        assert 1 - value == pytest.approx((1 / 3) ** n, rel=1e-12)
    assert notch.shares_to_settle(1e-3) == 7
    assert notch.shares_to_settle(1e-3, cs=20e-12) == 5
    assert notch.shares_to_settle(1 / 9) == 2


def test_mismatch_leaves_a_part_of_the_quarter_point_sample():
    """One bank with A and B capacitors eps apart leaves eps q/4 of ripple at k = 1/3; banks eps apart each
    way leave eps q/2."""
    ripple = notch.Ripple(held_a=10e-3, held_b=-10e-3, tau_a=1.1e-6, tau_b=1.1e-6)
    q = ripple.sample_a - ripple.mean
    assert notch.held_output(ripple, 1e-3, 0.0).peak_to_peak == pytest.approx(1e-3 * abs(q) / 4, rel=1e-9)
    assert notch.held_output(ripple, 1e-3, -1e-3).peak_to_peak == pytest.approx(1e-3 * abs(q) / 2, rel=1e-9)
    assert notch.held_output(ripple, -1e-3, 1e-3).peak_to_peak == pytest.approx(1e-3 * abs(q) / 2, rel=1e-9)


def test_the_kits_cmim_matching_of_the_design():
    """1 % over sqrt(81.6 um x 81.6 um) is 0.0123 % for each capacitor."""
    assert channel.cmim_sigma(81.6) == pytest.approx(1.2255e-4, rel=1e-4)


@pytest.mark.parametrize("call", [
    lambda: notch.transfer([1.0, 1.0], [1.0], 0.0),
    lambda: notch.lag(cs=0.0),
    lambda: notch.Ripple(1e-3, -1e-3, 0.0, 1e-6),
    lambda: notch.held_output(notch.Ripple(1e-3, -1e-3, 1e-6, 1e-6), 2.5, 0.0),
    lambda: notch.shares_to_settle(1.5),
    lambda: notch.loop_time_constant(4.5e6, 0.0),
    lambda: notch.ktc_rms(-1e-12, 27),
    lambda: notch.fold_factor(0.0),
])
def test_values_that_give_no_figure_fail(call):
    with pytest.raises(notch.NotchError):
        call()


# ---------------------------------------------------------------- loop and noise

def test_loop_time_constant():
    """beta GBW = 130.8 kHz is a time constant of 1.217 us."""
    assert notch.loop_time_constant(4.5038e6, 0.0290389) == pytest.approx(1.2169e-6, rel=1e-4)


def test_ktc_of_10_pf():
    """sqrt(kT/C) of 10 pF at 27 C is 20.36 uV rms."""
    assert notch.ktc_rms(10e-12, 27) == pytest.approx(20.357e-6, rel=1e-4)


def test_ktc_density_of_the_design():
    """2 T kT (1/Cs + 1/CL) for 10 pF each: 81.4 nV/rtHz at OUTN at 27 C."""
    density = notch.ktc_density(27)
    assert density == pytest.approx(2 * T * KT * 2 / 10e-12, rel=1e-12)
    assert math.sqrt(density) == pytest.approx(81.43e-9, rel=1e-3)


def test_ktc_of_the_shares_in_a_seeded_run():
    """Each share adds kT/(2 Cs) through 1 - k and (1 - k) kT/CL on CL: OUTN's variance comes to kT/CL, and its
    low-frequency density to 2 T kT (1/Cs + 1/CL). Seeded, 400,000 periods."""
    cs, cl = 10e-12, 10e-12
    k = notch.lag(cs, cl)
    rng = np.random.default_rng(7)
    periods = 400_000
    sampled = rng.normal(0, math.sqrt(KT / (2 * cs)), periods)
    left = rng.normal(0, math.sqrt((1 - k) * KT / cl), periods)
    outn = np.empty(periods)
    x = 0.0
    for n in range(periods):
        x = k * x + (1 - k) * sampled[n] + left[n]
        outn[n] = x
    assert np.var(outn) == pytest.approx(KT / cl, rel=0.02)
    block = 400
    means = outn.reshape(-1, block).mean(axis=1)
    density = 2 * T * block * np.var(means)
    assert density == pytest.approx(notch.ktc_density(27, cs, cl), rel=0.1)


def test_fold_factor_is_the_sum_of_even_aliases():
    """A one-pole spectrum sampled at T/4 and 3T/4 and averaged brings its even harmonics of 1/T to DC."""
    tau = 1.2e-6
    pole = 1 / (2 * math.pi * tau)
    m = np.arange(-200000, 200001)
    aliases = np.sum(1 / (1 + (2 * m / T / pole) ** 2))
    assert notch.fold_factor(tau) == pytest.approx(aliases, rel=1e-5)
    assert notch.fold_factor(tau) == pytest.approx(1.2214, rel=1e-3)
    assert notch.fold_factor(1e-3) == pytest.approx(1.0, abs=1e-6)
