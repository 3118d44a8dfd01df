"""Known-answer, ordering and garbled-input cases for the loop deck's schedule
and measurements (decks/loopdeck.py)."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from decks import loopdeck as ld
from model import measure
from model.loopsim import LoopParams, LoopSim, linear_ring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 0.7
T = ld.T_REF


# REFERENCE SCHEDULE

def test_phase_step_is_50_ps_later_once():
    e, p = ld.ref_edges_ideal()
    d = np.diff(e)
    assert e[0] == pytest.approx(T / 2)
    assert d[ld.K_PHASE - 1] == pytest.approx(T + 50e-12, abs=1e-16)   # not earlier, not 100 ps
    assert np.allclose(d[:ld.K_PHASE - 1], T, atol=1e-16)
    assert np.allclose(d[ld.K_PHASE:ld.K_FREQ - 1], T, atol=1e-16)


def test_frequency_step_raises_the_reference_by_one_percent():
    e, p = ld.ref_edges_ideal()
    d = np.diff(e)
    assert np.allclose(d[ld.K_FREQ:], T / 1.01, atol=1e-16)          # 404 MHz, not 396 or 408
    assert d[ld.K_FREQ - 1] == pytest.approx(T, abs=1e-16)
    assert e.size == ld.K_LAST + 1


def test_schedule_refuses_steps_out_of_order():
    with pytest.raises(ld.LoopDeckError):
        ld.ref_edges_ideal(k_phase=50, k_freq=40)


def test_reference_pwl_crosses_half_supply_at_the_edges():
    e, p = ld.ref_edges_ideal()
    pts = np.array(ld.ref_pwl(e[:5], p[:5], VDD))
    t, v = pts[:, 0], pts[:, 1]
    assert np.all(np.diff(t) > 0)
    rise = measure.crossings(t, v, VDD / 2, "rise")
    fall = measure.crossings(t, v, VDD / 2, "fall")
    assert np.allclose(rise, e[:5], atol=1e-15)
    assert np.allclose(fall, e[:5] + T / 2, atol=1e-15)


def test_start_shift_moves_every_edge_after_the_wake_once():
    e, _ = ld.ref_edges_ideal(shift=-100e-12)
    d = np.diff(e)
    assert d[ld.K_WAKE] == pytest.approx(T - 100e-12, abs=1e-16)     # earlier, not later
    assert np.allclose(d[:ld.K_WAKE], T, atol=1e-16)
    assert np.allclose(d[ld.K_WAKE + 1:ld.K_PHASE - 1], T, atol=1e-16)
    assert d[ld.K_PHASE - 1] == pytest.approx(T + 50e-12, abs=1e-16)
    assert np.allclose(e[ld.K_FREQ:] - ld.ref_edges_ideal()[0][ld.K_FREQ:], -100e-12, atol=1e-16)


# WAKE SEQUENCE

@pytest.mark.parametrize("band,code", [(22, 3), (9, 6)])
def test_band_and_trim_bits_not_reversed(band, code):
    e, _ = ld.ref_edges_ideal()
    s = ld.wake_schedule(band, code, e)
    assert sum(s[f"b{i}"][0][1] << i for i in range(5)) == band
    assert sum(s[f"trim{i}"][0][1] << i for i in range(3)) == code
    word = s["nc3"][0][1], s["a1"][0][1], s["a0"][0][1]
    assert 3 * (2 + word[0]) + 2 * word[1] + word[2] == 8


@pytest.mark.parametrize("band,code", [(32, 0), (-1, 0), (5, 8)])
def test_schedule_refuses_codes_out_of_range(band, code):
    e, _ = ld.ref_edges_ideal()
    with pytest.raises(ld.LoopDeckError):
        ld.wake_schedule(band, code, e)


def level_at(sched, t):
    """The logic level a schedule holds at time t."""
    v = sched[0][1]
    for at, bit in sched:
        if at <= t:
            v = bit
    return v


def test_preset_schedule_follows_the_sequencer():
    e, _ = ld.ref_edges_ideal()
    s = ld.preset_schedule(22, 3, e)
    frc = lambda t: 2 * level_at(s["frc1"], t) + level_at(s["frc0"], t)   # noqa: E731
    mid = lambda k: e[k] + T / 2                                           # noqa: E731
    # edge 0: ring stopped, vh forced (the operating point); KVCO's count at vh
    assert frc(0.0) == 3 and level_at(s["ring_en"], 0.0) == 0
    assert frc(mid(1)) == 3 and level_at(s["ring_en"], mid(1)) == 1 and level_at(s["run"], mid(1)) == 1
    # PRESET: vm forced with the ring running, for the sequencer's PRESET_CYCLES
    assert ld.K_STOP - ld.K_PRESET == ld.SEQUENCER["PRESET_CYCLES"] == 48
    for k in (ld.K_PRESET, ld.K_STOP - 1):
        assert frc(mid(k)) == 2 and level_at(s["ring_en"], mid(k)) == 1
    assert frc(mid(ld.K_PRESET - 1)) == 3
    # CLOSE: the ring stopped, vm still forced, STOP_CYCLES
    assert ld.K_WAKE - ld.K_STOP == ld.SEQUENCER["STOP_CYCLES"]
    for k in (ld.K_STOP, ld.K_WAKE - 1):
        assert frc(mid(k)) == 2 and level_at(s["ring_en"], mid(k)) == 0 and level_at(s["run"], mid(k)) == 0
    # pumps off and C_i isolated until the wake; then the wake sequence
    for name in ("pfd_en", "cpp_en", "cpi_en"):
        assert level_at(s[name], mid(ld.K_WAKE - 1)) == 0
    assert level_at(s["iso"], mid(ld.K_WAKE - 1)) == 1
    t_wake = e[ld.K_WAKE] + ld.T_LOGIC
    for name in ("ring_en", "run", "pfd_en", "cpp_en"):
        assert s[name][-1] == (pytest.approx(t_wake), 1)
    assert frc(t_wake + 1e-12) == 0 and frc(t_wake - 1e-12) == 2
    t_iso = e[ld.K_WAKE + ld.ISO_DELAY] + ld.T_LOGIC
    assert s["iso"] == [(0.0, 1), (pytest.approx(t_iso), 0)]
    assert s["cpi_en"] == [(0.0, 0), (pytest.approx(t_iso), 1)]
    assert level_at(s["frc1"], e[-1]) == 0 and level_at(s["frc0"], e[-1]) == 0


# DECK

def test_deck_drives_every_port_through_an_inverter(tmp_path):
    d = ld.write_deck(tmp_path / "loop.sp", "h.spice", "c.spice", VDD, 22, 3, corner="tt",
                      pll_sp=CASES / "pll_ports.sp")
    text = (tmp_path / "loop.sp").read_text()
    assert "Vddpll vddpll 0" in text and "i(vddpll)" in text
    # band 22 sets b4: its inverter's input sits low; b3 is clear: input high
    assert "Vb4_in b4_in 0 0\n" in text and "Vb3_in b3_in 0 0.7\n" in text
    for name in ("b4", "ring_en", "iso", "frc1"):
        assert f"N{name}n {name} {name}_in 0 0 nmos_rvt l=20n nfin=3" in text
    assert "Nrb2n ref refb 0 0 nmos_rvt l=20n nfin=12" in text
    assert not any(ln.startswith(("Vref ", "Vring_en ")) for ln in text.splitlines())
    # from PRESET: no .ic, vint forced to vh by the loop filter's own switch (frc 11)
    assert ".ic" not in text
    assert "Vfrc1_in frc1_in 0 0 " in text or "Vfrc1_in frc1_in 0 PWL(0.0000000e+00 0 " in text
    assert d["t_max"] == pytest.approx(T / ld.STEPS_PER_REF)
    assert d["t_stop"] > d["t_close"] + 0.7e-6


def test_deck_refuses_a_port_it_does_not_drive(tmp_path):
    with pytest.raises(ld.LoopDeckError, match="dly_en"):
        ld.write_deck(tmp_path / "loop.sp", "h", "c", VDD, 22, 3,
                      pll_sp=CASES / "pll_extra_port.sp")


def test_deck_refuses_a_file_without_pll(tmp_path):
    f = tmp_path / "x.sp"
    f.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(ld.LoopDeckError):
        ld.write_deck(tmp_path / "loop.sp", "h", "c", VDD, 22, 3, pll_sp=f)


# EDGE PAIRING AND THE NORM

def test_reference_edges_pair_with_one_delay():
    e, _ = ld.ref_edges_ideal()
    got, delay = ld.match_ref_edges(e + 9e-12, e)
    assert delay == pytest.approx(9e-12)


@pytest.mark.parametrize("garble", ["missing", "extra", "jump", "early"])
def test_reference_edges_garbled_fail(garble):
    e, _ = ld.ref_edges_ideal()
    m = e + 9e-12
    if garble == "missing":
        m = np.delete(m, 100)
    elif garble == "extra":
        m = np.sort(np.append(m, 1e-9))
    elif garble == "jump":
        m[200:] += 10e-12
    else:
        m = e - 5e-12
    with pytest.raises(measure.MeasureError):
        ld.match_ref_edges(m, e)


def test_step_window_known_answer_and_bad_input():
    err = np.arange(10.0)
    assert list(ld.step_window(err, 3, count=4, origin=1.0)) == [2.0, 3.0, 4.0, 5.0]
    with pytest.raises(measure.MeasureError):
        ld.step_window(err, 8, count=4)
    with pytest.raises(measure.MeasureError):
        ld.step_window(err, 0, count=4)
    err[5] = np.nan
    with pytest.raises(measure.MeasureError):
        ld.step_window(err, 3, count=4)


def test_step_error_known_answers():
    m = -50e-12 * np.exp(-np.arange(100) / 20.0)
    assert ld.step_error_pct(m, m) == pytest.approx(0.0)
    assert ld.step_error_pct(2 * m, m) == pytest.approx(100.0)      # factor of 2
    assert ld.step_error_pct(-m, m) == pytest.approx(200.0)         # sign
    assert ld.step_error_pct(m, 2 * m) == pytest.approx(50.0)       # the model is the norm


@pytest.mark.parametrize("a,b", [(np.ones(5), np.ones(4)), (np.ones(5), np.zeros(5)),
                                 (np.array([1.0, np.nan]), np.ones(2)), (np.ones(1), np.ones(1))])
def test_step_error_bad_input(a, b):
    with pytest.raises(measure.MeasureError):
        ld.step_error_pct(a, b)


def test_sample_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    assert ld.sample(t, np.array([0.0, 1.0, 4.0]), 1.5)[0] == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        ld.sample(t, t, 2.5)


# THE MODEL BESIDE THE TRANSISTORS

def params(**kw):
    base = dict(vdd=VDD, n=8, ring=linear_ring(3.2e9, 0.35, 2.4e9, 0.8e9, 0.35),
                kvi=2.4e9, kvp=0.8e9, vpb=0.35, ii_up=14e-6, ii_dn=14e-6,
                ip_up=100e-6, ip_dn=100e-6, c_i=5e-12, r_p=5e3, c_p=0.4e-12,
                t_on=80e-12, t_div=60e-12)
    base.update(kw)
    return LoopParams(**base)


def test_model_start_keeps_the_phase_error_sign():
    # open loop at exactly N f_ref: the error stays e0; the 50 ps later
    # reference edges make fdiv - ref 50 ps smaller
    p = params(ii_up=0.0, ii_dn=0.0, ip_up=0.0, ip_dn=0.0)
    edges = 100e-9 + T * np.arange(6)
    edges[3:] += 50e-12
    err = ld.model_response(p, 0.35, 0.35, 10e-12, edges[0] - T / 2, edges)
    assert np.allclose(err[:3], 10e-12, atol=0.01e-12)
    assert np.allclose(err[3:], -40e-12, atol=0.01e-12)


def test_model_settles_to_its_own_state():
    e_m, vint, vprop = ld.model_settled(params(), 0.352, 0.35, 20e-12, 100e-9 - T / 2, 100e-9)
    assert abs(e_m) < 1e-12
    assert vint == pytest.approx(0.35, abs=1e-3)


# THE WHOLE MEASUREMENT ON WAVEFORMS WITH A KNOWN ANSWER

def clock(rises, high, t_end, ramp=10e-12):
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r - ramp / 2, 0.0), (r + ramp / 2, VDD), (r + high - ramp / 2, VDD),
                (r + high + ramp / 2, 0.0)]
    pts.append((t_end, 0.0))
    a = np.array(pts)
    return a[:, 0], a[:, 1]


def synthetic_run(scale_phase=1.0, delay=8e-12, idd=1.0e-3):
    """Waveforms of a 'transistor' loop that is the model itself: LoopSim run
    from just after the wake over the deck's reference edges; the phase-step
    response of fdiv optionally scaled about the settled value."""
    e, per = ld.ref_edges_ideal()
    ref = e + delay
    t_close = e[ld.K_WAKE] + ld.T_LOGIC
    d = dict(edges=e, periods=per, t_stop=float(e[-1] + per[-1] / 2), t_close=t_close)
    p = params()
    sim = ld._closed(LoopSim(p, vint=0.351, vprop=0.35, t0=ref[ld.K_WAKE]))
    sim.set_phase_error(15e-12, t_ref_next=ref[ld.K_WAKE + 1])
    fb, states = [], []
    for j in range(ld.K_WAKE + 1, ld.K_LAST + 1):
        fb += sim.advance(ref[j] + per[j] / 2, [ref[j]])
        states.append((sim.t, sim.vint, sim.vprop))
    fb = np.array(fb)
    k0 = ld.K_WAKE + 1
    _, err = measure.phase_errors(ref[k0:], fb)
    settled = np.mean(err[ld.K_PHASE - 16 - k0:ld.K_PHASE - k0])
    if scale_phase != 1.0:
        for k in range(ld.K_PHASE, ld.K_PHASE + ld.STEP_CYCLES):
            j = np.argmin(np.abs(fb - ref[k]))
            fb[j] = ref[k] + settled + scale_phase * (fb[j] - ref[k] - settled)
    t_end = d["t_stop"]
    tr, vr = clock(ref, T / 2, t_end)
    tf, vf = clock(fb, T / 2, t_end)
    ph_rises = np.arange(1e-9, t_end - 1e-9, 1 / 3.2e9)
    tp, vp = clock(ph_rises, 0.5 / 3.2e9, t_end)
    st = np.array(states)
    t = np.unique(np.concatenate([tr, tf, tp, st[:, 0], np.linspace(0, t_end, 2000)]))
    t = t[t <= t_end]
    w = {"time": t, "ref": np.interp(t, tr, vr), "fdiv": np.interp(t, tf, vf),
         "vint": np.interp(t, st[:, 0], st[:, 1]), "vprop": np.interp(t, st[:, 0], st[:, 2]),
         "idd": np.full(t.size, idd), "ph0": np.interp(t, tp, vp)}
    return w, d, p, settled


def test_measure_run_model_against_itself(tmp_path):
    w, d, p, settled = synthetic_run()
    lines = []
    figs = ld.measure_run(w, d, VDD, p, tmp_path, lines.append)
    assert figs["power_mw"] == pytest.approx(0.700, abs=1e-3)
    assert figs["settled_phase_ps"] == pytest.approx(settled * 1e12, abs=0.05)
    assert 0 < figs["lock_ns"] < 300
    assert figs["phase_step_err_pct"] < 1.0
    assert figs["freq_step_err_pct"] < 1.0
    rows = np.genfromtxt(tmp_path / "phase_step.csv", delimiter=",", names=True)
    assert rows.size == ld.STEP_CYCLES
    # the first cycle after a 50 ps later reference reads about -50 ps
    assert rows["phi_transistor_s"][0] == pytest.approx(-50e-12, abs=5e-12)
    assert any("buffer delay 8.00 ps" in ln for ln in lines)


@pytest.mark.parametrize("scale,pct", [(2.0, 100.0), (-1.0, 200.0)])
def test_measure_run_catches_a_scaled_or_inverted_response(tmp_path, scale, pct):
    w, d, p, _ = synthetic_run(scale_phase=scale)
    figs = ld.measure_run(w, d, VDD, p, tmp_path, lambda s: None)
    assert figs["phase_step_err_pct"] == pytest.approx(pct, rel=0.03)
    assert figs["freq_step_err_pct"] < 5.0


def test_measure_run_without_fdiv_fails(tmp_path):
    w, d, p, _ = synthetic_run()
    w["fdiv"] = np.zeros_like(w["fdiv"])
    with pytest.raises(measure.MeasureError):
        ld.measure_run(w, d, VDD, p, tmp_path, lambda s: None)


def with_fdiv(w, fd, d):
    """The waveforms w with fdiv rebuilt from the rising edges fd."""
    tf, vf = clock(fd, T / 2, d["t_stop"])
    t = np.unique(np.concatenate([w["time"], tf]))
    out = {k: np.interp(t, w["time"], v) for k, v in w.items() if k != "time"} | {"time": t}
    out["fdiv"] = np.interp(t, tf, vf)
    return out


def test_measure_run_without_lock_gives_no_lock_figure(tmp_path):
    # a 12 ps wander every other cycle before the phase step: never settled
    w, d, p, _ = synthetic_run()
    e = ld.ref_edges_ideal()[0] + 8e-12
    fd = measure.crossings(w["time"], w["fdiv"], VDD / 2)
    for k in range(ld.K_PHASE - 30, ld.K_PHASE, 2):
        j = np.argmin(np.abs(fd - e[k]))
        fd[j] += 12e-12
    w = with_fdiv(w, fd, d)
    lines = []
    figs = ld.measure_run(w, d, VDD, p, tmp_path, lines.append)
    assert "lock_ns" not in figs
    assert "phase_step_err_pct" not in figs and "freq_step_err_pct" not in figs
    assert figs["power_mw"] == pytest.approx(0.700, abs=1e-3)
    assert any("no lock" in ln for ln in lines)


def test_measure_run_refuses_a_loop_still_creeping_before_the_step(tmp_path):
    # a tail creeping 0.05 ps a cycle towards its settled value (0.4 ps
    # between the halves of the last 16 cycles), within 5 ps throughout: the
    # old 1 ps creep bar passed it; no lock and no step figure now
    w, d, p, _ = synthetic_run()
    e = ld.ref_edges_ideal()[0] + 8e-12
    fd = measure.crossings(w["time"], w["fdiv"], VDD / 2)
    for k in range(ld.K_PHASE - 60, ld.K_PHASE):
        j = np.argmin(np.abs(fd - e[k]))
        fd[j] += 0.05e-12 * (ld.K_PHASE - k)
    w = with_fdiv(w, fd, d)
    lines = []
    figs = ld.measure_run(w, d, VDD, p, tmp_path, lines.append)
    assert "lock_ns" not in figs and "phase_step_err_pct" not in figs
    assert any("creep" in ln for ln in lines)


def test_reuse_refuses_a_deck_that_changed(tmp_path):
    ld.write_deck(tmp_path / "loop.sp", "h", "c", VDD, 22, 3)
    (tmp_path / "loop.dat").write_text("0 0\n")
    ctx = dict(header="h", netlist="c", vdd=VDD, corner="tt", work=tmp_path, log=lambda s: None,
               cal=dict(band=23, code=3, v_preset=0.37), shift=-100e-12, params=None, reuse=True)
    with pytest.raises(ld.LoopDeckError, match="differs"):
        ld.run(ctx)


# PART (a): TEN CYCLES STARTED AT THE LOCK POINT

def test_start_reference_moves_every_edge_after_the_wake_once():
    e, p = ld.start_ref_edges(-100e-12)
    d = np.diff(e)
    assert d[ld.START_WAKE] == pytest.approx(T - 100e-12, abs=1e-16)     # earlier, not later
    assert np.allclose(np.delete(d, ld.START_WAKE), T, atol=1e-16)
    assert e.size == ld.START_WAKE + ld.START_CYCLES + 1
    with pytest.raises(ld.LoopDeckError):
        ld.start_ref_edges(0.0, k_last=ld.START_WAKE + 10)


def test_wake_sequence_order():
    e, _ = ld.start_ref_edges(100e-12)
    s = ld.wake_schedule(22, 3, e)
    t_wake = e[ld.START_WAKE] + ld.T_LOGIC
    for name in ("ring_en", "run", "pfd_en", "cpp_en"):
        assert s[name] == [(0.0, 0), (pytest.approx(t_wake), 1)]
    t_iso = e[ld.START_WAKE + ld.ISO_DELAY] + ld.T_LOGIC
    assert s["iso"] == [(0.0, 1), (pytest.approx(t_iso), 0)]
    assert s["cpi_en"] == [(0.0, 0), (pytest.approx(t_iso), 1)]
    assert s["frc1"] == [(0.0, 0)] and s["frc0"] == [(0.0, 0)]
    assert sum(s[f"b{i}"][0][1] << i for i in range(5)) == 22


def test_start_deck_presets_vint_and_drives_every_port(tmp_path):
    d = ld.write_start_deck(tmp_path / "start.sp", "h", "c", VDD, 22, 3, 0.3712, -100e-12, "tt",
                            pll_sp=CASES / "pll_ports.sp")
    text = (tmp_path / "start.sp").read_text()
    assert ".ic v(xpll.vint)=0.3712" in text
    assert "Nring_enn ring_en ring_en_in 0 0 nmos_rvt l=20n nfin=3" in text
    assert d["t_stop"] == pytest.approx(d["edges"][-1] + T / 2)
    assert d["edges"].size == ld.START_WAKE + ld.START_CYCLES + 1
    with pytest.raises(ld.LoopDeckError, match="dly_en"):
        ld.write_start_deck(tmp_path / "x.sp", "h", "c", VDD, 22, 3, 0.37, 0.0,
                            pll_sp=CASES / "pll_extra_port.sp")


def start_times(sign=1):
    """The start deck's timing for the start on `sign`'s side of the restart."""
    e, p = ld.start_ref_edges(-sign * 100e-12)
    return dict(edges=e, periods=p, t_stop=float(e[-1] + p[-1] / 2),
                t_close=float(e[ld.START_WAKE] + ld.T_LOGIC))


def start_waves(err, sign=1, n=8, f_ref=400e6, delay=8e-12, miss_ring_edge=None, idd=1e-3, vint=0.37):
    """Reference, fdiv and a phase line whose fdiv edges sit err[k] after
    reference edge START_WAKE + 1 + k; the ring makes n edges a period."""
    d = start_times(sign)
    e, p = d["edges"], d["periods"]
    ref = e + delay
    k0 = ld.START_WAKE + 1
    fb = ref[k0:k0 + len(err)] + np.asarray(err)
    ph = []
    for a, b in zip(np.append(fb[0] - T, fb[:-1]), fb):
        ph += list(a + (b - a) * np.arange(1, n + 1) / n - 30e-12)
    ph = np.array(ph)
    if miss_ring_edge is not None:
        ph = np.delete(ph, miss_ring_edge)
    t_end = d["t_stop"]
    tr, vr = clock(ref, T / 2, t_end)
    tf, vf = clock(fb, T / 2, t_end)
    tp, vp = clock(ph, 0.4 / (n * f_ref), t_end, ramp=5e-12)
    t = np.unique(np.concatenate([tr, tf, tp]))
    w = {"time": t, "ref": np.interp(t, tr, vr), "fdiv": np.interp(t, tf, vf),
         "vint": np.full(t.size, vint), "vprop": np.full(t.size, 0.35),
         "idd": np.full(t.size, idd), "ph0": np.interp(t, tp, vp)}
    return w, d


def decaying(e0, cycles=ld.START_CYCLES, tau=12.0, settled=-1.5e-12):
    k = np.arange(cycles)
    return settled + (e0 - settled) * np.exp(-k / tau)


def model_start(e0, sign=1, delay=8e-12, p=None, schedule=True):
    """The model's own phase errors from the lock point (vint 0.35 V, where
    params()'s ring runs at N f_ref), its first fdiv edge e0 after reference
    edge START_WAKE + 1, over the start deck's reference edges, on the deck's
    schedule (or closed from the start)."""
    d = start_times(sign)
    ref = d["edges"] + delay
    k0 = ld.START_WAKE + 1
    levels, switches = ld.start_schedule(d) if schedule else (None, ())
    return ld.model_response(p or params(), 0.35, 0.35, e0, ref[k0] - T / 2, ref[k0:], levels, switches)


OFFSET = 30e-12     # the made-up restart offset of the pair below


def judge_pair(tmp_path, err_plus, err_minus, lines=None, judged_by=None, **kw):
    """Both start decks' waveforms made from the two series, traced and judged."""
    log = (lines if lines is not None else []).append
    traces = {}
    for name, err, sign in (("plus", err_plus, 1), ("minus", err_minus, -1)):
        w, d = start_waves(err, sign=sign, vint=0.35, **kw)
        traces[name] = ld.start_trace(w, d, VDD, judged_by or params(), log)
    return ld.judge_start(traces["plus"], traces["minus"], judged_by or params(), tmp_path, log)


