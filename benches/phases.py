#!/usr/bin/env python3
"""Phases bench (rows 3 and 4): adjacent spacing and duty at 3.2 GHz over 50 mismatch seeds."""
import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from decks import guard, spice  # noqa: E402
from model import measure  # noqa: E402
from decks.ringsim import SPEED, guess_hz  # noqa: E402

TARGET = 3.2e9
PLL = ROOT / "analog" / "pll.sp"
SEEDS = 50
SIGVT = 0.010
STEPS_PER_PERIOD = 64        # largest step, a 64th of the target period
STEP_LADDER = (1, 2, 4)      # that step divided by these, in turn, on "timestep too small"
# The transients start from zero node voltages (uic): with mismatch the stopped
# ring's operating point failed to converge at ff_cold. en rises once it has settled.
EN_AT = 150e-12
# search runs: periods skipped after en, periods averaged
SEARCH_SETTLE, SEARCH_COUNT = 3, 4
# mismatch runs: periods skipped after en, periods measured
MC_SETTLE, MC_COUNT = 2, 3
SEARCH_ROUNDS = 4
VINT_STEP = 0.05
VINT_STEPS = 3
BAND_MOVES = 2
FREQ_TOL = 0.003
# Recorded cost: the 50-seed deck at tt took 230 s over about 22,000 time points
# (build/base), 10 ms a point; a deck may use guard.MULTIPLE times 15 ms a point.
POINT_COST_S = 0.015


class BenchError(RuntimeError):
    pass


def core_seconds():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def circuit(header, netlist, sigvt, band, vint, vprop, vdd):
    """The deck's circuit: phase_out and the divider, every logic level
    through a kit inverter."""
    lines = [f".include {header}", f".include {netlist}",
             f".include {ROOT / 'analog' / 'divider.sp'}",
             f".include {PLL}",
             f".param sigvt={sigvt}",
             f".param bb0={band & 1} bb1={(band >> 1) & 1} bb2={(band >> 2) & 1} "
             f"bb3={(band >> 3) & 1} bb4={(band >> 4) & 1} vi={vint:.6g}",
             # logic driver, the size of a small cell's output inverter
             ".subckt drv in out vdd vss",
             "Nn out in vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}",
             "Np out in vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}",
             "Cw_out out vss {0.15f*wire_scale}",
             ".ends drv",
             f"Vdd vdd 0 {vdd}",
             f"Vi vint 0 {{vi}}",
             f"Vp vprop 0 {vprop:.6g}",
             f"Ven enb 0 PWL(0 {vdd} {EN_AT:.4g} {vdd} {EN_AT + 10e-12:.4g} 0)",
             "Xen enb en vdd 0 drv",
             # N = 8: nc3 = 0, a1 = 1, a0 = 0; run rises with en
             "Xrun enb run vdd 0 drv",
             f"Vnc3 nc3b 0 {vdd}", "Xnc3 nc3b nc3 vdd 0 drv",
             "Va1 a1b 0 0", "Xa1 a1b a1 vdd 0 drv",
             f"Va0 a0b 0 {vdd}", "Xa0 a0b a0 vdd 0 drv"]
    for i in range(5):
        lines += [f"Vb{i} bn{i} 0 {{vdd*(1-bb{i})}}", f"Xb{i} bn{i} b{i} vdd 0 drv"]
    lines += ["Xout vint vprop en b4 b3 b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dck vdd 0 phase_out",
              "Xdiv dck nc3 a1 a0 run fdiv vdd 0 divider",
              "Cw_fdiv fdiv 0 {0.15f*wire_scale}"]
    return lines


def tran_line(periods, f_guess):
    span = EN_AT + 30e-12 + periods / f_guess
    tmax = 1.0 / (TARGET * STEPS_PER_PERIOD)
    return f"tran {tmax:.4g} {span:.6g} 0 {tmax:.4g} uic"


def finer(text, divide):
    """The deck with every transient's largest step (and print step) divided."""
    def one(m):
        step = float(m.group(1)) / divide
        return f"tran {step:.4g} {m.group(2)} 0 {step:.4g} uic"
    return re.sub(r"^tran (\S+) (\S+) 0 \S+ uic$", one, text, flags=re.M)


