"""Known-answer, ordering and garbled-input cases for model/measure.py."""

import numpy as np
import pytest

from model import measure as m

VDD = 0.7


def square(f, duty, t_end, delay=0.0, dt=1e-12, rise=10e-12):
    """A trapezoid clock of frequency f and given duty (high time / period)."""
    t = np.arange(0.0, t_end, dt)
    T = 1.0 / f
    ph = np.mod(t - delay, T)
    hi = duty * T
    v = np.clip(np.minimum(ph / rise, (hi + rise - ph) / rise), 0.0, 1.0) * VDD
    return t, v


def test_frequency_known_answer_catches_factor_two():
    t, v = square(3.2e9, 0.5, 10e-9)
    f = m.frequency(m.crossings(t, v, VDD / 2))
    assert f == pytest.approx(3.2e9, rel=1e-3)
    # counting both edges would read 6.4 GHz: must not happen
    assert abs(f - 6.4e9) > 1e9


def test_rise_and_fall_are_not_swapped():
    # 25 % duty: rising edges at k*T + rise/2, falling at k*T + 0.25 T + rise/2
    f, T, rise = 1e9, 1e-9, 10e-12
    t, v = square(f, 0.25, 5e-9, rise=rise)
    r = m.crossings(t, v, VDD / 2, "rise")
    fl = m.crossings(t, v, VDD / 2, "fall")
    assert r[0] == pytest.approx(rise / 2, abs=0.2e-12)
    assert fl[0] == pytest.approx(0.25 * T + rise / 2, abs=0.2e-12)
    assert np.all(fl[: r.size - 1] > r[: fl.size][: r.size - 1])


def test_phase_error_sign_and_value():
    tr = np.arange(20) * 2.5e-9
    fb = tr + 7e-12          # feedback lags by 7 ps
    t, e = m.phase_errors(tr, fb)
    assert np.allclose(e, 7e-12)
    t, e = m.phase_errors(tr, tr - 3e-12)
    assert np.allclose(e, -3e-12)


def lock_trace(n=200, k_lock=60, first=+40e-12, second=-25e-12, settle=2e-12):
    """Error that rings (first excursion `first`, then `second`) and stays
    within 5 ps of `settle` from cycle k_lock on."""
    k = np.arange(n)
    e = np.full(n, settle)
    e[:k_lock] = settle + np.where(k[:k_lock] < k_lock // 2, first, second) * \
        np.exp(-k[:k_lock] / 40.0)
    e[k_lock - 1] = settle + 6e-12   # last cycle outside the band
    return k * 2.5e-9, e


@pytest.mark.parametrize("first,second", [(+40e-12, -25e-12), (-25e-12, +40e-12)])
def test_lock_known_answer_both_orders(first, second):
    t, e = lock_trace(first=first, second=second)
    tl, settled = m.lock_time(t, e, t_close=0.0)
    assert settled == pytest.approx(2e-12, abs=1e-15)
    assert tl == pytest.approx(60 * 2.5e-9)


def test_lock_unequal_late_excursions_both_signs():
    for late in (+5.5e-12, -5.5e-12):
        t, e = lock_trace()
        e[100] = 2e-12 + late     # one late excursion just over 5 ps, either sign
        tl, _ = m.lock_time(t, e, t_close=0.0)
        assert tl == pytest.approx(101 * 2.5e-9)


def test_not_settled_is_not_a_lock():
    k = np.arange(200)
    e = 30e-12 * np.cos(k / 3.0)         # still ringing at the end
    with pytest.raises(m.NotLocked):
        m.lock_time(k * 2.5e-9, e, t_close=0.0)


def test_slow_creep_is_not_settled():
    # a tail creeping 0.25 ps a cycle: within 5 ps over 16 cycles, yet not settled
    k = np.arange(200)
    e = -60e-12 + 0.25e-12 * k
    with pytest.raises(m.NotLocked):
        m.lock_time(k * 2.5e-9, e, t_close=0.0)
    # the same creep, stopped 40 cycles before the end, settles
    e[160:] = e[159]
    tl, settled = m.lock_time(k * 2.5e-9, e, t_close=0.0)
    assert settled == pytest.approx(e[159])
    assert tl == pytest.approx(140 * 2.5e-9)


def test_slip_is_an_error():
    tr = np.arange(20) * 2.5e-9
    fb = np.delete(tr + 1e-12, 10)        # one feedback edge missing
    with pytest.raises(m.MeasureError):
        m.phase_errors(tr, fb)


def test_slip_before_lock_is_outside_the_band():
    t, e = lock_trace()
    e[20] = np.nan                       # a slip during acquisition
    tl, _ = m.lock_time(t, e, t_close=0.0)
    assert tl == pytest.approx(60 * 2.5e-9)
    e[-3] = np.nan                       # a slip at the end: not locked
    with pytest.raises(m.NotLocked):
        m.lock_time(t, e, t_close=0.0)
    tr = np.arange(20) * 2.5e-9
    _, err = m.phase_errors(tr, np.delete(tr + 1e-12, 10), strict=False)
    assert np.isnan(err[10]) and np.all(np.isfinite(np.delete(err, 10)))


@pytest.mark.parametrize("bad", ["nan", "backwards", "short", "shape"])
def test_garbled_waveform_fails(bad):
    t, v = square(1e9, 0.5, 5e-9)
    if bad == "nan":
        v = v.copy(); v[100] = np.nan
    elif bad == "backwards":
        t = t.copy(); t[50], t[51] = t[51], t[50]
    elif bad == "short":
        t, v = t[:1], v[:1]
    elif bad == "shape":
        v = v[:-3]
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, VDD / 2)


def test_no_edges_no_frequency():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(m.MeasureError):
        m.frequency(m.crossings(t, np.zeros_like(t), VDD / 2))


def test_mean_power_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    i = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t)   # 1 mA mean
    assert m.mean_power(t, i, 0.7, 0.0, 10e-9) == pytest.approx(0.7e-3, rel=1e-3)
    with pytest.raises(m.MeasureError):
        m.mean_power(t, i, 0.7, 5e-9, 20e-9)
