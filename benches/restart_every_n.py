#!/usr/bin/env python3
# The restart on wake and the relock at every N (R55), by hand, not in CI.
# table: at each corner in turn, the model bench's calibration of N = 6 to 10,
# its restart deck at every N and the model's relock from it, side by side,
# with the relock at the offset moved by SHIFTS (make restart-every-n).
# band: the restart deck at one corner and N with the band and vint forced,
# the ring's first edge on line 0 against its period (make restart-band).
# usage: python3 benches/restart_every_n.py table FOLDER CORNER...
#        python3 benches/restart_every_n.py band FOLDER CORNER N BAND:VINT...
import copy
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import importlib.util  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
mb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mb)
from decks import blocks, common, spice  # noqa: E402
from model import measure, rows  # noqa: E402

SHIFTS = (-400e-12, -200e-12, -100e-12, 100e-12, 200e-12, 400e-12)   # s, added to the measured offset
RESTART_KEYS = ("offset", "t_div", "f", "ctrl_delay", "start_delay")
PROBES = [f"xout.xring.{x}" for x in ("enb", "enb2", "vp", "r0", "r1", "r2", "r3", "r4", "r5", "r6", "r7")] + \
    ["xout.p0"]
FIRST_PERIODS = 3
STEADY_FROM = 5          # periods after the first edge before the steady period is taken


class RestartError(ValueError):
    """A restart record or waveform that cannot give the table's figures."""


# TABLE

def check_restart(rs, n):
    missing = [k for k in RESTART_KEYS if k not in rs]
    if missing:
        raise RestartError(f"N {n}: the restart run lacks {missing}")
    bad = [k for k in RESTART_KEYS if not (isinstance(rs[k], (int, float)) and math.isfinite(rs[k]))]
    if bad or rs["f"] <= 0:
        raise RestartError(f"N {n}: the restart run's {bad or ['f']} unusable: {rs}")


def first_edge(rs):
    """The ring's first rising edge on line 0 from the wake's control edge (s):
    restart_figures' start is one ring period before that edge, from the
    wake's reference edge, and the controls rise ctrl_delay after it."""
    return rs["start_delay"] + 1.0 / rs["f"] - rs["ctrl_delay"]


def with_offset_moved(found, n, shift):
    """The block figures with N's ring starting `shift` later, so that its
    first fdiv edge lands `shift` further from its reference edge."""
    moved = copy.copy(found)
    moved["restart"] = {k: dict(v) for k, v in found["restart"].items()}
    moved["restart"][n]["start_delay"] += shift
    moved["restart"][n]["offset"] += shift
    return moved


def corner_rows(found, shifts=SHIFTS):
    """One row a restart N: calibration, restart figures, and the model's relock
    at the measured offset and at each shift of it (None: no relock within
    rows.RELOCK_CYCLES)."""
    out = []
    for n in sorted(found["restart"]):
        rs = found["restart"][n]
        check_restart(rs, n)
        cal = found["cal"][n]
        rl = rows.relock(found, n)
        out.append(dict(corner=found["corner"], n=n, band=cal.band, code=cal.code, offset=rs["offset"],
                        start=rs["start_delay"], first=first_edge(rs), ctrl=rs["ctrl_delay"],
                        period=1.0 / rs["f"], t_div=rs["t_div"], cycles=rl["cycles"],
                        model_first=rl["first"],
                        shifted={s: rows.relock(with_offset_moved(found, n, s), n)["cycles"] for s in shifts}))
    return out


def cycles_key(c):
    return rows.RELOCK_CYCLES + 1 if c is None else c


def worst(table):
    """The row of the largest |offset| and the row of the most relock cycles
    (no relock counts above every count); the first such row on a tie."""
    if not table:
        raise RestartError("no rows")
    far = max(table, key=lambda r: abs(r["offset"]))
    slow = max(table, key=lambda r: cycles_key(r["cycles"]))
    return far, slow


def shown(c):
    return f"> {rows.RELOCK_CYCLES}" if c is None else str(c)


