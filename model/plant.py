# Caveat: the pumps and the filter are the trim law's design values (model/loopplan.py)
# with the corner's passive spread, and the PFD and divider delays are tt figures, at
# every corner; only the ring comes from the corner's own band table. The pumps'
# outputs end at the rails (R34): vint and vprop stay within 0 to vdd, so a ring
# that drifts beyond what both can pull slips cycles; the pumps' current near the
# rails is held at its full value, not measured.

from __future__ import annotations

import bisect
import csv
import math
import pathlib
import re

import numpy as np

from model import loopplan
from model.loopsim import LoopParams, LoopSim

CORNER_VDD = {"tt": 0.70, "ss_hot": 0.665, "ss_cold": 0.665, "ff_cold": 0.735, "ff_hot": 0.735}
CORNER_SPREAD = {"tt": 1.0, "ss_hot": 1.2, "ss_cold": 1.2, "ff_cold": 0.8, "ff_hot": 0.8}

T_ON = 80e-12           # PFD: shortest pump pulse, pfdcp bench at tt
T_DIV = 50.4e-12        # divider: N-th clock edge to fdiv, divider bench at tt
I_LEAK = 0.5e-9         # held integral node in standby, within the 0.8 nA budget
F_FLOOR = 1e6           # the ring never runs backwards

COLUMN = re.compile(r"^f_([0-9.]+)V_ghz$")


class PlantError(RuntimeError):
    """The logic drove a level the analog side cannot take, or a table is bad."""


class RingTable:
    """Ring frequency (Hz) per band against vint (V)."""

    def __init__(self, volts, freqs, vdd, name="table"):
        self.volts = np.asarray(volts, dtype=float)
        self.freqs = np.asarray(freqs, dtype=float)      # [band, point], Hz
        self.vdd = vdd
        self.name = name
        if self.freqs.shape != (32, len(self.volts)) or len(self.volts) < 2:
            raise PlantError(f"{name}: need 32 bands of {len(self.volts)} points, got {self.freqs.shape}")
        if np.any(np.diff(self.volts) <= 0) or np.any(self.freqs <= 0):
            raise PlantError(f"{name}: voltages must rise and frequencies be positive")
        slopes = np.diff(self.freqs, axis=1) / np.diff(self.volts)
        # kept as Python lists: frequency() runs once a model step in the
        # logic bench, where numpy's scalar calls cost more than the sum
        self._v, self._f, self._s = self.volts.tolist(), self.freqs.tolist(), slopes.tolist()

    @classmethod
    def read(cls, path, vdd):
        path = pathlib.Path(path)
        with path.open(newline="") as handle:
            rows = list(csv.reader(handle))
        if not rows:
            raise PlantError(f"{path}: empty")
        header = rows[0]
        columns = [(i, float(m.group(1))) for i, h in enumerate(header) if (m := COLUMN.match(h))]
        if len(columns) != 4 or header[0] != "band":
            raise PlantError(f"{path}: expected band and four f_<V>V_ghz columns, got {header}")
        expected = (loopplan.V_WIN_LO, *(k * vdd for k in (loopplan.LEVELS[0], loopplan.LEVELS[2])),
                    vdd - loopplan.V_WIN_HI_MARGIN)
        volts = [v for _, v in columns]
        if any(abs(v - e) > 2e-3 for v, e in zip(volts, expected)):
            raise PlantError(f"{path}: points {volts} V are not the window and vl, vh at vdd {vdd} V")
        freqs = np.zeros((32, 4))
        seen = set()
        for line, row in enumerate(rows[1:], start=2):
            try:
                band = int(row[0])
                values = [float(row[i]) * 1e9 for i, _ in columns]
            except (ValueError, IndexError) as exc:
                raise PlantError(f"{path}:{line}: unreadable row {row}") from exc
            if not 0 <= band <= 31 or band in seen:
                raise PlantError(f"{path}:{line}: band {band} out of range or repeated")
            seen.add(band)
            freqs[band] = values
        if len(seen) != 32:
            raise PlantError(f"{path}: {len(seen)} bands, expected 32")
        return cls(volts, freqs, vdd, name=path.name)

    def scaled(self, factor, name=None):
        return RingTable(self.volts, self.freqs * factor, self.vdd, name or f"{self.name} x {factor}")

    def frequency(self, band, vint):
        v = min(max(vint, 0.0), self.vdd)
        k = min(max(bisect.bisect_left(self._v, v) - 1, 0), len(self._v) - 2)
        f = self._f[band][k] + self._s[band][k] * (v - self._v[k])
        return max(f, F_FLOOR)

    def kvi(self, band):
        """Hz/V between vl and vh (the table's inner points)."""
        return self._s[band][1]

    def ring_points(self, points):
        """Frequencies of (band, vint, vprop) points at vprop = vpb, for model/calib.py."""
        return [self.frequency(band, vint) for band, vint, _ in points]


