"""Noise: white and 1/f fit of a .noise spectrum, the chop's baseband, band noise and the network's floor.

Spectra are one-sided power densities S(f) in V^2/Hz, input-referred at the amplifier's pins.

    S(f) = Sw + K/f^alpha = Sw (1 + (fc/f)^alpha),   alpha near 1
"""
import math

import numpy as np
from scipy.optimize import least_squares
from scipy.special import zeta

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class NoiseError(Exception):
    """A noise spectrum that can't be used."""


def check_spectrum(frequency, density):
    """Frequencies rising above 0 and a density (V/rtHz) that is finite and positive at every point."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 3 or len(frequency) != len(density):
        raise NoiseError("the spectrum has fewer than three points, or its columns differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the spectrum's frequencies do not rise from above 0")
    if np.any(density <= 0):
        raise NoiseError(f"the spectrum is zero or negative at {frequency[density <= 0][0]:.3g} Hz")
    return frequency, density


def fit_white_flicker(frequency, density, f_max):
    """(Sw, K, alpha) of S = Sw + K/f^alpha, fitted to density^2 up to f_max in log(S), so every point
    weighs by its relative error. alpha is kept from 0.5 to 2, Sw and K above 0."""
    frequency, density = check_spectrum(frequency, density)
    used = frequency <= f_max
    if np.count_nonzero(used) < 4:
        raise NoiseError(f"fewer than four points of the spectrum up to {f_max:.3g} Hz")
    f, s = frequency[used], density[used] ** 2

    def misfit(x):
        log_white, log_flicker, alpha = x
        return np.log(np.exp(log_white) + np.exp(log_flicker) / f ** alpha) - np.log(s)

    start = [math.log(s.min()), math.log(s[0] * f[0]), 1.0]
    low = [start[0] - 20, start[1] - 60, 0.5]
    high = [start[0] + 1, start[1] + 20, 2.0]
    fit = least_squares(misfit, start, bounds=(low, high), x_scale=[1, 1, 0.1])
    if not fit.success:
        raise NoiseError(f"the white and 1/f fit did not converge: {fit.message}")
    log_white, log_flicker, alpha = fit.x
    return math.exp(log_white), math.exp(log_flicker), float(alpha)


def corner(white, flicker, alpha):
    """fc = (K/Sw)^(1/alpha), where the 1/f part equals the white part."""
    return (flicker / white) ** (1 / alpha)


def chopped_baseband(white, flicker, alpha, f_chop):
    """Baseband density once the chop moves the held spectrum to the odd harmonics of f_chop.

    A +-1 square wave has power 8/(pi^2 n^2) at each odd harmonic n, summing to 1, so the white part
    stays Sw, and the 1/f part is what the spectrum holds at the harmonics:

        S_bb = sum over odd n of 8/(pi^2 n^2) S(n f_chop)
             = Sw + 8/pi^2 K/f_chop^alpha (1 - 2^-(2 + alpha)) zeta(2 + alpha)
    """
    odd_sum = (1 - 2 ** -(2 + alpha)) * zeta(2 + alpha)
    return white + 8 / math.pi ** 2 * flicker / f_chop ** alpha * odd_sum


def band_rms(white, flicker, alpha, f_low, f_high):
    """sqrt of the integral of Sw + K/f^alpha from f_low to f_high."""
    if not 0 < f_low < f_high:
        raise NoiseError(f"the band {f_low} to {f_high} Hz is empty")
    if abs(alpha - 1) < 1e-9:
        part = math.log(f_high / f_low)
    else:
        part = (f_high ** (1 - alpha) - f_low ** (1 - alpha)) / (1 - alpha)
    return math.sqrt(white * (f_high - f_low) + flicker * part)


def network_thermal(rg, rf, temp_c):
    """4kT RG (RF/(RG + RF))^2 + 4kT RF (RG/(RG + RF))^2: RG and RF referred to the pins (gain 1 + RF/RG)."""
    four_kt = 4 * BOLTZMANN * (temp_c + KELVIN)
    return four_kt * (rg * (rf / (rg + rf)) ** 2 + rf * (rg / (rg + rf)) ** 2)
