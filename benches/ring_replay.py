#!/usr/bin/env python3
"""The ring and divider of a part (c) run against the view's static surface and fixed latency (R52)."""

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from decks import guard, spice  # noqa: E402
from decks import loopdeck as ld  # noqa: E402
from model import loopsim, measure  # noqa: E402

N_DIV = ld.N_DIV
PRE_CYCLES = 16         # reference cycles before each step: the settled state and the ring's offset
WINDOWS = {             # window: (first stepped edge, last compared edge)
    "phase": (ld.K_PHASE, ld.K_FREQ - 1),
    "freq": (ld.K_FREQ, ld.K_FREQ + ld.STEP_CYCLES - 1),
}
PWL_TOL = {"vint": 2e-6, "vprop": 10e-6}    # V: the replay's PWL within this of every recorded sample
PREROLL = 6e-9          # the replayed ring runs this long (less up to N of its cycles) before the window
EN_START = 0.4e-9       # the replay's ring stopped until then, its drivers and bias settled
EN_DELAY = 11e-12       # ring_en's half swing after its INVx1's input's (10.7 ps at ff_hot, run RP0); the
                        # replay logs its phase error at the window's first edge, which holds the rest
STATIC_LEVELS = (7, 9)  # vint and vprop levels of the static ring's table, evenly over the view's span
STATIC_HOLD = 3.5e-9    # each table point held this long ...
STATIC_SETTLE = 1.0e-9  # ... and timed after this (the period settles within one after a 20 mV step, RP0)
STATIC_DEGREE = 5       # the table's polynomial: at degree 5 its residual is the points' own scatter, about
                        # 30 ppm (run RP1); the view's cubic leaves 300 ppm RMS there
PULSE_KICKS = (0.0, 0.03, 0.06, 0.10, -0.06)   # V: the proportional node's kick each reference cycle
PULSE_SEGMENT = 25e-9   # each kick's train held this long, timed over its last PULSE_TIMED
PULSE_TIMED = 15e-9
PULSE_RISE = 50e-12     # a kick's rise, as a pump pulse of that width charges C_p
PULSE_TAU = 1.28e-9     # its decay: R_p C_p at the fast corners (4 kOhm, 0.32 pF)
SURFACE_AGREE = 2e-4    # the refitted surface within this share of the logged one at its points
FB_LOAD = 0.4e-15       # fdiv's load in the pll besides its wire: the PFD's fb clock gate (NAND2, 2 + 2
                        # fins at 0.042 fF, Miller) and its wire, about
# Recorded cost a time point (run RP0, the replay deck at ff_hot with its inputs held, 5 ps:
# 7.4 ms): the guard on a hung replay allows guard.MULTIPLE times a little more.
POINT_COST_S = 0.012


LABELS = {"ring": "the ring's (against the surface)", "plant": "the fitted plant's (against the surface)",
          "both": "the ring's (against the surface) and the divider's", "divider": "the divider's",
          "static_ring": "the ring's (against its static table)",
          "static_plant": "the fitted plant's (against the static table)",
          "static_both": "the ring's (against its static table) and the divider's"}


class ReplayError(RuntimeError):
    """The run folder cannot give the figure asked for."""


# THE RUN FOLDER

def deck_facts(text):
    """Corner, band, trim, supply and largest step of a part (c) deck (loop.sp)."""
    title = re.search(r"whole transistor pll at (\S+), N = (\d+), band (\d+), trim (\d+)", text)
    vdd = re.search(r"(?m)^Vddpll vddpll 0 (\S+)\s*$", text)
    tran = re.search(r"(?m)^\.tran (\S+) (\S+) 0 (\S+)\s*$", text)
    if not (title and vdd and tran):
        raise ReplayError("not a part (c) deck: no title with corner, N, band and trim, "
                          "no Vddpll or no .tran line")
    if int(title.group(2)) != N_DIV:
        raise ReplayError(f"a deck at N = {title.group(2)}, the replay is for N = {N_DIV}")
    return dict(corner=title.group(1).rstrip(","), band=int(title.group(3)), code=int(title.group(4)),
                vdd=float(vdd.group(1)), t_max=float(tran.group(3)), t_stop=float(tran.group(2)))


_NUM = r"([-+]?[0-9.]+)"


def view_from_log(text):
    """The view of a steps bench log: its surface refitted from the logged
    ring points as the bench fits it (decks/loopdeck.fit_surface), checked
    against the logged coefficients, and the restart's figures behind its
    latency (t_div, the ring's start and the control edge, lat)."""
    lines = text.splitlines()
    start = next((k for k, ln in enumerate(lines) if "view span from the model" in ln), None)
    end = next((k for k, ln in enumerate(lines) if re.search(r"\] view: f ", ln)), None)
    restart = [ln for ln in lines if re.search(r"\] restart N 8, ", ln)]
    if start is None or end is None or end < start or len(restart) != 1:
        raise ReplayError("the log has no view span, no view line after it or not one N 8 restart line")
    points, freqs = [], []
    for ln in lines[start:end]:
        m = re.search(rf"ring band +\d+ vint {_NUM} V vprop {_NUM} V: {_NUM} GHz", ln)
        if m:
            points.append((float(m.group(1)), float(m.group(2))))
            freqs.append(float(m.group(3)) * 1e9)
    v = re.search(rf"view: f {_NUM} GHz at vint {_NUM} V, vprop {_NUM} V; K_vi {_NUM} GHz/V "
                  rf"\({_NUM} GHz/V2, {_NUM} GHz/V3\), K_vp {_NUM} GHz/V \({_NUM} GHz/V2, {_NUM} GHz/V3\), "
                  rf"cross {_NUM} GHz/V2; .* latency {_NUM} ps", lines[end])
    r = re.search(rf"t_div {_NUM} ps, ring start {_NUM} ps and controls {_NUM} ps", restart[0])
    sp = re.search(rf"vint {_NUM} to {_NUM} V, vprop {_NUM} to {_NUM} V", lines[start])
    if not (v and r and sp):
        raise ReplayError("the view or restart line does not read as the bench writes it")
    logged = dict(zip(("f0", "vi0", "vp0", "ki1", "ki2", "ki3", "kp1", "kp2", "kp3", "kx", "lat"),
                      (float(x) for x in v.groups())))
    try:
        fit, resid = ld.fit_surface(points, freqs, logged["vi0"], logged["vp0"])
    except ld.LoopDeckError as err:
        raise ReplayError(f"the logged surface points: {err}") from None
    # the refit from 4-digit frequencies against the surface of the logged 3- and 4-digit coefficients
    coef = {k: logged[k] * 1e9 for k in ("f0", "ki1", "ki2", "ki3", "kp1", "kp2", "kp3", "kx")}
    a, _ = loopsim.surface_ring(vi0=logged["vi0"], vp0=logged["vp0"], **coef)
    b, _ = loopsim.surface_ring(vi0=logged["vi0"], vp0=logged["vp0"], **fit)
    apart = max(abs(a(x, y) - b(x, y)) / b(x, y) for x, y in points)
    if apart > SURFACE_AGREE:
        raise ReplayError(f"the refitted surface lies {apart * 1e6:.0f} ppm from the logged one")
    t_div, start_delay, ctrl_delay = (float(x) * 1e-12 for x in r.groups())
    return dict(fit=fit, resid=resid, vi0=logged["vi0"], vp0=logged["vp0"], lat=logged["lat"] * 1e-12,
                t_div=t_div, start_delay=start_delay, ctrl_delay=ctrl_delay,
                points=len(points), apart=apart, span=tuple(float(x) for x in sp.groups()))


def surface(view):
    """The view's f(vint, vprop), for arrays."""
    ring, _ = loopsim.surface_ring(vi0=view["vi0"], vp0=view["vp0"], **view["fit"])
    return ring


