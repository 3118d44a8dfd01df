"""The ring's noise runs at its lock point: charge kicks for the impulse
sensitivity, .noise at the cycle's bias points, and the DC sensitivity of the
shared nodes; model/noise_ring.py turns their figures into the budget's terms."""

from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from decks import common
from model.noise_ring import (CORE, FIT_HI, MINOR, SHARED, NoiseError, core_terms, fit_white_flicker,
                              isf, node_sources, periodic, phase_noise_dbc, shared_terms)

OUTPUTS = [f"p{k}" for k in range(8)]
RING = "xout.xring."      # ring nodes inside phase_out, as ngspice flattens them

# ISF transient
F_GUESS = 3.2e9                # the ring near its lock point: sets the kick spacing only
KICKS = 24
KICK_GAP = 2 + 1 / KICKS       # periods between kicks: each kick lands 1/24 later in the cycle
KICK_SETTLE = 0.75             # periods after a kick before its edges count
KICK_AHEAD = 0.1               # periods before a kick after which edges no longer count (an edge
                               # under way at the kick moves with it)
KICK_CHARGE = 0.12e-15         # about 1.5 % of a core node's C vdd at mid band (about 11 fF)
KICK_RISE = 0.5e-12
KICK_FLAT = 1.0e-12
EN_AT = 150e-12
LEAD_PERIODS = 8               # after en, before the first kick
STEPS_PER_PERIOD = 100         # the DC injection runs
KICK_STEPS_PER_PERIOD = 200    # the kick runs: at T/100 the two runs' edges differed by up to
                               # 34 fs at ff_cold on a band with gated units on, whatever the
                               # kick (0.03 to 0.24 fC); at T/200, 5 fs (hand runs KQ)
SETTLE_SPREAD = 0.03           # edges of one interval must agree to this share of the largest step

# bias points and .noise
INSTANTS = 24
FREQ_START, FREQ_STOP, PER_DECADE = 1e4, 1e10, 5
SUM_TOL = 0.02                 # listed devices against the node's total noise
R_CAL = 10e3
BOLTZMANN = 1.380649e-23

# DC sensitivity of the shared nodes
INJECT = 10e-6
SEG_PERIODS = 8
SEG_SKIP = 3
BEND_MAX = 0.2                 # (f+ + f- - 2 f0) / (f+ - f-): the response's second order against its first
WORKERS = 1                    # ngspice runs at once: the model bench runs this beside its other decks


# MEASUREMENT

