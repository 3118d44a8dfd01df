#!/usr/bin/env python3
# Datasheet plots for doc/img/, not run by CI; each title names its run.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from decks import spice  # noqa: E402
from decks.loopdeck import VIEW_WAVES, WAVES  # noqa: E402


def tuning(table, out, run=None):
    head = Path(table).read_text().splitlines()[0].split(",")
    fcols = [k for k, h in enumerate(head) if h.startswith("f_")]
    levels = [float(head[k][2:].split("V")[0]) for k in fcols]
    a = np.genfromtxt(table, delimiter=",", skip_header=1)   # last band: no overlap
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for row in a:
        ax.plot(levels, row[fcols], lw=0.8)
    ax.axhspan(2.4, 4.0, color="0.9", zorder=0)
    ax.set_xlabel("vint (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"ring: 32 bands, vprop = vdd/2\n{run or Path(table).parent}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def lock(folder, out, run=None):
    """A loop deck's folder (phase_error.csv, from the wake): the view deck's,
    the whole pll's, or one of the start decks'."""
    folder = Path(folder)
    pe = np.genfromtxt(folder / "phase_error.csv", delimiter=",", names=True)
    waves = VIEW_WAVES if (folder / "view.sp").is_file() else WAVES
    w = spice.read_wrdata(folder / "loop.dat", waves)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    a1.plot(pe["t_ref_s"] * 1e9, pe["phase_error_s"] * 1e12, ".", ms=2)
    a1.set_ylabel("phase error (ps)")
    top = max(150.0, 1.1 * np.nanmax(np.abs(pe["phase_error_s"])) * 1e12)   # every cycle shown
    a1.set_ylim(-top, top)
    a1.grid(alpha=0.3)
    a2.plot(w["time"] * 1e9, w["vint"], lw=0.8, label="vint")
    a2.plot(w["time"] * 1e9, w["vprop"], lw=0.5, label="vprop")
    a2.set_ylabel("control (V)")
    a2.set_xlabel("time (ns)")
    a2.legend(fontsize=8)
    a1.set_title(f"loop at N = 8\n{run or folder}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def steps(folder, out, run=None):
    folder = Path(folder)
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.5), dpi=100)
    for ax, name, title in zip(axes, ("phase", "freq"), ("50 ps phase step", "1 % frequency step")):
        r = np.genfromtxt(folder / f"{name}_step.csv", delimiter=",", names=True)
        ax.plot(r["cycle"], r["phi_transistor_s"] * 1e12, ".", ms=3, label="loop deck")
        ax.plot(r["cycle"], r["phi_model_s"] * 1e12, lw=1, label="model")
        ax.set_xlabel("reference cycles after the step")
        ax.set_title(title, fontsize=9)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("phase error less settled (ps)")
    axes[0].legend(fontsize=8)
    fig.suptitle(f"loop step responses, N = 8\n{run or folder}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def noise_sources(record, out, run=None):
    import json
    from model import noise
    rec = json.loads(Path(record).read_text())
    p, srcs = noise.from_record(rec)
    f = noise.grid(1e4, noise.F_HI, 400)
    b = noise.budget(p, srcs, f)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for name, s in b["psd"].items():
        if np.max(s) > 0:
            ax.semilogx(f, noise.phase_noise_dbc(p, np.maximum(s, 1e-300)), lw=0.9, label=name)
    ax.semilogx(f, noise.phase_noise_dbc(p, b["total_psd"]), "k", lw=1.6, label="total")
    ax.axvspan(noise.F_LO, noise.F_HI, color="0.95", zorder=0)
    ax.set_ylim(-170, -70)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, ncol=2)
    sigma = noise.integrated(noise.grid(), sum(noise.output_psd(p, s, noise.grid()) for s in srcs))
    ax.set_title(f"phase noise by source, N = {p.n}, {rec['corner']}: {sigma * 1e12:.3f} ps rms "
                 f"(100 kHz to 200 MHz), an estimate\nfrom .noise and ISF sensitivities; "
                 f"{run or Path(record).parent}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


CORNER_COLOURS = {"tt": "k", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan",
                  "ff_hot": "tab:orange"}


def restart_relock(record, out, run=None):
    """make restart-every-n's restart.json: relock against the restart offset at
    every corner and N, measured (dots) and with the offset moved (lines)."""
    import json
    rec = json.loads(Path(record).read_text())
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for r in rec["rows"]:
        colour = CORNER_COLOURS.get(r["corner"], "0.5")
        moved = sorted([(r["offset"] + float(s), c) for s, c in r["shifted"].items()] + [(r["offset"], r["cycles"])])
        ax.plot([x * 1e12 for x, _ in moved], [400 if c is None else c for _, c in moved], "-", lw=0.5,
                color=colour, alpha=0.5)
        ax.plot(r["offset"] * 1e12, 400 if r["cycles"] is None else r["cycles"], "o", ms=4, color=colour)
        ax.annotate(str(r["n"]), (r["offset"] * 1e12, r["cycles"] or 400), fontsize=6,
                    xytext=(2, 2), textcoords="offset points", color=colour)
    for name, colour in CORNER_COLOURS.items():
        ax.plot([], [], "o", ms=4, color=colour, label=name)
    ax.axhline(100, color="r", lw=1)
    ax.axvspan(-50, 50, color="0.92", zorder=0)
    ax.set_xlabel("first fdiv edge after the wake, from its reference edge (ps)")
    ax.set_ylabel("relock (reference cycles)")
    ax.set_ylim(0, 110)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title("relock after 10 us of standby against the restart offset, N = 6 to 10 (labels);\n"
                 f"dots measured, lines the offset moved in the model; {run or Path(record).parent}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def restart_band(record, out, run=None, table=None):
    """make restart-band's band.json: the ring's first edge after the wake's
    controls against its steady period, with the band and vint forced; and, from
    a restart.json, the same corner's restart runs at every N."""
    import json
    rec = json.loads(Path(record).read_text())
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100)
    mid = np.median([r["vint"] for r in rec["runs"]])
    for r in rec["runs"]:
        marker = "o" if abs(r["vint"] - mid) < 1e-6 else "s"
        a1.plot(r["steady"] * 1e12, r["first"] * 1e12, marker, ms=5, color="tab:blue", mfc="none")
        a1.annotate(f"{r['band']}@{r['vint']:.2f}", (r["steady"] * 1e12, r["first"] * 1e12), fontsize=6,
                    xytext=(3, -8), textcoords="offset points")
        k = np.arange(1, len(r["periods"]) + 1)
        a2.plot(k, np.array(r["periods"]) / r["steady"], ".-", lw=0.7, label=f"{r['band']}@{r['vint']:.2f}")
    t = np.linspace(200e-12, 500e-12, 2)
    a1.plot(t * 1e12, (rec["a"] + rec["b"] * t) * 1e12, "-", lw=1, color="tab:blue",
            label=f"fit {rec['a'] * 1e12:+.0f} ps + {rec['b']:.2f} T")
    t0 = np.mean([r["steady"] for r in rec["runs"]])
    f0 = rec["a"] + rec["b"] * t0
    a1.plot(t * 1e12, (f0 + (t - t0)) * 1e12, "--", lw=0.8, color="0.5", label="slope 1 (a whole period)")
    if table:
        mine = [r for r in json.loads(Path(table).read_text())["rows"] if r["corner"] == rec["corner"]]
        a1.plot([r["period"] * 1e12 for r in mine], [r["first"] * 1e12 for r in mine], "x", ms=6, color="k",
                label="restart at each N (6 to 10)")
    a1.set_xlabel("steady ring period T (ps)")
    a1.set_ylabel("first edge on line 0 after the controls (ps)")
    a1.grid(alpha=0.3)
    a1.legend(fontsize=7)
    a2.axhline(1, color="0.5", lw=0.5)
    a2.set_xticks(range(1, len(rec["runs"][0]["periods"]) + 1))
    a2.set_xlabel("period after the first edge")
    a2.set_ylabel("period / steady period")
    a2.grid(alpha=0.3)
    a2.legend(fontsize=6, ncol=2)
    fig.suptitle(f"ring restart, {rec['corner']}, band@vint forced (circles vm, squares vint moved)\n"
                 f"{run or Path(record).parent}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


RESTART_WAVES = ["ref", "fdiv", "ring_en", "ph0", "enb", "enb2", "vp", "r0", "r1", "r2", "r3", "r4", "r5",
                 "r6", "r7", "p0"]


def restart_nodes(folders, out, run=None):
    """The ring's nodes after the wake in restart decks with probes (make
    restart-band's runs, comma-separated folders), time in steady periods from
    the controls' edge."""
    folders = [Path(f) for f in folders.split(",")]
    fig, axes = plt.subplots(1, len(folders), figsize=(4.2 * len(folders), 4.6), dpi=100, squeeze=False)
    for ax, folder in zip(axes[0], folders):
        w = spice.read_wrdata(folder / "restart.dat", RESTART_WAVES)
        t, vdd = w["time"], float(np.max(w["ring_en"]))
        up = np.nonzero((w["ring_en"][:-1] < vdd / 2) & (w["ring_en"][1:] >= vdd / 2))[0]
        t_ctrl = t[up[0]]
        ph = t[1:][(w["ph0"][:-1] < vdd / 2) & (w["ph0"][1:] >= vdd / 2)]
        ph = ph[ph > t_ctrl]
        period = float(np.median(np.diff(ph)[4:]))
        x = (t - t_ctrl) / period
        keep = (x > -0.3) & (x < 1.6)
        names = ["enb", "enb2", "r0", "r1", "r2", "r3", "r4", "r5", "r6", "r7", "p0", "ph0"]
        for k, name in enumerate(names):
            ax.plot(x[keep], w[name][keep] / vdd * 0.8 + (len(names) - 1 - k), lw=0.9)
        ax.set_yticks(range(len(names)))
        ax.set_yticklabels(names[::-1], fontsize=7)
        ax.axvline(0, color="0.5", lw=0.5)
        ax.axvline((ph[0] - t_ctrl) / period, color="r", lw=0.8)
        ax.set_xlabel("time from ring_en, in steady periods")
        ax.set_title(f"{folder.parent.name}: T = {period * 1e12:.0f} ps, first edge on line 0 at "
                     f"{(ph[0] - t_ctrl) / period:.2f} T", fontsize=8)
        ax.grid(alpha=0.3, axis="x")
    fig.suptitle(f"ring nodes after the wake (each 0 to vdd)\n{run or folders[0].parent}", fontsize=8)


def replay(folder, out, run=None):
    """A ring replay's folder (benches/ring_replay.py): per step, the
    transistors' and the model's phase errors, the model moved by the static
    table, and the ring's lag and the divider's latency change at each cycle."""
    folder = Path(folder)
    fig, axes = plt.subplots(2, 2, figsize=(8, 5.5), dpi=100, sharex=True)
    for col, name, title in zip((0, 1), ("phase", "freq"), ("50 ps phase step", "1 % frequency step")):
        r = np.genfromtxt(folder / f"{name}_cycles.csv", delimiter=",", names=True)
        top, bottom = axes[0, col], axes[1, col]
        top.plot(r["cycle"], r["phi_transistor_s"] * 1e12, ".", ms=3, label="whole transistor pll")
        top.plot(r["cycle"], r["phi_model_s"] * 1e12, lw=1, label="model, the view's cubic")
        if "phi_model_on_table_s" in r.dtype.names:
            top.plot(r["cycle"], r["phi_model_on_table_s"] * 1e12, lw=1, label="model, the static table")
        for key, label in (("ring_s", "ring behind the cubic"), ("static_ring_s", "ring behind its table"),
                           ("divider_s", "divider latency")):
            if key in r.dtype.names:
                bottom.plot(r["cycle"], r[key] * 1e12, lw=1, label=label)
        top.set_title(title, fontsize=9)
        bottom.set_xlabel("reference cycles after the step")
        for ax in (top, bottom):
            ax.grid(alpha=0.3)
    axes[0, 0].set_ylabel("phase error less settled (ps)")
    axes[1, 0].set_ylabel("change from settled (ps)")
    axes[0, 0].legend(fontsize=7)
    axes[1, 0].legend(fontsize=7)
    fig.suptitle(f"ring and divider apart from the loop (R52)\n{run or folder}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    {"tuning": tuning, "lock": lock, "steps": steps, "noise": noise_sources, "restart": restart_relock,
     "restart_band": restart_band, "restart_nodes": restart_nodes,
     "replay": replay}[sys.argv[1]](*sys.argv[2:6])