def run_edges(w, vdd):
    """Reference edges at the pll's pin (paired with the deck's schedule),
    fdiv's and phase line 0's rising edges."""
    t = w["time"]
    half = vdd / 2
    ref, _ = ld.match_ref_edges(measure.crossings(t, w["ref"], half), ld.ref_edges_ideal()[0])
    return ref, measure.crossings(t, w["fdiv"], half), measure.crossings(t, w["ph0"], half)


# THE DIVIDER'S LATENCY

def clocking_edges(ph, fdiv, n=N_DIV):
    """For each fdiv rising edge, the index of the ph0 rising edge that
    clocked it (the last one before it) and the time from that edge to fdiv's.
    Consecutive clocking edges must lie n ph0 edges apart, and each latency
    within its ring period, or the pairing is not the divider's."""
    ph = np.asarray(ph, dtype=float)
    fdiv = np.asarray(fdiv, dtype=float)
    if ph.ndim != 1 or fdiv.ndim != 1 or ph.size < n + 1 or fdiv.size < 2:
        raise measure.MeasureError(f"{ph.size} ph0 and {fdiv.size} fdiv edges: too few to pair")
    if not (np.all(np.isfinite(ph)) and np.all(np.isfinite(fdiv))):
        raise measure.MeasureError("non-finite edge time")
    if np.any(np.diff(ph) <= 0) or np.any(np.diff(fdiv) <= 0):
        raise measure.MeasureError("edge times do not increase")
    idx = np.searchsorted(ph, fdiv) - 1
    if idx[0] < 0 or idx[-1] + 1 >= ph.size:
        raise measure.MeasureError("an fdiv edge without a ph0 edge before it and one after it")
    lat = fdiv - ph[idx]
    period = ph[idx + 1] - ph[idx]
    if np.any(lat >= period):
        raise measure.MeasureError("an fdiv edge a whole ring period or more after its ph0 edge")
    steps = np.diff(idx)
    if np.any(steps != n):
        k = int(np.argmax(steps != n))
        raise measure.MeasureError(f"fdiv edges {k} and {k + 1} lie {steps[k]} ph0 edges apart, not {n}")
    return idx, lat


def paired(ref_edges, fdiv, values):
    """values of the fdiv edges nearest each reference edge, within half a
    reference period (NaN where none)."""
    fdiv = np.asarray(fdiv, dtype=float)
    out = np.full(len(ref_edges), np.nan)
    for j, r in enumerate(ref_edges):
        k = int(np.argmin(np.abs(fdiv - r)))
        if abs(fdiv[k] - r) <= 0.5 * ld.T_REF:
            out[j] = values[k]
    return out


def window_stats(lat_by_cycle, k_step, k_last, pre=PRE_CYCLES):
    """The latency settled before a step (the mean of `pre` cycles), and its
    least, largest and furthest from settled over the cycles k_step..k_last."""
    lat = np.asarray(lat_by_cycle, dtype=float)
    before = lat[k_step - pre:k_step]
    during = lat[k_step:k_last + 1]
    if before.size != pre or during.size != k_last + 1 - k_step:
        raise measure.MeasureError(f"{lat.size} cycles: no {pre} before edge {k_step} and all to {k_last}")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(during))):
        raise measure.MeasureError("a cycle without its fdiv edge in the window")
    settled = float(np.mean(before))
    dev = during - settled
    k = int(np.argmax(np.abs(dev)))
    return dict(settled=settled, low=float(np.min(during)), high=float(np.max(during)),
                peak=float(dev[k]), peak_cycle=k + 1, dev=dev)


# THE RING AGAINST ITS STATIC SURFACE

def _surface_cycles(t, vint, vprop, ring, t_first):
    t = np.asarray(t, dtype=float)
    if not t[0] <= t_first < t[-1]:
        raise measure.MeasureError("the first edge lies outside the recorded inputs")
    tt = np.concatenate([[t_first], t[t > t_first]])
    f = np.asarray(ring(np.interp(tt, t, vint), np.interp(tt, t, vprop)), dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise measure.MeasureError("the surface gives no positive frequency on the inputs")
    return tt, f, np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(tt))])


def surface_edges(t, vint, vprop, ring, t_first, count):
    """Times of the 1st to count-th rising edge after one at t_first of a ring
    whose frequency is ring(vint, vprop) at every recorded sample (trapezoids
    between samples, the inputs linear between them)."""
    tt, _, cycles = _surface_cycles(t, vint, vprop, ring, t_first)
    if cycles[-1] < count:
        raise measure.MeasureError(f"the inputs span {cycles[-1]:.1f} of the ring's {count} cycles")
    return np.interp(np.arange(1, count + 1), cycles, tt)


def surface_phase(t, vint, vprop, ring, edges):
    """The static surface's cycles from edges[0] to each of the edges, and
    its frequency there."""
    tt, f, cycles = _surface_cycles(t, vint, vprop, ring, float(edges[0]))
    if edges[-1] > tt[-1]:
        raise measure.MeasureError("an edge lies after the recorded inputs")
    return np.interp(edges, tt, cycles), np.interp(edges, tt, f)


def ring_residual(edges, cycles, freq, t_step):
    """The ring's lag behind the static surface at each of its edges: the
    surface's cycles from the first edge less the ring's, over the surface's
    frequency there (s). Raw, and with the ring's offset taken out: a
    constant share of its cycles (the ring a little off its surface at the
    run's step, which the loop takes up in vint), fitted by least squares
    over the edges before t_step. Returns (raw, offset out, the offset in
    ppm, positive when the ring runs slow)."""
    e = np.asarray(edges, dtype=float)
    c = np.asarray(cycles, dtype=float)
    f = np.asarray(freq, dtype=float)
    if not (e.shape == c.shape == f.shape) or e.ndim != 1:
        raise measure.MeasureError(f"{e.size} ring edges against {c.size} and {f.size} of the surface")
    if not (np.all(np.isfinite(c)) and np.all(np.isfinite(f)) and np.all(f > 0)):
        raise measure.MeasureError("non-finite or non-positive surface phase or frequency")
    m = np.arange(e.size, dtype=float)
    lead = c - m
    pre = e < t_step
    if np.count_nonzero(pre) < 3:
        raise measure.MeasureError("fewer than three ring edges before the step to fit its offset")
    share = float(m[pre] @ lead[pre]) / float(m[pre] @ m[pre])
    return lead / f, (lead - share * m) / f, share * 1e6


def plant_fit(edges, lead, t, vint, vprop, t_step):
    """The ring's departure from its surface read as a plant: the surface's
    lead over the ring (cycles at the ring's edges) fitted by least squares as
    L0 - d0 (t - t0) - a I_vint(t) - b I_vprop(t) + c dvprop(t), where I is
    the integral from the first edge of the input less its mean before
    t_step and dvprop that difference itself. d0 is a constant frequency
    error (Hz), a and b the ring's K_vi and K_vp less the surface's (Hz/V),
    c = K_vp tau for a lag tau of the ring's frequency behind vprop (Hz s/V).
    Returns them, the fit's RMS residual (cycles) and the lead that the
    fitted a, b and c make (cycles, at the edges)."""
    e = np.asarray(edges, dtype=float)
    y = np.asarray(lead, dtype=float)
    t = np.asarray(t, dtype=float)
    if e.shape != y.shape or e.size < 8 or not np.all(np.isfinite(y)):
        raise measure.MeasureError(f"{e.size} edges and {y.size} leads: no plant to fit")
    if e[0] < t[0] or e[-1] > t[-1] or not e[0] < t_step < e[-1]:
        raise measure.MeasureError("the edges or the step lie outside the recorded inputs")
    tt = np.concatenate([[e[0]], t[(t > e[0]) & (t < e[-1])], [e[-1]]])
    areas, jumps = [], []
    for v in (vint, vprop):
        x = np.interp(tt, t, v)
        area = np.concatenate([[0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(tt))])
        mean = float(np.interp(t_step, tt, area)) / (t_step - e[0])
        areas.append(np.interp(e, tt, area) - mean * (e - e[0]))
        jumps.append(np.interp(e, t, v) - mean)
    a = np.column_stack([np.ones_like(e), -(e - e[0]), -areas[0], -areas[1], jumps[1]])
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise measure.MeasureError("the inputs do not move enough to tell the plant's terms apart")
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    rms = float(np.sqrt(np.mean((a @ coef - y) ** 2)))
    plant = a[:, 2:] @ coef[2:]
    return dict(d0=float(coef[1]), a=float(coef[2]), b=float(coef[3]), c=float(coef[4]), rms=rms,
                lead=plant)


