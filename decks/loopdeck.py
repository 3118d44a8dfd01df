"""The corner's transistor loop deck and its comparison with the sampled model."""

import math
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from decks import guard, spice
from model import loopplan, measure

ROOT = Path(__file__).resolve().parent.parent

F_REF = loopplan.F_REF
T_REF = 1.0 / F_REF
N_DIV = 8
WORD_N8 = {"nc3": 0, "a1": 1, "a0": 0}      # N = 3 (2 + nc3) + 2 a1 + a0

# SCHEDULE, in reference cycles (rising edge k of the source at T/2 + k T).
# Band and trim are the corner's calibration's from t = 0. Parts (b) and (c)
# start where the sequencer (rtl/sequencer.sv) leaves the loop, with no .ic:
# on edge 0 the ring is stopped and C_i forced to vh (frc 11, KVCO's last
# level; the deck's operating point, which has no solution with the ring
# running); from edge 1 the ring runs K_VH cycles of that count; from K_PRESET
# PRESET forces vint to vm's tap (frc 10, vpb) for PRESET_CYCLES with the ring
# running; from K_STOP CLOSE stops the ring for STOP_CYCLES, vm still forced;
# on K_WAKE the force goes off and ring_en, run, pfd_en and cpp_en rise
# together, and ISO_CYCLES later iso falls and cpi_en rises. The reference is
# not moved: the first phase error is the corner's own restart offset and the
# frequency error of vpb against the lock point (R24). Part (a) starts at the
# lock point instead (its schedule below).
SEQUENCER = loopplan.sequencer_parameters()
ISO_DELAY = SEQUENCER["ISO_CYCLES"]            # proportional-only entry
K_VH = 2                # KVCO's last cycles at vh, the ring running
K_PRESET = 1 + K_VH     # PRESET: vm's force
K_STOP = K_PRESET + SEQUENCER["PRESET_CYCLES"]  # CLOSE: the ring stopped, vm still forced
K_WAKE = K_STOP + SEQUENCER["STOP_CYCLES"]      # the wake edge
SETTLE = 440            # cycles from the wake to the phase step (1100 ns). From vpb the
                        # loop's slow closed-loop pole (about 47 cycles at ss_hot)
                        # leaves a tail after lock: with 240 cycles ss_hot still
                        # crept 0.07 ps a cycle at the step, 4 ps off its settled
                        # value, and its phase step read 24.15 % (doc/loop.md); with
                        # 360, on the gated bank's coarser top bands (ss_hot's lock
                        # point 41 mV under vpb), ss_hot and ss_cold still crept
                        # 0.16 ps over the last 16 cycles (run C18)
SETTLED_CREEP = 0.1e-12 # the last 16 cycles before the phase step: the means of their
                        # halves within 0.1 ps, or the loop is not settled and
                        # neither lock nor the steps are given
STEP_CYCLES = 100       # cycles compared after each step
K_PHASE = K_WAKE + SETTLE
K_FREQ = K_PHASE + STEP_CYCLES
K_LAST = K_FREQ + STEP_CYCLES     # the deck stops half a cycle after this edge
PHASE_STEP = 50e-12
FREQ_STEP = 0.01
POWER_CYCLES = 40       # part (c): the locked stretch just before the phase step

# DRIVERS AND EDGES
T_SRC_EDGE = 20e-12     # source ramps; the kit inverters make the edges the pll sees
T_LOGIC = 30e-12        # a logic level changes this long after a ref rising edge
STEPS_PER_REF = 500     # largest time step: T_REF / 500 = 5 ps, 62 a 3.2 GHz cycle (doc/loop.md)
TRTOL = None            # ngspice's truncation tolerance; None keeps its default (7)
REF_BUFFER = (2, 12)    # BUFx4 fin counts, stage 1 and 2 (asap7sc7p5t R netlist)
LEVEL_FINS = 3          # INVx1, and the QN stage of DFFHQNx1 that drives a logic output

WAVES = ["ref", "fdiv", "vint", "vprop", "idd", "ph0"]
VIEW_WAVES = ["ref", "fdiv", "vint", "vprop"]

# PART (a): ten cycles of the whole transistor pll, started at the lock point:
# vint held on C_i there by .ic, the ring stopped; on START_WAKE the wake
# sequence as above. Two decks side by side: in one every reference edge after
# the wake edge is moved LOCK_ERROR earlier than the corner's restart, in the
# other LOCK_ERROR later. A ring that runs a little off the ring table's
# frequency at the deck's time step moves both starts' errors alike, so the
# odd half of the pair, (e+ - e-)/2, is judged against the model and the even
# half is the ring's offset (R51).
START_WAKE = 2          # the wake edge
LOCK_ERROR = 100e-12    # the odd half's first phase error
START_SIGNS = {"plus": 1, "minus": -1}   # folder, the first error's side of the restart
START_CYCLES = 24       # reference cycles simulated after the wake edge (plus: power)
START_SHORT = 12        # the minus deck: the compared cycles and one more
FIRST_CYCLES = 10       # cycles judged for the count and the sign of the correction
# Part (a)'s first cycles against the model started from the same state on
# the deck's own schedule: the start 100 ps off the lock point is a phase step
# from lock, so they agree as the acceptance asks of the phase step, within
# 20 % (the model's own RMS).
START_AGREEMENT_PCT = 20.0
START_POWER_CYCLES = 10 # the last cycles of the plus deck's span, for power_mw
RING_PROBE = 1e-4       # the model's ring moved by this share to fit the even half (ppm)
START_STEPS_PER_REF = 500   # 5 ps, as the step deck
START_LADDER = (1, 2)       # that step divided by these in turn on "timestep too small": at ff_cold
                            # the deck stopped at refb at 5 ps (run C21), where no shorter step
                            # recovers a failed Newton step (doc/failures.md, the loop 13)

# PART (b): the step deck on the phase-domain view of ring and divider
PHASE_STEPS_PER_REF = 500   # largest step 5 ps (doc/loop.md, convergence)
# The view's surface is fitted over the span of vint and vprop that the settle
# and both steps cross (R27): the model's own run of the deck's schedule from
# the wake gives their extremes, the margins below are added, and a trace of
# the deck that leaves the span is refused with no figure.
SPAN_MARGIN_VINT = 0.015    # V beyond the model's extremes of vint
SPAN_MARGIN_VPROP = 0.040   # V beyond the model's extremes of vprop (its pulses' peaks): at ff_hot the
                            # transistors went 15 mV under the model's lowest vprop (run LP5)
SURFACE_LEVELS = (4, 5)     # vint and vprop levels of the fit, evenly over the span
SURFACE_RESIDUAL = 0.005    # largest misfit of the surface, share of f
VIEW_KEYS = ("f0", "vi0", "vp0", "ki1", "ki2", "ki3", "kp1", "kp2", "kp3", "kx", "ndiv", "lat")
# Recorded cost a time point (ngspice CPU over the deck's points, tt, build/base
# and run PC2): part (a) 15 ms, part (b) 3.9 ms, part (c) 17 ms. The guard on a
# hung run allows guard.MULTIPLE times a little more than these, by count.
POINT_COST_S = {"start": 0.02, "view": 0.005, "steps": 0.02}


class LoopDeckError(spice.SimError):
    """The deck could not be written or run as the IP stands."""


# REFERENCE SCHEDULE

