#!/usr/bin/env python3
"""The channel's chop-averaged output and noise from the model's parameters.

While chopping, the raw offset alternates sign every half period and averages out, so the averaged
output is the linear network's with the static term as the amplifier's offset and the chopping
bias currents at its pins. The static term is held-phase output, so it is turned back into an
offset at the pins through the network (no bias current flows while a phase is held). What the
chopped residual holds beyond these two (the dynamic term) is printed, not modelled.

    python3 -m model.channel PARAMETERS
"""
import math
import sys
from dataclasses import dataclass

from model import network, noise, parameters

F_CHOP = 250e3
NOISE_BAND = (0.1, 10.0)
NOTE = ("note: the noise figures are estimates from .noise with the choppers held, because ngspice's devices "
        "are silent in transient and it has no periodic noise analysis. The chop moves the held 1/f noise to "
        "the odd harmonics of 250 kHz, so the amplifier's baseband density is the held spectrum at those "
        "harmonics weighted 8/(pi n)^2, which keeps its white floor and adds a small remainder of the 1/f "
        "part; every device's 1/f noise is taken as chopped. The network's own 1/f noise at the 10 mV "
        "working current is added unchopped.")


@dataclass
class Channel:
    out: float              # <V(OUT)> - VCM at vd_v (V)
    residual: float         # (<V(OUT)> - VCM)/Gb at VD = 0, bridge volts
    baseband: float         # amplifier's chopped baseband density (V^2/Hz)
    network: float          # RG and RF thermal density at the pins (V^2/Hz)
    floor: float            # in-band thermal floor (V/rtHz)
    band_noise: float       # 0.1 to 10 Hz (V rms at the pins)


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


def error_pct(model, transistors):
    if transistors == 0:
        raise ValueError("the transistors' output is 0, so no relative error")
    return 100 * (model - transistors) / transistors


def report(p):
    """The model's figures as 'name = number' lines."""
    channel = evaluate(p)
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
        ("a0_db", 20 * math.log10(abs(p["a0"]))),
        ("a0", p["a0"]),
        ("gbw_mhz", p["gbw_hz"] / 1e6),
        ("ratio", p["ratio"]),
        ("rg_kohm", p["rg_ohm"] / 1e3),
        ("raw_uv", p["raw_v"] * 1e6),
        ("static_uv", p["static_v"] * 1e6),
        ("chopped_uv", p["chopped_v"] * 1e6),
        ("ip_na", p["ip_a"] * 1e9),
        ("im_na", p["im_a"] * 1e9),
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
    except (parameters.ParameterError, ValueError, noise.NoiseError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
