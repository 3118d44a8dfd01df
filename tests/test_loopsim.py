import math

import control
import numpy as np
import pytest

from model import loopplan
from model.loopsim import LoopParams, LoopSim, crossover, linear_ring, margins, open_loop, surface_ring


def params(**kw):
    i_p = 100e-6
    base = dict(vdd=0.7, n=8, ring=linear_ring(3.2e9, 0.35, 2.4e9, 0.8e9, 0.35),
                kvi=2.4e9, kvp=0.8e9, vpb=0.35, ii_up=i_p / 7, ii_dn=i_p / 7,
                ip_up=i_p, ip_dn=i_p, c_i=5e-12, r_p=5e3, c_p=0.4e-12,
                t_on=40e-12, t_div=100e-12)
    base.update(kw)
    return LoopParams(**base)


def sampled_response(p, e0, cycles):
    """Phase error after a start error e0, by the sampled loop's own recursion."""
    def h(t):
        return (p.kvi * p.i_int * t / p.c_i
                + p.kvp * p.i_prop * p.r_p * (1 - math.exp(-t / p.tau)))
    e = [e0]
    for n in range(1, cycles):
        e.append(e0 - sum(p.t_ref / p.n * h((n - m) * p.t_ref) * e[m] for m in range(n)))
    return np.array(e)


# LINEARISED LOOP

def test_proportional_crossover_matches_hand_formula():
    # integral path off, pole far out: f_c = K_vp I_p R_p / (2 pi N)
    p = params(ii_up=1e-15, ii_dn=1e-15, c_p=1e-16)
    f_c, pm = margins(p)
    hand = p.kvp * p.ip_up * p.r_p / (2 * math.pi * p.n)
    assert f_c == pytest.approx(hand, rel=0.03)
    assert 80 < pm < 95


def test_crossover_scales_with_pump_current_and_n():
    f1, _ = margins(params())
    f2, _ = margins(params(ip_up=200e-6, ip_dn=200e-6, ii_up=200e-6 / 7, ii_dn=200e-6 / 7))
    f3, _ = margins(params(n=16))
    assert 1.7 < f2 / f1 < 2.2
    assert 0.4 < f3 / f1 < 0.6


def test_integral_zero_costs_margin():
    _, pm_weak = margins(params(ii_up=100e-6 / 30, ii_dn=100e-6 / 30))
    _, pm_strong = margins(params(ii_up=100e-6 / 3, ii_dn=100e-6 / 3))
    assert pm_strong < pm_weak - 10


def test_crossover_of_a_continuous_second_order_loop():
    # L(s) = K (1 + s / w_z) / s^2 crosses unity at w_c with K = w_c^2 / sqrt(1 + (w_c / w_z)^2),
    # and its phase margin is atan(w_c / w_z)
    w_c, w_z = 2 * math.pi * 9.8e6, 2 * math.pi * 3.1e6
    k = w_c ** 2 / math.sqrt(1 + (w_c / w_z) ** 2)
    f_c, pm = crossover(control.tf([k / w_z, k], [1, 0, 0]), 1e4, 1e9)
    assert f_c == pytest.approx(w_c / (2 * math.pi), rel=1e-6)
    assert pm == pytest.approx(math.degrees(math.atan(w_c / w_z)), abs=1e-6)


def test_sampled_loop_against_its_continuous_limit():
    # with tau -> 0 the sampled loop's continuous limit is (a_int / s^2 + b_prop / s) / N;
    # sampling keeps f_c and costs about half a period of phase, w_c T / 2
    p = params(c_p=1e-18)
    a_int, b_prop = p.kvi * p.i_int / p.c_i, p.kvp * p.i_prop * p.r_p
    f_cont, pm_cont = crossover(control.tf([b_prop / p.n, a_int / p.n], [1, 0, 0]), 1e4, 1e9)
    f_c, pm = margins(p)
    lag = math.degrees(math.pi * f_cont * p.t_ref)
    assert f_c == pytest.approx(f_cont, rel=0.03)
    assert pm == pytest.approx(pm_cont - lag, abs=1.0)