def ref_edges_ideal(k_phase=K_PHASE, k_freq=K_FREQ, k_last=K_LAST, step=PHASE_STEP,
                    dfreq=FREQ_STEP, period=T_REF, shift=0.0):
    """Rising-edge times of the reference source, edges 0..k_last: T/2 + k T,
    every edge after the wake edge `shift` later (hand runs; the bench's
    decks use 0), every edge from k_phase on `step` later, and from k_freq on
    the period divided by 1 + dfreq. Also returns each cycle's period (to
    place the falling edges)."""
    if not K_WAKE < k_phase < k_freq <= k_last:
        raise LoopDeckError(f"step edges out of order: {K_WAKE}, {k_phase}, {k_freq}, {k_last}")
    edges = np.empty(k_last + 1)
    periods = np.empty(k_last + 1)
    t = period / 2
    for k in range(k_last + 1):
        p = period / (1 + dfreq) if k >= k_freq else period
        if k == K_WAKE + 1:
            t += shift
        if k == k_phase:
            t += step
        edges[k] = t
        periods[k] = p
        t += p
    return edges, periods


def ref_pwl(edges, periods, vdd, edge=T_SRC_EDGE):
    """PWL points of the reference source: 50 % crossings at the rising edges
    and half a period after each."""
    pts = [(0.0, 0.0)]
    for tr, p in zip(edges, periods):
        tf = tr + p / 2
        pts += [(tr - edge / 2, 0.0), (tr + edge / 2, vdd), (tf - edge / 2, vdd), (tf + edge / 2, 0.0)]
    return pts


def static_levels(band, code):
    """Band, trim and divider word, and the bias on, from t = 0."""
    if not 0 <= band <= 31 or not 0 <= code <= 7:
        raise LoopDeckError(f"band {band} or trim code {code} out of range")
    s = {f"b{i}": [(0.0, (band >> i) & 1)] for i in range(5)}
    s.update({f"trim{i}": [(0.0, (code >> i) & 1)] for i in range(3)})
    s.update({k: [(0.0, v)] for k, v in WORD_N8.items()})
    s["bias_en"] = [(0.0, 1)]
    return s


# DECK

def _subckt_ports(text, name):
    """Port names of `.subckt name` in text (continuation lines joined), or None."""
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    return [w for w in m.group(1).replace("\n+", " ").split() if "=" not in w] if m else None


def pll_ports(pll_sp):
    """Port list of `.subckt pll` (continuation lines joined)."""
    ports = _subckt_ports(Path(pll_sp).read_text(), "pll")
    if ports is None:
        raise LoopDeckError(f"{pll_sp}: no .subckt pll")
    return ports


def _pwl(pts):
    body = " ".join(f"{t:.7e} {v:.6g}" for t, v in pts)
    lines, line = [], []
    for tok in body.split(" "):
        line.append(tok)
        if len(line) == 16:
            lines.append(" ".join(line))
            line = []
    if line:
        lines.append(" ".join(line))
    return "PWL(\n+ " + "\n+ ".join(lines) + ")"


def _inverter(name, out, inp, fins, supply, note):
    mm = "delvtrand={sigvt*agauss(0,1,1)}"
    return [f"N{name}n {out} {inp} 0 0 nmos_rvt l=20n nfin={fins} {mm} $ {note}",
            f"N{name}p {out} {inp} {supply} {supply} pmos_rvt l=20n nfin={fins} {mm} $ {note}"]


def _check_ports(ports, sched):
    known = set(sched) | {"ref", "fdiv", "vdd", "vss"} | {f"ph{i}" for i in range(8)}
    unknown = [p for p in ports if p not in known]
    if unknown:
        raise LoopDeckError(f"pll ports with no driver in the loop deck: {unknown}")
    undriven = [p for p in sched if p not in ports]
    if undriven:
        raise LoopDeckError(f"logic outputs the pll no longer has: {undriven}")


def _deck_lines(title, includes, vdd, edges, periods, sched, ports, t_stop, t_max, waves, ics=()):
    """The deck around `pll`: supplies, the reference through a BUFx4, every
    logic output through an INVx1, the solver options, the transient and the
    waveforms written to loop.dat."""
    _check_ports(ports, sched)
    L = [title] + [f".include {f}" for f in includes] + [
         ".param sigvt=0",
         "",
         "* SUPPLIES",
         f"Vddpll vddpll 0 {vdd:.6g}",
         f"Vdddrv vdddrv 0 {vdd:.6g}",
         "",
         "* REFERENCE: the steps ride on the source; a BUFx4 of kit devices drives the pll",
         f"Vrefsrc refsrc 0 {_pwl(ref_pwl(edges, periods, vdd))}"]
    L += _inverter("rb1", "refb", "refsrc", REF_BUFFER[0], "vdddrv", "BUFx4 input stage")
    L += _inverter("rb2", "ref", "refb", REF_BUFFER[1], "vdddrv", "BUFx4 output stage")
    L += ["Cw_refb refb 0 {0.15f*wire_scale}", "", "* LOGIC OUTPUTS: each through an INVx1"]
    for name in sorted(sched):
        pts = []
        for t, bit in sched[name]:
            v = vdd * (1 - bit)         # the inverter's input
            if t == 0.0:
                pts.append((0.0, v))
            else:
                pts += [(t, pts[-1][1]), (t + T_SRC_EDGE, v)]
        src = f"{pts[0][1]:.6g}" if len(pts) == 1 else \
            "PWL(" + " ".join(f"{t:.7e} {v:.6g}" for t, v in pts) + ")"
        L.append(f"V{name}_in {name}_in 0 {src}")
        L += _inverter(name, name, f"{name}_in", LEVEL_FINS, "vdddrv", "INVx1")
    conn = ["vddpll" if p == "vdd" else "0" if p == "vss" else p for p in ports]
    saves = {"ref": "v(ref)", "fdiv": "v(fdiv)", "vint": "v(xpll.vint)", "vprop": "v(xpll.vprop)",
             "idd": "i(vddpll)", "ph0": "v(ph0)"}
    L += ["", "* THE IP",
          "Xpll " + " ".join(conn[:15]),
          "+ " + " ".join(conn[15:]) + " pll",
          ""]
    if ics:
        L += [".ic " + " ".join(f"v({node})={v:.6g}" for node, v in ics)]
    L += [
          # KLU: Sparse 1.3 stopped ff_cold decks on "timestep too small" at
          # refb, and the same deck reordered ran on: a pivot-order failure
          # (doc/failures.md, the loop 10). KLU with the default pivot
          # threshold (pivrel 1e-3) still stopped ff_cold at 789.7 ns with the
          # matrix singular at unrelated nodes; 0.1 pivots for size more often
          # and ran the same deck through (the loop 11)
          ".options method=trap klu pivrel=0.1" + (f" trtol={TRTOL:g}" if TRTOL else ""),
          # 1 nS on every node (0.35 nA at mid-rail, against 10 uA and more in
          # every branch): the pump, filter and bias cluster has no operating
          # point without it (doc/failures.md, the loop 1 and 4). This deck has
          # no standby, so no droop is measured here.
          ".option rshunt=1e9",
          f".tran {t_max:.4e} {t_stop:.7e} 0 {t_max:.4e}",
          ".save " + " ".join(saves[w] for w in waves),
          ".control",
          "set num_threads=1",
          "run"]
    lets = {"vint": "v(xpll.vint)", "vprop": "v(xpll.vprop)", "idd": "-i(vddpll)"}
    L += [f"let {w} = {lets[w]}" for w in waves if w in lets]
    L += ["wrdata loop.dat " + " ".join(w if w in lets else saves[w] for w in waves),
          "echo hokku-run-complete",
          ".endc",
          ".end"]
    return L


