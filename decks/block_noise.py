"""Device noise of the pumps, the bias, the loop filter and the PFD at one corner, from .noise."""

from __future__ import annotations

import math
import re

import numpy as np

from decks import common
from decks.common import BlockError, bits, level, preamble, run_deck
from model import loopplan, measure
from model.noise_blocks import (FIT_STOP, HOLD_FLOOR_STOP, SpectrumError, band_variance,
                                filter_reference, fit_white_flicker, interpolated, peak_over_floor,
                                timing_psd, worst_peak)

F_START = 10e3
F_STOP = 1e9
PER_DECADE = 40            # resolves cp_int's hold-loop peak (Q near 9 at tt)
EDGE_PER_DECADE = 5
EDGE_F_START = 100e3        # PFD nodes: from the row's lower bound ...
EDGE_F_STOP = 10e12         # ... to well past the node's own pole
FILTER_TOLERANCE = 0.05
SUM_TOLERANCE = 0.25        # vprop in lock against vpb + R_p: more means a wiring error
SWEEP_STEP = 1e-3           # V, DC sweeps for trip points
EDGE_STEP = 0.5e-12         # transient step for the slews
SHUNT = 1e10                # 10 GOhm on every node, as the pump deck: the operating points of
                            # the pumps and of the filter's open switches fail without it


# SPECTRA

def two_columns(path, expected):
    """A wrdata file of two columns and 3 rows or more, as an array."""
    try:
        a = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise BlockError(f"{path}: {err}") from None
    if a.shape[1] != 2 or a.shape[0] < 3:
        raise BlockError(f"{path}: {a.shape}, expected {expected}")
    return a


def read_spectrum(path, f_start=F_START, f_stop=F_STOP):
    """(f, S) from a wrdata file of onoise_spectrum (V/sqrt(Hz)), S in V^2/Hz.
    The grid must run from f_start to f_stop. A non-finite or negative value
    raises, as does an all-zero spectrum: .noise through fully-on switches
    can give them, and none may be dropped."""
    a = two_columns(path, "3 or more rows of frequency and density")
    f, d = a[:, 0], a[:, 1]
    if not (np.all(np.isfinite(a)) and np.all(np.diff(f) > 0)):
        raise BlockError(f"{path}: non-finite values or frequencies that do not rise")
    if not (math.isclose(f[0], f_start, rel_tol=1e-3) and math.isclose(f[-1], f_stop, rel_tol=1e-3)):
        raise BlockError(f"{path}: runs {f[0]:.4g} to {f[-1]:.4g} Hz, expected {f_start:.4g} to {f_stop:.4g}")
    if np.any(d < 0) or not np.any(d > 0):
        raise BlockError(f"{path}: negative or all-zero noise density")
    return f, d ** 2


# EDGES

def trip_point(v_in, v_out):
    """The input at which an inverting stage's output equals its input."""
    v_in = np.asarray(v_in, float)
    d = np.asarray(v_out, float) - v_in
    if v_in.size < 2 or d.shape != v_in.shape or not np.all(np.isfinite(d)) or np.any(np.diff(v_in) <= 0):
        raise BlockError("trip point: needs a rising sweep with finite values")
    idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    if idx.size != 1 or np.any((d[:-1] < 0) & (d[1:] >= 0)):
        raise BlockError(f"trip point: the output crosses the input {idx.size} times going down "
                         f"(an inverting stage crosses it once)")
    k = idx[0]
    return float(v_in[k] + (v_in[k + 1] - v_in[k]) * d[k] / (d[k] - d[k + 1]))


def edge_slew(t, v, at, edge):
    """Mean |dv/dt| of the `edge` ('rise' or 'fall') crossings of `at`, from
    the two samples either side of each."""
    try:
        times = measure.crossings(t, v, at, edge)
    except measure.MeasureError as err:
        raise BlockError(f"slew: {err}") from None
    if times.size == 0:
        raise BlockError(f"slew: no {edge} edge through {at:.4f} V")
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    k = np.clip(np.searchsorted(t, times), 1, t.size - 1)
    slopes = np.abs((v[k] - v[k - 1]) / (t[k] - t[k - 1]))
    return float(np.mean(slopes))


# DECKS

