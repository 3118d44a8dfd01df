#!/usr/bin/env python3
# Row 5 on both bands around every N's target (R54), by hand, not in CI (make
# band-pair): at one corner and wire scale, the logic's calibration for N = 6
# to 10, then for each N the band it keeps and the other band of the pair that
# the search ended between, each with the code the trim law sets from that
# band's own counts, K_vi and K_vp at that band's own lock point (+-25 mV, as
# the model bench takes them) and the pumps at its target vint. Bandwidth and
# margin over R_p, C_i and C_p at 0.8, 1.0 and 1.2 as the model bench's rows,
# at the law's code and at every other code. The neighbour bands' ring decks
# run apart, so their cost is what the model bench would add.
# usage: python3 benches/band_pair.py CORNER WIRE_SCALE FOLDER
import dataclasses
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import importlib.util  # noqa: E402

spec = importlib.util.spec_from_file_location("mb", ROOT / "benches" / "model.py")
mb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mb)
from decks import blocks, common, spice  # noqa: E402
from model import calib, loopplan, rows  # noqa: E402
from model.ring_table import NS, RingTableError, lock_point  # noqa: E402

LOW, HIGH = 8e6, 12e6
MARGIN = 0.02            # the law stays unless a band comes within 2 % of a limit (R54)


def table(ring, vdd, band):
    """The model bench's ring table of a band without its K_vp chord, which no row reads."""
    vints = blocks.table_vints(vdd)
    f = ring([(band, v, vdd / 2) for v in vints])
    if any(b <= a for a, b in zip(f, f[1:])):
        raise common.BlockError(f"band {band}: frequency does not rise with vint: {f}")
    return dict(band=band, vint=vints, f=f, vprop0=vdd / 2)


def reaching(ring, vdd, n, tab, extra=2, step=0.05):
    """The band's table, with up to `extra` points `step` apart past its end on
    the target's side where the band does not reach N f_ref within the model's
    reach of the table (0.1 V past the window's edges); None when it still
    does not. The logic accepts a band on the line through its vl and vh
    counts, so a compressed top can put the lock point past the window."""
    band = tab["band"]
    for k in range(extra + 1):
        try:
            lock_point(tab, n, vdd)
            return tab
        except RingTableError:
            if k == extra:
                return None
        up = n * loopplan.F_REF > tab["f"][-1]
        v = tab["vint"][-1] + step if up else tab["vint"][0] - step
        (f,) = ring([(band, v, vdd / 2)])
        pts = sorted(zip(tab["vint"] + [v], tab["f"] + [f]))
        if any(b[1] <= a[1] for a, b in zip(pts, pts[1:])):
            return None
        tab = dict(tab, vint=[x for x, _ in pts], f=[y for _, y in pts])
    return None


def cost(group):
    return spice.COST.get(group, 0.0)


def case_figures(base, c, tab, lock, by_code):
    """Row 5 of one band at the law's code and at every code (None where the
    loop does not cross unity once)."""
    sub = dict(base, cal={c.n: c}, ring={c.band: tab}, lock={c.n: lock},
               pumps=dict(base["pumps"], by_code={c.n: by_code}))
    law = rows.bandwidth(sub, [c.n])[c.n]
    codes = {}
    for k in sorted(by_code):
        sub["cal"] = {c.n: dataclasses.replace(c, code=k)}
        try:
            b = rows.bandwidth(sub, [c.n])[c.n]
            codes[k] = dict(f_c=b["f_c"], f_min=b["f_min"], f_max=b["f_max"], pm_min=b["pm_min"])
        except rows.RowError:
            codes[k] = None
    return law, codes


