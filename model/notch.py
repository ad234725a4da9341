"""The SC notch after OUT: its transfer, the chop ripple it sees and leaves, and its kT/C noise.

Phase A runs from the chop edge for half a period T/2, phase B for the next half. A bank samples
OUT at the middle of phase A (t = T/4) on its A capacitor and at the middle of the next phase B
(t = 3T/4) on its B capacitor, then joins both to OUTN for a period:

    OUTN_new = (Cs_A v_A + Cs_B v_B + CL OUTN) / (Cs_A + Cs_B + CL)
             = k OUTN + (1 - k) (v_A + v_B)/2,    k = CL / (2 Cs + CL)  for Cs_A = Cs_B = Cs

While chopping, OUT runs in exponential segments with the closed loop's time constant tau toward
the output held in each phase:

    phase A:  v(t) = V_A + (v0 - V_A) exp(-t/tau_A)
    phase B:  v(t) = V_B + (v1 - V_B) exp(-(t - T/2)/tau_B)

With tau_A = tau_B the ripple is odd over a half period, v_A + v_B = V_A + V_B and OUTN holds the
period's mean. Unequal time constants give an even part, which moves OUTN off OUT's mean.
"""
import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
CHOP_PERIOD = 4e-6
CS = 10e-12
CL = 10e-12


class NotchError(Exception):
    """Values that give no notch figure."""


def lag(cs=CS, cl=CL):
    """k = CL / (2 Cs + CL): the part of OUTN that a share keeps."""
    if cs <= 0 or cl <= 0:
        raise NotchError(f"Cs {cs} and CL {cl} must be positive")
    return cl / (2 * cs + cl)


def share(outn, sample_a, sample_b, cs_a=CS, cs_b=CS, cl=CL):
    """OUTN after one bank of two sampled capacitors is joined to it."""
    return (cs_a * sample_a + cs_b * sample_b + cl * outn) / (cs_a + cs_b + cl)


def transfer(samples_a, samples_b, outn, cs=CS, cl=CL):
    """OUTN after each share, from its value before the first and one A and B sample a period."""
    if len(samples_a) != len(samples_b):
        raise NotchError(f"{len(samples_a)} A samples against {len(samples_b)} B samples")
    values = []
    for sample_a, sample_b in zip(samples_a, samples_b):
        outn = share(outn, sample_a, sample_b, cs, cs, cl)
        values.append(outn)
    return values


def shares_to_settle(fraction, cs=CS, cl=CL):
    """Shares after which a step at OUTN is down to the fraction: k^n <= fraction."""
    if not 0 < fraction < 1:
        raise NotchError(f"the fraction {fraction} is not between 0 and 1")
    return math.ceil(math.log(fraction) / math.log(lag(cs, cl)) - 1e-12)


# ---------------------------------------------------------------- the chop ripple at OUT

@dataclass
class Ripple:
    held_a: float       # V_A, the output held in phase A
    held_b: float       # V_B
    tau_a: float        # the closed loop's time constant in phase A (s)
    tau_b: float
    period: float = CHOP_PERIOD

    def __post_init__(self):
        if not (self.tau_a > 0 and self.tau_b > 0 and self.period > 0):
            raise NotchError(f"time constants {self.tau_a}, {self.tau_b} and period {self.period} must be positive")
        decay_a = math.exp(-self.period / 2 / self.tau_a)
        decay_b = math.exp(-self.period / 2 / self.tau_b)
        self.start_a = ((self.held_b * (1 - decay_b) + self.held_a * decay_b * (1 - decay_a))
                        / (1 - decay_a * decay_b))
        self.start_b = self.held_a + (self.start_a - self.held_a) * decay_a

    def value(self, t):
        """OUT at time t after a chop edge into phase A, in the periodic steady state."""
        t = t % self.period
        half = self.period / 2
        if t < half:
            return self.held_a + (self.start_a - self.held_a) * math.exp(-t / self.tau_a)
        return self.held_b + (self.start_b - self.held_b) * math.exp(-(t - half) / self.tau_b)

    @property
    def mean(self):
        half = self.period / 2

        def segment(held, start, tau):
            return held + (start - held) * tau / half * (1 - math.exp(-half / tau))

        return (segment(self.held_a, self.start_a, self.tau_a) + segment(self.held_b, self.start_b, self.tau_b)) / 2

    @property
    def peak_to_peak(self):
        """Each segment is monotonic, so the extremes are the values at the chop edges."""
        return abs(self.start_b - self.start_a)

    @property
    def sample_a(self):
        return self.value(self.period / 4)

    @property
    def sample_b(self):
        return self.value(3 * self.period / 4)

    @property
    def even(self):
        """The mean of the two quarter-point samples less OUT's mean: the notch's offset shift at OUTN."""
        return (self.sample_a + self.sample_b) / 2 - self.mean