def model_pair(p=None, schedule=True):
    return (model_start(OFFSET + 100e-12, 1, p=p, schedule=schedule),
            model_start(OFFSET - 100e-12, -1, p=p, schedule=schedule))


def test_model_holds_the_integral_path_open_until_iso_falls():
    # a loop with no proportional gain corrects through C_i alone: on the
    # deck's schedule the error stays at e0 exactly until the cycle after iso
    # falls, while the model closed from the first edge (the call before R50)
    # corrects from the first cycle
    p = params(ring=linear_ring(3.2e9, 0.35, 2.4e9, 0.0, 0.35), kvp=0.0)
    held = model_start(50e-12, p=p)
    closed = model_start(50e-12, p=p, schedule=False)
    k_iso = ld.START_WAKE + ld.ISO_DELAY - (ld.START_WAKE + 1)
    assert np.allclose(held[:k_iso + 1], 50e-12, atol=1e-16)
    assert held[k_iso + 2] < 50e-12 - 0.3e-12
    assert closed[1] < 50e-12 - 0.2e-12
    assert closed[k_iso] < 50e-12 - 5e-12
    assert np.all(np.abs(held[:ld.FIRST_CYCLES + 1] - closed[:ld.FIRST_CYCLES + 1])[1:] > 0.2e-12)