def crossings(t, v, level, edge="both"):
    """Times at which v crosses `level` (edge 'rise', 'fall' or 'both'), each from
    the cubic through the four samples around it: linear interpolation on steps
    of T/100 misplaces edges by tens of fs, which the kicks' shifts cannot bear."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise NoiseError(f"time and signal differ in shape or are too short: {t.shape} vs {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise NoiseError("non-finite sample or time that does not increase")
    s = v - level
    up = (s[:-1] < 0) & (s[1:] >= 0)
    down = (s[:-1] > 0) & (s[1:] <= 0)
    pick = {"rise": up, "fall": down, "both": up | down}.get(edge)
    if pick is None:
        raise NoiseError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")
    out = []
    for i in np.nonzero(pick)[0]:
        lo = min(max(i - 1, 0), t.size - 4)
        x, y = t[lo:lo + 4] - t[i], s[lo:lo + 4]
        c = np.polyfit(x / (t[i + 1] - t[i]), y, 3)
        u = -s[i] / (s[i + 1] - s[i])
        for _ in range(8):
            u -= np.polyval(c, u) / np.polyval(np.polyder(c), u)
        if not 0 - 1e-6 <= u <= 1 + 1e-6:
            u = -s[i] / (s[i + 1] - s[i])      # the cubic bends away: keep the chord
        out.append(t[i] + u * (t[i + 1] - t[i]))
    return np.array(out)


def kick_phases(kick_times, rises):
    """Phase in [0, 1) of each kick: time since the last rising crossing of
    the kicked node over the period from that crossing to the next."""
    rises = np.asarray(rises, float)
    out = []
    for t in np.asarray(kick_times, float):
        k = np.searchsorted(rises, t, side="right") - 1
        if k < 0 or k + 1 >= rises.size:
            raise NoiseError(f"no rising crossing of the kicked node on both sides of {t * 1e9:.4f} ns")
        out.append((t - rises[k]) / (rises[k + 1] - rises[k]))
    return np.array(out)


def interval_shifts(lines_plus, lines_minus, kick_times, period, settle=KICK_SETTLE, ahead=KICK_AHEAD):
    """Mean timing shift (plus run minus minus run) of the output edges in each
    interval: before the first kick, then from `settle` periods after each kick
    to `ahead` periods before the next (to the end after the last). Edges are
    paired one to one on each output line; a missing or extra edge raises.
    Returns (shifts, spreads within intervals)."""
    if len(lines_plus) != len(lines_minus) or not len(lines_plus):
        raise NoiseError("the two runs have different output lines")
    pairs = []
    for k, (a, b) in enumerate(zip(lines_plus, lines_minus)):
        a, b = np.asarray(a, float), np.asarray(b, float)
        # edges of one line lie half a period apart: a pair off by one is far beyond period / 8
        if a.size != b.size or a.size < 2 or np.any(np.abs(a - b) > period / 8):
            raise NoiseError(f"output {k}: the edges of the two runs do not pair up (an edge is missing)")
        pairs.append(np.column_stack([b, a - b]))
    at, diff = np.concatenate(pairs).T
    kicks = np.asarray(kick_times, float)
    ends = list(kicks - ahead * period) + [np.inf]
    bounds = [(-np.inf, ends[0])] + [(k + settle * period, e) for k, e in zip(kicks, ends[1:])]
    shifts, spreads = [], []
    for lo, hi in bounds:
        inside = (at > lo) & (at < hi)
        if inside.sum() < 4:
            raise NoiseError(f"{inside.sum()} output edges between {lo * 1e9:.4f} and {hi * 1e9:.4f} ns")
        shifts.append(diff[inside].mean())
        spreads.append(np.ptp(diff[inside]))
    return np.array(shifts), np.array(spreads)


def common_edges(plus, minus, t_end, period):
    """Both runs' edges on one line up to a cut a quarter period after the minus
    run's last edge a period before t_end: an edge that one run reaches just
    before the end and the other just after must not count as missing."""
    plus, minus = np.asarray(plus, float), np.asarray(minus, float)
    kept = minus[minus < t_end - period]
    if kept.size < 2:
        raise NoiseError("fewer than two output edges before the end of the run")
    cut = kept[-1] + period / 4
    return plus[plus < cut], minus[minus < cut]


def segment_frequencies(line_rises, starts, span, skip, period):
    """Mean frequency in each segment [start + skip periods, start + span): on
    each output line from its first and last rising edge there, then averaged
    over the lines."""
    out = []
    for s in starts:
        per_line = []
        for e in line_rises:
            e = np.asarray(e, float)
            inside = e[(e > s + skip * period) & (e < s + span)]
            if inside.size < 3:
                raise NoiseError(f"{inside.size} rising edges of an output in the segment from {s * 1e9:.3f} ns")
            per_line.append((inside.size - 1) / (inside[-1] - inside[0]))
        out.append(np.mean(per_line))
    return np.array(out)


# NETLIST

def ring_devices(netlist_text):
    """{instance: (drain, gate, source)} of the ring's transistors, and
    {node: other node} of its capacitors."""
    devices, caps = {}, []
    for ln in common.subckt_body(netlist_text, "ring"):
        f = ln.split()
        if f[0][0].upper() == "N" and len(f) >= 5:
            devices[f[0].lower()] = tuple(x.lower() for x in f[1:4])
        elif f[0][0].upper() == "C" and len(f) >= 3:
            caps.append((f[1].lower(), f[2].lower()))
    for node in CORE + list(SHARED) + ["vpc"]:
        if not any(node in d for d in devices.values()):
            raise NoiseError(f"the ring has no transistor on node {node}")
    return devices, caps


# DECKS

def ring_lines(ctx, title, band, vint, vprop, start=True):
    """phase_out with its band bits and en through kit inverters; with `start`
    the supply ramps from 0 V and en rises at EN_AT, else both are static."""
    vdd = ctx.vdd
    lines = common.preamble(ctx, title, extra_includes=common.PLL_LEVELS,
                            ramp=common.SUPPLY_RAMP if start else 0.0)
    for name, bit in zip(("b4", "b3", "b2", "b1", "b0"), common.bits(band, 5)):
        lines += common.level(name, bit, vdd)
    lines += common.level_step("en", EN_AT, 0, 1, vdd) if start else common.level("en", 1, vdd)
    lines += [f"Vvint vint 0 {vint:.6g}", f"Vvprop vprop 0 {vprop:.6g}",
              "Xout vint vprop en b4 b3 b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dck vdd 0 phase_out",
              "Cdck dck 0 0.3f $ the divider's clock input, as on the dummy taps",
              ".options method=trap reltol=1e-4"]
    return lines


def kick_times(period):
    first = EN_AT + LEAD_PERIODS * period
    return first + np.arange(KICKS) * KICK_GAP * period


def pwl_pulses(times, amplitude):
    pts = ["0 0"]
    for t in times:
        pts += [f"{t - KICK_FLAT / 2 - KICK_RISE:.6e} 0", f"{t - KICK_FLAT / 2:.6e} {amplitude:.6e}",
                f"{t + KICK_FLAT / 2:.6e} {amplitude:.6e}", f"{t + KICK_FLAT / 2 + KICK_RISE:.6e} 0"]
    return "PWL(" + " ".join(pts) + ")"


def save_vectors():
    return [f"v({RING}{n})" for n in CORE + list(SHARED) + ["vpc"]] + [f"v(xout.{p})" for p in OUTPUTS]


def wave_names():
    return CORE + list(SHARED) + ["vpc"] + OUTPUTS


def kick_run(ctx, name, band, vint, vprop, period, charge):
    """The ring with KICKS charge kicks of `charge` (signed) into r0."""
    times = kick_times(period)
    span = times[-1] + KICK_GAP * period
    tmax = period / KICK_STEPS_PER_PERIOD
    lines = ring_lines(ctx, f"ring noise: kicks of {charge * 1e15:+.4f} fC into r0", band, vint, vprop)
    lines.append(f"Ikick 0 {RING}r0 {pwl_pulses(times, charge / (KICK_FLAT + KICK_RISE))}")
    folder = transient(ctx, name, lines, span, tmax)
    return common.read_waves(folder / f"{name}.dat", wave_names()), times


def transient(ctx, name, lines, span, tmax):
    """Run the deck's transient, again at half the step if it stops on "timestep too small"."""
    def with_step(step):
        return lines + [f".tran {step:.4e} {span:.6e} 0 {step:.4e}",
                        ".control", "set num_threads=1", "save " + " ".join(save_vectors()), "run",
                        f"wrdata {name}.dat " + " ".join(save_vectors()),
                        'echo "hokku-run-complete"', ".endc", ".end"]
    folder, _ = common.run_deck_steps(ctx, name, with_step, span, [tmax, tmax / 2], expect=[f"{name}.dat"],
                                       group="noise")
    return folder


