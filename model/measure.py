"""Waveform measurements shared by the benches: edge times, frequency,
phase error per reference cycle, lock, and mean supply power.

Every function takes plain arrays (time in seconds, volts, amperes) and
raises MeasureError on input it cannot measure honestly: unequal lengths,
non-finite samples, time that does not increase, too few edges. It never
returns a made-up figure.

Definitions (specification, "Definitions used by the rows"):
- an edge is a crossing of vdd/2, linearly interpolated between samples;
- phase error of reference cycle k: t_fb,k - t_ref,k, the feedback rising
  edge paired with reference rising edge k when it lies within half a
  reference period of it;
- lock: from closing the loop to the first reference cycle after which the
  phase error stays within +-tol of its settled value (the mean of the last
  `tail` cycles, which must themselves stay within tol of it).
"""

import numpy as np


class MeasureError(ValueError):
    """The waveform cannot give the figure asked for."""


class NotLocked(MeasureError):
    """The loop did not settle inside the simulated span."""


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError(f"time and signal differ in shape: {t.shape} vs {v.shape}")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite sample in the waveform")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase strictly")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses `level` going up (edge='rise') or down
    (edge='fall'), interpolated linearly between the two samples."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _checked(t, v)
    s = v - level
    if edge == "rise":
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    t0, t1, s0, s1 = t[idx], t[idx + 1], s[idx], s[idx + 1]
    return t0 + (t1 - t0) * (-s0) / (s1 - s0)


def frequency(edges, skip=0, count=None):
    """Mean frequency from rising-edge times: (n-1)/(t_last - t_first) over the
    edges after the first `skip`, `count` of them if given."""
    e = np.asarray(edges, dtype=float)[skip:]
    if count is not None:
        if e.size < count:
            raise MeasureError(f"{e.size} edges after skipping {skip}, {count} needed")
        e = e[:count]
    if e.size < 3:
        raise MeasureError(f"only {e.size} edges: too few for a frequency")
    if np.any(np.diff(e) <= 0):
        raise MeasureError("edge times do not increase")
    return (e.size - 1) / (e[-1] - e[0])