def noise_commands(runs, f_start=F_START, f_stop=F_STOP, per_decade=PER_DECADE):
    """A noise analysis for each (tag, node) and its spectrum written to
    tag.dat. Each analysis leaves its totals current and its spectra in the
    plot before; the deck echoes that plot's name for check_plot_names."""
    lines = []
    for tag, node in runs:
        lines += [f"noise v({node}) vdd dec {per_decade} {f_start:.4g} {f_stop:.4g}",
                  "setplot previous", f'echo "noise-plot {tag} $curplotname"',
                  f"wrdata {tag}.dat onoise_spectrum"]
    return lines


def check_plot_names(text, tags):
    """Every spectrum was written from a plot of spectral densities."""
    names = dict(re.findall(r"^noise-plot\s+(\S+)\s+(.*?)\s*$", text, re.M))
    wrong = [t for t in tags if names.get(t) != "Noise Spectral Density Curves"]
    if wrong:
        raise BlockError(f"noise deck: no spectrum plot for {wrong} ({names})")


def with_ac_supply(lines):
    """The supply as the analyses' input source (it needs an AC value); only
    the output spectra are read."""
    out = [ln + " ac 1" if ln.startswith("Vdd ") else ln for ln in lines]
    if out == lines:
        raise BlockError("no supply line in the deck's preamble")
    return out


def static_deck(ctx, code, vint, vpb):
    """Three separate circuits in one deck.
    Pumps: bias, cp_int and cp_prop with up and dn on, outputs held (cp_int
    at vint, cp_prop at vpb); the held sources' currents and the reference
    currents drive sense nodes through unit CCVSs, which are noiseless. The
    held sources' currents are also the operating points' pump currents:
    with dn alone on, the dn current; with both on, up minus dn.
    Bias: bias, both pumps off and the loop filter as in lock, vint held.
    Filter: the loop filter alone with vpb and vint held."""
    vdd = ctx.vdd
    vl, vm, vh = loopplan.levels(vdd)
    lines = with_ac_supply(preamble(ctx, "model bench: pump, bias and loop filter noise"))
    logic = [("bias_en", 1), ("cen", 1), ("up", 1), ("upb", 0), ("dn", 1), ("dnb", 0),
             ("qup", 0), ("qupb", 1), ("qdn", 0), ("qdnb", 1), ("iso", 0), ("frc1", 0), ("frc0", 0)]
    logic += list(zip(("trim2", "trim1", "trim0"), bits(code, 3)))
    for name, bit in logic:
        lines += level(name, bit, vdd)
    hold_p = f"{vpb:.6g}" if vpb is not None else f"{vdd / 2:.6g}"
    lines += [
        "* PUMPS",
        "Xb bias_en vl vm vh vpb ib_int ib_prop vdd 0 bias",
        "Vsense_int ib_int ib_int_p 0",
        "Vsense_prop ib_prop ib_prop_p 0",
        "Xi up upb dn dnb cen trim2 trim1 trim0 oi oi hold ib_int_p vdd 0 cp_int",
        "Xp up upb dn dnb cen trim2 trim1 trim0 op ib_prop_p vdd 0 cp_prop",
        f"Vhold_i oi 0 {vint:.6g}",
        f"Vhold_p op 0 {hold_p}",
        "Hn_int n_int 0 Vhold_i 1",
        "Hn_prop n_prop 0 Vhold_p 1",
        "Hn_ib_int n_ib_int 0 Vsense_int 1",
        "Hn_ib_prop n_ib_prop 0 Vsense_prop 1",
        "* BIAS AS IN LOCK",
        "Xb2 bias_en vl2 vm2 vh2 vpb2 ibi2 ibp2 vdd 0 bias",
        "Xi2 qup qupb qdn qdnb cen trim2 trim1 trim0 icp2 vint2 hold2 ibi2 vdd 0 cp_int",
        "Xp2 qup qupb qdn qdnb cen trim2 trim1 trim0 vprop2 ibp2 vdd 0 cp_prop",
        "Xl2 icp2 vint2 hold2 vprop2 vl2 vm2 vh2 vpb2 iso frc1 frc0 vdd 0 loop_filter",
        f"Vhold_v vint2 0 {vint:.6g}",
        "* FILTER ALONE",
        "Xl3 vint3 vint3 vint3 vprop3 vl3 vm3 vh3 vpb3 iso frc1 frc0 vdd 0 loop_filter",
        f"Vhold_f vint3 0 {vint:.6g}",
        f"Vpb_f vpb3 0 {hold_p}",
        f"Vl_f vl3 0 {vl:.6g}", f"Vm_f vm3 0 {vm:.6g}", f"Vh_f vh3 0 {vh:.6g}",
        f".option rshunt={SHUNT:g}",
        ".control", "set num_threads=1", "op",
        "let vpb_v = v(vpb)",
    ]
    if vpb is None:
        lines += ["alter vhold_p dc = $&vpb_v", "alter vpb_f dc = $&vpb_v"]
    probes = ("let ibi = i(vsense_int)", "let ibp = i(vsense_prop)",
              "let ii_net = i(vhold_i)", "let ip_net = i(vhold_p)", "let vpb_v = v(vpb)", "let vpb2_v = v(vpb2)",
              "let vprop2_v = v(vprop2)")

    def state(tag, up, dn):
        out = [f"alter v{name}_n dc = {vdd * (1 - bit):.6g}"
               for name, bit in (("up", up), ("upb", 1 - up), ("dn", dn), ("dnb", 1 - dn))]
        return out + ["op", *probes,
                      f'echo "noise-op {tag} $&vpb_v $&vpb2_v $&vprop2_v $&ibi $&ibp $&ii_net $&ip_net"']
    lines += state("dn", 0, 1) + state("on", 1, 1)
    on = [("int_on", "n_int"), ("prop_on", "n_prop"), ("ib_int", "n_ib_int"), ("ib_prop", "n_ib_prop"),
          ("vpb", "vpb2"), ("vprop", "vprop2"), ("filter", "vprop3")]
    lines += noise_commands(on)
    lines += state("off", 0, 0)
    lines += noise_commands([("int_off", "n_int"), ("prop_off", "n_prop")])
    lines += ['echo "hokku-run-complete"', ".endc", ".end"]
    return lines