def run_deck(workdir, name, text, points):
    """One deck under the CPU allowance of its `points` time points. A deck that
    stops on "timestep too small" runs again at half its largest step, then a
    quarter: after one failed Newton step at a logic edge ASAP7's devices do not
    recover at any shorter step (ff_cold's run edge, run C21)."""
    for k, divide in enumerate(STEP_LADDER):
        deck = workdir / f"{name}.sp"
        deck.write_text(finer(text, divide))
        try:
            out, _ = spice.run(deck, cpu_s=guard.allowance(points * divide, POINT_COST_S),
                               done_marker="PHASES_DONE", group="phases")
            return out
        except spice.SimError as err:
            if not spice.stopped_on_small_step(deck, err) or k == len(STEP_LADDER) - 1:
                raise BenchError(str(err)) from None
            # the simulator's own words stay in its log: signoff reads them in a bench's output as a failed run
            print(f"deck {name}: no convergence at a 1/{STEPS_PER_PERIOD * divide} period step (log "
                  f"{deck.with_suffix('.log')}); again at 1/{STEPS_PER_PERIOD * STEP_LADDER[k + 1]}", flush=True)


def frequencies(workdir, name, header, netlist, vdd, points, speed, log):
    """Nominal (no mismatch) frequency of phase line 0 at each (band, vint),
    one transient a point in one ngspice process."""
    first_band, first_vint = points[0]
    lines = [f"* phases bench: frequency search ({name})"]
    lines += circuit(header, netlist, 0.0, first_band, first_vint, vdd / 2, vdd, )
    ctl = [".control", "set num_threads=1", "save v(ph0)"]
    for n, (band, vint) in enumerate(points):
        f_guess = 0.75 * guess_hz(band, speed)
        if n:
            ctl += [f"alterparam bb{i}={(band >> i) & 1}" for i in range(5)]
            ctl += [f"alterparam vi={vint:.6g}", "reset"]
        ctl += [tran_line(SEARCH_SETTLE + SEARCH_COUNT + 2, f_guess),
                f"wrdata {name}_{n}.dat v(ph0)", "destroy all"]
    ctl += ["echo PHASES_DONE", "quit", ".endc", ".end"]
    text = "\n".join(lines + ctl) + "\n"
    run_deck(workdir, name, text, guard.tran_points(text))
    freqs = []
    for n, (band, vint) in enumerate(points):
        w = spice.read_wrdata(workdir / f"{name}_{n}.dat", ["ph0"])
        edges = measure.crossings(w["time"], w["ph0"], vdd / 2, "rise")
        if edges.size < SEARCH_SETTLE + SEARCH_COUNT + 1:
            raise BenchError(f"band {band} vint {vint:.4f} V: {edges.size} edges on line 0 "
                             f"(ring stopped or far slower than guessed)")
        f = measure.frequency(edges, skip=SEARCH_SETTLE, count=SEARCH_COUNT + 1)
        log(f"  band {band:2d}, vint {vint:.4f} V: {f / 1e9:.4f} GHz")
        freqs.append(f)
    return freqs


