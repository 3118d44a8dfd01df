"""Pieces every block deck shares: the corner a bench runs at, the netlist
readers, the deck head and the logic-level sources, and one ngspice run."""

from __future__ import annotations

import math
import re
import resource
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from decks import guard, spice
from model import loopplan
from model.ring_table import NS

ROOT = Path(__file__).resolve().parent.parent
F_REF = loopplan.F_REF
T_REF = 1.0 / F_REF
T_CTRL = 30e-12          # control ramps (the loop bench's; 10 ps aborted at ff_hot)
CLOCK_SHARPNESS = 30     # tanh(K sin): 10-90 % edges of about 30 ps at 400 MHz
SUPPLY_RAMP = 50e-12
PLL_LEVELS = [ROOT / "analog" / "divider.sp", ROOT / "analog" / "pll.sp"]
# Recorded cost of the block decks (model bench at tt, build/base): the restart
# decks, the whole pll, 21 ms a time point; the pump deck's operating points 74 s.
# Each deck may use guard.MULTIPLE times this before it counts as hung.
BLOCK_POINT_S = 0.025
BLOCK_FIXED_S = 100.0


class BlockError(RuntimeError):
    """A block run failed or its waveform cannot give the figure."""


def tagged_lines(text, prefix, deck, count, positive=False):
    """{tag: values} of a deck's echo lines `prefix tag v1 .. v_count`: each
    tag once, every value a finite number (and above zero if `positive`)."""
    found = {}
    for m in re.finditer(rf"^{re.escape(prefix)}\s+(\S+)\s+(.*)$", text, re.M):
        tag, rest = m.group(1), m.group(2).split()
        if tag in found:
            raise BlockError(f"{deck}: {tag} twice")
        try:
            vals = tuple(float(x) for x in rest)
        except ValueError:
            raise BlockError(f"{deck}: {tag} unreadable: {m.group(2)!r}") from None
        if len(vals) != count or not all(math.isfinite(v) and (v > 0 or not positive) for v in vals):
            kind = "positive" if positive else "finite"
            raise BlockError(f"{deck}: {tag} needs {count} {kind} values, got {vals}")
        found[tag] = vals
    return found


@dataclass
class Corner:
    header: Path
    netlist: Path
    vdd: float
    corner: str
    temp: float
    r_spread: float
    c_spread: float
    wire_scale: float
    work: Path
    log: Callable[[str], None]


def child_cpu_seconds():
    """User and system time of every finished child process (the ngspice runs)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# NETLIST READING

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    m = re.fullmatch(r"\s*([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?\s*", text, re.I)
    if not m:
        raise BlockError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def subckt_body(text, name):
    """The element lines of `.subckt name`, continuation lines joined."""
    m = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b", text)
    if not m:
        raise BlockError(f"no .subckt {name} in the netlist")
    joined = re.sub(r"\n\+", " ", m.group(0))
    return [ln.split("$")[0].strip() for ln in joined.splitlines()[1:-1]
            if ln.strip() and not ln.lstrip().startswith("*")]


def design_values(netlist_text):
    """Nominal C_i, R_p and C_p of loop_filter (the corner spread stripped):
    the capacitor from vint to vss, and the resistor and capacitor from vprop to vpb."""
    found = {}
    for ln in subckt_body(netlist_text, "loop_filter"):
        f = ln.split()
        if len(f) < 4 or f[0][0].upper() not in "RC":
            continue
        nodes = {f[1], f[2]}
        m = re.fullmatch(r"\{\s*([^*}]+?)\s*\*\s*([rc])_spread\s*\}", f[3])
        if not m:
            continue
        key = {("C", frozenset({"vint", "vss"})): "c_i", ("R", frozenset({"vprop", "vpb"})): "r_p",
               ("C", frozenset({"vprop", "vpb"})): "c_p"}.get((f[0][0].upper(), frozenset(nodes)))
        if key:
            if key in found:
                raise BlockError(f"loop_filter has two elements for {key}")
            found[key] = spice_number(m.group(1))
    missing = {"c_i", "r_p", "c_p"} - set(found)
    if missing:
        raise BlockError(f"loop_filter lacks {sorted(missing)} (an ideal element with its spread)")
    return found


def other_header(header_text, temp):
    """The corner's header at another temperature."""
    out, hits = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", header_text)
    if hits != 1:
        raise BlockError(f"the header has {hits} .temp lines, expected one")
    return out


# DECK PIECES

