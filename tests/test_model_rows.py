"""Row arithmetic of the model bench (model/rows.py)."""
import numpy as np
import pytest

from model import rows


def test_relock_count_known_answer():
    before = 2e-12
    err = before + np.array([40, 20, -9, 6, 4.9, -4.9, 1, 0, 0, 0]) * 1e-12
    # cycle 4 (6 ps off) is the last outside: relock at cycle 5
    assert rows.relock_count(err, before) == 5


def test_relock_count_is_relative_to_before():
    err = np.full(10, 20e-12)
    assert rows.relock_count(err, 20e-12) == 1
    assert rows.relock_count(err, 0.0) is None          # settled, but 20 ps from where it was


def test_relock_count_slip_and_unsettled_end():
    err = np.array([30, np.nan, 10, 0, 0, 0]) * 1e-12
    assert rows.relock_count(err, 0.0) == 4
    assert rows.relock_count(np.array([0, 0, 6]) * 1e-12, 0.0) is None
    with pytest.raises(rows.RowError):
        rows.relock_count(np.array([]), 0.0)


def test_headroom_pct():
    vdd = 0.7
    assert rows.headroom_pct(0.35, vdd) == pytest.approx(50.0)
    assert rows.headroom_pct(0.26, vdd) == pytest.approx(20.0)
    assert rows.headroom_pct(0.44, vdd) == pytest.approx(20.0)     # the nearer edge, either side
    assert rows.headroom_pct(0.53, vdd) == pytest.approx(-10.0)


def test_ring_curve_and_lock_vint():
    table = dict(vint=[0.2, 0.275, 0.35, 0.425, 0.5], f=[2.8e9, 2.95e9, 3.1e9, 3.25e9, 3.4e9],
                 vprop0=0.35, kvp=0.6e9)
    curve, slope = rows.ring_curve(table)
    assert float(slope(0.35)) == pytest.approx(2e9, rel=1e-6)
    v = rows.lock_vint(curve, 3.2e9, 0.1, 0.6)
    assert v == pytest.approx(0.35 + 0.1e9 / 2e9, abs=1e-3)
    with pytest.raises(rows.RowError):
        rows.lock_vint(curve, 4.0e9, 0.1, 0.6)


def test_lock_vint_on_a_compressed_top():
    # band 23 at tt with doubled wire loads (make margins, 2026-12-22): the
    # extrapolated curve bends back below 3.2 GHz past 0.5 V
    table = dict(vint=[0.2, 0.273, 0.35, 0.427, 0.5], f=[2.7082e9, 2.8783e9, 3.0674e9, 3.1760e9, 3.2304e9],
                 vprop0=0.35, kvp=0.6e9)
    curve, _ = rows.ring_curve(table)
    v = rows.lock_vint(curve, 3.2e9, 0.1, 0.6)
    assert 0.427 < v < 0.5
    assert float(curve(v)) == pytest.approx(3.2e9, rel=1e-6)


def test_ring_curve_garbled_fails():
    with pytest.raises(rows.RowError):
        rows.ring_curve(dict(vint=[0.2, 0.35, 0.5], f=[3e9, 2.9e9, 3.1e9]))
    with pytest.raises(rows.RowError):
        rows.ring_curve(dict(vint=[0.2, 0.35], f=[3e9, 3.1e9, 3.2e9]))


def test_per_n_interpolates():
    assert rows.per_n({6: 10.0, 8: 20.0, 10: 60.0}, 9) == pytest.approx(40.0)
    assert rows.per_n({6: 10.0, 8: 20.0}, 8) == 20.0


# A whole block dict of made-up but tt-like figures

from model import calib, loopplan  # noqa: E402
from model.loopsim import margins  # noqa: E402

VDD = 0.7


