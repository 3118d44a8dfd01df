"""Block runs of the model bench at one corner, through the corner's header and
netlist. Every figure the model takes comes from these runs; a run that fails
or a waveform that cannot give its figure raises, and no figure is made up.
"""

from __future__ import annotations

import math
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from decks import block_noise, ring_noise, ringsim, spice
from decks.common import (F_REF, PLL_LEVELS, SUPPLY_RAMP, T_REF, BlockError, bits, design_values,
                          divider_word, level, level_step, other_header, preamble, read_waves,
                          run_deck, run_deck_steps, smooth_clock, tagged_lines)
from model import calib, loopplan, measure
from model.ring_table import NS, RESTART_NS, SPAN_NS, lock_point, ring_curve  # noqa: F401

KVP_STEP = 0.05          # V above vdd/2 for the table's K_vp chord at vm (datasheet)
LOCK_STEP = 0.025        # V: K_vi and K_vp at each lock point as central differences (R12, R13)
SOURCE_EDGE = 20e-12     # edges of the sources ahead of the kit buffers
T_LOGIC = 30e-12         # logic levels change this long after a ref edge
PFD_FIRST = -16e-12      # fb minus ref at the first judged cycle
PFD_STEP = 4e-12         # added each cycle (fb period T + step)
PFD_CYCLES = 9
PFD_WARMUP = 2
DROOP_LEAD = 0.5e-6
DROOP_SPAN = 10e-6
SPAN_SKIP = 1            # output periods skipped before the divider is judged
SPAN_COUNT = 3           # output periods judged
MAX_STEP = 3e-12         # larger steps stopped ngspice ("timestep too small") in the divider and restart
                         # decks; a run that still stops is made again at half the step
SLOW_FACTOR = 0.8        # of the lowest band's window bottom (F8)
HOLD_GAP_MAX = 5e-3       # hold must follow vint this closely when the droop is timed
BLOCK_WORKERS = 6        # block runs under way at once; spice.run starts one ngspice a core
PROP_CURVE_DV = (-0.04, 0.0, 0.04, 0.08)    # V about vpb: the proportional pump over vprop




# RING

class Ring:
    """Ring frequencies through decks/ringsim.py, each point run once.

    ringsim sizes each segment from a guessed frequency (its tt tuning law
    times a corner speed) and fails when the ring runs far below the guess.
    The guess is corrected here by what the ring has already shown: each
    point measured at vm gives the ratio of its frequency to the tt law, and
    a run takes, for each of its points, the ratio of the nearest band so
    measured, lowered by 20 % below vm, and the least of these. A run that
    still finds a ring slower than its guess is made once more at 0.6 of that
    speed."""

    def __init__(self, ctx, tag="ring", header=None, group="calibration"):
        self.ctx, self.tag, self.group = ctx, tag, group
        self.header = header or ctx.header
        self.cache = {}
        self.ratio = {}           # band -> measured f / tt law, at vm
        self.calls = 0
        self.lock = threading.Lock()

    def speed(self, points):
        vm = loopplan.levels(self.ctx.vdd)[1]
        default = ringsim.SPEED.get(self.ctx.corner, 1.0)
        guesses = []
        for band, vint, _ in points:
            if self.ratio:
                near = min(self.ratio, key=lambda b: abs(b - band))
                r = self.ratio[near]
            else:
                r = default
            guesses.append(r * (0.8 if vint < vm - 1e-6 else 1.0))
        return min(guesses)

    def run(self, name, points, speed):
        self.ctx.log(f"ring deck {name}: start, bands {sorted({p[0] for p in points})}, "
                     f"{len(points)} points, speed guess {speed:.3f}")
        t0 = time.time()
        freqs = ringsim.ring_frequencies(self.header, self.ctx.netlist, self.ctx.vdd, points,
                                         self.ctx.work / name, processes=1, speed=speed, group=self.group)
        self.ctx.log(f"ring deck {name}: done, {time.time() - t0:.1f} s of ngspice")
        return freqs

    def __call__(self, points):
        keys = [(int(b), round(float(v), 6), round(float(p), 6)) for b, v, p in points]
        with self.lock:
            need = sorted(set(k for k in keys if k not in self.cache))
            if need:
                name = f"{self.tag}{self.calls:02d}"
                self.calls += 1
                speed = self.speed(need)
                try:
                    try:
                        freqs = self.run(name, need, speed)
                    except ringsim.RingSimError as err:
                        if "slower than guessed" not in str(err):
                            raise
                        self.ctx.log(f"ring deck {name}: the ring ran below the guess ({err}); again "
                                     f"at 0.6 of it")
                        freqs = self.run(name + "b", need, 0.6 * speed)
                except ringsim.RingSimError as err:
                    raise BlockError(f"ring deck {name}: {err}") from None
                vm = loopplan.levels(self.ctx.vdd)[1]
                for k, f in zip(need, freqs):
                    if not (math.isfinite(f) and f > 0):
                        raise BlockError(f"ring deck {name}: no frequency at {k}")
                    self.cache[k] = float(f)
                    if abs(k[1] - vm) < 1e-6:
                        r = f / ringsim.guess_hz(k[0], 1.0)
                        self.ratio[k[0]] = min(r, self.ratio.get(k[0], r))
                    self.ctx.log(f"ring band {k[0]:2d} vint {k[1]:.4f} V vprop {k[2]:.4f} V: "
                                 f"{f / 1e9:.4f} GHz")
            return [self.cache[k] for k in keys]


def table_vints(vdd):
    vl, vm, vh = loopplan.levels(vdd)
    w_lo, w_hi = calib.window(vdd)
    return [w_lo, vl, vm, vh, w_hi]


def table_points(vdd):
    vm = loopplan.levels(vdd)[1]
    vp = vdd / 2

    def points(band):
        return [(band, v, vp) for v in table_vints(vdd)] + [(band, vm, vp + KVP_STEP)]
    return points


