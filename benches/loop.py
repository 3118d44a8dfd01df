#!/usr/bin/env python3
"""The `loop` bench: the whole transistor PLL closed at N = 8.

1. Calibrates as the logic does (architecture, "Digital interface", with the
   second review's acceptance rule): binary search of the 32 bands at vm for
   the target N * f_ref, the two bands around the target compared and the
   nearer kept; K_vi from the ring's frequency at vl and vh in that band; the
   band is kept if the target's vint, extrapolated from those two points, lies
   in the integral-node window, else the neighbour towards it; the trim code
   from K_vi and N by the trim law (model/loopplan.py).
2. Writes the whole `pll` deck with that band and trim, vint forced to vm
   before closing, and the closing sequence: on one reference edge ring_en,
   run, pfd_en and cpp_en rise (frc released); 8 cycles later iso falls and
   cpi_en rises. Fixed span and step by count (review fix F9).
3. Measures lock on the waveforms (model/measure.py) and the supply power over
   the last 100 ns, and prints lock_ns and power_mw; a run that does not lock
   prints no lock_ns and says why.

Under signoff it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD and
works in $SIGNOFF_DIR. By hand: `python3 benches/loop.py --corner tt
[--behav ring,pfd] [--out DIR]` builds the header and netlist itself, with
behavioural views for the blocks named.
"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, spice, loopplan  # noqa: E402
from model import ringsim  # noqa: E402

F_REF = 400e6
T_REF = 1.0 / F_REF
N_DIV = 8              # the loop rows are at N = 8; --n runs another N by hand
K_CLOSE = 4            # the reference edge (index) on which the loop closes
ISO_DELAY = 8          # cycles of proportional-only entry
SPAN = 400e-9          # simulated span after closing (F9: at most 0.4 us)
WAVES = ["ref", "fdiv", "vint", "vprop", "idd", "ph0"]
TMAX = 5e-12           # largest step: 62 steps a 3.2 GHz cycle
T_EDGE = 10e-12        # reference edges
T_CTRL = 30e-12        # control edges (logic outputs); 10 ps aborted at ff_hot
T_LOGIC = 30e-12       # control levels change this long after a ref edge


def fail(msg):
    print(f"loop: {msg}", file=sys.stderr)
    print(f"error: {msg}".replace("=", ":"))
    sys.exit(1)


def divider_word(n):
    """(nc3, a1, a0) for N = 3 Nc + A, Nc = 2 + nc3, A <= Nc (architecture)."""
    if not isinstance(n, int) or not 6 <= n <= 10:
        raise ValueError(f"N must be an integer from 6 to 10, not {n!r}")
    nc = 2 if n <= 8 else 3
    a = n - 3 * nc
    return nc - 2, a >> 1, a & 1


def band_bits(b):
    return [(b >> k) & 1 for k in (4, 3, 2, 1, 0)]


def trim_bits(c):
    return [(c >> k) & 1 for k in (2, 1, 0)]


def pwl_step(t_on, v0, v1):
    """A PWL control level from v0 to v1, ramping over T_CTRL from t_on."""
    pts = [(0.0, v0), (t_on, v0), (t_on + T_CTRL, v1)]
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def write_deck(path, vdd, band, code, ncfg, header, netlist):
    t_close = K_CLOSE * T_REF + T_LOGIC + T_REF / 2   # just after ref edge K_CLOSE
    t_iso = t_close + ISO_DELAY * T_REF
    t_stop = t_close + SPAN
    nc3, a1, a0 = ncfg
    lines = [
        f"* hokku-clock loop bench: whole transistor pll, N = {3 * (2 + nc3) + 2 * a1 + a0} "
        "(written by benches/loop.py)",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/analog/divider.sp",
        f".include {ROOT}/analog/pll.sp",
        ".param sigvt=0",
        "Vdd vdd 0 {vdd}",
        # ideal reference: rising edges (50 %) at T/2 + k T
        f"Vref ref 0 PULSE(0 {{vdd}} {T_REF / 2 - T_EDGE / 2:.6e} {T_EDGE:.3e} "
        f"{T_EDGE:.3e} {T_REF / 2 - T_EDGE:.6e} {T_REF:.6e})",
    ]
    static = dict(zip(["b4", "b3", "b2", "b1", "b0"], band_bits(band)))
    static.update(zip(["trim2", "trim1", "trim0"], trim_bits(code)))
    static.update(nc3=nc3, a1=a1, a0=a0, bias_en=1)
    for name, bit in static.items():
        lines.append(f"V{name} {name} 0 {vdd * bit:.6g}")
    # closing sequence
    for name in ("ring_en", "run", "pfd_en", "cpp_en"):
        lines.append(f"V{name} {name} 0 {pwl_step(t_close, 0, vdd)}")
    lines.append(f"Vcpi_en cpi_en 0 {pwl_step(t_iso, 0, vdd)}")
    lines.append(f"Viso iso 0 {pwl_step(t_iso, vdd, 0)}")
    # frc = 10 (vm) until closing, then 00
    lines.append(f"Vfrc1 frc1 0 {pwl_step(t_close, vdd, 0)}")
    lines.append("Vfrc0 frc0 0 0")
    lines += [
        "Xpll ref b4 b3 b2 b1 b0 trim2 trim1 trim0 nc3 a1 a0 run ring_en pfd_en",
        "+ cpi_en cpp_en iso frc1 frc0 bias_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fdiv vdd 0 pll",
        ".options method=trap",
        # a conductance of 1e-9 S on every node (0.35 nA at mid-rail, against
        # 10 uA and more in every branch): the operating point of the pump,
        # filter and bias together does not converge without one, and at
        # ss_cold 1e-10 S is not enough (doc/failures.md, the loop)
        ".option rshunt=1e9",
        f".tran {TMAX:.3e} {t_stop:.6e} 0 {TMAX:.3e}",
        ".control",
        "set num_threads=1",
        "run",
        "let vint = v(xpll.vint)",
        "let vprop = v(xpll.vprop)",
        "let idd = -i(vdd)",
        "wrdata loop.dat v(ref) v(fdiv) vint vprop idd v(ph0)",
        "echo hokku-run-complete",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return t_close, t_stop


def calibrate(header, netlist, vdd, corner, work, log, n):
    """Band search, K_vi and trim, as the logic does. Returns (band, code, info)."""
    target = n * F_REF
    vl, vm, vh = loopplan.levels(vdd)
    cache = {}
    f_ratio = ringsim.SPEED.get(corner, 1.0)   # span guess only, never a result

    def f_at(band, v):
        key = (band, round(v, 6))
        if key not in cache:
            (cache[key],) = ringsim.ring_frequencies(
                header, netlist, vdd, [(band, v, vdd / 2)], work / "ring", processes=1,
                speed=f_ratio)
            log.append(f"ring band {band:2d} vint {v:.4f} V: {cache[key] / 1e9:.4f} GHz")
        return cache[key]

    lo, hi = 0, 31        # binary search: highest band whose f(vm) <= target
    while lo < hi:
        mid = (lo + hi + 1) // 2
        if f_at(mid, vm) <= target:
            lo = mid
        else:
            hi = mid - 1
    cands = [b for b in (lo, lo + 1) if 0 <= b <= 31]
    band = min(cands, key=lambda b: abs(math.log(f_at(b, vm) / target)))
    tried = []
    for b in [band] + [x for x in (band - 1, band + 1) if 0 <= x <= 31]:
        fl, fh = f_at(b, vl), f_at(b, vh)
        kvi = (fh - fl) / (vh - vl)
        v_target = vl + (target - fl) / kvi if kvi > 0 else float("nan")
        tried.append((b, kvi, v_target))
        if loopplan.V_WIN_LO <= v_target <= vdd - loopplan.V_WIN_HI_MARGIN:
            code = loopplan.trim_code(kvi, n, vdd)
            return b, code, dict(kvi=kvi, v_target=v_target, f_vm=f_at(b, vm))
    raise RuntimeError(f"CAL_FAIL: no band holds {target / 1e9:.3f} GHz in the window: {tried}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, help="hand run at this corner")
    ap.add_argument("--behav", default="", help="blocks to take from behav/")
    ap.add_argument("--out", default=None, help="hand run folder")
    ap.add_argument("--n", type=int, default=N_DIV, help="divide ratio, 6 to 10")
    ap.add_argument("--reuse", action="store_true",
                    help="hand runs: measure the folder's loop.dat again without simulating")
    a = ap.parse_args()

    if os.environ.get("SIGNOFF_DIR") and a.corner is None:
        env = {k: os.environ.get(f"SIGNOFF_{k}", "") for k in ("HEADER", "NETLIST", "VDD")}
        missing = [k for k, v in env.items() if not v]
        if missing:
            fail("signoff did not set " + ", ".join(f"SIGNOFF_{k}" for k in missing))
        work = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(env["HEADER"]), Path(env["NETLIST"])
        vdd = float(env["VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    else:
        corner = a.corner or "tt"
        work = Path(a.out or f"build/loop/{corner}").resolve()
        work.mkdir(parents=True, exist_ok=True)
        header = work / "header.spice"
        netlist = work / "cells.spice"
        vdd = spice.hand_header(corner, header)
        spice.hand_netlist(netlist, [b for b in a.behav.split(",") if b])
    try:
        ncfg = divider_word(a.n)
    except ValueError as e:
        fail(str(e))
    for f in (header, netlist):
        if not f.is_file():
            fail(f"missing {f}")
    work.mkdir(parents=True, exist_ok=True)
    log = [f"corner {corner}, vdd {vdd} V, N {a.n}, target {a.n * F_REF / 1e9:.2f} GHz"]
    t0 = time.time()
    try:
        band, code, info = calibrate(header, netlist, vdd, corner, work, log, a.n)
    except (RuntimeError, ringsim.RingSimError, spice.SimError) as e:
        (work / "loop_bench.log").write_text("\n".join(log + [str(e)]) + "\n")
        fail(f"calibration failed: {e}")
    log.append(f"calibration: band {band}, K_vi {info['kvi'] / 1e9:.3f} GHz/V, target vint "
               f"{info['v_target']:.3f} V, trim code {code} ({time.time() - t0:.0f} s)")

    deck = work / "loop.sp"
    t_close, t_stop = write_deck(deck, vdd, band, code, ncfg, header, netlist)
    try:
        if a.reuse and (work / "loop.dat").is_file():
            secs = float("nan")
        else:
            _, secs = spice.run(deck, expect=["loop.dat"])
        w = spice.read_wrdata(work / "loop.dat", WAVES)
    except spice.SimError as e:
        (work / "loop_bench.log").write_text("\n".join(log + [str(e)]) + "\n")
        fail(str(e))
    t = w["time"]
    if t[-1] < t_stop * (1 - 1e-6):
        fail(f"the transient stopped at {t[-1] * 1e9:.2f} ns of {t_stop * 1e9:.2f} ns")
    log.append(f"loop deck: span {t_stop * 1e9:.1f} ns, {t.size} time points, "
               f"{secs:.0f} s of ngspice")
    print(f"band = {band}")
    print(f"trim_code = {code}")
    print(f"kvi_ghz_v = {info['kvi'] / 1e9:.4f}")
    print(f"sim_span_ns = {t_stop * 1e9:.1f}")
    print(f"sim_points = {t.size}")
    print(f"sim_seconds = {secs:.0f}")
    try:
        figs, result, trace = analyse(w, vdd, t_close, t_stop)
    except measure.MeasureError as e:
        (work / "loop_bench.log").write_text("\n".join(log + [str(e)]) + "\n")
        fail(f"measurement failed: {e}")
    for k, v in figs.items():
        print(f"{k} = {v}")
    if result != "locked":
        print(f"loop: {result}".replace("=", ":"))
    log.append(f"result: {result}; power {figs['power_mw']} mW over the last 100 ns; "
               f"output {figs['f_out_ghz']} GHz")
    np.savetxt(work / "phase_error.csv", np.column_stack(trace), delimiter=",",
               header="t_ref_s,phase_error_s", comments="")
    (work / "loop_bench.log").write_text("\n".join(log) + "\n")
    print("\n".join("loop: " + ln.replace("=", ":") for ln in log))


def analyse(w, vdd, t_close, t_stop):
    """Figures of one loop run: lock (when it locks), power, output frequency."""
    t = w["time"]
    half = vdd / 2
    figs = {}
    ref_e = measure.crossings(t, w["ref"], half)
    fb_e = measure.crossings(t, w["fdiv"], half)
    ph_e = measure.crossings(t, w["ph0"], half)
    if fb_e.size == 0:
        raise measure.MeasureError("fdiv never rose: the divider or the ring did not start")
    f_out = measure.frequency(ph_e[ph_e > t_stop - 100e-9])
    figs["f_out_ghz"] = f"{f_out / 1e9:.5f}"
    figs["vint_end_v"] = f"{w['vint'][-1]:.4f}"
    t_ref, err = measure.phase_errors(ref_e, fb_e, t_from=t_close, strict=False)
    result = "locked"
    try:
        t_lock, settled = measure.lock_time(t_ref, err, t_close)
        figs["lock_ns"] = f"{t_lock * 1e9:.1f}"
        figs["settled_phase_ps"] = f"{settled * 1e12:.2f}"
    except measure.NotLocked as e:
        result = f"no lock: {e}"
    power = measure.mean_power(t, w["idd"], vdd, t_stop - 100e-9, t_stop)
    figs["power_mw"] = f"{power * 1e3:.3f}"
    return figs, result, (t_ref, err)


if __name__ == "__main__":
    main()
