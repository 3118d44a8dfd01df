import math

import numpy as np
import pytest

from model import noise
from model.loopsim import LoopParams, linear_ring, open_loop


def params(**kw):
    i_p = 100e-6
    base = dict(vdd=0.7, n=8, ring=linear_ring(3.2e9, 0.35, 2.4e9, 0.8e9, 0.35),
                kvi=2.4e9, kvp=0.8e9, vpb=0.35, ii_up=i_p / 10, ii_dn=i_p / 10,
                ip_up=i_p, ip_dn=i_p, c_i=5e-12, r_p=5e3, c_p=0.4e-12,
                t_on=40e-12, t_div=100e-12)
    base.update(kw)
    return LoopParams(**base)


F = np.array([1e5, 1e6, 1e7, 1e8])


# TRANSFERS

def test_paths_add_up_to_the_open_loop():
    p = params()
    l_int, l_prop = noise.path_gains(p, F)
    assert np.allclose(l_int + l_prop, open_loop(p, F), rtol=1e-12)


def test_reference_passes_and_ring_is_suppressed_in_band():
    p = params()
    assert noise.transfer(p, "input", 1e5) == pytest.approx(1.0, rel=0.01)
    assert noise.transfer(p, "vco", 1e5) < 1e-4
    assert noise.transfer(p, "vco", 1.9e8) > 0.3


def test_integral_pump_current_refers_through_its_own_current():
    # far below the bandwidth the integral path carries the loop: t = i T / I_i
    p = params()
    assert math.sqrt(noise.transfer(p, "int", 1e4)) == pytest.approx(p.t_ref / p.i_int, rel=0.01)
    # and not through the proportional pump's (ten times larger) current
    assert math.sqrt(noise.transfer(p, "int", 1e4)) > 5 * p.t_ref / p.i_prop


def test_proportional_input_voltage_in_an_open_loop():
    # loop gains made negligible: t = (K_vp / f0) v / (2 pi f)
    p = params(ii_up=1e-18, ii_dn=1e-18, ip_up=1e-18, ip_dn=1e-18)
    f = 1e7
    hand = (p.kvp / (p.n * p.f_ref)) / (2 * math.pi * f)
    assert math.sqrt(noise.transfer(p, "vprop", f)) == pytest.approx(hand, rel=1e-6)


def test_unknown_entry_fails():
    with pytest.raises(noise.NoiseError):
        noise.transfer(params(), "vint", F)


# SOURCES AND INTEGRATION

def test_flat_spectrum_integrates_to_known_rms():
    f = noise.grid()
    s = np.full_like(f, 1e-26)
    hand = math.sqrt(1e-26 * (noise.F_HI - noise.F_LO))
    assert noise.integrated(f, s) == pytest.approx(hand, rel=1e-9)
    assert noise.integrated(f, 4 * s) == pytest.approx(2 * hand, rel=1e-9)


def test_one_over_f_squared_integrates_to_known_rms():
    f = noise.grid(points=20000)
    a = 1e-12
    hand = math.sqrt(a * (1 / noise.F_LO - 1 / noise.F_HI))
    assert noise.integrated(f, a / f ** 2) == pytest.approx(hand, rel=1e-3)


def test_gated_pump_scales_white_by_duty_and_flicker_by_its_square():
    psd = noise.gated_pump(4e-24, 2e-18, 0.1, "pump")
    assert psd(1e6) == pytest.approx(4e-25 + 2e-20 / 1e6)
    assert psd(1e4) == pytest.approx(4e-25 + 2e-20 / 1e4)


@pytest.mark.parametrize("white, flicker", [(float("nan"), 0.0), (-1e-24, 0.0), (1e-24, -1e-18),
                                            (None, 0.0)])
def test_garbled_levels_fail(white, flicker):
    with pytest.raises(noise.NoiseError):
        noise.white_flicker(white, flicker, "bad")


def test_duty_outside_the_cycle_fails():
    with pytest.raises(noise.NoiseError):
        noise.gated_pump(1e-24, 0.0, 1.5, "pump")


def test_falling_frequencies_fail():
    with pytest.raises(noise.NoiseError):
        noise.integrated(np.array([2e6, 1e6]), np.array([1.0, 1.0]))


def test_filter_noise_is_4ktr_below_its_corner():
    p = params()
    kt4r = 4 * noise.K_BOLTZMANN * 300.15 * p.r_p
    assert noise.filter_psd(p, 27.0)(1e3) == pytest.approx(kt4r, rel=1e-6)
    corner = 1 / (2 * math.pi * p.tau)
    assert noise.filter_psd(p, 27.0)(corner) == pytest.approx(kt4r / 2, rel=1e-6)


# BUDGET

def ring_data(a=1e-12, b=0.0):
    return dict(thermal_core=a, thermal_shared=0.0, flicker_core=b, flicker_shared=0.0)


def quiet_blocks():
    return dict(cp_int=(0.0, 0.0), cp_prop=(0.0, 0.0), bias_vpb=(0.0, 0.0), pfd=0.0)


def test_budget_total_is_the_rms_sum_of_the_parts():
    p = params()
    blocks = dict(cp_int=(1e-23, 0.0), cp_prop=(1e-22, 0.0), bias_vpb=(1e-16, 0.0), pfd=1e-26)
    b = noise.budget(p, noise.sources(p, ring_data(1e-12, 1e-8), blocks, 27.0))
    rss = math.sqrt(sum(j ** 2 for j in b["jitter"].values()))
    assert b["total"] == pytest.approx(rss, rel=1e-9)
    assert b["jitter"]["ring core thermal"] > 0 and b["jitter"]["pfd"] > 0