def ring_table(ring, vdd, band):
    """Frequencies over the window at vprop = vdd/2, and K_vp at vm."""
    vm = loopplan.levels(vdd)[1]
    vp = vdd / 2
    vints = table_vints(vdd)
    f = ring([(band, v, vp) for v in vints])
    f_lo, f_hi = ring([(band, vm, vp), (band, vm, vp + KVP_STEP)])
    if any(b <= a for a, b in zip(f, f[1:])):
        raise BlockError(f"band {band}: frequency does not rise with vint: {f}")
    return dict(vint=vints, f=f, vprop0=vp, kvp=(f_hi - f_lo) / KVP_STEP)


def ring_halves(ctx, points, tag, group):
    """Frequencies of (band, vint, vprop) points in two ring decks side by side,
    the first half and the rest, each its own Ring (tags tag0_, tag1_)."""
    half = (len(points) + 1) // 2
    groups = [g for g in (points[:half], points[half:]) if g]
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        runs = [pool.submit(Ring(ctx, tag=f"{tag}{k}_", group=group), g) for k, g in enumerate(groups)]
        return [x for job in runs for x in job.result()]


def lock_slopes(ctx, cal, tables):
    """K_vi and K_vp at each N's lock point, vprop at vdd/2, as central
    differences of +-LOCK_STEP: the partial derivatives of the ring's
    f(vint, vprop) there, which the bandwidth rows take (R12, R13)."""
    vdd = ctx.vdd
    at = {}
    for n, c in cal.items():
        table = tables[c.band]
        at[n] = (c.band, lock_point(table, n, vdd), table["vprop0"])
    pts = [(b, v + dv, p + dp) for b, v, p in at.values()
           for dv, dp in ((-LOCK_STEP, 0), (LOCK_STEP, 0), (0, -LOCK_STEP), (0, LOCK_STEP))]
    # two ring decks side by side: twenty points in one deck took 345 to 549 s
    # of ngspice in run C9, near ringsim's 600 s guard on a hung run
    f = dict(zip(pts, ring_halves(ctx, pts, "lockslope", "lock slopes")))
    out = {}
    for n, (b, v, p) in at.items():
        kvi = (f[(b, v + LOCK_STEP, p)] - f[(b, v - LOCK_STEP, p)]) / (2 * LOCK_STEP)
        kvp = (f[(b, v, p + LOCK_STEP)] - f[(b, v, p - LOCK_STEP)]) / (2 * LOCK_STEP)
        if not (kvi > 0 and kvp > 0):
            raise BlockError(f"N {n}, band {b}: the ring does not rise with vint and vprop at its lock "
                             f"point {v:.4f} V (K_vi {kvi:.4g}, K_vp {kvp:.4g} Hz/V)")
        ctx.log(f"lock point of N {n}: band {b}, vint {v:.4f} V; K_vi {kvi / 1e9:.3f} GHz/V and K_vp "
                f"{kvp / 1e9:.3f} GHz/V (+-{LOCK_STEP * 1e3:.0f} mV); K_vp over the counted slope "
                f"{kvp / loopplan.slope_hz_per_v(cal[n].slope, n, vdd):.3f}")
        out[n] = dict(band=b, v_lock=v, vprop0=p, kvi=kvi, kvp=kvp)
    return out


# PUMPS

def pump_deck(ctx, points):
    """Operating points of bias, cp_int and cp_prop with each output held at
    its operating voltage (cp_int at vint, cp_prop at the bias's vpb) by the
    bench's own source, whose current is all the deck reads: the pumps have no
    probe inside. With dn alone on, that current is the dn current; with up
    and dn both on, it is up minus dn, so up is their sum. Both pumps' dn
    sources are set by their reference alone (cp_int's op-amp sets the up
    side), so dn alone gives the dn current of the both-on state, while up
    alone would not: cp_int's op-amp answers the dn current dumped into hold.
    points: (tag, vint, code) with vprop at vpb, or (tag, vint, code, dv) with
    vprop held dv above vpb."""
    vdd = ctx.vdd
    lines = preamble(ctx, "model bench: pump currents by code and vint")
    for name, bit in [("bias_en", 1), ("cen", 1), ("up", 1), ("upb", 0), ("dn", 1), ("dnb", 0),
                      ("trim2", 0), ("trim1", 0), ("trim0", 0)]:
        lines += level(name, bit, vdd)
    lines += [
        "Xbias bias_en vl vm vh vpb ib_int ib_prop vdd 0 bias",
        "Xi up upb dn dnb cen trim2 trim1 trim0 oi oi hold ib_int vdd 0 cp_int",
        "Xp up upb dn dnb cen trim2 trim1 trim0 op ib_prop vdd 0 cp_prop",
        f"Vhold_i oi 0 {vdd / 2:.6g} $ the integral node held at its operating voltage",
        f"Vhold_p op 0 {vdd / 2:.6g} $ vprop held at vpb (set after the first operating point)",
        # 10 GOhm on every node: some codes do not converge without it; 35 pA at
        # mid-rail against currents of 10 uA and more
        ".option rshunt=1e10",
        ".control", "set num_threads=1", "op",
        "let vpb_v = v(vpb)", "let vl_v = v(vl)", "let vm_v = v(vm)", "let vh_v = v(vh)",
        'echo "pumps-levels $&vpb_v $&vl_v $&vm_v $&vh_v"',
        "alter vhold_p dc = $&vpb_v",
        "set vpb_s = $&vpb_v",       # a variable outlives the plot of this operating point
    ]
    for tag, vint, code, *dv in points:
        lines.append(f"alter vhold_i dc = {vint:.6g}")
        lines += [f"let vp_x = $vpb_s + {dv[0] if dv else 0.0:.6g}", "alter vhold_p dc = $&vp_x"]
        for name, bit in zip(("trim2", "trim1", "trim0"), bits(code, 3)):
            lines.append(f"alter v{name}_n dc = {vdd * (1 - bit):.6g}")
        lines += [f"alter vup_n dc = {vdd:.6g}", "alter vupb_n dc = 0", "op",
                  "let iid = -i(vhold_i)", "let ipd = -i(vhold_p)",
                  'set iid_s = "$&iid"', 'set ipd_s = "$&ipd"',
                  "alter vup_n dc = 0", f"alter vupb_n dc = {vdd:.6g}", "op",
                  "let iiu = i(vhold_i) + $iid_s", "let ipu = i(vhold_p) + $ipd_s",
                  f'echo "pumps-point {tag} $&iiu $iid_s $&ipu $ipd_s"']
    lines += ['echo "hokku-run-complete"', ".endc", ".end"]
    _, out = run_deck(ctx, "pumps", lines, 0, 1, group="pumps")
    return parse_pump_log(out, [p[0] for p in points])


