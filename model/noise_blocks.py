"""The pumps', the bias's, the loop filter's and the PFD's noise as the budget
reads it: white and flicker envelopes of the simulated spectra, band variances
and the PFD's timing noise (decks/block_noise.py runs the .noise decks)."""

from __future__ import annotations

import math

import numpy as np
from scipy.optimize import linprog

FIT_STOP = 200e6            # the row's top: the fits need not hold above it
LP_SLACK = 1e-4             # the fit's solver tolerance, relative
EDGE_TAIL = 0.02            # the last decade may hold this share of a node's variance
K_BOLTZMANN = 1.380649e-23


class SpectrumError(ValueError):
    """A spectrum or a timing noise that cannot give the budget's term."""


def fit_white_flicker(f, s, f_stop=FIT_STOP):
    """A, B >= 0 of S(f) = A + B/f, the least (in the sum of A + B/f over S)
    that stays on or above S at every point up to f_stop, so a budget built
    on it is never below the simulation; and the largest (A + B/f)/S."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if f.shape != s.shape or np.any(f <= 0) or not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise SpectrumError("fit: needs f > 0 and S finite and > 0 at every point")
    keep = f <= f_stop * (1 + 1e-9)
    f, s = f[keep], s[keep]
    if np.unique(f).size < 2:
        raise SpectrumError(f"fit: fewer than two frequencies up to {f_stop:.3g} Hz")
    s_top, f_low = float(np.max(s)), float(np.min(f))
    basis = np.column_stack([np.ones_like(f), f_low / f])      # A = s_top x0, B = s_top f_low x1
    result = linprog(c=np.sum(basis * (s_top / s)[:, None], axis=0), A_ub=-basis, b_ub=-s / s_top,
                     bounds=[(0, None), (0, None)], method="highs")
    if result.status != 0:
        raise SpectrumError(f"fit: {result.message}")
    a, b = float(result.x[0]) * s_top, float(result.x[1]) * s_top * f_low
    over = (a + b / f) / s
    if np.min(over) < 1 - LP_SLACK:
        raise SpectrumError(f"fit: the envelope falls {100 * (1 - np.min(over)):.2g} % below the spectrum")
    # the solver meets its constraints only to its own tolerance: lift the
    # envelope by that much so it is never below the simulation
    lift = max(1.0, 1.0 / float(np.min(over)))
    a, b, over = a * lift, b * lift, over * lift
    return a, b, float(np.max(over))


HOLD_FLOOR_STOP = 1e6        # the floor of a loop's noise peak: the spectrum below 1 MHz, a decade
                             # under cp_int's hold loop (its crossover is 28 to 100 MHz)


def peak_over_floor(f, s, f_floor=HOLD_FLOOR_STOP):
    """(dB, Hz): the largest S/(A + B/f) above f_floor and its frequency,
    where A + B/f is the white and flicker envelope (fit_white_flicker) of S
    up to f_floor. A loop's resonance stands that far over the floor; a
    spectrum that only falls above f_floor gives 0 dB or less."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if f.shape != s.shape or f.ndim != 1 or np.any(np.diff(f) <= 0):
        raise SpectrumError("peak: needs rising frequencies and one value each")
    below = f <= f_floor * (1 + 1e-9)
    if np.count_nonzero(below) < 3 or np.count_nonzero(~below) < 1:
        raise SpectrumError(f"peak: needs three points or more up to {f_floor:.3g} Hz and some above")
    a, b, _ = fit_white_flicker(f[below], s[below], f_stop=f_floor)
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise SpectrumError("peak: S must be finite and above zero")
    ratio = s[~below] / (a + b / f[~below])
    k = int(np.argmax(ratio))
    return float(10 * np.log10(ratio[k])), float(f[~below][k])


def worst_peak(peaks):
    """(name, dB, Hz) of the highest of {name: (dB, Hz)}."""
    if not peaks:
        raise SpectrumError("peak: nothing to compare")
    name = max(peaks, key=lambda k: peaks[k][0])
    return name, peaks[name][0], peaks[name][1]


def integrate_loglog(f, s):
    """Integral of S over f, each segment a power law between its points."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if f.shape != s.shape or f.size < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0) or np.any(s <= 0):
        raise SpectrumError("integral: needs rising f > 0 and S > 0")
    f0, f1, s0, s1 = f[:-1], f[1:], s[:-1], s[1:]
    k = np.log(s1 / s0) / np.log(f1 / f0)
    flat = np.abs(k + 1) < 1e-9
    power = s0 * f0 * ((f1 / f0) ** (k + 1) - 1) / np.where(flat, 1.0, k + 1)
    return float(np.sum(np.where(flat, s0 * f0 * np.log(f1 / f0), power)))


def band_variance(f, s, tail=EDGE_TAIL):
    """Integral of a node's spectrum over its band; the band must have ended
    (the last decade carries at most `tail` of it)."""
    total = integrate_loglog(f, s)
    last = f >= f[-1] / 10
    if integrate_loglog(f[last], s[last]) > tail * total:
        raise SpectrumError(f"the node's band reaches past {f[-1]:.3g} Hz")
    return total


def interpolated(f, s):
    """S at any frequency within the simulated grid, straight lines in log-log."""
    log_f = np.log(np.asarray(f, float))
    log_s = np.log(np.asarray(s, float))

    def psd(x):
        x = np.asarray(x, float)
        if np.any(x < f[0] * (1 - 1e-9)) or np.any(x > f[-1] * (1 + 1e-9)):
            raise SpectrumError(f"spectrum asked outside {f[0]:.3g} to {f[-1]:.3g} Hz")
        return np.exp(np.interp(np.log(x), log_f, log_s))
    return psd


def filter_reference(f, r_p, c_p, temp_c):
    """4 k T R_p / (1 + (2 pi f R_p C_p)^2)."""
    return 4 * K_BOLTZMANN * (temp_c + 273.15) * r_p / (1 + (2 * np.pi * np.asarray(f) * r_p * c_p) ** 2)


def timing_psd(sigma_t, t_ref):
    """One-sided PSD (s^2/Hz) of a white sequence of rms sigma_t sampled each
    t_ref: its integral from 0 to 1/(2 t_ref) is sigma_t^2."""
    if not (math.isfinite(sigma_t) and sigma_t >= 0 and t_ref > 0):
        raise SpectrumError(f"timing noise: sigma {sigma_t!r}, period {t_ref!r}")
    return 2 * sigma_t ** 2 * t_ref
