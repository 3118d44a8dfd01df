"""Noise budget of the locked loop: each source's output timing noise through the sampled model (doc/noise.md)."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from model.loopsim import LoopParams, path_gains

F_LO = 100e3            # integration band of row 7
F_HI = 200e6
POINTS = 2000
K_BOLTZMANN = 1.380649e-23
REF_FLOOR_DBC = -150.0  # stated reference floor for the datasheet (dBc/Hz at 400 MHz)
FLOOR_FROM = 200e6      # a pump spectrum's white floor: its least value from here up


class NoiseError(ValueError):
    """A noise figure is missing, not finite or of the wrong sign."""


@dataclass
class Source:
    name: str
    entry: str                          # vco, input, int, prop or vprop
    psd: Callable[[np.ndarray], np.ndarray]
    about: str = ""


# TRANSFERS

def transfer(p: LoopParams, entry, f):
    """|output timing / source|^2 for a source entering at `entry`.

    vco: free-running ring timing (s/s); input: reference-side timing (s/s);
    int, prop: noise current of a pump while it is on (s/A, for the charge it
    adds each cycle); vprop: voltage on the ring's proportional input (s/V)."""
    f = np.asarray(f, dtype=float)
    l_int, l_prop = path_gains(p, f)
    loop = l_int + l_prop
    f0 = p.n * p.f_ref
    if entry == "vco":
        h = 1 / (1 + loop)
    elif entry == "input":
        h = loop / (1 + loop)
    elif entry == "int":
        h = l_int / (1 + loop) * p.t_ref / p.i_int
    elif entry == "prop":
        h = l_prop / (1 + loop) * p.t_ref / p.i_prop
    elif entry == "vprop":
        h = (p.kvp / f0) / (2j * np.pi * f) / (1 + loop)
    else:
        raise NoiseError(f"unknown point of entry {entry!r}")
    return np.abs(h) ** 2


# SOURCES

def white_flicker(white, flicker, what):
    """S(f) = white + flicker / f, both finite and not negative."""
    for value, part in ((white, "white"), (flicker, "flicker")):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise NoiseError(f"{what}: {part} level {value!r} is not a finite number >= 0")
    return lambda f: white + flicker / np.asarray(f, dtype=float)


def gated_pump(white, flicker, duty, what):
    """A pump's noise while on, as the mean over the cycle: white by the duty,
    flicker (slow against the cycle) by the duty squared."""
    if not (0 < duty < 1):
        raise NoiseError(f"{what}: duty {duty!r} is not between 0 and 1")
    return white_flicker(white * duty, flicker * duty ** 2, what)


def spectrum(table, what):
    """S(f) through a simulated spectrum {f, s}, interpolated in log-log and
    held flat past its ends."""
    try:
        f = np.asarray(table["f"], dtype=float)
        s = np.asarray(table["s"], dtype=float)
    except (KeyError, TypeError, ValueError) as err:
        raise NoiseError(f"{what}: not a spectrum ({err})") from None
    if f.ndim != 1 or f.size < 2 or f.shape != s.shape:
        raise NoiseError(f"{what}: the spectrum needs two or more points of f and s")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError(f"{what}: frequencies not finite and rising, or values not finite")
    if np.any(s <= 0):
        raise NoiseError(f"{what}: a value is zero or negative")
    lf, ls = np.log(f), np.log(s)
    return lambda x: np.exp(np.interp(np.log(np.asarray(x, dtype=float)), lf, ls))


def gated_spectrum(table, duty, what):
    """A pump's simulated on-state spectrum, as the mean over the cycle: its
    white floor by the duty, the excess over the floor (flicker, the hold
    loop's peak), slow against the cycle, by the duty squared."""
    if not (0 < duty < 1):
        raise NoiseError(f"{what}: duty {duty!r} is not between 0 and 1")
    psd = spectrum(table, what)
    f = np.asarray(table["f"], dtype=float)
    high = f >= FLOOR_FROM
    if not np.any(high):
        raise NoiseError(f"{what}: no point at or above {FLOOR_FROM / 1e6:g} MHz for the white floor")
    floor = float(np.min(np.asarray(table["s"], dtype=float)[high]))
    return lambda x: duty * floor + duty ** 2 * np.maximum(psd(x) - floor, 0.0)


