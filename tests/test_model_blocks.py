"""Measurement code of the model bench's block runs (decks/blocks.py, decks/common.py)."""
import os
from pathlib import Path

import numpy as np
import pytest

from decks import blocks as b
from decks import common as c
from decks import spice

CASES = Path(__file__).parent / "cases"
T = 2.5e-9


def pfd_train(offsets, t_on=80e-12, delay=10e-12, dead=0.0):
    """ref edges at k T, fb at k T + d; up starts at ref + delay, dn at fb +
    delay, both end t_on after the later start. Within `dead` of zero the
    later pulse starts with the earlier one."""
    ref = np.arange(1, len(offsets) + 1) * T
    fb = ref + np.asarray(offsets)
    up, dn = [], []
    for r, f in zip(ref, fb):
        su, sd = r + delay, f + delay
        if abs(f - r) <= dead:
            sd = su = min(su, sd)
        end = max(su, sd) + t_on
        up.append((su, end - su))
        dn.append((sd, end - sd))
    return ref, fb, up, dn


def test_pfd_known_answer_and_sign():
    d = [-16e-12, -8e-12, 0.0, 8e-12, 16e-12]
    figs = b.pfd_figures(*pfd_train(d, t_on=80e-12), T)
    assert figs["t_on"] == pytest.approx(80e-12, abs=0.01e-12)
    assert figs["gain"] == pytest.approx(1.0, abs=1e-6)   # up and dn swapped: -1
    assert figs["dead_zone"] == 0.0
    # t_on of 40 ps must read 40, not 80 (factor of 2)
    assert b.pfd_figures(*pfd_train(d, t_on=40e-12), T)["t_on"] == pytest.approx(40e-12, abs=0.01e-12)


def test_pfd_swapped_outputs_fail():
    # up read from dn and dn from up: where fb leads, no pulse follows the ref edge
    ref, fb, up, dn = pfd_train([-12e-12, -4e-12, 4e-12, 12e-12])
    with pytest.raises(b.BlockError):
        b.pfd_figures(ref, fb, dn, up, T)


def test_pfd_dead_zone_seen():
    d = [-12e-12, -6e-12, -3e-12, 0.0, 3e-12, 6e-12, 12e-12]
    figs = b.pfd_figures(*pfd_train(d, dead=4e-12), T)
    assert figs["dead_zone"] == pytest.approx(3e-12)


def test_pfd_missing_lagging_pulse_fails():
    ref, fb, up, dn = pfd_train([-8e-12, 0.0, 8e-12])
    dn[1] = (dn[1][0] + T / 2, dn[1][1])   # the dn pulse of cycle 1 never starts near its edge
    with pytest.raises(b.BlockError):
        b.pfd_figures(ref, fb, up, dn, T)


def test_pfd_missing_fb_edge_fails():
    ref, fb, up, dn = pfd_train([-8e-12, 0.0, 8e-12, 4e-12])
    with pytest.raises(b.BlockError):
        b.pfd_figures(ref, fb[:2], up, dn, T)


def test_pulses_pairs_rise_with_next_fall():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t > 1e-9) & (t < 1.3e-9), 0.7, 0.0) + np.where((t > 5e-9) & (t < 5.1e-9), 0.7, 0.0)
    p = b.pulses(t, v, 0.35)
    assert len(p) == 2
    assert p[0][1] == pytest.approx(0.3e-9, abs=2e-12)
    assert p[1][1] == pytest.approx(0.1e-9, abs=2e-12)


def restart_case(n=8, f=3.2e9, first_ph=0.1e-9, latency=70e-12, offset_ref=0.0):
    t_vco = 1 / f
    ref = 0.5e-9 + np.arange(5) * T
    t_ctrl = ref[1] + 68e-12
    ph = t_ctrl + first_ph + np.arange(3 * n) * t_vco
    fdiv = np.array([ph[n - 1] + latency, ph[2 * n - 1] + latency])
    return ref, fdiv, ph, t_ctrl


def test_restart_known_answer():
    n, f = 8, 3.2e9
    ref, fdiv, ph, t_ctrl = restart_case(n, f)
    fig = b.restart_figures(ref, fdiv, ph, t_ctrl, n)
    assert fig["t_div"] == pytest.approx(70e-12, abs=0.01e-12)
    assert fig["f"] == pytest.approx(f, rel=1e-9)
    assert fig["ctrl_delay"] == pytest.approx(68e-12, abs=0.01e-12)
    # the model's ring starts one period before the first rising edge
    assert fig["start_delay"] == pytest.approx(68e-12 + 0.1e-9 - 1 / f, abs=0.01e-12)
    expect = t_ctrl + 0.1e-9 + (n - 1) / f + 70e-12 - ref[2]
    assert fig["offset"] == pytest.approx(expect, abs=0.01e-12)


def test_restart_offset_sign():
    ref, fdiv, ph, t_ctrl = restart_case()
    late = b.restart_figures(ref, fdiv + 30e-12, ph, t_ctrl, 8)["offset"]
    early = b.restart_figures(ref, fdiv - 30e-12, ph, t_ctrl, 8)["offset"]
    assert late - early == pytest.approx(60e-12, abs=0.01e-12)