STATIC_TAGS = ("int_on", "prop_on", "ib_int", "ib_prop", "vpb", "vprop", "filter", "int_off", "prop_off")
OP_NAMES = ("vpb", "vpb_lock", "vprop_lock", "ib_int", "ib_prop", "int_net", "prop_net")
OP_STATES = ("dn", "on", "off")


def parse_static_log(text):
    """{'dn': {...}, 'on': {...}, 'off': {...}} of the deck's operating points
    (dn alone on, both on, both off); each state once, every value finite.
    The on state gains the pumps' up and dn currents: dn is the current the
    held source gives with dn alone on, up is the both-on net current plus dn."""
    found = common.tagged_lines(text, "noise-op", "noise deck", len(OP_NAMES))
    missing = set(OP_STATES) - set(found)
    if missing:
        raise BlockError(f"noise deck: no operating point for {sorted(missing)}")
    ops = {state: dict(zip(OP_NAMES, found[state])) for state in OP_STATES}
    on, dn = ops["on"], ops["dn"]
    for pump in ("int", "prop"):
        on[f"{pump}_dn"] = -dn[f"{pump}_net"]
        on[f"{pump}_up"] = on[f"{pump}_net"] + on[f"{pump}_dn"]
    return ops


HOLD_LEVELS = ("vl", "vh")


def hold_deck(ctx, code):
    """cp_int's output noise with up and dn on, its output held at vl and at
    vh (R21: the hold loop's peak at the window's ends): for each level a
    bias and a cp_int of their own, the held source's current read through a
    unit CCVS, which is noiseless."""
    vdd = ctx.vdd
    at = dict(zip(("vl", "vm", "vh"), loopplan.levels(vdd)))
    lines = with_ac_supply(preamble(ctx, "model bench: cp_int's hold loop in its output noise"))
    for name, bit in [("bias_en", 1), ("cen", 1), ("up", 1), ("upb", 0), ("dn", 1), ("dnb", 0)] + \
            list(zip(("trim2", "trim1", "trim0"), bits(code, 3))):
        lines += level(name, bit, vdd)
    for lv in HOLD_LEVELS:
        lines += [f"Xb_{lv} bias_en vl_{lv} vm_{lv} vh_{lv} vpb_{lv} ibi_{lv} ibp_{lv} vdd 0 bias",
                  f"Xi_{lv} up upb dn dnb cen trim2 trim1 trim0 o_{lv} o_{lv} hold_{lv} ibi_{lv} vdd 0 cp_int",
                  f"Vhold_{lv} o_{lv} 0 {at[lv]:.6g}",
                  f"Hn_{lv} n_{lv} 0 Vhold_{lv} 1"]
    lines += [f".option rshunt={SHUNT:g}", ".control", "set num_threads=1", "op"]
    lines += noise_commands([(f"hold_{lv}", f"n_{lv}") for lv in HOLD_LEVELS])
    lines += ['echo "hokku-run-complete"', ".endc", ".end"]
    return lines, at


