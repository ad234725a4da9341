"""Open-loop gain of the held amplifier from its closed-loop gain as a unity-gain follower.

    A(f) = H / (1 - H),    1/A = 1/A0 + j f/GBW  (one dominant pole)

so over the lowest decade Re(1/A) gives 1/A0 and Im(1/A)/f gives 1/GBW. A0 comes out negative
where a positive-feedback path inside the amplifier lifts its gain through infinity below the
sweep (an open-loop pole in the right half-plane, at GBW/|A0|). With the loop closed that is
harmless while |A0| is large, and only 1/A0 enters the network, so the sign is kept.
"""
import numpy as np


class AmplifierError(Exception):
    """The follower's response gives no open-loop gain."""


def open_loop(h):
    h = np.asarray(h, dtype=complex)
    if np.any(h == 1):
        raise AmplifierError("the follower's gain is exactly 1: its open-loop gain is beyond the data's precision")
    return h / (1 - h)


def a0_and_gbw(frequency, h, decades=1.0):
    """(A0, GBW in Hz) from the follower's H over the lowest `decades` of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    h = np.asarray(h, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(h):
        raise AmplifierError("the follower's response has fewer than two points, or its columns differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(h))):
        raise AmplifierError("the follower's response holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise AmplifierError("the follower's frequencies do not rise from above 0")
    low = frequency <= frequency[0] * 10 ** decades
    if np.count_nonzero(low) < 2:
        raise AmplifierError(f"fewer than two points in the lowest {decades} decades")
    inverse = 1 / open_loop(h[low])
    reciprocal_a0 = float(np.mean(inverse.real))
    reciprocal_gbw = float(np.mean(inverse.imag / frequency[low]))
    if reciprocal_a0 == 0:
        raise AmplifierError("Re(1/A) is exactly 0 at the lowest frequencies: the DC gain is beyond the data's precision")
    if reciprocal_gbw <= 0:
        raise AmplifierError(f"Im(1/A)/f = {reciprocal_gbw:.3g}: the gain does not fall as a dominant pole")
    return 1 / reciprocal_a0, 1 / reciprocal_gbw