def test_model_refuses_an_unknown_level():
    p = params()
    with pytest.raises(ValueError, match="no logic level"):
        ld.model_response(p, 0.35, 0.35, 10e-12, 100e-9 - T / 2, 100e-9 + T * np.arange(4),
                          switches=[(100e-9 + T, {"isolate": 0})])


def test_start_schedule_follows_the_wake_sequence():
    d = start_times(1)
    levels, switches = ld.start_schedule(d)
    s = ld.wake_schedule(22, 3, d["edges"])
    assert levels == {"iso": 1, "cpi_en": 0}
    assert switches == [(pytest.approx(s["iso"][1][0]), {"iso": 0, "cpi_en": 1})]
    assert s["cpi_en"][1][0] == pytest.approx(s["iso"][1][0])


def test_halves_known_answer_and_order():
    odd, even = ld.halves([130e-12, 60e-12], [-70e-12, -40e-12])
    assert np.allclose(odd, [100e-12, 50e-12]) and np.allclose(even, [30e-12, 10e-12])
    odd2, even2 = ld.halves([-70e-12, -40e-12], [130e-12, 60e-12])
    assert np.allclose(odd2, -odd) and np.allclose(even2, even)


@pytest.mark.parametrize("plus,minus", [([1e-12, 2e-12], [1e-12]), ([1e-12, np.nan], [1e-12, 0.0]),
                                        ([1e-12], [1e-12])])