def set_frequency(workdir, header, netlist, vdd, corner, log):
    """Band and vint for 3.2 GHz with vprop at vdd/2: bands around the tuning
    law's guess at vdd/2, widened a fixed number of times until they bracket
    the target; the nearest band; then vint by secant steps."""
    speed = SPEED.get(corner, 1.0)
    lo_v, hi_v = 0.20, vdd - 0.20
    mid = vdd / 2
    guess = min(range(32), key=lambda b: abs(math.log(guess_hz(b, speed) / TARGET)))
    measured = {}
    bands = [max(0, guess - 1), guess, min(31, guess + 1)]
    for rnd in range(SEARCH_ROUNDS):
        todo = [b for b in sorted(set(bands)) if b not in measured]
        log(f"search round {rnd + 1}: bands {todo} at vint {mid:.3f} V")
        for b, f in zip(todo, frequencies(workdir, f"search{rnd + 1}", header, netlist, vdd,
                                          [(b, mid) for b in todo], speed, log)):
            measured[b] = f
        below = [b for b in measured if measured[b] <= TARGET]
        above = [b for b in measured if measured[b] >= TARGET]
        if below and above:
            break
        if not below:
            low = min(measured)
            if low == 0:
                raise BenchError("band 0 is above 3.2 GHz at vint = vdd/2")
            bands = [max(0, low - 3), max(0, low - 2), low - 1]
        else:
            high = max(measured)
            if high == 31:
                raise BenchError("band 31 is below 3.2 GHz at vint = vdd/2")
            bands = [high + 1, min(31, high + 2), min(31, high + 3)]
    else:
        raise BenchError(f"no bands bracketing 3.2 GHz after {SEARCH_ROUNDS} rounds")
    band = min(measured, key=lambda b: abs(math.log(measured[b] / TARGET)))

    # vint: one step towards the target, then secant steps; a band that cannot
    # reach the target inside the window gives way to its neighbour
    for move in range(BAND_MOVES + 1):
        side = -VINT_STEP if measured[band] > TARGET else VINT_STEP
        pts = {mid: measured[band]}
        (pts[mid + side],) = frequencies(workdir, f"b{band}_vint1", header, netlist, vdd,
                                         [(band, mid + side)], speed, log)
        for step in range(VINT_STEPS):
            (va, fa), (vb, fb) = sorted(pts.items(), key=lambda p: abs(p[1] - TARGET))[:2]
            if fb == fa:
                raise BenchError(f"band {band}: no tuning between vint {va:.3f} and {vb:.3f} V")
            vint = va + (TARGET - fa) * (vb - va) / (fb - fa)
            if not lo_v <= vint <= hi_v:
                break
            (f,) = frequencies(workdir, f"b{band}_vint{step + 2}", header, netlist, vdd,
                               [(band, vint)], speed, log)
            pts[vint] = f
            if abs(f / TARGET - 1) <= FREQ_TOL:
                return band, vint, f
        else:
            raise BenchError(f"band {band}: {f / 1e9:.4f} GHz at vint {vint:.4f} V, not within "
                             f"{FREQ_TOL * 100:.1f} % of 3.2 GHz after {VINT_STEPS} steps")
        band += 1 if vint > hi_v else -1
        if not 0 <= band <= 31:
            break
        log(f"vint {vint:.3f} V is outside the window: band {band}")
        if band not in measured:
            (measured[band],) = frequencies(workdir, f"b{band}_mid", header, netlist, vdd,
                                            [(band, mid)], speed, log)
    raise BenchError("no band reaches 3.2 GHz inside the integral-node window")


