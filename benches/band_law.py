#!/usr/bin/env python3
# Row 5 on both bands under the tree's trim law, from band-pair runs (R54), by
# hand (make band-law): each band's code from its counted slope S through
# today's thresholds, and its bandwidth and margin at that code from the
# run's figures at every code; and K_vp and K_vi at the lock point over S
# (the law's RHO and KAPPA) as power laws in S, fitted over every band given.
# usage: python3 benches/band_law.py FOLDER...   (each with its band_pair.json)
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from decks import spice  # noqa: E402
from model import loopplan, rows  # noqa: E402

LOW, HIGH = 8e6, 12e6


class LawError(ValueError):
    """A band-pair record that cannot be judged."""


def load(folder):
    path = Path(folder) / "band_pair.json"
    try:
        run = json.loads(path.read_text())
        run["vdd"] = spice.CORNERS[run["corner"]][1]
        if not run["bands"]:
            raise LawError(f"{path}: no band")
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as err:
        raise LawError(f"{path}: {err}") from None
    return run


def law_code(slope, thresholds):
    """The code the logic sets from a counted slope S: the number of thresholds above it."""
    if not (isinstance(slope, (int, float)) and math.isfinite(slope) and slope > 0):
        raise LawError(f"counted slope {slope!r}")
    return sum(1 for t in thresholds if slope < t)


def under_law(run, thresholds):
    """Every band of a run at the code the law sets from its S: dicts as
    rows.pair_extremes takes them, with the code and the run's own."""
    out = []
    for b in run["bands"]:
        code = law_code(b["slope"], thresholds)
        at = b["codes"].get(str(code))
        if not at:
            raise LawError(f"{run['corner']} x{run['wire_scale']:g} N {b['n']} band {b['band']}: "
                           f"no figures at code {code}")
        out.append(dict(n=b["n"], band=b["band"], kept=b["kept"], slope=b["slope"], code=code,
                        run_code=b["code"], f_c=at["f_c"], f_min=at["f_min"], f_max=at["f_max"],
                        pm_min=at["pm_min"]))
    return out


def terms(run, thresholds):
    """The bandwidth budget's measured terms over a run's bands at the law's
    codes, as (least, greatest) ratios: the step to the next code up (f_c at
    k + 1 over k, or k over k - 1 at code 7), the law's error (f_c at the
    corner's passives over the nominal loop the law predicts from S), and the
    passives' spread about f_c (f_min / f_c, f_max / f_c)."""
    step, law, low, high = [], [], [], []
    for c, b in zip(under_law(run, thresholds), run["bands"]):
        k = c["code"]
        lo, hi = (k, k + 1) if k < 7 else (k - 1, k)
        at = [b["codes"].get(str(x)) for x in (lo, hi)]
        if not all(at):
            raise LawError(f"N {c['n']} band {c['band']}: no figures at codes {lo} and {hi}")
        step.append(at[1]["f_c"] / at[0]["f_c"])
        law.append(c["f_c"] / loopplan.crossover(c["slope"], k))
        low.append(c["f_min"] / c["f_c"])
        high.append(c["f_max"] / c["f_c"])
    return {name: (min(v), max(v)) for name, v in
            (("step", step), ("law", law), ("passives_low", low), ("passives_high", high))}


def centre_rho(slope, code, f_centre):
    """The rho at which the law's nominal loop at S and a code crosses unity at
    f_centre: the K_vp over S that aims a band's own centre, the geometric
    mean of its least and greatest figure, where the law aims."""
    lo, hi = 0.1, 1.0
    if not loopplan.crossover(slope, code, lo) < f_centre < loopplan.crossover(slope, code, hi):
        raise LawError(f"S {slope:.0f}, code {code}: no rho puts the loop at {f_centre / 1e6:.3f} MHz")
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if loopplan.crossover(slope, code, mid) < f_centre:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def fit_power(s, y, s_ref):
    """y = a (s / s_ref)^b by least squares in logs: (a, b, largest |residual| as a ratio)."""
    s, y = np.asarray(s, float), np.asarray(y, float)
    if s.size < 2 or s.size != y.size or np.any(s <= 0) or np.any(y <= 0) or not np.all(np.isfinite(s * y)):
        raise LawError("a power law needs two or more positive points")
    b, ln_a = np.polyfit(np.log(s / s_ref), np.log(y), 1)
    resid = np.log(y) - (ln_a + b * np.log(s / s_ref))
    return float(math.exp(ln_a)), float(b), float(math.exp(np.max(np.abs(resid))) - 1)


def main():
    runs = [load(f) for f in sys.argv[1:]]
    if not runs:
        print("band law: no run given", file=sys.stderr)
        return 1
    th = loopplan.trim_thresholds()
    print(f"thresholds {th}")
    worst = []
    for run in runs:
        cases = under_law(run, th)
        both = rows.pair_extremes(cases)
        kept = rows.pair_extremes([c for c in cases if c["kept"]])
        moved = sum(1 for c in cases if c["code"] != c["run_code"])
        worst.append(both)
        t = terms(run, th)
        print(f"{run['corner']} x{run['wire_scale']:g} terms: code step {t['step'][0]:.3f} to {t['step'][1]:.3f}, "
              f"law {100 * (t['law'][0] - 1):+.1f} to {100 * (t['law'][1] - 1):+.1f} %, passives "
              f"{100 * (t['passives_low'][0] - 1):+.1f} to {100 * (t['passives_high'][1] - 1):+.1f} %")
        print(f"{run['corner']} x{run['wire_scale']:g}: both bands {both['f_min'] / 1e6:.3f} {both['at_min']} to "
              f"{both['f_max'] / 1e6:.3f} MHz {both['at_max']}, margin {both['pm_min']:.2f} deg; kept "
              f"{kept['f_min'] / 1e6:.3f} to {kept['f_max'] / 1e6:.3f} MHz; codes "
              + " ".join(f"{c['n']}/{c['band']}:{c['code']}" for c in cases)
              + f"; {moved} of {len(cases)} codes moved from the run's law")
    f_min = min(w["f_min"] for w in worst)
    f_max = max(w["f_max"] for w in worst)
    print(f"every run: {f_min / 1e6:.3f} to {f_max / 1e6:.3f} MHz, {100 * (f_min / LOW - 1):.1f} % over 8 MHz and "
          f"{100 * (HIGH / f_max - 1):.1f} % under 12 MHz, margin {min(w['pm_min'] for w in worst):.2f} deg")
    s, rho, kappa, centred = [], [], [], []
    for run in runs:
        for b, c in zip(run["bands"], under_law(run, th)):
            per = loopplan.slope_hz_per_v(b["slope"], b["n"], run["vdd"])
            s.append(b["slope"])
            rho.append(b["kvp"] / per)
            kappa.append(b["kvi"] / per)
            centred.append(centre_rho(b["slope"], c["code"], math.sqrt(c["f_min"] * c["f_max"])))
    for name, y in (("K_vp/S (RHO)", rho), ("K_vi/S (KAPPA)", kappa), ("rho at each band's centre", centred)):
        a, e, r = fit_power(s, y, loopplan.S_REF)
        print(f"{name}: {min(y):.3f} to {max(y):.3f} over S {min(s):.0f} to {max(s):.0f}; "
              f"{a:.4f} (S / {loopplan.S_REF:g})^{e:+.4f}, residual within {100 * r:.1f} %")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LawError, rows.RowError) as err:
        print(f"band law failed: {err}", file=sys.stderr)
        sys.exit(1)