def test_halves_refuse_garbled_series(plus, minus):
    with pytest.raises(measure.MeasureError):
        ld.halves(plus, minus)


def test_ring_offset_fit_known_answer():
    g = np.array([0.0, -0.01e-12, -0.02e-12, -0.03e-12])
    assert ld.ring_offset_ppm(250 * g, g) == pytest.approx(250)
    assert ld.ring_offset_ppm(-250 * g, g) == pytest.approx(-250)
    with pytest.raises(measure.MeasureError):
        ld.ring_offset_ppm(g, np.zeros(4))
    with pytest.raises(measure.MeasureError):
        ld.ring_offset_ppm(g[:2], g)


def test_start_known_answer(tmp_path):
    # the 'transistors' are the model itself on the deck's schedule: they
    # agree with it to the waveforms' rounding, and the correction is the
    # model's odd half's
    plus, minus = model_pair()
    assert plus[0] == pytest.approx(130e-12, abs=1e-12) and minus[0] == pytest.approx(-70e-12, abs=1e-12)
    figs = judge_pair(tmp_path, plus, minus)
    odd, _ = ld.halves(plus[:ld.FIRST_CYCLES + 1], minus[:ld.FIRST_CYCLES + 1])
    assert figs["first_error_ps"] == pytest.approx(100.0, abs=0.1)
    assert figs["first_error_plus_ps"] == pytest.approx(plus[0] * 1e12, abs=0.1)
    assert figs["first_error_minus_ps"] == pytest.approx(minus[0] * 1e12, abs=0.1)
    assert figs["first_count_min"] == figs["first_count_max"] == 8
    want = 100 * (odd[0] - odd[-1]) / odd[0]
    assert 20 < want < 95
    assert figs["first_correction_pct"] == pytest.approx(want, abs=0.2)
    assert figs["first_model_correction_pct"] == pytest.approx(want, abs=0.2)
    assert figs["first_model_agreement_pct"] < 1.0
    assert abs(figs["start_ring_ppm"]) < 5 and abs(figs["start_ring_offset_ps"]) < 0.1
    assert figs["first_cycles_right"] == 1
    assert "lock_ns" not in figs and (tmp_path / "start_error.csv").is_file()


