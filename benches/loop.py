#!/usr/bin/env python3
# Hand runs of the transistor loop deck (decks/loopdeck.py); signoff runs it from
# benches/model.py's loop stage.

import argparse
import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from decks import loopdeck, ringsim, spice  # noqa: E402
from model import calib, loopplan, measure, plant  # noqa: E402

F_REF = loopdeck.F_REF
N_DIV = loopdeck.N_DIV
WAVES = loopdeck.WAVES
KVP_STEP = 0.05          # V on vprop for the hand K_vp

# PUMPS FOR HAND RUNS
# Until the model bench's block runs exist, the hand comparison takes the pumps
# from the trim law's constants (model/loopplan.py) with run S1's up/dn
# mismatch (pfdcp bench), and the PFD and divider delays at tt that the model
# bench's plant uses. Figures made with them say so.
S1_MISMATCH = {   # corner: I_p, I_i up/dn mismatch
    "tt": (0.0210, 0.0029),
    "ss_hot": (0.0199, 0.0104),
    "ss_cold": (0.0342, 0.0028),
    "ff_cold": (0.0161, 0.0041),
    "ff_hot": (0.0029, 0.0031),
}


def fail(msg):
    print(f"loop: {msg}".replace("=", ":"), file=sys.stderr)
    print(f"error: {msg}".replace("=", ":"), flush=True)
    sys.exit(1)


def say(msg):
    print(f"loop: {msg}".replace("=", ":"), flush=True)


def divider_word(n):
    """(nc3, a1, a0) for N = 3 Nc + A, Nc = 2 + nc3, A <= Nc."""
    if not isinstance(n, int) or not 6 <= n <= 10:
        raise ValueError(f"N must be an integer from 6 to 10, not {n!r}")
    nc = 2 if n <= 8 else 3
    a = n - 3 * nc
    return nc - 2, a >> 1, a & 1


def calibrate(header, netlist, vdd, corner, work, log):
    """Band, trim and K_vi as the logic calibrates (model/calib.py), on ring
    runs, with K_vp and the frequency at vm in the chosen band."""
    vm = loopplan.levels(vdd)[1]
    vpb = vdd / 2
    cache = {}

    def ring(points):
        need = sorted({p for p in points if p not in cache})
        if need:
            freqs = ringsim.ring_frequencies(header, netlist, vdd, need, work / "ring",
                                             processes=1, speed=ringsim.SPEED.get(corner, 1.0))
            for p, f in zip(need, freqs):
                cache[p] = f
                log(f"ring band {p[0]:2d} vint {p[1]:.4f} V vprop {p[2]:.4f} V: {f / 1e9:.4f} GHz")
        return [cache[p] for p in points]

    extra = lambda band: [(band, vm, vpb), (band, vm, vpb + KVP_STEP)]   # noqa: E731
    c = calib.calibrate(ring, vdd, [N_DIV], extra=extra, log=log)[N_DIV]
    f_vm, f_vp = ring(extra(c.band))
    return dict(band=c.band, code=c.code, kvi=c.kvi, kvp=(f_vp - f_vm) / KVP_STEP,
                v_target=c.v_target, f_vm=f_vm, vm=vm)


def hand_params(cal, corner, vdd):
    from model.loopsim import LoopParams, linear_ring
    mp, mi = S1_MISMATCH[corner]
    spread = spice.CORNERS[corner][3]
    ip = loopplan.G_P * vdd / (loopplan.R_P * spread) * loopplan.R_TRIM ** cal["code"]
    ii = loopplan.I_RATIO * ip
    vpb = vdd / 2
    return LoopParams(
        vdd=vdd, n=N_DIV, ring=linear_ring(cal["f_vm"], cal["vm"], cal["kvi"], cal["kvp"], vpb),
        kvi=cal["kvi"], kvp=cal["kvp"], vpb=vpb,
        ii_up=ii * (1 + mi / 2), ii_dn=ii * (1 - mi / 2),
        ip_up=ip * (1 + mp / 2), ip_dn=ip * (1 - mp / 2),
        c_i=5e-12 * spread, r_p=5e3 * spread, c_p=0.4e-12 * spread,
        t_on=plant.T_ON, t_div=plant.T_DIV, f_ref=F_REF)


