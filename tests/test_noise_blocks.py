"""The blocks' noise: the spectra's fits (model/noise_blocks.py) and the runs' readers (decks/block_noise.py)."""
import math
from pathlib import Path

import numpy as np
import pytest

from decks import block_noise as bn
from decks.common import BlockError
from model import noise_blocks as nb

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
F = np.logspace(4, 9, 201)


# SPECTRA

def test_read_spectrum_squares_the_density():
    f, s = bn.read_spectrum(CASES / "noise_spectrum_good.dat", 1e4, 1e7)
    assert f == pytest.approx([1e4, 1e5, 1e6, 1e7])
    assert s == pytest.approx([16e-18, 9e-18, 4e-18, 1e-18])


@pytest.mark.parametrize("case", ["short", "nan", "negative", "garbled"])
def test_read_spectrum_bad_files_raise(case):
    with pytest.raises(BlockError):
        bn.read_spectrum(CASES / f"noise_spectrum_{case}.dat", 1e4, 1e7)


def test_read_spectrum_missing_file_and_other_grid_raise():
    with pytest.raises(BlockError):
        bn.read_spectrum(CASES / "noise_spectrum_none.dat", 1e4, 1e7)
    with pytest.raises(BlockError):
        bn.read_spectrum(CASES / "noise_spectrum_good.dat", 1e4, 1e9)


def test_fit_known_answer():
    a, b, over = nb.fit_white_flicker(F, 3e-22 + 2e-17 / F)
    assert a == pytest.approx(3e-22, rel=1e-6)
    assert b == pytest.approx(2e-17, rel=1e-6)
    assert over == pytest.approx(1.0, rel=1e-6)
    a, b, _ = nb.fit_white_flicker(F, 6e-22 + 1e-17 / F)      # each part twice or half
    assert (a, b) == (pytest.approx(6e-22, rel=1e-6), pytest.approx(1e-17, rel=1e-6))


def test_fit_pure_parts():
    assert nb.fit_white_flicker(F, np.full_like(F, 5e-16))[:2] == (pytest.approx(5e-16), pytest.approx(0, abs=1e-30))
    a, b, _ = nb.fit_white_flicker(F, 4e-11 / F)
    assert a == pytest.approx(0, abs=1e-30) and b == pytest.approx(4e-11, rel=1e-6)


def test_fit_stays_above_a_resonance_and_ignores_the_band_above():
    base = 3e-23 + 4e-19 / F
    peak = base * (1 + 50 / (1 + (8 * (F / 2e7 - 2e7 / F)) ** 2))
    a, b, over = nb.fit_white_flicker(F, peak)
    assert np.all(a + b / F[F <= nb.FIT_STOP] >= peak[F <= nb.FIT_STOP] * (1 - 1e-6))
    assert over > 10
    spike = base.copy()
    spike[F > 5e8] *= 1e3
    assert nb.fit_white_flicker(F, spike)[:2] == pytest.approx(nb.fit_white_flicker(F, base)[:2], rel=1e-6)


def test_fit_garbled_raises():
    for s in (np.where(F > 1e6, np.nan, 1e-22), np.where(F > 1e6, -1e-22, 1e-22), np.zeros_like(F)):
        with pytest.raises(nb.SpectrumError):
            nb.fit_white_flicker(F, s)
    with pytest.raises(nb.SpectrumError):
        nb.fit_white_flicker(F[:5], np.ones(4))


def test_integral_known_answers():
    f = np.logspace(3, 13, 101)
    fc = 1e8
    lorentz = 1 / (1 + (f / fc) ** 2)
    exact = fc * (math.atan(f[-1] / fc) - math.atan(f[0] / fc))
    assert nb.integrate_loglog(f, lorentz) == pytest.approx(exact, rel=0.01)
    assert nb.integrate_loglog(f, 1 / f) == pytest.approx(math.log(1e10), rel=1e-9)
    assert nb.integrate_loglog(f, np.full_like(f, 2.0)) == pytest.approx(2 * (f[-1] - f[0]), rel=1e-9)


def test_band_must_end():
    f = np.logspace(5, 13, 41)
    assert nb.band_variance(f, 1 / (1 + (f / 1e9) ** 2)) == pytest.approx(math.pi / 2 * 1e9, rel=0.02)
    with pytest.raises(nb.SpectrumError):
        nb.band_variance(f, 1 / (1 + (f / 1e12) ** 2))


def test_filter_reference():
    kt4r = 4 * nb.K_BOLTZMANN * 300.15 * 5e3
    pole = 1 / (2 * math.pi * 5e3 * 0.4e-12)
    assert nb.filter_reference([1.0, pole], 5e3, 0.4e-12, 27.0) == pytest.approx([kt4r, kt4r / 2], rel=1e-6)


