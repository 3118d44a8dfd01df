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
# is the number of the RTL's thresholds 953 829 721 627 545 474 412 above D.
@pytest.mark.parametrize("kvi_over_f,counts,code", [
    (0.75, (7928, 8414, 8900), 0),      # D = 972: above every threshold
    (0.55, (8057, 8414, 8770), 3),      # D = 713: under 953, 829, 721
    (0.47, (8109, 8414, 8718), 4),      # D = 609: and under 627
    (0.40, (8155, 8414, 8673), 5),      # D = 518: and under 545
    (0.33, (8200, 8414, 8628), 6),      # D = 428: and under 474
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
