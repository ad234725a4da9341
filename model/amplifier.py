"""Open-loop gain of the held amplifier from its loop gain, the loop broken between OUT and IM.

With a voltage injected between OUT and IM of the follower, T = -V(OUT)/V(IM) = A + Zout/Zin, and
Zin of a gate makes the second term negligible. For one dominant pole

    1/A = 1/A0 + j f/GBW

so over the lowest decade Re(1/T) gives 1/A0 and Im(1/T)/f gives 1/GBW. The channel's loop gain is
then A beta, beta = (RG + R_ARM)/(RG + R_ARM + RF).
"""
import math

import numpy as np


class AmplifierError(Exception):
    """The loop gain gives no open-loop gain."""


def a0_and_gbw(frequency, loop, decades=1.0):
    """(A0, GBW in Hz) from the loop gain T over the lowest `decades` of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise AmplifierError("the loop gain has fewer than two points, or its columns differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise AmplifierError("the loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise AmplifierError("the loop gain's frequencies do not rise from above 0")
    if np.any(loop == 0):
        raise AmplifierError("the loop gain is 0 at a frequency: the loop is not closed through the amplifier")
    low = frequency <= frequency[0] * 10 ** decades
    if np.count_nonzero(low) < 2:
        raise AmplifierError(f"fewer than two points in the lowest {decades} decades")
    inverse = 1 / loop[low]
    reciprocal_a0 = float(np.mean(inverse.real))
    reciprocal_gbw = float(np.mean(inverse.imag / frequency[low]))
    if reciprocal_a0 <= 0:
        raise AmplifierError(f"Re(1/T) = {reciprocal_a0:.3g} at the lowest frequencies: the DC loop gain is not positive")
    if reciprocal_gbw <= 0:
        raise AmplifierError(f"Im(1/T)/f = {reciprocal_gbw:.3g}: the gain does not fall as a dominant pole")
    return 1 / reciprocal_a0, 1 / reciprocal_gbw


def feedback(rg, rf, r_arm):
    """beta = (RG + R_ARM)/(RG + R_ARM + RF): the part of OUT that returns to IM."""
    if rg <= 0 or rf <= 0 or r_arm < 0:
        raise AmplifierError(f"RG {rg} and RF {rf} must be positive and R_ARM {r_arm} not negative")
    return (rg + r_arm) / (rg + r_arm + rf)


def channel_loop(a0, gbw, beta, frequency):
    """The channel's loop gain A beta at a frequency, for the one-pole amplifier."""
    return beta / (1 / a0 + 1j * frequency / gbw)


def loop_db(a0, gbw, beta, frequency=0.0):
    return 20 * math.log10(abs(channel_loop(a0, gbw, beta, frequency)))


def crossover(a0, gbw, beta):
    """The frequency at which |A beta| = 1."""
    squared = (beta * gbw) ** 2 - (gbw / a0) ** 2
    if squared <= 0:
        raise AmplifierError(f"the loop gain A0 beta = {a0 * beta:.3g} never reaches 1")
    return math.sqrt(squared)

