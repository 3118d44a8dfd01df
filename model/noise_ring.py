"""The free-running ring's timing noise as the budget reads it: the impulse
sensitivity from the shifts that charge kicks cause, each device's white and
flicker terms over the cycle, and the shared nodes' terms (decks/ring_noise.py
runs the decks that measure them)."""

from __future__ import annotations

import math

import numpy as np

CORE = [f"r{k}" for k in range(8)]
SHARED = ("vn", "vp")
FIT_LO, FIT_HI = 1e4, 200e6
FIT_TOL = 0.05                 # largest |fit / spectrum - 1| inside the fit band
MINOR = 1e-3                   # a device below this share of r0's noise at every point and frequency
                               # is not fitted (banks behind their capacitors, gates, off devices)
BOUNDED = 1e-2                 # a device under this share whose spectrum is not white plus flicker
                               # (an off bank gate's noise through its unit, rising with f) is taken
                               # at its largest density over the fit band as white noise, a bound


class NoiseError(ValueError):
    """A noise run failed or its output cannot give the figure."""


def isf(shifts, charge):
    """h (s/C) of each kick from the cumulative shifts of the +q and -q runs."""
    if not charge > 0:
        raise NoiseError(f"kick charge must be positive, not {charge}")
    s = np.asarray(shifts, float)
    if s.size < 2 or not np.all(np.isfinite(s)):
        raise NoiseError("shifts missing or not finite")
    return np.diff(s) / (2 * charge)


def in_band(freq, lo=FIT_LO, hi=FIT_HI):
    """The points of `freq` inside [lo, hi], with a hair of slack at both ends."""
    return (freq >= lo * (1 - 1e-9)) & (freq <= hi * (1 + 1e-9))


def fit_white_flicker(freq, psd, lo=FIT_LO, hi=FIT_HI, tol=FIT_TOL):
    """A and B of S(f) = A + B / f over [lo, hi], least squares on the relative
    error. Raises on a non-finite or negative spectrum and on a poor fit."""
    f = np.asarray(freq, float)
    s = np.asarray(psd, float)
    if f.shape != s.shape or f.ndim != 1:
        raise NoiseError(f"frequency and spectrum differ in shape: {f.shape} vs {s.shape}")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(f))):
        raise NoiseError("non-finite value in the spectrum (device noise that ngspice could not evaluate)")
    if np.any(s < 0):
        raise NoiseError("negative value in the spectrum")
    band = in_band(f, lo, hi)
    if band.sum() < 4:
        raise NoiseError(f"{band.sum()} spectrum points between {lo:g} and {hi:g} Hz")
    fb, sb = f[band], s[band]
    if np.all(sb == 0):
        return 0.0, 0.0, 0.0
    if np.any(sb <= 0):
        raise NoiseError("zero inside a nonzero spectrum")
    m = np.column_stack([np.ones_like(fb), 1 / fb]) / sb[:, None]
    (a, b), *_ = np.linalg.lstsq(m, np.ones_like(fb), rcond=None)
    if a < 0:
        a = 0.0
        b = float(np.sum(1 / (fb * sb)) / np.sum(1 / (fb * sb) ** 2))
    if b < 0:
        b = 0.0
        a = float(np.sum(1 / sb) / np.sum(1 / sb ** 2))
    err = float(np.max(np.abs((a + b / fb) / sb - 1)))
    if err > tol:
        raise NoiseError(f"S = A + B/f misses the spectrum by {err * 100:.1f} % (limit {tol * 100:.0f} %)")
    return float(a), float(b), err


def periodic(phase_table, values, phase):
    """Values of a periodic table (phase in [0, 1)) at `phase`, linear between points."""
    p = np.asarray(phase_table, float)
    v = np.asarray(values, float)
    order = np.argsort(p)
    p, v = p[order], v[order]
    if p.size < 4 or np.any(np.diff(p) <= 0) or p[0] < 0 or p[-1] >= 1:
        raise NoiseError("the phase table is not a set of distinct phases in [0, 1)")
    pp = np.concatenate([p[-1:] - 1, p, p[:1] + 1])
    vv = np.concatenate([v[-1:], v, v[:1]])
    return np.interp(np.mod(np.asarray(phase, float), 1.0), pp, vv)


