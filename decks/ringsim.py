"""Ring frequencies in ngspice, on the pll's own ring, buffers, lines and taps."""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from decks import guard, spice
from model import measure

SEG_EXTRA = 1            # guessed periods in a segment beyond settle + count
SPAN_MARGIN = 0.8        # the segment still holds settle + count periods at 0.8x the guess
STEPS_PER_PERIOD = 50    # maximum step = guessed period / 50
START_PERIODS = 2        # extra guessed periods before the first segment (start-up from en)
BANDS_PER_DECK = 4
RAMP = 20e-12
# ASAP7 runs abort ("timestep too small") at en or the band bits with larger steps;
# a deck that aborts so is run once more at half the step
MAX_STEP = 5e-12
# Each transient starts from zero node voltages (uic) and raises en after 150 ps,
# once the stopped ring has settled: its operating point failed to converge at
# ss_cold (bands 16 to 19).
EN_DONE = 160e-12
# Recorded cost: the model bench's 25-point deck at tt, 130 s over about 13,000
# time points (build/base), 10 ms a point; the guard allows guard.MULTIPLE
# times this at 15 ms a point, so a deck stops on its count, never the clock.
RING_POINT_S = 0.015
RING_FIXED_S = 20.0


# The ring's speed at each corner relative to tt, on the low side of the ring
# bench's own runs: sets only the transient span and step, never a result.
SPEED = {"tt": 1.0, "ss_hot": 0.60, "ss_cold": 0.64, "ff_hot": 1.20, "ff_cold": 1.40}


class RingSimError(RuntimeError):
    pass


def guess_hz(band: int, speed: float = 1.0) -> float:
    """Tuning law of the band at mid window, tt (ring bench at tt, 2026-12-22): the
    bank adds a fixed capacitance a code step, so f = F31 / (1 + K (31 - b))."""
    f31, k = 5.35e9, 0.087
    return speed * f31 / (1.0 + k * (31 - band))


def _deck(header, netlist, buf_netlist, vdd, bands, sigvt, speed, settle, count, max_step=MAX_STEP):
    """One deck for several bands; returns (text, {band: (times of segment starts, span)},
    the least count of time points)."""
    lines = [f"* ring frequency deck, bands {bands[0][0]}..{bands[-1][0]}",
             f".include {header}", f".include {netlist}"]
    for extra in buf_netlist or ():
        lines.append(f".include {extra}")
    lines += [f".param sigvt={sigvt}",
              ".param bb0=0 bb1=0 bb2=0 bb3=0 bb4=0",
              "Vdd vdd 0 {vdd}",
              # en and the band bits through kit inverters, as the logic drives them
              ".subckt drv in out vdd vss",
              "Nn out in vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}",
              "Np out in vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}",
              "Cw_out out vss {0.15f*wire_scale}",
              ".ends drv",
              "Ven enb 0 PWL(0 {vdd} 150p {vdd} 160p 0)",
              "Xen enb en vdd 0 drv"]
    for i in range(5):
        lines += [f"Vb{i} bn{i} 0 {{vdd*(1-bb{i})}}", f"Xb{i} bn{i} b{i} vdd 0 drv"]
    # the pll's own ring, buffers, lines and taps; the divider's clock input as a dummy's load
    lines += [f".include {spice.ROOT / 'analog' / 'pll.sp'}",
              "Xout vint vprop en b4 b3 b2 b1 b0 o0 o1 o2 o3 o4 o5 o6 o7 dck vdd 0 phase_out",
              "Cdck dck 0 0.3f"]
    plan = {}
    points = 0
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    first = True
    for band, pts in bands:
        tg = 1.0 / guess_hz(band, speed)
        seg = (settle + count + SEG_EXTRA) * tg / SPAN_MARGIN
        t0 = EN_DONE + START_PERIODS * tg / SPAN_MARGIN
        starts = [t0 + i * seg for i in range(len(pts))]
        span = starts[-1] + seg
        tmax = min(tg / STEPS_PER_PERIOD, max_step)
        vi = [f"0 {pts[0][1]:.6g}"]
        vp = [f"0 {pts[0][2]:.6g}"]
        for i in range(1, len(pts)):
            # a breakpoint only where a level changes: each one is a chance to abort
            ts = starts[i] - RAMP
            for wave, col in ((vi, 1), (vp, 2)):
                if pts[i][col] != pts[i - 1][col]:
                    wave += [f"{ts:.6g} {pts[i-1][col]:.6g}", f"{starts[i]:.6g} {pts[i][col]:.6g}"]
        vi.append(f"{span:.6g} {pts[-1][1]:.6g}")
        vp.append(f"{span:.6g} {pts[-1][2]:.6g}")
        plan[band] = (starts, span)
        points += math.ceil(span / tmax)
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
        ctl.append(f"tran {tmax:.4g} {span:.6g} 0 {tmax:.4g} uic")
        ctl.append(f"echo RINGSIM_DONE {band}")
        ctl.append("let dif = v(o0) - v(o4)")
        ctl.append(f"wrdata band{band}.dat dif")
        ctl.append("destroy all")
    ctl += ["quit", ".endc"]
    return "\n".join(lines + ctl + [".end"]) + "\n", plan, points


