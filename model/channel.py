#!/usr/bin/env python3
"""The channel's chop-averaged output and noise from the model's parameters.

While chopping, the raw offset alternates sign every half period and averages out, so the averaged
output is the linear network's with the static term as the amplifier's offset and the chopping
bias currents at its pins. The static term is held-phase output, so it is turned back into an
offset at the pins through the network (no bias current flows while a phase is held). What the
chopped residual holds beyond these two (the dynamic term) is printed, not modelled.

In the notch mode OUT's ripple is the raw offset's, in exponential segments with the closed loop's
time constant, and OUTN takes the mean of its quarter-point samples (model/notch.py).

    python3 -m model.channel PARAMETERS
"""
import math
import sys
from dataclasses import dataclass

from model import amplifier, network, notch, noise, parameters

F_CHOP = 250e3
NOISE_BAND = (0.1, 10.0)
STABILITY_HZ = 10.0
CMIM_SIDE_UM = 81.6
MISMATCH_SIGMAS = 3
NOTE = ("note: the noise figures are estimates from .noise with the choppers held, because ngspice's devices "
        "are silent in transient and it has no periodic noise analysis. The chop moves the held 1/f noise to "
        "the odd harmonics of 250 kHz, so the amplifier's baseband density is the held spectrum at those "
        "harmonics weighted 8/(pi n)^2, which keeps its white floor and adds a small remainder of the 1/f "
        "part; every device's 1/f noise is taken as chopped. The network's own 1/f noise at the 10 mV "
        "working current is added unchopped. In the notch mode the samples fold OUT's white noise (a one-pole "
        "spectrum, the closed loop's) into the band, and the notch adds its kT/C; its switch charge and OUT's "
        "own glitches are not modelled.")


@dataclass
class Channel:
    out: float              # <V(OUT)> - VCM at vd_v (V)
    residual: float         # (<V(OUT)> - VCM)/Gb at VD = 0, bridge volts
    baseband: float         # amplifier's chopped baseband density (V^2/Hz)
    network: float          # RG and RF thermal density at the pins (V^2/Hz)
    floor: float            # in-band thermal floor (V/rtHz)
    band_noise: float       # 0.1 to 10 Hz (V rms at the pins)


@dataclass
class Loop:
    beta: float
    dc_db: float            # A0 beta
    lg10_db: float          # |A beta| at STABILITY_HZ, as the stability bench reads it
    crossover: float        # Hz
    tau_a: float            # closed-loop time constant held in phase A (s)
    tau_b: float


@dataclass
class Notch:
    out_ripple: float       # V(OUT) peak-to-peak from the raw offset (V)
    quarter: float          # the quarter-point sample less OUT's mean (V)
    shift: float            # <V(OUTN)> - <V(OUT)>, bridge volts
    offset: float           # (<V(OUTN)> - VCM)/Gb at VD = 0, bridge volts
    ripple: float           # V(OUTN) peak-to-peak, equal capacitors (V)
    ripple_mismatch: float  # the same with the banks' capacitors MISMATCH_SIGMAS apart, worst pairing (V)
    ktc: float              # kT/C density at the pins (V^2/Hz)
    fold: float             # power of OUT's white noise in the band, sampled against continuous
    band_noise: float       # 0.1 to 10 Hz with the fold and kT/C (V rms at the pins)


def evaluate(p):
    rg, rf = p["rg_ohm"], p["ratio"] * p["rg_ohm"]
    vos = network.pins_offset(p["static_v"] * p["gb"], rg, rf, p["a0"])

    def average(vd):
        return network.solve(vd, p["vcm_v"], rg, rf, p["a0"], vos=vos, ip=p["ip_a"], im=p["im_a"]).out - p["vcm_v"]

    baseband = noise.chopped_baseband(p["amp_white_v2hz"], p["amp_flicker"], p["amp_alpha"], F_CHOP)
    thermal = noise.network_thermal(rg, rf, p["temp_c"])
    low, high = NOISE_BAND
    return Channel(
        out=average(p["vd_v"]),
        residual=average(0.0) / p["gb"],
        baseband=baseband,
        network=thermal,
        floor=math.sqrt(p["amp_white_v2hz"] + thermal),
        band_noise=noise.band_rms(baseband + thermal, p["net_flicker"], p["net_alpha"], low, high),
    )


def loop(p):
    """The channel's loop from the model's A0 and GBW and the network's feedback factor."""
    rg, rf = p["rg_ohm"], p["ratio"] * p["rg_ohm"]
    beta = amplifier.feedback(rg, rf, network.R_ARM)
    gbw = min(p["gbw_a_hz"], p["gbw_b_hz"])
    return Loop(
        beta=beta,
        dc_db=amplifier.loop_db(p["a0"], gbw, beta),
        lg10_db=amplifier.loop_db(p["a0"], gbw, beta, STABILITY_HZ),
        crossover=amplifier.crossover(p["a0"], gbw, beta),
        tau_a=notch.loop_time_constant(p["gbw_a_hz"], beta),
        tau_b=notch.loop_time_constant(p["gbw_b_hz"], beta),
    )


