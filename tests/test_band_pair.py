"""Row 5 on both bands around every N's target (R54): the KVCO step on one
band, the search's pair, the pair's extremes and the band-pair bench's cases."""
import numpy as np
import pytest

from model import calib, loopplan, rows
from model.loopsim import margins
from tests.bench_module import load
from tests.test_model_calib import VDD, counted_ring, ring_of
from tests.test_model_rows import made_up_blocks

bench = load("band_pair")


# THE KVCO STEP ON ONE BAND

def freqs_of(counts, n=8):
    """Frequencies whose 8192-cycle counts at N are exactly `counts`."""
    return [(c + 0.5) * n * loopplan.F_REF / loopplan.COUNT_CYCLES for c in counts]


def test_kvco_known_answer():
    # counts 7928, 8414, 8900 (linear, D = 972): code 2 (thresholds 1260,
    # 1013, 814, ...); target vint vl + 264 / 972 of vl..vh
    vl, _, vh = loopplan.levels(VDD)
    got, v, _ = calib.kvco(8, 16, *freqs_of((7928, 8414, 8900)), VDD, log=lambda s: None)
    assert (got.band, got.code, got.count_lo, got.count_mid, got.count_hi) == (16, 2, 7928, 8414, 8900)
    assert v == got.v_target == pytest.approx(vl + 264 / 972 * (vh - vl))
    # a steeper band takes a lower code, a flatter one a higher
    steep, _, _ = calib.kvco(8, 16, *freqs_of((7766, 8414, 9062)), VDD, log=lambda s: None)
    flat, _, _ = calib.kvco(8, 16, *freqs_of((8252, 8414, 8576)), VDD, log=lambda s: None)
    assert (steep.code, flat.code) == (0, 7)


def test_kvco_refuses_a_target_outside_the_window():
    # the target half a vl..vh step above vh, 0.504 V: refused, the faster neighbour next
    got, v, faster = calib.kvco(8, 16, *freqs_of((7592, 7792, 7992)), VDD, log=lambda s: None)
    assert got is None and faster
    _, _, vh = loopplan.levels(VDD)
    assert v > VDD - 0.20 and v == pytest.approx(vh + 0.5 * 0.22 * VDD, abs=1e-6)
    got, _, faster = calib.kvco(8, 16, *freqs_of((8592, 8792, 8992)), VDD, log=lambda s: None)
    assert got is None and not faster
    got, v, _ = calib.kvco(8, 16, *freqs_of((8300, 8192, 8100)), VDD, log=lambda s: None)
    assert got is None and v is None


def test_calibration_records_the_searchs_pair():
    got = calib.calibrate(ring_of(), VDD, [6, 7, 8, 9, 10], log=lambda s: None)
    for n, c in got.items():
        lo, hi = c.pair
        assert hi == lo + 1 and c.band in c.pair
        f = [1.2e9 * 1.065 ** b for b in (lo, hi)]
        assert loopplan.counts(f[0], n, 256) <= 256 < loopplan.counts(f[1], n, 256)


def test_a_retried_band_keeps_the_searchs_pair():
    # band 16 refused (no rise), band 15 kept after the retry; the pair the
    # search ended between stays as it was
    ring = counted_ring({15: (8000, 8150, 8300), 16: (8193, 8192, 8191), 17: (8100, 8250, 8400)})
    c = calib.calibrate(ring, VDD, [8], log=lambda s: None)[8]
    assert c.band == 15 and 16 in c.pair


# THE PAIR'S EXTREMES

def case(n, band, f_min, f_max, pm):
    return dict(n=n, band=band, f_min=f_min, f_max=f_max, pm_min=pm)


def test_pair_extremes_known_answer():
    cases = [case(6, 14, 9.0e6, 10.5e6, 66.0), case(6, 15, 8.4e6, 11.9e6, 64.0), case(8, 21, 9.5e6, 10.0e6, 67.0)]
    got = rows.pair_extremes(cases)
    assert (got["f_min"], got["f_max"], got["pm_min"]) == (8.4e6, 11.9e6, 64.0)
    assert got["at_min"] == got["at_max"] == got["at_pm"] == (6, 15)


def test_pair_extremes_in_both_orders():
    a = case(7, 17, 8.2e6, 10.0e6, 63.0)
    b = case(7, 18, 9.1e6, 11.8e6, 66.0)
    for cases in ([a, b], [b, a]):
        got = rows.pair_extremes(cases)
        assert got["f_min"] == 8.2e6 and got["at_min"] == (7, 17)
        assert got["f_max"] == 11.8e6 and got["at_max"] == (7, 18)
        assert got["pm_min"] == 63.0 and got["at_pm"] == (7, 17)


@pytest.mark.parametrize("bad", [
    [],
    [case(8, 21, float("nan"), 10e6, 65.0)],
    [case(8, 21, 9e6, 10e6, -3.0)],
    [case(8, 21, 11e6, 10e6, 65.0)],
    [dict(n=8, band=21, f_min=9e6, pm_min=65.0)],
    [case(8, 21, "9e6", 10e6, 65.0)],
])
def test_pair_extremes_garbled_fails(bad):
    with pytest.raises((rows.RowError, KeyError)):
        rows.pair_extremes(bad)


# THE BENCH'S CASES

def pair_blocks(**kw):
    """A made-up block dict as the band-pair bench builds it: no PFD or restart run."""
    b = made_up_blocks(stage="pair", **kw)
    del b["pfd"], b["restart"]
    return b


