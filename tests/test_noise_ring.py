"""Known-answer, sign and garbled-input cases for the ring's noise (model/noise_ring.py, decks/ring_noise.py)."""
import math
from pathlib import Path

import numpy as np
import pytest

from decks import common
from decks import ring_noise as rn
from model import noise_ring as nr

CASES = Path(__file__).parent / "cases"
T = 1 / 3.2e9


# EDGES

def sine(t_end, dt, level=0.35, amplitude=0.3):
    t = np.arange(0.0, t_end, dt)
    return t, level + amplitude * np.sin(2 * np.pi * t / T)


def test_crossings_known_answer_at_a_coarse_step():
    t, v = sine(5 * T, T / 100)
    rise = rn.crossings(t, v, 0.35, "rise")
    fall = rn.crossings(t, v, 0.35, "fall")
    # sin rises through its mean at k T and falls at (k + 1/2) T
    assert np.allclose(rise, np.arange(1, 5) * T, atol=1e-17)
    assert np.allclose(fall, (np.arange(5) + 0.5) * T, atol=1e-17)
    both = rn.crossings(t, v, 0.35)
    assert both.size == rise.size + fall.size and np.all(np.diff(both) > 0)


def test_crossings_garbled_input_fails():
    t, v = sine(2 * T, T / 100)
    v[40] = np.nan
    with pytest.raises(nr.NoiseError):
        rn.crossings(t, v, 0.35)
    t, v = sine(2 * T, T / 100)
    t[10] = t[9]
    with pytest.raises(nr.NoiseError):
        rn.crossings(t, v, 0.35)
    with pytest.raises(nr.NoiseError):
        rn.crossings(t, v, 0.35, "up")


def test_a_kick_glitch_on_a_falling_edge_is_no_rise():
    # a sine of period 100 ps at 1 ps steps, rising through 0 at 25, 125, 225
    # and 325 ps and falling at 75, 175 and 275; a bump lifts the falling edge
    # just after 175 ps back over the level for a few ps: crossings() sees an extra
    # rise there, whole_rises() only the four true rises
    period = 100e-12
    t = np.arange(0, 400e-12, 1e-12)
    v = np.sin(2 * np.pi * t / period - np.pi / 2)
    v += 0.6 * np.exp(-((t - 181e-12) / 1.5e-12) ** 2)
    raw = rn.crossings(t, v, 0.0, "rise")
    assert raw.size == 5
    got = rn.whole_rises(t, v, 0.0, period)
    assert got.size == 4
    assert got == pytest.approx([25e-12, 125e-12, 225e-12, 325e-12], abs=0.5e-12)
    # and a clean wave keeps every rise
    clean = np.sin(2 * np.pi * t / period - np.pi / 2)
    assert rn.whole_rises(t, clean, 0.0, period).size == rn.crossings(t, clean, 0.0, "rise").size


def test_kick_phase_from_the_waveform():
    rises = np.arange(10) * T + 0.1 * T
    kicks = np.array([2.35 * T, 5.85 * T])
    assert np.allclose(rn.kick_phases(kicks, rises), [0.25, 0.75])
    with pytest.raises(nr.NoiseError):
        rn.kick_phases([0.05 * T], rises)      # no rising crossing before it


# ISF FROM TWO RUNS

def two_runs(h, charge, kicks):
    """Output edges (16 a period) of a +q and a -q run: each kick moves every
    later edge by +-h q."""
    base = np.arange(16 * 40) * T / 16 + T / 32
    plus, minus = base.copy(), base.copy()
    for tk, hk in zip(kicks, h):
        later = base > tk
        plus[later] += hk * charge
        minus[later] -= hk * charge
    return [plus[0::2], plus[1::2]], [minus[0::2], minus[1::2]]


def test_isf_known_answer_and_sign():
    kicks = (4 + np.arange(8) * 4.3) * T
    h = np.array([1.0, 4.0, -2.0, -5.0, 0.5, 3.0, -1.0, 0.2]) * 1e3      # s/C
    q = 0.12e-15
    plus, minus = two_runs(h, q, kicks)
    shifts, spreads = rn.interval_shifts(plus, minus, kicks, T)
    assert shifts[0] == 0.0 and np.all(spreads < 1e-20)
    assert np.allclose(nr.isf(shifts, q), h, rtol=1e-6)
    # the runs swapped give -h, a kick of 2q read as q gives 2h
    assert np.allclose(nr.isf(rn.interval_shifts(minus, plus, kicks, T)[0], q), -h, rtol=1e-6)
    assert np.allclose(nr.isf(shifts, q / 2), 2 * h, rtol=1e-6)