def hold_peaks(ctx, code):
    """{level: (dB, Hz)}: how far cp_int's output noise, up and dn on, rises
    above its white and flicker floor (model/noise_blocks.peak_over_floor)
    at vl and at vh."""
    lines, at = hold_deck(ctx, code)
    folder, text = run_deck(ctx, "noise_hold", lines, 0, 1, group="noise",
                            expect=[f"hold_{lv}.dat" for lv in HOLD_LEVELS])
    check_plot_names(text, [f"hold_{lv}" for lv in HOLD_LEVELS])
    out = {}
    for lv in HOLD_LEVELS:
        f, s = read_spectrum(folder / f"hold_{lv}.dat")
        try:
            out[lv] = peak_over_floor(f, s)
        except SpectrumError as err:
            raise BlockError(f"cp_int hold loop at {lv}: {err}") from None
        ctx.log(f"noise cp_int hold loop at {lv} ({at[lv]:.4f} V), code {code}: the output noise peaks "
                f"{out[lv][0]:+.2f} dB over its floor at {out[lv][1] / 1e6:.2f} MHz")
    lv, db, f_pk = worst_peak(out)
    ctx.log(f"noise cp_int hold loop: worst {db:+.2f} dB at {lv} ({f_pk / 1e6:.2f} MHz)")
    return out


RAILS = ("vdd", "vss")


def stage_subckt(netlist_text, cell, output, name):
    """One static stage of `cell` as `.subckt name`: the devices whose channels
    reach `output` through nodes other than the rails, the devices whose
    gates it drives in the cell, and the wire loads of their nodes. Returns
    the lines and the ports: the stage's inputs, output, the loads' outputs,
    vdd, vss."""
    body = common.subckt_body(netlist_text, cell)
    devices = [ln.split() for ln in body if ln[0].upper() == "N"]
    caps = [ln.split() for ln in body if ln[0].upper() == "C"]
    group, channel, todo = [], {output}, [output]
    while todo:
        node = todo.pop()
        for f in devices:
            if f not in group and node in (f[1], f[3]):
                group.append(f)
                for m in (f[1], f[3]):
                    if m not in RAILS and m not in channel:
                        channel.add(m)
                        todo.append(m)
    loads = [f for f in devices if f[2] == output and f not in group]
    kinds = sorted({f[5].split("_")[0].lower() for f in group})
    if kinds != ["nmos", "pmos"]:
        raise BlockError(f"{cell}: {output} is not driven by a static gate")
    inputs = sorted({f[2] for f in group} - channel - set(RAILS))
    far = sorted({n for f in loads for n in (f[1], f[3])} - channel - set(RAILS))
    if not inputs:
        raise BlockError(f"{cell}: the stage driving {output} has no input")
    nodes = channel | set(inputs) | set(far)
    wires = [f for f in caps if f[2] == "vss" and f[1] in nodes]
    ports = inputs + [output] + far + list(RAILS)
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [" ".join(f) for f in group + loads + wires]
    lines.append(f".ends {name}")
    return lines, ports


def instance(name, subckt, ports, nodes):
    """An instance line; ports not named in `nodes` get a node of their own."""
    return f"{name} {' '.join(nodes.get(p, f'{name.lower()}_{p}') for p in ports)} {subckt}"


