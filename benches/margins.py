#!/usr/bin/env python3
"""doc/margins.md from a whole sign-off (1x wire loads), a run at wire_scale = 2, and the divider's clock sweep."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
PARAMS = ("wire_scale", "fck", "c_spread", "r_spread", "vdd")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# Rows of the divider first (the specification asks for the prescaler first),
# then the rest in the limits file's order.
FIRST = ("prescaler_div3", "prescaler_div4", "divider_ratios", "divider_span")
LOG_NAMES = ("run.log", "command.log")
# What a row's figures leave out, printed beside the row's name: the first
# text in the worst-corner table, the second in the by-corner table.
ROW_NOTES = {
    "relock": ("on the droop of cp_int, loop_filter and bias alone. The ring's vint leak, "
               "left out, makes the relock longer and its margin smaller",
               "on the droop of cp_int, loop_filter and bias alone"),
}


class MarginError(ValueError):
    """A folder, a log or a limit that the table needs is missing or garbled."""


def run_figures(folder):
    """name -> value from the 'name = number' lines of one run's log (the last of each name)."""
    logs = [folder / n for n in LOG_NAMES if (folder / n).is_file()]
    if not logs:
        raise MarginError(f"{folder}: no run.log or command.log")
    figs = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        m = FIGURE.match(line.strip())
        if m:
            value = float(m.group(2))
            if math.isfinite(value):
                figs[m.group(1)] = value
    return figs


def split_where(name):
    """'ss_hot_fck_5g_wire_scale_2.0' -> ('ss_hot', {'fck': '5g', 'wire_scale': '2.0'})."""
    corner = next((c for c in sorted(CORNERS, key=len, reverse=True) if name == c or name.startswith(c + "_")), None)
    if corner is None:
        raise MarginError(f"run folder {name!r} does not start with a corner")
    rest = name[len(corner):]
    params = {}
    pattern = re.compile(r"_(" + "|".join(PARAMS) + r")_([^_]+)")
    pos = 0
    for m in pattern.finditer(rest):
        if m.start() != pos:
            raise MarginError(f"run folder {name!r}: cannot read {rest[pos:m.start()]!r}")
        params[m.group(1)] = m.group(2)
        pos = m.end()
    if pos != len(rest):
        raise MarginError(f"run folder {name!r}: cannot read {rest[pos:]!r}")
    return corner, params


def collect(spec_dir):
    """{(bench, corner, params frozenset): figures} for every run folder under spec/."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise MarginError(f"{spec_dir}: no such folder")
    runs = {}
    for bench in sorted(p for p in spec_dir.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            corner, params = split_where(run.name)
            runs[(bench.name, corner, frozenset(params.items()))] = run_figures(run)
    if not runs:
        raise MarginError(f"{spec_dir}: no runs")
    return runs


def merged(collections):
    """Runs of several folders, a later folder's run replacing an earlier's."""
    out = {}
    for runs in collections:
        out.update(runs)
    return out


def limit_rows(path):
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    if not rows:
        raise MarginError(f"{path}: no [[spec]] rows")
    out = []
    for r in rows:
        if "min" not in r and "max" not in r:
            raise MarginError(f"row {r.get('name')}: no limit")
        out.append(r)
    first = [r for n in FIRST for r in out if r["name"] == n]
    return first + [r for r in out if r["name"] not in FIRST]


def margin(row, value):
    """Distance to the limit as a share of the limit (negative: missed); None for a limit of 0."""
    shares = []
    for key, sign in (("min", 1), ("max", -1)):
        if key in row:
            limit = float(row[key])
            if limit == 0:
                return None
            shares.append(sign * (value - limit) / abs(limit))
    return min(shares)


def distance(row, value):
    d = []
    if "min" in row:
        d.append(value - float(row["min"]))
    if "max" in row:
        d.append(float(row["max"]) - value)
    return min(d)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def values(runs, row, params=frozenset()):
    """corner -> value (None where the run gave no figure) for the row's corners that were run."""
    bench, name = row["figure"].split(".", 1)
    out = {}
    for corner in row.get("corners", CORNERS):
        key = (bench, corner, params)
        if key in runs:
            out[corner] = runs[key].get(name)
    return out


def worst(row, by_corner):
    have = {c: v for c, v in by_corner.items() if v is not None}
    if not have:
        return None, None
    corner = min(have, key=lambda c: distance(row, have[c]))
    return corner, have[corner]


def fmt(v):
    if v is None:
        return "no figure"
    if v == 0:
        return "0"
    mag = abs(v)
    return f"{v:.4g}" if 1e-3 <= mag < 1e5 else f"{v:.3e}"


def fmt_margin(row, v):
    if v is None:
        return "–"
    m = margin(row, v)
    if m is None:
        return f"{distance(row, v):+.4g} (limit 0)"
    return f"{100 * m:+.1f} %"


def both(rows, one, two):
    """(row, corner -> 1x value, corner -> 2x value) for every row run at either load."""
    two_key = frozenset({("wire_scale", "2.0")})
    for row in rows:
        v1, v2 = values(one, row), values(two, row, two_key)
        if v1 or v2:
            yield row, v1, v2