def inject_run(ctx, band, vint, vprop, period):
    """Segments of SEG_PERIODS with no current, then +I and -I into vn, then into vp."""
    name = "ring_inject"
    seg = SEG_PERIODS * period
    first = EN_AT + LEAD_PERIODS * period
    starts = first + np.arange(5) * seg
    span = starts[-1] + seg
    tmax = period / STEPS_PER_PERIOD

    def steps(levels):
        pts, now = ["0 0"], 0.0
        for s, level in zip(starts, levels):
            if level != now:
                pts += [f"{s:.6e} {now:.6e}", f"{s + common.T_CTRL:.6e} {level:.6e}"]
                now = level
        return "PWL(" + " ".join(pts) + ")"

    lines = ring_lines(ctx, "ring noise: DC current into vn and vp", band, vint, vprop)
    lines += [f"Ivn 0 {RING}vn {steps([0, INJECT, -INJECT, 0, 0])}",
              f"Ivp 0 {RING}vp {steps([0, 0, 0, INJECT, -INJECT])}"]
    folder = transient(ctx, name, lines, span, tmax)
    w = common.read_waves(folder / f"{name}.dat", wave_names())
    rises = [crossings(w["time"], w[p], ctx.vdd / 2, "rise") for p in OUTPUTS]
    f = segment_frequencies(rises, starts, seg, SEG_SKIP, period)
    k_vn = (f[1] - f[2]) / (2 * INJECT)
    k_vp = (f[3] - f[4]) / (2 * INJECT)
    ctx.log(f"ring noise: DC injection {INJECT * 1e6:.1f} uA: f {', '.join(f'{x / 1e9:.5f}' for x in f)} GHz; "
            f"K_vn {k_vn / 1e12:+.4f} MHz/uA, K_vp {k_vp / 1e12:+.4f} MHz/uA")
    out = dict(f=f, k_vn=k_vn, k_vp=k_vp, bend_vn=(f[1] + f[2] - 2 * f[0]) / (f[1] - f[2]),
               bend_vp=(f[3] + f[4] - 2 * f[0]) / (f[3] - f[4]))
    if max(abs(out["bend_vn"]), abs(out["bend_vp"])) > BEND_MAX:
        raise NoiseError(f"the frequency is not linear in the injected current: bends {out['bend_vn']:+.3f}, "
                         f"{out['bend_vp']:+.3f} (limit {BEND_MAX})")
    return out


