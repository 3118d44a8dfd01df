"""The loop plan's constants and the trim law, as the logic and the benches use them.

The logic counts fdiv over COUNT_CYCLES reference cycles with vint forced to
vl, vm and vh (0.39, 0.50 and 0.61 of vdd). Through the three counts c_l, c_m,
c_h at x = -1, 0, +1 runs the parabola c(x) = c_m + D x / 2 + C x^2 / 2, with
D = c_h - c_l and C = c_h - 2 c_m + c_l. The target's count K = COUNT_CYCLES
sits near x_t = 2 (K - c_m) / D, and the parabola's slope there, on the scale
of the whole vl..vh step, is

    S = D + 4 C (K - c_m) / D,

so the local K_vi / N = S f_ref / (COUNT_CYCLES 0.22 vdd). vint and vprop share
the ring's tail, so K_vp follows the same local slope: at every corner's and
N's lock point K_vp = rho S and K_vi = kappa S in those units (run KL, make
kvp-lock; doc/failures.md, the loop rows, 4). Where the target sits high in
a band, its slope is flat and K_vp falls less than K_vi, so rho rises as S
falls: over both bands around every N's target at five corners, 1x and 2x,
rho = RHO (S / S_REF)^RHO_EXP and kappa = KAPPA (S / S_REF)^KAPPA_EXP (make
band-pair and band-law; doc/model.md, R54). The proportional gain
K_vp I_p R_p / N = rho (S-slope / N) G_P vdd R_TRIM**code then carries no
vdd and no N: the code follows from S alone. The law picks the code whose
sampled loop (model/loopsim.py) crosses unity nearest F_C_TARGET, the
integral zero included (R5, R12).

The logic takes S in integers without a division: for D > 0, S < T exactly
when D^2 + 4 C (K - c_m) < T D, and the code is the number of the seven
thresholds T for which that holds.
"""

import functools
import math
import re
from pathlib import Path

from model.loopsim import LoopParams, margins

F_REF = 400e6
F_C_TARGET = 9.8e6      # Hz, geometric centre of the 8..12 MHz row
R_TRIM = 1.23           # ratio between adjacent trim codes, both pumps, as measured: the
                        # segments are drawn for 1.24 and give 1.223 to 1.238 a step, 4.25 over
                        # the range (pfdcp, tt, run PF1); code 0 at 0.72 of the old 1.15 law's
                        # code 0, so the codes reach the lock points of both bands around each
                        # N's target at five corners, 1x and 2x (make trim-reach, runs TR1, TR2;
                        # doc/model.md, R41)
CODES = range(8)
COUNT_CYCLES = 8192     # KVCO counts
SEARCH_CYCLES = 256     # band-search counts
LEVELS = (0.39, 0.50, 0.61)
V_WIN_LO = 0.20         # integral-node window: 0.20 V to vdd - 0.20 V
V_WIN_HI_MARGIN = 0.20

# Measured design constants the law holds (pfdcp and ring benches at tt)
G_P = 0.5827            # I_p0 * R_p / vdd, proportional pump at code 0 (pfdcp, tt, run PF1)
# K_vp and K_vi at the lock point over the counted slope S, as powers of S / S_REF:
# rho at the centre of each band's figures, kappa by least squares, over both bands
# around every N's target at five corners, 1x and 2x (runs BW2 to BW5, BW8 to BW10,
# fit BL0; K_vp over S 0.302 to 0.447, R54)
S_REF = 600             # counts
RHO = 0.3443
RHO_EXP = -0.0605
KAPPA = 0.8967
KAPPA_EXP = 0.1097
I_RATIO = 1 / 10.55      # I_i / I_p, both pumps at code 0 (pfdcp, tt, run PF1)
C_I = 5e-12
R_P = 5e3
C_P = 0.4e-12


SEQUENCER_SV = Path(__file__).resolve().parent.parent / "rtl" / "sequencer.sv"
SEQUENCER_NAMES = ("BIAS_CYCLES", "SETTLE_CYCLES", "SEARCH_CYCLES", "KVCO_CYCLES", "PRESET_CYCLES",
                   "STOP_CYCLES", "ISO_CYCLES", "TIMEOUT_CYCLES", "TIMEOUT_LIMIT")