def mismatch_runs(workdir, header, netlist, vdd, band, vint, seeds, log):
    """One ngspice process: each seed is its own circuit file, read by
    `source` and removed after its transient. Returns spacing errors
    (seeds, 8) in s and duty cycles (seeds, 8)."""
    names = [f"ph{k}" for k in range(8)]
    vecs = " ".join(f"v({n})" for n in names)

    def seed_circuit(seed):
        # .option seed before the corner header: the first seed option read wins, and
        # the header's own would give every seed the same draw (mc_source re-reads it)
        return ([f"* phases bench: seed {seed}, sigvt = {SIGVT}", f".option seed={seed}"]
                + circuit(header, netlist, SIGVT, band, vint, vdd / 2, vdd))

    ctl = [".control", "set num_threads=1"]
    for seed in range(1, seeds + 1):
        if seed > 1:
            (workdir / f"seed{seed}.cir").write_text("\n".join(seed_circuit(seed) + [".end"]) + "\n")
            ctl.append(f"source seed{seed}.cir")
        ctl += [f"save {vecs}", tran_line(MC_SETTLE + MC_COUNT + 3.5, TARGET),
                f"wrdata seed{seed}.dat {vecs}", f"echo PHASES_SEED {seed}", "destroy all", "remcirc"]
    ctl += ["echo PHASES_DONE", "quit", ".endc", ".end"]
    lines = seed_circuit(1)
    text = "\n".join(lines + ctl) + "\n"
    out = run_deck(workdir, "mismatch", text, guard.tran_points(text))
    spacing = np.empty((seeds, 8))
    duty = np.empty((seeds, 8))
    for seed in range(1, seeds + 1):
        if f"PHASES_SEED {seed}" not in out:
            raise BenchError(f"seed {seed} did not finish; see {workdir / 'mismatch.log'}")
        path = workdir / f"seed{seed}.dat"
        w = spice.read_wrdata(path, names)
        rises = [measure.crossings(w["time"], w[n], vdd / 2, "rise") for n in names]
        r0 = rises[0]
        if r0.size < MC_SETTLE + MC_COUNT + 2:
            raise BenchError(f"seed {seed}: {r0.size} edges on line 0")
        t_from = r0[MC_SETTLE]
        period = (r0[MC_SETTLE + MC_COUNT] - r0[MC_SETTLE]) / MC_COUNT
        spacing[seed - 1] = measure.adjacent_spacing(rises, period, MC_COUNT, t_from).mean(axis=1)
        for k, n in enumerate(names):
            t, v = w["time"], w[n]
            keep = t >= t_from
            d = measure.duty_cycles(t[keep], v[keep], vdd / 2)
            if d.size < MC_COUNT:
                raise BenchError(f"seed {seed}, line {k}: {d.size} whole cycles measured")
            duty[seed - 1, k] = d[:MC_COUNT].mean()
        path.unlink()
        log(f"  seed {seed:2d}: {1e-9 / period:.4f} GHz, spacing ps "
            + " ".join(f"{x * 1e12:+.2f}" for x in spacing[seed - 1])
            + ", duty % " + " ".join(f"{x * 100:.2f}" for x in duty[seed - 1]))
    if len({tuple(row) for row in np.round(spacing * 1e15)}) < seeds:
        raise BenchError("two seeds gave the same spacing to 1 fs: the draws repeat")
    return spacing, duty


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seeds", type=int, default=SEEDS, help="hand runs only; the row takes 50")
    ap.add_argument("--band", type=int, help="hand runs: skip the search (with --vint)")
    ap.add_argument("--vint", type=float)
    ap.add_argument("--pll", help="hand runs: another file holding phase_out")
    args = ap.parse_args()
    if args.pll:
        global PLL
        PLL = Path(args.pll).resolve()
    env = os.environ
    header, netlist = Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve()
    vdd = float(env["SIGNOFF_VDD"])
    corner = env.get("SIGNOFF_CORNER", "tt")
    workdir = Path(env.get("SIGNOFF_DIR", ".")).resolve() / "phases_runs"
    workdir.mkdir(parents=True, exist_ok=True)

    def log(msg):
        print(msg, flush=True)

    t0, c0 = time.time(), core_seconds()
    log(f"phases bench, corner {corner}, vdd {vdd:g} V, target {TARGET / 1e9:g} GHz, vprop vdd/2")
    if args.band is not None and args.vint is not None:
        band, vint = args.band, args.vint
        (f,) = frequencies(workdir, "given", header, netlist, vdd, [(band, vint)],
                           SPEED.get(corner, 1.0), log)
    else:
        band, vint, f = set_frequency(workdir, header, netlist, vdd, corner, log)
    c1 = core_seconds()
    log(f"setting: band {band}, vint {vint:.4f} V, {f / 1e9:.4f} GHz "
        f"(search: {c1 - c0:.1f} ngspice core-seconds)")
    log(f"mismatch: {args.seeds} seeds, sigvt {SIGVT * 1e3:g} mV, {MC_SETTLE} periods settled, "
        f"{MC_COUNT} measured")
    spacing, duty = mismatch_runs(workdir, header, netlist, vdd, band, vint, args.seeds, log)
    c2 = core_seconds()
    s3, pair = measure.worst_spacing(spacing)
    dlo, klo, dhi, khi = measure.duty_bounds(duty)
    mean, sig = spacing.mean(axis=0) * 1e12, spacing.std(axis=0, ddof=1) * 1e12
    log("pair, mean spacing error ps, sigma ps: " + "; ".join(
        f"{k}-{(k + 1) % 8} {mean[k]:+.2f} {sig[k]:.2f}" for k in range(8)))
    dm, ds = duty.mean(axis=0) * 100, duty.std(axis=0, ddof=1) * 100
    log("line, mean duty %, sigma %: " + "; ".join(f"{k} {dm[k]:.2f} {ds[k]:.2f}" for k in range(8)))
    log(f"worst pair {pair}-{(pair + 1) % 8}, lowest duty line {klo}, highest duty line {khi}")
    log(f"ngspice core-seconds: search {c1 - c0:.1f}, mismatch {c2 - c1:.1f}, total {c2 - c0:.1f}; "
        f"wall {time.time() - t0:.0f} s")
    log(f"band = {band}")
    log(f"vint_v = {vint:.4f}")
    log(f"f_ghz = {f / 1e9:.4f}")
    log(f"spacing_3s_ps = {s3 * 1e12:.3f}")
    log(f"duty_min_pct = {dlo * 100:.3f}")
    log(f"duty_max_pct = {dhi * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, spice.SimError, OSError, KeyError, ValueError) as err:
        print(f"phases bench failed: {err}", file=sys.stderr)
        sys.exit(1)
