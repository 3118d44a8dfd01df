"""Sampled model of the dual-path charge-pump loop: cycle by cycle, and linearised (doc/model.md)."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace
from typing import Callable

import control
import numpy as np

NEWTON_STEPS = 40
LEVELS = ("ring_en", "run", "pfd_en", "cpi_en", "cpp_en", "iso", "frc")   # the logic's outputs the loop sees


@dataclass
class LoopParams:
    vdd: float
    n: int
    ring: Callable[[float, float], float]   # f_out (Hz) at absolute vint, vprop
    kvi: float                              # Hz/V
    kvp: float                              # Hz/V
    vpb: float
    ii_up: float
    ii_dn: float
    ip_up: float
    ip_dn: float
    c_i: float
    r_p: float
    c_p: float
    t_on: float = 0.0
    t_div: float = 0.0
    i_leak: float = 0.0
    f_ref: float = 400e6
    # (df/dvint, df/dvprop) at absolute vint, vprop; None holds kvi and kvp
    # everywhere (a ring linear in both inputs)
    ring_slopes: Callable[[float, float], tuple[float, float]] | None = None
    # (up, dn) current of the proportional pump at absolute vprop; None holds
    # ip_up and ip_dn at every vprop
    prop_pump: Callable[[float], tuple[float, float]] | None = None
    # (low, high) V: the pumps' output range. The integral pump stops pushing
    # vint past it and vprop settles no further than it; None leaves vint
    # within the rails and vprop unlimited
    out_range: tuple[float, float] | None = None

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def tau(self):
        return self.r_p * self.c_p

    @property
    def i_int(self):
        return 0.5 * (self.ii_up + self.ii_dn)

    @property
    def i_prop(self):
        return 0.5 * (self.ip_up + self.ip_dn)

    def with_(self, **changes):
        return replace(self, **changes)


def linear_ring(f0, v0, kvi, kvp, vpb):
    """Ring frequency linear about (v0, vpb): f0 + kvi (vint - v0) + kvp (vprop - vpb)."""
    return lambda vint, vprop: f0 + kvi * (vint - v0) + kvp * (vprop - vpb)


def pump_over_vprop(points):
    """The proportional pump's (up, dn) current at vprop, linear between
    measured (vprop, up, dn) points and held at the end values outside them."""
    pts = sorted(points)
    v = np.array([x[0] for x in pts], dtype=float)
    up = np.array([x[1] for x in pts], dtype=float)
    dn = np.array([x[2] for x in pts], dtype=float)
    if v.size < 2 or np.any(np.diff(v) <= 0) or not (np.all(up > 0) and np.all(dn > 0)):
        raise ValueError(f"the pump's curve needs rising vprop and positive currents, not {pts}")
    return lambda vprop: (float(np.interp(vprop, v, up)), float(np.interp(vprop, v, dn)))


def surface_ring(f0, vi0, vp0, ki1, ki2, kp1, kp2, kx, ki3=0.0, kp3=0.0):
    """The ring's measured surface about (vi0, vp0), x = vint - vi0, y = vprop - vp0:
    f = f0 + ki1 x + ki2 x^2 + ki3 x^3 + kp1 y + kp2 y^2 + kp3 y^3 + kx x y;
    returns f(vint, vprop) and its partial derivatives (df/dvint, df/dvprop)."""
    def ring(vint, vprop):
        x, y = vint - vi0, vprop - vp0
        return f0 + x * (ki1 + x * (ki2 + x * ki3)) + y * (kp1 + y * (kp2 + y * kp3)) + kx * x * y

    def slopes(vint, vprop):
        x, y = vint - vi0, vprop - vp0
        return (ki1 + x * (2 * ki2 + 3 * ki3 * x) + kx * y,
                kp1 + y * (2 * kp2 + 3 * kp3 * y) + kx * x)
    return ring, slopes


# LINEARISED, SAMPLED
#
# A time error e_k at reference edge k puts a charge on each path; over the
# next period the ring's frequency moves by K_vi I_i e_k t / C_i (a ramp) and
# by K_vp I_p R_p e_k (1 - exp(-t / tau)) (R_p || C_p), and the divider
# integrates it over N. Sampled at the reference edges:
#
#   L(z) = (T / N) [ K_vi I_i T / C_i * z / (z - 1)^2
#                    + K_vp I_p R_p * (1 / (z - 1) - a / (z - a)) ],   a = exp(-T / tau)

def _path_coefficients(p: LoopParams):
    """a = exp(-T / tau) and the two paths' gains, (T / N)(K_vi I_i / C_i) T and
    (T / N) K_vp I_p R_p (1 - a), the numerators of L(z) below."""
    t = p.t_ref
    a = math.exp(-t / p.tau)
    g_int = t / p.n * p.kvi * p.i_int / p.c_i * t
    g_prop = t / p.n * p.kvp * p.i_prop * p.r_p * (1.0 - a)
    return a, g_int, g_prop


def loop_paths(p: LoopParams):
    """The integral and proportional parts of the sampled open loop L(z), as
    python-control transfer functions with the reference period as sample time."""
    a, g_int, g_prop = _path_coefficients(p)
    integral = control.tf([g_int, 0.0], [1.0, -2.0, 1.0], p.t_ref)
    # 1/(z - 1) - a/(z - a) = (1 - a) z / ((z - 1)(z - a))
    proportional = control.tf([g_prop, 0.0], [1.0, -(1.0 + a), a], p.t_ref)
    return integral, proportional


def loop_tf(p: LoopParams):
    """The sampled open loop L(z) (python-control, sample time T_ref), over the
    common denominator (z - 1)^2 (z - a), with no pole repeated by the sum."""
    a, g_int, g_prop = _path_coefficients(p)
    num = [g_int + g_prop, -(g_int * a + g_prop), 0.0]
    den = np.polymul([1.0, -2.0, 1.0], [1.0, -a])
    return control.tf(num, den, p.t_ref)


def on_unit_circle(system, f, t_ref):
    """A discrete system's response at frequencies f (Hz), z = exp(j 2 pi f T)."""
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) * t_ref)
    return np.asarray(system(z), dtype=complex)