def test_restart_missing_edges_fail():
    ref, fdiv, ph, t_ctrl = restart_case()
    with pytest.raises(b.BlockError):
        b.restart_figures(ref, fdiv[:1], ph, t_ctrl, 8)
    with pytest.raises(b.BlockError):
        b.restart_figures(ref, fdiv, ph[:3], t_ctrl, 8)
    with pytest.raises(b.BlockError):
        b.restart_figures(ref[:2], fdiv, ph, t_ctrl, 8)


def test_droop_known_answer():
    t = np.linspace(0, 10.5e-6, 1051)
    v = 0.35 - 1e-3 * t / 10e-6
    fig = b.droop_figures(t, v, 0.5e-6, 10e-6, 5e-12)
    assert fig["droop"] == pytest.approx(1e-3, rel=1e-6)
    assert fig["i_leak"] == pytest.approx(0.5e-9, rel=1e-6)
    rising = b.droop_figures(t, 0.35 + 1e-3 * t / 10e-6, 0.5e-6, 10e-6, 5e-12)
    assert rising["i_leak"] == pytest.approx(-0.5e-9, rel=1e-6)


def test_droop_short_or_garbled_record_fails():
    t = np.linspace(0, 5e-6, 100)
    with pytest.raises(b.BlockError):
        b.droop_figures(t, 0.35 + 0 * t, 0.5e-6, 10e-6, 5e-12)
    t = np.linspace(0, 10.5e-6, 100)
    v = 0.35 + 0 * t
    v[50] = np.nan
    with pytest.raises(b.BlockError):
        b.droop_figures(t, v, 0.5e-6, 10e-6, 5e-12)


def test_division_error_worst_in_either_order():
    t_in, n = 0.2e-9, 6
    for order in (0, 1):
        out = [0.0]
        for k in range(12):
            stretch = {4: 0.01, 7: -0.03} if order == 0 else {4: -0.03, 7: 0.01}
            out.append(out[-1] + (n + stretch.get(k, 0.0)) * t_in)
        ck = np.arange(0, out[-1] + t_in, t_in)
        err, note = b.division_error(ck, np.array(out), n, skip=2, count=8)
        assert err == pytest.approx(0.03, abs=1e-3)
        assert note == ""


def test_division_error_factor_of_two_and_stop():
    t_in = 0.2e-9
    ck = np.arange(0, 200 * t_in, t_in)
    out = np.arange(0, 150 * t_in, 12 * t_in)          # divides by 12, not 6
    assert b.division_error(ck, out, 6, skip=2, count=8)[0] == pytest.approx(6.0, abs=1e-6)
    err, note = b.division_error(ck, out[:5], 6, skip=2, count=8)
    assert err == 6.0 and "stopped" in note


def test_pump_log_read():
    text = (CASES / "model_pumps.log").read_text()
    levels, cur = b.parse_pump_log(text, ["n8c0", "n8c7"])
    assert levels["vpb"] == pytest.approx(0.349903)
    assert cur["n8c0"][2] == pytest.approx(80.0538e-6)
    assert cur["n8c7"][1] == pytest.approx(22.8777e-6)


def test_pump_log_garbled_fails():
    text = (CASES / "model_pumps.log").read_text()
    with pytest.raises(b.BlockError):
        b.parse_pump_log(text, ["n8c0", "n8c4"])                    # a point missing
    with pytest.raises(b.BlockError):
        b.parse_pump_log(text.replace("1.176E-05", "-1.176E-05"), ["n8c0"])   # a negative current
    with pytest.raises(b.BlockError):
        b.parse_pump_log(text.replace("8.00538E-05", "nan"), ["n8c0"])
    with pytest.raises(b.BlockError):
        b.parse_pump_log(text.replace("1.176E-05 ", "1.176E-05 x"), ["n8c0"])
    with pytest.raises(b.BlockError):
        b.parse_pump_log(text.replace("pumps-levels", "levels"), ["n8c0"])


def test_mismatch_pct():
    assert b.mismatch_pct(10.2e-6, 9.8e-6) == pytest.approx(4.0)
    assert b.mismatch_pct(9.8e-6, 10.2e-6) == pytest.approx(4.0)


def test_design_values_from_netlist():
    vals = c.design_values((CASES / "model_loop_filter.sp").read_text())
    assert vals == pytest.approx({"c_i": 4.5e-12, "r_p": 6.2e3, "c_p": 0.35e-12})


def test_design_values_missing_fails():
    text = (CASES / "model_loop_filter.sp").read_text()
    with pytest.raises(b.BlockError):
        c.design_values(text.replace("Rp vprop vpb {6.2k*r_spread}", ""))
    with pytest.raises(b.BlockError):
        c.design_values(text.replace("loop_filter", "other"))


def test_spice_numbers():
    assert c.spice_number("5p") == pytest.approx(5e-12)
    assert c.spice_number("5k") == pytest.approx(5e3)
    assert c.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(b.BlockError):
        c.spice_number("5 pF")