def test_interpolated_spectrum():
    f = np.array([1e4, 1e5, 1e6])
    psd = nb.interpolated(f, np.array([1e-20, 1e-21, 4e-21]))
    assert psd([1e4, 1e6]) == pytest.approx([1e-20, 4e-21])
    assert psd(math.sqrt(1e4 * 1e5)) == pytest.approx(math.sqrt(1e-20 * 1e-21))
    with pytest.raises(nb.SpectrumError):
        psd(2e6)


# EDGES

def inverter_sweep(v_trip, vdd=0.7, gain=8.0):
    v = np.linspace(0, vdd, 701)
    return v, np.clip(v_trip - gain * (v - v_trip), 0, vdd)


def test_trip_point_known_answer():
    assert bn.trip_point(*inverter_sweep(0.31)) == pytest.approx(0.31, abs=1e-4)
    assert bn.trip_point(*inverter_sweep(0.39)) == pytest.approx(0.39, abs=1e-4)


def test_trip_point_needs_one_inverting_crossing():
    v = np.linspace(0, 0.7, 71)
    with pytest.raises(BlockError):
        bn.trip_point(v, v + 0.01)                                      # never crosses
    with pytest.raises(BlockError):
        bn.trip_point(v, 0.35 + 0.3 * np.sin(40 * v))                     # crosses many times
    with pytest.raises(BlockError):
        bn.trip_point(v, np.where(v > 0.3, np.nan, 0.7))


def test_edge_slew_picks_the_asked_edge():
    # rise at 50 V/ns from 1 ns, fall at 100 V/ns from 2 ns
    t = np.arange(0, 3e-9, 0.5e-12)
    v = np.clip(50e9 * (t - 1e-9), 0, 0.7) - np.clip(100e9 * (t - 2e-9), 0, 0.7)
    assert bn.edge_slew(t, v, 0.35, "rise") == pytest.approx(50e9, rel=1e-6)
    assert bn.edge_slew(t, v, 0.35, "fall") == pytest.approx(100e9, rel=1e-6)
    with pytest.raises(BlockError):
        bn.edge_slew(t, v, 0.8, "rise")


def test_timing_psd_integrates_to_the_variance():
    sigma, t_ref = 100e-15, 2.5e-9
    psd = nb.timing_psd(sigma, t_ref)
    assert psd == pytest.approx(5e-35)
    assert psd * 0.5 / t_ref == pytest.approx(sigma ** 2)
    assert nb.timing_psd(2 * sigma, t_ref) == pytest.approx(4 * psd)
    for bad in (math.nan, -1e-15):
        with pytest.raises(nb.SpectrumError):
            nb.timing_psd(bad, t_ref)


# DECK TEXT

def static_log(dn="0.35 0.35 0.35 1e-5 1e-5 -1.4e-5 -1.6e-4", on="0.35 0.35 0.35 1e-5 1e-5 1e-7 -4e-6",
               off="0.35 0.35 0.35 1e-5 1e-5 0 0"):
    return f"noise-op dn {dn}\nnoise-op on {on}\nnoise-op off {off}\n"


def test_parse_static_log():
    # dn alone gives the dn current (out of the held node, so negative); both on
    # give up - dn: up is 14.1 uA on the integral side, 156 uA on the proportional
    ops = bn.parse_static_log(static_log())
    assert ops["on"]["int_dn"] == pytest.approx(1.4e-5)
    assert ops["on"]["int_up"] == pytest.approx(1.41e-5)
    assert ops["on"]["prop_dn"] == pytest.approx(1.6e-4)
    assert ops["on"]["prop_up"] == pytest.approx(1.56e-4)
    assert ops["off"]["int_net"] == 0.0
    # the states are not swapped: with dn and on exchanged, dn comes out negative
    swapped = bn.parse_static_log(static_log(dn="0.35 0.35 0.35 1e-5 1e-5 1e-7 -4e-6",
                                             on="0.35 0.35 0.35 1e-5 1e-5 -1.4e-5 -1.6e-4"))
    assert swapped["on"]["int_dn"] < 0


@pytest.mark.parametrize("text", [
    "noise-op on 0.35 0.35 0.35 1e-5 1e-5 1e-7 -4e-6\nnoise-op off 0.35 0.35 0.35 1e-5 1e-5 0 0\n",
    static_log(on="0.35 0.35 0.35 1e-5 nan 1e-7 -4e-6"),
    static_log(on="0.35 0.35 0.35 1e-5 1e-5 1e-7"),
    static_log() + "noise-op on 0.35 0.35 0.35 1e-5 1e-5 1e-7 -4e-6\n",
    static_log(on="0.35 0.35 0.35 1e-5 1e-5 1e-7 &ip_net"),
])
def test_parse_static_log_bad(text):
    with pytest.raises(BlockError):
        bn.parse_static_log(text)


def test_plot_names():
    good = "noise-plot a Noise Spectral Density Curves\nnoise-plot b Noise Spectral Density Curves\n"
    bn.check_plot_names(good, ["a", "b"])
    with pytest.raises(BlockError):
        bn.check_plot_names(good, ["a", "b", "c"])
    with pytest.raises(BlockError):
        bn.check_plot_names("noise-plot a Integrated Noise\n", ["a"])