def per_reference_cycle(values, ref_edges, edges):
    """values at the ring edges nearest each reference edge's cycle start (the
    last ring edge at or before it)."""
    edges = np.asarray(edges, dtype=float)
    k = np.searchsorted(edges, np.asarray(ref_edges, dtype=float), side="right") - 1
    if np.any(k < 0):
        raise measure.MeasureError("a reference edge before the first ring edge")
    return np.asarray(values, dtype=float)[k]


# THE STATIC RING

def static_points(span, levels=STATIC_LEVELS):
    """(vint, vprop) on an even grid over span = (vint_lo, vint_hi, vprop_lo,
    vprop_hi), vint the outer loop."""
    return ld.surface_points(span, levels)


def static_inputs(points, t_start, hold=STATIC_HOLD, ramp=20e-12):
    """PWL (t, v) of vint and vprop holding each point for `hold` from
    t_start, with ramps of `ramp` between points; and each point's start."""
    starts = t_start + hold * np.arange(len(points))
    out = []
    for j in range(2):
        t, v = [0.0], [points[0][j]]
        for k in range(1, len(points)):
            t += [starts[k] - ramp, starts[k]]
            v += [points[k - 1][j], points[k][j]]
        t.append(starts[-1] + hold)
        v.append(points[-1][j])
        out.append((np.array(t), np.array(v)))
    return out[0], out[1], starts


def static_frequencies(edges, starts, hold=STATIC_HOLD, settle=STATIC_SETTLE, least=6):
    """The ring's frequency in each held segment over the most rising edges
    after the segment's first `settle` that make an even count of periods;
    each needs `least` periods."""
    e = np.asarray(edges, dtype=float)
    out = []
    for k, t0 in enumerate(starts):
        seg = e[(e >= t0 + settle) & (e < t0 + hold)]
        if seg.size < least + 1:
            raise measure.MeasureError(f"table point {k}: {seg.size} edges after its settle, "
                                       f"{least + 1} needed")
        # an even count of periods: at the deck's step successive periods alternate by
        # about 0.24 ps (RP0), which an odd count leaves in the mean
        out.append(measure.frequency(seg[:seg.size - (seg.size - 1) % 2]))
    return np.array(out)


def static_ring(points, freqs, levels=STATIC_LEVELS, degree=STATIC_DEGREE):
    """The ring's static frequency from the table: a least-squares polynomial
    of total degree `degree` in vint and vprop about the table's centre.
    Returns f(vint, vprop) and its partial derivatives, for arrays, and the
    fit's RMS residual over f."""
    pts = np.asarray(points, dtype=float)
    f = np.asarray(freqs, dtype=float)
    nvi, nvp = levels
    if pts.shape != (nvi * nvp, 2) or f.shape != (nvi * nvp,) or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise measure.MeasureError(f"a static table of {pts.shape} points and {f.shape} frequencies, "
                                   f"{nvi} x {nvp} expected")
    vi = pts[::nvp, 0]
    vp = pts[:nvp, 1]
    if not (np.allclose(pts[:, 0], np.repeat(vi, nvp)) and np.allclose(pts[:, 1], np.tile(vp, nvi))
            and np.all(np.diff(vi) > 0) and np.all(np.diff(vp) > 0)):
        raise measure.MeasureError("the static table is not a rising grid with vint outermost")
    x0, y0 = float(np.mean(vi)), float(np.mean(vp))
    powers = [(i, j) for i in range(degree + 1) for j in range(degree + 1 - i)]
    x, y = pts[:, 0] - x0, pts[:, 1] - y0
    coef, *_ = np.linalg.lstsq(np.column_stack([x ** i * y ** j for i, j in powers]), f, rcond=None)

    def ring(vint, vprop):
        x, y = np.asarray(vint) - x0, np.asarray(vprop) - y0
        return sum(c * x ** i * y ** j for c, (i, j) in zip(coef, powers))

    def slopes(vint, vprop):
        x, y = vint - x0, vprop - y0
        return (float(sum(c * i * x ** (i - 1) * y ** j for c, (i, j) in zip(coef, powers) if i)),
                float(sum(c * j * x ** i * y ** (j - 1) for c, (i, j) in zip(coef, powers) if j)))
    rms = float(np.sqrt(np.mean(((ring(pts[:, 0], pts[:, 1]) - f) / f) ** 2)))
    return ring, slopes, rms


def pulse_inputs(vint, vprop, kicks=PULSE_KICKS, t_start=2e-9, segment=PULSE_SEGMENT, period=ld.T_REF,
                 rise=PULSE_RISE, tau=PULSE_TAU, dt=5e-12):
    """vint held and vprop kicked each reference period by each of `kicks` in
    turn for `segment`: a ramp of `rise`, then a decay of tau back to vprop,
    as the proportional pump leaves R_p || C_p. Returns the samples (t,
    vint, vprop) every dt and each segment's start."""
    starts = t_start + segment * np.arange(len(kicks))
    t = np.arange(0.0, starts[-1] + segment + dt / 2, dt)
    v = np.full(t.size, float(vprop))
    for t0, kick in zip(starts, kicks):
        for edge in np.arange(t0, t0 + segment - 1e-15, period):
            s = t - edge
            shape = np.where(s < 0, 0.0, np.where(s < rise, s / rise, np.exp(-(s - rise) / tau)))
            inside = (t < t0 + segment)
            v += kick * shape * inside
    return t, np.full(t.size, float(vint)), v, starts


def pulse_figures(edges, t, vint, vprop, refs, starts, segment=PULSE_SEGMENT, timed=PULSE_TIMED):
    """For each segment, the ring's mean frequency over its last `timed`
    (an even count of periods) against each reference's (ring functions in
    refs) over the same span on the same inputs, in ppm; and the mean vprop."""
    e = np.asarray(edges, dtype=float)
    rows = []
    for t0 in starts:
        seg = e[(e >= t0 + segment - timed) & (e < t0 + segment)]
        seg = seg[:seg.size - (seg.size - 1) % 2]
        if seg.size < 9:
            raise measure.MeasureError(f"{seg.size} ring edges in a pulse segment: too few")
        f_ring = measure.frequency(seg)
        sel = (t >= seg[0]) & (t <= seg[-1])
        row = {"vprop_mean": float(np.trapezoid(vprop[sel], t[sel]) / (t[sel][-1] - t[sel][0]))}
        for name, ring in refs.items():
            cycles, _ = surface_phase(t, vint, vprop, ring, seg)
            row[name] = (f_ring * (seg[-1] - seg[0]) / cycles[-1] - 1) * 1e6
        rows.append(row)
    return rows


# THE LOOP AROUND A DISTURBANCE

def loop_response(delta, unit):
    """The phase error that a disturbance of the feedback edge (delta, s, each
    reference cycle from the step's, relative to the cycle before it) leaves
    in the closed loop: each change of delta enters as a step whose response
    is `unit`, the model's phase-error response to a 1 s feedback step (its
    50 ps phase step response over -50 ps: 1 at the first edge)."""
    d = np.asarray(delta, dtype=float)
    u = np.asarray(unit, dtype=float)
    if d.ndim != 1 or u.ndim != 1 or d.size > u.size or d.size < 1:
        raise measure.MeasureError(f"a disturbance of {d.size} cycles against a response of {u.size}")
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(u))):
        raise measure.MeasureError("non-finite disturbance or response")
    jumps = np.diff(np.concatenate([[0.0], d]))
    return np.convolve(jumps, u)[:d.size]