def test_no_crossing_raises():
    with pytest.raises(ValueError):
        margins(params(ip_up=1e-12, ip_dn=1e-12, ii_up=1e-15, ii_dn=1e-15))


def test_open_loop_is_vectorised():
    f = np.array([1e6, 1e7])
    loop = open_loop(params(), f)
    assert loop.shape == (2,) and abs(loop[0]) > abs(loop[1])


# CYCLE BY CYCLE

def test_event_model_follows_the_sampled_recursion():
    p = params(t_on=0.0)
    sim = LoopSim(p, vint=0.35)
    sim.set_phase_error(30e-12, t_ref_next=p.t_ref)
    _, err = sim.phase_errors(np.arange(1, 31) * p.t_ref)
    assert np.allclose(err, sampled_response(p, 30e-12, 30), atol=0.3e-12)


def test_phase_error_sign_follows_frequency():
    p = params()
    fast = LoopSim(p, vint=0.36)        # ring above target: fdiv early
    fast.set_phase_error(0.0, t_ref_next=p.t_ref)
    _, err = fast.phase_errors(np.arange(1, 11) * p.t_ref)
    assert err[5] < -20e-12
    slow = LoopSim(p, vint=0.34)
    slow.set_phase_error(0.0, t_ref_next=p.t_ref)
    _, err = slow.phase_errors(np.arange(1, 11) * p.t_ref)
    assert err[5] > 20e-12


def test_locks_and_settles_from_a_frequency_error():
    p = params()
    sim = LoopSim(p, vint=0.36)
    sim.set_phase_error(0.0, t_ref_next=p.t_ref)
    _, err = sim.phase_errors(np.arange(1, 401) * p.t_ref)
    assert abs(err[-1]) < 0.5e-12
    assert sim.vint == pytest.approx(0.35, abs=1e-3)


def test_up_down_mismatch_gives_static_offset_of_right_sign():
    # up stronger than down: the loop settles with fdiv leading (negative error)
    p = params(ip_up=105e-6, ip_dn=95e-6, ii_up=105e-6 / 7, ii_dn=95e-6 / 7, t_on=40e-12)
    sim = LoopSim(p, vint=0.35)
    sim.set_phase_error(0.0, t_ref_next=p.t_ref)
    _, err = sim.phase_errors(np.arange(1, 801) * p.t_ref)
    assert -6e-12 < err[-1] < -2e-12


def test_standby_droop_and_stopped_divider():
    p = params(i_leak=1e-9)
    sim = LoopSim(p, vint=0.35)
    sim.ring_en = sim.run = sim.pfd_en = sim.cpi_en = sim.cpp_en = 0
    sim.iso = 1
    edges = sim.advance(10e-6, np.arange(1, 4001) * p.t_ref)
    assert edges == []
    assert sim.vint == pytest.approx(0.35 - 1e-9 * 10e-6 / 5e-12, abs=1e-6)


def test_restart_gives_first_edge_after_n_cycles_and_latency():
    p = params()
    sim = LoopSim(p, vint=0.35)
    sim.pfd_en = sim.cpi_en = sim.cpp_en = 0
    sim.start(1e-9)
    edges = sim.advance(10e-9)
    assert edges[0] == pytest.approx(1e-9 + 8 / 3.2e9 + 100e-12, rel=1e-6)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 2.5e-9), rel=1e-6)


def test_force_holds_vint():
    sim = LoopSim(params(), vint=0.2)
    sim.frc = 0.427
    sim.advance(5e-9, np.arange(1, 3) * 2.5e-9)
    assert sim.vint == 0.427


# TRIM LAW