def divide_ratio(nc3, a):
    nc = 2 + nc3
    if a > nc:
        raise PlantError(f"divider word nc3 {nc3}, a {a}: A = {a} exceeds Nc = {nc}")
    return 3 * nc + a


class Plant:
    """Loop model driven by the logic's levels; step() gives the fdiv edges of one cycle."""

    def __init__(self, table: RingTable, corner="tt", rng=None):
        self.table = table
        self.vdd = CORNER_VDD[corner]
        self.spread = CORNER_SPREAD[corner]
        self.rng = rng if rng is not None else np.random.default_rng(0)
        self.key = None
        self.band = self.code = self.n = None
        self.running = False
        self.sim = LoopSim(self._params(16, 0, 8), vint=0.0)
        self.sim.ring_en = self.sim.run = self.sim.pfd_en = 0
        self.sim.cpi_en = self.sim.cpp_en = 0
        self.sim.iso = 1

    def _params(self, band, code, n):
        table, vdd = self.table, self.vdd
        kvi = table.kvi(band)
        kvp = loopplan.RHO / loopplan.KAPPA * kvi      # K_vp over K_vi at the lock points (run KL)
        vpb = vdd / 2
        i_p = loopplan.G_P * vdd / loopplan.R_P * loopplan.R_TRIM ** code / self.spread
        i_i = loopplan.I_RATIO * i_p
        return LoopParams(
            vdd=vdd, n=n,
            ring=lambda vint, vprop: max(table.frequency(band, vint) + kvp * (vprop - vpb), F_FLOOR),
            kvi=kvi, kvp=kvp, vpb=vpb, ii_up=i_i, ii_dn=i_i, ip_up=i_p, ip_dn=i_p,
            c_i=loopplan.C_I * self.spread, r_p=loopplan.R_P * self.spread,
            c_p=loopplan.C_P * self.spread, t_on=T_ON, t_div=T_DIV, i_leak=I_LEAK,
            f_ref=loopplan.F_REF, out_range=(0.0, vdd))

    def apply(self, t, levels):
        """Takes the logic's levels, set right after the reference edge at t."""
        sim = self.sim
        n = divide_ratio(levels["nc3"], levels["a"])
        key = (levels["b"], levels["trim"], n)
        if key != self.key:
            self.key = key
            self.band, self.code, self.n = key
            sim.p = self._params(*key)
        force = levels["frc"]
        if force and levels["bias_en"]:
            sim.frc = (0.0, *loopplan.levels(self.vdd))[force]
        else:
            sim.frc = None
        running = bool(levels["ring_en"] and levels["run"])
        if running and not self.running:
            sim.start(t)
            if sim.frc is not None:
                # calibration starts: the first count begins at a random ring phase
                sim.phase = -self.rng.uniform(0.0, n)
        self.running = running
        sim.ring_en, sim.run = levels["ring_en"], levels["run"]
        sim.pfd_en, sim.cpi_en, sim.cpp_en = levels["pfd_en"], levels["cpi_en"], levels["cpp_en"]
        sim.iso = levels["iso"]

    def step(self, t_next):
        """Runs to the next reference edge t_next; returns fdiv's rising edges up to it."""
        return self.sim.advance(t_next, (t_next,))

    def frequency(self):
        """Ring frequency now (Hz)."""
        return self.sim.p.ring(self.sim.vint, self.sim.vprop)


def target_vint(table, band, f_target):
    """vint (V) at which a band of the table gives f_target, by the table's own line."""
    lo, hi = 0.0, table.vdd
    if table.frequency(band, hi) < f_target or table.frequency(band, lo) > f_target:
        return math.nan
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if table.frequency(band, mid) < f_target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)
