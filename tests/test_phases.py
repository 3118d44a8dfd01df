"""Duty cycle and adjacent phase spacing (model/measure.py) on known eight-phase clocks."""
import numpy as np
import pytest

from model import measure as m

VDD = 0.7
F = 3.2e9
T = 1.0 / F


def clock(delay, duty, t_end=8 * T, dt=0.25e-12, edge=12e-12):
    """Trapezoid clock: rising edges centred at delay + k T, high for duty T."""
    t = np.arange(0.0, t_end, dt)
    ph = np.mod(t - delay + edge / 2, T)
    v = np.clip(np.minimum(ph / edge, (duty * T + edge - ph) / edge), 0.0, 1.0) * VDD
    return t, v


def eight(errors=(0,) * 8, duties=(0.5,) * 8):
    waves = [clock(k * T / 8 + T + errors[k], duties[k]) for k in range(8)]
    rises = [m.crossings(t, v, VDD / 2, "rise") for t, v in waves]
    return waves, rises


def test_duty_known_answer_and_not_inverted():
    t, v = clock(0.1e-9, 0.45)
    d = m.duty_cycles(t, v, VDD / 2)
    assert d.size >= 6
    assert np.allclose(d, 0.45, atol=1e-4)      # low time over period would read 0.55
    t, v = clock(0.1e-9, 0.53)
    assert np.allclose(m.duty_cycles(t, v, VDD / 2), 0.53, atol=1e-4)


def test_spacing_known_answer():
    err = np.array([0.0, 2.0, -1.0, 0.5, 0.0, -3.0, 1.0, 0.0]) * 1e-12
    _, rises = eight(errors=err)
    s = m.adjacent_spacing(rises, T, 4, t_from=T)
    want = np.roll(err, -1) - err           # pair k is phase k+1 less phase k
    assert s.shape == (8, 4)
    assert np.allclose(s, want[:, None], atol=0.02e-12)
    # a factor of 2 on T/8 would put every pair 39 ps off
    assert np.max(np.abs(s)) < 5e-12


def test_spacing_sign_follows_the_later_phase():
    err = np.zeros(8)
    err[3] = 4e-12                          # phase 3 late: pair 2-3 long, pair 3-4 short
    _, rises = eight(errors=err)
    s = m.adjacent_spacing(rises, T, 3, t_from=T).mean(axis=1)
    assert s[2] == pytest.approx(4e-12, abs=0.02e-12)
    assert s[3] == pytest.approx(-4e-12, abs=0.02e-12)


def test_spacing_swapped_phases_fail():
    _, rises = eight()
    rises[2], rises[3] = rises[3], rises[2]
    with pytest.raises(m.MeasureError):
        m.adjacent_spacing(rises, T, 4, t_from=T)


def test_spacing_missing_or_garbled_input_fails():
    _, rises = eight()
    short = list(rises)
    short[5] = short[5][:2]
    with pytest.raises(m.MeasureError):
        m.adjacent_spacing(short, T, 4, t_from=T)
    bad = list(rises)
    bad[1] = bad[1].copy()
    bad[1][2] = np.nan
    with pytest.raises(m.MeasureError):
        m.adjacent_spacing(bad, T, 4, t_from=T)
    with pytest.raises(m.MeasureError):
        m.adjacent_spacing(rises, -T, 4, t_from=T)


def test_duty_glitch_and_flat_fail():
    t, v = clock(0.1e-9, 0.5)
    v = v.copy()
    i = np.searchsorted(t, 0.1e-9 + 0.2 * T)   # inside a high phase
    v[i:i + 8] = 0.0                            # a glitch: two falls in one cycle
    with pytest.raises(m.MeasureError):
        m.duty_cycles(t, v, VDD / 2)
    with pytest.raises(m.MeasureError):
        m.duty_cycles(t, np.full_like(t, 0.2), VDD / 2)
    with pytest.raises(m.MeasureError):
        m.duty_cycles(t[::-1], v, VDD / 2)


@pytest.mark.parametrize("worst", [1, 6])
def test_worst_spacing_picks_either_pair(worst):
    rng = np.random.default_rng(7)
    err = rng.normal(0.0, 0.5e-12, (50, 8))
    err[:, worst] = err[:, worst] * 3 + 1e-12     # sigma 1.5 ps, mean 1 ps
    stat, pair = m.worst_spacing(err)
    assert pair == worst
    want = abs(err[:, worst].mean()) + 3 * err[:, worst].std(ddof=1)
    assert stat == pytest.approx(want)


def test_worst_spacing_counts_negative_mean():
    err = np.zeros((50, 8))
    err[:, 4] = -3e-12 + np.linspace(-1e-13, 1e-13, 50)
    stat, pair = m.worst_spacing(err)
    assert pair == 4 and stat > 3e-12


@pytest.mark.parametrize("low,high", [(2, 5), (5, 2)])
def test_duty_bounds_both_orders(low, high):
    rng = np.random.default_rng(3)
    duty = 0.5 + rng.normal(0.0, 0.001, (50, 8))
    duty[:, low] -= 0.01
    duty[:, high] += 0.01
    lo, klo, hi, khi = m.duty_bounds(duty)
    assert (klo, khi) == (low, high)
    assert lo == pytest.approx(duty[:, low].mean() - 3 * duty[:, low].std(ddof=1))
    assert hi == pytest.approx(duty[:, high].mean() + 3 * duty[:, high].std(ddof=1))


def test_statistics_refuse_bad_input():
    with pytest.raises(m.MeasureError):
        m.worst_spacing(np.zeros((1, 8)))
    with pytest.raises(m.MeasureError):
        m.duty_bounds(np.full((50, 8), np.nan))
    with pytest.raises(m.MeasureError):
        m.duty_bounds(np.zeros(8))
