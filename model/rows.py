"""The model's rows from the block figures of decks/blocks.py, through the loop
model of model/loopsim.py.

Passive spread: the bias makes every pump current k vdd / R with R of R_p's
kind, so a resistor factor s scales R_p by s and the currents by
r_spread / s (the block runs were made at the corner's own r_spread).
"""

from __future__ import annotations

import itertools
import math

import numpy as np

from model import calib, loopplan, measure, noise, ring_table
from model.ring_table import NS, RESTART_NS
from model.loopsim import LoopParams, LoopSim, margins

SPREADS = (0.8, 1.0, 1.2)
STANDBY = 10e-6
SETTLE_CYCLES = 400       # locked run before standby
RELOCK_CYCLES = 400       # simulated after the wake request
ISO_DELAY = 8             # proportional-only cycles after wake
TOL = 5e-12
TAIL = 16


class RowError(RuntimeError):
    """A row cannot be computed from the block figures."""


# RING AND LOOP PARAMETERS

def ring_curve(table):
    try:
        return ring_table.ring_curve(table)
    except ring_table.RingTableError as err:
        raise RowError(str(err)) from None


def lock_vint(curve, target, lo, hi):
    try:
        return ring_table.lock_vint(curve, target, lo, hi)
    except ring_table.RingTableError as err:
        raise RowError(str(err)) from None


def per_n(values, n):
    """A figure measured at some N (a dict by N), at another N by linear interpolation."""
    if n in values:
        return values[n]
    keys = sorted(values)
    if not keys:
        raise RowError("no N measured")
    return float(np.interp(n, keys, [values[k] for k in keys]))


def loop_params(blocks, n, r=None, c_i=None, c_p=None):
    """LoopParams for N at its calibrated band and code; r, c_i, c_p are factors
    on the nominal passives (None: the corner's own spread). K_vi and K_vp are
    the ring's partial derivatives at the lock point, central differences of
    +-25 mV (blocks["lock"]; R12, R13); the cycle model's ring follows the
    band's measured curve in vint, bent so that its slope at the lock point is
    that K_vi, and K_vp in vprop."""
    cal = blocks["cal"][n]
    vdd = blocks["vdd"]
    table = blocks["ring"][cal.band]
    curve, slope = ring_curve(table)
    w_lo, w_hi = calib.window(vdd)
    target = n * loopplan.F_REF
    v_lock = lock_vint(curve, target, w_lo - 0.1, w_hi + 0.1)
    at = blocks["lock"][n]
    if at["band"] != cal.band or abs(at["v_lock"] - v_lock) > 1e-6:
        raise RowError(f"N {n}: the lock-point slopes were taken at band {at['band']}, "
                       f"{at['v_lock']:.4f} V, not at band {cal.band}, {v_lock:.4f} V")
    kvi, kvp, vprop0 = at["kvi"], at["kvp"], at["vprop0"]
    bend = kvi - float(slope(v_lock))

    def ring(vint, vprop):
        return float(curve(vint)) + bend * (vint - v_lock) + kvp * (vprop - vprop0)

    r = blocks["r_spread"] if r is None else r
    c_i = blocks["c_spread"] if c_i is None else c_i
    c_p = blocks["c_spread"] if c_p is None else c_p
    scale = blocks["r_spread"] / r
    ii_up, ii_dn, ip_up, ip_dn = (x * scale for x in blocks["pumps"]["by_code"][n][cal.code])
    design = blocks["design"]
    if blocks["stage"] == "pair":
        # the band-pair bench runs no PFD or restart deck: the rows it takes
        # (margins) read neither t_on nor t_div
        t_on, t_div = 0.0, 0.0
    else:
        restart = {k: v["t_div"] for k, v in blocks["restart"].items()}
        t_on, t_div = blocks["pfd"]["t_on"], per_n(restart, n)
    droop = blocks.get("droop")
    i_leak = 0.0
    if droop:
        i_leak = float(np.interp(v_lock, [d["level"] for d in droop], [d["i_leak"] for d in droop]))
    p = LoopParams(
        vdd=vdd, n=n, ring=ring, kvi=kvi, kvp=kvp,
        vpb=blocks["pumps"]["levels"]["vpb"],
        ii_up=ii_up, ii_dn=ii_dn, ip_up=ip_up, ip_dn=ip_dn,
        c_i=design["c_i"] * c_i, r_p=design["r_p"] * r, c_p=design["c_p"] * c_p,
        t_on=t_on, t_div=t_div, i_leak=i_leak, f_ref=loopplan.F_REF)
    return p, v_lock


# ROW 5: BANDWIDTH AND PHASE MARGIN