def chopped_ripple(raw, static, gb, tau_a, tau_b, period=CHOP_PERIOD):
    """The ripple at OUT (relative to VCM) from the tester's raw offset and static term in bridge volts:
    the loop heads for Gb (static + raw) in phase A and Gb (static - raw) in phase B."""
    return Ripple(gb * (static + raw), gb * (static - raw), tau_a, tau_b, period)


def loop_time_constant(gbw, beta):
    """tau = 1/(2 pi beta GBW), the closed loop's time constant of a one-pole amplifier."""
    if gbw <= 0 or not 0 < beta <= 1:
        raise NotchError(f"GBW {gbw} must be positive and beta {beta} between 0 and 1")
    return 1 / (2 * math.pi * beta * gbw)


# ---------------------------------------------------------------- OUTN in steady state

@dataclass
class Held:
    mean: float             # OUTN's mean over two periods
    peak_to_peak: float     # its step between the two banks' periods


def held_output(ripple, mismatch_0=0.0, mismatch_1=0.0, cs=CS, cl=CL):
    """OUTN in steady state, each bank's A and B capacitors Cs (1 + eps/2) and Cs (1 - eps/2).

    Bank i leaves w_i = (Cs_A v_A + Cs_B v_B)/(Cs_A + Cs_B), and the banks take turns:

        x0 = k0 x1 + (1 - k0) w0,    x1 = k1 x0 + (1 - k1) w1
    """
    values, lags = [], []
    for eps in (mismatch_0, mismatch_1):
        if not -1 < eps / 2 < 1:
            raise NotchError(f"capacitor mismatch {eps} leaves a capacitor of no value")
        cs_a, cs_b = cs * (1 + eps / 2), cs * (1 - eps / 2)
        values.append((cs_a * ripple.sample_a + cs_b * ripple.sample_b) / (cs_a + cs_b))
        lags.append(cl / (cs_a + cs_b + cl))
    (w0, w1), (k0, k1) = values, lags
    x0 = ((1 - k0) * w0 + k0 * (1 - k1) * w1) / (1 - k0 * k1)
    x1 = k1 * x0 + (1 - k1) * w1
    return Held(mean=(x0 + x1) / 2, peak_to_peak=abs(x0 - x1))


# ---------------------------------------------------------------- noise

def ktc_rms(capacitance, temp_c):
    """sqrt(kT/C) of one sample (V rms)."""
    if capacitance <= 0:
        raise NotchError(f"capacitance {capacitance} must be positive")
    return math.sqrt(BOLTZMANN * (temp_c + KELVIN) / capacitance)


def ktc_density(temp_c, cs=CS, cl=CL, period=CHOP_PERIOD):
    """One-sided density of OUTN's kT/C noise far below the chop frequency (V^2/Hz at OUTN).

    Each share adds the bank's sampled noise kT/(2 Cs) through 1 - k, and leaves on CL the noise of the
    charge that the hold switch's resistance moves between bank and CL, (1 - k) kT/CL. Through the lag
    the two reach low frequencies with gains 1 and 1/(1 - k), one value a period:

        S(0) = 2 T (kT/(2 Cs) + kT/((1 - k) CL)) = 2 T kT (1/Cs + 1/CL)

    and OUTN's variance is kT/CL, as for any capacitor in equilibrium."""
    kt = BOLTZMANN * (temp_c + KELVIN)
    if cs <= 0 or cl <= 0 or period <= 0:
        raise NotchError(f"Cs {cs}, CL {cl} and the period {period} must be positive")
    return 2 * period * kt * (1 / cs + 1 / cl)


def fold_factor(tau, period=CHOP_PERIOD):
    """Low-frequency power of OUT's white noise once the notch samples it, against OUT's own.

    OUT's white noise through the closed loop is a one-pole spectrum. The mean of two samples half a
    period apart passes its aliases at the even harmonics of the chop frequency and notches the odd
    ones, so the baseband holds sum over m of S(2 m f_chop) = S(0) x coth(x), x = T/(4 tau)."""
    if tau <= 0 or period <= 0:
        raise NotchError(f"tau {tau} and the period {period} must be positive")
    x = period / (4 * tau)
    return x / math.tanh(x)