def noise_run(ctx, band, vint, vprop, biases, means, core, tail, head):
    """One deck of the bare ring with every core and output node, vn and vp
    held at each bias point: .noise of the current into r0 with each device's
    share. Then vn and vp at their cycle means: .noise of the current into each.
    The outputs are held too, so no buffer or latch is left to settle: with
    them free the operating points failed to converge at some instants."""
    name = "ring_noise"
    vdd = ctx.vdd
    forced = CORE + list(SHARED) + OUTPUTS
    lines = common.preamble(ctx, "ring noise: device noise at the cycle's bias points")
    for bit_name, bit in zip(("b4", "b3", "b2", "b1", "b0"), common.bits(band, 5)):
        lines += common.level(bit_name, bit, vdd)
    lines += common.level("en", 1, vdd)
    lines += [f"Vvint vint 0 {vint:.6g}", f"Vvprop vprop 0 {vprop:.6g}",
              "Xring vint vprop en b4 b3 b2 b1 b0 " + " ".join(OUTPUTS) + " vdd 0 ring"]
    for n in forced:
        node = n if n in OUTPUTS else f"xring.{n}"
        lines += [f"Vf_{n} {node} 0 {biases[0][n]:.6g}", f"Hs_{n} s_{n} 0 Vf_{n} 1"]
    lines += ["Vdum dum 0 0 ac 1 $ the noise analysis's input; its gain is never read",
              "Rdum dum 0 1k",
              f"Rcal cal 0 {R_CAL:g} $ known 4kT/R: checks how the spectra are read",
              "Vcal cal 0 0", "Hs_cal s_cal 0 Vcal 1",
              # 10 GOhm on every node: the banks behind off switches float at DC;
              # its noise is 1e-6 of a core device's
              ".option rshunt=1e10"]
    # the trailing 1 of each noise line keeps every device's own spectrum
    sweep = f"dec {PER_DECADE} {FREQ_START:g} {FREQ_STOP:g}"
    ctl = [".control", "set num_threads=1"]
    vec = lambda devs: " ".join(f"onoise_n.xring.{d}" for d in devs)  # noqa: E731
    plot = 0
    for k, point in enumerate(biases):
        ctl += [f"alter vf_{n} dc = {point[n]:.6g}" for n in forced]
        plot += 1
        ctl += [f"noise v(s_r0) vdum {sweep} 1", f"setplot noise{2 * plot - 1}",
                f"wrdata core{k}.dat onoise_spectrum {vec(core)}", f'echo "ring-noise-point {k}"']
    ctl += [f"alter vf_{n} dc = {means[n]:.6g}" for n in SHARED]
    for node, devs in (("vn", tail), ("vp", head)):
        plot += 1
        ctl += [f"noise v(s_{node}) vdum {sweep} 1", f"setplot noise{2 * plot - 1}",
                f"wrdata shared_{node}.dat onoise_spectrum {vec(devs)}", f'echo "ring-noise-point {node}"']
    plot += 1
    ctl += [f"noise v(s_cal) vdum {sweep}", f"setplot noise{2 * plot - 1}",
            "wrdata calibration.dat onoise_spectrum", 'echo "ring-noise-point calibration"',
            'echo "hokku-run-complete"', ".endc", ".end"]
    expect = [f"core{k}.dat" for k in range(len(biases))] + ["shared_vn.dat", "shared_vp.dat", "calibration.dat"]
    folder, out = common.run_deck(ctx, name, lines + ctl, 0, 1, expect=expect, group="noise")
    marks = re.findall(r"^ring-noise-point (\S+)", out, re.M)
    if marks != [str(k) for k in range(len(biases))] + ["vn", "vp", "calibration"]:
        raise NoiseError(f"noise deck: points finished {marks}")

    core_spectra = [read_spectra(folder / f"core{k}.dat", core) for k in range(len(biases))]
    # the stage devices also reach vn and vp: the listed ones are only a part there
    shared = {n: read_spectra(folder / f"shared_{n}.dat", d, whole=False) for n, d in (("vn", tail), ("vp", head))}
    _, cal, _ = read_spectra(folder / "calibration.dat", [], whole=False)
    check_calibration(cal, ctx.temp)
    return core_spectra, shared