def bandwidth(blocks, ns):
    """Unity-gain frequency and phase margin for every N, at its band and code,
    over R_p, C_i, C_p at 0.8 / 1.0 / 1.2 each; and at the corner's own spread."""
    out = {}
    for n in ns:
        grid = []
        for r, ci, cp in itertools.product(SPREADS, repeat=3):
            p, _ = loop_params(blocks, n, r, ci, cp)
            try:
                f_c, pm = margins(p)
            except ValueError as err:
                raise RowError(f"N {n}, R {r}, C_i {ci}, C_p {cp}: {err}") from None
            grid.append((f_c, pm, (r, ci, cp)))
        p, v_lock = loop_params(blocks, n)
        f_own, pm_own = margins(p)
        out[n] = dict(f_c=f_own, pm=pm_own, v_lock=v_lock, kvi=p.kvi, kvp=p.kvp,
                      f_min=min(g[0] for g in grid), f_max=max(g[0] for g in grid),
                      pm_min=min(g[1] for g in grid),
                      worst_low=min(grid)[2], worst_high=max(grid)[2],
                      worst_pm=min(grid, key=lambda g: g[1])[2])
    return out


def pair_extremes(cases):
    """Row 5 over both bands around every N's target (R54): of the cases (dicts
    with n, band, f_min, f_max, pm_min, Hz and degrees), the least and greatest
    unity-gain frequency and the least margin, each with the (n, band) it came from."""
    cases = list(cases)
    if not cases:
        raise RowError("no band to judge")
    for c in cases:
        for k in ("f_min", "f_max", "pm_min"):
            v = c[k]
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise RowError(f"N {c['n']}, band {c['band']}: {k} is {v!r}")
        if c["f_min"] > c["f_max"]:
            raise RowError(f"N {c['n']}, band {c['band']}: f_min {c['f_min']} above f_max {c['f_max']}")
    low = min(cases, key=lambda c: c["f_min"])
    high = max(cases, key=lambda c: c["f_max"])
    pm = min(cases, key=lambda c: c["pm_min"])
    return dict(f_min=low["f_min"], f_max=high["f_max"], pm_min=pm["pm_min"],
                at_min=(low["n"], low["band"]), at_max=(high["n"], high["band"]), at_pm=(pm["n"], pm["band"]))


# ROW 6: RELOCK

def relock_count(err, before, tol=TOL):
    """Cycles (1-based, counted from the wake request) to the first cycle after
    which |err - before| stays within tol; None if the record ends outside it."""
    err = np.asarray(err, float)
    if err.size == 0:
        raise RowError("no phase errors after wake")
    dev = np.where(np.isfinite(err), np.abs(err - before), np.inf)
    if dev[-1] > tol:
        return None
    outside = np.nonzero(dev > tol)[0]
    return 1 if outside.size == 0 else int(outside[-1]) + 2


def relock(blocks, n):
    """Lock, 10 us of standby with the measured droop, wake with the measured
    restart (t_div and the logic's control delay): cycles to within 5 ps."""
    p, v_lock = loop_params(blocks, n)
    t = p.t_ref
    d_ctrl = blocks["restart"][n]["ctrl_delay"]
    sim = LoopSim(p, vint=v_lock)
    sim.set_phase_error(0.0, t_ref_next=t)

    refs = t * np.arange(1, SETTLE_CYCLES + 1)
    fb = sim.advance(refs[-1] + t / 2, refs)
    _, err = measure.phase_errors(refs, np.asarray(fb), strict=False)
    tail = err[-TAIL:]
    if not np.all(np.isfinite(tail)) or np.ptp(tail) > 1e-12:
        raise RowError(f"N {n}: the model did not settle in {SETTLE_CYCLES} cycles before standby")
    before = float(np.mean(tail))

    k_sleep = SETTLE_CYCLES + 1
    sim.advance(k_sleep * t + d_ctrl, [k_sleep * t])
    v_awake = sim.vint
    sim.ring_en = sim.run = sim.pfd_en = sim.cpi_en = sim.cpp_en = 0
    sim.iso = 1
    k_wake = k_sleep + int(round(STANDBY / t))
    t_start = k_wake * t + blocks["restart"][n]["start_delay"]
    t_ctrl = k_wake * t + d_ctrl
    if t_start < k_sleep * t + d_ctrl:
        raise RowError(f"N {n}: the ring's start precedes the standby")
    sim.advance(t_start, t * np.arange(k_sleep + 1, k_wake + 1))
    v_asleep = sim.vint

    # the ring's first rising edge on line 0 comes one model period after t_start
    sim.ring_en = sim.run = 1
    sim.start(t_start)
    sim.advance(t_ctrl, t * np.arange(k_wake, k_wake + 1))
    sim.pfd_en = sim.cpp_en = 1
    after = t * np.arange(k_wake + 1, k_wake + RELOCK_CYCLES + 1)
    fb = sim.advance((k_wake + ISO_DELAY) * t + d_ctrl, after[:ISO_DELAY])
    sim.iso, sim.cpi_en = 0, 1
    fb += sim.advance(after[-1] + t / 2, after[ISO_DELAY:])
    _, err = measure.phase_errors(after, np.asarray(fb), strict=False)
    cycles = relock_count(err, before)
    first = err[0] - before if np.isfinite(err[0]) else math.nan
    return dict(cycles=cycles, before=before, droop=v_awake - v_asleep, first=first, err=err)


