"""Ring oscillator frequency measurement in ngspice (transistor ring, eight phase
buffers, 40 fF phase lines).

    ring_frequencies(header, netlist, vdd, points, workdir, processes=2, *,
                     speed=1.0, settle=3, count=4, sigvt=0.0, buf_netlist=None,
                     timeout_s=600, keep=False) -> list[float]

header      corner header file (models, .temp, .param vdd r_spread c_spread
            wire_scale), e.g. $SIGNOFF_HEADER.
netlist     cell netlist holding `.subckt ring` (and `phase_buf` if listed),
            e.g. $SIGNOFF_NETLIST.
vdd         supply in volts; the band bits are driven to vdd or 0.
points      list of (band, vint, vprop): band 0..31, voltages in volts.
workdir     folder for the decks, waveforms and logs (created).
processes   ngspice processes at once (at most 2 on the shared machine).
speed       expected frequency relative to tt (about 0.7 at ss_hot, 1.35 at
            ff_cold); only sets the transient span and step, never a result.
settle      periods skipped after each vint/vprop change (and after en rises).
count       periods averaged: f = count / (t[settle+count] - t[settle]).
sigvt       threshold mismatch sigma in volts (0: none); seeds come from the header.
buf_netlist file with `.subckt phase_buf`, included only when `netlist` lacks it.
timeout_s   limit on one ngspice run.
keep        keep the waveform files (v(p0) - v(p4) a band); else each is deleted
            once measured. Decks and logs are always kept.

Returns the frequencies in Hz, in the order of `points`. Raises RingSimError
when a run fails (ngspice error, no end of analysis) or a segment lacks
settle + count full periods.

Method: points are grouped by band; each band is one transient in which vint
and vprop step through that band's points (10 ps ramps). The ring starts from
its stopped state (en low at the operating point, en rising at 20 to 30 ps).
Each segment lasts SEG_PERIODS / SPAN_MARGIN guessed periods (guess_hz times
speed), with a maximum step of a 64th of the guessed period. The frequency comes
from the rising zero crossings of v(p0) - v(p4) (ring nodes), linearly interpolated. Bands
are shared over decks of BANDS_PER_DECK bands (alterparam + reset), and the
decks over a process pool.
"""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import measure, spice

SEG_PERIODS = 9          # guessed periods in a segment
SPAN_MARGIN = 0.75       # the segment still holds settle + count periods at 0.75x the guess
STEPS_PER_PERIOD = 64    # maximum step = guessed period / 64 (at 1.3x the guess still 50 a cycle)
START_PERIODS = 3        # extra guessed periods before the first segment (start-up from en)
BANDS_PER_DECK = 4
RAMP = 10e-12


# The ring's speed at each corner relative to tt (tool notes, corner probe of a
# bare inverter ring): sets only the transient span and step, never a result.
SPEED = {"tt": 1.0, "ss_hot": 0.70, "ss_cold": 0.76, "ff_hot": 1.24, "ff_cold": 1.35}


class RingSimError(RuntimeError):
    pass


def guess_hz(band: int, speed: float = 1.0) -> float:
    """Tuning law of the band at mid window, tt (hand runs of analog/ring.sp): the
    bank adds a fixed capacitance a code step, so f = F31 / (1 + K (31 - b))."""
    f31, k = 5.7e9, 0.12
    return speed * f31 / (1.0 + k * (31 - band))


def _deck(header, netlist, buf_netlist, vdd, bands, sigvt, speed, settle, count):
    """One deck for several bands; returns (text, {band: (times of segment starts, span, tmax)})."""
    lines = [f"* ring frequency deck, bands {bands[0][0]}..{bands[-1][0]}",
             f".include {header}", f".include {netlist}"]
    if buf_netlist:
        lines.append(f".include {buf_netlist}")
    lines += [f".param sigvt={sigvt}",
              ".param bb0=0 bb1=0 bb2=0 bb3=0 bb4=0",
              "Vdd vdd 0 {vdd}",
              "Ven en 0 PWL(0 0 20p 0 22p {0.05*vdd} 25p {0.5*vdd} 28p {0.95*vdd} 30p {vdd})"]
    for i in range(5):
        lines.append(f"Vb{i} b{i} 0 {{vdd*bb{i}}}")
    lines.append("Xr vint vprop en b4 b3 b2 b1 b0 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring")
    for k in range(8):
        lines.append(f"Xb{k} p{k} o{k} vdd 0 phase_buf")
        lines.append(f"Cl{k} o{k} 0 {{40f*c_spread}}")
    plan = {}
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    first = True
    for band, pts in bands:
        tg = 1.0 / guess_hz(band, speed)
        seg = SEG_PERIODS * tg / SPAN_MARGIN
        t0 = 30e-12 + START_PERIODS * tg / SPAN_MARGIN
        starts = [t0 + i * seg for i in range(len(pts))]
        span = starts[-1] + seg
        tmax = tg / STEPS_PER_PERIOD
        vi = [f"0 {pts[0][1]:.6g}"]
        vp = [f"0 {pts[0][2]:.6g}"]
        for i in range(1, len(pts)):
            ts = starts[i] - RAMP
            vi += [f"{ts:.6g} {pts[i-1][1]:.6g}", f"{starts[i]:.6g} {pts[i][1]:.6g}"]
            vp += [f"{ts:.6g} {pts[i-1][2]:.6g}", f"{starts[i]:.6g} {pts[i][2]:.6g}"]
        plan[band] = (starts, span)
        if first:
            lines.append(f"Vi vint 0 PWL({' '.join(vi)})")
            lines.append(f"Vp vprop 0 PWL({' '.join(vp)})")
        for i in range(5):
            ctl.append(f"alterparam bb{i}={(band >> i) & 1}")
        ctl.append("reset")
        if not first:       # after reset, which rebuilds the circuit from the netlist
            ctl.append(f"alter @Vi[pwl] = [ {' '.join(vi)} ]")
            ctl.append(f"alter @Vp[pwl] = [ {' '.join(vp)} ]")
        first = False
        ctl.append(f"tran {tmax:.4g} {span:.6g} 0 {tmax:.4g}")
        ctl.append(f"echo RINGSIM_DONE {band}")
        ctl.append("let dif = v(p0) - v(p4)")
        ctl.append(f"wrdata band{band}.dat dif")
        ctl.append("destroy all")
    ctl += ["quit", ".endc"]
    return "\n".join(lines + ctl + [".end"]) + "\n", plan


