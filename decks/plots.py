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
    {"tuning": tuning, "lock": lock, "steps": steps, "noise": noise_sources,
     "replay": replay}[sys.argv[1]](*sys.argv[2:5])