def made_up_blocks(kvi=2.0e9, kvp=0.7e9, ip=100e-6, ii=15e-6, stage="model", chord=0.5e9):
    """Block figures of a made-up ring: linear in vint, K_vp at the lock points
    `kvp`, and a table chord at vm `chord` that the rows must not take (R12)."""
    bands = {6: 18, 7: 22, 8: 24, 9: 27, 10: 28}
    vints = [0.2, 0.273, 0.35, 0.427, 0.5]
    cal, ring, by_code, lock = {}, {}, {}, {}
    for n, band in bands.items():
        f_mid = n * loopplan.F_REF
        ring[band] = dict(vint=vints, f=[f_mid + kvi * (v - 0.35) for v in vints], vprop0=0.35, kvp=chord)
        cal[n] = calib.Calibration(n=n, band=band, code=3, count_lo=7600, count_mid=8100, count_hi=8600,
                                   v_target=0.35, f_lo=f_mid - kvi * 0.077, f_mid=f_mid,
                                   f_hi=f_mid + kvi * 0.077, kvi=kvi)
        lock[n] = dict(band=band, v_lock=0.35, vprop0=0.35, kvi=kvi, kvp=kvp)
        by_code[n] = {c: (ii, ii, ip, ip) for c in range(8)}
    restart = {n: dict(offset=20e-12, t_div=70e-12, ctrl_delay=68e-12, start_delay=-30e-12) for n in (6, 8, 10)}
    return dict(corner="tt", vdd=VDD, temp=27.0, r_spread=1.0, c_spread=1.0, wire_scale=1.0, stage=stage,
                design=dict(c_i=5e-12, r_p=5e3, c_p=0.4e-12), cal=cal, ring=ring, lock=lock,
                pumps=dict(levels=dict(vpb=0.35, vl=0.273, vm=0.35, vh=0.427), by_code=by_code,
                           prop_curve={n: [(0.35 + dv, ip * (1 - 0.3 * dv), ip * (1 + 0.1 * dv))
                                           for dv in (-0.04, 0.0, 0.04, 0.08)] for n in cal},
                           ii_mismatch_pct=0.4, ip_mismatch_pct=2.3),
                pfd=dict(t_on=80e-12, dead_zone=0.0, gain=1.0), restart=restart,
                droop=[dict(level=v, droop=1e-4, i_leak=0.05e-9) for v in (0.2, 0.35, 0.5)],
                span=dict(f_top=5.5e9, f_slow=1.0e9, fast={6: 1e-4, 10: 2e-4}, slow={6: 3e-5, 10: 1e-5},
                          div_span_err=2e-4),
                drift={110.0: {6: 0.38, 8: 0.42, 10: 0.43}},
                ring_noise=dict(f0=3.2e9, thermal_core=1e-13, flicker_core=1e-8, thermal_shared=1e-14,
                                flicker_shared=1e-8),
                block_noise=dict(cp_int=(2e-23, 0.0), cp_prop=(5e-22, 1e-16), bias_vpb=(1e-15, 3e-11),
                                 pfd=1.3e-34, hold_peak_db_vl=0.9, hold_peak_db_vh=1.3,
                                 hold_peak_mhz_vl=15.0, hold_peak_mhz_vh=16.8))


def test_proportional_bandwidth_known_answer():
    # integral path and C_p negligible: f_c = K_vp I_p R_p / (2 pi N), with K_vp
    # at the lock point, not the table's chord at vm
    blocks = made_up_blocks(ii=1e-9)
    blocks["design"]["c_p"] = 1e-18
    p, _ = rows.loop_params(blocks, 8)
    f_c, _ = margins(p)
    assert f_c == pytest.approx(0.7e9 * 100e-6 * 5e3 / (2 * np.pi * 8), rel=0.03)


def test_resistor_spread_is_ratiometric():
    # R_p up by 1.2 takes the pump currents down by 1.2: the proportional gain stays
    blocks = made_up_blocks()
    p1, _ = rows.loop_params(blocks, 8, r=1.0, c_i=1.0, c_p=1.0)
    p2, _ = rows.loop_params(blocks, 8, r=1.2, c_i=1.0, c_p=1.0)
    assert p2.r_p == pytest.approx(1.2 * p1.r_p)
    assert p2.ip_up * p2.r_p == pytest.approx(p1.ip_up * p1.r_p)
    assert p2.ii_up == pytest.approx(p1.ii_up / 1.2)


def test_figures_of_a_whole_block_dict():
    figs = rows.figures(made_up_blocks(), log=lambda s: None)
    assert 5 < figs["bw_min_mhz"] <= figs["bw_max_mhz"] < 20
    assert figs["pm_min_deg"] > 40
    assert 1 <= figs["relock_cycles"] <= 100
    assert figs["relock_cycles"] == max(figs[f"relock_cycles_n{n}"] for n in (6, 8, 10))
    assert figs["drift_hold_pct"] == pytest.approx(rows.headroom_pct(0.43, VDD))
    assert figs["div_span_err"] == pytest.approx(2e-4)
    assert figs["gp_measured"] == pytest.approx(100e-6 * 5e3 / VDD)
    assert (figs["cpi_hold_peak_db_vl"], figs["cpi_hold_peak_db_vh"]) == (0.9, 1.3)
    assert (figs["cpi_hold_peak_mhz_vl"], figs["cpi_hold_peak_mhz_vh"]) == (15.0, 16.8)
    parts = [v for k, v in figs.items() if k.startswith("jitter_") and k.endswith("_fs") and "ref_floor" not in k]
    assert figs["jitter_ps"] == pytest.approx(1e-3 * np.sqrt(np.sum(np.square(parts))), rel=1e-6)


def test_later_restart_takes_longer():
    quick = made_up_blocks()
    slow = made_up_blocks()
    for n in (6, 8, 10):
        slow["restart"][n]["t_div"] += 60e-12
    assert rows.relock(slow, 8)["cycles"] > rows.relock(quick, 8)["cycles"]
    assert rows.relock(slow, 8)["first"] == pytest.approx(rows.relock(quick, 8)["first"] + 60e-12, abs=2e-12)


def test_garbled_block_figure_fails():
    blocks = made_up_blocks()
    blocks["pumps"]["by_code"][8][3] = (np.nan, 15e-6, 100e-6, 100e-6)
    with pytest.raises((rows.RowError, ValueError)):
        rows.figures(blocks, log=lambda s: None)
    blocks = made_up_blocks()
    del blocks["restart"][10]
    with pytest.raises(KeyError):
        rows.figures(blocks, log=lambda s: None)
