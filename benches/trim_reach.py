#!/usr/bin/env python3
# The trim's reach over every band the calibration can choose (R41, R48), by
# hand, not in CI (make trim-reach): at one corner and wire scale, the ring's
# 8192-cycle counts at vl, vm and vh on all 32 bands, then for N = 6 to 10 the
# two bands around the target that the band search ends between, each with its
# judgement, the target's vint, the counted slope S, the code the law takes
# and the code, as a real number, at which the nominal loop crosses unity at
# F_C_TARGET (the ideal code). A band outside [0, 7] in ideal code is one the
# trim cannot reach.
# usage: python3 benches/trim_reach.py CORNER WIRE_SCALE FOLDER
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from decks import ringsim, spice  # noqa: E402
from model import calib, loopplan  # noqa: E402
from model.ring_table import NS  # noqa: E402


def ideal_code(slope):
    """The code, as a real number, whose nominal loop crosses unity at F_C_TARGET."""
    lo, hi = -20.0, 30.0
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if loopplan.crossover(slope, mid) < loopplan.F_C_TARGET:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def main():
    corner, scale, out = sys.argv[1], float(sys.argv[2]), Path(sys.argv[3]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    vdd = spice.hand_header(corner, header)
    header.write_text(header.read_text().replace("wire_scale=1.0", f"wire_scale={scale}"))
    netlist = out / "cells.spice"
    spice.hand_netlist(netlist)
    vl, vm, vh = loopplan.levels(vdd)
    vp = vdd / 2
    points = [(b, v, vp) for b in calib.BANDS for v in (vl, vm, vh)]
    speed = ringsim.SPEED[corner] * (0.6 if scale > 1 else 1.0)
    try:
        f = ringsim.ring_frequencies(header, netlist, vdd, points, out / "runs", 2, speed=speed)
    except ringsim.RingSimError as err:
        if "slower than guessed" not in str(err):
            raise
        f = ringsim.ring_frequencies(header, netlist, vdd, points, out / "runs_slow", 2, speed=0.6 * speed)
    table = {b: f[3 * b:3 * b + 3] for b in calib.BANDS}
    rows = []
    for n in NS:
        search = {b: loopplan.counts(table[b][1], n, loopplan.SEARCH_CYCLES) for b in calib.BANDS}
        lo = max([b for b in calib.BANDS if search[b] <= loopplan.SEARCH_CYCLES], default=0)
        pair = [b for b in (lo, lo + 1) if b in calib.BANDS]
        chosen = min((abs(search[b] - loopplan.SEARCH_CYCLES), b) for b in pair)[1]
        for b in pair:
            c = [loopplan.counts(x, n) for x in table[b]]
            ok, _ = calib.judge(c[0], c[2])
            v = calib.extrapolated_vint(c[0], c[2], vl, vh)
            s = loopplan.local_slope(*c)
            row = dict(n=n, band=b, chosen=b == chosen, search=search[b], counts=c, accepted=ok,
                       v_target=v, slope=s,
                       code=loopplan.trim_code(*c) if s else None,
                       ideal=ideal_code(s) if s and s > 0 else None)
            rows.append(row)
            print(f"{corner} x{scale:g} N {n} band {b:2d}{' (chosen)' if row['chosen'] else '         '} "
                  f"search {search[b]:3d}, counts {c[0]} {c[1]} {c[2]}, "
                  f"{'accepted' if ok else 'refused '}, target "
                  f"{'none' if v is None else f'{v:.4f} V ({v - vm:+.4f})'}, S "
                  f"{'none' if s is None else f'{s:.0f}'}, code {row['code']}, ideal "
                  f"{'none' if row['ideal'] is None else format(row['ideal'], '+.2f')}", flush=True)
    (out / "trim_reach.json").write_text(json.dumps(dict(corner=corner, wire_scale=scale, vdd=vdd,
                                                         r_trim=loopplan.R_TRIM, table=table, rows=rows),
                                                    indent=1) + "\n")
    ideals = [r["ideal"] for r in rows if r["accepted"] and r["ideal"] is not None]
    print(f"{corner} x{scale:g}: ideal codes of the accepted bands {min(ideals):+.2f} to {max(ideals):+.2f}; "
          f"codes 0 to 7 reach {'all' if min(ideals) >= -0.5 and max(ideals) <= 7.5 else 'NOT all'}")


if __name__ == "__main__":
    try:
        main()
    except (ringsim.RingSimError, OSError, ValueError) as err:
        print(f"trim reach failed: {err}", file=sys.stderr)
        sys.exit(1)
