"""The loop plan's numbers and laws (architecture, "Loop plan"), as the logic
and the benches use them.

f_c = K_vp * I_p * R_p / (2 pi N), K_vp = K_vi / M (the ring's vprop device is
a 1/M replica of its vint device), I_p = I_p0 * R_TRIM**code. The bias makes
I_p0 = k * vdd / R with R of R_p's kind, so I_p0 * R_p = G_P * vdd carries no
resistor spread; the logic holds G_P as a constant and sets the code from the
measured K_vi and N.
"""

import math

F_C_TARGET = 9.8e6      # Hz, geometric centre of the 8..12 MHz row
R_TRIM = 1.15           # ratio between adjacent trim codes
CODES = range(8)
M_PROP = 3              # ring: vint device / vprop device
G_P = 0.614           # I_p0 * R_p / vdd: 86 uA * 5 kOhm at 0.7 V (cp_prop and loop_filter design values)
V_WIN_LO = 0.20         # integral-node window: 0.20 V to vdd - 0.20 V
V_WIN_HI_MARGIN = 0.20


def levels(vdd):
    """Force levels vl, vm, vh (bias): 0.39, 0.50, 0.61 of vdd."""
    return 0.39 * vdd, 0.50 * vdd, 0.61 * vdd


def f_c(kvi, code, n, vdd):
    """Unity-gain bandwidth (Hz) of the proportional path."""
    return (kvi / M_PROP) * G_P * vdd * R_TRIM ** code / (2 * math.pi * n)


def trim_code(kvi, n, vdd):
    """The code whose f_c is nearest F_C_TARGET in ratio, clamped to 0..7."""
    if kvi <= 0 or G_P <= 0:
        raise ValueError(f"trim law needs K_vi > 0 and G_P > 0 (K_vi {kvi}, G_P {G_P})")
    ideal = math.log(F_C_TARGET / f_c(kvi, 0, n, vdd)) / math.log(R_TRIM)
    return min(max(round(ideal), CODES[0]), CODES[-1])
