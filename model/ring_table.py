"""The ring's measured table as the model reads it: f(vint) of a band through
its measured points, and the lock point, where the band runs at N f_ref."""

from __future__ import annotations

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model import calib, loopplan

NS = (6, 7, 8, 9, 10)
RESTART_NS = (6, 8, 10)
SPAN_NS = (6, 10)


class RingTableError(ValueError):
    """A ring table that cannot give a curve or a lock point."""


def ring_curve(table):
    """f(vint) through the measured points (monotone cubic), and df/dvint."""
    v = np.asarray(table["vint"], float)
    f = np.asarray(table["f"], float)
    if v.size < 2 or v.size != f.size or np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
        raise RingTableError(f"ring table unusable: vint {list(v)}, f {list(f)}")
    curve = PchipInterpolator(v, f, extrapolate=True)
    return curve, curve.derivative()



def lock_vint(curve, target, lo, hi, points=201):
    """The lowest vint in [lo, hi] at which the ring runs at `target` (Hz).

    The curve is extrapolated past the measured points, where a compressed top
    of the tuning curve can bend back down, so the ends alone do not bracket
    the root: the first crossing on a grid is taken."""
    grid = np.linspace(lo, hi, points)
    err = np.asarray(curve(grid), float) - target
    cross = np.nonzero(np.sign(err[:-1]) * np.sign(err[1:]) <= 0)[0]
    if cross.size == 0:
        raise RingTableError(f"the band does not reach {target / 1e9:.4f} GHz between {lo:.3f} and {hi:.3f} V")
    k = int(cross[0])
    if err[k] == 0:
        return float(grid[k])
    return brentq(lambda v: float(curve(v)) - target, grid[k], grid[k + 1], xtol=1e-7)



def lock_point(table, n, vdd):
    """The vint at which the band runs at N f_ref, vprop at vdd/2."""
    w_lo, w_hi = calib.window(vdd)
    return lock_vint(ring_curve(table)[0], n * loopplan.F_REF, w_lo - 0.1, w_hi + 0.1)