def _write(path, title, includes, vdd, edges, periods, sched, ports, steps_per_ref, waves, k_start,
           ics=()):
    """Write a deck over the whole schedule; returns its timing (seconds and counts)."""
    t_stop = float(edges[-1] + periods[-1] / 2)
    t_max = T_REF / steps_per_ref
    L = _deck_lines(title, includes, vdd, edges, periods, sched, ports, t_stop, t_max, waves, ics)
    Path(path).write_text("\n".join(L) + "\n")
    return dict(edges=edges, periods=periods, t_stop=t_stop, t_max=t_max,
                t_close=float(edges[k_start] + T_LOGIC), points_min=int(math.ceil(t_stop / t_max)))


def preset_schedule(band, code, edges):
    """Parts (b) and (c): the sequencer's end of KVCO at vh, PRESET, CLOSE's
    stop and the wake (the schedule above), as logic levels a T_LOGIC after
    their reference edges."""
    at = lambda k: float(edges[k] + T_LOGIC)   # noqa: E731
    s = static_levels(band, code)
    for name in ("ring_en", "run"):
        s[name] = [(0.0, 0), (at(1), 1), (at(K_STOP), 0), (at(K_WAKE), 1)]
    for name in ("pfd_en", "cpp_en"):
        s[name] = [(0.0, 0), (at(K_WAKE), 1)]
    s["cpi_en"] = [(0.0, 0), (at(K_WAKE + ISO_DELAY), 1)]
    s["iso"] = [(0.0, 1), (at(K_WAKE + ISO_DELAY), 0)]
    s["frc1"] = [(0.0, 1), (at(K_WAKE), 0)]          # 11 vh, 10 vm, 00 off
    s["frc0"] = [(0.0, 1), (at(K_PRESET), 0)]
    return s


def write_deck(path, header, netlist, vdd, band, code, shift=0.0, corner="?",
               pll_sp=ROOT / "analog" / "pll.sp", divider_sp=ROOT / "analog" / "divider.sp"):
    """The step deck on the whole transistor pll (part c): from preset codes
    and the sequencer's PRESET, the settle and both steps; returns its timing."""
    edges, periods = ref_edges_ideal(shift=shift)
    title = (f"* hokku-clock loop deck: whole transistor pll at {corner}, N = {N_DIV}, "
             f"band {band}, trim {code}, from vh through PRESET (decks/loopdeck.py)")
    return _write(path, title, [header, netlist, divider_sp, pll_sp], vdd, edges, periods,
                  preset_schedule(band, code, edges), pll_ports(pll_sp), STEPS_PER_REF, WAVES, K_WAKE)


# PART (a): TEN CYCLES STARTED AT THE LOCK POINT

def start_ref_edges(shift, k_last=START_WAKE + START_CYCLES, period=T_REF):
    """Rising edges of the start deck's reference, every edge after the wake
    edge `shift` later; and each cycle's period."""
    if k_last < START_WAKE + 1 + FIRST_CYCLES:
        raise LoopDeckError(f"start deck of {k_last} edges: too short for the first "
                            f"{FIRST_CYCLES} cycles")
    edges = period / 2 + period * np.arange(k_last + 1)
    edges[START_WAKE + 1:] += shift
    return edges, np.full(k_last + 1, period)


def wake_schedule(band, code, edges):
    """Preset codes, the bias on, no force, C_i isolated holding its preset
    vint; on START_WAKE ring_en, run, pfd_en and cpp_en rise together, and
    ISO_DELAY cycles later iso falls and cpi_en rises (the wake sequence)."""
    at = lambda k: float(edges[k] + T_LOGIC)   # noqa: E731
    s = static_levels(band, code)
    for name in ("ring_en", "run", "pfd_en", "cpp_en"):
        s[name] = [(0.0, 0), (at(START_WAKE), 1)]
    s["cpi_en"] = [(0.0, 0), (at(START_WAKE + ISO_DELAY), 1)]
    s["iso"] = [(0.0, 1), (at(START_WAKE + ISO_DELAY), 0)]
    s["frc1"] = [(0.0, 0)]
    s["frc0"] = [(0.0, 0)]
    return s


def write_start_deck(path, header, netlist, vdd, band, code, v_preset, shift, corner="?",
                     pll_sp=ROOT / "analog" / "pll.sp", divider_sp=ROOT / "analog" / "divider.sp",
                     steps_per_ref=None, cycles=START_CYCLES):
    """Part (a): the whole transistor pll from preset codes, vint preset at
    v_preset, a reference `shift` off its restart, `cycles` cycles after the
    wake edge; returns its timing."""
    edges, periods = start_ref_edges(shift, k_last=START_WAKE + cycles)
    title = (f"* hokku-clock start deck: whole transistor pll at {corner}, N = {N_DIV}, band {band}, "
             f"trim {code}, vint preset {v_preset:.4f} V (decks/loopdeck.py)")
    return _write(path, title, [header, netlist, divider_sp, pll_sp], vdd, edges, periods,
                  wake_schedule(band, code, edges), pll_ports(pll_sp), steps_per_ref or START_STEPS_PER_REF,
                  WAVES, START_WAKE, ics=[("xpll.vint", v_preset)])


# PART (b): STEPS ON THE PHASE-DOMAIN VIEW