def main():
    ap = argparse.ArgumentParser(description="transistor loop deck, by hand")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--behav", default="", help="blocks to take from behav/")
    ap.add_argument("--out", default=None)
    ap.add_argument("--n", type=int, default=N_DIV, help="the deck runs N = 8 only")
    ap.add_argument("--reuse", action="store_true",
                    help="measure the folder's loop.dat again without simulating")
    ap.add_argument("--steps-per-ref", type=int, default=loopdeck.STEPS_PER_REF,
                    help="largest time step as a count a reference period (step-size checks)")
    a = ap.parse_args()
    if not 100 <= a.steps_per_ref <= 2500:
        fail(f"--steps-per-ref {a.steps_per_ref} outside 100 to 2500")
    loopdeck.STEPS_PER_REF = a.steps_per_ref
    try:
        divider_word(a.n)
    except ValueError as e:
        fail(str(e))
    if a.n != N_DIV:
        fail(f"the loop deck runs only at N {N_DIV}, not {a.n}")

    levels = {}
    if os.environ.get("SIGNOFF_DIR") and a.corner is None:
        env = {k: os.environ.get(f"SIGNOFF_{k}", "") for k in ("HEADER", "NETLIST", "VDD")}
        missing = [k for k, v in env.items() if not v]
        if missing:
            fail("signoff did not set " + ", ".join(f"SIGNOFF_{k}" for k in missing))
        work = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(env["HEADER"]), Path(env["NETLIST"])
        vdd = float(env["VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
    else:
        corner = a.corner or "tt"
        if corner not in spice.CORNERS:
            fail(f"unknown corner {corner}")
        work = Path(a.out or f"build/loop/{corner}").resolve()
        work.mkdir(parents=True, exist_ok=True)
        header = work / "header.spice"
        netlist = work / "cells.spice"
        vdd = spice.hand_header(corner, header)
        if not (a.reuse and netlist.is_file()):
            spice.hand_netlist(netlist, [b for b in a.behav.split(",") if b])
        # the levels above the leaves are copied too, so the folder can be rerun as it was
        for name in ("pll", "divider"):
            levels[f"{name}_sp"] = work / f"{name}.sp"
            if not (a.reuse and levels[f"{name}_sp"].is_file()):
                shutil.copy(ROOT / "analog" / f"{name}.sp", levels[f"{name}_sp"])
    for f in (header, netlist):
        if not f.is_file():
            fail(f"missing {f}")
    work.mkdir(parents=True, exist_ok=True)
    say(f"corner {corner}, vdd {vdd} V, N {N_DIV}, target {N_DIV * F_REF / 1e9:.2f} GHz")

    t0 = time.time()
    try:
        cal = calibrate(header, netlist, vdd, corner, work, say)
    except (calib.CalFail, ringsim.RingSimError, spice.SimError) as e:
        fail(f"calibration failed: {e}")
    say(f"calibration: band {cal['band']}, K_vi {cal['kvi'] / 1e9:.3f} GHz/V, K_vp "
        f"{cal['kvp'] / 1e9:.3f} GHz/V, target vint {cal['v_target']:.3f} V, trim code "
        f"{cal['code']} ({time.time() - t0:.0f} s)")
    params = hand_params(cal, corner, vdd) if corner in S1_MISMATCH else None
    if params is not None:
        say("model parameters: ring linear from the calibration points, pumps from the trim "
            "law's constants with run S1's mismatch, PFD and divider delays at tt")

    # the deck starts as the bench's parts (b) and (c): from vh through PRESET
    # Hand runs have no fitted view (their ring is the transistors' or a
    # behavioural block's), so the trace is held to the rails only.
    ctx = dict(header=header, netlist=netlist, vdd=vdd, corner=corner, work=work, log=say,
               blocks=None, cal=dict(cal, v_preset=cal["v_target"]), shift=loopdeck.LOCK_ERROR,
               params=params, reuse=a.reuse, span=(0.0, vdd, 0.0, vdd), **levels)
    try:
        figs = loopdeck.run(ctx)
    except (loopdeck.LoopDeckError, spice.SimError, measure.MeasureError) as e:
        fail(str(e))
    for k, v in figs.items():
        print(f"{k} = {v}", flush=True)


if __name__ == "__main__":
    main()