def phase_errors(ref_edges, fb_edges, t_from=0.0, strict=True):
    """Phase error (s) of each reference cycle from t_from on: the feedback
    edge within half a reference period of each reference edge, fb minus ref.
    Returns (t_ref, err). A reference edge with no feedback edge that close,
    or with two, is an error (the loop has slipped or the divider has failed);
    with strict=False its error is NaN instead, which lock_time counts as a
    cycle outside any band (acquisition may slip before it locks)."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    ref = ref[ref >= t_from]
    if ref.size < 3:
        raise MeasureError("fewer than three reference edges to compare")
    if fb.size == 0:
        raise MeasureError("no feedback edge at all")
    period = float(np.median(np.diff(ref)))
    errs = []
    for tr in ref:
        near = fb[np.abs(fb - tr) < period / 2]
        if near.size != 1 and not strict:
            errs.append(np.nan)
            continue
        if near.size != 1:
            raise MeasureError(
                f"reference edge at {tr * 1e9:.3f} ns has {near.size} feedback edges "
                "within half a period (slip or divider fault)")
        errs.append(near[0] - tr)
    return ref, np.array(errs)


def lock_time(t_ref, err, t_close, tol=5e-12, tail=16, drift=1e-12):
    """Lock time (s) after t_close and the settled phase error (s).

    The settled value is the mean of the last `tail` cycles. The span must
    show it settled: every one of those cycles within tol of it, and the mean
    of their second half within `drift` of the mean of their first half (a
    tail still creeping towards another value is not settled, however flat
    it looks over `tail` cycles). Lock is the start of the first cycle after
    which every error stays within tol of the settled value; it must leave at
    least `tail` cycles after it."""
    t_ref = np.asarray(t_ref, dtype=float)
    err = np.asarray(err, dtype=float)
    if t_ref.size != err.size or t_ref.size < 2 * tail:
        raise MeasureError(f"{err.size} cycles: at least {2 * tail} needed")
    if not np.all(np.isfinite(err[-tail:])):
        raise NotLocked(f"a slip or a missing feedback edge in the last {tail} cycles")
    settled = float(np.mean(err[-tail:]))
    dev = np.where(np.isfinite(err), np.abs(err - settled), np.inf)
    if np.max(dev[-tail:]) > tol:
        raise NotLocked(
            f"last {tail} cycles wander {np.max(dev[-tail:]) * 1e12:.2f} ps from their "
            f"mean (limit {tol * 1e12:.1f} ps): not settled in the span")
    half = tail // 2
    creep = float(np.mean(err[-half:]) - np.mean(err[-tail:-half]))
    if abs(creep) > drift:
        raise NotLocked(
            f"the last {tail} cycles still creep {creep * 1e12:.2f} ps between their halves "
            f"(limit {drift * 1e12:.1f} ps): not settled in the span")
    outside = np.nonzero(dev > tol)[0]
    first_in = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first_in > err.size - tail:
        raise NotLocked("settled only within the last cycles of the span")
    return max(0.0, t_ref[first_in] - t_close), settled


def mean_power(t, i_supply, vdd, t_from, t_to):
    """Mean power (W) drawn from a supply of vdd between t_from and t_to, from
    the current flowing out of its positive terminal (ngspice's i(vdd) is
    negative when the source delivers power; pass -i(vdd))."""
    t, i = _checked(t, i_supply)
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise MeasureError("power window outside the simulated span")
    m = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(m) < 2:
        raise MeasureError("too few samples in the power window")
    tt, ii = t[m], i[m]
    return vdd * np.trapezoid(ii, tt) / (tt[-1] - tt[0])


def duty_cycles(t, v, level):
    """High time over period of every whole cycle of v: for each pair of
    consecutive rising crossings of `level`, the falling crossing between them
    less the first, over their distance. A cycle with no falling crossing, or
    with more than one, or a period more than 25 % from the median, is an
    error (a glitch or a stopped clock)."""
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    if rise.size < 2:
        raise MeasureError(f"{rise.size} rising edges: no whole cycle")
    periods = np.diff(rise)
    if np.any(np.abs(periods / np.median(periods) - 1.0) > 0.25):
        raise MeasureError("a period more than 25 % from the median: a glitch or a missed edge")
    duty = []
    for r0, r1 in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > r0) & (fall < r1)]
        if inside.size != 1:
            raise MeasureError(
                f"cycle from {r0 * 1e9:.4f} ns has {inside.size} falling edges")
        duty.append((inside[0] - r0) / (r1 - r0))
    return np.array(duty)


def adjacent_spacing(rises, period, count, t_from=0.0):
    """Adjacent phase spacing errors (s) of a multiphase clock.

    rises: rising-edge times of phases 0..n-1, phase k+1 lagging phase k by
    period/n. For each pair (k, k+1), the last pair being (n-1, 0), and each
    of the first `count` rising edges of phase k from t_from on: the first
    rising edge of the next phase after it, less that edge, less period/n.
    Returns an array (pairs, count). The next edge must come within half a
    period, or the phases are out of order or an edge is missing."""
    n = len(rises)
    if n < 2:
        raise MeasureError("fewer than two phases")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"bad period {period}")
    edges = []
    for k, r in enumerate(rises):
        r = np.asarray(r, dtype=float)
        if r.ndim != 1 or not np.all(np.isfinite(r)) or np.any(np.diff(r) <= 0):
            raise MeasureError(f"phase {k}: edge times not finite and increasing")
        edges.append(r)
    err = np.empty((n, count))
    for k in range(n):
        own = edges[k][edges[k] >= t_from]
        if own.size < count:
            raise MeasureError(f"phase {k}: {own.size} edges from t_from, {count} needed")
        nxt = edges[(k + 1) % n]
        for i, t0 in enumerate(own[:count]):
            later = nxt[nxt > t0]
            if later.size == 0 or later[0] - t0 > period / 2:
                raise MeasureError(
                    f"phase {(k + 1) % n} has no rising edge within half a period after "
                    f"phase {k}'s at {t0 * 1e9:.4f} ns")
            err[k, i] = later[0] - t0 - period / n
    return err


def worst_spacing(err):
    """Row statistic of adjacent spacing errors, err (draws, pairs): for each
    pair |mean| + 3 sigma over the draws; returns (largest, its pair)."""
    err = np.asarray(err, dtype=float)
    if err.ndim != 2 or err.shape[0] < 2 or not np.all(np.isfinite(err)):
        raise MeasureError(f"spacing errors: need finite (draws >= 2, pairs), got {err.shape}")
    stat = np.abs(err.mean(axis=0)) + 3.0 * err.std(axis=0, ddof=1)
    k = int(np.argmax(stat))
    return float(stat[k]), k


def duty_bounds(duty):
    """Row statistics of duty cycles, duty (draws, phases): the least
    mean - 3 sigma and the greatest mean + 3 sigma over the phases, each
    phase's mean and sigma taken over the draws. Returns (low, its phase,
    high, its phase)."""
    duty = np.asarray(duty, dtype=float)
    if duty.ndim != 2 or duty.shape[0] < 2 or not np.all(np.isfinite(duty)):
        raise MeasureError(f"duty cycles: need finite (draws >= 2, phases), got {duty.shape}")
    mean, sigma = duty.mean(axis=0), duty.std(axis=0, ddof=1)
    lo, hi = mean - 3.0 * sigma, mean + 3.0 * sigma
    klo, khi = int(np.argmin(lo)), int(np.argmax(hi))
    return float(lo[klo]), klo, float(hi[khi]), khi
