"""Known-answer, ordering and garbled-input cases for the ring replay's
measurements (benches/ring_replay.py)."""

import numpy as np
import pytest

from tests.bench_module import load
from decks import loopdeck as ld
from model import measure

rr = load("ring_replay")
T_RING = 1 / 3.2e9
N = rr.N_DIV


def ring_edges(count=200, period=T_RING, t0=1e-9):
    return t0 + period * np.arange(count)


# DIVIDER LATENCY

def test_latency_known_answer():
    ph = ring_edges()
    fdiv = ph[7::N][:20] + 70e-12
    idx, lat = rr.clocking_edges(ph, fdiv)
    assert np.array_equal(idx, np.arange(7, 7 + N * 20, N))
    assert np.allclose(lat, 70e-12, atol=1e-16)           # not 35 or 140 ps, not T/2 + 70 ps


def test_latency_from_the_edge_that_clocked_it_not_the_next():
    ph = ring_edges()
    fdiv = ph[7::N][:20] + 0.9 * T_RING                  # long latency: still the edge before it
    _, lat = rr.clocking_edges(ph, fdiv)
    assert np.allclose(lat, 0.9 * T_RING, atol=1e-16)


@pytest.mark.parametrize("every", [N // 2, 2 * N])
def test_latency_refuses_another_count(every):
    ph = ring_edges(400)
    fdiv = ph[7::every][:20] + 70e-12
    with pytest.raises(measure.MeasureError):
        rr.clocking_edges(ph, fdiv)


@pytest.mark.parametrize("garble", ["nan", "backwards", "few", "before"])
def test_latency_garbled_fails(garble):
    ph = ring_edges()
    fdiv = ph[7::N][:20] + 70e-12
    if garble == "nan":
        fdiv[3] = np.nan
    elif garble == "backwards":
        ph[10], ph[11] = ph[11], ph[10]
    elif garble == "few":
        ph = ph[:5]
    else:
        fdiv = np.concatenate([[ph[0] - 10e-12], fdiv])
    with pytest.raises(measure.MeasureError):
        rr.clocking_edges(ph, fdiv)


def test_pairing_with_reference_edges():
    ref = 1.25e-9 + 2.5e-9 * np.arange(6)
    fdiv = ref[[0, 1, 3, 4]] + np.array([3e-12, -4e-12, 1e-12, 2e-12])
    got = rr.paired(ref, fdiv, np.array([10.0, 11.0, 13.0, 14.0]))
    assert np.array_equal(got[[0, 1, 3, 4]], [10.0, 11.0, 13.0, 14.0])
    assert np.isnan(got[2]) and np.isnan(got[5])


@pytest.mark.parametrize("first,second", [(3e-12, -4e-12), (-4e-12, 3e-12)])
def test_latency_window_picks_the_furthest_in_either_order(first, second):
    lat = np.full(60, 70e-12)
    lat[25] += first
    lat[33] += second
    st = rr.window_stats(lat, 20, 59, pre=16)
    assert st["settled"] == pytest.approx(70e-12, abs=1e-18)
    assert st["peak"] == pytest.approx(-4e-12, abs=1e-18)
    assert st["peak_cycle"] == (6 if first < 0 else 14)
    assert st["low"] == pytest.approx(66e-12, abs=1e-18)
    assert st["high"] == pytest.approx(73e-12, abs=1e-18)


def test_latency_window_garbled_fails():
    lat = np.full(60, 70e-12)
    lat[30] = np.nan
    with pytest.raises(measure.MeasureError):
        rr.window_stats(lat, 20, 59, pre=16)
    with pytest.raises(measure.MeasureError):
        rr.window_stats(lat[:40], 20, 59, pre=16)


# THE RING AGAINST ITS SURFACE

def linear(f0=3.2e9, kvi=1.6e9, kvp=0.5e9, vi0=0.34, vp0=0.37):
    return lambda vint, vprop: f0 + kvi * (vint - vi0) + kvp * (vprop - vp0)


def test_surface_edges_constant_known_answer():
    t = np.linspace(0, 20e-9, 401)
    ring = linear()
    e = rr.surface_edges(t, np.full(t.size, 0.34), np.full(t.size, 0.37), ring, 1e-9, 10)
    assert np.allclose(e, 1e-9 + np.arange(1, 11) / 3.2e9, atol=1e-16)


def test_surface_edges_follow_a_ramp_of_vprop():
    # f = f0 + a t, phase f0 t + a t^2 / 2: edges where it reaches 1, 2, ...
    t = np.linspace(0, 10e-9, 20001)
    kvp, slope = 0.5e9, 10e6                             # 10 mV/ns
    ring = linear(kvp=kvp)
    e = rr.surface_edges(t, np.full(t.size, 0.34), 0.37 + slope * t, ring, 0.0, 30)
    a = kvp * slope
    k = np.arange(1, 31)
    exact = (-3.2e9 + np.sqrt(3.2e9 ** 2 + 2 * a * k)) / a
    assert np.allclose(e, exact, atol=1e-15)
    assert e[-1] < 30 / 3.2e9 - 1e-12                   # faster with vprop rising, not slower


def test_surface_edges_refuse_an_edge_outside_or_a_short_trace():
    t = np.linspace(0, 2e-9, 101)
    v = np.full(t.size, 0.34)
    with pytest.raises(measure.MeasureError):
        rr.surface_edges(t, v, v, linear(), 3e-9, 2)
    with pytest.raises(measure.MeasureError):
        rr.surface_edges(t, v, v, linear(), 0.0, 100)
    with pytest.raises(measure.MeasureError):
        rr.surface_edges(t, v, v, lambda a, b: -1.0 + 0 * a, 0.0, 2)


def test_ring_residual_takes_out_the_offset_and_keeps_the_bump():
    # a ring 300 ppm slow throughout whose surface steps up 1 % after edge 200,
    # and a lag growing to 2 ps after it
    slow = 300e-6
    m = np.arange(400)
    f = np.where(m < 200, 3.2e9, 3.232e9)
    bump = np.where(m >= 200, 2e-12 * (1 - np.exp(-(m - 200) / 30.0)), 0.0)
    edges = 1e-9 + m / 3.2e9 * (1 + slow)                  # only the order matters below
    cycles = m * (1 + slow) + bump * f                      # the surface ahead by the ring's lag
    raw, dyn, ppm = rr.ring_residual(edges, cycles, f, edges[200])
    assert ppm == pytest.approx(300, rel=1e-9)              # slow is positive
    assert np.allclose(dyn, bump, atol=1e-18)               # the surface's step taken out exactly
    assert raw[-1] == pytest.approx(bump[-1] + slow * 399 / 3.232e9, rel=1e-9)


def test_surface_phase_known_answer():
    t = np.linspace(0, 20e-9, 401)
    v = np.full(t.size, 0.34)
    edges = 2e-9 + np.array([0.0, 1.0, 2.5]) / 3.2e9
    c, f = rr.surface_phase(t, v, np.full(t.size, 0.37), linear(), edges)
    assert np.allclose(c, [0.0, 1.0, 2.5], atol=1e-9) and np.allclose(f, 3.2e9)
    with pytest.raises(measure.MeasureError):
        rr.surface_phase(t, v, v, linear(), np.array([2e-9, 30e-9]))


def test_ring_residual_refuses_unequal_counts_and_no_edges_before_the_step():
    e = ring_edges(50)
    c = np.arange(50.0)
    f = np.full(50, 3.2e9)
    with pytest.raises(measure.MeasureError):
        rr.ring_residual(e, c[:-1], f, e[20])
    with pytest.raises(measure.MeasureError):
        rr.ring_residual(e, c, f, e[1])
    with pytest.raises(measure.MeasureError):
        rr.ring_residual(e, c, -f, e[20])


@pytest.mark.parametrize("da,db,tau", [(-50e6, -30e6, 40e-12), (30e6, 20e6, -25e-12)])
def test_plant_fit_known_answer(da, db, tau):
    # inputs that move as a step does: vint ramps, vprop jumps and decays, with pulses
    t = np.linspace(0, 60e-9, 30001)
    t_step = 10e-9
    after = np.maximum(t - t_step, 0)
    vint = 0.34 + 0.02 * (1 - np.exp(-after / 15e-9))
    vprop = 0.37 + 0.05 * np.exp(-after / 8e-9) * (t > t_step) + 0.01 * np.sin(2 * np.pi * t / 2.5e-9) ** 8
    kvp, d0 = 0.54e9, 20e3
    dvp = np.gradient(vprop, t)
    dev = d0 + da * (vint - 0.34) + db * (vprop - np.mean(vprop[t < t_step])) - kvp * tau * dvp
    lead_t = -np.concatenate([[0.0], np.cumsum(0.5 * (dev[1:] + dev[:-1]) * np.diff(t))])
    edges = np.linspace(1e-9, 59e-9, 2000)
    lead = np.interp(edges, t, lead_t)
    fit = rr.plant_fit(edges, lead, t, vint, vprop, t_step)
    assert fit["a"] == pytest.approx(da, rel=0.02)
    assert fit["b"] == pytest.approx(db, rel=0.02)
    assert fit["c"] / kvp == pytest.approx(tau, rel=0.05)
    assert fit["rms"] < 1e-4


def test_plant_fit_refuses_still_inputs_and_short_series():
    t = np.linspace(0, 60e-9, 3001)
    still = np.full(t.size, 0.34)
    edges = np.linspace(1e-9, 59e-9, 200)
    with pytest.raises(measure.MeasureError):
        rr.plant_fit(edges, np.zeros(200), t, still, still, 10e-9)
    with pytest.raises(measure.MeasureError):
        rr.plant_fit(edges[:5], np.zeros(5), t, still, still + t * 1e6, 10e-9)


def test_disturbance_at_the_clocking_edges_from_the_settled_mean():
    edges = ring_edges(N * 40)
    values = np.zeros(edges.size)
    values[N * 20:] = 3e-12
    clocks = edges[7::N][:40]
    d = rr.step_disturbance(values, clocks, edges, pre=16)
    assert d.size == 24
    assert np.allclose(d[:4], 0.0) and np.allclose(d[4:], 3e-12)    # cycle 20, the 5th after the pre


# THE STATIC TABLE

SPAN = (0.32, 0.38, 0.20, 0.50)


def test_static_points_grid_vint_outermost():
    pts = rr.static_points(SPAN, (3, 4))
    assert pts[0] == (0.32, 0.20) and pts[3] == (0.32, 0.50) and pts[4] == (0.35, 0.20) and pts[-1] == (0.38, 0.50)


def test_static_inputs_hold_each_point():
    pts = rr.static_points(SPAN, (2, 2))
    (ti, vi), (tp, vp), starts = rr.static_inputs(pts, 1e-9, hold=2e-9)
    assert np.allclose(starts, 1e-9 + 2e-9 * np.arange(4))
    for k, (a, b) in enumerate(pts):
        mid = starts[k] + 1e-9
        assert np.interp(mid, ti, vi) == pytest.approx(a) and np.interp(mid, tp, vp) == pytest.approx(b)
    assert np.all(np.diff(ti) > 0) and ti[-1] == pytest.approx(starts[-1] + 2e-9)


def test_static_frequencies_known_answer_and_short_segment():
    starts = np.array([0.0, 3.5e-9])
    edges = np.concatenate([0.2e-9 + np.arange(11) / 3.2e9, 3.7e-9 + np.arange(11) / 3.1e9])
    f = rr.static_frequencies(edges, starts, hold=3.5e-9, settle=1e-9)
    assert np.allclose(f, [3.2e9, 3.1e9], rtol=1e-12)
    with pytest.raises(measure.MeasureError):
        rr.static_frequencies(edges[:14], starts, hold=3.5e-9, settle=1e-9)


def test_static_frequencies_take_an_even_count_of_alternating_periods():
    periods = np.tile([312.4e-12, 312.6e-12], 6)[:11]              # 11 periods, mean of pairs 312.5 ps
    edges = np.concatenate([[0.2e-9], 0.2e-9 + np.cumsum(periods)])
    f = rr.static_frequencies(edges, np.array([0.0]), hold=3.5e-9, settle=0.1e-9)
    assert f[0] == pytest.approx(1 / 312.5e-12, rel=1e-9)


def test_static_ring_through_the_table_and_its_slopes():
    pts = rr.static_points(SPAN, rr.STATIC_LEVELS)
    true = lambda x, y: 3.2e9 + 1.6e9 * (x - 0.34) + 0.5e9 * (y - 0.37) - 2e9 * (x - 0.34) * (y - 0.37) \
        - 3e9 * (y - 0.37) ** 3   # noqa: E731
    f = [true(x, y) for x, y in pts]
    ring, slopes, rms = rr.static_ring(pts, f)
    assert rms < 1e-12
    assert float(ring(0.3411, 0.3333)) == pytest.approx(true(0.3411, 0.3333), rel=1e-9)
    kvi, kvp = slopes(0.34, 0.40)
    assert kvi == pytest.approx(1.6e9 - 2e9 * 0.03, rel=1e-6)
    assert kvp == pytest.approx(0.5e9 - 9e9 * 0.03 ** 2, rel=1e-6)     # not the x slope, not twice


def test_static_ring_refuses_a_table_that_is_no_grid():
    pts = rr.static_points(SPAN, rr.STATIC_LEVELS)
    f = np.full(len(pts), 3.2e9)
    with pytest.raises(measure.MeasureError):
        rr.static_ring(pts[:-1], f[:-1])
    with pytest.raises(measure.MeasureError):
        rr.static_ring(pts[::-1], f)
    f[5] = np.nan
    with pytest.raises(measure.MeasureError):
        rr.static_ring(pts, f)


def test_pulse_inputs_kick_and_decay():
    t, vi, vp, starts = rr.pulse_inputs(0.34, 0.37, kicks=(0.0, 0.05), t_start=1e-9, segment=10e-9)
    assert np.allclose(vi, 0.34) and np.allclose(starts, [1e-9, 11e-9])
    assert np.allclose(vp[t < 11e-9], 0.37)
    k = np.argmin(np.abs(t - (11e-9 + rr.PULSE_RISE)))
    assert vp[k] == pytest.approx(0.37 + 0.05, abs=1e-3)                # the first kick's top, not half or twice
    k = np.argmin(np.abs(t - (11e-9 + rr.PULSE_RISE + rr.PULSE_TAU)))
    assert vp[k] == pytest.approx(0.37 + 0.05 / np.e, abs=1e-3)         # one decay later


def test_pulse_figures_known_answer():
    t, vi, vp, starts = rr.pulse_inputs(0.34, 0.37, kicks=(0.0, 0.05), t_start=1e-9, segment=25e-9)
    ring = linear()
    # a ring 100 ppm fast on the surface: its phase integrated on the same inputs
    f = ring(vi, vp) * (1 + 100e-6)
    cycles = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    edges = np.interp(np.arange(1, int(cycles[-1])), cycles, t)
    rows = rr.pulse_figures(edges, t, vi, vp, {"surface": ring}, starts)
    assert [r["surface"] for r in rows] == pytest.approx([100, 100], abs=2)
    assert rows[1]["vprop_mean"] > 0.37 + 0.05 * rr.PULSE_TAU / ld.T_REF * 0.8
    with pytest.raises(measure.MeasureError):
        rr.pulse_figures(edges[:5], t, vi, vp, {"surface": ring}, starts)


def test_params_from_the_logs_lines():
    text = "\n".join([
        "pumps at N 8's vint 0.3598 V, code 4: integral up 24.619 dn 24.634 uA, proportional up 252.025 dn 258.664 uA",
        "pump mismatch over the window at codes [0, 4, 7]: integral 1.486 %, proportional 6.345 %; vpb 0.3674 V",
        "proportional pump at N 8's code 4 over vprop: 0.3274 V up 255.86 dn 255.18 uA, 0.3674 V up 252.03 dn 258.66 uA",
        "PFD offset -4.00 ps: up 36.90 ps, dn 40.84 ps", "PFD offset +0.01 ps: up 37.95 ps, dn 37.66 ps",
        "PFD offset +4.01 ps: up 40.89 ps, dn 35.69 ps",
        "restart N 8, band 15, vint 0.3397 V: first fdiv edge +5.5 ps, t_div 71.5 ps, ring start"])
    ring = linear()
    p = rr.params_from_log(text, dict(c_i=5e-12, r_p=5e3, c_p=0.4e-12), dict(r=0.8, c=0.8), ring,
                           lambda a, b: (1.6e9, 0.5e9), 4, 0.735, 0.34)
    assert (p.ii_up, p.ip_dn) == pytest.approx((24.619e-6, 258.664e-6))
    assert (p.c_i, p.r_p, p.c_p) == pytest.approx((4e-12, 4e3, 0.32e-12))
    assert p.t_on == pytest.approx((36.90 + 37.66 + 35.69) / 3 * 1e-12)
    assert p.t_div == pytest.approx(71.5e-12) and p.vpb == pytest.approx(0.3674)
    assert p.prop_pump(0.3274) == pytest.approx((255.86e-6, 255.18e-6))
    with pytest.raises(rr.ReplayError):
        rr.params_from_log(text, dict(c_i=5e-12, r_p=5e3, c_p=0.4e-12), dict(r=0.8, c=0.8), ring,
                           lambda a, b: (1.6e9, 0.5e9), 3, 0.735, 0.34)


# THE LOOP AROUND A DISTURBANCE

def test_loop_response_known_answer():
    unit = 0.8 ** np.arange(10)
    d = np.zeros(10)
    d[3:] = 2e-12                                       # the feedback edge 2 ps late from cycle 4
    c = rr.loop_response(d, unit)
    assert np.allclose(c[:3], 0.0)
    assert np.allclose(c[3:], 2e-12 * unit[:7])


def test_loop_response_adds_steps_of_both_signs():
    unit = 0.5 ** np.arange(6)
    d = np.array([1.0, 1.0, 0.0, 0.0, 0.0, 0.0]) * 1e-12
    c = rr.loop_response(d, unit)
    assert np.allclose(c, 1e-12 * np.array([1, 0.5, 0.25 - 1, 0.125 - 0.5, 0.0625 - 0.25, 0.03125 - 0.125]))


def test_unit_response_from_the_phase_step_and_its_sign():
    phi = -50e-12 * 0.9 ** np.arange(100)
    u = rr.unit_response(phi)
    assert u[0] == pytest.approx(1.0) and u[10] == pytest.approx(0.9 ** 10)
    with pytest.raises(measure.MeasureError):
        rr.unit_response(-phi)                          # a step of the other sign
    with pytest.raises(measure.MeasureError):
        rr.unit_response(2 * phi)                       # twice the step


def test_loop_response_garbled_fails():
    with pytest.raises(measure.MeasureError):
        rr.loop_response(np.zeros(5), np.ones(3))
    with pytest.raises(measure.MeasureError):
        rr.loop_response(np.array([0, np.nan]), np.ones(3))


# THE REPLAY

def test_pwl_points_keep_the_corners_within_tolerance():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.4 + 0.01 * np.abs(((t / 1e-9) % 2) - 1)       # a triangle, corners every ns
    pt, pv, err = rr.pwl_points(t, v, 1e-6)
    assert err <= 1e-6
    assert pt.size < 20
    for corner in (0, 1e-9, 2e-9, 3e-9, 4e-9):
        assert np.min(np.abs(pt - corner)) < 2e-12


def test_pwl_points_follow_a_curve():
    t = np.linspace(0, 1e-9, 2001)
    v = 0.37 + 0.05 * np.exp(-t / 0.3e-9)
    pt, pv, err = rr.pwl_points(t, v, 20e-6)
    assert err <= 20e-6
    assert np.max(np.abs(np.interp(t, pt, pv) - v)) <= 20e-6
    assert 5 < pt.size < 200


@pytest.mark.parametrize("garble", ["nan", "backwards", "tol"])
def test_pwl_points_garbled_fails(garble):
    t = np.linspace(0, 1e-9, 11)
    v = np.full(11, 0.3)
    tol = 1e-6
    if garble == "nan":
        v[4] = np.nan
    elif garble == "backwards":
        t[5] = t[3]
    else:
        tol = 0.0
    with pytest.raises(measure.MeasureError):
        rr.pwl_points(t, v, tol)


def test_replay_compare_known_answer():
    run = ring_edges(100)
    drift = 1e-14 * np.arange(100)
    replay = np.concatenate([[run[0] - 5e-10], run + 7e-12 + drift])
    diff, move = rr.compare_replay(run, replay, run[10], run[60])
    assert move == pytest.approx(7e-12 + drift[10], abs=1e-18)
    assert np.allclose(diff, drift[10:61] - drift[10], atol=1e-18)


def test_replay_compare_takes_a_steady_offset_of_a_cycle():
    run = ring_edges(400)
    replay = run[0] + (run - run[0]) * (1 - 0.005)           # 0.5 % fast: two cycles over the window
    diff, move = rr.compare_replay(run, replay, run[0], run[-1])
    assert diff[-1] == pytest.approx(-0.005 * (run[-1] - run[0]), rel=1e-9)


def test_replay_compare_refuses_a_slip_or_a_short_replay():
    run = ring_edges(100)
    slipped = run.copy()
    slipped[40:] += 0.6 * T_RING
    with pytest.raises(measure.MeasureError):
        rr.compare_replay(run, slipped, run[10], run[60])
    with pytest.raises(measure.MeasureError):
        rr.compare_replay(run, run[:30], run[10], run[60])


def test_replay_plan_puts_the_origin_whole_ring_periods_before_the_edge():
    t = np.linspace(1e-9, 12e-9, 2201)
    w = {"time": t, "vint": np.full(t.size, 0.34), "vprop": np.full(t.size, 0.37)}
    t_first = 10e-9
    t0, cycles = rr.replay_plan(w, linear(), t_first, preroll=4e-9, origin=-113e-12)
    assert cycles % N == 0 and cycles == N * int(4e-9 * 3.2e9 // N)
    t_origin = t0 + rr.EN_START + ld.T_SRC_EDGE / 2 + rr.EN_DELAY - 113e-12
    assert (t_first - t_origin) * 3.2e9 == pytest.approx(cycles, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        rr.replay_plan(w, linear(), 2e-9, preroll=4e-9)


FACTS = dict(corner="ff_hot", band=15, code=4, vdd=0.735, t_max=5e-12, t_stop=1e-6)


def test_replay_deck_drives_the_pll_blocks_at_the_runs_band_and_step():
    t = np.array([0.0, 1e-9])
    text = rr.replay_deck(FACTS, "h.spice", "c.spice", 1e-9, (t, np.array([0.34, 0.35])),
                          (t, np.array([0.37, 0.36])), 0.4e-9)
    assert "Xout vint vprop ring_en b4 b3 b2 b1 b0 ph0" in text and " phase_out" in text
    assert "Xdiv dck nc3 a1 a0 run fdiv vddpll 0 divider" in text
    assert ".tran 5.0000e-12 1.0000000e-09 0 5.0000e-12" in text
    assert "klu pivrel=0.1" in text and "set num_threads=1" in text
    # band 15 = 01111: b4 low, b0..b3 high (their inverters' inputs the other way)
    assert "Vb4_in b4_in 0 0.735" in text and "Vb0_in b0_in 0 0\n" in text
    # ring_en and run rise together after 0.4 ns, through INVx1s
    for name in ("ring_en", "run"):
        assert f"V{name}_in {name}_in 0 PWL(0.0000000e+00 0.735 4.0000000e-10 0.735 4.2000000e-10 0)" in text
        assert f"N{name}n {name} {name}_in 0 0 nmos_rvt l=20n nfin=3" in text
    for word in ("trim0", "bias_en", "pfd_en"):
        assert f"V{word}_in" not in text


LOG = """\
model: [   96.2 s] restart N 8, band 15, vint 0.3397 V: first fdiv edge +5.5 ps from its ref edge, second +2.1 ps, ring 3.2045 GHz, t_div 71.5 ps, ring start -62.4 ps and controls +50.6 ps from the wake's ref edge
model: [   96.2 s] view span from the model's run of the deck from vpb: vint 0.3235 to 0.3824 V, vprop 0.1922 to 0.5060 V (margins 15 and 40 mV)
{points}
model: [  155.4 s] view: f {f0:.4f} GHz at vint 0.3397 V, vprop 0.3675 V; K_vi 1.600 GHz/V (-6.00 GHz/V2, +10.0 GHz/V3), K_vp 0.540 GHz/V (-0.60 GHz/V2, -3.0 GHz/V3), cross -2.70 GHz/V2; largest misfit 0.000 % over 20 points; latency -41.5 ps
"""


def log_text(shift=0.0, drop=None):
    ring = rr.loopsim.surface_ring(3.2e9, 0.3397, 0.3675, 1.6e9, -6e9, 0.54e9, -0.6e9, -2.7e9,
                                   ki3=10e9, kp3=-3e9)[0]
    lines = []
    for vi in np.linspace(0.3235, 0.3824, 4):
        for vp in np.linspace(0.1922, 0.5060, 5):
            lines.append(f"model: [  155.4 s] ring band 15 vint {vi:.4f} V vprop {vp:.4f} V: "
                         f"{ring(vi, vp) / 1e9 * (1 + shift):.4f} GHz")
    if drop is not None:
        del lines[drop:]
    return LOG.format(points="\n".join(lines), f0=3.2)


def test_view_from_log_known_answer():
    v = rr.view_from_log(log_text())
    assert v["points"] == 20
    assert v["t_div"] == pytest.approx(71.5e-12) and v["lat"] == pytest.approx(-41.5e-12)
    assert v["start_delay"] - v["ctrl_delay"] == pytest.approx(-113.0e-12)
    ring = rr.surface(v)
    assert ring(0.3397, 0.3675) == pytest.approx(3.2e9, rel=5e-5)      # from 4-digit GHz
    # K_vp 0.54 GHz/V over 100 mV less its cube's 2 (3 GHz/V3) (50 mV)^3
    assert ring(0.3397, 0.4175) - ring(0.3397, 0.3175) == pytest.approx(53.25e6, rel=2e-3)


@pytest.mark.parametrize("garble", ["shifted", "few", "no view", "no restart"])
def test_view_from_log_garbled_fails(garble):
    text = {"shifted": lambda: log_text(shift=1e-3), "few": lambda: log_text(drop=8),
            "no view": lambda: log_text().replace("] view: f", "] viev: f"),
            "no restart": lambda: log_text().replace("restart N 8", "restart N 9")}[garble]()
    with pytest.raises(rr.ReplayError):
        rr.view_from_log(text)


DECK = """* hokku-clock loop deck: whole transistor pll at ff_hot, N = 8, band 15, trim 4, from vh (decks/loopdeck.py)
.include h.spice
Vddpll vddpll 0 0.735
.tran 5.0000e-12 1.7375624e-06 0 5.0000e-12
"""


def test_deck_facts_known_answer_and_garbled():
    f = rr.deck_facts(DECK)
    assert f == dict(corner="ff_hot", band=15, code=4, vdd=0.735, t_max=5e-12, t_stop=1.7375624e-6)
    with pytest.raises(rr.ReplayError):
        rr.deck_facts(DECK.replace("N = 8", "N = 10"))
    with pytest.raises(rr.ReplayError):
        rr.deck_facts(DECK.replace(".tran", "*.tran"))


# THE WHOLE ANALYSIS ON A RUN WITH KNOWN DISTURBANCES

VDD = 0.735
F0 = 3.2e9
VIEW = dict(fit=dict(f0=F0, ki1=1.6e9, ki2=0.0, ki3=0.0, kp1=0.54e9, kp2=0.0, kp3=0.0, kx=0.0),
            vi0=0.3397, vp0=0.3675, lat=-41.5e-12, t_div=71.5e-12, start_delay=-62.4e-12,
            ctrl_delay=50.6e-12)
SLOW_PPM = 200.0


def pulses(rises, highs, grid_end, ramp=10e-12):
    pts = [(0.0, 0.0)]
    for r, h in zip(rises, highs):
        pts += [(r - ramp, 0.0), (r + ramp, VDD), (r + h - ramp, VDD), (r + h + ramp, 0.0)]
    pts.append((grid_end, 0.0))
    return np.array(pts)


def synthetic_run(tmp_path, ring_bump=3e-12, div_step=2e-12, phase_bump=-1e-12):
    """A locked run on the deck's schedule whose ring follows a linear surface
    SLOW_PPM slow, with a lag of ring_bump growing after the frequency step
    (phase_bump after the phase step) and the divider's latency div_step
    longer from ten cycles after the frequency step; its step csvs carry
    exactly the loop's response to those on top of the model's."""
    ideal, _ = ld.ref_edges_ideal()
    ref = ideal + 8e-12
    t_phase, t_freq = ref[ld.K_PHASE], ref[ld.K_FREQ]
    t_end = ideal[-1] + ld.T_REF / 2
    grid = np.arange(0.0, t_end, 20e-12)
    ramp = lambda t0, tau: 1 - np.exp(-np.maximum(grid - t0, 0) / tau)   # noqa: E731
    vint = 0.3397 + 0.02 * ramp(t_freq, 5e-9) - 0.001 * ramp(t_phase, 30e-9) * (grid < t_freq - 60e-9)
    vprop = 0.3675 + 0.004 * ramp(t_freq, 1e-9) * np.exp(-np.maximum(grid - t_freq, 0) / 20e-9) \
        - 0.003 * ramp(t_phase, 1e-9) * np.exp(-np.maximum(grid - t_phase, 0) / 10e-9)
    f = rr.surface(VIEW)(vint, vprop)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(grid))]) * (1 - SLOW_PPM * 1e-6)
    offset = np.interp(ref[1] - 70e-12, grid, phase) - 7
    k = np.arange(int(phase[-1] - offset) - 1)
    base = np.interp(k + offset, phase, grid)

    def lag(t):
        return ring_bump * (1 - np.exp(-np.maximum(t - t_freq - 0.1e-9, 0) / 20e-9)) + \
            phase_bump * np.where((t > t_phase + 0.1e-9) & (t < t_freq - 60e-9),
                                  np.sin(np.pi * (t - t_phase - 0.1e-9) / (t_freq - 60e-9 - t_phase)), 0.0)
    ph = base + lag(base)
    clocks = ph[7::N]
    lat = 70e-12 + np.where(clocks > ref[ld.K_FREQ + 10] - 1e-9, div_step, 0.0)
    fdiv = clocks + lat
    fdiv = fdiv[fdiv > ref[ld.K_WAKE] + 1.5e-9]
    waves = {"ref": pulses(ref, np.full(ref.size, ld.T_REF / 2), t_end),
             "fdiv": pulses(fdiv, np.full(fdiv.size, ld.T_REF / 2), t_end),
             "ph0": pulses(ph[:-1], np.diff(ph) / 2, t_end)}
    t = np.unique(np.concatenate([grid] + [w[:, 0] for w in waves.values()]))
    w = {"time": t, "vint": np.interp(t, grid, vint), "vprop": np.interp(t, grid, vprop),
         "idd": np.zeros(t.size)}
    w.update({name: np.interp(t, p[:, 0], p[:, 1]) for name, p in waves.items()})

    unit = 0.96 ** np.arange(ld.STEP_CYCLES)
    cyc = np.arange(1, ld.STEP_CYCLES + 1)
    model = {"phase": -50e-12 * unit, "freq": 120e-12 * (cyc / 20.0) * np.exp(1 - cyc / 20.0)}
    for name, (k_step, k_last) in rr.WINDOWS.items():
        at = paired_clocks(ref, fdiv, clocks, k_step)
        dist = lag(at) + np.where(at > ref[ld.K_FREQ + 10] - 1e-9, div_step, 0.0)
        phi_t = model[name] + rr.loop_response(dist, unit)
        np.savetxt(tmp_path / f"{name}_step.csv",
                   np.column_stack([cyc, ref[k_step:k_step + ld.STEP_CYCLES], phi_t, model[name]]),
                   delimiter=",", header="cycle,t_ref_s,phi_transistor_s,phi_model_s", comments="")
    return w


def paired_clocks(ref, fdiv, clocks, k_step):
    lat = fdiv - clocks[-fdiv.size:]
    return rr.paired(ref, fdiv, fdiv - lat)[k_step:k_step + ld.STEP_CYCLES]


class Quiet:
    def __init__(self, path):
        self.file = open(path, "w")
        self.lines = []

    def __call__(self, text):
        self.lines.append(text)


def test_analysis_finds_the_rings_lag_and_the_dividers_step(tmp_path):
    w = synthetic_run(tmp_path)
    figs = rr.analyse(tmp_path, w, dict(vdd=VDD), VIEW, Quiet(tmp_path / "log"))
    assert figs["lat_settle_low_ps"] == pytest.approx(70.0, abs=0.01)
    assert figs["lat_freq_settled_ps"] == pytest.approx(70.0, abs=0.01)
    assert figs["lat_freq_peak_ps"] == pytest.approx(2.0, abs=0.01)           # longer, not shorter
    assert figs["lat_phase_peak_ps"] == pytest.approx(0.0, abs=0.01)
    assert figs["ring_freq_offset_ppm"] == pytest.approx(SLOW_PPM, rel=0.01)
    grown = 3.0 * (1 - np.exp(-(ld.STEP_CYCLES - 1) * ld.T_REF / 1.01 / 20e-9))
    assert figs["ring_freq_peak_ps"] == pytest.approx(grown, abs=0.05)        # lags: positive
    assert figs["ring_phase_peak_ps"] == pytest.approx(-1.0, abs=0.05)
    assert figs["freq_step_err_pct"] > 1.5
    assert figs["freq_step_with_ring_pct"] < figs["freq_step_err_pct"]
    assert figs["freq_step_with_divider_pct"] < figs["freq_step_err_pct"]
    assert figs["freq_step_with_both_pct"] < 0.3
    assert figs["phase_step_with_ring_pct"] < 0.3 < figs["phase_step_err_pct"]


def test_analysis_sees_a_ring_that_leads_as_negative(tmp_path):
    w = synthetic_run(tmp_path, ring_bump=-3e-12, div_step=-2e-12)
    figs = rr.analyse(tmp_path, w, dict(vdd=VDD), VIEW, Quiet(tmp_path / "log"))
    assert figs["ring_freq_peak_ps"] < -2.5
    assert figs["lat_freq_peak_ps"] == pytest.approx(-2.0, abs=0.01)
    assert figs["freq_step_with_both_pct"] < 0.3


def test_analysis_refuses_step_csvs_of_another_run(tmp_path):
    w = synthetic_run(tmp_path)
    a = np.loadtxt(tmp_path / "freq_step.csv", delimiter=",", skiprows=1)
    a[:, 1] += 1e-12
    np.savetxt(tmp_path / "freq_step.csv", a, delimiter=",", header="cycle,t_ref_s,phi_transistor_s,phi_model_s",
               comments="")
    with pytest.raises(rr.ReplayError):
        rr.analyse(tmp_path, w, dict(vdd=VDD), VIEW, Quiet(tmp_path / "log"))


def test_analysis_moves_the_model_by_the_tables_difference(tmp_path):
    w = synthetic_run(tmp_path)
    cubic, table = {}, {}
    for name in rr.WINDOWS:
        _, _, phi_t, phi_m = np.loadtxt(tmp_path / f"{name}_step.csv", delimiter=",", skiprows=1).T
        cubic[name] = 0.9 * phi_m                           # the rebuilt model need not be the bench's
        table[name] = cubic[name] + (phi_t - phi_m)         # the table's difference is the whole gap
    figs = rr.analyse(tmp_path, w, dict(vdd=VDD), VIEW, Quiet(tmp_path / "log"),
                      models={"cubic": cubic, "table": table})
    assert figs["freq_step_on_table_pct"] < 1e-9 < figs["freq_step_err_pct"]
    table = {name: cubic[name] - 0.1 * cubic[name] for name in rr.WINDOWS}
    figs = rr.analyse(tmp_path, w, dict(vdd=VDD), VIEW, Quiet(tmp_path / "log"),
                      models={"cubic": cubic, "table": table})
    assert figs["freq_step_on_table_pct"] > figs["freq_step_err_pct"]