LINE_CELLS = ("phase_buf",)


def line_cells(netlist, given):
    """The files to include beside `netlist` for the line drivers it lacks:
    each cell of LINE_CELLS not defined in the netlist must come from one of
    `given` (a path or a list of paths). Raises RingSimError when one is missing."""
    text = Path(netlist).read_text()
    given = [] if given is None else [given] if isinstance(given, (str, Path)) else list(given)
    out = []
    for cell in LINE_CELLS:
        pat = rf"(?im)^\s*\.subckt\s+{cell}\b"
        if re.search(pat, text):
            continue
        src = [Path(g).resolve() for g in given if re.search(pat, Path(g).read_text())]
        if not src:
            raise RingSimError(f"{netlist} lacks {cell} and no given file holds it")
        if src[0] not in out:
            out.append(src[0])
    return out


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
        w = spice.once_per_time(w, path)
        return list(measure.crossings(w[:, 0], w[:, 1], 0.0, "rise"))
    except (measure.MeasureError, spice.SimError) as err:
        raise RingSimError(f"{path}: {err}") from None


def _run(workdir: Path, name: str, text: str, points: int, group: str):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    try:
        return spice.run(deck, cpu_s=guard.allowance(points, RING_POINT_S, RING_FIXED_S),
                         done_marker=None, group=group)
    except spice.SimError as err:
        raise RingSimError(str(err)) from None


