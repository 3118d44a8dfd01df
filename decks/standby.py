"""The stopped pll's supply power, block by block."""

import math
import re
from pathlib import Path

from decks import guard, spice
from decks.loopdeck import LEVEL_FINS, REF_BUFFER, T_REF, T_SRC_EDGE, _inverter, pll_ports
from decks.ringsim import RingSimError, standby_power

ROOT = Path(__file__).resolve().parent.parent

# The blocks are read from pll.sp's own instances, so a block added there is
# measured here too; each takes the datasheet's name.
BLOCK_NAMES = {"xbias": "bias", "xpfd": "pfd", "xcpi": "cp_int", "xcpp": "cp_prop",
               "xlf": "loop_filter", "xout": "ring and lines", "xdiv": "divider"}
ALWAYS_ON = ("xbias",)       # stays on in standby (architecture, STANDBY)

# Two held states, each its own copy of the pll on its own supplies: band 0
# with vint at the window's foot and trim 0, band 31 with vint near the top
# and trim 7 (every cp_prop segment selected), as the ring's standby reads
# band 0 and band 31.
CASES = ((0, 0, 0.20), (31, 7, None))     # (band, trim, vint; None: vdd - 0.20 V)
N_WORD = {"nc3": 0, "a1": 1, "a0": 0}     # N = 8
STEP = 10e-12            # largest step: the reference's 20 ps edges in two steps
PERIODS = 8              # reference periods simulated from the operating point
WINDOW = 2 * T_REF       # mean over whole reference periods: the last two, checked
                         # against the two before (ringsim.standby_power)
POINT_S = 0.02           # ngspice CPU seconds a time point for two stopped plls
                         # (tt: about 0.008); the guard allows a wide multiple
FIXED_S = 60.0           # the operating point
RSHUNT = 1e10            # ohms on every node (the deck's .options)


class StandbyError(spice.SimError):
    pass


def split_pll(pll_text):
    """`.subckt pll_split`: pll.sp's `.subckt pll` with each instance on its own
    supply port vdd_<instance>, in place of the one vdd. Returns (text, ports,
    {instance: supply port}). A line other than an instance that touches vdd
    is refused: its current would be nobody's."""
    m = re.search(r"^\.subckt\s+pll\s+(.*?)^\.ends\s+pll\b", pll_text, re.M | re.S | re.I)
    if not m:
        raise StandbyError("pll.sp: no .subckt pll ... .ends pll")
    lines = m.group(1).replace("\n+", " ").splitlines()
    ports = lines[0].split()
    if "vdd" not in ports:
        raise StandbyError("pll.sp: .subckt pll has no vdd port")
    body, supplies = [], {}
    for raw in lines[1:]:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        name = tok[0].lower()
        if name.startswith("x"):
            if "vdd" in tok[1:-1]:
                supplies[name] = f"vdd_{name[1:]}"
                tok = [tok[0]] + [supplies[name] if t == "vdd" else t for t in tok[1:-1]] + [tok[-1]]
        elif "vdd" in tok[1:]:
            raise StandbyError(f"pll.sp: {tok[0]} touches vdd outside an instance")
        body.append(" ".join(tok))
    unknown = [x for x in supplies if x not in BLOCK_NAMES]
    if unknown:
        raise StandbyError(f"pll.sp: instances with no datasheet name: {unknown}")
    new_ports = [p for p in ports if p != "vdd"] + [supplies[x] for x in supplies]
    text = "\n".join([".subckt pll_split " + " ".join(new_ports)] + body + [".ends pll_split"])
    return text, new_ports, supplies


def levels(band, trim):
    """The pll's logic inputs in STANDBY: (port, bit)."""
    if not 0 <= band <= 31 or not 0 <= trim <= 7:
        raise StandbyError(f"band {band} or trim {trim} out of range")
    lv = {f"b{i}": (band >> i) & 1 for i in range(5)}
    lv.update({f"trim{i}": (trim >> i) & 1 for i in range(3)})
    lv.update(N_WORD)
    lv.update(bias_en=1, ring_en=0, run=0, pfd_en=0, cpi_en=0, cpp_en=0, iso=1, frc1=0, frc0=0)
    return lv