def filter_psd(p: LoopParams, temp_c):
    """R_p's thermal noise at vprop through R_p || C_p."""
    kt4r = 4 * K_BOLTZMANN * (temp_c + 273.15) * p.r_p
    return lambda f: kt4r / (1 + (2 * np.pi * np.asarray(f, dtype=float) * p.tau) ** 2)


def ref_floor_psd(p: LoopParams, dbc=REF_FLOOR_DBC):
    """Reference timing noise for a flat phase-noise floor L (dBc/Hz)."""
    s_t = 2 * 10 ** (dbc / 10) / (2 * np.pi * p.f_ref) ** 2
    return lambda f: np.full_like(np.asarray(f, dtype=float), s_t)


def sources(p: LoopParams, ring, blocks, temp_c):
    """The budget's sources from the ring's and the blocks' noise runs.

    ring: f0, thermal (S_te = a / f^2), flicker (S_te = b / f^3), each with its
    core and shared parts. blocks: cp_int and cp_prop (white, flicker) while on,
    bias_vpb (white, flicker) in V^2/Hz, pfd (white timing, s^2/Hz). A pump or
    the bias may instead be a simulated spectrum {f, s}."""
    out = []
    for part in ("core", "shared"):
        a = ring["thermal_" + part]
        b = ring["flicker_" + part]
        for value, what in ((a, "thermal"), (b, "flicker")):
            if not (math.isfinite(value) and value >= 0):
                raise NoiseError(f"ring {part} {what}: {value!r}")
        out.append(Source(f"ring {part} thermal", "vco", lambda f, a=a: a / np.asarray(f) ** 2))
        out.append(Source(f"ring {part} flicker", "vco", lambda f, b=b: b / np.asarray(f) ** 3))
    duty = p.t_on / p.t_ref
    for name, entry in (("cp_int", "int"), ("cp_prop", "prop")):
        if isinstance(blocks[name], dict):
            out.append(Source(name, entry, gated_spectrum(blocks[name], duty, name)))
        else:
            white, flicker = blocks[name]
            out.append(Source(name, entry, gated_pump(white, flicker, duty, name)))
    vpb = blocks["bias_vpb"]
    out.append(Source("bias vpb", "vprop",
                      spectrum(vpb, "bias vpb") if isinstance(vpb, dict) else white_flicker(*vpb, "bias vpb")))
    out.append(Source("loop filter R_p", "vprop", filter_psd(p, temp_c)))
    out.append(Source("pfd", "input", white_flicker(blocks["pfd"], 0.0, "pfd")))
    return out


# BUDGET

def grid(f_lo=F_LO, f_hi=F_HI, points=POINTS):
    return np.logspace(math.log10(f_lo), math.log10(f_hi), points)


def output_psd(p: LoopParams, source: Source, f):
    s = np.asarray(source.psd(f), dtype=float) * transfer(p, source.entry, f)
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise NoiseError(f"{source.name}: output spectrum not finite or negative")
    return s