def band_overlap_pct(lo0, hi0, lo1, hi1):
    """Overlap of two bands' ranges [lo, hi] (Hz): the span both reach, as a percentage
    of the narrower band's span. Raises ValueError for an empty or inverted range."""
    if not (hi0 > lo0 and hi1 > lo1):
        raise ValueError(f"band range inverted or empty: [{lo0}, {hi0}], [{lo1}, {hi1}]")
    common = max(0.0, min(hi0, hi1) - max(lo0, lo1))
    return 100.0 * common / min(hi0 - lo0, hi1 - lo1)


def period_from_crossings(times, settle, count):
    """Mean period of `count` periods after skipping `settle` crossings."""
    if len(times) < settle + count + 1:
        raise RingSimError(f"{len(times)} crossings, need {settle + count + 1}")
    return (times[settle + count] - times[settle]) / count


def crossings(path):
    """Rising zero crossings of a wrdata file's (time, value) columns."""
    try:
        w = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise RingSimError(f"{path}: unreadable waveform: {err}") from None
    if w.shape[0] < 2 or w.shape[1] < 2:
        raise RingSimError(f"{path}: no waveform")
    try:
        return list(measure.crossings(w[:, 0], w[:, 1], 0.0, "rise"))
    except measure.MeasureError as err:
        raise RingSimError(f"{path}: {err}") from None


def _run(workdir: Path, name: str, text: str, timeout_s: float):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    try:
        return spice.run(deck, timeout=timeout_s, done_marker=None)
    except spice.SimError as err:
        raise RingSimError(str(err)) from None


def ring_frequencies(header, netlist, vdd, points, workdir, processes=2, *, speed=1.0, settle=3, count=4,
                     sigvt=0.0, buf_netlist=None, timeout_s=600, keep=False):
    """See the module docstring. Returns a list of frequencies in Hz."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    if re.search(r"(?im)^\s*\.subckt\s+phase_buf\b", netlist.read_text()):
        buf_netlist = None
    elif buf_netlist is None:
        raise RingSimError(f"{netlist} lacks phase_buf and no buf_netlist was given")
    else:
        buf_netlist = Path(buf_netlist).resolve()
    by_band = {}
    for idx, (band, vint, vprop) in enumerate(points):
        if not 0 <= int(band) <= 31:
            raise RingSimError(f"band {band} out of 0..31")
        by_band.setdefault(int(band), []).append((idx, float(vint), float(vprop)))
    bands = sorted(by_band.items())
    decks = [bands[i:i + BANDS_PER_DECK] for i in range(0, len(bands), BANDS_PER_DECK)]
    jobs = []
    for n, group in enumerate(decks):
        text, plan = _deck(header, netlist, buf_netlist, vdd, group, sigvt, speed, settle, count)
        jobs.append((f"ring{n:02d}", text, plan, group))

    def one(job):
        name, text, plan, group = job
        out, secs = _run(workdir, name, text, timeout_s)
        result = {}
        for band, pts in group:
            if f"RINGSIM_DONE {band}" not in out:
                raise RingSimError(f"{name}: band {band} did not finish; log {workdir / (name + '.log')}")
            dat = workdir / f"band{band}.dat"
            if not dat.is_file():
                raise RingSimError(f"{name}: no waveform for band {band}")
            xs = crossings(dat)
            starts, span = plan[band]
            for i, (idx, _, _) in enumerate(pts):
                lo = starts[i]
                hi = starts[i + 1] - RAMP if i + 1 < len(starts) else span
                seg = [t for t in xs if lo <= t <= hi]
                try:
                    period = period_from_crossings(seg, settle, count)
                except RingSimError as err:
                    raise RingSimError(f"band {band} point {i}: {err} (ring stopped or far slower "
                                       f"than guessed); log {workdir / (name + '.log')}") from None
                result[idx] = 1.0 / period
            if not keep:
                dat.unlink()
        return result, secs

    freqs = [math.nan] * len(points)
    with ThreadPoolExecutor(max_workers=max(1, min(2, processes))) as pool:
        for result, _ in pool.map(one, jobs):
            for idx, f in result.items():
                freqs[idx] = f
    if any(math.isnan(f) for f in freqs):
        raise RingSimError("a point has no frequency")
    return freqs
