"""The model's parameter file: 'name = number' lines, '#' comments, every name below exactly once."""
import math
from pathlib import Path

# name: what it is, in SI units
NAMES = {
    "temp_c": "the corner's temperature (C)",
    "vdd_v": "the corner's supply (V)",
    "vcm_v": "the bridge's common mode (V)",
    "a0": "the held amplifier's open-loop DC gain 1/Re(1/T), T its loop gain as a follower, the lower phase",
    "gbw_a_hz": "its dominant-pole gain-bandwidth product held in phase A (Hz)",
    "gbw_b_hz": "the same held in phase B (Hz)",
    "ratio": "RF/RG of fc_fb at the working voltages",
    "rg_ohm": "RG of fc_fb at the working voltages (Ohm)",
    "gb": "Gb from the network's design values, the tester's divisor",
    "raw_v": "raw offset, (<V_A> - <V_B>)/(2 Gb), bridge volts, held-phase run in the notch mode",
    "static_v": "static term, ((<V_A> + <V_B>)/2 - VCM)/Gb, bridge volts, the same run",
    "chopped_v": "chopped residual at VD = 0, (<V(OUT)> - VCM)/Gb, bridge volts, the same run",
    "ip_a": "bias current into IP while chopping, the same run (A)",
    "im_a": "bias current into IM while chopping, the same run (A)",
    "notch_chopped_v": "the chopped residual read at OUTN, (<V(OUTN)> - VCM)/Gb, bridge volts, the same run",
    "notch_ripple_v": "V(OUTN)'s peak-to-peak over the same periods (V)",
    "out_ripple_v": "V(OUT)'s peak-to-peak over the same periods (V)",
    "amp_white_v2hz": "held amplifier's white density at the pins, the higher of the two phases (V^2/Hz)",
    "amp_flicker": "its 1/f coefficient K in S = Sw + K/f^alpha, the same phase (V^2 Hz^(alpha - 1))",
    "amp_alpha": "its 1/f exponent alpha, the same phase",
    "net_flicker": "the network's 1/f coefficient K at FB at the working point (V^2 Hz^(alpha - 1))",
    "net_alpha": "the network's 1/f exponent alpha",
    "vd_v": "the bridge input of the agreement (V)",
    "transistors_out_v": "the transistors' <V(OUT)> - VCM at vd_v, chopping (V)",
}


class ParameterError(Exception):
    """A parameter file that is missing, garbled or incomplete."""


def write(path, values, title):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    lines = [f"# {title}"]
    lines += [f"{name} = {float(values[name])!r}    # {NAMES[name]}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """{name: float} of a parameter file; anything missing, repeated, unknown or not a finite number fails."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        name, equals, value = (word.strip() for word in text.partition("="))
        if not equals or name not in NAMES:
            raise ParameterError(f"{path}:{number}: not a known 'name = number' line: {line.strip()}")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} = {value} is not a number") from None
        if not math.isfinite(values[name]):
            raise ParameterError(f"{path}:{number}: {name} = {value} is not finite")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: no {', '.join(missing)}")
    return values