def main():
    corner, scale, out = sys.argv[1], float(sys.argv[2]), Path(sys.argv[3]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    where = mb.hand_corner(corner, out)
    header = where["header"]
    header.write_text(header.read_text().replace("wire_scale=1.0", f"wire_scale={scale}"))
    where["wire_scale"] = scale
    log = mb.Log(out / "band_pair.log")
    ctx = common.Corner(log=log, **where)
    vdd = ctx.vdd
    vl, vm, vh = loopplan.levels(vdd)
    cpu0 = common.child_cpu_seconds()

    # CALIBRATION AND THE KEPT BANDS, as the model bench
    ring = blocks.Ring(ctx)
    cal = calib.calibrate(ring, vdd, NS, lambda b: [(b, v, vdd / 2) for v in blocks.table_vints(vdd)], log)
    calibrated = dict(cal)
    tables, unreached = {}, []
    for n, c in calibrated.items():
        tab = reaching(ring, vdd, n, tables.get(c.band) or table(ring, vdd, c.band))
        if tab is None:
            unreached.append(dict(n=n, band=c.band, kept=True, v_target=c.v_target))
            del cal[n]
            continue
        tables[c.band] = tab
    lock = blocks.lock_slopes(ctx, cal, tables)
    kept_cost = cost("calibration") + cost("lock slopes")

    # THE NEIGHBOUR BANDS: ring decks apart, the calibration's points reused
    pair_ring = blocks.Ring(ctx, tag="pair", group="neighbour bands")
    pair_ring.cache, pair_ring.ratio = dict(ring.cache), dict(ring.ratio)
    others = [(n, b) for n, c in calibrated.items() for b in c.pair if b != c.band]
    pts = [(b, v, vdd / 2) for b in sorted({b for _, b in others}) for v in blocks.table_vints(vdd)]
    f = dict(zip(pts, pair_ring(pts)))
    other_cal, refused = [], []
    for n, b in others:
        got, v, _ = calib.kvco(n, b, f[(b, vl, vdd / 2)], f[(b, vm, vdd / 2)], f[(b, vh, vdd / 2)], vdd, log)
        if got is None:
            refused.append(dict(n=n, band=b, v_target=v))
            continue
        tab = reaching(pair_ring, vdd, n, tables.get(b) or table(pair_ring, vdd, b))
        if tab is None:
            unreached.append(dict(n=n, band=b, kept=False, v_target=v))
            continue
        other_cal.append(got)
        tables[b] = tab
    slopes_before = cost("lock slopes")
    other_lock = {}
    # lock_slopes takes one band a N: a N whose kept band came from a retry
    # outside its pair can have two neighbours
    for k in range(2):
        batch = {}
        for c in other_cal:
            if (c.n, c.band) not in other_lock and c.n not in batch:
                batch[c.n] = c
        if batch:
            got = blocks.lock_slopes(ctx, batch, tables)
            other_lock.update({(n, c.band): got[n] for n, c in batch.items()})
    pair_cost = cost("neighbour bands") + cost("lock slopes") - slopes_before

    # PUMPS: every code at each band's target vint
    cases = [(c, lock[n], True) for n, c in cal.items()] + [(c, other_lock[(c.n, c.band)], False)
                                                            for c in other_cal]
    points = [(f"n{c.n}b{c.band}c{k}", c.v_target, k) for c, _, _ in cases for k in loopplan.CODES]
    pump_before = cost("pumps")
    levels, cur = blocks.pump_deck(ctx, points)
    pump_cost = cost("pumps") - pump_before

    # ROW 5 ON EVERY BAND
    base = dict(corner=corner, vdd=vdd, temp=ctx.temp, r_spread=ctx.r_spread, c_spread=ctx.c_spread,
                wire_scale=scale, stage="pair", design=common.design_values(Path(ctx.netlist).read_text()),
                pumps=dict(levels=levels))
    results = []
    for c, at, kept in cases:
        by_code = {k: cur[f"n{c.n}b{c.band}c{k}"] for k in loopplan.CODES}
        law, codes = case_figures(base, c, tables[c.band], at, by_code)
        w_lo, w_hi = calib.window(vdd)
        r = dict(n=c.n, band=c.band, kept=kept, code=c.code, slope=c.slope, v_target=c.v_target,
                 v_lock=law["v_lock"], inside=w_lo <= law["v_lock"] <= w_hi, kvi=law["kvi"], kvp=law["kvp"], f_c=law["f_c"], f_min=law["f_min"],
                 f_max=law["f_max"], pm_min=law["pm_min"], worst_low=law["worst_low"],
                 worst_high=law["worst_high"], codes=codes)
        results.append(r)
        log(f"N {c.n} band {c.band} ({'kept' if kept else 'neighbour'}): lock {r['v_lock']:.4f} V "
            f"({r['v_lock'] - vm:+.4f}{'' if r['inside'] else ', outside the window'}), S {c.slope:.0f}, code {c.code}, K_vi {r['kvi'] / 1e9:.3f} K_vp "
            f"{r['kvp'] / 1e9:.3f} GHz/V; {r['f_c'] / 1e6:.3f} MHz at the corner's passives, "
            f"{r['f_min'] / 1e6:.3f} to {r['f_max'] / 1e6:.3f} MHz, margin {r['pm_min']:.2f} deg or more; "
            "by code " + ", ".join(f"{k} {v['f_min'] / 1e6:.2f}-{v['f_max'] / 1e6:.2f}" if v else f"{k} none"
                                   for k, v in codes.items()))
    for r in refused:
        log(f"N {r['n']} band {r['band']} (neighbour): refused by the logic, target vint "
            f"{'none' if r['v_target'] is None else format(r['v_target'], '.4f')}")
    for r in unreached:
        log(f"N {r['n']} band {r['band']} ({'kept' if r['kept'] else 'neighbour'}): accepted by the logic "
            f"(target vint {r['v_target']:.4f} V on its counts' line) but the ring does not reach "
            f"{r['n'] * loopplan.F_REF / 1e9:.2f} GHz 0.1 V past the window")

    both = rows.pair_extremes(results)
    kept = rows.pair_extremes([r for r in results if r["kept"]])
    outside = [r for r in results if not r["inside"]]
    figs = dict(bw_pair_min_mhz=both["f_min"] / 1e6, bw_pair_max_mhz=both["f_max"] / 1e6,
                pm_pair_min_deg=both["pm_min"], bw_kept_min_mhz=kept["f_min"] / 1e6,
                bw_kept_max_mhz=kept["f_max"] / 1e6, pm_kept_min_deg=kept["pm_min"],
                top_margin_pct=100 * (HIGH / both["f_max"] - 1), low_margin_pct=100 * (both["f_min"] / LOW - 1),
                neighbours=len(other_cal), neighbours_refused=len(refused), unreached=len(unreached),
                lock_outside_window=len(outside),
                kept_ring_core_seconds=kept_cost, neighbour_ring_core_seconds=pair_cost,
                pump_core_seconds=pump_cost, pump_points=len(points),
                core_seconds=common.child_cpu_seconds() - cpu0)
    log(f"both bands: {figs['bw_pair_min_mhz']:.3f} MHz (N, band {both['at_min']}) to "
        f"{figs['bw_pair_max_mhz']:.3f} MHz ({both['at_max']}), margin {figs['pm_pair_min_deg']:.2f} deg "
        f"({both['at_pm']}); kept bands alone {figs['bw_kept_min_mhz']:.3f} to {figs['bw_kept_max_mhz']:.3f} MHz; "
        f"{figs['top_margin_pct']:.1f} % under 12 MHz, {figs['low_margin_pct']:.1f} % over 8 MHz: "
        + ("no band within 2 % of a limit" if min(figs["top_margin_pct"], figs["low_margin_pct"]) > 100 * MARGIN
           else "a band within 2 % of a limit"))
    log("core-seconds of ngspice by group: " + ", ".join(
        f"{k} {v:.0f}" for k, v in sorted(spice.COST.items(), key=lambda kv: -kv[1])))
    (out / "band_pair.json").write_text(json.dumps(dict(corner=corner, wire_scale=scale, figures=figs,
                                                        bands=results, refused=refused, unreached=unreached),
                                                   indent=1) + "\n")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}", flush=True)
    bad = [k for k, v in figs.items() if not math.isfinite(v)]
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except mb.FAILURES as err:
        print(f"band pair failed: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