def test_start_against_a_model_closed_from_the_first_edge(tmp_path):
    # transistors on the deck's schedule judged by a model that closes both
    # paths at once read apart; the same transistors judged on the schedule agree
    p = params(ii_up=40e-6, ii_dn=40e-6, ip_up=50e-6, ip_dn=50e-6)
    plus, minus = model_pair(p=p)
    on_schedule = judge_pair(tmp_path, plus, minus, judged_by=p)
    assert on_schedule["first_model_agreement_pct"] < 1.0
    closed = model_pair(p=p, schedule=False)
    odd_t, _ = ld.halves(plus[1:ld.FIRST_CYCLES + 1], minus[1:ld.FIRST_CYCLES + 1])
    odd_c, _ = ld.halves(closed[0][1:ld.FIRST_CYCLES + 1], closed[1][1:ld.FIRST_CYCLES + 1])
    assert ld.step_error_pct(odd_t, odd_c) > 10.0


@pytest.mark.parametrize("ppm", [1000.0, -1000.0])
def test_start_reads_the_rings_offset_in_the_even_half(tmp_path, ppm):
    # 'transistors' whose ring runs 1000 ppm off the model's: the odd half
    # still agrees with the model, and the even half gives the offset back
    # with its sign (faster: fdiv earlier, a negative offset)
    fast = params(ring=lambda vi, vp: linear_ring(3.2e9, 0.35, 2.4e9, 0.8e9, 0.35)(vi, vp) * (1 + ppm * 1e-6))
    plus, minus = model_pair(p=fast)
    figs = judge_pair(tmp_path, plus, minus)
    assert figs["first_model_agreement_pct"] < 2.0
    assert figs["start_ring_ppm"] == pytest.approx(ppm, rel=0.05)
    assert math.copysign(1, figs["start_ring_offset_ps"]) == -math.copysign(1, ppm)
    assert abs(figs["start_ring_offset_ps"]) > 1.0
    assert figs["first_cycles_right"] == 1


