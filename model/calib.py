"""Band search, K_vi and trim as the logic does them (doc/logic.md, rules 1 to 3).

The logic sees the ring only through fdiv counts over a fixed number of
reference cycles: 256-cycle counts with vint forced to vm for the band search,
8192-cycle counts at vl, vm and vh for the trim (model/loopplan.py). The same counts are taken here from
ring frequencies, so the model calibrates from the same integers as the logic,
and it judges a band in the logic's integers too (judge(), R32).
Several N are calibrated in lockstep, so that each round of probes is one batch
of ring runs.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from model import loopplan

BANDS = range(32)


class CalFail(RuntimeError):
    """No band holds the target inside the integral-node window (CAL_FAIL)."""


@dataclass
class Calibration:
    n: int
    band: int
    code: int
    count_lo: int            # 8192-cycle count at vl
    count_mid: int           # 8192-cycle count at vm
    count_hi: int            # 8192-cycle count at vh
    v_target: float          # target's vint, extrapolated from the two counts (V)
    f_lo: float              # ring frequency at vl (Hz)
    f_mid: float             # ring frequency at vm (Hz)
    f_hi: float              # ring frequency at vh (Hz)
    kvi: float               # (f_hi - f_lo) / (vh - vl), Hz/V: the secant
    search: list = field(default_factory=list)    # (band, 256-cycle count) probes
    tried: list = field(default_factory=list)     # (band, v_target) of each KVCO step
    pair: tuple = ()         # the two bands around the target that the search ended between

    @property
    def dcount(self):
        return self.count_hi - self.count_lo

    @property
    def slope(self):
        """S, the counted slope at the target the trim law takes (counts over vl..vh)."""
        return loopplan.local_slope(self.count_lo, self.count_mid, self.count_hi)


def window(vdd):
    return loopplan.V_WIN_LO, vdd - loopplan.V_WIN_HI_MARGIN


# The window, 0.20 V to vdd - 0.20 V, as the logic takes it: fractions of vdd at
# the nominal 0.7 V, 0.50 -+ 3/14 of vdd. The target's vint on the line through
# the counts at vl and vh is vdd (0.50 + 0.11 s / d), s = 2 COUNT_CYCLES - c_l - c_h,
# d = c_h - c_l, so the band is accepted when d > 0 and |s| / d <= (3/14) / 0.11,
# that is 77 |s| <= 150 d (rtl/sequencer.sv, KVCO JUDGEMENT).
ACCEPT_S, ACCEPT_D = 77, 150
VDD_NOMINAL = 0.7


def window_fractions():
    """The window as the logic takes it, in fractions of vdd."""
    return loopplan.V_WIN_LO / VDD_NOMINAL, 1 - loopplan.V_WIN_HI_MARGIN / VDD_NOMINAL


def judge(count_lo, count_hi):
    """The logic's judgement of a band from its counts at vl and vh, in its
    integers: (accepted, the neighbour to try is the faster one). A refused
    band steps up when s > 0, down otherwise, whether or not the counts rise."""
    s = 2 * loopplan.COUNT_CYCLES - count_lo - count_hi
    d = count_hi - count_lo
    return d > 0 and ACCEPT_S * abs(s) <= ACCEPT_D * d, s > 0


def extrapolated_vint(count_lo, count_hi, vl, vh):
    """vint at which the count would equal COUNT_CYCLES, on the line through
    (vl, count_lo) and (vh, count_hi); None when the counts do not rise."""
    if count_hi <= count_lo:
        return None
    return vl + (loopplan.COUNT_CYCLES - count_lo) * (vh - vl) / (count_hi - count_lo)


def kvco(n, band, f_lo, f_mid, f_hi, vdd, log=print):
    """The logic's KVCO step on one band from its frequencies at vl, vm and vh:
    its Calibration (None when the logic refuses the band), the target's vint
    extrapolated from the vl and vh counts, and whether the neighbour to try
    is the faster one."""
    vl, _, vh = loopplan.levels(vdd)
    c_lo, c_mid, c_hi = (loopplan.counts(f, n) for f in (f_lo, f_mid, f_hi))
    v = extrapolated_vint(c_lo, c_hi, vl, vh)
    accepted, faster = judge(c_lo, c_hi)
    log(f"calibration N {n}: band {band}, counts {c_lo} at vl, {c_mid} at vm and {c_hi} at vh, "
        f"target vint {'none' if v is None else f'{v:.4f} V'}, "
        f"{'accepted' if accepted else 'refused'}")
    if not accepted:
        return None, v, faster
    return Calibration(n=n, band=band, code=loopplan.trim_code(c_lo, c_mid, c_hi), count_lo=c_lo,
                       count_mid=c_mid, count_hi=c_hi, v_target=v, f_lo=f_lo, f_mid=f_mid, f_hi=f_hi,
                       kvi=(f_hi - f_lo) / (vh - vl)), v, faster


def calibrate(ring, vdd, ns, extra=lambda band: (), log=print):
    """Calibrate every N in `ns`. ring(points) gives the frequencies (Hz) of a
    list of (band, vint, vprop); extra(band) lists points to measure in the
    same batch as a band's KVCO counts. Returns {n: Calibration}; raises
    CalFail for the first N that no band can hold."""
    vl, vm, vh = loopplan.levels(vdd)
    vprop = vdd / 2
    w_lo, w_hi = window_fractions()
    ns = list(ns)

    def search_count(band, n, f):
        return loopplan.counts(f, n, loopplan.SEARCH_CYCLES)

    # BINARY SEARCH: highest band whose 256-cycle count at vm does not exceed the target
    span = {n: [BANDS[0], BANDS[-1]] for n in ns}
    probes = {n: [] for n in ns}
    while any(lo < hi for lo, hi in span.values()):
        active = [n for n in ns if span[n][0] < span[n][1]]
        mids = {n: (span[n][0] + span[n][1] + 1) // 2 for n in active}
        freqs = ring([(mids[n], vm, vprop) for n in active])
        for n, f in zip(active, freqs):
            c = search_count(mids[n], n, f)
            probes[n].append((mids[n], c))
            if c <= loopplan.SEARCH_CYCLES:
                span[n][0] = mids[n]
            else:
                span[n][1] = mids[n] - 1

    # NEARER OF THE TWO BANDS AROUND THE TARGET
    chosen = {}
    pairs = {n: [b for b in (span[n][0], span[n][0] + 1) if b in BANDS] for n in ns}
    flat = [(b, vm, vprop) for n in ns for b in pairs[n]]
    freqs = dict(zip(flat, ring(flat)))
    for n in ns:
        scored = [(abs(search_count(b, n, freqs[(b, vm, vprop)]) - loopplan.SEARCH_CYCLES), b)
                  for b in pairs[n]]
        # a tie takes the faster band: the ring's slope is steeper below vm than
        # above it at every corner, so at equal counts from the target the
        # faster band's target lies nearer vm, the window's middle (R48)
        chosen[n] = min(scored, key=lambda sb: (sb[0], -sb[1]))[1]
        log(f"calibration N {n}: search probes {probes[n]}, band {chosen[n]}")

    # KVCO: counts at vl, vm and vh; acceptance by the vint extrapolated from
    # the vl and vh counts, the code from all three
    result = {}
    pending = {n: chosen[n] for n in ns}
    tried = {n: [] for n in ns}
    while pending:
        points = []
        for band in sorted(set(pending.values())):
            points += [(band, vl, vprop), (band, vm, vprop), (band, vh, vprop)] + list(extra(band))
        freqs = dict(zip(points, ring(points)))
        retry = {}
        for n, band in pending.items():
            f_lo, f_mid, f_hi = (freqs[(band, v, vprop)] for v in (vl, vm, vh))
            got, v, faster = kvco(n, band, f_lo, f_mid, f_hi, vdd, log)
            tried[n].append((band, v))
            if got is not None:
                got.search, got.tried, got.pair = probes[n], tried[n], tuple(pairs[n])
                result[n] = got
                continue
            # the neighbour towards the target, once
            nxt = band + (1 if faster else -1)
            if len(tried[n]) > 1 or nxt not in BANDS:
                raise CalFail(f"N {n}: no band holds {n * loopplan.F_REF / 1e9:.2f} GHz inside "
                              f"the window {w_lo:.3f} to {w_hi:.3f} of vdd (tried {tried[n]})")
            retry[n] = nxt
        pending = retry
    return result