def test_isf_missing_edge_fails():
    kicks = (4 + np.arange(4) * 4.3) * T
    plus, minus = two_runs(np.ones(4) * 1e3, 0.1e-15, kicks)
    with pytest.raises(nr.NoiseError):
        rn.interval_shifts(plus, [minus[0], np.delete(minus[1], 100)], kicks, T)
    with pytest.raises(nr.NoiseError):
        rn.interval_shifts(plus, minus[:1], kicks, T)
    with pytest.raises(nr.NoiseError):
        nr.isf([0.0, np.nan], 0.1e-15)
    with pytest.raises(nr.NoiseError):
        nr.isf([0.0, 1e-15], 0.0)


def test_edge_at_the_end_of_one_run_only_is_cut():
    plus = np.arange(20) * T / 2 + 0.3e-12
    minus = np.arange(20) * T / 2
    t_end = 9.5 * T + 0.1e-12           # the minus run has its last edge, the plus run not
    a, b = rn.common_edges(plus[plus < t_end], minus, t_end, T)
    assert a.size == b.size == 18 and np.all(np.abs(a - b) < 1e-12)
    with pytest.raises(nr.NoiseError):
        rn.common_edges(plus, minus[:1], t_end, T)


def test_unsettled_interval_shows_in_its_spread():
    kicks = (4 + np.arange(4) * 4.3) * T
    plus, minus = two_runs(np.ones(4) * 1e3, 0.1e-15, kicks)
    k = np.searchsorted(minus[1], kicks[1] + 2 * T)
    plus[1][k] += 30e-15
    _, spreads = rn.interval_shifts(plus, minus, kicks, T)
    assert spreads[2] == pytest.approx(30e-15, rel=1e-6)
    assert spreads[1] < 1e-20 and spreads[3] < 1e-20


# SPECTRA

def test_white_and_flicker_fit_known_answer():
    f = 10 ** np.arange(4, 10.01, 0.2)
    a, b, err = nr.fit_white_flicker(f, 2e-23 + 6e-17 / f)
    assert a == pytest.approx(2e-23, rel=1e-6) and b == pytest.approx(6e-17, rel=1e-6) and err < 1e-6
    a2, b2, _ = nr.fit_white_flicker(f, 4e-23 + 6e-17 / f)
    assert a2 == pytest.approx(2 * a, rel=1e-6) and b2 == pytest.approx(b, rel=1e-6)


def test_fit_refuses_bad_spectra():
    f = 10 ** np.arange(4, 10.01, 0.2)
    s = 2e-23 + 6e-17 / f
    for bad in (np.nan, -1e-23):
        g = s.copy()
        g[5] = bad
        with pytest.raises(nr.NoiseError):
            nr.fit_white_flicker(f, g)
    with pytest.raises(nr.NoiseError):
        nr.fit_white_flicker(f, 1e-40 * f ** 2)         # behind a capacitor: not A + B/f
    with pytest.raises(nr.NoiseError):
        nr.fit_white_flicker(f[:5], s[:4])


def test_spectra_file_read_and_checked(tmp_path):
    f, total, psd = rn.read_spectra(CASES / "ring_noise_core.dat", ["d1", "d2"])
    assert np.allclose(psd["d1"], 1e-23 + 1e-17 / f, rtol=1e-8)
    assert np.allclose(psd["d2"], 2e-23, rtol=1e-8)
    assert np.allclose(total, psd["d1"] + psd["d2"], rtol=1e-8)
    text = (CASES / "ring_noise_core.dat").read_text().splitlines()
    # a nan in one device's column
    rows = [ln.split() for ln in text]
    rows[3][5] = "nan"
    bad = tmp_path / "nan.dat"
    bad.write_text("\n".join(" ".join(r) for r in rows) + "\n")
    with pytest.raises(nr.NoiseError):
        rn.read_spectra(bad, ["d1", "d2"])
    # one device listed where the file holds two: the total is not made up
    short = tmp_path / "short.dat"
    short.write_text("\n".join(" ".join(ln.split()[:4]) for ln in text) + "\n")
    with pytest.raises(nr.NoiseError):
        rn.read_spectra(short, ["d1"])
    assert rn.read_spectra(short, ["d1"], whole=False)[2]["d1"].size == len(text)
    with pytest.raises(common.BlockError):
        rn.read_spectra(tmp_path / "missing.dat", ["d1", "d2"])