def unit_response(phi_model_phase_step, step=ld.PHASE_STEP):
    """The model's response to a 1 s feedback delay from its phase step
    response (the reference `step` later: -step at the first edge)."""
    u = np.asarray(phi_model_phase_step, dtype=float) / -step
    if u.size < 2 or not np.all(np.isfinite(u)) or abs(u[0] - 1.0) > 0.05:
        raise measure.MeasureError("the model's phase step response does not start at the step "
                                   f"({u[0] if u.size else 'none'} of it)")
    return u


def read_step_csv(path):
    """cycle, t_ref_s, phi_transistor_s, phi_model_s of a step's csv."""
    a = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if a.shape[1] != 4 or a.shape[0] != ld.STEP_CYCLES or not np.all(np.isfinite(a)):
        raise ReplayError(f"{path}: {a.shape} values, {ld.STEP_CYCLES} finite rows of 4 expected")
    if not np.array_equal(a[:, 0], np.arange(1, ld.STEP_CYCLES + 1)):
        raise ReplayError(f"{path}: cycles not 1 to {ld.STEP_CYCLES}")
    return a[:, 1], a[:, 2], a[:, 3]


# THE REPLAY DECK

def pwl_points(t, v, tol):
    """The fewest of the samples (t, v) whose linear interpolation stays
    within tol of every sample: greedy, each segment as long as it holds,
    checked over the whole trace."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or tol <= 0:
        raise measure.MeasureError("no trace to sample")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("non-finite sample or time that does not increase")

    def holds(a, b):
        line = v[a] + (v[b] - v[a]) * (t[a:b + 1] - t[a]) / (t[b] - t[a])
        return np.max(np.abs(line - v[a:b + 1])) <= tol

    keep = [0]
    a = 0
    last = t.size - 1
    while a < last:
        step = 1
        while a + 2 * step <= last and holds(a, a + 2 * step):
            step *= 2
        lo, hi = a + step, min(a + 2 * step, last)
        if hi > lo and holds(a, hi):
            lo = hi
        else:
            while hi - lo > 1:
                mid = (lo + hi) // 2
                if holds(a, mid):
                    lo = mid
                else:
                    hi = mid
        keep.append(lo)
        a = lo
    k = np.asarray(keep)
    err = float(np.max(np.abs(np.interp(t, t[k], v[k]) - v)))
    if err > tol * (1 + 1e-9):
        raise measure.MeasureError(f"the sampled trace misses a sample by {err:.3g}")
    return t[k], v[k], err


def _pwl_text(t, v):
    pairs = [f"{a:.9e} {b:.7g}" for a, b in zip(t, v)]
    rows = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return "PWL(\n+ " + "\n+ ".join(rows) + ")"


def replay_deck(facts, header, cells, t_span, vint_pwl, vprop_pwl, t_en,
                pll_sp=ROOT / "analog" / "pll.sp", divider_sp=ROOT / "analog" / "divider.sp"):
    """The pll's phase_out (ring, buffers, lines, taps) and divider as the
    pll has them, at the run's corner, band, word and largest step, vint and
    vprop from the run's traces, ring_en and run rising at t_en through the
    loop deck's INVx1 drivers."""
    vdd = facts["vdd"]
    sched = ld.static_levels(facts["band"], facts["code"])
    sched = {k: v for k, v in sched.items() if not k.startswith("trim") and k != "bias_en"}
    sched["ring_en"] = sched["run"] = [(0.0, 0), (t_en, 1)]
    L = [f"* hokku-clock ring replay: phase_out and divider of the pll at {facts['corner']}, band "
         f"{facts['band']}, vint and vprop from a part (c) run (benches/ring_replay.py)",
         f".include {header}", f".include {cells}", f".include {divider_sp}", f".include {pll_sp}",
         ".param sigvt=0", "",
         "* SUPPLIES",
         f"Vddpll vddpll 0 {vdd:.6g}",
         f"Vdddrv vdddrv 0 {vdd:.6g}", "",
         "* LOGIC LEVELS: each through an INVx1, as in the loop deck"]
    for name in sorted(sched):
        pts = []
        for t, bit in sched[name]:
            level = vdd * (1 - bit)
            pts += [(0.0, level)] if t == 0.0 else [(t, pts[-1][1]), (t + ld.T_SRC_EDGE, level)]
        src = f"{pts[0][1]:.6g}" if len(pts) == 1 else \
            "PWL(" + " ".join(f"{t:.7e} {v:.6g}" for t, v in pts) + ")"
        L.append(f"V{name}_in {name}_in 0 {src}")
        L += ld._inverter(name, name, f"{name}_in", ld.LEVEL_FINS, "vdddrv", "INVx1")
    L += ["", "* THE RUN'S INTEGRAL AND PROPORTIONAL NODES",
          f"Vvint vint 0 {_pwl_text(*vint_pwl)}",
          f"Vvprop vprop 0 {_pwl_text(*vprop_pwl)}", "",
          "* THE PLL'S RING, LINES AND DIVIDER",
          "Xout vint vprop ring_en b4 b3 b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dck vddpll 0 phase_out",
          "Xdiv dck nc3 a1 a0 run fdiv vddpll 0 divider",
          "Cw_dck dck 0 {0.15f*wire_scale}",
          "Cw_fdiv fdiv 0 {0.15f*wire_scale}",
          f"Cfb fdiv 0 {FB_LOAD:.3g} $ the PFD's fb clock gate",
          "",
          ".options method=trap klu pivrel=0.1",
          ".option rshunt=1e9",
          f".tran {facts['t_max']:.4e} {t_span:.7e} 0 {facts['t_max']:.4e}",
          ".save v(ph0) v(fdiv) v(ring_en) v(vint) v(vprop)",
          ".control",
          "set num_threads=1",
          "run",
          "wrdata replay.dat v(ph0) v(fdiv) v(ring_en) v(vint) v(vprop)",
          "echo hokku-run-complete",
          ".endc",
          ".end"]
    return "\n".join(L) + "\n"


def replay_plan(w, ring, t_first, n=N_DIV, preroll=PREROLL, origin=0.0):
    """Where the replay starts in the run's time (t0), so that the ring's
    phase origin (origin after ring_en's half swing: the restart's start
    less its control delay), with ring_en's source edge at EN_START, lies a
    whole multiple of n cycles of the static surface before the run's ph0
    edge at t_first. Returns t0 and that count of cycles."""
    t = w["time"]
    t_guess = t_first - preroll
    if t_guess < t[0] or t_first > t[-1]:
        raise measure.MeasureError("the replay's preroll lies outside the recorded traces")
    tt = np.concatenate([[t_guess], t[(t > t_guess) & (t < t_first)], [t_first]])
    f = ring(np.interp(tt, t, w["vint"]), np.interp(tt, t, w["vprop"]))
    step = 0.5 * (f[1:] + f[:-1]) * np.diff(tt)
    back = np.concatenate([np.cumsum(step[::-1])[::-1], [0.0]])   # cycles from each time to t_first
    cycles = n * math.floor(back[0] / n)
    if cycles < n:
        raise measure.MeasureError(f"a preroll of {preroll * 1e9:.2f} ns holds under {n} ring cycles")
    t_origin = float(np.interp(-cycles, -back, tt))
    return t_origin - origin - EN_DELAY - ld.T_SRC_EDGE / 2 - EN_START, cycles