def row_table(rows, one, two):
    lines = ["| Row | Limit | 1× worst | at | margin 1× | 2× worst | at | margin 2× | runs without a figure (2×) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row, v1, v2 in both(rows, one, two):
        c1, w1 = worst(row, v1)
        c2, w2 = worst(row, v2)
        missing = [c for c, v in v2.items() if v is None]
        not_run = [c for c in row.get("corners", CORNERS) if c not in v2]
        note = ", ".join(missing) if missing else "none"
        if not_run:
            note += f"; not run at 2×: {', '.join(not_run)}"
        stretch = " (stretch)" if row.get("stretch") else ""
        beside = f", {ROW_NOTES[row['name']][0]}" if row["name"] in ROW_NOTES else ""
        lines.append(f"| {row['name']}{stretch} (`{row['figure']}`){beside} | {limit_text(row)} | {fmt(w1)} | {c1 or '–'} | "
                     f"{fmt_margin(row, w1)} | {fmt(w2)} | {c2 or '–'} | {fmt_margin(row, w2)} | {note} |")
    return lines


def corner_table(rows, one, two):
    head = "| Row | " + " | ".join(f"{c} 1× | {c} 2×" for c in CORNERS) + " |"
    lines = [head, "|---|" + "---|" * (2 * len(CORNERS))]
    for row, v1, v2 in both(rows, one, two):
        cells = []
        for c in CORNERS:
            cells.append(fmt(v1[c]) if c in v1 else "–")
            cells.append(fmt(v2[c]) if c in v2 else "–")
        beside = f" ({ROW_NOTES[row['name']][1]})" if row["name"] in ROW_NOTES else ""
        lines.append(f"| {row['name']}{beside} | " + " | ".join(cells) + " |")
    return lines


def clock_value(text):
    m = re.fullmatch(r"([\d.]+)g", text)
    if not m:
        raise MarginError(f"clock {text!r} is not in GHz ('4.4g')")
    return float(m.group(1))


def sweep_table(runs, limit):
    """Highest clock at which each bench's every period is exact, at 1x and 2x, ss_hot."""
    checks = {"prescaler": ("div3_err", "div4_err"), "divider": ("n_err",)}
    lines = ["| Bench | wire loads | clocks run (GHz) | highest working clock | first failing clock |",
             "|---|---|---|---|---|"]
    for bench, names in checks.items():
        for scale in ("1.0", "2.0"):
            points = {}
            for (b, corner, params), figs in runs.items():
                p = dict(params)
                if b != bench or corner != "ss_hot" or "fck" not in p:
                    continue
                if p.get("wire_scale", "1.0") != scale:
                    continue
                ok = all(n in figs and figs[n] <= limit for n in names)
                points[clock_value(p["fck"])] = ok
            if not points:
                raise MarginError(f"no clock sweep of {bench} at wire_scale {scale}")
            clocks = sorted(points)
            good = None
            bad = None
            for f in clocks:
                if points[f]:
                    good = f
                else:
                    bad = f
                    break
            lines.append(f"| {bench} | {float(scale):g}× | {clocks[0]:g} to {clocks[-1]:g} | "
                         f"{'none' if good is None else f'{good:g} GHz'} | "
                         f"{'none in the sweep' if bad is None else f'{bad:g} GHz'} |")
    return lines


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--limits", default="signoff/hokku.limits.toml")
    ap.add_argument("--one", required=True, help="spec/ folder of a whole sign-off (1x)")
    ap.add_argument("--one-run", required=True)
    ap.add_argument("--two", required=True, action="append",
                    help="spec/ folder of signoff sim --at wire_scale=2; a later one replaces an earlier's runs")
    ap.add_argument("--two-run", required=True)
    ap.add_argument("--sweep", required=True, help="spec/ folder of the ss_hot clock sweep")
    ap.add_argument("--sweep-run", required=True)
    a = ap.parse_args()
    try:
        rows = limit_rows(a.limits)
        one, sweep = collect(a.one), collect(a.sweep)
        two = merged([collect(d) for d in a.two])
        div_limit = next(float(r["max"]) for r in rows if r["name"] == "prescaler_div3")
        out = ["# Margins at 1× and 2× wire loads", "",
               "<!-- generated by benches/margins.py (make margins); do not edit by hand -->", "",
               f"The 1× figures are the whole sign-off's ({a.one_run}). The 2× figures come from "
               f"`signoff sim` with `wire_scale = 2` on every net's 0.15 fF wire load ({a.two_run}). "
               "Each figure is read from its run's own log lines. Margin is the distance to the limit "
               "as a share of the limit, negative where the row is missed, and the worst corner is "
               "the one with the least margin. A corner whose run printed no figure is named in the "
               "last column.", "",
               "## Every row, worst corner", ""]
        out += row_table(rows, one, two)
        out += ["", "## Every row by corner", ""]
        out += corner_table(rows, one, two)
        out += ["", "## The divider's highest working clock at ss_hot", "",
                f"The prescaler and divider benches swept in clock frequency at ss_hot, the slow corner "
                f"of row 2, with every other setting as in the sign-off ({a.sweep_run}). A clock works "
                f"when every judged period is exact to {div_limit:g}, as rows 2 and the divider row "
                "judge them, and every lower clock in the sweep works too. The clock reaches the "
                "prescaler through the pll's own phase buffer, line and tap, so the figure is that "
                "of the whole clock path.", ""]
        out += sweep_table(sweep, div_limit)
    except (MarginError, OSError, KeyError, StopIteration, tomllib.TOMLDecodeError) as err:
        print(f"margins: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