def read_spectra(path, devs, whole=True):
    """(f, total PSD, {device: PSD}) from a wrdata file of onoise_spectrum and
    each device's share (densities in A/sqrt(Hz)). With `whole`, the listed
    devices must make up the total up to FIT_HI."""
    w = common.read_waves(path, ["total"] + list(devs))
    f = w.pop("time")
    psd = {k: v ** 2 for k, v in w.items()}
    total = psd.pop("total")
    for k, v in [("total", total)] + list(psd.items()):
        if not np.all(np.isfinite(v)):
            raise NoiseError(f"{Path(path).name}: {k} is not finite (device noise that ngspice could not evaluate)")
    if not np.all(total > 0):
        raise NoiseError(f"{Path(path).name}: the total noise is not positive")
    if whole:
        band = f <= FIT_HI * (1 + 1e-9)
        gap = float(np.max(np.abs(sum(psd.values(), np.zeros_like(f))[band] / total[band] - 1)))
        if gap > SUM_TOL:
            raise NoiseError(f"{Path(path).name}: the listed devices give {gap * 100:.1f} % more or less than "
                             "the node's total noise")
    return f, total, psd


def check_calibration(psd, temp):
    """The resistor's noise current must read 4kT/R at every frequency."""
    want = 4 * BOLTZMANN * (temp + 273.15) / R_CAL
    gap = float(np.max(np.abs(np.asarray(psd, float) / want - 1)))
    if not gap < 0.01:
        raise NoiseError(f"the {R_CAL:g} Ohm reference reads {gap * 100:.1f} % off 4kT/R: the spectra are "
                         "not A^2/Hz as read")


# RING NOISE

