"""The calibration as the logic does it (model/calib.py), on made-up rings."""

import pytest

from model import calib, loopplan

VDD = 0.7


def ring_of(f0=1.2e9, step=1.065, kvi_over_f=0.75, calls=None):
    def ring(points):
        if calls is not None:
            calls.append(list(points))
        out = []
        for band, vint, vprop in points:
            assert vprop == pytest.approx(VDD / 2)
            out.append(f0 * step ** band * (1 + kvi_over_f * (vint - VDD / 2)))
        return out
    return ring


def best_band(n, f0=1.2e9, step=1.065):
    """The band whose vm frequency is nearest the target (in 256-cycle counts)."""
    return min(range(32), key=lambda b: abs(loopplan.counts(f0 * step ** b, n, 256) - 256))


def test_known_answer_every_n():
    calls = []
    got = calib.calibrate(ring_of(calls=calls), VDD, [6, 7, 8, 9, 10], log=lambda s: None)
    vl, _, vh = loopplan.levels(VDD)
    for n, c in got.items():
        assert abs(c.band - best_band(n)) <= 1
        target = n * loopplan.F_REF
        f_vm = 1.2e9 * 1.065 ** c.band
        v_exact = VDD / 2 + (target / f_vm - 1) / 0.75
        assert c.v_target == pytest.approx(v_exact, abs=3e-3)    # counts quantise to 1/8192
        # the ring is linear in vint, so the counted slope is K_vi over vl..vh in
        # counts, 0.75 f_vm 0.22 vdd 8192 / (N f_ref), and the code the number
        # of thresholds above it (away from a threshold by more than the counts' steps)
        slope = 0.75 * f_vm * 0.22 * VDD * loopplan.COUNT_CYCLES / target
        th = loopplan.trim_thresholds()
        if min(abs(slope - x) for x in th) > 3:
            assert c.code == sum(1 for x in th if slope < x)
        assert c.count_lo < c.count_mid < c.count_hi
        assert c.kvi == pytest.approx(0.75 * f_vm, rel=1e-9)
        assert 0.20 <= c.v_target <= VDD - 0.20
    # lockstep: one batch a search round, not one ring run a point
    assert len(calls) <= 8


# Known answers, worked by hand: at N = 8 the ring of ring_of() is kept in
# band 16 (1.2 GHz 1.065^16 = 3.288 GHz at vm) whatever its K_vi/f; the ring is
# linear, so C = 0 and the slope is D = count(vh) - count(vl) =
# K_vi/f 3.288 GHz 0.154 V 8192 / 3.2 GHz, truncated by the count; the code
# is the number of the RTL's thresholds 1260 1013 814 655 526 423 340 above D.
@pytest.mark.parametrize("kvi_over_f,counts,code", [
    (1.00, (7766, 8414, 9062), 0),      # D = 1296: above every threshold
    (0.85, (7863, 8414, 8964), 1),      # D = 1101: under 1260
    (0.75, (7928, 8414, 8900), 2),      # D = 972: and under 1013
    (0.55, (8057, 8414, 8770), 3),      # D = 713: and under 814
    (0.47, (8109, 8414, 8718), 4),      # D = 609: and under 655
    (0.40, (8155, 8414, 8673), 5),      # D = 518: and under 526
    (0.30, (8219, 8414, 8608), 6),      # D = 389: and under 423
    (0.25, (8252, 8414, 8576), 7),      # D = 324: under every threshold
])
def test_trim_code_known_answer(kvi_over_f, counts, code):
    c = calib.calibrate(ring_of(kvi_over_f=kvi_over_f), VDD, [8], log=lambda s: None)[8]
    assert c.band == 16
    assert (c.count_lo, c.count_mid, c.count_hi) == counts
    assert c.code == code


def test_nearer_band_is_kept():
    # the search lands on the highest band at or below the target; the next
    # band up is nearer here and must be kept
    step = 1.10
    f0 = 3.2e9 / 1.08 / step ** 12     # band 12 is 7.4 % low, band 13 1.9 % high
    n = 8
    target = n * loopplan.F_REF
    lower = max(b for b in range(32) if f0 * step ** b <= target)
    assert abs(f0 * step ** (lower + 1) - target) < abs(f0 * step ** lower - target)
    got = calib.calibrate(ring_of(f0, step), VDD, [n], log=lambda s: None)
    assert got[n].band == lower + 1


def test_a_tie_keeps_the_faster_band():
    # R48: bands 12 and 13 count 246 and 266 at vm, 10 from the target each;
    # the faster band's target lies nearer vm, so it is kept (the lower, as
    # the search found it, was kept before)
    n = 8
    target = n * loopplan.F_REF
    f12 = (246 + 0.5) / 256 * target
    f13 = (266 + 0.5) / 256 * target
    step = f13 / f12
    f0 = f12 / step ** 12
    assert loopplan.counts(f0 * step ** 12, n, 256) == 246
    assert loopplan.counts(f0 * step ** 13, n, 256) == 266
    got = calib.calibrate(ring_of(f0, step, kvi_over_f=0.9), VDD, [n], log=lambda s: None)
    assert got[n].band == 13