@pytest.mark.parametrize("kept", [0.842, 0.0])
def test_start_refuses_errors_apart_from_the_model(tmp_path, kept):
    # right count and sign, but a loop that corrects 15.8 % in ten cycles (a
    # ring without its proportional input) or twice the model's correction
    # each cycle: apart from the model by far more than 20 %
    plus, minus = model_pair()
    series = []
    for e_m in (plus, minus):
        if kept:
            err = e_m[0] * (1 - (1 - kept) * np.arange(e_m.size) / ld.FIRST_CYCLES)
        else:
            err = e_m[0] + 2 * (e_m - e_m[0])
        series.append(err)
    lines = []
    figs = judge_pair(tmp_path, *series, lines=lines)
    assert figs["first_count_min"] == figs["first_count_max"] == 8
    assert figs["first_correction_pct"] > 0
    assert figs["first_model_agreement_pct"] > ld.START_AGREEMENT_PCT
    assert figs["first_cycles_right"] == 0
    assert any("apart from the model" in ln for ln in lines)


def test_start_refuses_a_correction_of_the_wrong_sign(tmp_path):
    plus, minus = (e[0] + 1.5 * (e[0] - e) for e in model_pair())   # moving away from zero
    lines = []
    figs = judge_pair(tmp_path, plus, minus, lines=lines)
    assert figs["first_correction_pct"] < 0
    assert figs["first_cycles_right"] == 0
    assert any("wrong sign" in ln for ln in lines)


@pytest.mark.parametrize("which", ["plus", "minus"])
def test_start_refuses_a_wrong_count_in_either_deck(tmp_path, which):
    plus, minus = model_pair()
    log = []
    traces = {}
    for name, err, sign in (("plus", plus, 1), ("minus", minus, -1)):
        w, d = start_waves(err, sign=sign, vint=0.35, miss_ring_edge=20 if name == which else None)
        traces[name] = ld.start_trace(w, d, VDD, params(), log.append)
    figs = ld.judge_start(traces["plus"], traces["minus"], params(), tmp_path, log.append)
    assert figs["first_count_min"] == 7 and figs["first_count_max"] == 8
    assert figs["first_cycles_right"] == 0


def test_start_refuses_a_small_first_error(tmp_path):
    # two starts only 40 ps apart: the odd half starts at 20 ps
    plus, minus = model_start(OFFSET + 20e-12, 1), model_start(OFFSET - 20e-12, -1)
    assert judge_pair(tmp_path, plus, minus)["first_cycles_right"] == 0


def test_start_without_fdiv_fails(tmp_path):
    w, d = start_waves(decaying(120e-12))
    w["fdiv"] = np.zeros_like(w["fdiv"])
    with pytest.raises(measure.MeasureError):
        ld.start_trace(w, d, VDD, params(), lambda s: None)


def test_start_without_the_model_fails(tmp_path):
    w, d = start_waves(model_start(120e-12), vint=0.35)
    with pytest.raises(ld.LoopDeckError, match="model"):
        ld.start_trace(w, d, VDD, None, lambda s: None)


def test_start_pair_of_unequal_lengths_fails(tmp_path):
    plus, minus = model_pair()
    log = []
    traces = {}
    for name, err, sign in (("plus", plus, 1), ("minus", minus, -1)):
        w, d = start_waves(err, sign=sign, vint=0.35)
        traces[name] = ld.start_trace(w, d, VDD, params(), log.append)
    traces["minus"]["err"] = traces["minus"]["err"][:-1]
    with pytest.raises(measure.MeasureError):
        ld.judge_start(traces["plus"], traces["minus"], params(), tmp_path, log.append)


@pytest.mark.parametrize("right", [1, 0])
def test_lock_figure_stands_only_on_right_first_cycles(right):
    start = {"first_cycles_right": right, "power_mw": 2.8, "sim_seconds": 300.0}
    view = {"lock_ns": 60.0, "phase_step_err_pct": 7.0, "sim_seconds": 1100.0}
    lines = []
    figs = ld.loop_figures(start, view, lines.append)
    assert figs["start_deck_seconds"] == 300.0 and figs["view_deck_seconds"] == 1100.0
    assert figs["power_mw"] == 2.8 and figs["phase_step_err_pct"] == 7.0
    assert ("lock_ns" in figs) == bool(right)
    assert any("no lock figure" in ln for ln in lines) != bool(right)


# PART (b): THE PHASE-DOMAIN VIEW

SPAN = (0.33, 0.41, 0.26, 0.52)