def pfd_circuits(ctx, ref, fb, c1n):
    """The PFD's two input stages and the divider's last gate, taken from the
    corner's netlist, each input from an ideal DC source; the last gate drives
    a copy of the fb stage. The stages stand alone because ngspice finds no
    operating point for a whole PFD with a clock at mid-rail (its flops and
    reset loop)."""
    text = ctx.netlist.read_text()
    ref_lines, ref_ports = stage_subckt(text, "pfd", "ckrb", "noise_ref_stage")
    fb_lines, fb_ports = stage_subckt(text, "pfd", "ckfb", "noise_fb_stage")
    gate_lines, gate_ports = stage_subckt(text, "counters", "fdiv", "noise_last_gate")
    if set(ref_ports) != {"ref", "en", "ckrb", "ckr", *RAILS} or set(fb_ports) != {"fb", "en", "ckfb", "ckf", *RAILS} \
            or gate_ports[0] != "c1n" or "fdiv" not in gate_ports:
        raise BlockError(f"PFD input stages or the last gate changed: {ref_ports}, {fb_ports}, {gate_ports}")
    rails = {"vdd": "vdd", "vss": "0"}
    lines = ref_lines + fb_lines + gate_lines + level("pfd_en", 1, ctx.vdd)
    lines += [
        f"Vref_a ref_a 0 {ref:.6g}", f"Vfb_a fb_a 0 {fb:.6g}", f"Vc1n_b c1n_b 0 {c1n:.6g}",
        instance("Xr_a", "noise_ref_stage", ref_ports, {"ref": "ref_a", "en": "pfd_en", "ckrb": "ckrb_a", **rails}),
        instance("Xf_a", "noise_fb_stage", fb_ports, {"fb": "fb_a", "en": "pfd_en", "ckfb": "ckfb_a", **rails}),
        instance("Xg_b", "noise_last_gate", gate_ports, {"c1n": "c1n_b", "fdiv": "fdiv_b", **rails}),
        "Cw_fdiv_b fdiv_b 0 {0.15f*wire_scale} $ the pll level's net",
        instance("Xf_b", "noise_fb_stage", fb_ports, {"fb": "fdiv_b", "en": "pfd_en", **rails}),
    ]
    return lines, gate_ports


def pfd_sweep_deck(ctx):
    """Trip points by DC sweeps of the lone stages, and the slews at real
    edges: ref through the bench's clock buffer into a whole PFD, and the
    last gate driven by one into the fb input of the same PFD."""
    vdd = ctx.vdd
    t0 = 0.5e-9
    span = t0 + common.T_REF
    lines = preamble(ctx, "model bench: PFD input trip points and slews")
    circuit, gate_ports = pfd_circuits(ctx, 0.0, 0.0, 0.0)
    lines += circuit
    lines += [
        common.smooth_clock("ref_src", t0, common.T_REF, vdd),
        common.smooth_clock("c1n_src", t0 + 0.25 * common.T_REF, common.T_REF, vdd),
        "Xrefb ref_src ref_c vdd 0 bench_clock", "Xc1nb c1n_src c1n_c vdd 0 bench_clock",
        instance("Xg_c", "noise_last_gate", gate_ports, {"c1n": "c1n_c", "fdiv": "fdiv_c", "vdd": "vdd", "vss": "0"}),
        "Cw_fdiv_c fdiv_c 0 {0.15f*wire_scale} $ the pll level's net",
        "Xc ref_c fdiv_c pfd_en up_c upb_c dn_c dnb_c vdd 0 pfd",
        f".option rshunt={SHUNT:g}",
        ".options method=trap",
        ".control", "set num_threads=1",
        f"dc vref_a 0 {vdd:.6g} {SWEEP_STEP:g}", "wrdata sweep_ref.dat v(ckrb_a)",
        f"dc vfb_a 0 {vdd:.6g} {SWEEP_STEP:g}", "wrdata sweep_fb.dat v(ckfb_a)",
        f"dc vc1n_b 0 {vdd:.6g} {SWEEP_STEP:g}", "wrdata sweep_gate.dat v(fdiv_b)",
        f"tran {EDGE_STEP:.3e} {span:.6e} 0 {EDGE_STEP:.3e}", "wrdata edges.dat v(xc.ckrb) v(xc.ckfb) v(fdiv_c)",
        'echo "hokku-run-complete"', ".endc", ".end"]
    return lines, span