def test_no_band_reaches_fails():
    with pytest.raises(calib.CalFail):
        calib.calibrate(ring_of(f0=0.2e9), VDD, [10], log=lambda s: None)


def test_gap_between_bands_fails():
    # bands 30 % apart with a window span of 3 %: some targets fall between them
    ring = ring_of(f0=1.0e9, step=1.30, kvi_over_f=0.1)
    with pytest.raises(calib.CalFail):
        calib.calibrate(ring, VDD, [7], log=lambda s: None)


def test_extrapolated_vint():
    vl, vh = 0.273, 0.427
    c = loopplan.COUNT_CYCLES
    assert calib.extrapolated_vint(c - 100, c + 100, vl, vh) == pytest.approx(0.35)
    assert calib.extrapolated_vint(c + 100, c + 300, vl, vh) == pytest.approx(vl - 0.077)
    assert calib.extrapolated_vint(c, c, vl, vh) is None
    assert calib.extrapolated_vint(c + 5, c - 5, vl, vh) is None


# R32: the model judges a band in the logic's integers (rtl/sequencer.sv,
# KVCO JUDGEMENT), so it takes the logic's answer at the judgement's edges.

def counted_ring(counts, n=8, vdd=VDD):
    """A ring given by its 8192-cycle counts at vl, vm and vh in some bands
    (others 1.2 times apart at vm, from band 16's counts), linear between."""
    vl, vm, vh = loopplan.levels(vdd)

    def freq(band, vint):
        if band in counts:
            lo, mid, hi = counts[band]
        else:
            lo, mid, hi = (c * 1.2 ** (band - 16) for c in counts[16])
        c = (lo + (mid - lo) * (vint - vl) / (vm - vl) if vint <= vm
             else mid + (hi - mid) * (vint - vm) / (vh - vm))
        return (c + 0.5) * n * loopplan.F_REF / loopplan.COUNT_CYCLES   # the count floors to c

    return lambda points: [freq(b, v) for b, v, _ in points]


def test_the_acceptance_is_the_logics_integers():
    # 77 |s| <= 150 dcount is the window 0.50 -+ 3/14 of vdd on the line
    # through the counts, vdd (0.50 + 0.11 s / dcount)
    from fractions import Fraction
    lo, hi = calib.window_fractions()
    half = Fraction(hi - 0.5).limit_denominator(1000)
    step = Fraction(loopplan.LEVELS[2] - loopplan.LEVELS[0]).limit_denominator(1000) / 2
    assert half == Fraction(3, 14) and lo == pytest.approx(0.5 - 3 / 14)
    assert half / step == Fraction(calib.ACCEPT_D, calib.ACCEPT_S)


def test_counts_that_straddle_the_target_step_down_as_the_logic():
    # band 16 counts 8193 at vl and 8191 at vh: no rise, s = 0, so the logic
    # tries the slower neighbour (s > 0 is false); the model stepped up before
    assert calib.judge(8193, 8191) == (False, False)
    ring = counted_ring({15: (8000, 8150, 8300), 16: (8193, 8192, 8191), 17: (8100, 8250, 8400)})
    c = calib.calibrate(ring, VDD, [8], log=lambda s: None)[8]
    assert [b for b, _ in c.tried] == [16, 15]
    assert c.band == 15 and (c.count_lo, c.count_hi) == (8000, 8300)


@pytest.mark.parametrize("lo,hi", [(7738, 8046), (8338, 8646), (7965, 8119)])
def test_counts_on_the_acceptance_boundary_are_accepted(lo, hi):
    # 77 |s| = 150 dcount exactly: the target at 0.50 V or 0.20 V at 0.7 V,
    # which the model refused in volts on vdd - 0.2 = 0.49999999999999994
    s, d = 2 * loopplan.COUNT_CYCLES - lo - hi, hi - lo
    assert 77 * abs(s) == 150 * d and calib.judge(lo, hi)[0]
    ring = counted_ring({16: (lo, (lo + hi) // 2, hi)})
    c = calib.calibrate(ring, VDD, [8], log=lambda s: None)[8]
    assert c.band == 16 and (c.count_lo, c.count_hi) == (lo, hi)
    out = 1 if s > 0 else -1          # both counts one further from the target: refused
    assert not calib.judge(lo - out, hi - out)[0]


def test_the_window_is_in_fractions_of_vdd_at_the_low_supply():
    # at 0.665 V the logic's window is 0.190 to 0.475 V: a target at 0.195 V is
    # accepted, one at 0.185 V refused, as the logic does with no vdd of its own
    vdd = 0.665
    vl, _, vh = loopplan.levels(vdd)
    for v, accepted in ((0.195, True), (0.185, False)):
        d = 400
        lo = round(loopplan.COUNT_CYCLES - (v - vl) / (vh - vl) * d)
        assert calib.judge(lo, lo + d)[0] is accepted
        ring = counted_ring({16: (lo, lo + d // 2, lo + d)}, vdd=vdd)
        if accepted:
            assert calib.calibrate(ring, vdd, [8], log=lambda s: None)[8].band == 16
        else:
            with pytest.raises(calib.CalFail):
                calib.calibrate(ring, vdd, [8], log=lambda s: None)