def surface(vi, vp):
    x, y = vi - 0.37, vp - 0.35
    return (3.2e9 + 1.3e9 * x - 4e9 * x * x + 20e9 * x ** 3 + 0.5e9 * y - 1.5e9 * y * y
            - 3e9 * y ** 3 + 0.7e9 * x * y)


def test_surface_points_cover_the_span_evenly():
    pts = ld.surface_points(SPAN)
    vi = sorted({p[0] for p in pts})
    vp = sorted({p[1] for p in pts})
    assert len(pts) == len(vi) * len(vp) == ld.SURFACE_LEVELS[0] * ld.SURFACE_LEVELS[1]
    assert vi[0] == pytest.approx(0.33) and vi[-1] == pytest.approx(0.41)
    assert vp[0] == pytest.approx(0.26) and vp[-1] == pytest.approx(0.52)
    assert np.allclose(np.diff(vi), 0.08 / (len(vi) - 1))
    with pytest.raises(ld.LoopDeckError):
        ld.surface_points((0.41, 0.33, 0.26, 0.52))


def test_surface_fit_known_answer():
    pts = ld.surface_points(SPAN)
    fit, resid = ld.fit_surface(pts, [surface(*p) for p in pts], 0.37, 0.35)
    want = dict(f0=3.2e9, ki1=1.3e9, ki2=-4e9, ki3=20e9, kp1=0.5e9, kp2=-1.5e9, kp3=-3e9, kx=0.7e9)
    for k, v in want.items():
        assert fit[k] == pytest.approx(v, rel=1e-6, abs=1e-3), k
    assert resid < 1e-9
    # centred elsewhere, the same surface gives other first-order terms
    fit2, _ = ld.fit_surface(pts, [surface(*p) for p in pts], 0.33, 0.35)
    assert fit2["ki1"] == pytest.approx(1.3e9 + 2 * 4e9 * 0.04 + 3 * 20e9 * 0.04 ** 2, rel=1e-6)


def test_surface_fit_reports_a_bent_surface():
    pts = ld.surface_points(SPAN)
    # four levels of vint fit any bend in vint alone exactly; K_vp that
    # changes with vint as x^2 y (no such term in the fit) shows
    f = [surface(*p) + 1e12 * (p[0] - 0.37) ** 2 * (p[1] - 0.35) for p in pts]
    _, resid = ld.fit_surface(pts, f, 0.37, 0.35)
    assert resid > ld.SURFACE_RESIDUAL


@pytest.mark.parametrize("garble", ["short", "nan", "flat", "three", "negative"])
def test_surface_fit_bad_input(garble):
    pts = ld.surface_points(SPAN)
    f = [surface(*p) for p in pts]
    if garble == "short":
        pts, f = pts[:10], f[:10]
    elif garble == "nan":
        f[3] = float("nan")
    elif garble == "flat":
        pts = [(0.37, vp) for _, vp in pts]
    elif garble == "three":
        pts = ld.surface_points(SPAN, levels=(3, 5))
        f = [surface(*p) for p in pts]
    else:
        f[0] = -1.0
    with pytest.raises(ld.LoopDeckError):
        ld.fit_surface(pts, f, 0.37, 0.35)


RESTART = dict(start_delay=40e-12, ctrl_delay=60e-12)


def test_model_span_from_vpb_reaches_the_lock_point():
    # params()'s ring runs at N f_ref with vint at 0.35 V: from vpb 20 mV under
    # it the loop climbs to about 0.35 V and vprop swings about its bias
    p = params()
    span = ld.model_span(p, RESTART, 0.33)
    assert span[0] == pytest.approx(0.33 - ld.SPAN_MARGIN_VINT, abs=1e-3)
    assert 0.35 + ld.SPAN_MARGIN_VINT < span[1] < 0.37 + ld.SPAN_MARGIN_VINT
    assert span[2] < p.vpb - ld.SPAN_MARGIN_VPROP < p.vpb + ld.SPAN_MARGIN_VPROP < span[3]
    # from above the lock point the span lies the other way
    down = ld.model_span(p, RESTART, 0.37)
    assert down[1] == pytest.approx(0.37 + ld.SPAN_MARGIN_VINT, abs=1e-3)
    assert down[0] < 0.35 - ld.SPAN_MARGIN_VINT + 0.005


def span_trace(vint, vprop):
    t = np.linspace(0.0, 1e-6, 1001)
    return {"time": t, "vint": np.asarray(vint, float) + 0 * t, "vprop": np.asarray(vprop, float) + 0 * t}


def test_span_check_passes_a_trace_inside_and_ignores_before_the_wake():
    w = span_trace(0.35, 0.35)
    w["vint"][:100] = 0.43            # vh before the wake at 100 ns
    lines = []
    ld.check_span(w, 0.1e-6, SPAN, lines.append)
    assert any("vint after the wake 0.3500 to 0.3500 V" in ln for ln in lines)


@pytest.mark.parametrize("name,value", [("vint", 0.329), ("vint", 0.411), ("vprop", 0.259), ("vprop", 0.521)])
def test_span_check_refuses_a_trace_that_leaves_it(name, value):
    w = span_trace(0.35, 0.35)
    w[name][700] = value
    with pytest.raises(ld.LoopDeckError, match=f"leaves the view's fitted span: {name}"):
        ld.check_span(w, 0.1e-6, SPAN, lambda m: None)


def test_span_check_refuses_a_trace_without_samples():
    w = span_trace(0.35, 0.35)
    w["vprop"][500] = float("nan")
    with pytest.raises(ld.LoopDeckError, match="no finite vprop"):
        ld.check_span(w, 0.1e-6, SPAN, lambda m: None)


def test_run_refuses_a_view_deck_without_its_span(tmp_path):
    (tmp_path / "view").mkdir()
    d = ld.write_phase_deck(tmp_path / "view" / "view.sp", "h", "c", VDD, 22, 3, VIEW)
    # a stand-in loop.dat over the whole span: the refusal comes before any measurement
    t = np.linspace(0, d["t_stop"], 50)
    flat = 0 * t + 0.35
    np.savetxt(tmp_path / "view" / "loop.dat", np.column_stack([t, 0 * t, t, 0 * t, t, flat, t, flat]))
    ctx = dict(header="h", netlist="c", vdd=VDD, corner="tt", work=tmp_path, log=lambda s: None,
               cal=dict(band=22, code=3, v_preset=0.37), shift=-100e-12, params=None, reuse=True,
               view=VIEW)
    with pytest.raises(ld.LoopDeckError, match="needs the view's fitted span"):
        ld.run(ctx, "view")