def pfd_noise_deck(ctx, trips):
    lines = with_ac_supply(preamble(ctx, "model bench: PFD input stage noise at the trip points"))
    lines += pfd_circuits(ctx, trips["ref"], trips["fb"], trips["gate"])[0]
    lines += [f".option rshunt={SHUNT:g}", ".control", "set num_threads=1", "op"]
    lines += noise_commands([(f"edge_{k}", node) for k, node in PFD_NODES.items()],
                            EDGE_F_START, EDGE_F_STOP, EDGE_PER_DECADE)
    lines += ['echo "hokku-run-complete"', ".endc", ".end"]
    return lines


PFD_NODES = {"ref": "ckrb_a", "fb": "ckfb_a", "gate": "fdiv_b"}
PFD_EDGES = {"ref": ("ckrb", "fall"), "fb": ("ckfb", "fall"), "gate": ("fdiv", "rise")}


def read_sweep(path):
    """(input, output) columns of a wrdata DC sweep."""
    a = two_columns(path, "a sweep of input and output")
    return a[:, 0], a[:, 1]


# BLOCK NOISE

def envelope(spectrum, what, log):
    f, s = spectrum
    a, b, over = fit_white_flicker(f, s)
    corner = f"{b / a:.3g} Hz" if a > 0 else "none"
    k = int(np.argmax(np.where(f <= FIT_STOP, s, 0)))
    log(f"noise {what}: white {a:.4g}, flicker {b:.4g} (corner {corner}), at most {over:.2f} x the "
        f"spectrum up to {FIT_STOP:.3g} Hz; largest {s[k]:.3g} at {f[k]:.3g} Hz, {s[k] / np.median(s):.1f} x "
        f"the median")
    return a, b


def block_noise(ctx, code, vint, vpb):
    """Noise of every block but the ring at the corner (one-sided, SI units).
    Each pair is (A, B) of S(f) = A + B/f, an envelope of the simulated
    spectrum up to FIT_STOP.

    cp_int, cp_prop: current into the held output with up and dn on (A^2/Hz);
    cp_int_off, cp_prop_off: the same with both off. bias_vpb: voltage at vpb
    with its lock load (V^2/Hz). ib_int, ib_prop: the reference currents'
    noise over their value squared (1/Hz). filter: R_p's noise at vprop
    below its pole filter_pole (V^2/Hz). pfd: white timing noise of the PFD's
    input stages and the divider's last gate (s^2/Hz), pfd_sigma its rms per
    reference edge. op: the operating points; spectra: (f, S) of each run;
    psd: the simulated spectra of the fitted figures as functions of f,
    where an envelope is far above a spectrum's bulk (a resonance).
    vpb None holds the pump at the bias's own vpb."""
    log = ctx.log
    folder, text = run_deck(ctx, "noise_blocks", static_deck(ctx, code, vint, vpb), 0, 1, group="noise")
    ops = parse_static_log(text)
    check_plot_names(text, STATIC_TAGS)
    on = ops["on"]
    held = on["vpb"] if vpb is None else vpb
    log(f"noise op: code {code}, vint {vint:.4f} V, vpb {on['vpb']:.4f} V (bias), pump held at {held:.4f} V; "
        f"integral {on['int_up'] * 1e6:.3f}/{on['int_dn'] * 1e6:.3f} uA, proportional "
        f"{on['prop_up'] * 1e6:.3f}/{on['prop_dn'] * 1e6:.3f} uA, ib_int {on['ib_int'] * 1e6:.3f} uA, "
        f"ib_prop {on['ib_prop'] * 1e6:.3f} uA")
    for k in ("ib_int", "ib_prop", "int_up", "int_dn", "prop_up", "prop_dn"):
        if not on[k] > 0:
            raise BlockError(f"noise op: {k} is {on[k]:.4g} A with up and dn on")
    spectra = {tag: read_spectrum(folder / f"{tag}.dat") for tag in STATIC_TAGS}

    out = {"op": ops, "spectra": spectra}
    for key, tag, what in (("cp_int", "int_on", "cp_int on (A^2/Hz)"),
                           ("cp_prop", "prop_on", "cp_prop on (A^2/Hz)"),
                           ("cp_int_off", "int_off", "cp_int off (A^2/Hz)"),
                           ("cp_prop_off", "prop_off", "cp_prop off (A^2/Hz)"),
                           ("bias_vpb", "vpb", "bias vpb (V^2/Hz)")):
        out[key] = envelope(spectra[tag], what, log)
    for k in ("ib_int", "ib_prop"):
        f, s = spectra[k]
        spectra[k + "_relative"] = (f, s / on[k] ** 2)
        out[k] = envelope(spectra[k + "_relative"], f"{k} relative (1/Hz)", log)
    out["psd"] = {key: interpolated(*spectra[tag]) for key, tag in
                  (("cp_int", "int_on"), ("cp_prop", "prop_on"), ("cp_int_off", "int_off"),
                   ("cp_prop_off", "prop_off"), ("bias_vpb", "vpb"), ("ib_int", "ib_int_relative"),
                   ("ib_prop", "ib_prop_relative"), ("filter", "filter"))}

    values = common.design_values(ctx.netlist.read_text())
    r_p, c_p = values["r_p"] * ctx.r_spread, values["c_p"] * ctx.c_spread
    f, s = spectra["filter"]
    miss = float(np.max(np.abs(s / filter_reference(f, r_p, c_p, ctx.temp) - 1)))
    log(f"noise filter: {s[0]:.4g} V^2/Hz at {f[0]:.3g} Hz, within {100 * miss:.2f} % of "
        f"4kTR_p/(1+(wR_pC_p)^2) with R_p {r_p:.4g} Ohm, C_p {c_p:.4g} F")
    if miss > FILTER_TOLERANCE:
        raise BlockError(f"noise filter: R_p's noise at vprop is {100 * miss:.1f} % from 4kTR/(1+(wRC)^2)")
    out["filter"] = (float(s[0]), 0.0)
    out["filter_pole"] = 1 / (2 * math.pi * r_p * c_p)

    band = f <= FIT_STOP * (1 + 1e-9)
    parts = spectra["vpb"][1] + spectra["filter"][1]
    sum_miss = float(np.max(np.abs(spectra["vprop"][1][band] / parts[band] - 1)))
    log(f"noise vprop in lock: within {100 * sum_miss:.1f} % of vpb's and R_p's noise up to {FIT_STOP:.3g} Hz")
    if sum_miss > SUM_TOLERANCE:
        raise BlockError(f"noise vprop: {100 * sum_miss:.0f} % from the sum of vpb's and R_p's noise")

    out["hold_peak"] = hold_peaks(ctx, code)
    out.update(pfd_noise(ctx))
    return out