def parse_pump_log(text, tags):
    """{'vpb', 'vl', 'vm', 'vh'} and {tag: (ii_up, ii_dn, ip_up, ip_dn)} from the
    deck's echo lines; every tag must appear once with four positive currents."""
    lv = re.findall(r"^pumps-levels\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if len(lv) != 1:
        raise BlockError(f"pump deck: {len(lv)} level lines, expected 1")
    try:
        levels = dict(zip(("vpb", "vl", "vm", "vh"), (float(x) for x in lv[0])))
    except ValueError:
        raise BlockError(f"pump deck: unreadable levels {lv[0]}") from None
    found = tagged_lines(text, "pumps-point", "pump deck", 4, positive=True)
    missing = [t for t in tags if t not in found]
    if missing:
        raise BlockError(f"pump deck: no currents for {missing}")
    return levels, found


def mismatch_pct(up, dn):
    return 100.0 * abs(up - dn) / (0.5 * (up + dn))


# PFD

def pulses(t, v, level):
    """(start, width) of every high pulse that both starts and ends in the record."""
    rise = measure.crossings(t, v, level, "rise")
    fall = measure.crossings(t, v, level, "fall")
    out = []
    for r in rise:
        after = fall[fall > r]
        if after.size:
            out.append((float(r), float(after[0] - r)))
    return out


def pfd_figures(ref_edges, fb_edges, up_pulses, dn_pulses, period, skip=0):
    """Per reference cycle after `skip`: offset d = fb - ref and the up and dn
    widths (the pulse each edge starts, 0 when none starts within a quarter
    period). Returns t_on (mean width of the lagging pulse), the gain and
    dead zone of w_up - w_dn against d, and the cycles."""
    ref = np.asarray(ref_edges, float)[skip:]
    fb = np.asarray(fb_edges, float)
    if ref.size < 3:
        raise BlockError(f"PFD: {ref.size} reference edges to judge, 3 or more needed")

    def width_after(edge, train):
        hits = [w for s, w in train if edge <= s < edge + period / 4]
        return hits[0] if hits else 0.0

    cycles = []
    for r in ref:
        near = fb[np.abs(fb - r) < period / 2]
        if near.size != 1:
            raise BlockError(f"PFD: reference edge at {r * 1e9:.3f} ns has {near.size} fb edges near it")
        f = float(near[0])
        cycles.append((f - r, width_after(r, up_pulses), width_after(f, dn_pulses)))
    d = np.array([c[0] for c in cycles])
    diff = np.array([c[1] - c[2] for c in cycles])
    lag = np.array([min(c[1], c[2]) for c in cycles])
    if np.any(lag <= 0):
        k = int(np.argmin(lag))
        dead = max(abs(c[0]) for c in cycles if min(c[1], c[2]) <= 0)
        raise BlockError(f"PFD: no lagging pulse at offset {d[k] * 1e12:.1f} ps (dead zone at least "
                         f"{dead * 1e12:.1f} ps)")
    if np.ptp(d) <= 0:
        raise BlockError("PFD: the offsets do not vary")
    gain, skew = np.polyfit(d, diff, 1)
    dead = 0.0
    for dk, wk in zip(d, diff):
        if abs(dk) > 0.5e-12 and abs(wk - skew - dk) > 0.5 * abs(dk):
            dead = max(dead, abs(dk))
    return dict(t_on=float(np.mean(lag)), t_on_min=float(np.min(lag)), gain=float(gain),
                skew=float(skew), dead_zone=dead, cycles=cycles)


def pfd_run(ctx):
    """ref and fb through kit buffers into the PFD, loaded by both pumps; one
    offset a cycle."""
    vdd = ctx.vdd
    t0 = 1.0e-9
    span = t0 + (PFD_WARMUP + PFD_CYCLES - 0.4) * T_REF
    tmax = 4e-12
    lines = preamble(ctx, "model bench: PFD shortest pulse and dead zone")
    lines += [smooth_clock("ref_src", t0, T_REF, vdd),
              smooth_clock("fb_src", t0 + PFD_FIRST - PFD_WARMUP * PFD_STEP, T_REF + PFD_STEP, vdd),
              "Xrefb ref_src refp vdd 0 bench_clock", "Xfbb fb_src fbp vdd 0 bench_clock"]
    lines += level_step("pfd_en", 0.3e-9, 0, 1, vdd)
    for name, bit in [("bias_en", 1), ("cen", 1)] + list(zip(("trim2", "trim1", "trim0"), bits(4, 3))):
        lines += level(name, bit, vdd)
    lines += [
        "Xbias bias_en vl vm vh vpb ib_int ib_prop vdd 0 bias",
        "Xpfd refp fbp pfd_en up upb dn dnb vdd 0 pfd",
        "Xi up upb dn dnb cen trim2 trim1 trim0 oi oi hold ib_int vdd 0 cp_int",
        "Xp up upb dn dnb cen trim2 trim1 trim0 op ib_prop vdd 0 cp_prop",
        f"Vhold_i oi 0 {vdd / 2:.6g} $ pump outputs held: the load of the PFD, not a loop",
        f"Vhold_p op 0 {vdd / 2:.6g}",
        # 10 GOhm on every node: at ss_cold the operating point fails without it
        ".option rshunt=1e10",
        ".options method=trap",
        f".tran {tmax:.3e} {span:.6e} 0 {tmax:.3e}",
        ".control", "set num_threads=1", "run",
        "wrdata pfd.dat v(refp) v(fbp) v(up) v(dn)",
        'echo "hokku-run-complete"', ".endc", ".end"]
    folder, _ = run_deck(ctx, "pfd", lines, span, tmax, expect=["pfd.dat"], group="pfd")
    w = read_waves(folder / "pfd.dat", ["ref", "fb", "up", "dn"])
    try:
        half = vdd / 2
        ref = measure.crossings(w["time"], w["ref"], half)
        fb = measure.crossings(w["time"], w["fb"], half)
        figs = pfd_figures(ref, fb, pulses(w["time"], w["up"], half),
                           pulses(w["time"], w["dn"], half), T_REF, skip=PFD_WARMUP)
    except measure.MeasureError as err:
        raise BlockError(f"PFD: {err}") from None
    for d, wu, wd in figs["cycles"]:
        ctx.log(f"PFD offset {d * 1e12:+.2f} ps: up {wu * 1e12:.2f} ps, dn {wd * 1e12:.2f} ps")
    return figs


# STANDBY DROOP

def droop_figures(t, v, t_from, span, c_i):
    """Droop (V, positive when vint falls) over `span` from t_from, and the
    current (A, positive discharging) that gives it on c_i."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t[0] > t_from or t[-1] < t_from + span * (1 - 1e-9):
        raise BlockError(f"droop: the record ({t[0] if t.size else 'empty'} to "
                         f"{t[-1] if t.size else ''} s) does not cover {t_from} to {t_from + span} s")
    if not np.all(np.isfinite(v)):
        raise BlockError("droop: non-finite sample")
    v0 = float(np.interp(t_from, t, v))
    v1 = float(np.interp(t_from + span, t, v))
    droop = v0 - v1
    return dict(v_start=v0, droop=droop, i_leak=c_i * droop / span)


def droop_circuit(ctx, starts):
    vdd = ctx.vdd
    lines = []
    for name, bit in [("bias_en", 1), ("cien", 0), ("cpen", 0), ("up", 0), ("upb", 1), ("dn", 0),
                      ("dnb", 1), ("iso", 1), ("frc1", 0), ("frc0", 0)] + \
            list(zip(("trim2", "trim1", "trim0"), bits(4, 3))):
        lines += level(name, bit, vdd)
    for k in range(len(starts)):
        lines += [
            f"Xbias{k} bias_en vl{k} vm{k} vh{k} vpb{k} ibi{k} ibp{k} vdd 0 bias",
            f"Xi{k} up upb dn dnb cien trim2 trim1 trim0 icp{k} vint{k} hold{k} ibi{k} vdd 0 cp_int",
            f"Xp{k} up upb dn dnb cpen trim2 trim1 trim0 vprop{k} ibp{k} vdd 0 cp_prop",
            f"Xl{k} icp{k} vint{k} hold{k} vprop{k} vl{k} vm{k} vh{k} vpb{k} iso frc1 frc0 "
            f"vdd 0 loop_filter"]
    return lines


def unshunted(node):
    """Nodes that carry no shunt in the droop deck: the held node, the pump's
    hold and output, and every node of the loop filter (the switches' middles)."""
    return re.fullmatch(r"vint\d+|hold\d+|icp\d+|xl\d+\..*|vdd|.*_n", node) is not None


def droop_run(ctx, c_i_nominal):
    """cp_int disabled with its op-amp driving hold, loop_filter with iso open and
    no force, bias on; vint starts at each level and is left for 10 us.

    The operating point of these blocks does not converge without a shunt on
    their high-impedance nodes, and `.option rshunt` would put one on vint too
    (R4). A first deck (operating point only, rshunt, vint held by sources)
    lists the nodes; the droop deck then has a 1 GOhm shunt on every node
    except vint, hold, the pump's output and the loop filter's own nodes, so no
    shunt current reaches the held node or the switches next to it."""
    vdd = ctx.vdd
    w_lo, w_hi = calib.window(vdd)
    starts = [w_lo, vdd / 2, w_hi]
    circuit = droop_circuit(ctx, starts)

    lines = preamble(ctx, "model bench: node list of the droop deck") + circuit
    lines += [f"Vforce{k} vint{k} 0 {v0:.6g}" for k, v0 in enumerate(starts)]
    lines += [".option rshunt=1e9", ".control", "set num_threads=1", "op", "wrnodev nodes.ic",
              'echo "hokku-run-complete"', ".endc", ".end"]
    folder, _ = run_deck(ctx, "droop_nodes", lines, 0, 1, expect=["nodes.ic"], group="droop")
    nodes = re.findall(r"(?m)^\.ic v\((\S+)\)\s*=", (folder / "nodes.ic").read_text())
    if not all(f"vint{k}" in nodes for k in range(len(starts))):
        raise BlockError("droop: the node list lacks the held nodes")
    shunted = [n for n in nodes if not unshunted(n)]

    span = DROOP_LEAD + DROOP_SPAN
    tmax = 10e-9
    lines = preamble(ctx, "model bench: standby droop of the held integral node") + circuit
    lines += [f".ic v(vint{k})={v0:.6g}" for k, v0 in enumerate(starts)]
    lines += [f"Rshunt{i} {n} 0 1e9" for i, n in enumerate(shunted)]
    # KLU: with Cff in cp_int, the cp_prop fault's copy had no operating
    # point at ss_cold under Sparse 1.3 (trouble at bias_en, run C15) and
    # solved with KLU; the tree's droop at ss_cold moved under 1 uV with it
    lines += [".options method=trap klu",
              f".tran {tmax:.3e} {span:.6e} 0 {tmax:.3e}",
              ".control", "set num_threads=1", "run",
              "wrdata droop.dat " + " ".join(f"v(vint{k}) v(hold{k})" for k in range(len(starts))),
              'echo "hokku-run-complete"', ".endc", ".end"]
    text = "\n".join(lines)
    if re.search(r"(?im)^\s*\.options?\b.*\brshunt\b", text):
        raise BlockError("droop deck: .option rshunt is not allowed here (R4)")
    ctx.log(f"droop deck: 1 GOhm shunts on {len(shunted)} nodes, none on the {len(nodes) - len(shunted)} "
            "nodes of vint, hold, the pump output and the loop filter")
    folder, _ = run_deck(ctx, "droop", lines, span, tmax, expect=["droop.dat"], group="droop")
    w = read_waves(folder / "droop.dat", [x for k in range(len(starts)) for x in (f"v{k}", f"h{k}")])
    c_i = c_i_nominal * ctx.c_spread
    out = []
    for k, v0 in enumerate(starts):
        fig = droop_figures(w["time"], w[f"v{k}"], DROOP_LEAD, DROOP_SPAN, c_i)
        fig["level"] = v0
        gap = float(np.interp(DROOP_LEAD, w["time"], w[f"h{k}"])) - fig["v_start"]
        if abs(gap) > HOLD_GAP_MAX:
            raise BlockError(f"droop from {v0:.3f} V: hold is {gap * 1e3:+.1f} mV from vint when the "
                             "droop is timed (the op-amp has not settled)")
        fig["hold_gap"] = gap
        ctx.log(f"droop from vint {v0:.3f} V: {fig['droop'] * 1e3:+.4f} mV in "
                f"{DROOP_SPAN * 1e6:.0f} us, {fig['i_leak'] * 1e9:+.4f} nA on {c_i * 1e12:.2f} pF, "
                f"hold {gap * 1e3:+.3f} mV from vint")
        out.append(fig)
    return out


# RESTART ON WAKE

def restart_figures(ref_edges, fdiv_edges, ph_edges, t_ctrl, n):
    """The first fdiv rising edge after the wake's control edge t_ctrl against
    the reference edge the PFD compares it with (the first after t_ctrl).
    In the model's terms (LoopSim.start, t_div): the ring starts at phase 0 one
    period before its first rising edge on phase line 0, and fdiv follows its
    N-th rising edge by t_div; the period is that of the first fdiv period / N."""
    ref = np.asarray(ref_edges, float)
    fd = np.asarray(fdiv_edges, float)
    ph = np.asarray(ph_edges, float)
    before, after = ref[ref < t_ctrl], ref[ref > t_ctrl]
    fd, ph = fd[fd > t_ctrl], ph[ph > t_ctrl]
    if before.size < 1 or after.size < 2:
        raise BlockError("restart: no reference edge before the wake or fewer than two after it")
    if fd.size < 2:
        raise BlockError(f"restart: {fd.size} fdiv edges after the wake, 2 needed "
                         "(the ring or the divider did not start)")
    if ph.size < n or ph[0] > fd[0]:
        raise BlockError("restart: the ring's first edges are missing or come after fdiv")
    period = fd[1] - fd[0]
    if not 0.5 * T_REF < period < 2 * T_REF:
        raise BlockError(f"restart: the first fdiv period is {period * 1e9:.3f} ns, not near T_ref")
    t_vco = period / n
    return dict(offset=float(fd[0] - after[0]), offset2=float(fd[1] - after[1]),
                t_div=float(fd[0] - ph[0] - (n - 1) * t_vco), f=float(1 / t_vco),
                ctrl_delay=float(t_ctrl - before[-1]),
                start_delay=float(ph[0] - t_vco - before[-1]))


def restart_run(ctx, n, band, code, vint, probes=()):
    """The ring (held at vint, vprop at vdd/2), eight buffers on 40 fF lines,
    the pll's tap and dummy taps, the divider and the PFD with both pumps as its
    load, all stopped; on one ref edge ring_en, run, pfd_en and cpp_en rise.
    probes: more nodes written beside those the figures take (hand runs)."""
    vdd = ctx.vdd
    t_first = 0.5e-9
    t_launch = t_first + T_LOGIC
    span = t_launch + 2.4 * T_REF
    tmax = min(1.0 / (n * F_REF) / 64, MAX_STEP)
    lines = preamble(ctx, f"model bench: restart on wake, N {n}", extra_includes=PLL_LEVELS)
    lines += [smooth_clock("ref_src", t_first, T_REF, vdd), "Xrefb ref_src refp vdd 0 bench_clock"]
    nc3, a1, a0 = divider_word(n)
    static = [("bias_en", 1), ("cpi_en", 0), ("nc3", nc3), ("a1", a1), ("a0", a0)]
    static += list(zip(("b4", "b3", "b2", "b1", "b0"), bits(band, 5)))
    static += list(zip(("trim2", "trim1", "trim0"), bits(code, 3)))
    for name, bit in static:
        lines += level(name, bit, vdd)
    for name in ("ring_en", "run", "pfd_en", "cpp_en"):
        lines += level_step(name, t_launch, 0, 1, vdd)
    lines += [
        "Xbias bias_en vl vm vh vpb ib_int ib_prop vdd 0 bias",
        "Xpfd refp fdiv pfd_en up upb dn dnb vdd 0 pfd",
        "Xcpi up upb dn dnb cpi_en trim2 trim1 trim0 icp vint hold ib_int vdd 0 cp_int",
        "Xcpp up upb dn dnb cpp_en trim2 trim1 trim0 vprop ib_prop vdd 0 cp_prop",
        f"Vvint vint 0 {vint:.6g} $ the held integral node",
        f"Vvprop vprop 0 {vdd / 2:.6g} $ vprop at its bias: no pulse reaches it before the first fdiv edge",
        "Xout vint vprop ring_en b4 b3 b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dck vdd 0 phase_out",
        "Xdiv dck nc3 a1 a0 run fdiv vdd 0 divider",
              # 1 nS on every node, or the stopped state has no operating point
              # (singular, as in the loop deck). This deck times edges with vint held
              # by a source: no leakage is measured here (the droop deck has no shunt).
              ".option rshunt=1e9",
              ".options method=trap"]

    def with_step(step):
        return lines + [f".tran {step:.3e} {span:.6e} 0 {step:.3e}",
                        ".control", "set num_threads=1", "run",
                        "wrdata restart.dat v(refp) v(fdiv) v(ring_en) v(ph0)"
                        + "".join(f" v({p})" for p in probes),
                        'echo "hokku-run-complete"', ".endc", ".end"]
    folder, _ = run_deck_steps(ctx, f"restart_n{n}", with_step, span, [tmax, tmax / 2],
                               expect=["restart.dat"], group="restart")
    w = read_waves(folder / "restart.dat", ["ref", "fdiv", "ring_en", "ph0"] + list(probes))
    try:
        half = vdd / 2
        ref = measure.crossings(w["time"], w["ref"], half)
        fdiv = measure.crossings(w["time"], w["fdiv"], half)
        ctrl = measure.crossings(w["time"], w["ring_en"], half)
        ph0 = measure.crossings(w["time"], w["ph0"], half)
    except measure.MeasureError as err:
        raise BlockError(f"restart N {n}: {err}") from None
    if ctrl.size != 1:
        raise BlockError(f"restart N {n}: ring_en crossed vdd/2 {ctrl.size} times")
    fig = restart_figures(ref, fdiv, ph0, float(ctrl[0]), n)
    ctx.log(f"restart N {n}, band {band}, vint {vint:.4f} V: first fdiv edge {fig['offset'] * 1e12:+.1f} ps "
            f"from its ref edge, second {fig['offset2'] * 1e12:+.1f} ps, ring {fig['f'] / 1e9:.4f} GHz, "
            f"t_div {fig['t_div'] * 1e12:.1f} ps, ring start {fig['start_delay'] * 1e12:+.1f} ps and controls "
            f"{fig['ctrl_delay'] * 1e12:+.1f} ps from the wake's ref edge")
    return fig


# DIVIDER AT THE RING'S EXTREMES

def division_error(ck_edges, out_edges, n, skip=SPAN_SKIP, count=SPAN_COUNT):
    """Worst |T_out / T_in - N| over `count` output periods after `skip`;
    T_in is the mean clock period over the same span. An output that stops
    gives N (some period is then at least 2N input periods)."""
    ck = np.asarray(ck_edges, float)
    out = np.asarray(out_edges, float)
    if ck.size < 3:
        raise BlockError(f"divider: {ck.size} clock edges")
    periods = np.diff(out)[skip:skip + count]
    if periods.size < count:
        return float(n), f"{periods.size} of {count} output periods: the divider stopped"
    lo, hi = out[skip], out[skip + count]
    inside = ck[(ck >= lo - 1e-15) & (ck <= hi + 1e-15)]
    if inside.size < 3:
        raise BlockError("divider: too few clock edges inside the judged span")
    t_in = (inside[-1] - inside[0]) / (inside.size - 1)
    return float(np.max(np.abs(periods / t_in - n))), ""


def span_run(ctx, name, f_in):
    """The divider clocked through phase_buf, a 40 fF line and the pll's tap from
    a kit-buffered source at f_in; one copy per N in SPAN_NS."""
    vdd = ctx.vdd
    t_in = 1.0 / f_in
    edge = min(SOURCE_EDGE, t_in / 8)
    t_start = 0.3e-9
    span = t_start + (SPAN_SKIP + SPAN_COUNT + 1.3) * max(SPAN_NS) * t_in
    # from an all-zero start: at ff_hot the operating point with run low left the
    # dividers stuck in their parked state
    lines = preamble(ctx, f"model bench: divider at {f_in / 1e9:.3f} GHz", extra_includes=PLL_LEVELS,
                     ramp=SUPPLY_RAMP)
    lines.append(f"Vck ck_src 0 PULSE(0 {vdd:.6g} 0.1n {edge:.4e} {edge:.4e} "
                 f"{t_in / 2 - edge:.6e} {t_in:.6e})")
    lines += level_step("run", t_start, 0, 1, vdd)
    for n in SPAN_NS:
        nc3, a1, a0 = divider_word(n)
        for bit_name, bit in (("nc3", nc3), ("a1", a1), ("a0", a0)):
            lines += level(f"{bit_name}_{n}", bit, vdd)
        lines += [f"Xck{n} ck_src ckb{n} vdd 0 bench_clock",
                  f"Xpb{n} ckb{n} ph{n} vdd 0 phase_buf",
                  f"Cl{n} ph{n} 0 {{40f*c_spread}}",
                  f"Xtap{n} ph{n} dck{n} vdd 0 phase_tap",
                  f"Xdiv{n} dck{n} nc3_{n} a1_{n} a0_{n} run fdiv{n} vdd 0 divider",
                  # fdiv into one 2 + 2 fin gate, as the PFD's fb NAND: a disabled PFD
                  # here leaves the deck with no operating point at ss_cold
                  f"Xfb{n} fdiv{n} fb{n} vdd 0 bench_inv"]
    lines.append(".options method=trap")

    def with_step(tmax):
        return lines + [f".tran {tmax:.3e} {span:.6e} 0 {tmax:.3e}",
                        ".control", "set num_threads=1", "run",
                        f"wrdata {name}.dat " + " ".join(f"v(dck{n}) v(fdiv{n})" for n in SPAN_NS),
                        'echo "hokku-run-complete"', ".endc", ".end"]
    # a third, smaller step: at ff_cold the fast deck (7.7 GHz, the gated bank's
    # top band) stopped on "timestep too small" at 2.56 and 1.5 ps and ran at
    # 0.75 ps (run C19 and a hand rerun of its deck)
    steps = [min(t_in / 50, MAX_STEP), MAX_STEP / 2, MAX_STEP / 4]
    folder, _ = run_deck_steps(ctx, name, with_step, span, steps, expect=[f"{name}.dat"],
                               group="divider span")
    names = [x for n in SPAN_NS for x in (f"ck{n}", f"fdiv{n}")]
    w = read_waves(folder / f"{name}.dat", names)
    out = {}
    for n in SPAN_NS:
        try:
            ck = measure.crossings(w["time"], w[f"ck{n}"], vdd / 2)
            fd = measure.crossings(w["time"], w[f"fdiv{n}"], vdd / 2)
        except measure.MeasureError as err:
            raise BlockError(f"divider N {n}: {err}") from None
        err, note = division_error(ck, fd[fd > t_start], n)
        ctx.log(f"divider N {n} at {f_in / 1e9:.3f} GHz: worst |T_out/T_in - N| {err:.5f}"
                + (f" ({note})" if note else ""))
        out[n] = err
    return out


# ALL BLOCKS

def run_blocks(ctx, stage):
    """Every block figure the stage needs, in one dict (SI units)."""
    if stage not in ("model", "loop", "restart"):
        raise BlockError(f"unknown stage {stage!r}")
    vdd = ctx.vdd
    design = design_values(Path(ctx.netlist).read_text())
    # restart: the calibration, pumps, PFD, droop and restart of every N, what
    # the relock row needs and no more (make restart-every-n, R55)
    ns = (8,) if stage == "loop" else NS
    restart_ns = {"model": RESTART_NS, "loop": (8,), "restart": NS}[stage]
    ring = Ring(ctx)
    blocks = dict(corner=ctx.corner, vdd=vdd, temp=ctx.temp, r_spread=ctx.r_spread,
                  c_spread=ctx.c_spread, wire_scale=ctx.wire_scale, design=design, stage=stage)

    # block runs side by side, one thread an ngspice run: the calibration's ring
    # decks beside the PFD, droop and span runs, then every run that needs the
    # calibrated codes at once
    with ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
        cal_job = pool.submit(calib.calibrate, ring, vdd, ns, table_points(vdd), ctx.log)
        side = {"pfd": pool.submit(pfd_run, ctx)}
        if stage != "loop":
            side["droop"] = pool.submit(droop_run, ctx, design["c_i"])
        if stage == "model":
            side["span"] = pool.submit(span_extremes, ctx)
        cal = cal_job.result()
        blocks["cal"] = cal
        blocks["ring"] = {c.band: ring_table(ring, vdd, c.band) for c in cal.values()}
        later = {"pumps": pool.submit(pumps_run, ctx, cal),
                 "lock_slopes": pool.submit(lock_slopes, ctx, cal, blocks["ring"])}
        for n in restart_ns:
            # at the vint where the band runs at N f_ref, as the locked loop does
            v_lock = lock_point(blocks["ring"][cal[n].band], n, vdd)
            later[f"restart{n}"] = pool.submit(restart_run, ctx, n, cal[n].band, cal[n].code, v_lock)
        if stage == "model":
            later["drift"] = pool.submit(drift_run, ctx, cal)
            # row 7 at N = 8: the ring at its lock point, vprop at the table's own
            table = blocks["ring"][cal[8].band]
            later["ring_noise"] = pool.submit(ring_noise.ring_noise, ctx, cal[8].band,
                                              lock_point(table, 8, vdd), table["vprop0"])
            # the pumps' noise at N = 8's code and lock point, vprop at the bias's vpb
            later["block_noise"] = pool.submit(block_noise.block_noise, ctx, cal[8].code,
                                               lock_point(table, 8, vdd), None)
        results = {k: job.result() for k, job in {**side, **later}.items()}

    blocks["pfd"] = results["pfd"]
    blocks["pumps"] = results["pumps"]
    blocks["lock"] = results["lock_slopes"]
    blocks["restart"] = {n: results[f"restart{n}"] for n in restart_ns}
    if stage != "loop":
        blocks["droop"] = results["droop"]
    if stage == "model":
        blocks["span"] = results["span"]
        blocks["drift"] = results["drift"]
        blocks["ring_noise"] = ring_terms(results["ring_noise"])
        blocks["block_noise"] = block_terms(results["block_noise"])
    check_finite(blocks)
    return blocks


def ring_terms(found):
    """The ring's noise as the budget reads it (model/noise.py sources)."""
    return dict(f0=found["f0"], thermal_core=found["core"]["thermal"], flicker_core=found["core"]["flicker"],
                thermal_shared=found["shared"]["thermal"], flicker_shared=found["shared"]["flicker"])


def block_terms(found):
    """The other blocks' noise as the budget reads it: the pumps and vpb as
    their simulated spectra, the PFD as white timing noise; and cp_int's hold
    loop peak over its floor at vl and vh (dB, MHz), which the budget does not read."""
    def table(tag):
        f, s = found["spectra"][tag]
        return dict(f=[float(x) for x in f], s=[float(x) for x in s])
    peaks = {f"hold_peak_db_{lv}": db for lv, (db, _) in found["hold_peak"].items()}
    peaks.update({f"hold_peak_mhz_{lv}": f / 1e6 for lv, (_, f) in found["hold_peak"].items()})
    return dict(cp_int=table("int_on"), cp_prop=table("prop_on"), bias_vpb=table("vpb"), pfd=float(found["pfd"]),
                **peaks)


def pumps_run(ctx, cal):
    vdd = ctx.vdd
    w_lo, w_hi = calib.window(vdd)
    n_all = 8 if 8 in cal else min(cal)      # every code at one N: the law's constant, the datasheet
    want = {n: range(8) if n == n_all else (cal[n].code,) for n in cal}
    points = [(f"n{n}c{code}", cal[n].v_target, code) for n in cal for code in want[n]]
    edges = [(f"w{k}c{code}", v, code) for k, v in enumerate((w_lo, vdd / 2, w_hi))
             for code in sorted({0, 7} | {c.code for c in cal.values()})]
    # the proportional pump over vprop at each N's code: the 1 % frequency step
    # lifts vprop by about 85 mV, where its up current falls (R13)
    curve = [(f"n{n}v{k}", cal[n].v_target, cal[n].code, dv) for n in cal
             for k, dv in enumerate(PROP_CURVE_DV)]
    levels, cur = pump_deck(ctx, points + edges + curve)
    by_code = {n: {code: cur[f"n{n}c{code}"] for code in want[n]} for n in cal}
    prop_curve = {n: [(levels["vpb"] + dv, cur[f"n{n}v{k}"][2], cur[f"n{n}v{k}"][3])
                      for k, dv in enumerate(PROP_CURVE_DV)] for n in cal}
    window_points = {(v, code): cur[tag] for tag, v, code in edges}
    ii_mm = max(mismatch_pct(a[0], a[1]) for a in window_points.values())
    ip_mm = max(mismatch_pct(a[2], a[3]) for a in window_points.values())
    for n, codes in by_code.items():
        for code, (iu, idn, pu, pd) in codes.items():
            ctx.log(f"pumps at N {n}'s vint {cal[n].v_target:.4f} V, code {code}: integral up "
                    f"{iu * 1e6:.3f} dn {idn * 1e6:.3f} uA, proportional up {pu * 1e6:.3f} "
                    f"dn {pd * 1e6:.3f} uA")
    ctx.log(f"pump mismatch over the window at codes {sorted({c for _, c in window_points})}: "
            f"integral {ii_mm:.3f} %, proportional {ip_mm:.3f} %; vpb {levels['vpb']:.4f} V")
    for n, pts in prop_curve.items():
        ctx.log(f"proportional pump at N {n}'s code {cal[n].code} over vprop: " + ", ".join(
            f"{v:.4f} V up {u * 1e6:.2f} dn {d * 1e6:.2f} uA" for v, u, d in pts))
    return dict(levels=levels, by_code=by_code, prop_curve=prop_curve, ii_mismatch_pct=ii_mm,
                ip_mismatch_pct=ip_mm)


def span_extremes(ctx):
    """F8: the top band with vint at vdd, and 0.8 of the lowest band's window bottom."""
    ring = Ring(ctx, tag="extreme", group="divider span")
    vdd = ctx.vdd
    w_lo, _ = calib.window(vdd)
    (f_top,) = ring([(31, vdd, vdd / 2)])
    (f_bottom,) = ring([(0, w_lo, vdd / 2)])
    f_slow = SLOW_FACTOR * f_bottom
    fast = span_run(ctx, "span_fast", f_top)
    slow = span_run(ctx, "span_slow", f_slow)
    worst = max(list(fast.values()) + list(slow.values()))
    return dict(f_top=f_top, f_slow=f_slow, fast=fast, slow=slow, div_span_err=worst)


def drift_temps(corner, temp):
    """The other temperature extreme; the farther one for a corner between them."""
    return [110.0] if temp - 0.0 < 110.0 - temp else [0.0]


def drift_run(ctx, cal):
    """The kept bands at the other temperature extreme: the target's vint from vl and vh."""
    vdd = ctx.vdd
    vl, _, vh = loopplan.levels(vdd)
    out = {}
    for temp in drift_temps(ctx.corner, ctx.temp):
        head = ctx.work / f"header_{temp:g}C.spice"
        head.write_text(other_header(Path(ctx.header).read_text(), temp))
        ring = Ring(ctx, tag=f"drift{temp:g}C_", header=head, group="drift")
        kept = {n: c for n, c in cal.items() if n in RESTART_NS}
        bands = sorted({c.band for c in kept.values()})
        freqs = ring([(b, v, vdd / 2) for b in bands for v in (vl, vh)])
        f = dict(zip([(b, v) for b in bands for v in (vl, vh)], freqs))
        out[temp] = {}
        for n, c in kept.items():
            f_lo, f_hi = f[(c.band, vl)], f[(c.band, vh)]
            if f_hi <= f_lo:
                raise BlockError(f"drift at {temp:g} C: band {c.band} does not rise from vl to vh")
            v = vl + (n * F_REF - f_lo) * (vh - vl) / (f_hi - f_lo)
            out[temp][n] = v
            ctx.log(f"drift to {temp:g} C: N {n} band {c.band} target vint {v:.4f} V "
                    f"(calibrated {c.v_target:.4f} V)")
    return out


def check_finite(obj, path="blocks"):
    """Every number in the block dict must be finite."""
    if isinstance(obj, dict):
        for k, v in obj.items():
            check_finite(v, f"{path}.{k}")
    elif isinstance(obj, (list, tuple)):
        for k, v in enumerate(obj):
            check_finite(v, f"{path}[{k}]")
    elif isinstance(obj, calib.Calibration):
        check_finite(vars(obj), path)
    elif isinstance(obj, (int, float, np.floating)) and not isinstance(obj, bool):
        if not math.isfinite(float(obj)):
            raise BlockError(f"{path} is not a finite number: {obj}")