def test_calibration_reads_4ktr():
    want = 4 * 1.380649e-23 * 300.15 / rn.R_CAL
    rn.check_calibration(np.full(5, want), 27.0)
    for wrong in (np.sqrt(want), 2 * want):       # a density, or twice the noise
        with pytest.raises(nr.NoiseError):
            rn.check_calibration(np.full(5, wrong), 27.0)
    with pytest.raises(nr.NoiseError):
        rn.check_calibration(np.array([want, np.nan]), 27.0)


# CYCLE AVERAGES

def test_cycle_terms_known_answer():
    h = np.array([1.0, -1.0, 1.0, -1.0]) * 3e3
    white, flick = nr.cycle_terms(h, np.full(4, 2e-23), np.array([4.0, 0.0, 4.0, 0.0]) * 1e-17)
    assert white == pytest.approx(9e6 * 2e-23)
    assert flick == pytest.approx(3e3 * math.sqrt(1e-17))
    # flicker on the other half of the cycle: the same size, the other sign
    _, flick2 = nr.cycle_terms(h, np.full(4, 2e-23), np.array([0.0, 4.0, 0.0, 4.0]) * 1e-17)
    assert flick2 == pytest.approx(-flick)
    with pytest.raises(nr.NoiseError):
        nr.cycle_terms(h, np.full(4, 2e-23), np.array([1.0, -1.0, 1.0, 1.0]) * 1e-17)
    with pytest.raises(nr.NoiseError):
        nr.cycle_terms(h[:3], np.full(4, 2e-23), np.full(4, 1e-17))


def test_periodic_table_wraps():
    phase = np.array([0.1, 0.3, 0.5, 0.7, 0.9])
    value = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    # 0.95 and 0.05 lie between 0.9 (5) and 1.1 (1)
    assert np.allclose(nr.periodic(phase, value, [0.95, 0.05, 1.3]), [4.0, 2.0, 2.0])
    with pytest.raises(nr.NoiseError):
        nr.periodic([0.1, 0.1, 0.5, 0.7], [1, 2, 3, 4], [0.2])


def spectra_at(points, devices):
    """(f, total, {device: PSD}) per point from {device: (A list, B list)}."""
    f = 10 ** np.arange(4, 10.01, 0.25)
    out = []
    for k in range(points):
        psd = {d: a[k] + b[k] / f for d, (a, b) in devices.items()}
        out.append((f, sum(psd.values()), psd))
    return out


def test_core_terms_each_device_its_own_flicker():
    h = np.array([2.0, -2.0, 2.0, -2.0]) * 1e3
    devices = {"up": ([1e-23, 0, 1e-23, 0], [4e-17, 0, 4e-17, 0]),
               "down": ([0, 1e-23, 0, 1e-23], [0, 4e-17, 0, 4e-17]),
               "gate": ([1e-30] * 4, [0.0] * 4)}
    spectra = spectra_at(4, devices)
    white, flick, minor, worst = nr.core_terms(h, spectra, {"up": None, "down": None, "gate": None}, {})
    assert minor == ["gate"] and worst < 1e-6
    assert white == pytest.approx(4e6 * 1e-23)
    # each device: <h sqrt(B)> = 2e3 * 2 sqrt(1e-17) / 2; one summed source would cancel to 0
    assert flick == pytest.approx(2 * (2e3 * math.sqrt(1e-17)) ** 2, rel=1e-6)
    # "down" returns through vn, whose mean ISF 1e3 s/C adds to its own
    w2, f2, _, _ = nr.core_terms(h, spectra, {"up": None, "down": "vn", "gate": None}, {"vn": 1e3})
    assert f2 == pytest.approx((2e3 * math.sqrt(1e-17)) ** 2 + (3e3 * math.sqrt(1e-17)) ** 2, rel=1e-6)
    assert w2 == pytest.approx((4e6 * 1e-23 + 9e6 * 1e-23) / 2)