def fit_surface(points, freqs, vi0, vp0):
    """Least-squares surface f = f0 + ki1 x + ki2 x^2 + ki3 x^3 + kp1 y +
    kp2 y^2 + kp3 y^3 + kx x y, x = vint - vi0, y = vprop - vp0, through the
    ring's measured points (vint, vprop); returns its coefficients and the
    largest residual over f."""
    pts = np.asarray(points, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if pts.ndim != 2 or pts.shape[1] != 2 or pts.shape[0] != f.size or f.size < 12:
        raise LoopDeckError("surface fit needs at least 12 (vint, vprop) points with a frequency each")
    if not (np.all(np.isfinite(pts)) and np.all(np.isfinite(f)) and np.all(f > 0)):
        raise LoopDeckError("surface fit: a point or a frequency is not a finite positive number")
    x, y = pts[:, 0] - vi0, pts[:, 1] - vp0
    a = np.column_stack([np.ones_like(x), x, x * x, x ** 3, y, y * y, y ** 3, x * y])
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise LoopDeckError("surface fit: the points do not span four levels of both inputs")
    c, *_ = np.linalg.lstsq(a, f, rcond=None)
    resid = float(np.max(np.abs(a @ c - f) / f))
    keys = ("f0", "ki1", "ki2", "ki3", "kp1", "kp2", "kp3", "kx")
    return dict(zip(keys, (float(v) for v in c))), resid


def surface_points(span, levels=SURFACE_LEVELS):
    """(vint, vprop) on an even grid over span = (vint_lo, vint_hi,
    vprop_lo, vprop_hi), both ends included."""
    vi_lo, vi_hi, vp_lo, vp_hi = span
    if not (vi_lo < vi_hi and vp_lo < vp_hi):
        raise LoopDeckError(f"empty span {span}")
    return [(float(vi), float(vp)) for vi in np.linspace(vi_lo, vi_hi, levels[0])
            for vp in np.linspace(vp_lo, vp_hi, levels[1])]


class _Traced:
    """A LoopSim's extremes of vint and vprop from a given time on: both move
    monotonically between the model's events, so the extremes lie on them."""

    def __init__(self, sim, t_from):
        self.sim, self.t_from = sim, t_from
        self.lo = [math.inf, math.inf]
        self.hi = [-math.inf, -math.inf]
        inner = sim._integrate

        def integrate(*args, **kw):
            inner(*args, **kw)
            if sim.t >= t_from:
                for j, v in enumerate((sim.vint, sim.vprop)):
                    self.lo[j] = min(self.lo[j], v)
                    self.hi[j] = max(self.hi[j], v)
        sim._integrate = integrate


def model_span(params, restart, v_wake, shift=0.0):
    """The span of vint and vprop that the model crosses over parts (b) and
    (c)'s schedule from the wake to the last edge, started as the deck starts:
    vint at v_wake (PRESET's vpb), vprop at its bias, the ring and divider
    started with the corner's restart (restart: start_delay and ctrl_delay
    from the wake's reference edge, as rows.relock takes them), the pumps'
    entry through the proportional path; with the margins added, as
    (vint_lo, vint_hi, vprop_lo, vprop_hi)."""
    from model.loopsim import LoopSim
    edges, _ = ref_edges_ideal(shift=shift)
    t_wake = float(edges[K_WAKE])
    sim = LoopSim(params, vint=v_wake, vprop=params.vpb, t0=t_wake)
    sim.ring_en = sim.run = sim.pfd_en = sim.cpi_en = sim.cpp_en = 0
    sim.iso, sim.frc = 1, None
    tr = _Traced(sim, t_wake)
    t_start = t_wake + restart["start_delay"]
    t_ctrl = t_wake + restart["ctrl_delay"]
    sim.advance(t_start, [])
    sim.ring_en = sim.run = 1
    sim.start(t_start)
    sim.advance(t_ctrl, [])
    sim.pfd_en = sim.cpp_en = 1
    k_iso = K_WAKE + ISO_DELAY
    sim.advance(float(edges[k_iso]) + restart["ctrl_delay"], edges[K_WAKE + 1:k_iso + 1])
    sim.iso, sim.cpi_en = 0, 1
    sim.advance(float(edges[-1]) + T_REF / 2, edges[k_iso + 1:])
    if not all(np.isfinite(tr.lo + tr.hi)):
        raise LoopDeckError("the model's run of the deck's schedule has no state to span")
    return (tr.lo[0] - SPAN_MARGIN_VINT, tr.hi[0] + SPAN_MARGIN_VINT,
            tr.lo[1] - SPAN_MARGIN_VPROP, tr.hi[1] + SPAN_MARGIN_VPROP)


def check_span(w, t_from, span, log):
    """Refuses (LoopDeckError) a trace whose vint or vprop leaves the view's
    fitted span anywhere from t_from on."""
    t = w["time"]
    sel = t >= t_from
    names = ("vint", "vprop")
    outside = []
    for j, name in enumerate(names):
        v = np.asarray(w[name], float)[sel]
        lo, hi = span[2 * j], span[2 * j + 1]
        if v.size == 0 or not np.all(np.isfinite(v)):
            raise LoopDeckError(f"no finite {name} after the wake to hold to the view's span")
        log(f"{name} after the wake {v.min():.4f} to {v.max():.4f} V, the view fitted over "
            f"{lo:.4f} to {hi:.4f} V")
        if v.min() < lo or v.max() > hi:
            k = int(np.argmax((v < lo) | (v > hi)))
            outside.append(f"{name} {v[k]:.4f} V at {t[sel][k] * 1e9:.2f} ns, outside {lo:.4f} to {hi:.4f} V")
    if outside:
        raise LoopDeckError("the trace leaves the view's fitted span: " + "; ".join(outside))


VIEW_PINS = {   # vco_div's ports, each from the phase_out (Xout) or divider (Xdiv) port it stands for
    "vint": ("xout", "vint"), "vprop": ("xout", "vprop"), "ring_en": ("xout", "en"),
    "run": ("xdiv", "run"), "b4": ("xout", "b4"), "b3": ("xout", "b3"), "b2": ("xout", "b2"),
    "b1": ("xout", "b1"), "b0": ("xout", "b0"), "nc3": ("xdiv", "nc3"), "a1": ("xdiv", "a1"),
    "a0": ("xdiv", "a0"), "fdiv": ("xdiv", "fdiv"), "vdd": ("xout", "vdd"), "vss": ("xout", "vss"),
}


def view_level(pll_sp, view, divider_sp=ROOT / "analog" / "divider.sp"):
    """`.subckt pll` of pll_sp with its ring, buffers, lines and divider
    (Xout, Xdiv) replaced by the phase-domain view (behav/vco_div.sp). The
    view's nets are the ones on Xout's and Xdiv's pins, by port name, so a
    change to their wiring in pll.sp reaches the view."""
    text = Path(pll_sp).read_text()
    m = re.search(r"^\.subckt\s+pll\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise LoopDeckError(f"{pll_sp}: no .subckt pll")
    body = m.group(0).replace("\n+", " ").splitlines()
    keep, inst = [], {}
    for ln in body:
        w = ln.split()
        if w and w[0].lower() in ("xout", "xdiv"):
            if w[0].lower() in inst:
                raise LoopDeckError(f"{pll_sp}: pll has two {w[0]}")
            inst[w[0].lower()] = w[1:]
            continue
        keep.append(ln)
    if sorted(inst) != ["xdiv", "xout"]:
        raise LoopDeckError(f"{pll_sp}: pll has no single Xout and Xdiv to replace ({sorted(inst)})")
    defs = {"xout": (text, "phase_out"), "xdiv": (Path(divider_sp).read_text(), "divider")}
    pins = {}
    for x, (src, sub) in defs.items():
        ports = _subckt_ports(src, sub)
        nets, model = inst[x][:-1], inst[x][-1].lower()
        if model != sub or ports is None or len(ports) != len(nets):
            raise LoopDeckError(f"{pll_sp}: {x} is not a {sub} with {sub}'s ports ({' '.join(inst[x])})")
        pins[x] = dict(zip((p.lower() for p in ports), nets))
    if pins["xout"]["vdd"] != pins["xdiv"]["vdd"] or pins["xout"]["vss"] != pins["xdiv"]["vss"]:
        raise LoopDeckError(f"{pll_sp}: Xout and Xdiv on different supplies")
    nets = " ".join(pins[x][port] for x, port in VIEW_PINS.values())
    params = " ".join(f"{k}={view[k]:.9g}" for k in VIEW_KEYS)
    keep[-1:-1] = ["* ring, buffers, lines and divider as one phase-domain view (behav/vco_div.sp)",
                   f"Xvco {nets} vco_div",
                   f"+ {params}"]
    return "* pll with the phase-domain view (decks/loopdeck.py)\n" + "\n".join(keep) + "\n"


def write_phase_deck(path, header, netlist, vdd, band, code, view, shift=0.0, corner="?",
                     pll_sp=ROOT / "analog" / "pll.sp", view_sp=ROOT / "behav" / "vco_div.sp"):
    """Part (b): the settling run from preset codes and the sequencer's
    PRESET, then both steps, on the transistor PFD, pumps, filter and bias
    with the phase-domain view; returns its timing."""
    missing = [k for k in VIEW_KEYS if k not in view]
    if missing:
        raise LoopDeckError(f"phase-domain view without {missing}")
    level = Path(path).with_name("pll_view.sp")
    level.write_text(view_level(pll_sp, view))
    edges, periods = ref_edges_ideal(shift=shift)
    title = (f"* hokku-clock step deck: transistor PFD, pumps, filter and bias with the phase-domain "
             f"view at {corner}, N = {N_DIV}, band {band}, trim {code}, from vh through PRESET "
             "(decks/loopdeck.py)")
    return _write(path, title, [header, netlist, view_sp, level], vdd, edges, periods,
                  preset_schedule(band, code, edges), pll_ports(pll_sp), PHASE_STEPS_PER_REF,
                  VIEW_WAVES, K_WAKE)


def _circuit(text):
    """A deck's circuit and analysis: its lines up to the control block, less
    its includes and comment lines (a hand run's re-measure compares them)."""
    lines = text.splitlines()
    end = next((k for k, ln in enumerate(lines) if ln.strip().lower() == ".control"), len(lines))
    return [ln for ln in lines[:end] if not ln.lower().startswith(".include") and not ln.startswith("*")]


def run_deck(deck, log, cpu_s, heartbeat_s=120):
    """Run the deck under a CPU allowance of cpu_s; returns (wall seconds,
    ngspice CPU seconds). Prints an elapsed-time line every heartbeat_s while
    ngspice runs (progress only: no verdict reads it)."""
    done = threading.Event()
    t0 = time.time()

    def beat():
        while not done.wait(heartbeat_s):
            log(f"ngspice running, {time.time() - t0:.0f} s")

    threading.Thread(target=beat, daemon=True).start()
    usage = {}
    try:
        _, wall = spice.run(deck, expect=["loop.dat"], cpu_s=cpu_s, usage=usage, group="loop")
    finally:
        done.set()
    cpu = usage.get("cpu", float("nan"))
    return wall, cpu


# MEASUREMENT

def match_ref_edges(measured, scheduled, spread=3e-12):
    """Pair the reference edges seen at the pll's pin with the source's
    schedule: the same count, one buffer delay for all within `spread`.
    Returns the measured edges and the delay (s)."""
    measured = np.asarray(measured, dtype=float)
    scheduled = np.asarray(scheduled, dtype=float)
    if measured.size != scheduled.size:
        raise measure.MeasureError(
            f"{measured.size} reference edges at the pll, {scheduled.size} scheduled")
    d = measured - scheduled
    if not np.all(np.isfinite(d)) or np.ptp(d) > spread or not 0 < np.median(d) < 100e-12:
        raise measure.MeasureError(
            f"reference buffer delay {np.min(d) * 1e12:.2f} to {np.max(d) * 1e12:.2f} ps: "
            "the edges do not follow the schedule")
    return measured, float(np.median(d))


def sample(t, v, at):
    """v at the times `at`, linearly interpolated; times outside t fail."""
    t = np.asarray(t, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size == 0 or np.min(at) < t[0] or np.max(at) > t[-1]:
        raise measure.MeasureError("sample time outside the waveform")
    return np.interp(at, t, v)


def step_window(err, k_step, count=STEP_CYCLES, origin=0.0):
    """The `count` phase errors from index k_step on, less `origin`."""
    err = np.asarray(err, dtype=float)
    if k_step < 1 or k_step + count > err.size:
        raise measure.MeasureError(
            f"{err.size} cycles: no {count} after index {k_step} with one before it")
    w = err[k_step:k_step + count] - origin
    if not np.all(np.isfinite(w)):
        raise measure.MeasureError("a slip or a missing feedback edge inside the step window")
    return w


def paired(a, b, what):
    """Two series as float arrays, refused unless both are one-dimensional,
    of one length of two or more, and finite."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.ndim != 1 or a.shape != b.shape or a.size < 2:
        raise measure.MeasureError(f"{what} series differ in shape: {a.shape} vs {b.shape}")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise measure.MeasureError(f"non-finite value in a {what} series")
    return a, b


def step_error_pct(phi_transistor, phi_model):
    """100 ||phi_t - phi_m||_2 / ||phi_m||_2 over equal-length series."""
    a, b = paired(phi_transistor, phi_model, "step")
    norm = float(np.linalg.norm(b))
    if norm == 0.0:
        raise measure.MeasureError("the model's step response is zero")
    return 100.0 * float(np.linalg.norm(a - b)) / norm


# THE MODEL BESIDE THE TRANSISTORS

MODEL_SETTLE_CYCLES = 400


def _closed(sim):
    sim.ring_en = sim.run = sim.pfd_en = sim.cpi_en = sim.cpp_en = 1
    sim.iso = 0
    sim.frc = None
    return sim


def model_settled(params, vint, vprop, e0, t0, t_next):
    """The model run locked from a transistor state on an unstepped reference
    (edges t_next + k T), MODEL_SETTLE_CYCLES cycles; returns its settled
    phase error and its state (vint, vprop) half a period before its last edge."""
    from model.loopsim import LoopSim
    sim = _closed(LoopSim(params, vint=vint, vprop=vprop, t0=t0))
    sim.set_phase_error(e0, t_ref_next=t_next)
    _, err = sim.phase_errors(t_next + T_REF * np.arange(MODEL_SETTLE_CYCLES))
    tail = err[-16:]
    if not np.all(np.isfinite(tail)) or np.ptp(tail) > 0.5e-12:
        raise measure.MeasureError(
            f"the model did not settle in {MODEL_SETTLE_CYCLES} cycles from the "
            "transistors' state")
    return float(np.mean(tail)), sim.vint, sim.vprop


def model_response(params, vint, vprop, e0, t0, ref_edges, levels=None, switches=()):
    """Phase errors of the model started at t0 in the given state, its next
    fdiv edge e0 after ref_edges[0], over ref_edges. The loop starts closed
    with both paths, or with the logic's `levels` where given, and the
    `switches` (time, {level: value}) follow the deck's schedule."""
    from model.loopsim import LoopSim
    sim = _closed(LoopSim(params, vint=vint, vprop=vprop, t0=t0))
    for name, value in (levels or {}).items():
        setattr(sim, name, value)
    sim.set_phase_error(e0, t_ref_next=float(ref_edges[0]))
    t_ref, err = sim.phase_errors(ref_edges, switches)
    if t_ref.size != len(ref_edges):
        raise measure.MeasureError("the model paired a different number of edges")
    return np.asarray(err, dtype=float)


# RUN

PARTS = {   # folder under the bench's own, deck
    "steps": ("", "loop.sp"),
    "view": ("view", "view.sp"),
}


def run(ctx, part="steps"):
    """Write, run and measure one of the corner's loop decks; return its
    figures. part: "view" (b), "steps" (c); part (a) is run_start."""
    if part == "start":
        return run_start(ctx)
    if part not in PARTS:
        raise LoopDeckError(f"unknown loop deck {part!r}")
    sub, deck_name = PARTS[part]
    log = ctx["log"] if part == "steps" else (lambda m, log=ctx["log"]: log(f"{part}: {m}"))
    work = Path(ctx["work"]) / sub
    work.mkdir(parents=True, exist_ok=True)
    vdd = float(ctx["vdd"])
    cal = ctx["cal"]
    band, code = int(cal["band"]), int(cal["code"])
    deck = work / deck_name
    reuse = bool(ctx.get("reuse")) and (work / "loop.dat").is_file() and deck.is_file()
    before = _circuit(deck.read_text()) if reuse else None
    levels = {k: ctx[k] for k in ("pll_sp", "divider_sp") if ctx.get(k)}
    corner = ctx.get("corner", "?")
    if part == "steps":
        d = write_deck(deck, ctx["header"], ctx["netlist"], vdd, band, code, corner=corner, **levels)
        waves = WAVES
    else:
        d = write_phase_deck(deck, ctx["header"], ctx["netlist"], vdd, band, code, ctx["view"],
                             corner=corner, **{k: v for k, v in levels.items() if k == "pll_sp"})
        waves = VIEW_WAVES
    log(f"deck {deck}: band {band}, trim {code}, span {d['t_stop'] * 1e9:.1f} ns, "
        f"largest step {d['t_max'] * 1e12:.2f} ps, at least {d['points_min']} time points")
    log(f"vh forced from 0, PRESET's vm force from {d['edges'][K_PRESET] * 1e9:.1f} ns, the ring "
        f"stopped from {d['edges'][K_STOP] * 1e9:.1f} ns, wake {d['t_close'] * 1e9:.1f} ns; phase "
        f"step {d['edges'][K_PHASE] * 1e9:.1f} ns, frequency step {d['edges'][K_FREQ] * 1e9:.1f} ns")
    if reuse:
        if _circuit(deck.read_text()) != before:
            raise LoopDeckError(f"{deck} now differs from the deck that wrote loop.dat")
        log("reusing the folder's loop.dat (hand run): no simulation")
        wall = cpu = float("nan")
    else:
        wall, cpu = run_deck(deck, log, guard.allowance(d["points_min"], POINT_COST_S[part]))
    w = read_loop_waves(work, d, waves)
    log(f"deck done: {w['time'].size} time points, {wall:.0f} s wall, {cpu:.0f} s ngspice CPU")
    figs = {"sim_span_ns": round(d["t_stop"] * 1e9, 1), "sim_points": int(w["time"].size)}
    if not reuse:
        figs["sim_seconds"] = round(cpu, 0)
    if ctx.get("span") is None:
        raise LoopDeckError(f"part {part} needs the view's fitted span to hold its trace to")
    check_span(w, d["t_close"], ctx["span"], log)
    figs.update(measure_run(w, d, vdd, ctx.get("params"), work, log, power=part == "steps"))
    return figs


def read_loop_waves(work, d, waves):
    """A loop deck's waveforms, refused where the transient ended early."""
    w = spice.read_wrdata(Path(work) / "loop.dat", waves)
    if w["time"][-1] < d["t_stop"] * (1 - 1e-6):
        raise LoopDeckError(f"the transient stopped at {w['time'][-1] * 1e9:.2f} ns")
    return w


def run_start(ctx):
    """Part (a): both start decks side by side at one largest step, and again
    both at the next rung of START_LADDER when either stops on "timestep too
    small", so the two halves always come from one step. Returns the judged
    figures, the plus deck's power and both decks' counts."""
    log = lambda m, log=ctx["log"]: log(f"start: {m}")   # noqa: E731
    vdd = float(ctx["vdd"])
    cal = ctx["cal"]
    band, code, v_preset = int(cal["band"]), int(cal["code"]), float(cal["v_preset"])
    levels = {k: ctx[k] for k in ("pll_sp", "divider_sp") if ctx.get(k)}
    reuse = bool(ctx.get("reuse"))
    folders = {name: Path(ctx["work"]) / f"start_{name}" for name in START_SIGNS}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    # a hand run's re-measure: the decks that wrote the folders' loop.dat
    written = {name: _circuit((folder / "start.sp").read_text())
               for name, folder in folders.items()
               if reuse and (folder / "start.sp").is_file() and (folder / "loop.dat").is_file()}

    def write(name, divide):
        deck = folders[name] / "start.sp"
        before = written.get(name)
        d = write_start_deck(deck, ctx["header"], ctx["netlist"], vdd, band, code, v_preset,
                             -START_SIGNS[name] * LOCK_ERROR, ctx.get("corner", "?"),
                             steps_per_ref=START_STEPS_PER_REF * divide,
                             cycles=START_CYCLES if name == "plus" else START_SHORT, **levels)
        return deck, d, before

    cost = {}
    for k, divide in enumerate(START_LADDER):
        decks = {name: write(name, divide) for name in START_SIGNS}
        d = decks["plus"][1]
        log(f"band {band}, trim {code}, vint preset {v_preset:.4f} V, wake {d['t_close'] * 1e9:.1f} ns, "
            f"largest step {d['t_max'] * 1e12:.2f} ps; the reference {LOCK_ERROR * 1e12:.0f} ps earlier "
            f"(plus, {d['t_stop'] * 1e9:.1f} ns) and later (minus, {decks['minus'][1]['t_stop'] * 1e9:.1f} "
            f"ns) than its restart from edge {START_WAKE + 1}")
        if reuse:
            if all(before is not None and _circuit(deck.read_text()) == before
                   for deck, _, before in decks.values()):
                log("reusing both folders' loop.dat (hand run): no simulation")
                break
            if k == len(START_LADDER) - 1:
                raise LoopDeckError("no start deck of the ladder matches the folders' loop.dat")
            continue
        errors = {}
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {name: pool.submit(run_deck, deck, lambda m, n=name: log(f"{n}: {m}"),
                                      guard.allowance(dk["points_min"], POINT_COST_S["start"]))
                    for name, (deck, dk, _) in decks.items()}
            for name, job in jobs.items():
                try:
                    cost[name] = job.result()
                except spice.SimError as err:
                    errors[name] = err
        if not errors:
            break
        small = all(spice.stopped_on_small_step(decks[name][0], err) for name, err in errors.items())
        if not small or k == len(START_LADDER) - 1:
            raise next(iter(errors.values()))
        log(f"{' and '.join(errors)} stopped, no convergence at a {d['t_max'] * 1e12:.2f} ps largest "
            f"step ({'; '.join(str(e) for e in errors.values())}); both again at "
            f"{T_REF / (START_STEPS_PER_REF * START_LADDER[k + 1]) * 1e12:.2f} ps")

    traces, waves = {}, {}
    for name, (deck, dk, _) in decks.items():
        waves[name] = read_loop_waves(deck.parent, dk, WAVES)
        wall, cpu = cost.get(name, (float("nan"), float("nan")))
        log(f"{name}: {waves[name]['time'].size} time points, {wall:.0f} s wall, {cpu:.0f} s ngspice CPU")
        traces[name] = start_trace(waves[name], dk, vdd, ctx.get("params"),
                                   lambda m, n=name: log(f"{n}: {m}"))
        k0 = START_WAKE + 1
        np.savetxt(deck.parent / "phase_error.csv",
                   np.column_stack([traces[name]["ref_all"][k0:], traces[name]["err_all"][k0:]]),
                   delimiter=",", header="t_ref_s,phase_error_s", comments="")
    figs = {"sim_span_ns": round(decks["plus"][1]["t_stop"] * 1e9, 1),
            "sim_points": int(sum(w["time"].size for w in waves.values())),
            "sim_step_ps": round(d["t_max"] * 1e12, 3)}
    if cost:
        figs["sim_seconds"] = round(sum(c[1] for c in cost.values()), 0)
    figs.update(judge_start(traces["plus"], traces["minus"], ctx.get("params"), folders["plus"].parent, log))
    figs["power_mw"] = locked_power(waves["plus"], vdd, traces["plus"]["ref_all"][-1], log,
                                    "the plus deck's last", START_POWER_CYCLES)
    return figs


def edges_and_errors(w, d, vdd, k0, log):
    """Reference edges at the pll's pin, fdiv's rising edges, and the phase
    error of every reference cycle from index k0 on (NaN before it)."""
    t = w["time"]
    half = vdd / 2
    ref, delay = match_ref_edges(measure.crossings(t, w["ref"], half), d["edges"])
    fb = measure.crossings(t, w["fdiv"], half)
    log(f"reference buffer delay {delay * 1e12:.2f} ps; {fb.size} fdiv edges")
    if fb.size == 0:
        raise measure.MeasureError("fdiv never rose: the divider or the ring did not start")
    _, err = measure.phase_errors(ref[k0:], fb, strict=False)
    return ref, fb, np.concatenate([np.full(k0, np.nan), err])


def locked_power(w, vdd, t_end, log, where, cycles=POWER_CYCLES):
    """The pll's mean supply power (mW) over the `cycles` cycles up to t_end,
    logged with the output frequency on phase line 0."""
    t = w["time"]
    t_from = t_end - cycles * T_REF
    power = measure.mean_power(t, w["idd"], vdd, t_from, t_end)
    ph = measure.crossings(t, w["ph0"], vdd / 2)
    f_out = measure.frequency(ph[(ph > t_from) & (ph < t_end)])
    log(f"power {power * 1e3:.3f} mW over {where} {cycles} cycles; output {f_out / 1e9:.5f} GHz")
    return round(float(power) * 1e3, 3)


def start_schedule(d):
    """The logic's levels over part (a)'s compared cycles, as the model takes
    them: the proportional path alone from the wake, and iso falling with
    cpi_en rising ISO_DELAY cycles after it (wake_schedule)."""
    t_iso = float(d["edges"][START_WAKE + ISO_DELAY] + T_LOGIC)
    return {"iso": 1, "cpi_en": 0}, [(t_iso, {"iso": 0, "cpi_en": 1})]


def start_trace(w, d, vdd, params, log, n=N_DIV):
    """One start deck's first FIRST_CYCLES cycles: the phase errors from the
    first reference edge after the wake, fdiv's count of ring cycles in each
    period, and the model's errors from the same state (vint and vprop half a
    period before the first edge, the first error) on the deck's schedule."""
    if params is None:
        raise LoopDeckError("part (a) needs the loop model to judge its first cycles")
    t = w["time"]
    k0 = START_WAKE + 1
    ref, fb, err = edges_and_errors(w, d, vdd, k0, log)
    first = err[k0:k0 + FIRST_CYCLES + 1]
    if first.size < FIRST_CYCLES + 1 or not np.all(np.isfinite(first)):
        raise measure.MeasureError(f"a slip or a missing fdiv edge in the first {FIRST_CYCLES} cycles")
    t0 = float(ref[k0]) - T_REF / 2
    vint, vprop = (float(sample(t, w[x], t0)[0]) for x in ("vint", "vprop"))
    edges = ref[k0:k0 + FIRST_CYCLES + 1]
    levels, switches = start_schedule(d)
    state = dict(vint=vint, vprop=vprop, e0=float(first[0]), t0=t0, ref_edges=edges,
                 levels=levels, switches=switches)
    e_model = model_response(params, **state)
    fb_first = fb[np.argmin(np.abs(fb - (ref[k0] + first[0]))):][:FIRST_CYCLES + 1]
    ph = measure.crossings(t, w["ph0"], vdd / 2)
    counts = [int(np.count_nonzero((ph > a) & (ph <= b))) for a, b in zip(fb_first[:-1], fb_first[1:])]
    if len(counts) < FIRST_CYCLES:
        counts += [0] * (FIRST_CYCLES - len(counts))
    log(f"first {FIRST_CYCLES} cycles: phase error {first[0] * 1e12:+.2f} to {first[-1] * 1e12:+.2f} ps, "
        f"the model {e_model[-1] * 1e12:+.2f} ps from vint {vint:.4f} V, vprop {vprop:.4f} V; "
        f"ring cycles per fdiv period {counts}")
    return dict(err=first, model=np.asarray(e_model, dtype=float), counts=counts, state=state,
                ref_all=ref, err_all=err)


def halves(plus, minus):
    """The odd half (e+ - e-)/2 and the even half (e+ + e-)/2 of two equal
    series of phase errors."""
    a, b = paired(plus, minus, "start")
    return 0.5 * (a - b), 0.5 * (a + b)


def ring_offset_ppm(offset, per_ppm):
    """The ring's frequency error (ppm) whose even response per_ppm (s a ppm)
    fits the even half's offset from the model best, by least squares over
    the compared edges after the first."""
    r, g = (x[1:] for x in paired(offset, per_ppm, "even half"))
    norm = float(g @ g)
    if norm == 0.0:
        raise measure.MeasureError("the model's phase does not move with the ring's frequency")
    return float(r @ g) / norm


def judge_start(plus, minus, params, work, log, n=N_DIV):
    """Part (a)'s figures from both starts (start_trace): the odd half judged
    against the model's odd half, each start's model from its own state on
    the deck's schedule, and the even half's offset from the model's even
    half read as the ring's frequency error at the deck's step.
    first_cycles_right is 1 when fdiv counts N ring cycles in each of the
    first FIRST_CYCLES periods of both decks, the odd half starts at
    LOCK_ERROR, moves towards zero and agrees with the model's within
    START_AGREEMENT_PCT; the bench gives lock_ns only then."""
    odd, even = halves(plus["err"], minus["err"])
    odd_m, even_m = halves(plus["model"], minus["model"])
    agreement = step_error_pct(odd[1:], odd_m[1:])
    correction = 100.0 * (odd[0] - odd[-1]) / odd[0] if odd[0] != 0 else 0.0
    model_correction = 100.0 * (odd_m[0] - odd_m[-1]) / odd_m[0] if odd_m[0] != 0 else 0.0

    # the even half's share that the model does not make: the ring's offset
    faster = params.with_(ring=lambda vi, vp, ring=params.ring: ring(vi, vp) * (1 + RING_PROBE))
    moved = [model_response(faster, **t["state"]) - t["model"] for t in (plus, minus)]
    per_ppm = 0.5 * (moved[0] + moved[1]) / (RING_PROBE * 1e6)
    offset = even - even_m
    ppm = ring_offset_ppm(offset, per_ppm)

    np.savetxt(Path(work) / "start_error.csv",
               np.column_stack([plus["state"]["ref_edges"], plus["err"], minus["err"], plus["model"],
                                minus["model"], odd, odd_m, even, even_m]),
               delimiter=",", comments="",
               header="t_ref_plus_s,error_plus_s,error_minus_s,model_plus_s,model_minus_s,"
                      "odd_s,odd_model_s,even_s,even_model_s")
    counts = plus["counts"] + minus["counts"]
    log(f"odd half {odd[0] * 1e12:+.2f} to {odd[-1] * 1e12:+.2f} ps ({correction:.1f} % corrected), "
        f"the model's {odd_m[-1] * 1e12:+.2f} ps ({model_correction:.1f} % corrected): "
        f"{agreement:.2f} % apart (at most {START_AGREEMENT_PCT:g} %)")
    log(f"even half {even[-1] * 1e12:+.2f} ps at the last edge, the model's {even_m[-1] * 1e12:+.2f} ps: "
        f"the ring's offset {offset[-1] * 1e12:+.2f} ps, {ppm:+.0f} ppm of its frequency")
    right = (all(c == n for c in counts) and correction > 0 and agreement <= START_AGREEMENT_PCT)
    if odd[0] < LOCK_ERROR * 0.9:
        log(f"the odd half's first error {odd[0] * 1e12:+.2f} ps is under {LOCK_ERROR * 1e12:.0f} ps: "
            "the decks did not start as planned")
        right = False
    if not right:
        log("the first cycles show a wrong count, a wrong start, a correction of the wrong sign or "
            "one apart from the model's")
    return {"first_error_ps": round(float(odd[0]) * 1e12, 2),
            "first_error_plus_ps": round(float(plus["err"][0]) * 1e12, 2),
            "first_error_minus_ps": round(float(minus["err"][0]) * 1e12, 2),
            "first_count_min": min(counts), "first_count_max": max(counts),
            "first_correction_pct": round(correction, 2),
            "first_model_correction_pct": round(model_correction, 2),
            "first_model_agreement_pct": round(agreement, 2),
            "first_cycles_right": int(right),
            "start_ring_offset_ps": round(float(offset[-1]) * 1e12, 2),
            "start_ring_ppm": round(ppm, 1)}


def loop_figures(start, view, log):
    """The loop bench's figures from part (a), the start deck, and part (b),
    the settling and step deck on the view: each deck's own counts under its
    name, lock_ns and the step figures from (b), power and the first cycles
    from (a). lock_ns stands only when (a)'s first cycles are right."""
    figs = {k.replace("sim_", "start_deck_"): v for k, v in start.items()}
    for k, v in view.items():
        figs[k.replace("sim_", "view_deck_") if k.startswith("sim_") else k] = v
    if "lock_ns" in figs and start.get("first_cycles_right") != 1:
        del figs["lock_ns"]
        log("no lock figure: the transistor pll's first cycles (part a) show a wrong count, a wrong "
            "start, a correction of the wrong sign or one apart from the model's")
    return figs


def measure_run(w, d, vdd, params, work, log, power=True):
    """The step deck's figures: lock from the wake, the settled phase error, the
    power before the phase step (power=False: a deck without the ring's
    supply current) and both step comparisons with the model."""
    work = Path(work)
    t = w["time"]
    k0 = K_WAKE + 1
    ref, fb, err = edges_and_errors(w, d, vdd, k0, log)

    v_wake = [float(sample(t, w[x], d["t_close"])[0]) for x in ("vint", "vprop")]
    log(f"at the wake: vint {v_wake[0]:.4f} V, vprop {v_wake[1]:.4f} V (vpb nominally "
        f"{vdd / 2:.4f} V)")

    np.savetxt(work / "phase_error.csv", np.column_stack([ref[k0:], err[k0:]]),
               delimiter=",", header="t_ref_s,phase_error_s", comments="")

    figs = {}
    t_close = d["t_close"]
    try:
        t_lock, settled = measure.lock_time(ref[k0:K_PHASE], err[k0:K_PHASE], t_close,
                                            drift=SETTLED_CREEP)
        figs["lock_ns"] = round(float(t_lock) * 1e9, 1)
        log(f"lock {t_lock * 1e9:.1f} ns after the wake, settled phase error {settled * 1e12:.2f} ps")
    except measure.NotLocked as e:
        # no lock_ns and no step figure: both steps are measured from a settled state
        settled = float(np.mean(err[K_PHASE - 16:K_PHASE]))
        log(f"no lock before the phase step: {e}")
    if not np.isfinite(settled):
        raise measure.MeasureError("no phase error in the 16 cycles before the phase step")
    figs["settled_phase_ps"] = round(settled * 1e12, 2)

    if power:
        figs["power_mw"] = locked_power(w, vdd, ref[K_PHASE - 1], log, "before the phase step, the")
    if "lock_ns" not in figs:
        log("the steps are not compared: the loop had not settled before the phase step")
        return figs

    # state half a period before the last edge ahead of each step
    before = {}
    for name, k in (("phase", K_PHASE), ("freq", K_FREQ)):
        t0 = ref[k - 1] - T_REF / 2
        vint, vprop = (float(sample(t, w[x], t0)[0]) for x in ("vint", "vprop"))
        before[name] = dict(k=k, t0=t0, vint=vint, vprop=vprop, e0=float(err[k - 1]))
        log(f"before the {name} step: vint {vint:.4f} V, vprop {vprop:.4f} V, "
            f"phase error {err[k - 1] * 1e12:.2f} ps")
    if params is None:
        log("no loop model given: the step comparison is not made")
        return figs

    # the model settled on the pre-step reference, from the transistors' state
    b = before["phase"]
    e_m, vint_m, vprop_m = model_settled(params, b["vint"], b["vprop"], b["e0"], b["t0"],
                                         float(ref[b["k"] - 1]))
    log(f"settled: transistors {settled * 1e12:.2f} ps at vint {b['vint']:.4f} V; "
        f"model {e_m * 1e12:.2f} ps at vint {vint_m:.4f} V")

    # each step: both as deviations from their own settled state
    for name, label in (("phase", "phase_step_err_pct"), ("freq", "freq_step_err_pct")):
        s = before[name]
        k = s["k"]
        edges = ref[k - 1:k + STEP_CYCLES]
        e_model = model_response(params, vint_m + s["vint"] - b["vint"],
                                 vprop_m + s["vprop"] - b["vprop"],
                                 e_m + s["e0"] - settled, s["t0"], edges)
        phi_t = step_window(err, k, origin=settled)
        phi_m = e_model[1:] - e_m
        pct = step_error_pct(phi_t, phi_m)
        figs[label] = round(pct, 2)
        np.savetxt(work / f"{name}_step.csv",
                   np.column_stack([np.arange(1, STEP_CYCLES + 1), ref[k:k + STEP_CYCLES],
                                    phi_t, phi_m]),
                   delimiter=",", header="cycle,t_ref_s,phi_transistor_s,phi_model_s",
                   comments="")
        # literal start, for diagnosis only: the model in the transistors'
        # absolute state, both less their value at the last edge before the step
        e_lit = model_response(params, s["vint"], s["vprop"], s["e0"], s["t0"], edges)
        lit = step_error_pct(err[k:k + STEP_CYCLES] - s["e0"], e_lit[1:] - e_lit[0])
        log(f"{name} step: {pct:.2f} % (deviations from settled), {lit:.2f} % from the "
            f"absolute state; peak transistor {np.max(np.abs(phi_t)) * 1e12:.1f} ps, "
            f"model {np.max(np.abs(phi_m)) * 1e12:.1f} ps")
    return figs