BENCH_CELLS = """\
.subckt bench_inv in out vdd vss
Nbp out in vdd vdd pmos_rvt l=20n nfin=2 $ drive of a small logic cell
Nbn out in vss vss nmos_rvt l=20n nfin=2 $ drive of a small logic cell
.ends bench_inv
.subckt bench_clock in out vdd vss
Ncp1 mid in vdd vdd pmos_rvt l=20n nfin=2 $ first stage, light load on the source
Ncn1 mid in vss vss nmos_rvt l=20n nfin=2 $ first stage
Ncp2 out mid vdd vdd pmos_rvt l=20n nfin=4 $ real clock edge into one block input
Ncn2 out mid vss vss nmos_rvt l=20n nfin=4 $ real clock edge into one block input
.ends bench_clock
"""


def preamble(ctx, title, header=None, extra_includes=(), ramp=0.0):
    """Deck head. With ramp > 0 the supply rises from 0 V over `ramp`, so the
    operating point is all zero (it converges at every corner)."""
    lines = [f"* {title} (written by decks/common.py)",
             f".include {header or ctx.header}", f".include {ctx.netlist}"]
    lines += [f".include {p}" for p in extra_includes]
    supply = f"PWL(0 0 {ramp:.4e} {{vdd}})" if ramp > 0 else "{vdd}"
    lines += [".param sigvt=0", f"Vdd vdd 0 {supply}", BENCH_CELLS]
    return lines


def level(name, bit, vdd):
    """A static logic level through a kit inverter."""
    return [f"V{name}_n {name}_n 0 {vdd * (1 - bit):.6g}", f"X{name}_inv {name}_n {name} vdd 0 bench_inv"]


def level_step(name, t, before, after, vdd):
    """A logic level that changes at t, through a kit inverter."""
    a, b = vdd * (1 - before), vdd * (1 - after)
    return [f"V{name}_n {name}_n 0 PWL(0 {a:.6g} {t:.6e} {a:.6g} {t + T_CTRL:.6e} {b:.6g})",
            f"X{name}_inv {name}_n {name} vdd 0 bench_inv"]


def smooth_clock(name, t_first, period, vdd):
    """A clock source with rising edges (50 %) at t_first + k period and edges of
    about 30 ps, smooth so that it adds no breakpoints: PWL edges a few ps from
    another source's breakpoints stop ngspice with "timestep too small"."""
    return (f"B{name} {name} 0 V = {vdd / 2:.6g}*(1+tanh({CLOCK_SHARPNESS}*sin(2*pi*(time-{t_first:.6e})"
            f"/{period:.6e})))")


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def divider_word(n):
    """(nc3, a1, a0) for N = 3 Nc + A, Nc = 2 + nc3, A <= Nc."""
    if n not in NS:
        raise BlockError(f"N must be 6 to 10, not {n}")
    nc = 2 if n <= 8 else 3
    a = n - 3 * nc
    return nc - 2, a >> 1, a & 1


def run_deck(ctx, name, lines, span, tmax, expect=(), group="blocks"):
    folder = ctx.work / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    if span > 0:
        ctx.log(f"deck {name}: start, span {span * 1e9:.2f} ns, step at most {tmax * 1e12:.2f} ps, "
                f"at least {math.ceil(span / tmax)} points")
    else:
        ctx.log(f"deck {name}: start, operating points only")
    try:
        points = math.ceil(span / tmax) if span > 0 else 0
        out, secs = spice.run(deck, expect=expect, group=group,
                              cpu_s=guard.allowance(points, BLOCK_POINT_S, BLOCK_FIXED_S))
    except spice.SimError as err:
        raise BlockError(str(err)) from None
    ctx.log(f"deck {name}: done, {secs:.1f} s of ngspice")
    return folder, out


def run_deck_steps(ctx, name, make_lines, span, steps, expect=(), group="blocks"):
    """run_deck with the largest step first; a run that stops with "timestep too
    small" is made again with the next, smaller step."""
    for k, tmax in enumerate(steps):
        try:
            return run_deck(ctx, name, make_lines(tmax), span, tmax, expect=expect, group=group)
        except BlockError as err:
            if not spice.stopped_on_small_step(ctx.work / name / f"{name}.sp", err) or k == len(steps) - 1:
                raise
            ctx.log(f"deck {name}: stopped at a step of {tmax * 1e12:.2f} ps ({err}); again at "
                    f"{steps[k + 1] * 1e12:.2f} ps")


def read_waves(path, names):
    try:
        return spice.read_wrdata(path, names)
    except (spice.SimError, ValueError, OSError) as err:
        raise BlockError(f"{path}: {err}") from None