def cycle_terms(h, white, flicker):
    """<h^2 A> over the cycle, and <h sqrt(B)> for one noise source (uniform
    instants). The flicker source is one slow process whose size follows the
    bias, so only the mean of h sqrt(B) carries it up."""
    h = np.asarray(h, float)
    a = np.asarray(white, float)
    b = np.asarray(flicker, float)
    if not (h.shape == a.shape == b.shape) or h.size < 4:
        raise NoiseError("h, A and B must be arrays of one length, at least 4")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise NoiseError("non-finite value in h, A or B")
    if np.any(a < 0) or np.any(b < 0):
        raise NoiseError("negative A or B")
    return float(np.mean(h ** 2 * a)), float(np.mean(h * np.sqrt(b)))


def shared_terms(k_hz_per_a, f0, white, flicker):
    """a and b of S_te = (K/f0)^2 S_i / (2 pi f)^2 for a noise current into a node
    that moves the frequency by K (Hz/A)."""
    g = (k_hz_per_a / f0) ** 2 / (4 * math.pi ** 2)
    return g * white, g * flicker


def phase_noise_dbc(f0, a, b, f):
    """L(f) = S_phi / 2, S_phi = (2 pi f0)^2 S_te, S_te = a / f^2 + b / f^3."""
    s_te = a / f ** 2 + b / f ** 3
    return 10 * math.log10(0.5 * (2 * math.pi * f0) ** 2 * s_te)


def node_sources(devices, caps):
    """Transistors whose noise reaches r0 (any terminal on r0 or behind one of
    its capacitors) with the other end of their channel where that is vn or vp
    (else None), the tail's (on vn) and the head's with its replica (on vp or
    vpc), the last two with no terminal on a core node."""
    behind = {b if a == "r0" else a for a, b in caps if "r0" in (a, b)} - {"vss", "0"}
    core = {}
    for n, (d, g, s) in devices.items():
        if "r0" not in (d, g, s) and not behind & {d, g, s}:
            continue
        other = s if d == "r0" else d if s == "r0" else None
        if other in CORE:
            raise NoiseError(f"{n} joins r0 to core node {other}: its noise needs both nodes' ISF")
        core[n] = other if other in SHARED else None
    free = {n: t for n, t in devices.items() if not set(t) & set(CORE)}
    tail = sorted(n for n, t in free.items() if "vn" in t)
    head = sorted(n for n, t in free.items() if {"vp", "vpc"} & set(t))
    if not core or not tail or not head:
        raise NoiseError(f"noise sources not found: core {sorted(core)}, tail {tail}, head {head}")
    return dict(sorted(core.items())), tail, head


def core_terms(h_at, spectra, devices, h_shared, minor=MINOR):
    """Sum over r0's devices of <h_eff^2 A> and of <h_eff sqrt(B)>^2 (each device
    its own flicker source), h_eff = h_r0 less the ISF of the channel's other end:
    the mean ISF of vn or vp from the DC sensitivity (h_shared), nothing for a
    supply. spectra: (f, total, {device: PSD}) at each bias point; a device under
    `minor` of the total at every point and frequency up to FIT_HI is not fitted;
    one under BOUNDED whose spectrum no white-plus-flicker fit meets is taken at
    its largest density over the fit band as white noise (listed as bounded).
    Returns (white, flicker, minor and bounded devices, worst fit error)."""
    white, flicker, left, worst = 0.0, 0.0, [], 0.0
    for d, other in devices.items():
        share = max(np.max(psd[d][f <= FIT_HI] / tot[f <= FIT_HI]) for f, tot, psd in spectra)
        if share < minor:
            left.append(d)
            continue
        try:
            ab = [fit_white_flicker(f, psd[d]) for f, _, psd in spectra]
        except NoiseError:
            if share >= BOUNDED:
                raise
            ab = [(float(np.max(psd[d][in_band(f)])), 0.0, 0.0) for f, _, psd in spectra]
            left.append(f"{d} (bounded)")
        h_eff = np.asarray(h_at, float) - (h_shared[other] if other else 0.0)
        w_term, f_term = cycle_terms(h_eff, np.array([x[0] for x in ab]), np.array([x[1] for x in ab]))
        white += w_term
        flicker += f_term ** 2
        worst = max([worst] + [x[2] for x in ab])
    return white, flicker, left, worst