# ROW 7: JITTER

JITTER_N = 8


def slug(name):
    return "".join(ch if ch.isalnum() else "_" for ch in name.lower()).strip("_")


def jitter(blocks):
    """The noise budget at N = 8 on the corner's passives: every source's and the
    total integrated jitter (s), the reference floor's, and the record for the plots."""
    p, _ = loop_params(blocks, JITTER_N)
    ring, other = blocks["ring_noise"], blocks["block_noise"]
    srcs = noise.sources(p, ring, other, blocks["temp"])
    b = noise.budget(p, srcs)
    ref = noise.budget(p, [noise.Source("reference floor", "input", noise.ref_floor_psd(p))])
    at = np.array([1e6, 1e7])
    total_at = sum(noise.output_psd(p, s, at) for s in srcs)
    ring_open = sum(ring[f"thermal_{k}"] / at ** 2 + ring[f"flicker_{k}"] / at ** 3 for k in ("core", "shared"))
    return dict(total=b["total"], parts=b["jitter"], ref_floor=ref["total"],
                pn_dbc=noise.phase_noise_dbc(p, total_at), ring_open_dbc=noise.phase_noise_dbc(p, ring_open),
                record=noise.record(p, ring, other, blocks["temp"], blocks["corner"]))


# STRETCH: DRIFT

def headroom_pct(v, vdd):
    """Distance of vint to the nearer window edge, as a share of the window (%);
    negative outside it."""
    w_lo, w_hi = calib.window(vdd)
    return 100.0 * min(v - w_lo, w_hi - v) / (w_hi - w_lo)


# ALL ROWS