def markdown(table, shifts=SHIFTS):
    """The table as doc/runs.md carries it, and the relock at moved offsets."""
    lines = ["| Corner | N | Band | Code | Offset (ps) | Ring start (ps) | First edge (ps) | Period (ps) "
             "| t_div (ps) | Relock (cycles) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in table:
        lines.append(f"| {r['corner']} | {r['n']} | {r['band']} | {r['code']} | {r['offset'] * 1e12:+.1f} "
                     f"| {r['start'] * 1e12:+.1f} | {r['first'] * 1e12:.1f} | {r['period'] * 1e12:.1f} "
                     f"| {r['t_div'] * 1e12:.1f} | {shown(r['cycles'])} |")
    lines += ["", "| Corner | N | " + " | ".join(f"{s * 1e12:+.0f} ps" for s in shifts) + " |",
              "|---|---|" + "---|" * len(shifts)]
    for r in table:
        lines.append(f"| {r['corner']} | {r['n']} | "
                     + " | ".join(shown(r["shifted"][s]) for s in shifts) + " |")
    return "\n".join(lines)


def table_main(out, corners):
    out.mkdir(parents=True, exist_ok=True)
    table, costs, failed = [], {}, []
    for corner in corners:
        where = mb.hand_corner(corner, out / corner)
        log = mb.Log(out / corner / "restart_bench.log")
        ctx = common.Corner(log=log, **where)
        cpu0 = common.child_cpu_seconds()
        spice.COST.clear()
        try:
            found = blocks.run_blocks(ctx, "restart")
            these = corner_rows(found)
        except mb.FAILURES + (RestartError,) as err:
            log(f"FAILED, no figure: {type(err).__name__}: {err}")
            failed.append(corner)
            continue
        finally:
            costs[corner] = common.child_cpu_seconds() - cpu0
            log(f"{costs[corner]:.0f} core-seconds of ngspice: " + ", ".join(
                f"{k} {v:.0f}" for k, v in sorted(spice.COST.items(), key=lambda kv: -kv[1])))
        for r in these:
            log(f"N {r['n']}: band {r['band']} code {r['code']}, offset {r['offset'] * 1e12:+.1f} ps, ring "
                f"start {r['start'] * 1e12:+.1f} ps, first edge {r['first'] * 1e12:.1f} ps after the "
                f"controls, t_div {r['t_div'] * 1e12:.1f} ps, relock {shown(r['cycles'])} cycles (model's "
                f"first error {r['model_first'] * 1e12:+.1f} ps)")
        table += these
        (out / "restart.json").write_text(json.dumps(
            dict(rows=[dict(r, shifted={f"{s:.3e}": c for s, c in r["shifted"].items()}) for r in table],
                 core_seconds=costs, failed=failed), indent=1) + "\n")
    text = []
    if table:
        far, slow = worst(table)
        text += [markdown(table), "", f"largest offset {far['offset'] * 1e12:+.1f} ps ({far['corner']}, N "
                 f"{far['n']}); most relock cycles {shown(slow['cycles'])} ({slow['corner']}, N {slow['n']})"]
    text.append("core-seconds: " + ", ".join(f"{c} {s:.0f}" for c, s in costs.items())
                + f", {sum(costs.values()):.0f} in all")
    (out / "table.md").write_text("\n".join(text) + "\n")
    if failed:
        print(f"failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


# BAND

def first_edges(ph_edges, t_ctrl, count=FIRST_PERIODS, steady_from=STEADY_FROM):
    """The first rising edge after the wake's control edge (s from it), the
    first `count` periods and the steady period (median of the periods from
    `steady_from` on)."""
    ph = np.asarray(ph_edges, float)
    ph = ph[ph > t_ctrl]
    if ph.size < steady_from + 3:
        raise RestartError(f"{ph.size} ring edges after the wake, {steady_from + 3} needed")
    periods = np.diff(ph)
    if np.any(periods <= 0):
        raise RestartError("ring edges out of order")
    return dict(first=float(ph[0] - t_ctrl), periods=[float(p) for p in periods[:count]],
                steady=float(np.median(periods[steady_from:])))


def node_edges(t, v, t_ctrl, level):
    """A node's first rising and first falling crossing of `level` after the
    wake's control edge (s from it; None where it does not cross)."""
    out = []
    for edge in ("rise", "fall"):
        x = measure.crossings(t, v, level, edge)
        x = x[x > t_ctrl]
        out.append(float(x[0] - t_ctrl) if x.size else None)
    return tuple(out)


def edge_line(periods, firsts):
    """first = a + b T by least squares over the runs: (a, b)."""
    t = np.asarray(periods, float)
    f = np.asarray(firsts, float)
    if t.size < 2 or t.size != f.size or np.ptp(t) <= 0 or not np.all(np.isfinite(t) & np.isfinite(f)):
        raise RestartError(f"no line through periods {list(t)} and first edges {list(f)}")
    b, a = np.polyfit(t, f, 1)
    return float(a), float(b)


def band_main(out, corner, n, points):
    out.mkdir(parents=True, exist_ok=True)
    where = mb.hand_corner(corner, out)
    log = mb.Log(out / "band_bench.log")
    ctx = common.Corner(log=log, **where)
    cpu0 = common.child_cpu_seconds()
    found = []
    for band, vint in points:
        run_ctx = dataclasses.replace(ctx, work=out / f"b{band}_v{vint * 1e3:.0f}")
        run_ctx.work.mkdir(parents=True, exist_ok=True)
        # a ring far from N f_ref fails restart_figures' checks on fdiv (band 31
        # at vm, ss_cold, N = 6, run RT1); its own edges are still read
        try:
            fig = blocks.restart_run(run_ctx, n, band, 3, vint, probes=PROBES)
        except blocks.BlockError as err:
            if not str(err).startswith("restart: "):
                raise
            log(f"band {band} vint {vint:.4f} V: no fdiv figures ({err})")
            fig = {}
        w = blocks.read_waves(run_ctx.work / f"restart_n{n}" / "restart.dat",
                              ["ref", "fdiv", "ring_en", "ph0"] + PROBES)
        (t_ctrl,) = measure.crossings(w["time"], w["ring_en"], ctx.vdd / 2)
        edges = first_edges(measure.crossings(w["time"], w["ph0"], ctx.vdd / 2), t_ctrl)
        nodes = {p.split(".")[-1]: node_edges(w["time"], w[p], t_ctrl, ctx.vdd / 2) for p in PROBES}
        found.append(dict(band=band, vint=vint, **edges, t_div=fig.get("t_div"), nodes=nodes))
        log(f"band {band} vint {vint:.4f} V, first crossings after the controls in periods (rise, fall): "
            + ", ".join(f"{k} " + "/".join("-" if x is None else f"{x / edges['steady']:.2f}" for x in v)
                        for k, v in nodes.items()))
        log(f"band {band} vint {vint:.4f} V: first edge {edges['first'] * 1e12:.1f} ps after the controls, "
            f"first periods " + ", ".join(f"{p * 1e12:.1f}" for p in edges["periods"])
            + f" ps, steady {edges['steady'] * 1e12:.1f} ps")
    a, b = edge_line([r["steady"] for r in found], [r["first"] for r in found])
    cost = common.child_cpu_seconds() - cpu0
    (out / "band.json").write_text(json.dumps(dict(corner=corner, n=n, runs=found, a=a, b=b,
                                                   core_seconds=cost), indent=1) + "\n")
    text = ["| Band | vint (V) | First edge (ps) | First periods (ps) | Steady period (ps) | First edge / period |",
            "|---|---|---|---|---|---|"]
    for r in found:
        text.append(f"| {r['band']} | {r['vint']:.3f} | {r['first'] * 1e12:.1f} | "
                    + ", ".join(f"{p * 1e12:.1f}" for p in r["periods"])
                    + f" | {r['steady'] * 1e12:.1f} | {r['first'] / r['steady']:.3f} |")
    text += ["", f"first edge = {a * 1e12:+.1f} ps + {b:.3f} T; {cost:.0f} core-seconds"]
    (out / "band.md").write_text("\n".join(text) + "\n")
    return 0


def main(argv):
    if len(argv) >= 3 and argv[0] == "table":
        return table_main(Path(argv[1]).resolve(), argv[2:])
    if len(argv) >= 5 and argv[0] == "band":
        points = [(int(p.split(":")[0]), float(p.split(":")[1])) for p in argv[4:]]
        return band_main(Path(argv[1]).resolve(), argv[2], int(argv[3]), points)
    print("usage: restart_every_n.py table FOLDER CORNER... | band FOLDER CORNER N BAND:VINT...",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except mb.FAILURES + (RestartError,) as err:
        print(f"restart: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