def cmim_sigma(side_um):
    """The kit's cap_cmim matching: a relative sigma of 1 % over sqrt(area in um^2), for each capacitor."""
    return 0.01 / side_um


def notch_mode(p, channel, closed):
    ripple = notch.chopped_ripple(p["raw_v"], p["static_v"], p["gb"], closed.tau_a, closed.tau_b)
    held = notch.held_output(ripple)
    eps = MISMATCH_SIGMAS * math.sqrt(2) * cmim_sigma(CMIM_SIDE_UM)
    mismatched = notch.held_output(ripple, eps, -eps)
    shift = (held.mean - ripple.mean) / p["gb"]
    rg, rf = p["rg_ohm"], p["ratio"] * p["rg_ohm"]
    noise_gain = network.output_per_offset(rg, rf, p["a0"])
    ktc = notch.ktc_density(p["temp_c"]) / noise_gain ** 2
    fold = notch.fold_factor(min(closed.tau_a, closed.tau_b))
    low, high = NOISE_BAND
    return Notch(
        out_ripple=ripple.peak_to_peak,
        quarter=ripple.sample_a - ripple.mean,
        shift=shift,
        offset=channel.residual + shift,
        ripple=held.peak_to_peak,
        ripple_mismatch=mismatched.peak_to_peak,
        ktc=ktc,
        fold=fold,
        band_noise=noise.band_rms(fold * (channel.baseband + channel.network) + ktc, p["net_flicker"],
                                  p["net_alpha"], low, high),
    )


def error_pct(model, transistors):
    if transistors == 0:
        raise ValueError("the transistors' output is 0, so no relative error")
    return 100 * (model - transistors) / transistors


def report(p):
    """The model's figures as 'name = number' lines."""
    channel = evaluate(p)
    closed = loop(p)
    mode = notch_mode(p, channel, closed)
    figures = [
        ("out_model_mv", channel.out * 1e3),
        ("out_transistors_mv", p["transistors_out_v"] * 1e3),
        ("err_pct", error_pct(channel.out, p["transistors_out_v"])),
        ("vos_model_uv", channel.residual * 1e6),
        ("dynamic_uv", (p["chopped_v"] - channel.residual) * 1e6),
        ("noise_uvrms", channel.band_noise * 1e6),
        ("floor_nv", channel.floor * 1e9),
        ("amp_white_nv", math.sqrt(p["amp_white_v2hz"]) * 1e9),
        ("amp_corner_khz", noise.corner(p["amp_white_v2hz"], p["amp_flicker"], p["amp_alpha"]) / 1e3),
        ("amp_alpha", p["amp_alpha"]),
        ("amp_chopped_nv", math.sqrt(channel.baseband) * 1e9),
        ("network_nv", math.sqrt(channel.network) * 1e9),
        ("a0_db", 20 * math.log10(p["a0"])),
        ("a0", p["a0"]),
        ("gbw_mhz", min(p["gbw_a_hz"], p["gbw_b_hz"]) / 1e6),
        ("beta", closed.beta),
        ("loop_dc_db", closed.dc_db),
        ("lg10_model_db", closed.lg10_db),
        ("fc_model_khz", closed.crossover / 1e3),
        ("tau_us", max(closed.tau_a, closed.tau_b) * 1e6),
        ("ratio", p["ratio"]),
        ("rg_kohm", p["rg_ohm"] / 1e3),
        ("raw_uv", p["raw_v"] * 1e6),
        ("static_uv", p["static_v"] * 1e6),
        ("chopped_uv", p["chopped_v"] * 1e6),
        ("ip_na", p["ip_a"] * 1e9),
        ("im_na", p["im_a"] * 1e9),
        ("notch_ripple_model", mode.ripple * 1e3),
        ("notch_ripple_transistors", p["notch_ripple_v"] * 1e3),
        ("notch_ripple_mismatch_mv", mode.ripple_mismatch * 1e3),
        ("notch_offset_model", mode.offset * 1e6),
        ("notch_offset_transistors", p["notch_chopped_v"] * 1e6),
        ("notch_shift_model_uv", mode.shift * 1e6),
        ("out_ripple_model_mv", mode.out_ripple * 1e3),
        ("out_ripple_transistors_mv", p["out_ripple_v"] * 1e3),
        ("notch_quarter_mv", mode.quarter * 1e3),
        ("notch_ktc_nv", math.sqrt(mode.ktc) * 1e9),
        ("notch_fold", mode.fold),
        ("notch_noise_uvrms", mode.band_noise * 1e6),
    ]
    bad = [name for name, value in figures if not math.isfinite(value)]
    if bad:
        raise ValueError(f"the model gives no finite {', '.join(bad)}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(NOTE)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 1
    try:
        report(parameters.read(argv[0]))
    except (parameters.ParameterError, ValueError, noise.NoiseError, amplifier.AmplifierError, notch.NotchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