def figures(blocks, log=print):
    """The bench's figures (name -> value), model rows first."""
    vdd = blocks["vdd"]
    figs = {}
    model_stage = blocks["stage"] == "model"
    bw = bandwidth(blocks, NS if model_stage else (8,))
    figs["bw_min_mhz"] = min(b["f_min"] for b in bw.values()) / 1e6
    figs["bw_max_mhz"] = max(b["f_max"] for b in bw.values()) / 1e6
    figs["pm_min_deg"] = min(b["pm_min"] for b in bw.values())
    for n, b in bw.items():
        log(f"bandwidth N {n}: {b['f_c'] / 1e6:.3f} MHz at the corner's passives, "
            f"{100 * (b['f_c'] / loopplan.F_C_TARGET - 1):+.1f} % from {loopplan.F_C_TARGET / 1e6:.1f} MHz; "
            f"{b['f_min'] / 1e6:.3f} (R, C_i, C_p {b['worst_low']}) to {b['f_max'] / 1e6:.3f} MHz "
            f"({b['worst_high']}); margin {b['pm']:.2f} deg, least {b['pm_min']:.2f} deg ({b['worst_pm']})")

    if model_stage:
        worst = None
        for n in RESTART_NS:
            rl = relock(blocks, n)
            shown = rl["cycles"] if rl["cycles"] is not None else RELOCK_CYCLES
            log(f"relock N {n}: {'no relock within ' if rl['cycles'] is None else ''}{shown} cycles; "
                f"vint drooped {rl['droop'] * 1e3:.4f} mV, first error {rl['first'] * 1e12:+.2f} ps "
                f"from {rl['before'] * 1e12:+.2f} ps before standby")
            figs[f"relock_cycles_n{n}"] = shown
            worst = shown if worst is None else max(worst, shown)
        figs["relock_cycles"] = worst
        figs["div_span_err"] = blocks["span"]["div_span_err"]
        heads = []
        if not blocks["drift"]:
            raise RowError("no drift run")
        for temp, by_n in blocks["drift"].items():
            for n in RESTART_NS:
                heads.append(headroom_pct(by_n[n], vdd))
                figs[f"drift_vint_n{n}_{temp:g}c"] = by_n[n]
        figs["drift_hold_pct"] = min(heads)

        jit = jitter(blocks)
        figs["jitter_ps"] = jit["total"] * 1e12
        for name, value in jit["parts"].items():
            figs[f"jitter_{slug(name)}_fs"] = value * 1e15
        figs["jitter_ref_floor_fs"] = jit["ref_floor"] * 1e15
        figs["pn_1mhz_dbc"], figs["pn_10mhz_dbc"] = (float(x) for x in jit["pn_dbc"])
        figs["ring_open_pn_1mhz_dbc"], figs["ring_open_pn_10mhz_dbc"] = (float(x) for x in jit["ring_open_dbc"])
        blocks["noise_record"] = jit["record"]
        # R21: cp_int's hold loop, its output noise over the floor at vl and vh
        for lv in ("vl", "vh"):
            figs[f"cpi_hold_peak_db_{lv}"] = blocks["block_noise"][f"hold_peak_db_{lv}"]
            figs[f"cpi_hold_peak_mhz_{lv}"] = blocks["block_noise"][f"hold_peak_mhz_{lv}"]
        log(f"jitter N {JITTER_N}: {jit['total'] * 1e12:.3f} ps rms, 100 kHz to 200 MHz; "
            + ", ".join(f"{k} {v * 1e15:.1f} fs" for k, v in jit["parts"].items())
            + f"; reference floor at {noise.REF_FLOOR_DBC:g} dBc/Hz adds {jit['ref_floor'] * 1e15:.1f} fs")

    # block figures for the datasheet and the trim law
    for n, b in bw.items():
        cal = blocks["cal"][n]
        figs[f"band_n{n}"] = cal.band
        figs[f"trim_n{n}"] = cal.code
        figs[f"vint_n{n}"] = b["v_lock"]
        figs[f"kvi_ghz_v_n{n}"] = b["kvi"] / 1e9
        figs[f"kvp_ghz_v_n{n}"] = b["kvp"] / 1e9
        figs[f"kvi_secant_ghz_v_n{n}"] = cal.kvi / 1e9
        figs[f"kvp_over_slope_n{n}"] = b["kvp"] / loopplan.slope_hz_per_v(cal.slope, n, vdd)
        figs[f"bw_n{n}_mhz"] = b["f_c"] / 1e6
        figs[f"bw_err_n{n}_pct"] = 100 * (b["f_c"] / loopplan.F_C_TARGET - 1)
    ratios = [b["kvp"] / b["kvi"] for b in bw.values()]
    figs["kvp_over_kvi_min"] = min(ratios)
    figs["kvp_over_kvi_max"] = max(ratios)
    over = [figs[f"kvp_over_slope_n{n}"] for n in bw]
    figs["kvp_over_slope_min"] = min(over)
    figs["kvp_over_slope_max"] = max(over)
    n_ref = 8 if 8 in blocks["pumps"]["by_code"] else min(blocks["pumps"]["by_code"])
    codes = blocks["pumps"]["by_code"][n_ref]
    for code in (0, 4, 7):
        iu, idn, pu, pd = codes[code]
        figs[f"ii_ua_c{code}"] = 0.5 * (iu + idn) * 1e6
        figs[f"ip_ua_c{code}"] = 0.5 * (pu + pd) * 1e6
    r_p = blocks["design"]["r_p"] * blocks["r_spread"]
    figs["gp_measured"] = 0.5 * (codes[0][2] + codes[0][3]) * r_p / vdd
    figs["ip_over_ii"] = (codes[0][2] + codes[0][3]) / (codes[0][0] + codes[0][1])
    figs["ip_ratio_7_0"] = (codes[7][2] + codes[7][3]) / (codes[0][2] + codes[0][3])
    figs["ii_mismatch_pct"] = blocks["pumps"]["ii_mismatch_pct"]
    figs["ip_mismatch_pct"] = blocks["pumps"]["ip_mismatch_pct"]
    figs["t_on_ps"] = blocks["pfd"]["t_on"] * 1e12
    figs["pfd_dead_zone_ps"] = blocks["pfd"]["dead_zone"] * 1e12
    figs["pfd_gain"] = blocks["pfd"]["gain"]
    for n in (RESTART_NS if model_stage else (8,)):
        rs = blocks["restart"][n]
        figs[f"restart_ps_n{n}"] = rs["offset"] * 1e12
        figs[f"t_div_ps_n{n}"] = rs["t_div"] * 1e12
    if model_stage:
        if len(blocks["droop"]) < 2:
            raise RowError("the droop needs two levels or more")
        worst = max(blocks["droop"], key=lambda d: abs(d["droop"]))
        figs["droop_mv"] = worst["droop"] * 1e3
        figs["i_leak_na"] = worst["i_leak"] * 1e9
        sp = blocks["span"]
        figs["f_top_ghz"] = sp["f_top"] / 1e9
        figs["f_slow_ghz"] = sp["f_slow"] / 1e9
        figs["div_err_fast"] = max(sp["fast"].values())
        figs["div_err_slow"] = max(sp["slow"].values())
    for k, v in figs.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise RowError(f"figure {k} is not a finite number: {v!r}")
    return figs