def write_deck(path, header, netlist, vdd, pll_sp=ROOT / "analog" / "pll.sp",
               divider_sp=ROOT / "analog" / "divider.sp", corner="?"):
    """The standby deck; returns [(case, {instance: supply node})]."""
    split, ports, supplies = split_pll(Path(pll_sp).read_text())
    known = set(levels(0, 0)) | {"ref", "fdiv", "vss"} | {f"ph{i}" for i in range(8)} | set(supplies.values())
    if set(pll_ports(pll_sp)) - {"vdd"} - known:
        raise StandbyError(f"pll ports with no driver in the standby deck: "
                           f"{sorted(set(pll_ports(pll_sp)) - {'vdd'} - known)}")
    cases = [(b, c, vdd - 0.20 if v is None else float(v)) for b, c, v in CASES]
    L = [f"* hokku-clock standby deck: the stopped pll at {corner}, each block on its own supply "
         "(decks/standby.py)"] + [f".include {f}" for f in (header, netlist, divider_sp, pll_sp)] + [
        split, ".param sigvt=0", f"Vdddrv vdddrv 0 {vdd:.6g}",
        "* the reference runs in standby: 400 MHz through a BUFx4, as in the loop decks",
        f"Vrefsrc refsrc 0 PULSE(0 {vdd:.6g} {T_REF / 2:.6e} {T_SRC_EDGE:.3e} {T_SRC_EDGE:.3e} "
        f"{T_REF / 2 - T_SRC_EDGE:.6e} {T_REF:.6e})"]
    L += _inverter("rb1", "refb", "refsrc", REF_BUFFER[0], "vdddrv", "BUFx4 input stage")
    L += _inverter("rb2", "ref", "refb", REF_BUFFER[1], "vdddrv", "BUFx4 output stage")
    L += ["Cw_refb refb 0 {0.15f*wire_scale}"]
    out, ics = [], []
    for n, (band, trim, vint) in enumerate(cases):
        L.append(f"* case {n}: band {band}, trim {trim}, vint {vint:.3f} V; each logic level through an INVx1")
        net = {}
        for port, bit in sorted(levels(band, trim).items()):
            net[port] = f"{port}_c{n}"
            L.append(f"V{port}_c{n}_in {port}_c{n}_in 0 {vdd * (1 - bit):.6g}")
            L += _inverter(f"{port}_c{n}", net[port], f"{port}_c{n}_in", LEVEL_FINS, "vdddrv", "INVx1")
        sup = {}
        for inst, port in supplies.items():
            sup[inst] = f"{port}_c{n}"
            L.append(f"V{port}_c{n} {sup[inst]} 0 {vdd:.6g}")
        conn = []
        for p in ports:
            conn.append("ref" if p == "ref" else "0" if p == "vss" else net.get(p) or
                        next((sup[i] for i, s in supplies.items() if s == p), f"{p}_c{n}"))
        L.append(f"Xc{n} " + " ".join(conn) + " pll_split")
        L += [f"Cw_fdiv_c{n} fdiv_c{n} 0 {{0.15f*wire_scale}}"]
        ics.append(f"v(xc{n}.vint)={vint:.6g}")
        out.append(((band, trim, vint), sup))
    span = PERIODS * T_REF
    vecs = [f"i(v{s})" for _, sup in out for s in sup.values()]
    L += [".ic " + " ".join(ics),
          # as the loop decks (decks/loopdeck.py): trapezoidal, KLU with a 0.1 pivot
          # threshold. The stopped pumps, filter and bias have no operating point
          # without a shunt on every node (none at 1 pS, run SB1); 0.1 nS draws
          # 35 pA at mid-rail, a tenth of the loop decks' 1 nS
          f".options method=trap klu pivrel=0.1 rshunt={RSHUNT:g}",
          f".tran {STEP:.3e} {span:.6e} 0 {STEP:.3e}",
          ".control", "set num_threads=1", "run",
          "wrdata standby.dat " + " ".join(vecs),
          "echo hokku-run-complete", ".endc", ".end"]
    Path(path).write_text("\n".join(L) + "\n")
    return out, math.ceil(span / STEP)


def run(ctx):
    """The stopped pll's supply power by block, at the corner: {figure: value}.
    standby_uw is the worse case's sum over every block but the bias;
    standby_bias_uw the bias's, which stays on."""
    log = ctx["log"]
    work = Path(ctx["work"]) / "standby_pll"
    work.mkdir(parents=True, exist_ok=True)
    vdd = float(ctx["vdd"])
    deck = work / "standby.sp"
    cases, points = write_deck(deck, ctx["header"], ctx["netlist"], vdd, corner=ctx.get("corner", "?"))
    try:
        spice.run(deck, expect=["standby.dat"], group="standby",
                  cpu_s=guard.allowance(points, POINT_S, FIXED_S))
        names = [f"c{j}" for j in range(sum(len(sup) for _, sup in cases))]
        w = spice.read_wrdata(work / "standby.dat", names)
    except spice.SimError as err:
        raise StandbyError(f"standby deck: {err}") from None
    t, j, figs = w["time"], 0, {"standby_uw": -math.inf, "standby_bias_uw": -math.inf}
    for (band, trim, vint), sup in cases:
        p = {}
        for inst in sup:
            try:
                p[inst] = standby_power(t, w[f"c{j}"], vdd, window=WINDOW)
            except RingSimError as err:
                raise StandbyError(f"case band {band}: {BLOCK_NAMES[inst]}: {err}") from None
            j += 1
        stopped = sum(v for k, v in p.items() if k not in ALWAYS_ON)
        on = sum(v for k, v in p.items() if k in ALWAYS_ON)
        log(f"standby, band {band}, trim {trim}, vint {vint:.3f} V, reference running: "
            + ", ".join(f"{BLOCK_NAMES[k]} {v * 1e6:.3f} uW" for k, v in p.items())
            + f"; without the bias {stopped * 1e6:.3f} uW")
        figs["standby_uw"] = max(figs["standby_uw"], stopped * 1e6)
        figs["standby_bias_uw"] = max(figs["standby_bias_uw"], on * 1e6)
    return {k: round(v, 4) for k, v in figs.items()}