def ring_frequencies(header, netlist, vdd, points, workdir, processes=2, *, speed=1.0, settle=3, count=4,
                     sigvt=0.0, buf_netlist=None, keep=False, group="ring"):
    """Frequencies (Hz) of the ring in `netlist` at each (band, vint, vprop) of
    `points`, at the corner of `header`, in the order of `points`.

    speed is the expected frequency relative to tt (SPEED); it sets only the
    transient's span and step. Each band is one transient from the stopped
    state (en rising after 150 ps, from zero node voltages) in which vint and vprop step through that
    band's points with 10 ps ramps; a segment skips `settle` periods and
    averages `count`, from the rising zero crossings of line 0 less line 4.
    group names the runs in spice.COST.
    Bands share decks (BANDS_PER_DECK, alterparam and reset), decks share at
    most two processes and never more than the cores. The line drivers (phase_buf) come from
    `netlist`, else from buf_netlist (a path or a list of paths).
    Raises RingSimError when a run fails or a segment lacks its periods."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    buf_netlist = line_cells(netlist, buf_netlist)
    by_band = {}
    for idx, (band, vint, vprop) in enumerate(points):
        if not 0 <= int(band) <= 31:
            raise RingSimError(f"band {band} out of 0..31")
        by_band.setdefault(int(band), []).append((idx, float(vint), float(vprop)))
    bands = sorted(by_band.items())
    decks = [bands[i:i + BANDS_PER_DECK] for i in range(0, len(bands), BANDS_PER_DECK)]
    jobs = []
    for n, bands_of_deck in enumerate(decks):
        text, plan, count_points = _deck(header, netlist, buf_netlist, vdd, bands_of_deck, sigvt, speed, settle, count)
        jobs.append((f"ring{n:02d}", text, plan, bands_of_deck, count_points))

    def one(job):
        name, text, plan, bands_of_deck, count_points = job
        try:
            out, secs = _run(workdir, name, text, count_points, group)
        except RingSimError as err:
            if "timestep too small" not in str(err).lower():
                raise
            text, plan, count_points = _deck(header, netlist, buf_netlist, vdd, bands_of_deck, sigvt, speed, settle,
                                             count, max_step=MAX_STEP / 2)
            out, secs = _run(workdir, name + "_half_step", text, count_points, group)
        result = {}
        for band, pts in bands_of_deck:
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
    with ThreadPoolExecutor(max_workers=guard.workers(min(2, processes))) as pool:
        for result, _ in pool.map(one, jobs):
            for idx, f in result.items():
                freqs[idx] = f
    if any(math.isnan(f) for f in freqs):
        raise RingSimError("a point has no frequency")
    return freqs


# STANDBY: the stopped ring, its buffers, lines and taps with en low

STANDBY_SPAN = 3e-9         # en low throughout; the supply settles in well under 1 ns
STANDBY_STEP = 10e-12
STANDBY_WINDOW = 0.75e-9    # the power is the mean over the last window ...
STANDBY_SETTLED = 0.05      # ... and must agree with the window before to 5 % ...
STANDBY_FLOOR = 0.05e-6     # ... or 0.05 uW, whichever is larger
PARK_MARGIN = 0.05          # a parked output or line lies within 5 % of vdd of a rail


def standby_power(t, i_supply, vdd, window=STANDBY_WINDOW):
    """Mean power (W) a supply source delivers over the last `window` of the
    transient, from its branch current (ngspice: negative while delivering).
    Raises RingSimError when the samples are missing or not finite, when the
    source absorbs power, or when the mean over the window before differs by
    more than STANDBY_SETTLED (or STANDBY_FLOOR): the supply has not settled."""
    t = np.asarray(t, float)
    i = np.asarray(i_supply, float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 4:
        raise RingSimError(f"standby: time and current differ in shape or are too short ({t.shape}, {i.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))) or np.any(np.diff(t) <= 0):
        raise RingSimError("standby: non-finite sample or time that does not increase")
    if t[-1] - t[0] < 2 * window:
        raise RingSimError(f"standby: {(t[-1] - t[0]) * 1e9:.3f} ns of waveform, two windows of "
                           f"{window * 1e9:.3f} ns needed")

    def mean_power(lo, hi):
        keep = (t >= lo) & (t <= hi)
        if keep.sum() < 2:
            raise RingSimError("standby: fewer than two samples in a window")
        tk, ik = t[keep], i[keep]
        return -vdd * float(np.trapezoid(ik, tk) / (tk[-1] - tk[0]))

    last = mean_power(t[-1] - window, t[-1])
    before = mean_power(t[-1] - 2 * window, t[-1] - window)
    if last < -STANDBY_FLOOR:
        raise RingSimError(f"standby: the supply absorbs {-last * 1e6:.3f} uW")
    if abs(last - before) > max(STANDBY_SETTLED * abs(last), STANDBY_FLOOR):
        raise RingSimError(f"standby: not settled ({before * 1e6:.3f} uW, then {last * 1e6:.3f} uW)")
    return last


def parked_faults(levels, vdd, margin=PARK_MARGIN):
    """Names (with their levels) of the nodes that do not sit within margin*vdd
    of a rail; a level that is missing or not finite is a fault too."""
    if not levels:
        return ["no node levels"]
    faults = []
    for name, v in levels.items():
        try:
            v = float(v)
        except (TypeError, ValueError):
            faults.append(f"{name} unreadable")
            continue
        if not math.isfinite(v):
            faults.append(f"{name} not finite")
        elif min(abs(v), abs(v - vdd)) > margin * vdd:
            faults.append(f"{name} at {v:.3f} V")
    return faults


def standby(header, netlist, vdd, workdir, buf_netlist=None, cases=((0, 0.20), (31, None))):
    """Supply power of phase_out with en low (the ring, its buffers, lines and
    taps, the divider's tap loaded by the divider itself, parked with run low),
    each case (band, vint; None: vdd - 0.20 V) its own copy on its own supply
    in one deck. Returns [(band, vint, power W, {node: level V})]; raises
    RingSimError when a run fails or a supply has not settled."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    cases = [(int(b), vdd - 0.20 if v is None else float(v)) for b, v in cases]
    lines = ["* standby: phase_out with en low, each case on its own supply",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {x}" for x in line_cells(netlist, buf_netlist)]
    # the divider's leaf cells, from analog/ where the bench's
    # netlist does not list them (the ring bench lists the ring's cells only)
    text = netlist.read_text()
    for cell in ("prescaler", "counters"):
        if not re.search(rf"(?im)^\s*\.subckt\s+{cell}\b", text):
            lines.append(f".include {spice.ROOT / 'analog' / (cell + '.sp')}")
    lines += [f".include {spice.ROOT / 'analog' / 'divider.sp'}",
              f".include {spice.ROOT / 'analog' / 'pll.sp'}",
              ".param sigvt=0",
              f"Vdd vdd 0 {vdd}",
              ".subckt drv in out vdd vss",
              "Nn out in vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}",
              "Np out in vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}",
              "Cw_out out vss {0.15f*wire_scale}",
              ".ends drv",
              # en and run low, N = 8 (nc3 = 0, a1 = 1, a0 = 0), all through kit inverters
              f"Vhi hi 0 {vdd}", "Vlo lo 0 0",
              "Xen hi en vdd 0 drv", "Xrun hi run vdd 0 drv", "Xnc3 hi nc3 vdd 0 drv",
              "Xa1 lo a1 vdd 0 drv", "Xa0 hi a0 vdd 0 drv"]
    nodes, vecs = [], []
    for n, (band, vint) in enumerate(cases):
        bits = " ".join(f"b{n}_{i}" for i in (4, 3, 2, 1, 0))
        for i in range(5):
            lines.append(f"Xb{n}_{i} {'lo' if (band >> i) & 1 else 'hi'} b{n}_{i} vdd 0 drv")
        lines += [f"Vr{n} vr{n} 0 {vdd}",
                  f"Vi{n} vi{n} 0 {vint:.6g}", f"Vp{n} vp{n} 0 {vdd / 2:.6g}",
                  f"Xo{n} vi{n} vp{n} en {bits} " + " ".join(f"l{n}_{k}" for k in range(8))
                  + f" dck{n} vr{n} 0 phase_out",
                  f"Xdiv{n} dck{n} nc3 a1 a0 run fdiv{n} vdd 0 divider",
                  f"Cw_fdiv{n} fdiv{n} 0 {{0.15f*wire_scale}}"]
        names = [f"xo{n}.p{k}" for k in range(8)] + [f"l{n}_{k}" for k in range(8)]
        nodes.append(names)
        vecs += [f"v({x})" for x in names] + [f"i(vr{n})"]
    ctl = [".control", "set num_threads=1", f"save {' '.join(vecs)}",
           f"tran {STANDBY_STEP:.4g} {STANDBY_SPAN:.4g} 0 {STANDBY_STEP:.4g} uic",
           f"wrdata standby.dat {' '.join(vecs)}", 'echo "hokku-run-complete"', "quit", ".endc", ".end"]
    deck = workdir / "standby.sp"
    deck.write_text("\n".join(lines + ctl) + "\n")
    try:
        points = math.ceil(STANDBY_SPAN / STANDBY_STEP)
        spice.run(deck, expect=["standby.dat"], group="standby",
                  cpu_s=guard.allowance(points * len(cases), RING_POINT_S, RING_FIXED_S))
        cols = [x for names in nodes for x in names + ["i"]]
        w = spice.read_wrdata(workdir / "standby.dat", [f"c{j}" for j in range(len(cols))])
    except spice.SimError as err:
        raise RingSimError(str(err)) from None
    t = w["time"]
    out, j = [], 0
    end = t >= t[-1] - STANDBY_WINDOW
    for (band, vint), names in zip(cases, nodes):
        levels = {}
        for x in names:
            levels[x.replace(f"xo{len(out)}.", "").replace(f"l{len(out)}_", "ph")] = float(np.mean(w[f"c{j}"][end]))
            j += 1
        power = standby_power(t, w[f"c{j}"], vdd)
        j += 1
        out.append((band, vint, power, levels))
    return out