def path_gains(p: LoopParams, f):
    """The integral and proportional paths' open-loop gains at frequencies f
    (complex, array-like f), each evaluated apart, so that near z = 1 nothing cancels."""
    integral, proportional = loop_paths(p)
    return on_unit_circle(integral, f, p.t_ref), on_unit_circle(proportional, f, p.t_ref)


def open_loop(p: LoopParams, f):
    """Open-loop gain L(exp(j 2 pi f T)) of the sampled loop (complex, array-like f)."""
    integral, proportional = path_gains(p, f)
    return integral + proportional


def crossover(system, f_lo, f_hi):
    """Unity-gain frequency (Hz) and phase margin (deg) of an open loop, by
    python-control's stability_margins; the crossing must lie in (f_lo, f_hi).

    Raises ValueError when there is none, or more than one, there."""
    _, pm, _, _, wgc, _ = control.stability_margins(system, returnall=True)
    pm, wgc = np.atleast_1d(pm), np.atleast_1d(wgc)
    f = wgc / (2 * math.pi)
    inside = [(fc, m) for fc, m in zip(f, pm) if f_lo < fc < f_hi and math.isfinite(m)]
    if len(inside) != 1:
        raise ValueError(f"the open-loop gain crosses unity {len(inside)} times between "
                         f"{f_lo:.3g} and {f_hi:.3g} Hz (at {sorted(f.tolist())} Hz), not once")
    return inside[0]


def margins(p: LoopParams):
    """Unity-gain frequency (Hz) and phase margin (deg) of the sampled loop.

    Raises ValueError when |L| does not cross 1 once between 10 kHz and f_ref / 2."""
    return crossover(loop_tf(p), 1e4, 0.499 * p.f_ref)


def closed_loop(p: LoopParams, f):
    """Closed-loop transfer from reference phase to fdiv phase, L / (1 + L)."""
    return on_unit_circle(control.feedback(loop_tf(p), 1), f, p.t_ref)


# CYCLE BY CYCLE