def whole_rises(t, v, level, period):
    """r0's rising crossings without the glitches a kick makes on a falling edge:
    a kick that lands as r0 falls through the level can lift it back over for
    a moment, a rise followed by a fall within a quarter period, which is no
    edge of the ring's (seen at ss_hot on a top band, where the node's
    capacitance is smallest); such a rise is dropped."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    nxt = np.searchsorted(falls, rises, side="right")
    keep = [i for i, r in enumerate(rises)
            if not (nxt[i] < falls.size and falls[nxt[i]] - r < 0.25 * period)]
    return rises[keep]


def bias_points(w, t_from, period, level):
    """Node voltages at INSTANTS uniform instants of the cycle that starts at
    r0's first rising crossing after t_from, their phases, and the cycle means
    of vn and vp."""
    t = w["time"]
    rises = crossings(t, w["r0"], level, "rise")
    after = rises[rises > t_from]
    if after.size < 2:
        raise NoiseError("no whole cycle of r0 before the first kick")
    t0, t1 = after[0], after[1]
    if abs((t1 - t0) / period - 1) > 0.01:
        raise NoiseError(f"the bias cycle lasts {(t1 - t0) * 1e12:.2f} ps, the ring's period {period * 1e12:.2f} ps")
    phases = np.arange(INSTANTS) / INSTANTS
    at = t0 + phases * (t1 - t0)
    points = [{n: float(np.interp(x, t, w[n])) for n in wave_names()} for x in at]
    cycle = (t >= t0) & (t <= t1)
    means = {n: float(np.trapezoid(w[n][cycle], t[cycle]) / (t[cycle][-1] - t[cycle][0])) for n in SHARED}
    return phases, points, means


def ring_noise(ctx, band, vint, vprop):
    """Timing-excess noise of the free-running ring at (band, vint, vprop):
    S_te(f) = thermal / f^2 + flicker / f^3 (s^2/Hz, one-sided), split into the
    eight core nodes and the shared tail and head, with the ISF of r0."""
    vdd = ctx.vdd
    devices, caps = ring_devices(Path(ctx.netlist).read_text())
    core_devs, tail_devs, head_devs = node_sources(devices, caps)

    period_guess = 1 / F_GUESS
    charge = KICK_CHARGE
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        plus = pool.submit(kick_run, ctx, "ring_kick_plus", band, vint, vprop, period_guess, charge)
        minus = pool.submit(kick_run, ctx, "ring_kick_minus", band, vint, vprop, period_guess, -charge)
        (wp, times), (wm, _) = plus.result(), minus.result()

    # period and r0's crossing level, before the first kick
    t = wp["time"]
    lead = (t > EN_AT + 3 * period_guess) & (t < times[0])
    level = 0.5 * (wp["r0"][lead].max() + wp["r0"][lead].min())
    lines_p = [crossings(t, wp[p], vdd / 2) for p in OUTPUTS]
    lines_m = [crossings(wm["time"], wm[p], vdd / 2) for p in OUTPUTS]
    start = EN_AT + 3 * period_guess
    (f0,) = segment_frequencies([crossings(t, wp[p], vdd / 2, "rise") for p in OUTPUTS], [start],
                                times[0] - start, 0, period_guess)
    period = 1 / f0

    rises_p = whole_rises(t, wp["r0"], level, period)
    rises_m = whole_rises(wm["time"], wm["r0"], level, period)
    if rises_p.size != rises_m.size:
        raise NoiseError("r0 has unequal numbers of rising crossings in the two kick runs")
    rises = 0.5 * (rises_p + rises_m)
    phase_kick = kick_phases(times, rises)
    t_end = min(t[-1], wm["time"][-1])
    lines_p, lines_m = zip(*[common_edges(a, b, t_end, period) for a, b in zip(lines_p, lines_m)])
    shifts, spreads = interval_shifts(lines_p, lines_m, times, period)
    h = isf(shifts, charge)
    worst = float(np.max(np.abs(h))) * 2 * charge
    if np.max(spreads[1:]) > SETTLE_SPREAD * worst + 2e-15:
        raise NoiseError(f"the shift still moves {np.max(spreads[1:]) * 1e15:.2f} fs inside an interval "
                         f"(largest step {worst * 1e15:.1f} fs): the kicks are too close or too large")
    ctx.log(f"ring noise: f0 {f0 / 1e9:.5f} GHz, kick {charge * 1e15:.4f} fC, h from "
            f"{h.min() / 1e3:+.4f} to {h.max() / 1e3:+.4f} ps/fC, shift before the kicks "
            f"{shifts[0] * 1e15:+.3f} fs, largest spread in an interval {np.max(spreads[1:]) * 1e15:.3f} fs")

    phases, points, means = bias_points(wp, times[0] - 2.2 * period, period, level)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        inj = pool.submit(inject_run, ctx, band, vint, vprop, period)
        noi = pool.submit(noise_run, ctx, band, vint, vprop, points, means, core_devs, tail_devs, head_devs)
        k, (core_spectra, shared) = inj.result(), noi.result()

    # core: every device on r0 at each bias point's phase, times eight by symmetry
    h_at = periodic(phase_kick, h, phases)
    h_shared = {"vn": -k["k_vn"] / f0, "vp": -k["k_vp"] / f0}
    white, flicker_sum, minor, worst_fit = core_terms(h_at, core_spectra, core_devs, h_shared)
    white_alone, flicker_alone, _, _ = core_terms(h_at, core_spectra, core_devs, {"vn": 0.0, "vp": 0.0})
    scale = 8 / (4 * math.pi ** 2)
    core = dict(thermal=scale * white, flicker=scale * flicker_sum)
    totals = [fit_white_flicker(f, tot) for f, tot, _ in core_spectra]

    # shared: tail on vn, head with replica on vp
    parts = {}
    for node, key in (("vn", "k_vn"), ("vp", "k_vp")):
        f, total, psd = shared[node]
        a_n, b_n, _ = fit_white_flicker(f, sum(psd.values()))
        parts[node] = shared_terms(k[key], f0, a_n, b_n)
    shared_fig = dict(thermal=parts["vn"][0] + parts["vp"][0], flicker=parts["vn"][1] + parts["vp"][1])

    high = [float(np.interp(f0, f, tot) / max(a, 1e-300)) for (f, tot, _), (a, _, _) in zip(core_spectra, totals)]
    thermal = core["thermal"] + shared_fig["thermal"]
    flicker = core["flicker"] + shared_fig["flicker"]
    result = dict(
        f0=f0, thermal=thermal, flicker=flicker, core=core, shared=shared_fig,
        shared_vn=dict(thermal=parts["vn"][0], flicker=parts["vn"][1]),
        shared_vp=dict(thermal=parts["vp"][0], flicker=parts["vp"][1]),
        k_vn=k["k_vn"], k_vp=k["k_vp"], kick_charge=charge,
        isf=dict(phase=[float(x) for x in phase_kick], h=[float(x) for x in h]),
        bias=dict(phase=[float(x) for x in phases],
                  a_r0=[float(x[0]) for x in totals], b_r0=[float(x[1]) for x in totals]),
        core_without_return=dict(thermal=scale * white_alone, flicker=scale * flicker_alone),
        h_shared=h_shared,
        l_1mhz=phase_noise_dbc(f0, thermal, flicker, 1e6),
        notes=NOTES)
    ctx.log(f"ring noise: thermal {thermal:.4e} s^2 Hz (core {core['thermal']:.4e}, shared "
            f"{shared_fig['thermal']:.4e}), flicker {flicker:.4e} s^2 Hz^2 (core {core['flicker']:.4e}, shared "
            f"{shared_fig['flicker']:.4e}); "
            f"L(1 MHz) {result['l_1mhz']:.2f} dBc/Hz; worst device fit {worst_fit * 100:.2f} %; "
            f"{len(minor)} devices under {MINOR:g} of the node's noise left out ({', '.join(minor)}); "
            f"white noise at f0 over A on r0 from {min(high):.3f} to {max(high):.3f}; "
            f"core without the stage devices' return through vn and vp: thermal {scale * white_alone:.4e}, "
            f"flicker {scale * flicker_alone:.4e}; mean ISF of vn {h_shared['vn'] / 1e3:+.4f}, vp "
            f"{h_shared['vp'] / 1e3:+.4f}, r0 {np.mean(h_at) / 1e3:+.4f} ps/fC; injection bend vn "
            f"{k['bend_vn']:+.3f}, vp {k['bend_vp']:+.3f}")
    return result


NOTES = (
    "Included: channel thermal, flicker and gate noise of every transistor on a core node "
    "(its drivers and latch half, enable and hold devices, bank gates and switches, gates of "
    "the stages and output taps it drives), through the ISF of r0 from charge kicks, taken "
    "for all eight nodes by the ring's symmetry; the tail (vn) and the head with its replica "
    "(vp) through the frequency's sensitivity to a DC current into each node. A stage device "
    "between r0 and vn or vp acts through h_r0 less the mean ISF of that node. Flicker is "
    "carried up by the mean of h sqrt(B) over the cycle, each device one slow source whose "
    "size follows its bias. Left out: noise on vint and vprop (pumps, filter and bias, shaped "
    "by the loop), the additive noise of the phase buffers and taps after the ring, the ripple "
    "of the ISF of vn and vp over the cycle (only their mean is used), and devices under "
    "MINOR of r0's noise at every bias point (logged by name).")