VIEW = dict(f0=3.2e9, vi0=0.37, vp0=0.35, ki1=1.3e9, ki2=-4e9, ki3=20e9, kp1=0.5e9, kp2=-1.5e9,
            kp3=-3e9, kx=0.7e9, ndiv=8, lat=45e-12)


def test_view_level_replaces_ring_and_divider_only():
    text = ld.view_level(ROOT / "analog" / "pll.sp", VIEW)
    lines = text.splitlines()
    names = [ln.split()[0] for ln in lines if ln.strip() and not ln.startswith(("*", "+"))]
    assert "Xout" not in names and "Xdiv" not in names
    for keep in ("Xbias", "Xpfd", "Xcpi", "Xcpp", "Xlf", "Cw_fdiv", ".ends"):
        assert keep in names
    k = next(i for i, ln in enumerate(lines) if ln.startswith("Xvco"))
    vco = lines[k] + lines[k + 1][1:]
    assert vco.split()[1:16] == ["vint", "vprop", "ring_en", "run", "b4", "b3", "b2", "b1", "b0",
                                 "nc3", "a1", "a0", "fdiv", "vdd", "vss"]
    assert "lat=4.5e-11" in vco and "kx=700000000" in vco
    assert ".subckt phase_out" not in text
    assert names.index("Xvco") < names.index(".ends")


def test_view_pins_are_the_views_ports():
    text = (ROOT / "behav" / "vco_div.sp").read_text()
    assert list(ld.VIEW_PINS) == [p.lower() for p in ld._subckt_ports(text, "vco_div")]


def test_view_level_takes_the_nets_of_xout_and_xdiv(tmp_path):
    # Xout's vprop pin moved onto vpb and Xdiv's fdiv renamed: the view follows both
    text = (ROOT / "analog" / "pll.sp").read_text()
    out = next(ln for ln in text.splitlines() if ln.startswith("Xout "))
    div = next(ln for ln in text.splitlines() if ln.startswith("Xdiv "))
    assert out.split()[2] == "vprop" and div.split()[6] == "fdiv"
    moved = text.replace(out, out.replace(" vprop ", " vpb ", 1)).replace(div, div.replace(" fdiv ", " fdx ", 1))
    (tmp_path / "pll.sp").write_text(moved)
    lines = ld.view_level(tmp_path / "pll.sp", VIEW).splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("Xvco"))
    nets = lines[k].split()[1:-1]
    assert nets[:3] == ["vint", "vpb", "ring_en"] and nets[12] == "fdx"


def test_view_level_refuses_an_xout_of_the_wrong_shape(tmp_path):
    text = (ROOT / "analog" / "pll.sp").read_text()
    out = next(ln for ln in text.splitlines() if ln.startswith("Xout "))
    (tmp_path / "pll.sp").write_text(text.replace(out, out.replace(" dck ", " ", 1)))
    with pytest.raises(ld.LoopDeckError, match="phase_out"):
        ld.view_level(tmp_path / "pll.sp", VIEW)


def test_view_level_refuses_a_pll_without_its_ring(tmp_path):
    with pytest.raises(ld.LoopDeckError):
        ld.view_level(CASES / "pll_ports.sp", VIEW)


def test_phase_deck_needs_every_view_parameter(tmp_path):
    with pytest.raises(ld.LoopDeckError, match="lat"):
        ld.write_phase_deck(tmp_path / "view.sp", "h", "c", VDD, 22, 3,
                            {k: v for k, v in VIEW.items() if k != "lat"})


def test_phase_deck_computes_only_what_it_saved(tmp_path):
    ld.write_phase_deck(tmp_path / "view.sp", "h", "c", VDD, 22, 3, VIEW)
    text = (tmp_path / "view.sp").read_text()
    # no supply current is saved in the view deck: computing it stops ngspice's control block
    assert "i(vddpll)" not in text
    assert "let vint = v(xpll.vint)" in text and "wrdata loop.dat v(ref) v(fdiv) vint vprop\n" in text


def test_start_decks_run_again_at_half_the_step_on_timestep_too_small(tmp_path, monkeypatch):
    # at ff_cold part (a)'s deck stopped at refb at 5 ps (run C21); both
    # starts run again at 2.5 ps when either stops there, so the two halves
    # come from one step, and any other failure, or a second stop, is not retried
    from decks import loopdeck, spice
    ctx = dict(work=tmp_path, vdd=0.7, header=tmp_path / "h.sp", netlist=tmp_path / "n.sp", corner="ff_cold",
               log=lambda m: None, cal=dict(band=3, code=2, v_preset=0.36))
    steps = {"plus": [], "minus": []}
    failure = {}

    class Stop(Exception):
        pass

    def run_deck(deck, log, cpu_s):
        name = deck.parent.name.removeprefix("start_")
        step = float(re.search(r"^\.tran (\S+)", deck.read_text(), re.M).group(1))
        steps[name].append(step)
        if step > 4e-12 and name == "plus":
            deck.with_suffix(".log").write_text(failure["log"])
            raise spice.SimError(f"{deck.name}: ngspice exit code 1")
        if step > 4e-12:
            return 1.0, 1.0
        raise Stop()
    monkeypatch.setattr(loopdeck, "run_deck", run_deck)
    failure["log"] = 'doAnalyses: TRAN:  Timestep too small; trouble with node "refb"'
    with pytest.raises(Stop):
        loopdeck.run(ctx, "start")
    for name in steps:
        assert steps[name] == pytest.approx([5e-12, 2.5e-12])

    for name in steps:
        steps[name].clear()
    failure["log"] = "Error: no such vector"
    with pytest.raises(spice.SimError):
        loopdeck.run(ctx, "start")
    assert steps == {"plus": [pytest.approx(5e-12)], "minus": [pytest.approx(5e-12)]}