def test_stages_from_the_netlists():
    pfd = (ROOT / "analog" / "pfd.sp").read_text()
    counters = (ROOT / "analog" / "counters.sp").read_text()
    lines, ports = bn.stage_subckt(pfd, "pfd", "ckrb", "s")
    assert set(ports) == {"ref", "en", "ckrb", "ckr", "vdd", "vss"}
    names = {ln.split()[0] for ln in lines[1:-1]}
    assert {"Ngr_p1", "Ngr_p2", "Ngr_n1", "Ngr_n2", "Nir_p", "Nir_n"} <= names
    assert not any(n.startswith("Ngf") for n in names)
    lines, ports = bn.stage_subckt(counters, "counters", "fdiv", "g")
    assert ports == ["c1n", "fdiv", "vdd", "vss"]
    assert sorted(ln.split()[0] for ln in lines if ln.startswith("N")) == ["Nobn", "Nobp"]


def test_stage_that_is_not_a_gate_raises():
    text = ".subckt cell a y vdd vss\nNx y a vss vss nmos_rvt l=20n nfin=2\n.ends cell\n"
    with pytest.raises(BlockError):
        bn.stage_subckt(text, "cell", "y", "s")
    with pytest.raises(BlockError):
        bn.stage_subckt(text, "other", "y", "s")


def test_envelope_never_below_the_spectrum_on_a_sharp_peak():
    f = np.logspace(4, 9, 201)
    s = 1e-23 + 1e-17 / f + 3e-21 / (1 + ((f - 1.9e7) / 1e6) ** 2)
    a, b, _ = nb.fit_white_flicker(f, s)
    keep = f <= nb.FIT_STOP * (1 + 1e-9)
    assert np.all(a + b / f[keep] >= s[keep])


# HOLD LOOP PEAK (R21)

def floor_with_bumps(bumps, a=4e-23, b=2e-18):
    """A white and flicker floor times 1 + h exp(-(ln(f/f0)/0.15)^2) for each
    (f0, h): far from every bump it is the floor itself."""
    g = np.ones_like(F)
    for f0, h in bumps:
        g = g + h * np.exp(-(np.log(F / f0) / 0.15) ** 2)
    return (a + b / F) * g


def test_peak_over_floor_known_answer():
    f0 = F[np.argmin(np.abs(F - 20e6))]
    db, f_pk = nb.peak_over_floor(F, floor_with_bumps([(f0, 1.0)]))
    assert db == pytest.approx(10 * math.log10(2.0), abs=0.02)
    assert f_pk == pytest.approx(f0)
    db4, _ = nb.peak_over_floor(F, floor_with_bumps([(f0, 3.0)]))        # twice the height in dB
    assert db4 == pytest.approx(2 * db, abs=0.05)


def test_peak_over_floor_of_a_falling_spectrum_is_not_above_zero():
    s = (4e-23 + 2e-18 / F) / (1 + (F / 30e6) ** 2)
    db, _ = nb.peak_over_floor(F, s)
    assert db <= 1e-6


def test_peak_over_floor_takes_the_higher_bump_in_either_order():
    lo = F[np.argmin(np.abs(F - 10e6))]
    hi = F[np.argmin(np.abs(F - 100e6))]
    for (fa, ha), (fb, hb) in [((lo, 1.0), (hi, 3.0)), ((lo, 3.0), (hi, 1.0))]:
        db, f_pk = nb.peak_over_floor(F, floor_with_bumps([(fa, ha), (fb, hb)]))
        assert db == pytest.approx(10 * math.log10(4.0), abs=0.05)
        assert f_pk == pytest.approx(fa if ha > hb else fb)


def test_worst_peak_in_either_order():
    assert nb.worst_peak({"vl": (0.9, 15e6), "vh": (1.3, 17e6)}) == ("vh", 1.3, 17e6)
    assert nb.worst_peak({"vl": (1.3, 15e6), "vh": (0.9, 17e6)}) == ("vl", 1.3, 15e6)
    with pytest.raises(nb.SpectrumError):
        nb.worst_peak({})


def test_peak_over_floor_garbled_raises():
    s = floor_with_bumps([(20e6, 1.0)])
    with pytest.raises(nb.SpectrumError):
        nb.peak_over_floor(F[F > 2e6], s[F > 2e6])                  # no floor below 1 MHz
    with pytest.raises(nb.SpectrumError):
        nb.peak_over_floor(F[F <= 1e6], s[F <= 1e6])                # nothing above it
    with pytest.raises(nb.SpectrumError):
        nb.peak_over_floor(F, np.where(F > 50e6, np.nan, s))
    with pytest.raises(nb.SpectrumError):
        nb.peak_over_floor(F, -s)
    with pytest.raises(nb.SpectrumError):
        nb.peak_over_floor(F[::-1], s)