def compare_replay(ph_run, ph_replay, t_first, t_last):
    """The replay's ph0 edges against the run's from the edge at t_first to
    the one at t_last: each replay edge less its run edge after the replay
    is moved onto the run's first edge; and that move (the replay's phase
    error at the window's start)."""
    a = np.asarray(ph_run, dtype=float)
    b = np.asarray(ph_replay, dtype=float)
    i0 = int(np.argmin(np.abs(a - t_first)))
    i1 = int(np.argmin(np.abs(a - t_last)))
    j0 = int(np.argmin(np.abs(b - a[i0])))
    count = i1 - i0 + 1
    if j0 + count > b.size or count < 2:
        raise measure.MeasureError(f"the replay has {b.size - j0} edges from the window's start, "
                                   f"{count} needed")
    move = float(b[j0] - a[i0])
    period = float(np.median(np.diff(a[i0:i1 + 1])))
    if abs(move) > 0.5 * period:
        raise measure.MeasureError(f"the replay's edge lies {move * 1e12:.1f} ps from the run's: "
                                   "no edge to align to")
    diff = b[j0:j0 + count] - move - a[i0:i1 + 1]
    # a constant frequency offset (the replay at another step) is no slip
    x = a[i0:i1 + 1] - a[i0]
    if np.max(np.abs(diff - np.polyval(np.polyfit(x, diff, 1), x))) > 0.25 * period:
        raise measure.MeasureError("the replay slipped a ring cycle against the run")
    return diff, move


# THE MODEL ON EITHER RING

def params_from_log(text, design, spread, ring, slopes, code, vdd, v_lock):
    """The step comparison's model (benches/model.py on_surface) rebuilt from
    a steps bench log: the pumps at the calibrated code and the proportional
    pump over vprop, vpb, t_on (the mean lagging PFD pulse) and t_div, the
    loop filter's design values times the corner's spreads, and the given
    ring and its slopes (K_vi and K_vp theirs at v_lock and vpb)."""
    def one(pattern, what):
        hits = re.findall(pattern, text)
        if len(hits) != 1:
            raise ReplayError(f"the log has {len(hits)} lines of {what}, one expected")
        return hits[0]
    pumps = one(rf"pumps at N 8's vint {_NUM} V, code {code}: integral up {_NUM} dn {_NUM} uA, "
                rf"proportional up {_NUM} dn {_NUM} uA", f"the pumps at code {code}")
    ii_up, ii_dn, ip_up, ip_dn = (float(x) * 1e-6 for x in pumps[1:])
    vpb = float(one(rf"; vpb {_NUM} V", "vpb"))
    curve = one(r"proportional pump at N 8's code \d over vprop: (.*)", "the proportional pump over vprop")
    points = [(float(v), float(u) * 1e-6, float(d) * 1e-6)
              for v, u, d in re.findall(rf"{_NUM} V up {_NUM} dn {_NUM} uA", curve)]
    lag = [min(float(u), float(d)) * 1e-12 for u, d in re.findall(rf"PFD offset \S+ ps: up {_NUM} ps, dn {_NUM} ps", text)]
    t_div = float(one(rf"restart N 8, .* t_div {_NUM} ps", "the N 8 restart")) * 1e-12
    if len(points) < 2 or len(lag) < 3:
        raise ReplayError("the log lacks the proportional pump's curve or the PFD's pulses")
    kvi, kvp = slopes(v_lock, vpb)
    return loopsim.LoopParams(
        vdd=vdd, n=N_DIV, ring=ring, kvi=kvi, kvp=kvp, vpb=vpb, ii_up=ii_up, ii_dn=ii_dn, ip_up=ip_up,
        ip_dn=ip_dn, c_i=design["c_i"] * spread["c"], r_p=design["r_p"] * spread["r"],
        c_p=design["c_p"] * spread["c"], t_on=float(np.mean(lag)), t_div=t_div, f_ref=ld.F_REF,
        ring_slopes=slopes, prop_pump=loopsim.pump_over_vprop(points))


def model_steps(params, v_lock):
    """The model's 50 ps phase step and 1 % frequency step on the deck's
    schedule, each from its own settled state (as measure_run starts it when
    the transistors sit settled): its phase errors over the compared cycles,
    less the settled error."""
    ref, _ = ld.ref_edges_ideal()
    out = {}
    t0 = float(ref[ld.K_PHASE - 1]) - ld.T_REF / 2
    e_m, vint_m, vprop_m = ld.model_settled(params, v_lock, params.vpb, 0.0, t0, float(ref[ld.K_PHASE - 1]))
    for name, (k, _) in WINDOWS.items():
        edges = ref[k - 1:k + ld.STEP_CYCLES]
        e = ld.model_response(params, vint_m, vprop_m, e_m, float(ref[k - 1]) - ld.T_REF / 2, edges)
        out[name] = e[1:] - e_m
    return out, vint_m


def run_model(folder, facts, view, table, log):
    """The step comparison's model on the view's cubic and on the static
    table: how far apart the two make each step."""
    text = (Path(folder) / "steps_bench.log").read_text()
    header = (Path(folder) / "header.spice").read_text()
    spread = {k: float(re.search(rf"(?m)^\.param {k}_spread=(\S+)", header).group(1)) for k in ("r", "c")}
    from decks import common
    design = common.design_values((Path(folder) / "cells.spice").read_text())
    cubic = (surface(view), loopsim.surface_ring(vi0=view["vi0"], vp0=view["vp0"], **view["fit"])[1])
    runs = {}
    for name, (ring, slopes) in (("cubic", cubic), ("table", table)):
        p = params_from_log(text, design, spread, ring, slopes, facts["code"], facts["vdd"], view["vi0"])
        runs[name], v = model_steps(p, view["vi0"])
        log(f"the model on the {'view' + chr(39) + 's cubic' if name == 'cubic' else 'static table'}: settled "
            f"at vint {v:.4f} V, K_vi {p.kvi / 1e9:.3f} and K_vp {p.kvp / 1e9:.3f} GHz/V at the view's lock "
            f"point; peaks {np.max(np.abs(runs[name]['phase'])) * 1e12:.1f} ps (phase step) and "
            f"{np.max(np.abs(runs[name]['freq'])) * 1e12:.1f} ps (frequency step)")
    figs = {}
    for name in WINDOWS:
        pct = ld.step_error_pct(runs["table"][name], runs["cubic"][name])
        log(f"{name} step: the model on the static table reads {pct:.2f} % from the model on the cubic")
        figs[f"model_table_{name}_pct"] = pct
        figs[f"model_table_{name}_peak_ps"] = float(np.max(np.abs(runs["table"][name]))) * 1e12
        figs[f"model_cubic_{name}_peak_ps"] = float(np.max(np.abs(runs["cubic"][name]))) * 1e12
    return figs, runs


# FIGURES

def ps(x):
    return f"{x * 1e12:+.2f} ps"


class Log:
    def __init__(self, path):
        self.file = open(path, "w")
        self.t0 = time.time()

    def __call__(self, text):
        line = f"ring_replay: [{time.time() - self.t0:7.1f} s] {text}"
        print(line, flush=True)
        self.file.write(line + "\n")
        self.file.flush()


def ring_against_surface(w, ph, ring, t_first, t_last, t_step):
    """The run's ph0 edges from t_first to t_last against the surface's from
    the same first edge: the edges, the residual raw and with the ring's
    offset before t_step taken out, that offset (ppm), the surface's lead
    (cycles) and its frequency at the edges."""
    i0, i1 = (int(np.argmin(np.abs(ph - x))) for x in (t_first, t_last))
    edges = ph[i0:i1 + 1]
    cycles, freq = surface_phase(w["time"], w["vint"], w["vprop"], ring, edges)
    raw, dyn, ppm = ring_residual(edges, cycles, freq, t_step)
    return edges, raw, dyn, ppm, cycles - np.arange(edges.size), freq


def step_disturbance(values, clock_edges, edges, pre=PRE_CYCLES):
    """values (one a ring edge) at each reference cycle's clocking ph0 edge,
    less their mean over the first `pre` cycles: the disturbance of each
    fdiv edge from the step on."""
    v = per_reference_cycle(values, clock_edges, edges)
    return v[pre:] - np.mean(v[:pre])


