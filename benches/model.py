#!/usr/bin/env python3
"""The model bench and the loop bench (signoff/hokku.toml: `model`, `loop`)."""

import argparse
import importlib
import json
import math
import os
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, calib, measure, ringsim, rows, spice  # noqa: E402

FAILURES = (blocks.BlockError, calib.CalFail, rows.RowError, spice.SimError, ringsim.RingSimError,
            measure.MeasureError, ValueError, KeyError, OSError)


class Log:
    """Progress lines, flushed as they come, never read as figures."""

    def __init__(self, path):
        self.file = open(path, "w")
        self.lock = threading.Lock()
        self.start = time.time()

    def __call__(self, text):
        line = f"model: [{time.time() - self.start:7.1f} s] {text}".replace("=", ":")
        with self.lock:
            print(line, flush=True)
            self.file.write(line + "\n")
            self.file.flush()


def signoff_corner():
    env = os.environ
    names = ["HEADER", "NETLIST", "VDD", "CORNER", "TEMP", "R_SPREAD", "C_SPREAD", "WIRE_SCALE", "DIR"]
    missing = [f"SIGNOFF_{k}" for k in names if not env.get(f"SIGNOFF_{k}")]
    if missing:
        raise ValueError("signoff did not set " + ", ".join(missing))
    get = lambda k: env[f"SIGNOFF_{k}"]  # noqa: E731
    return dict(header=Path(get("HEADER")), netlist=Path(get("NETLIST")), vdd=float(get("VDD")),
                corner=get("CORNER"), temp=float(get("TEMP")), r_spread=float(get("R_SPREAD")),
                c_spread=float(get("C_SPREAD")), wire_scale=float(get("WIRE_SCALE")),
                work=Path(get("DIR")))


def hand_corner(corner, out):
    if corner not in spice.CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(spice.CORNERS)}")
    work = Path(out or ROOT / "build" / "model" / corner).resolve()
    work.mkdir(parents=True, exist_ok=True)
    header, netlist = work / "header.spice", work / "cells.spice"
    _, vdd, temp, spread = spice.CORNERS[corner]
    spice.hand_header(corner, header)
    spice.hand_netlist(netlist)
    return dict(header=header, netlist=netlist, vdd=vdd, corner=corner, temp=float(temp),
                r_spread=spread, c_spread=spread, wire_scale=1.0, work=work)


def loop_stage(ctx, found, log):
    loopdeck = importlib.import_module("model.loopdeck")
    cal = found["cal"][8]
    params, v_lock = rows.loop_params(found, 8)
    deck_ctx = dict(header=ctx.header, netlist=ctx.netlist, vdd=ctx.vdd, corner=ctx.corner,
                    work=ctx.work, log=log, blocks=found,
                    cal=dict(band=cal.band, code=cal.code, kvi=params.kvi, kvp=params.kvp,
                             v_target=cal.v_target),
                    params=params)
    log(f"loop deck: N 8, band {cal.band}, code {cal.code}, model lock vint {v_lock:.4f} V")
    return loopdeck.run(deck_ctx)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--stage", choices=["model", "loop"], required=True)
    ap.add_argument("--corner", help="a hand run at this corner, outside signoff")
    ap.add_argument("--out", help="folder of a hand run")
    ap.add_argument("--steps-per-ref", type=int, help="hand run: the loop deck's largest step as a "
                    "count a reference period (step-size checks)")
    ap.add_argument("--trtol", type=float, help="hand run: ngspice's truncation tolerance in the loop deck")
    a = ap.parse_args()
    if (a.steps_per_ref or a.trtol) and not a.corner:
        print("model: --steps-per-ref and --trtol are for hand runs (--corner)", file=sys.stderr)
        return 1
    if a.steps_per_ref:
        importlib.import_module("model.loopdeck").STEPS_PER_REF = a.steps_per_ref
    if a.trtol:
        importlib.import_module("model.loopdeck").TRTOL = a.trtol
    try:
        where = hand_corner(a.corner, a.out) if a.corner else signoff_corner()
    except (ValueError, OSError) as err:
        print(f"model: {err}".replace("=", ":"), file=sys.stderr)
        return 1
    where["work"].mkdir(parents=True, exist_ok=True)
    log = Log(where["work"] / f"{a.stage}_bench.log")
    ctx = blocks.Corner(log=log, **where)
    log(f"stage {a.stage}, corner {ctx.corner}, vdd {ctx.vdd} V, {ctx.temp:g} C, r_spread {ctx.r_spread}, "
        f"c_spread {ctx.c_spread}, wire_scale {ctx.wire_scale}")
    cpu0 = blocks.child_cpu_seconds()
    try:
        found = blocks.run_blocks(ctx, a.stage)
        figs = rows.figures(found, log) if a.stage == "model" else loop_stage(ctx, found, log)
    except FAILURES as err:
        log(f"FAILED, no figure: {type(err).__name__}: {err}")
        print(f"model: core seconds {blocks.child_cpu_seconds() - cpu0:.0f}", flush=True)
        return 1
    figs = dict(figs)
    if "noise_record" in found:
        # the noise budget's inputs, for the phase-noise plot (make noise)
        (ctx.work / "noise.json").write_text(json.dumps(found["noise_record"], indent=1) + "\n")
    figs["core_seconds"] = blocks.child_cpu_seconds() - cpu0
    bad = [k for k, v in figs.items() if not isinstance(v, (int, float)) or not math.isfinite(v)]
    if bad:
        log(f"FAILED, no figure: not finite: {bad}")
        return 1
    log(f"done, {figs['core_seconds']:.0f} core-seconds of ngspice")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