class LoopSim:
    """Event-driven loop: PFD, both pumps, C_i, R_p || C_p, ring and divider."""

    def __init__(self, p: LoopParams, vint: float, vprop: float | None = None, t0: float = 0.0):
        self.p = p
        self.t = t0
        self.vint = vint
        self.vp = 0.0 if vprop is None else vprop - p.vpb    # across R_p || C_p
        self.phase = 0.0
        self.next_count = float(p.n)
        self.delayed = []
        self.up = self.dn = False
        self.reset_at = None
        self.ring_en = self.run = self.pfd_en = self.cpi_en = self.cpp_en = 1
        self.iso = 0
        self.frc = None

    @property
    def vprop(self):
        return self.p.vpb + self.vp

    def start(self, t):
        """Ring and divider restart from their defined state at t."""
        self.t = max(self.t, t)
        self.phase = 0.0
        self.next_count = float(self.p.n)
        self.delayed = []

    def set_phase_error(self, e, t_ref_next=None):
        """Place the next fdiv edge e seconds after the reference edge t_ref_next
        (default: the next multiple of T_ref after now), at today's frequency."""
        p = self.p
        if t_ref_next is None:
            t_ref_next = (math.floor(self.t * p.f_ref + 1e-9) + 1) * p.t_ref
        f = max(p.ring(self.vint, self.vprop), 1.0)
        self.delayed = []
        self.next_count = math.floor(self.phase) + p.n
        self.phase = self.next_count - f * (t_ref_next + e - p.t_div - self.t)

    # pump currents into C_i and into R_p || C_p
    def _currents(self):
        p = self.p
        up = self.up and self.pfd_en
        dn = self.dn and self.pfd_en
        if self.frc is not None:
            i_int = 0.0
        elif self.iso or not self.cpi_en:
            i_int = -p.i_leak if self.iso else 0.0
        else:
            i_int = up * p.ii_up - dn * p.ii_dn
        ip_up, ip_dn = (p.ip_up, p.ip_dn) if p.prop_pump is None else p.prop_pump(self.vprop)
        i_prop = (up * ip_up - dn * ip_dn) if self.cpp_en else 0.0
        if p.out_range is not None and self.frc is None:
            lo, hi = p.out_range
            if (self.vint >= hi and i_int > 0) or (self.vint <= lo and i_int < 0):
                i_int = 0.0                       # the integral pump at the end of its range
        return i_int, i_prop

    def _vp_target(self, i_prop):
        """Where vprop's R_p || C_p settles under i_prop, across R_p, within the pumps' range."""
        p = self.p
        target = i_prop * p.r_p
        if p.out_range is not None:
            target = min(max(target, p.out_range[0] - p.vpb), p.out_range[1] - p.vpb)
        return target

    def _gains(self):
        """The ring's gains at the present vint and vprop: its partial derivatives
        on a measured surface, else the constant kvi and kvp."""
        p = self.p
        if p.ring_slopes is None:
            return p.kvi, p.kvp
        return p.ring_slopes(self.vint, self.vprop)

    def _phase_gain(self, s, f0, slope, vp_target, gains=None):
        """Ring cycles gained over s seconds from now, and the frequency at s."""
        p = self.p
        kvi, kvp = gains or (p.kvi, p.kvp)
        tau = p.tau
        decay = math.exp(-s / tau)
        dvp = vp_target - self.vp
        cycles = f0 * s + 0.5 * kvi * slope * s * s + kvp * dvp * (s - tau * (1 - decay))
        freq = f0 + kvi * slope * s + kvp * dvp * (1 - decay)
        return cycles, freq

    def _crossing(self, h, need, f0, slope, vp_target, gains=None):
        """Time within (0, h] at which the ring gains `need` cycles, or None."""
        got, _ = self._phase_gain(h, f0, slope, vp_target, gains)
        if got < need:
            return None
        lo, hi = 0.0, h
        s = min(max(need / max(f0, 1.0), 0.0), h)
        for _ in range(NEWTON_STEPS):
            val, freq = self._phase_gain(s, f0, slope, vp_target, gains)
            if val < need:
                lo = s
            else:
                hi = s
            if hi - lo < 1e-16:
                break
            s_new = s - (val - need) / freq if freq > 0 else 0.5 * (lo + hi)
            s = s_new if lo < s_new < hi else 0.5 * (lo + hi)
        return hi

    def _integrate(self, h, i_int, i_prop, f0, running, gains=None):
        p = self.p
        slope = i_int / p.c_i
        vp_target = self._vp_target(i_prop)
        if running:
            cycles, _ = self._phase_gain(h, f0, slope, vp_target, gains)
            self.phase += cycles
        lo, hi = (0.0, p.vdd) if p.out_range is None else p.out_range
        self.vint = min(max(self.vint + slope * h, lo), hi)
        if self.frc is not None:
            self.vint = self.frc
        self.vp = vp_target + (self.vp - vp_target) * math.exp(-h / p.tau)
        self.t += h

    def advance(self, t_end, ref_edges=()):
        """Run to t_end; ref_edges are the reference rising edges in (t, t_end].
        Returns the fdiv rising edges in that span."""
        p = self.p
        refs = sorted(float(r) for r in ref_edges if self.t < r <= t_end)
        k = 0
        out = []
        if self.frc is not None:
            self.vint = self.frc
        while True:
            running = bool(self.ring_en and self.run)
            if not self.pfd_en:
                self.up = self.dn = False
                self.reset_at = None
            t_ref = refs[k] if k < len(refs) else math.inf
            t_del = self.delayed[0] if self.delayed else math.inf
            t_rst = self.reset_at if self.reset_at is not None else math.inf
            t_next = min(t_ref, t_del, t_rst, t_end)
            h = max(t_next - self.t, 0.0)
            i_int, i_prop = self._currents()
            f0 = max(p.ring(self.vint, self.vprop), 1.0)
            gains = self._gains()
            if running and h > 0:
                s = self._crossing(h, self.next_count - self.phase, f0, i_int / p.c_i,
                                   self._vp_target(i_prop), gains)
                if s is not None and s < h:
                    self._integrate(s, i_int, i_prop, f0, running, gains)
                    self.phase = self.next_count
                    self.next_count += p.n
                    self.delayed.append(self.t + p.t_div)
                    continue
            self._integrate(h, i_int, i_prop, f0, running, gains)
            if running and self.phase >= self.next_count:
                self.phase = self.next_count
                self.next_count += p.n
                self.delayed.append(self.t + p.t_div)
            if t_next == t_rst:
                self.up = self.dn = False
                self.reset_at = None
            elif t_next == t_del:
                self.delayed.pop(0)
                out.append(self.t)
                if self.pfd_en:
                    self.dn = True
            elif t_next == t_ref:
                k += 1
                if self.pfd_en:
                    self.up = True
            else:
                return out
            if self.up and self.dn and self.reset_at is None:
                self.reset_at = self.t + p.t_on

    def phase_errors(self, ref_edges, switches=()):
        """Advance over all ref_edges (and half a period beyond); return the ref
        edges and, for each, fdiv - ref (s) of the fdiv edge nearest to it
        (NaN where none lies within half a reference period). switches:
        (time, {level: value}) changes of the logic's levels (ring_en, run,
        pfd_en, cpi_en, cpp_en, iso, frc), each made when the run reaches its
        time, as the logic's schedule makes them."""
        ref = np.asarray(sorted(ref_edges), dtype=float)
        t_end = ref[-1] + 0.5 * self.p.t_ref
        fb = []
        for t_switch, levels in sorted(switches, key=lambda s: s[0]):
            unknown = set(levels) - set(LEVELS)
            if unknown:
                raise ValueError(f"no logic level {sorted(unknown)} in the model")
            if t_switch < t_end:
                fb += self.advance(max(t_switch, self.t), ref)
                for name, value in levels.items():
                    setattr(self, name, value)
        fb = np.asarray(fb + self.advance(t_end, ref), dtype=float)
        err = np.full(ref.size, np.nan)
        if fb.size:
            idx = np.clip(np.searchsorted(fb, ref), 1, fb.size) - 1
            for j, r in enumerate(ref):
                cands = [fb[i] for i in (idx[j], idx[j] + 1) if 0 <= i < fb.size]
                best = min(cands, key=lambda x: abs(x - r))
                if abs(best - r) <= 0.5 * self.p.t_ref:
                    err[j] = best - r
        return ref, err