def against(name, label, prefix, w, ph, ring, slopes, window, log):
    """The ring's lag behind one static reference (ring, slopes) over a
    step's window (t_first, t_last, t_step, clocks): its figures under
    prefix, and the lag at each compared cycle's clocking edge, raw and as
    the fitted plant makes it."""
    t_first, t_last, t_step, clocks = window
    edges, raw, dyn, ppm, lead, freq = ring_against_surface(w, ph, ring, t_first, t_last, t_step)
    delta = step_disturbance(dyn, clocks, edges)
    log(f"{name} step, {label}: over {edges.size - 1} ring cycles from {t_first * 1e9:.3f} ns the ring runs "
        f"{ppm:+.0f} ppm of its period slow before the step ({ps(raw[-1])} at the last edge with it); with "
        f"that taken out, its clocking edges lag by {ps(delta.min())} to {ps(delta.max())} from the settled "
        f"{PRE_CYCLES} cycles, {ps(delta[-1])} at the last compared cycle")
    figs = {f"{prefix}_{name}_offset_ppm": ppm, f"{prefix}_{name}_peak_ps": delta[np.argmax(np.abs(delta))] * 1e12}
    plant = None
    try:
        fit = plant_fit(edges, lead, w["time"], w["vint"], w["vprop"], t_step)
    except measure.MeasureError as err:
        log(f"{name} step, {label}: no plant fit ({err})")
        fit = None
    if fit is not None:
        pre = (w["time"] >= t_first) & (w["time"] < t_step)
        vi_s, vp_s = (float(np.mean(w[x][pre])) for x in ("vint", "vprop"))
        kvi, kvp = slopes(vi_s, vp_s)
        log(f"{name} step, {label}: the ring as a plant, from vint {vi_s:.4f} V and vprop {vp_s:.4f} V "
            f"before the step (K_vi {kvi / 1e9:.3f}, K_vp {kvp / 1e9:.3f} GHz/V there): K_vi "
            f"{(kvi + fit['a']) / 1e9:.3f} GHz/V ({fit['a'] / kvi * 100:+.1f} %), K_vp "
            f"{(kvp + fit['b']) / 1e9:.3f} GHz/V ({fit['b'] / kvp * 100:+.1f} %), its frequency "
            f"{fit['c'] / (kvp + fit['b']) * 1e12:+.1f} ps behind vprop; residual "
            f"{fit['rms'] / np.mean(freq) * 1e12:.2f} ps RMS")
        figs.update({f"{prefix}_{name}_kvi_pct": fit["a"] / kvi * 100,
                     f"{prefix}_{name}_kvp_pct": fit["b"] / kvp * 100,
                     f"{prefix}_{name}_lag_ps": fit["c"] / (kvp + fit["b"]) * 1e12})
        plant = step_disturbance(fit["lead"] / freq, clocks, edges)
    return figs, delta, plant, (edges, raw, dyn)


def analyse(folder, w, facts, view, log, replay=None, table=None, models=None):
    """The latency, ring and loop figures of the run's steps, the ring against
    the view's surface and, with `table` (the static ring's ring and slopes),
    against the ring's own static table; with `replay` (its waves and its
    time 0 in the run's time) the replayed ring's too; with `models` (the
    model's steps on the cubic and on the table, run_model) the step figures
    with the model on the table."""
    vdd = facts["vdd"]
    refs = {"ring": ("the view's surface", surface(view),
                     loopsim.surface_ring(vi0=view["vi0"], vp0=view["vp0"], **view["fit"])[1])}
    if table is not None:
        refs["static"] = ("the static table", *table)
    ref, fdiv, ph = run_edges(w, vdd)
    fdiv_on = fdiv[(fdiv > float(ref[ld.K_WAKE]) + ld.T_REF) & (fdiv < ph[-1])]
    idx, lat = clocking_edges(ph, fdiv_on)
    lat_cycle = paired(ref, fdiv_on, lat)
    clock_ph = paired(ref, fdiv_on, ph[idx])
    settle = lat_cycle[ld.K_WAKE + 1:ld.K_PHASE]
    settle = settle[np.isfinite(settle)]
    log(f"divider latency, ph0 to fdiv, {lat.size} fdiv edges from the wake: {settle.min() * 1e12:.2f} "
        f"to {settle.max() * 1e12:.2f} ps over the settle; the view's t_div {view['t_div'] * 1e12:.1f} ps "
        f"(its lat {view['lat'] * 1e12:.1f} ps is t_div and the ring's start "
        f"{(view['start_delay'] - view['ctrl_delay']) * 1e12:+.1f} ps from the control edge)")
    figs = {"lat_settle_low_ps": settle.min() * 1e12, "lat_settle_high_ps": settle.max() * 1e12}

    steps = {}
    for name, (k_step, _) in WINDOWS.items():
        csv = Path(folder) / f"{name}_step.csv"
        t_ref, phi_t, phi_m = read_step_csv(csv)
        if not np.allclose(t_ref, ref[k_step:k_step + ld.STEP_CYCLES], rtol=0, atol=1e-15):
            raise ReplayError(f"{csv}: its reference edges are not loop.dat's")
        steps[name] = (phi_t, phi_m)
    unit = unit_response(steps["phase"][1])

    for name, (k_step, k_last) in WINDOWS.items():
        phi_t, phi_m = steps[name]
        base = ld.step_error_pct(phi_t, phi_m)
        figs[f"{name}_step_err_pct"] = base
        log(f"{name} step: {base:.2f} %, peak transistor {np.max(np.abs(phi_t)) * 1e12:.1f} ps, model "
            f"{np.max(np.abs(phi_m)) * 1e12:.1f} ps")
        st = window_stats(lat_cycle, k_step, k_last)
        log(f"{name} step: latency settled {st['settled'] * 1e12:.2f} ps ({(st['settled'] - view['t_div']) * 1e12:+.2f} "
            f"from the view's t_div), {st['low'] * 1e12:.2f} to {st['high'] * 1e12:.2f} ps over the "
            f"{k_last + 1 - k_step} cycles, furthest {ps(st['peak'])} at cycle {st['peak_cycle']}")
        figs[f"lat_{name}_settled_ps"] = st["settled"] * 1e12
        figs[f"lat_{name}_peak_ps"] = st["peak"] * 1e12

        k_first = k_step - PRE_CYCLES
        t_first, t_last, t_step = (float(clock_ph[k]) for k in (k_first, k_last, k_step))
        window = (t_first, t_last, t_step, clock_ph[k_first:k_last + 1])
        if models is not None:
            cubic, on_table = models["cubic"][name], models["table"][name]
            log(f"{name} step: the model rebuilt from the log on the view's cubic reads "
                f"{ld.step_error_pct(cubic, phi_m):.2f} % from the bench's model (its start is the settled "
                f"state, the bench's the transistors'); the transistors read "
                f"{ld.step_error_pct(phi_t, on_table):.2f} % from the rebuilt model on the static table, and "
                f"{ld.step_error_pct(phi_t, phi_m + on_table - cubic):.2f} % from the bench's model moved by "
                f"the table's difference")
            figs[f"{name}_step_on_table_pct"] = ld.step_error_pct(phi_t, phi_m + on_table - cubic)
        parts = {"divider": st["dev"]}
        kept = {}
        for prefix, (label, ring, slopes) in refs.items():
            got, delta, plant, kept[prefix] = against(name, label, prefix, w, ph, ring, slopes, window, log)
            figs.update(got)
            head = "" if prefix == "ring" else "static_"
            parts[f"{head}ring"] = delta
            parts[f"{head}both"] = delta + st["dev"]
            if plant is not None:
                parts[f"{head}plant"] = plant
        edges, raw, dyn = kept["ring"]
        np.savetxt(Path(log.file.name).with_name(f"{name}_ring.csv"),
                   np.column_stack([edges, raw, dyn]), delimiter=",", comments="",
                   header="t_ph0_s,ring_less_surface_s,offset_out_s")
        cols = {"cycle": np.arange(1, ld.STEP_CYCLES + 1), "phi_transistor_s": phi_t, "phi_model_s": phi_m}
        if models is not None:
            cols["phi_model_on_table_s"] = phi_m + models["table"][name] - models["cubic"][name]
        cols.update({f"{part}_s": delta for part, delta in parts.items()})
        np.savetxt(Path(log.file.name).with_name(f"{name}_cycles.csv"), np.column_stack(list(cols.values())),
                   delimiter=",", comments="", header=",".join(cols))
        for part, delta in parts.items():
            closed = loop_response(delta, unit)
            pct = ld.step_error_pct(phi_t, phi_m + closed)
            log(f"{name} step: the model with {LABELS[part]} disturbance through the loop: "
                f"{pct:.2f} %, peak {np.max(np.abs(phi_m + closed)) * 1e12:.1f} ps (the disturbance's "
                f"share {ps(closed[np.argmax(np.abs(closed))])} at most)")
            figs[f"{name}_step_with_{part}_pct"] = pct

        if replay is None:
            continue
        rw, t0 = replay
        rph = measure.crossings(rw["time"], rw["ph0"], vdd / 2) + t0
        if rph[0] > t_first - PREROLL / 2 or rph[-1] < t_last:
            log(f"{name} step: the replay does not span this step's window")
            continue
        diff, move = compare_replay(ph, rph, t_first, t_last)
        x = edges - edges[0]
        pre = edges < t_step
        drift = float(x[pre] @ diff[pre]) / float(x[pre] @ x[pre])
        apart = diff - drift * x
        r_delta = step_disturbance(dyn + apart, window[3], edges)
        log(f"{name} step: the replay's ph0 {ps(move)} from the run's at the window's first edge and "
            f"{drift * 1e6:+.0f} ppm of its period off it before the step; with both taken out, within "
            f"{ps(apart.min())} to {ps(apart.max())} of the run's edges over the window ({ps(diff[-1])} at "
            f"the last edge with the offset); its clocking edges less the view's surface's as above: "
            f"{ps(r_delta.min())} to {ps(r_delta.max())}")
        figs[f"replay_{name}_move_ps"] = move * 1e12
        figs[f"replay_{name}_offset_ppm"] = drift * 1e6
        figs[f"replay_{name}_apart_ps"] = apart[np.argmax(np.abs(apart))] * 1e12
        figs[f"replay_{name}_ring_peak_ps"] = r_delta[np.argmax(np.abs(r_delta))] * 1e12
        closed = loop_response(r_delta, unit)
        figs[f"{name}_step_with_replay_pct"] = ld.step_error_pct(phi_t, phi_m + closed)
        log(f"{name} step: the model with the replayed ring's disturbance through the loop: "
            f"{figs[f'{name}_step_with_replay_pct']:.2f} %")
        rfd = measure.crossings(rw["time"], rw["fdiv"], vdd / 2) + t0
        rfd = rfd[(rfd > rph[ld.N_DIV]) & (rfd < rph[-1])]
        ridx, rlat = clocking_edges(rph, rfd)
        sel = (rph[ridx] >= t_first) & (rph[ridx] <= t_last)
        if np.any(sel):
            log(f"{name} step: the replay's divider latency {rlat[sel].min() * 1e12:.2f} to "
                f"{rlat[sel].max() * 1e12:.2f} ps over the window")
    return figs