def linear_counts(d):
    """Counts at vl, vm, vh of a ring linear in vint whose vm count is the target:
    the counted slope is d exactly."""
    k = loopplan.COUNT_CYCLES
    return k - d // 2, k, k - d // 2 + d


def test_trim_thresholds_fall_and_codes_step_once_each():
    th = loopplan.trim_thresholds()
    assert len(th) == 7 and all(a > b for a, b in zip(th, th[1:]))
    codes = [loopplan.trim_code(*linear_counts(d)) for d in range(th[-1] - 50, th[0] + 50)]
    assert codes[0] == 7 and codes[-1] == 0
    assert all(a >= b for a, b in zip(codes, codes[1:]))
    # a slope equal to a threshold is not below it
    assert loopplan.trim_code(*linear_counts(th[3])) == 3
    assert loopplan.trim_code(*linear_counts(th[3] - 1)) == 4


def test_slope_of_the_parabola_known_answer():
    # c(x) = c_m + a x + b x^2 through x = -1, 0, 1 with c_m = K - e: the slope
    # at x = e / a, on the vl..vh scale, is 2 (a + 2 b e / a)
    k = loopplan.COUNT_CYCLES
    a, b, e = 400, 30, 100
    counts = (k - e - a + b, k - e, k - e + a + b)
    assert loopplan.local_slope(*counts) == pytest.approx(2 * (a + 2 * b * e / a))     # 830
    th = loopplan.trim_thresholds()
    assert loopplan.trim_code(*counts) == sum(1 for x in th if 830 < x)
    # the curvature turned round moves the slope the other way
    flipped = (k - e - a - b, k - e, k - e + a - b)
    assert loopplan.local_slope(*flipped) == pytest.approx(2 * (a - 2 * b * e / a))    # 770


def test_trim_code_lands_near_target():
    for d in range(loopplan.trim_thresholds()[-1], loopplan.trim_thresholds()[0]):
        f_c = loopplan.crossover(d, loopplan.trim_code(*linear_counts(d)))
        assert abs(math.log(f_c / loopplan.F_C_TARGET)) <= math.log(loopplan.R_TRIM) / 2 + 0.01


def test_counts_and_counts_that_do_not_rise():
    assert loopplan.counts(3.2e9, 8) == 8192
    assert loopplan.counts(3.2e9, 8, cycles=256) == 256
    with pytest.raises(ValueError):
        loopplan.trim_code(8192, 8192, 8192)
    with pytest.raises(ValueError):
        loopplan.trim_code(8300, 8192, 8100)
    assert loopplan.local_slope(8300, 8192, 8100) is None


# THE RING'S SURFACE

def test_surface_slopes_are_its_derivatives():
    ring, slopes = surface_ring(3.2e9, 0.387, 0.35, 1.44e9, -6.0e9, 0.515e9, -0.89e9, -2.85e9)
    for vi, vp in ((0.387, 0.35), (0.40, 0.43), (0.36, 0.31)):
        h = 1e-6
        dvi = (ring(vi + h, vp) - ring(vi - h, vp)) / (2 * h)
        dvp = (ring(vi, vp + h) - ring(vi, vp - h)) / (2 * h)
        assert slopes(vi, vp) == pytest.approx((dvi, dvp), rel=1e-6)
    assert ring(0.387, 0.35) == 3.2e9


def test_flat_surface_runs_as_the_linear_ring():
    # a surface with no curvature is the linear ring: the event model gives the same edges
    lin = params(t_on=0.0)
    ring, slopes = surface_ring(3.2e9, 0.35, 0.35, lin.kvi, 0.0, lin.kvp, 0.0, 0.0)
    flat = lin.with_(ring=ring, ring_slopes=slopes)
    refs = [(k + 1) * lin.t_ref for k in range(60)]
    a = LoopSim(lin, vint=0.352, vprop=0.35).phase_errors(refs)[1]
    b = LoopSim(flat, vint=0.352, vprop=0.35).phase_errors(refs)[1]
    assert np.allclose(a, b, atol=1e-15, equal_nan=True)