def pfd_noise(ctx):
    log = ctx.log
    lines, span = pfd_sweep_deck(ctx)
    folder, _ = run_deck(ctx, "noise_pfd_sweep", lines, span, EDGE_STEP, group="noise",
                         expect=["sweep_ref.dat", "sweep_fb.dat", "sweep_gate.dat", "edges.dat"])
    trips = {k: trip_point(*read_sweep(folder / f"sweep_{k}.dat")) for k in PFD_NODES}
    waves = common.read_waves(folder / "edges.dat", ["ckrb", "ckfb", "fdiv"])
    slews = {k: edge_slew(waves["time"], waves[node], trips[k], edge)
             for k, (node, edge) in PFD_EDGES.items()}

    folder, text = run_deck(ctx, "noise_pfd", pfd_noise_deck(ctx, trips), 0, 1, group="noise",
                            expect=[f"edge_{k}.dat" for k in PFD_NODES])
    check_plot_names(text, [f"edge_{k}" for k in PFD_NODES])
    parts = {}
    for k in PFD_NODES:
        f, s = read_spectrum(folder / f"edge_{k}.dat", EDGE_F_START, EDGE_F_STOP)
        sigma_v = math.sqrt(band_variance(f, s))
        parts[k] = sigma_v / slews[k]
        log(f"noise pfd {k}: trip {trips[k]:.4f} V, {1e3 * sigma_v:.3f} mV rms over the node's band, "
            f"slew {slews[k] * 1e-9:.2f} V/ns, {parts[k] * 1e15:.1f} fs rms")
    sigma = math.sqrt(sum(v ** 2 for v in parts.values()))
    return {"pfd": timing_psd(sigma, common.T_REF), "pfd_sigma": sigma, "pfd_parts": parts}