def rising_device(spectra, name, level):
    """Add a device whose density rises as f^2 (an off bank gate's noise through
    its unit's capacitor), `level` times the total at FIT_HI, to each point."""
    out = []
    for f, tot, psd in spectra:
        at_hi = np.interp(nr.FIT_HI, f, tot)
        extra = level * at_hi * (f / nr.FIT_HI) ** 2
        psd = dict(psd, **{name: extra})
        out.append((f, tot + extra, psd))
    return out


def test_core_terms_bound_a_small_device_that_no_fit_meets():
    # a device at 0.2 % of the total at 200 MHz whose density rises as f^2:
    # no white-plus-flicker fit meets it; it is taken at its largest density
    # over the band as white noise, an upper bound, and listed as bounded
    h = np.array([2.0, -2.0, 2.0, -2.0]) * 1e3
    devices = {"up": ([1e-23] * 4, [4e-17] * 4)}
    spectra = rising_device(spectra_at(4, devices), "bank", 2e-3)
    white, flick, left, _ = nr.core_terms(h, spectra, {"up": None, "bank": None}, {})
    hi = [float(np.max(psd["bank"][(f >= nr.FIT_LO) & (f <= nr.FIT_HI)])) for f, _, psd in spectra]
    assert left == ["bank (bounded)"]
    assert white == pytest.approx(4e6 * 1e-23 + 4e6 * np.mean(hi), rel=1e-6)
    # the same shape at 3 % of the total is no minor device: the fit's failure stands
    spectra = rising_device(spectra_at(4, devices), "bank", 3e-2)
    with pytest.raises(nr.NoiseError):
        nr.core_terms(h, spectra, {"up": None, "bank": None}, {})


def test_shared_and_phase_noise_known_answer():
    a, b = nr.shared_terms(2.5e12, 3.2e9, 1e-22, 1e-16)
    g = (2.5e12 / 3.2e9) ** 2 / (4 * math.pi ** 2)
    assert a == pytest.approx(g * 1e-22) and b == pytest.approx(g * 1e-16)
    assert nr.shared_terms(-2.5e12, 3.2e9, 1e-22, 1e-16) == pytest.approx((a, b))
    f0 = 3.2e9
    a = 2e-10 * 1e12 / (2 * math.pi * f0) ** 2      # L(1 MHz) = -100 dBc/Hz from white alone
    assert nr.phase_noise_dbc(f0, a, 0.0, 1e6) == pytest.approx(-100.0)
    assert nr.phase_noise_dbc(f0, a, a * 1e6, 1e6) == pytest.approx(-100.0 + 10 * math.log10(2))


def test_segment_frequencies_known_answer():
    lines, starts, t = [[] for _ in range(8)], [], 0.0
    for f in (3.2e9, 3.1e9, 3.3e9):
        starts.append(t)
        for k in range(8):
            lines[k].append(t + (np.arange(8) + k / 8) / f)
        t += 8 / f
    lines = [np.concatenate(x) for x in lines]
    out = rn.segment_frequencies(lines, starts, 8 * T, 3, T)
    assert np.allclose(out, [3.2e9, 3.1e9, 3.3e9], rtol=1e-9)
    with pytest.raises(nr.NoiseError):
        rn.segment_frequencies([x[::4] for x in lines], starts, 8 * T, 3, T)


# NETLIST

def test_noise_sources_of_the_ring():
    devices, caps = rn.ring_devices((CASES / "ring_noise_ring.sp").read_text())
    core, tail, head = nr.node_sources(devices, caps)
    assert core == {"nb1_0": None, "nbp2_0": None, "nfp0": None, "nmn0": "vn", "nmn5": None, "nmp0": "vp"}
    assert tail == ["ntf", "nti"]
    assert head == ["nhd", "nrd", "nrf"]


def test_ring_without_a_node_fails():
    text = (CASES / "ring_noise_ring.sp").read_text()
    with pytest.raises(nr.NoiseError):
        rn.ring_devices(text.replace("Nhd vp vpc", "Nhd vq vpc").replace("Nmp0 r0 r3 vp", "Nmp0 r0 r3 vq"))
    with pytest.raises(common.BlockError):
        rn.ring_devices(text.replace(".subckt ring", ".subckt rung"))