@functools.lru_cache(maxsize=None)
def sequencer_parameters(path=SEQUENCER_SV):
    """The sequencer's cycle counts as rtl/sequencer.sv sets them (pll_control
    overrides none), so the benches' sequences follow the RTL."""
    text = Path(path).read_text()
    found = {m.group(1): int(m.group(2))
             for m in re.finditer(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)\b", text)}
    missing = [k for k in SEQUENCER_NAMES if k not in found]
    if missing:
        raise ValueError(f"{path}: no parameter {', '.join(missing)}")
    return {k: found[k] for k in SEQUENCER_NAMES}


def levels(vdd):
    """Force levels vl, vm, vh: 0.39, 0.50, 0.61 of vdd."""
    return tuple(k * vdd for k in LEVELS)


def counts(f_hz, n, cycles=COUNT_CYCLES):
    """fdiv count over `cycles` reference cycles at output frequency f_hz."""
    return math.floor(cycles * f_hz / (n * F_REF))


def local_slope(count_lo, count_mid, count_hi):
    """S, the slope at the target of the parabola through the three counts, in
    counts over the vl..vh step; None when the counts do not rise."""
    d = count_hi - count_lo
    if d <= 0:
        return None
    return d + 4 * (count_hi - 2 * count_mid + count_lo) * (COUNT_CYCLES - count_mid) / d


def slope_hz_per_v(slope, n, vdd):
    """A counted slope S (counts over vl..vh) as df/dvint in Hz/V at N and vdd."""
    return slope * n * F_REF / (COUNT_CYCLES * (LEVELS[2] - LEVELS[0]) * vdd)


def gains(slope):
    """kappa and rho, K_vi and K_vp at the lock point over a counted slope S."""
    x = slope / S_REF
    return KAPPA * x ** KAPPA_EXP, RHO * x ** RHO_EXP


def crossover(slope, code, rho=None):
    """Unity-gain frequency (Hz) of the nominal loop for a counted slope S and a
    code; rho, when given, in place of the law's."""
    if slope <= 0:
        raise ValueError(f"the counted slope must be positive, not {slope}")
    vdd, n = 1.0, 1                       # both cancel: K_vi / N comes from S
    s_hz_v = slope_hz_per_v(slope, n, vdd)
    kappa, law_rho = gains(slope)
    rho = law_rho if rho is None else rho
    i_p = G_P * vdd / R_P * R_TRIM ** code
    p = LoopParams(vdd=vdd, n=n, ring=lambda vi, vp: 0.0, kvi=kappa * s_hz_v, kvp=rho * s_hz_v, vpb=0.5,
                   ii_up=I_RATIO * i_p, ii_dn=I_RATIO * i_p, ip_up=i_p, ip_dn=i_p,
                   c_i=C_I, r_p=R_P, c_p=C_P, f_ref=F_REF)
    return margins(p)[0]


@functools.lru_cache(maxsize=None)
def trim_thresholds():
    """The seven slopes S (counts) at which the code steps down: code k is
    chosen for thresholds[k - 1] > S >= thresholds[k] (thresholds[-1] = inf,
    thresholds[7] = 0); the list is falling."""
    out = []
    for k in range(1, len(CODES)):
        # the slope where codes k - 1 and k give equal distance from the target
        lo, hi = 1.0, 1e5
        for _ in range(80):
            mid = math.sqrt(lo * hi)
            d_prev = abs(math.log(crossover(mid, k - 1) / F_C_TARGET))
            d_this = abs(math.log(crossover(mid, k) / F_C_TARGET))
            if d_this < d_prev:
                lo = mid
            else:
                hi = mid
        out.append(math.ceil(hi))
    return tuple(out)


def trim_code(count_lo, count_mid, count_hi):
    """Trim code 0..7 from the three 8192-cycle counts at vl, vm and vh, in the
    logic's integers: the number of thresholds T with D^2 + 4 C (K - c_m) < T D."""
    d = count_hi - count_lo
    if d <= 0:
        raise ValueError(f"the counts must rise from vl to vh, not {count_lo}, {count_hi}")
    p = d * d + 4 * (count_hi - 2 * count_mid + count_lo) * (COUNT_CYCLES - count_mid)
    return sum(1 for th in trim_thresholds() if p < th * d)