def run_static(folder, out, facts, view, log):
    """The ring and divider alone with their inputs held at each point of the
    static table over the view's span, at the run's corner, band and step;
    returns the table's ring and slopes (reads out/static.csv where it is)."""
    csv = out / "static.csv"
    points = static_points(view["span"])
    if csv.is_file():
        a = np.loadtxt(csv, delimiter=",", skiprows=1, ndmin=2)
        if a.shape != (len(points), 3) or not np.allclose(a[:, :2], points, atol=1e-7):
            raise ReplayError(f"{csv} is not the table of this run's span")
        log(f"the static table from {csv} (no simulation)")
        return table_ring(points, a[:, 2], log)
    t_start = EN_START + 2e-9
    vint_pwl, vprop_pwl, starts = static_inputs(points, t_start)
    span = starts[-1] + STATIC_HOLD
    deck = out / "static.sp"
    text = replay_deck(facts, Path(folder) / "header.spice", Path(folder) / "cells.spice", span,
                       vint_pwl, vprop_pwl, EN_START).replace("replay.dat", "static.dat")
    points_min = math.ceil(span / facts["t_max"])
    log(f"static table: {len(points)} points over vint {view['span'][0]:.4f} to {view['span'][1]:.4f} V and "
        f"vprop {view['span'][2]:.4f} to {view['span'][3]:.4f} V, each held {STATIC_HOLD * 1e9:g} ns, in "
        f"{deck} ({span * 1e9:.1f} ns, at least {points_min} time points)")
    if deck_to_run(deck, text, out / "static.dat"):
        run_static_deck(deck, points_min, log)
    else:
        log("the static deck's waveforms are there for this very deck: no simulation")
    rw = spice.read_wrdata(out / "static.dat", ["ph0", "fdiv", "ring_en", "vint", "vprop"])
    freqs = static_frequencies(measure.crossings(rw["time"], rw["ph0"], facts["vdd"] / 2), starts)
    np.savetxt(csv, np.column_stack([np.asarray(points), freqs]), delimiter=",", comments="",
               header="vint_v,vprop_v,f_hz")
    ring = surface(view)
    ppm = [(f / ring(vi, vp) - 1) * 1e6 for (vi, vp), f in zip(points, freqs)]
    log(f"static table against the view's surface: {min(ppm):+.0f} to {max(ppm):+.0f} ppm")
    return table_ring(points, freqs, log)


def table_ring(points, freqs, log):
    ring, slopes, rms = static_ring(points, freqs)
    log(f"the static table as a polynomial of degree {STATIC_DEGREE}: {rms * 1e6:.0f} ppm RMS from its points")
    return ring, slopes


def deck_to_run(deck, text, data):
    """Write `text` to `deck` and return True, unless the deck already holds
    exactly that text and its waveforms `data` are there (a hand rerun)."""
    if deck.is_file() and deck.read_text() == text and data.is_file():
        return False
    deck.write_text(text)
    return True


def run_static_deck(deck, points_min, log):
    usage = {}
    _, wall = spice.run(deck, expect=["static.dat"], cpu_s=guard.allowance(points_min, POINT_COST_S),
                        usage=usage, group="static")
    log(f"static table done: {wall:.0f} s wall, {usage.get('cpu', math.nan):.0f} s ngspice CPU")


def run_pulses(folder, out, facts, view, table, log, vint, vprop):
    """The ring and divider alone under trains of vprop kicks (pulse_inputs)
    about (vint, vprop), against the view's surface and the static table."""
    t, vi, vp, starts = pulse_inputs(vint, vprop)
    pwl = {}
    for name, v in (("vint", vi), ("vprop", vp)):
        pt, pv, err = pwl_points(t, v, PWL_TOL[name])
        pwl[name] = (pt, pv)
    span = float(t[-1])
    deck = out / "pulses.sp"
    text = replay_deck(facts, Path(folder) / "header.spice", Path(folder) / "cells.spice", span,
                       pwl["vint"], pwl["vprop"], EN_START).replace("replay.dat", "pulses.dat")
    points_min = math.ceil(span / facts["t_max"])
    log(f"pulse trains about vint {vint:.4f} V, vprop {vprop:.4f} V: kicks "
        f"{', '.join(f'{k * 1e3:+.0f}' for k in PULSE_KICKS)} mV, rise {PULSE_RISE * 1e12:.0f} ps, decay "
        f"{PULSE_TAU * 1e9:.2f} ns, {PULSE_SEGMENT * 1e9:.0f} ns each, in {deck} ({pwl['vprop'][0].size} PWL points)")
    if deck_to_run(deck, text, out / "pulses.dat"):
        usage = {}
        _, wall = spice.run(deck, expect=["pulses.dat"], cpu_s=guard.allowance(points_min, POINT_COST_S),
                            usage=usage, group="pulses")
        log(f"pulse trains done: {wall:.0f} s wall, {usage.get('cpu', math.nan):.0f} s ngspice CPU")
    rw = spice.read_wrdata(out / "pulses.dat", ["ph0", "fdiv", "ring_en", "vint", "vprop"])
    edges = measure.crossings(rw["time"], rw["ph0"], facts["vdd"] / 2)
    rows = pulse_figures(edges, t, vi, vp, {"surface": surface(view), "table": table[0]}, starts)
    figs = {}
    for kick, row in zip(PULSE_KICKS, rows):
        log(f"kicks of {kick * 1e3:+.0f} mV (vprop {row['vprop_mean']:.4f} V on average): the ring "
            f"{row['surface']:+.0f} ppm from the view's surface, {row['table']:+.0f} ppm from the static table")
        tag = f"{kick * 1e3:+.0f}".replace("+", "p").replace("-", "m")
        figs[f"pulses_{tag}_surface_ppm"] = row["surface"]
        figs[f"pulses_{tag}_table_ppm"] = row["table"]
    return figs


