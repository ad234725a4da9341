"""The channel's linear network: bridge arms, RG, RF and the amplifier with finite A0 and an offset.

Nodes INP, INN, FB and OUT, with the bridge in its Thevenin form (VCM + VD/2 and VCM - VD/2, each
through R_ARM), IP = INP, IM = FB, and the amplifier's bias currents Ip and Im flowing into its pins:

    (V_INP - VCM - VD/2) / R_ARM + Ip = 0
    (V_INN - VCM + VD/2) / R_ARM + (V_INN - V_FB) / RG = 0
    (V_FB - V_INN) / RG + (V_FB - V_OUT) / RF + Im = 0
    V_OUT - VCM = A0 (V_INP - V_FB + Vos)
"""
import math
from dataclasses import dataclass

import numpy as np

R_ARM = 2.5e3


@dataclass
class Nodes:
    inp: float
    inn: float
    fb: float
    out: float


def solve(vd, vcm, rg, rf, a0, vos=0.0, ip=0.0, im=0.0, r_arm=R_ARM):
    """Node voltages of the channel at bridge input vd and common mode vcm."""
    if not all(math.isfinite(x) for x in (vd, vcm, rg, rf, a0, vos, ip, im)):
        raise ValueError("a network value that is not finite")
    if rg <= 0 or rf <= 0 or a0 == 0:
        raise ValueError(f"RG {rg} and RF {rf} must be positive, and A0 {a0} not 0")
    gs, gg, gf = 1 / r_arm, 1 / rg, 1 / rf
    matrix = np.array([
        [gs, 0, 0, 0],
        [0, gs + gg, -gg, 0],
        [0, -gg, gg + gf, -gf],
        [-a0, 0, a0, 1],
    ])
    right = np.array([
        gs * (vcm + vd / 2) - ip,
        gs * (vcm - vd / 2),
        -im,
        vcm + a0 * vos,
    ])
    return Nodes(*np.linalg.solve(matrix, right))


def gb(rg, rf, r_arm=R_ARM):
    """Gb = 1/2 + (RF/RG) RG/(RG + R_ARM): the ideal gain from the bridge's VD to OUT."""
    return 0.5 + rf / (rg + r_arm)


def output_per_offset(rg, rf, a0, r_arm=R_ARM):
    """dV(OUT)/dVos at the pins: the noise gain with the bridge's arm under RG."""
    return solve(0, 0, rg, rf, a0, vos=1, r_arm=r_arm).out


def pins_offset(out_shift, rg, rf, a0, r_arm=R_ARM):
    """The offset at the pins that moves OUT by out_shift with no bias current."""
    return out_shift / output_per_offset(rg, rf, a0, r_arm)