def test_event_model_follows_a_bent_surface():
    # K_vp falling with vprop: the step response of the model on the surface differs from
    # the linear ring's, and its first cycles follow the surface's local slope
    lin = params(t_on=0.0)
    ring, slopes = surface_ring(3.2e9, 0.35, 0.35, lin.kvi, 0.0, lin.kvp, -4e9, 0.0)
    bent = lin.with_(ring=ring, ring_slopes=slopes)
    refs = [(k + 1) * lin.t_ref for k in range(80)]
    b = LoopSim(bent, vint=0.35, vprop=0.35)
    b.set_phase_error(100e-12, refs[0])
    a_sim = LoopSim(lin, vint=0.35, vprop=0.35)
    a_sim.set_phase_error(100e-12, refs[0])
    ea, eb = a_sim.phase_errors(refs)[1], b.phase_errors(refs)[1]
    assert np.nanmax(np.abs(ea - eb)) > 1e-12
    assert abs(eb[0] - ea[0]) < 1e-13


def test_pump_curve_interpolates_and_refuses_garbage():
    from model.loopsim import pump_over_vprop
    pump = pump_over_vprop([(0.39, 150e-6, 160e-6), (0.31, 170e-6, 158e-6), (0.35, 160e-6, 159e-6)])
    assert pump(0.37) == pytest.approx((155e-6, 159.5e-6))
    assert pump(0.50) == pytest.approx((150e-6, 160e-6))       # held past the last point
    with pytest.raises(ValueError):
        pump_over_vprop([(0.35, 160e-6, 159e-6)])
    with pytest.raises(ValueError):
        pump_over_vprop([(0.31, 170e-6, 158e-6), (0.35, -1e-6, 159e-6)])


def test_model_takes_the_pump_current_at_its_vprop():
    # a pump whose up current falls with vprop corrects less than the constant one
    lin = params(t_on=0.0)
    weak = lin.with_(prop_pump=lambda vprop: (lin.ip_up * (1 - 2.0 * (vprop - 0.35)), lin.ip_dn))
    refs = [(k + 1) * lin.t_ref for k in range(40)]
    a, b = LoopSim(lin, vint=0.35, vprop=0.35), LoopSim(weak, vint=0.35, vprop=0.35)
    a.set_phase_error(100e-12, refs[0])
    b.set_phase_error(100e-12, refs[0])
    ea, eb = a.phase_errors(refs)[1], b.phase_errors(refs)[1]
    assert abs(eb[0] - ea[0]) < 1e-13 and np.nanmax(np.abs(eb - ea)) > 1e-13


def test_pumps_output_range_slips_a_ring_that_cannot_reach():
    # f at vint = vprop = vdd is 2.0 + 0.84 + 0.28 = 3.12 GHz, under N f_ref =
    # 3.2 GHz: within the rails the loop slips cycles; with vprop unlimited it
    # held lock at vprop 0.1 V past vdd, as the logic bench's plant did (R34)
    refs = [(k + 1) * 2.5e-9 for k in range(3000)]
    ring = linear_ring(2.0e9, 0.35, 2.4e9, 0.8e9, 0.35)
    for out_range, slips in ((None, False), ((0.0, 0.7), True)):
        sim = LoopSim(params(ring=ring, out_range=out_range), vint=0.35, vprop=0.35)
        edges, top = [], 0.0
        for k in range(0, 3000, 100):
            edges += sim.advance(refs[k + 99], refs[k:k + 100])
            top = max(top, sim.vprop)
        late = sum(1 for e in edges if e > refs[1999])
        if slips:
            assert sim.vint == pytest.approx(0.7) and top <= 0.7 + 1e-12
            assert late <= 1000 - 20             # 2.5 % slow: about 25 cycles slipped
        else:
            assert late == 1000 and sim.vprop > 0.7