def test_ring_noise_is_cut_by_the_loop():
    p = params()
    b = noise.budget(p, noise.sources(p, ring_data(1e-12), quiet_blocks(), 27.0))
    f = b["f"]
    open_rms = noise.integrated(f, 1e-12 / f ** 2)
    assert b["jitter"]["ring core thermal"] < 0.5 * open_rms


def test_ring_without_its_parts_fails():
    p = params()
    with pytest.raises(KeyError):
        noise.sources(p, dict(thermal_core=1e-12), quiet_blocks(), 27.0)


def test_phase_noise_of_known_timing_noise():
    p = params()
    # S_t such that S_phi = 2e-10 rad^2/Hz, so L = -100 dBc/Hz
    s_t = 2e-10 / (2 * math.pi * p.n * p.f_ref) ** 2
    assert noise.phase_noise_dbc(p, s_t) == pytest.approx(-100.0, abs=1e-9)


def test_figure_of_merit_known_answer():
    assert noise.figure_of_merit(1e-12, 1e-3) == pytest.approx(-240.0)
    assert noise.figure_of_merit(2e-12, 1e-3) == pytest.approx(-240.0 + 20 * math.log10(2))
    with pytest.raises(noise.NoiseError):
        noise.figure_of_merit(0.0, 1e-3)


def test_record_gives_back_the_same_budget():
    p = params()
    blocks = dict(cp_int=(1e-23, 1e-17), cp_prop=(1e-22, 0.0), bias_vpb=(1e-16, 1e-11), pfd=1e-26)
    ring = ring_data(1e-12, 1e-8)
    direct = noise.budget(p, noise.sources(p, ring, blocks, 27.0))
    again = noise.budget(*noise.from_record(noise.record(p, ring, blocks, 27.0, "tt")))
    assert again["total"] == pytest.approx(direct["total"], rel=1e-12)


def test_spectrum_interpolates_in_log_log():
    psd = noise.spectrum({"f": [1e4, 1e6, 1e8], "s": [1e-20, 1e-22, 1e-22]}, "pump")
    assert psd(1e5) == pytest.approx(1e-21, rel=1e-9)
    assert psd(1e3) == pytest.approx(1e-20)          # held flat past the ends
    assert psd(1e9) == pytest.approx(1e-22)


def test_gated_spectrum_counts_floor_by_duty_and_excess_by_its_square():
    table = {"f": [1e4, 1e6, 1e7, 2e7, 4e7, 2e8, 1e9], "s": [1e-22, 1e-22, 1e-22, 1e-20, 1e-22, 1e-22, 1e-22]}
    psd = noise.gated_spectrum(table, 0.1, "cp_int")
    assert psd(1e6) == pytest.approx(1e-23, rel=1e-9)
    assert psd(2e7) == pytest.approx(1e-23 + 0.01 * (1e-20 - 1e-22), rel=1e-9)


@pytest.mark.parametrize("table", [{"f": [1e6], "s": [1e-22]}, {"f": [1e6, 1e5], "s": [1e-22, 1e-22]},
                                   {"f": [1e5, 1e6], "s": [1e-22, float("nan")]},
                                   {"f": [1e5, 1e6], "s": [1e-22, -1e-22]}, {"s": [1e-22, 1e-22]}])
def test_garbled_spectra_fail(table):
    with pytest.raises(noise.NoiseError):
        noise.spectrum(table, "bad")


def test_gated_spectrum_without_a_high_point_fails():
    with pytest.raises(noise.NoiseError):
        noise.gated_spectrum({"f": [1e4, 1e6], "s": [1e-22, 1e-22]}, 0.1, "cp_int")


def test_record_keeps_spectra():
    p = params()
    table = {"f": [1e4, 1e6, 1e8, 1e9], "s": [1e-21, 1e-22, 1e-22, 1e-22]}
    blocks = dict(cp_int=table, cp_prop=(1e-22, 0.0), bias_vpb=table, pfd=1e-26)
    ring = ring_data(1e-12, 1e-8)
    direct = noise.budget(p, noise.sources(p, ring, blocks, 27.0))
    again = noise.budget(*noise.from_record(noise.record(p, ring, blocks, 27.0, "tt")))
    assert again["total"] == pytest.approx(direct["total"], rel=1e-12)


def test_loop_power_reads_each_corner_and_refuses_a_garbled_line(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("model: power 2.8 mW\npower_mw = 2.824\n")
    (tmp_path / "ss_hot").mkdir()
    (tmp_path / "ss_hot" / "command.log").write_text("lock_ns = 375\n")
    assert noise.loop_power(tmp_path, ["tt", "ss_hot", "ff_cold"]) == {"tt": 2.824}
    (tmp_path / "tt" / "command.log").write_text("power_mw = 2.8 mW\n")
    with pytest.raises(noise.NoiseError):
        noise.loop_power(tmp_path, ["tt"])


def test_table_gives_the_figure_of_merit_where_a_power_is_known():
    p = params()
    blocks = dict(cp_int=(1e-23, 1e-17), cp_prop=(1e-22, 0.0), bias_vpb=(1e-16, 1e-11), pfd=1e-26)
    rec = noise.record(p, ring_data(1e-12, 1e-8), blocks, 27.0, "tt")
    sigma = noise.budget(*noise.from_record(rec))["total"]
    text = noise.table([rec, dict(rec, corner="ss_hot")], {"tt": 2.0})
    row = next(ln for ln in text.splitlines() if ln.startswith("| figure of merit"))
    assert row.split("|")[2].strip() == f"{noise.figure_of_merit(sigma, 2e-3):.1f}"
    assert row.split("|")[3].strip() == "no figure"
