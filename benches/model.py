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
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from decks import blocks, common, ringsim, spice  # noqa: E402
from model import calib, loopsim, measure, rows  # noqa: E402

FAILURES = (common.BlockError, calib.CalFail, rows.RowError, spice.SimError, ringsim.RingSimError,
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


def view_params(ctx, found, band, v_lock, log):
    """The phase-domain view fitted to the corner's runs: the ring's
    f(vint, vprop) as a cubic surface, measured now in two ring decks side by
    side over the span of vint and vprop that the model crosses on the deck's
    schedule from PRESET's vpb (R27), and the latency from the wake's control
    edge to fdiv of the N = 8 restart run. Returns the view, its span and its
    largest misfit."""
    loopdeck = importlib.import_module("decks.loopdeck")
    vp0 = found["ring"][band]["vprop0"]
    params, _ = rows.loop_params(found, 8)
    r = found["restart"][8]
    span = loopdeck.model_span(params, r, found["pumps"]["levels"]["vpb"])
    log(f"view span from the model's run of the deck from vpb: vint {span[0]:.4f} to {span[1]:.4f} V, "
        f"vprop {span[2]:.4f} to {span[3]:.4f} V (margins {loopdeck.SPAN_MARGIN_VINT * 1e3:g} and "
        f"{loopdeck.SPAN_MARGIN_VPROP * 1e3:g} mV)")
    points = loopdeck.surface_points(span)
    freqs = blocks.ring_halves(ctx, [(band, vi, vp) for vi, vp in points], "surface", "view surface")
    fit, resid = loopdeck.fit_surface(points, freqs, v_lock, vp0)
    if resid > loopdeck.SURFACE_RESIDUAL:
        raise rows.RowError(f"the ring's surface misses a point by {resid * 100:.2f} % of f: "
                            "the cubic view does not hold over the span")
    lat = r["t_div"] + r["start_delay"] - r["ctrl_delay"]
    view = dict(fit, vi0=v_lock, vp0=vp0, ndiv=8, lat=lat)
    log(f"view: f {fit['f0'] / 1e9:.4f} GHz at vint {v_lock:.4f} V, vprop {vp0:.4f} V; K_vi "
        f"{fit['ki1'] / 1e9:.3f} GHz/V ({fit['ki2'] / 1e9:+.2f} GHz/V2, {fit['ki3'] / 1e9:+.1f} GHz/V3), "
        f"K_vp {fit['kp1'] / 1e9:.3f} GHz/V ({fit['kp2'] / 1e9:+.2f} GHz/V2, {fit['kp3'] / 1e9:+.1f} GHz/V3), "
        f"cross {fit['kx'] / 1e9:+.2f} GHz/V2; largest misfit {resid * 100:.3f} % over "
        f"{len(points)} points; latency {lat * 1e12:.1f} ps")
    return view, span, resid


def on_surface(params, view, pump_curve, log):
    """The model the steps are compared with, on the ring's measured surface
    about the lock point and the proportional pump's measured current over
    vprop (R13): the model's ring follows K_vp, and the pump its current, as
    vprop moves in the frequency step."""
    ring, slopes = loopsim.surface_ring(**{k: view[k] for k in ("f0", "vi0", "vp0", "ki1", "ki2", "ki3",
                                                                  "kp1", "kp2", "kp3", "kx")})
    kvi, kvp = slopes(view["vi0"], view["vp0"])
    log(f"model on the ring's surface: K_vi {kvi / 1e9:.3f} GHz/V and K_vp {kvp / 1e9:.3f} GHz/V at the "
        f"lock point, against the bandwidth rows' {params.kvi / 1e9:.3f} and {params.kvp / 1e9:.3f} "
        "(+-25 mV central differences); the proportional pump over vprop: " + ", ".join(
            f"{v:.3f} V {u * 1e6:.1f}/{d * 1e6:.1f} uA" for v, u, d in pump_curve))
    return params.with_(ring=ring, ring_slopes=slopes, kvi=kvi, kvp=kvp,
                        prop_pump=loopsim.pump_over_vprop(pump_curve))


def loop_stage(ctx, found, log, stage, reuse=False):
    """loop: part (a), ten cycles of the whole transistor pll started at the
    lock point 100 ps to either side of the restart, beside part (b), the
    settling run and both steps on the phase-domain view; lock_ns is (b)'s,
    given only when (a)'s first cycles show the right count, a correction of
    the right sign and the model's odd half. steps: part (c), (b)'s deck on
    the whole transistor pll."""
    loopdeck = importlib.import_module("decks.loopdeck")
    cal = found["cal"][8]
    params, v_lock = rows.loop_params(found, 8)
    offset = found["restart"][8]["offset"]
    deck_ctx = dict(header=ctx.header, netlist=ctx.netlist, vdd=ctx.vdd, corner=ctx.corner,
                    work=ctx.work, log=log, blocks=found,
                    cal=dict(band=cal.band, code=cal.code, kvi=params.kvi, kvp=params.kvp,
                             v_target=cal.v_target, v_preset=v_lock),
                    params=params, reuse=reuse)
    log(f"loop decks: N 8, band {cal.band}, code {cal.code}, preset vint {v_lock:.4f} V, "
        f"restart offset {offset * 1e12:+.1f} ps")
    pump_curve = found["pumps"]["prop_curve"][8]
    if stage == "start":
        return loopdeck.run_start(deck_ctx)
    if stage in ("steps", "view"):
        view, span, _ = view_params(ctx, found, cal.band, v_lock, log)
        return loopdeck.run(dict(deck_ctx, view=view, span=span,
                                 params=on_surface(params, view, pump_curve, log)), stage)
    # (a) beside (b), then the stopped pll's supplies block by block (R36, R37);
    # spice.run starts no more ngspice runs at once than the cores
    standby = importlib.import_module("decks.standby")
    with ThreadPoolExecutor(max_workers=2) as pool:
        start = pool.submit(lambda: (loopdeck.run_start(deck_ctx), standby.run(deck_ctx)))
        view, span, resid = view_params(ctx, found, cal.band, v_lock, log)
        steps = loopdeck.run(dict(deck_ctx, view=view, span=span,
                                  params=on_surface(params, view, pump_curve, log)), "view")
        a, stopped = start.result()
    figs = loopdeck.loop_figures(a, steps, log)
    figs["view_surface_misfit_pct"] = round(resid * 100, 3)
    figs.update(stopped)
    return figs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--stage", choices=["model", "loop", "start", "view", "steps"], required=True,
                    help="model: block runs and the model's rows; loop: ten cycles of the transistor "
                    "pll from the lock point (a) and the settling and step deck on the phase-domain "
                    "view (b); start, view: (a) or (b) alone, by hand; steps: (b)'s deck on the whole transistor "
                    "pll (c), by hand")
    ap.add_argument("--corner", help="a hand run at this corner, outside signoff")
    ap.add_argument("--out", help="folder of a hand run")
    ap.add_argument("--steps-per-ref", type=int, help="hand run: the loop deck's largest step as a "
                    "count a reference period (step-size checks)")
    ap.add_argument("--trtol", type=float, help="hand run: ngspice's truncation tolerance in the loop deck")
    ap.add_argument("--reuse", action="store_true", help="hand run: measure the folder's loop deck "
                    "waveforms again, refused where the deck it would write differs")
    a = ap.parse_args()
    if (a.steps_per_ref or a.trtol or a.reuse or a.stage in ("start", "view", "steps")) and not a.corner:
        print("model: --steps-per-ref, --trtol, --reuse and the stages start, view and steps are for hand "
              "runs (--corner)", file=sys.stderr)
        return 1
    if a.steps_per_ref:
        deck = importlib.import_module("decks.loopdeck")
        name = {"steps": "STEPS_PER_REF", "view": "PHASE_STEPS_PER_REF",
                "start": "START_STEPS_PER_REF"}.get(a.stage)
        if name is None:
            print("model: --steps-per-ref is for the stages start, view and steps", file=sys.stderr)
            return 1
        setattr(deck, name, a.steps_per_ref)
    if a.trtol:
        importlib.import_module("decks.loopdeck").TRTOL = a.trtol
    try:
        where = hand_corner(a.corner, a.out) if a.corner else signoff_corner()
    except (ValueError, OSError) as err:
        print(f"model: {err}".replace("=", ":"), file=sys.stderr)
        return 1
    where["work"].mkdir(parents=True, exist_ok=True)
    log = Log(where["work"] / f"{a.stage}_bench.log")
    ctx = common.Corner(log=log, **where)
    log(f"stage {a.stage}, corner {ctx.corner}, vdd {ctx.vdd} V, {ctx.temp:g} C, r_spread {ctx.r_spread}, "
        f"c_spread {ctx.c_spread}, wire_scale {ctx.wire_scale}")
    cpu0 = common.child_cpu_seconds()
    try:
        found = blocks.run_blocks(ctx, "model" if a.stage == "model" else "loop")
        figs = rows.figures(found, log) if a.stage == "model" else loop_stage(ctx, found, log, a.stage,
                                                                               reuse=a.reuse)
    except FAILURES as err:
        log(f"FAILED, no figure: {type(err).__name__}: {err}")
        print(f"model: core seconds {common.child_cpu_seconds() - cpu0:.0f}", flush=True)
        return 1
    figs = dict(figs)
    if "noise_record" in found:
        # the noise budget's inputs, for the phase-noise plot (make noise)
        (ctx.work / "noise.json").write_text(json.dumps(found["noise_record"], indent=1) + "\n")
    figs["core_seconds"] = common.child_cpu_seconds() - cpu0
    log("core-seconds of ngspice by group: " + ", ".join(
        f"{k} {v:.0f}" for k, v in sorted(spice.COST.items(), key=lambda kv: -kv[1])))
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