def test_other_header():
    text = "* tt\n.include models\n.temp 27\n.param vdd=0.7\n"
    assert ".temp 110\n" in c.other_header(text, 110)
    with pytest.raises(b.BlockError):
        c.other_header("* no temperature\n", 110)


def test_drift_temps():
    assert b.drift_temps("ss_hot", 110) == [0.0]
    assert b.drift_temps("ff_cold", 0) == [110.0]
    assert b.drift_temps("tt", 27) == [110.0]


def test_deck_made_again_with_a_smaller_step(monkeypatch, tmp_path):
    tried = []

    def fake_run(ctx, name, lines, span, tmax, expect=(), group="blocks"):
        tried.append(tmax)
        if tmax > 2e-12:
            raise b.BlockError("d.sp: ngspice exit code 1")
        return "folder", "log"
    monkeypatch.setattr(c, "run_deck", fake_run)
    ctx = type("C", (), {"log": staticmethod(lambda s: None), "work": tmp_path})()
    (tmp_path / "d").mkdir()
    (tmp_path / "d" / "d.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert c.run_deck_steps(ctx, "d", lambda t: [], 1e-8, [3e-12, 1.5e-12]) == ("folder", "log")
    assert tried == [3e-12, 1.5e-12]
    tried.clear()
    with pytest.raises(b.BlockError):
        c.run_deck_steps(ctx, "d", lambda t: [], 1e-8, [3e-12, 2.5e-12])    # both too large


def test_other_deck_failures_are_not_retried(monkeypatch, tmp_path):
    tried = []

    def fake_run(ctx, name, lines, span, tmax, expect=(), group="blocks"):
        tried.append(tmax)
        raise b.BlockError("d.sp: ngspice exit code 1")
    monkeypatch.setattr(c, "run_deck", fake_run)
    ctx = type("C", (), {"log": staticmethod(lambda s: None), "work": tmp_path})()
    (tmp_path / "d").mkdir()
    (tmp_path / "d" / "d.log").write_text("Error: unknown subckt\n")
    with pytest.raises(b.BlockError):
        c.run_deck_steps(ctx, "d", lambda t: [], 1e-8, [3e-12, 1.5e-12])
    assert tried == [3e-12]


def test_a_note_on_stderr_does_not_split_an_echoed_line(tmp_path, monkeypatch):
    # ngspice buffers stdout and not stderr: a fake ngspice that flushes half
    # an echo line, then writes a note on stderr, then the rest of the line
    # (as at ff_cold's pump deck, where gmin stepping notes split a figure line)
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/usr/bin/env python3\n"
                    "import sys\n"
                    "sys.stdout.write('pumps-point n10'); sys.stdout.flush()\n"
                    "sys.stderr.write('Note: Starting dynamic gmin stepping\\n'); sys.stderr.flush()\n"
                    "sys.stdout.write('v0 1e-05 1e-05 0.0002 0.0002\\nhokku-run-complete\\n')\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    deck = tmp_path / "run" / "pumps.sp"
    deck.parent.mkdir()
    deck.write_text("* fake\n.end\n")
    text, _ = spice.run(deck, cpu_s=60)
    assert "pumps-point n10v0 1e-05 1e-05 0.0002 0.0002" in text.splitlines()
    assert "Note: Starting dynamic gmin stepping" in text
    assert (deck.parent / "pumps.log").read_text() == text


def test_lock_slopes_known_answer_in_two_decks(monkeypatch):
    # a ring linear in both inputs: the central differences give its slopes,
    # taken in two ring decks of ten points each
    calls = []

    class FakeRing:
        def __init__(self, ctx, tag="ring", header=None, group="calibration"):
            self.tag = tag

        def __call__(self, points):
            calls.append((self.tag, len(points)))
            return [0.4e9 * (band + 6) + 1.5e9 * (vi - 0.35) + 0.5e9 * (vp - 0.35) for band, vi, vp in points]

    monkeypatch.setattr(b, "Ring", FakeRing)

    class Ctx:
        vdd = 0.7

        @staticmethod
        def log(text):
            pass

    tables = {band: dict(vint=[0.2, 0.273, 0.35, 0.427, 0.5], vprop0=0.35,
                         f=[0.4e9 * (band + 6) + 1.5e9 * (v - 0.35) for v in (0.2, 0.273, 0.35, 0.427, 0.5)],
                         kvp=0.4e9) for band in range(5)}
    cal = {n: type("Cal", (), dict(band=n - 6, slope=800.0))() for n in range(6, 11)}
    got = b.lock_slopes(Ctx, cal, tables)
    for n, r in got.items():
        assert r["kvi"] == pytest.approx(1.5e9, rel=1e-9)
        assert r["kvp"] == pytest.approx(0.5e9, rel=1e-9)
        assert r["band"] == n - 6 and r["v_lock"] == pytest.approx(0.35, abs=1e-6)
    assert sorted(calls) == [("lockslope0_", 10), ("lockslope1_", 10)]