def run_replay(folder, out, w, facts, view, log, window):
    """Write and run the replay deck over the window; returns its waves and
    its time 0 in the run's time."""
    vdd = facts["vdd"]
    ring = surface(view)
    ref, fdiv, ph = run_edges(w, vdd)
    fdiv_on = fdiv[(fdiv > float(ref[ld.K_WAKE]) + ld.T_REF) & (fdiv < ph[-1])]
    idx, _ = clocking_edges(ph, fdiv_on)
    clock_ph = paired(ref, fdiv_on, ph[idx])
    k_first = (ld.K_PHASE if window == "both" else ld.K_FREQ) - PRE_CYCLES
    t_first = float(clock_ph[k_first])
    t_end = float(ref[ld.K_LAST]) + ld.T_REF / 2
    t0, cycles = replay_plan(w, ring, t_first, origin=view["start_delay"] - view["ctrl_delay"])
    t = w["time"]
    tt = np.concatenate([[t0], t[(t > t0) & (t < t_end)], [t_end]])
    pwl = {}
    for name in ("vint", "vprop"):
        vv = np.interp(tt, t, w[name])
        pt, pv, err = pwl_points(tt - t0, vv, PWL_TOL[name])
        pwl[name] = (pt, pv)
        log(f"{name}: {pt.size} PWL points of the run's {tt.size} samples, within {err * 1e6:.1f} uV of "
            "every one")
    # what the PWL costs the surface's phase over the span
    run_vint, run_vprop = np.interp(tt, t, w["vint"]), np.interp(tt, t, w["vprop"])
    count = int(0.98 * (t_end - t0) * float(np.mean(ring(run_vint, run_vprop))))
    full = surface_edges(tt, run_vint, run_vprop, ring, tt[0], count)
    cut = surface_edges(tt, np.interp(tt - t0, *pwl["vint"]), np.interp(tt - t0, *pwl["vprop"]), ring, tt[0], count)
    log(f"the surface's edges on the PWL within {ps(np.max(np.abs(cut - full)))} of those on the run's "
        f"samples over {count} cycles")
    span = t_end - t0
    deck = out / "replay.sp"
    text = replay_deck(facts, Path(folder) / "header.spice", Path(folder) / "cells.spice", span,
                       pwl["vint"], pwl["vprop"], EN_START)
    points = math.ceil(span / facts["t_max"])
    log(f"deck {deck}: {span * 1e9:.1f} ns from {t0 * 1e9:.3f} ns of the run, ring_en's source edge at "
        f"{EN_START * 1e9:.2f} ns, {cycles} surface cycles to the ph0 edge at {t_first * 1e9:.3f} ns; at "
        f"least {points} time points")
    usage, wall = {}, math.nan
    if deck_to_run(deck, text, out / "replay.dat"):
        _, wall = spice.run(deck, expect=["replay.dat"], cpu_s=guard.allowance(points, POINT_COST_S),
                            usage=usage, group="replay")
    else:
        log("the replay's waveforms are there for this very deck: no simulation")
    rw = spice.read_wrdata(out / "replay.dat", ["ph0", "fdiv", "ring_en", "vint", "vprop"])
    if rw["time"][-1] < span * (1 - 1e-6):
        raise ReplayError(f"the replay stopped at {rw['time'][-1] * 1e9:.2f} ns")
    cpu = usage.get("cpu", math.nan)
    log(f"replay: {rw['time'].size} time points, {wall:.0f} s wall, {cpu:.0f} s ngspice CPU, "
        f"{cpu / rw['time'].size * 1e3:.1f} ms a point")
    for name in ("vint", "vprop"):
        miss = np.max(np.abs(np.interp(rw["time"] + t0, t, w[name]) - rw[name]))
        log(f"{name} in the replay within {miss * 1e6:.1f} uV of the run's")
    en = measure.crossings(rw["time"], rw["ring_en"], vdd / 2)
    log(f"ring_en at half swing {(en[0] - EN_START) * 1e12:.1f} ps after its source edge began")
    return rw, t0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run", help="a part (c) run's folder (benches/model.py --stage steps --out)")
    ap.add_argument("--out", help="the replay's folder (default build/ring-replay/<run>)")
    ap.add_argument("--no-replay", action="store_true", help="the run's own waveforms only, no ngspice")
    ap.add_argument("--static", action="store_true", help="also the ring's static table over the view's "
                    "span (one ngspice), and the ring against it")
    ap.add_argument("--pulses", action="store_true", help="with --static: also the ring under trains of "
                    "vprop kicks about the view's lock point (one ngspice)")
    ap.add_argument("--model", action="store_true", help="with --static: the model's steps on the view's "
                    "cubic and on the static table")
    ap.add_argument("--replay-step", type=float, help="the replay deck's largest step in ps, where not "
                    "the run's (a check of the replay's own time step)")
    ap.add_argument("--window", choices=["freq", "both"], default="both",
                    help="the replay's span: from before the frequency step, or from before the phase step")
    a = ap.parse_args()
    folder = Path(a.run).resolve()
    out = Path(a.out or ROOT / "build" / "ring-replay" / folder.name).resolve()
    out.mkdir(parents=True, exist_ok=True)
    log = Log(out / "ring_replay.log")
    try:
        facts = deck_facts((folder / "loop.sp").read_text())
        view = view_from_log((folder / "steps_bench.log").read_text())
        log(f"run {folder}: {facts['corner']}, band {facts['band']}, trim {facts['code']}, vdd "
            f"{facts['vdd']} V, largest step {facts['t_max'] * 1e12:.2f} ps; the view's surface refitted "
            f"from {view['points']} logged ring points (misfit {view['resid'] * 100:.3f} %, "
            f"{view['apart'] * 1e6:.0f} ppm from the logged coefficients' at most)")
        table = run_static(folder, out, facts, view, log) if a.static else None
        early, models = {}, None
        if a.pulses:
            if table is None:
                raise ReplayError("--pulses needs --static: the trains are judged against the static table")
            early = run_pulses(folder, out, facts, view, table, log, view["vi0"], view["vp0"])
        if a.model:
            if table is None:
                raise ReplayError("--model needs --static: the model runs on the static table")
            got, models = run_model(folder, facts, view, table, log)
            early.update(got)
        if not (folder / "loop.dat").is_file():
            raise ReplayError(f"no loop.dat in {folder} yet: the run has not finished")
        w = spice.read_wrdata(folder / "loop.dat", ld.WAVES)
        if w["time"][-1] < facts["t_stop"] * (1 - 1e-6):
            raise ReplayError(f"loop.dat stops at {w['time'][-1] * 1e9:.2f} ns")
        at = dict(facts, t_max=a.replay_step * 1e-12) if a.replay_step else facts
        replay = None if a.no_replay else run_replay(folder, out, w, at, view, log, a.window)
        figs = dict(early, **analyse(folder, w, facts, view, log, replay, table, models))
    except (ReplayError, measure.MeasureError, spice.SimError, ld.LoopDeckError, OSError, ValueError) as err:
        log(f"FAILED, no figure: {type(err).__name__}: {err}")
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