def integrated(f, s):
    """rms of a one-sided spectrum over f (trapezoids on the given grid)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.size < 2 or f.shape != s.shape or np.any(np.diff(f) <= 0):
        raise NoiseError("the spectrum needs two or more rising frequencies")
    return math.sqrt(float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f))))


def budget(p: LoopParams, srcs, f=None):
    """Integrated rms jitter (s) of every source alone and of all together."""
    f = grid() if f is None else f
    parts = {s.name: output_psd(p, s, f) for s in srcs}
    total = sum(parts.values())
    return dict(f=f, psd=parts, total_psd=total,
                jitter={k: integrated(f, v) for k, v in parts.items()},
                total=integrated(f, total))


def phase_noise_dbc(p: LoopParams, s_t):
    """L(f) in dBc/Hz at the output for a one-sided timing PSD (s^2/Hz)."""
    f0 = p.n * p.f_ref
    return 10 * np.log10(0.5 * (2 * np.pi * f0) ** 2 * np.asarray(s_t, dtype=float))


def figure_of_merit(jitter_s, power_w):
    """10 log10(sigma^2 P / 1 mW), sigma in s."""
    if not (jitter_s > 0 and power_w > 0):
        raise NoiseError(f"figure of merit needs positive jitter and power ({jitter_s!r}, {power_w!r})")
    return 10 * math.log10(jitter_s ** 2 * power_w / 1e-3)


# RECORD FOR THE PLOTS

PARAM_KEYS = ("vdd", "n", "kvi", "kvp", "vpb", "ii_up", "ii_dn", "ip_up", "ip_dn", "c_i", "r_p", "c_p",
              "t_on", "t_div", "i_leak", "f_ref")


def record(p: LoopParams, ring, blocks, temp_c, corner):
    """What the budget needs, as plain numbers (noise.json beside the bench's log)."""
    return dict(corner=corner, temp_c=temp_c, params={k: float(getattr(p, k)) for k in PARAM_KEYS},
                ring={k: float(v) for k, v in ring.items() if isinstance(v, (int, float))},
                blocks={k: plain(v) for k, v in blocks.items()})


def plain(value):
    if isinstance(value, dict):
        return {k: plain(v) for k, v in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [float(x) for x in value]
    return float(value)


def from_record(rec):
    """(LoopParams, sources) from record(); the ring callable is not needed by the budget."""
    q = dict(rec["params"])
    q["n"] = int(q["n"])
    p = LoopParams(ring=lambda vint, vprop: float("nan"), **q)
    return p, sources(p, rec["ring"], rec["blocks"], rec["temp_c"])


def table(records, power_mw=None):
    """Markdown: each source alone, integrated 100 kHz to 200 MHz (fs rms), by corner;
    with power_mw ({corner: mW of the locked loop}), the loop's power and the
    figure of merit 10 log10(sigma^2 P / 1 mW) under them."""
    runs = []
    for rec in records:
        p, srcs = from_record(rec)
        b = budget(p, srcs)
        ref = budget(p, [Source("reference floor", "input", ref_floor_psd(p))])
        at = np.array([1e6, 1e7])
        pn = phase_noise_dbc(p, sum(output_psd(p, s, at) for s in srcs))
        runs.append((rec["corner"], b, ref["total"], pn))
    names = list(runs[0][1]["jitter"])
    lines = ["| Source | " + " | ".join(r[0] for r in runs) + " |", "|---|" + "---|" * len(runs)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{r[1]['jitter'][name] * 1e15:.1f}" for r in runs) + " |")
    lines.append("| **total (row 7)** | " + " | ".join(f"**{r[1]['total'] * 1e15:.1f}**" for r in runs) + " |")
    lines.append(f"| reference floor at {REF_FLOOR_DBC:g} dBc/Hz (not in row 7) | "
                 + " | ".join(f"{r[2] * 1e15:.1f}" for r in runs) + " |")
    lines.append("| L(1 MHz), dBc/Hz | " + " | ".join(f"{r[3][0]:.1f}" for r in runs) + " |")
    lines.append("| L(10 MHz), dBc/Hz | " + " | ".join(f"{r[3][1]:.1f}" for r in runs) + " |")
    if power_mw is not None:
        pw = [power_mw.get(r[0]) for r in runs]
        lines.append("| loop power, mW | " + " | ".join("no figure" if w is None else f"{w:.3f}"
                                                        for w in pw) + " |")
        lines.append("| figure of merit, dB | " + " | ".join(
            "no figure" if w is None else f"{figure_of_merit(r[1]['total'], w * 1e-3):.1f}"
            for r, w in zip(runs, pw)) + " |")
    return "\n".join(lines)


POWER_LINE = re.compile(r"^power_mw = ([-+0-9.eE]+)\s*$")


def loop_power(loop_dir, corners):
    """{corner: mW} from the `power_mw = x` line of each corner's loop-bench log
    under loop_dir (a sign-off's spec/loop folder); a corner whose deck printed
    none is left out, and a garbled line fails."""
    out = {}
    for corner in corners:
        log = Path(loop_dir) / corner / "command.log"
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("power_mw"):
                m = POWER_LINE.match(line.strip())
                if not m:
                    raise NoiseError(f"{log}: cannot read {line!r}")
                out[corner] = float(m.group(1))
    return out


if __name__ == "__main__":
    import argparse
    import json
    ap = argparse.ArgumentParser(description="each noise source's jitter by corner, from noise.json records")
    ap.add_argument("records", nargs="+")
    ap.add_argument("--loop", help="a sign-off's spec/loop folder: adds the loop's power and the figure of merit")
    a = ap.parse_args()
    recs = [json.loads(Path(r).read_text()) for r in a.records]
    power = loop_power(a.loop, [r["corner"] for r in recs]) if a.loop else None
    print(table(recs, power))
