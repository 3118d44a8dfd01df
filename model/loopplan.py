"""The loop plan's constants and the trim law, as the logic and the benches use them.

The logic counts fdiv over COUNT_CYCLES reference cycles with vint forced to
vl and to vh. The difference of the two counts is

    dcount = COUNT_CYCLES * K_vi (vh - vl) / (N f_ref),   vh - vl = 0.22 vdd,

so K_vi / N = dcount f_ref / (COUNT_CYCLES 0.22 vdd). The proportional gain
K_vp I_p R_p / N = RHO (K_vi / N) G_P vdd R_TRIM**code then carries no vdd and no
N: the code follows from dcount alone. The law picks the code whose sampled
loop (model/loopsim.py) crosses unity nearest F_C_TARGET, the integral zero
included (R5).
"""

import functools
import math
import re
from pathlib import Path

from model.loopsim import LoopParams, margins

F_REF = 400e6
F_C_TARGET = 9.8e6      # Hz, geometric centre of the 8..12 MHz row
R_TRIM = 1.10           # ratio between adjacent trim codes, both pumps
CODES = range(8)
COUNT_CYCLES = 8192     # KVCO counts
SEARCH_CYCLES = 256     # band-search counts
LEVELS = (0.39, 0.50, 0.61)
V_WIN_LO = 0.20         # integral-node window: 0.20 V to vdd - 0.20 V
V_WIN_HI_MARGIN = 0.20

# Measured design constants the law holds (pfdcp and ring benches at tt)
G_P = 0.8094            # I_p0 * R_p / vdd, proportional pump at code 0 (pfdcp, tt)
RHO = 0.293             # K_vp at lock over the counted secant K_vi (model bench, tt, every N)
I_RATIO = 1 / 10.53      # I_i / I_p, both pumps at one code (pfdcp, tt)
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


def crossover(dcount, code):
    """Unity-gain frequency (Hz) of the nominal loop for a count difference and a code."""
    if dcount <= 0:
        raise ValueError(f"the count difference must be positive, not {dcount}")
    vdd, n = 1.0, 1                       # both cancel: K_vi / N comes from dcount
    kvi = dcount * F_REF / (COUNT_CYCLES * (LEVELS[2] - LEVELS[0]) * vdd) * n
    i_p = G_P * vdd / R_P * R_TRIM ** code
    p = LoopParams(vdd=vdd, n=n, ring=lambda vi, vp: 0.0, kvi=kvi, kvp=RHO * kvi, vpb=0.5,
                   ii_up=I_RATIO * i_p, ii_dn=I_RATIO * i_p, ip_up=i_p, ip_dn=i_p,
                   c_i=C_I, r_p=R_P, c_p=C_P, f_ref=F_REF)
    return margins(p)[0]


def _best_code(dcount):
    return min(CODES, key=lambda c: abs(math.log(crossover(dcount, c) / F_C_TARGET)))


@functools.lru_cache(maxsize=None)
def trim_thresholds():
    """The seven count differences at which the code steps down: code k is
    chosen for thresholds[k] > dcount >= thresholds[k + 1] (thresholds[0] = inf
    is not listed); the list is falling."""
    out = []
    for k in range(1, len(CODES)):
        # the dcount where codes k - 1 and k give equal distance from the target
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


def trim_code(dcount):
    """Trim code 0..7 from the difference of the two 8192-cycle counts (vh - vl)."""
    if dcount <= 0:
        raise ValueError(f"the count difference must be positive, not {dcount}")
    return sum(1 for th in trim_thresholds() if dcount < th)
