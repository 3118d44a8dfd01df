#!/usr/bin/env python3
# Which count difference sees K_vp (R12), by hand, not in CI (make kvp-lock):
# at one corner, the logic's calibration for N = 6 to 10, then K_vi and K_vp
# at each N's lock point by central differences of +-25 mV, against the
# slopes the trim law could take from 8192-cycle counts at vl, vm and vh: the
# vl-vh secant (today's law), the half-window secant on the target's side, and
# the slope at the target of the parabola through the three counts.
# usage: python3 benches/kvp_lock.py CORNER FOLDER
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import importlib.util  # noqa: E402

spec = importlib.util.spec_from_file_location("mb", ROOT / "benches" / "model.py")
mb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mb)
from decks import blocks, common  # noqa: E402
from model import calib, loopplan  # noqa: E402
from model.ring_table import NS, lock_point  # noqa: E402

STEP = 0.025      # V: the central differences of R13

corner, out = sys.argv[1], Path(sys.argv[2]).resolve()
out.mkdir(parents=True, exist_ok=True)
where = mb.hand_corner(corner, out)
log = mb.Log(out / "kvp.log")
ctx = common.Corner(log=log, **where)
vdd = ctx.vdd
ring = blocks.Ring(ctx)
cal = calib.calibrate(ring, vdd, NS, blocks.table_points(vdd), log)
vl, vm, vh = loopplan.levels(vdd)
vp0 = vdd / 2
rows = {}
pts = []
tables = {}
for n in NS:
    band = cal[n].band
    tables[n] = blocks.ring_table(ring, vdd, band)
    v = lock_point(tables[n], n, vdd)
    rows[n] = dict(band=band, v_lock=v)
    pts += [(band, v - STEP, vp0), (band, v + STEP, vp0), (band, v, vp0 - STEP), (band, v, vp0 + STEP)]
f = dict(zip(pts, ring(pts)))
for n in NS:
    r = rows[n]
    b, v = r["band"], r["v_lock"]
    kvi = (f[(b, v + STEP, vp0)] - f[(b, v - STEP, vp0)]) / (2 * STEP)
    kvp = (f[(b, v, vp0 + STEP)] - f[(b, v, vp0 - STEP)]) / (2 * STEP)
    t = tables[n]
    fv = dict(zip(t["vint"], t["f"]))
    # the three counts as exact numbers (no count phase), and each slope in Hz/V
    k = loopplan.COUNT_CYCLES
    c = [k * fv[x] / (n * loopplan.F_REF) for x in (vl, vm, vh)]
    per_count = n * loopplan.F_REF / k / (vh - vl)
    secant = (c[2] - c[0]) * per_count
    half = 2 * ((c[2] - c[1]) if c[1] < k else (c[1] - c[0])) * per_count
    # parabola through the counts at x = -1, 0, +1 (vl, vm, vh), its slope at the
    # target x_t = 2 (K - c_m) / (c_h - c_l), on the full window's scale
    parab = ((c[2] - c[0]) + 4 * (c[2] - 2 * c[1] + c[0]) * (k - c[1]) / (c[2] - c[0])) * per_count
    r.update(kvi=kvi, kvp=kvp, secant=secant, half=half, parab=parab, kvp_chord=t["kvp"], code=cal[n].code)
    log(f"N {n} band {b} lock {v:.4f} V ({v - vm:+.4f}): K_vi {kvi / 1e9:.3f} K_vp {kvp / 1e9:.3f} GHz/V "
        f"(chord {t['kvp'] / 1e9:.3f}); K_vp over local {kvp / kvi:.3f}, over parabola {kvp / parab:.3f}, "
        f"over half {kvp / half:.3f}, over secant {kvp / secant:.3f}")
(out / "kvp.json").write_text(json.dumps(rows, indent=1))