def test_a_pair_case_needs_no_pfd_or_restart():
    # integral path and C_p negligible: f_c = K_vp I_p R_p / (2 pi N), as the
    # model bench's own rows on the same figures
    blocks = pair_blocks(ii=1e-9)
    blocks["design"]["c_p"] = 1e-18
    p, _ = rows.loop_params(blocks, 8)
    assert (p.t_on, p.t_div) == (0.0, 0.0)
    assert margins(p)[0] == pytest.approx(0.7e9 * 100e-6 * 5e3 / (2 * np.pi * 8), rel=0.03)
    model = made_up_blocks(ii=1e-9)
    model["design"]["c_p"] = 1e-18
    assert margins(p)[0] == pytest.approx(margins(rows.loop_params(model, 8)[0])[0], rel=1e-9)
    with pytest.raises(KeyError):
        rows.loop_params(dict(pair_blocks(), stage="model"), 8)


def test_case_figures_by_code():
    # the pumps double from code k to k + 1 in a proportional-only loop: the
    # crossover doubles with them, and the law's code is the case's own
    blocks = pair_blocks(ii=1e-9)
    blocks["design"]["c_p"] = 1e-18
    c = blocks["cal"][8]
    by_code = {k: (1e-9, 1e-9, 25e-6 * 2 ** k, 25e-6 * 2 ** k) for k in range(4)}
    law, codes = bench.case_figures(blocks, c, blocks["ring"][c.band], blocks["lock"][8], by_code)
    assert c.code == 3 and law["f_c"] == pytest.approx(codes[3]["f_c"], rel=1e-12)
    for k in range(3):
        assert codes[k + 1]["f_c"] == pytest.approx(2 * codes[k]["f_c"], rel=0.03)
    assert codes[2]["f_c"] == pytest.approx(0.7e9 * 100e-6 * 5e3 / (2 * np.pi * 8), rel=0.03)
    for v in codes.values():
        assert v["f_min"] <= v["f_c"] <= v["f_max"]


def test_case_figures_garbled_pumps_fail():
    blocks = pair_blocks()
    c = blocks["cal"][8]
    by_code = {k: (15e-6, 15e-6, 100e-6, 100e-6) for k in range(8)}
    del by_code[3]                    # the law's code not measured
    with pytest.raises(KeyError):
        bench.case_figures(blocks, c, blocks["ring"][c.band], blocks["lock"][8], by_code)
    lock = dict(blocks["lock"][8], band=c.band + 1)      # slopes of another band
    with pytest.raises(rows.RowError):
        bench.case_figures(blocks, c, blocks["ring"][c.band], lock, {k: (15e-6,) * 2 + (100e-6,) * 2
                                                                      for k in range(8)})


# A LOCK POINT PAST THE WINDOW

TOP = [3.70e9, 3.82e9, 3.91e9, 3.965e9, 3.99e9]      # a top band compressing to 3.99 GHz at 0.5 V
BOTTOM = [4.02e9, 4.03e9, 4.08e9, 4.15e9, 4.22e9]    # a band flat at its bottom, 4.02 GHz at 0.2 V


def band_table(f):
    return dict(band=24, vint=[0.2, 0.273, 0.35, 0.427, 0.5], f=list(f), vprop0=0.35)


def linear_ring(v0, f0, slope, calls):
    def ring(points):
        calls.append(list(points))
        return [f0 + slope * (v - v0) for _, v, _ in points]
    return ring


def reaches(tab, target):
    try:
        rows.lock_vint(rows.ring_curve(tab)[0], target, 0.1, 0.6)
        return True
    except rows.RowError:
        return False


def test_reaching_extends_past_the_window_once():
    # N = 10 (4.0 GHz) is not on the table's curve up to 0.6 V; the ring goes
    # on at 0.4 GHz/V above 0.5 V, so 4.01 GHz at 0.55 V, one point more
    assert not reaches(band_table(TOP), 4.0e9)
    calls = []
    got = bench.reaching(linear_ring(0.5, 3.99e9, 0.4e9, calls), VDD, 10, band_table(TOP))
    assert len(calls) == 1 and calls[0][0][1] == pytest.approx(0.55) and calls[0][0][2] == VDD / 2
    assert got["vint"][-1] == pytest.approx(0.55) and got["f"][-1] == pytest.approx(4.01e9)
    assert 0.5 < rows.lock_vint(rows.ring_curve(got)[0], 4.0e9, 0.1, 0.6) < 0.55
    # a band that reaches takes no point
    calls = []
    tab = band_table(TOP)
    assert bench.reaching(linear_ring(0.5, 3.99e9, 0.4e9, calls), VDD, 9, tab) is tab and calls == []


def test_reaching_below_the_window():
    # N = 10 below a band flat at its bottom: the points go down from 0.2 V
    assert not reaches(band_table(BOTTOM), 4.0e9)
    calls = []
    got = bench.reaching(linear_ring(0.2, 4.02e9, 0.5e9, calls), VDD, 10, band_table(BOTTOM))
    assert len(calls) == 1 and calls[0][0][1] == pytest.approx(0.15)
    assert got["vint"][0] == pytest.approx(0.15) and got["f"][0] == pytest.approx(3.995e9)


def test_reaching_gives_up():
    # 0.05 GHz/V above 0.5 V: 3.995 GHz at 0.6 V, N = 10 not reached
    calls = []
    assert bench.reaching(linear_ring(0.5, 3.99e9, 0.05e9, calls), VDD, 10, band_table(TOP)) is None
    assert len(calls) == 2
    # a ring that falls past the window's top gives up at once
    calls = []
    assert bench.reaching(linear_ring(0.5, 3.99e9, -0.2e9, calls), VDD, 10, band_table(TOP)) is None
    assert len(calls) == 1
