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
from model import spice  # noqa: E402
from model.loopdeck import WAVES  # noqa: E402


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
    folder = Path(folder)
    pe = np.genfromtxt(folder / "phase_error.csv", delimiter=",", names=True)
    w = spice.read_wrdata(folder / "loop.dat", WAVES)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    a1.plot(pe["t_ref_s"] * 1e9, pe["phase_error_s"] * 1e12, ".", ms=2)
    a1.set_ylabel("phase error (ps)")
    a1.set_ylim(-60, 60)
    a1.grid(alpha=0.3)
    a2.plot(w["time"] * 1e9, w["vint"], lw=0.8, label="vint")
    a2.plot(w["time"] * 1e9, w["vprop"], lw=0.5, label="vprop")
    a2.set_ylabel("control (V)")
    a2.set_xlabel("time (ns)")
    a2.legend(fontsize=8)
    a1.set_title(f"transistor loop, N = 8\n{run or folder}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def steps(folder, out, run=None):
    folder = Path(folder)
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.5), dpi=100)
    for ax, name, title in zip(axes, ("phase", "freq"), ("50 ps phase step", "1 % frequency step")):
        r = np.genfromtxt(folder / f"{name}_step.csv", delimiter=",", names=True)
        ax.plot(r["cycle"], r["phi_transistor_s"] * 1e12, ".", ms=3, label="transistors")
        ax.plot(r["cycle"], r["phi_model_s"] * 1e12, lw=1, label="model")
        ax.set_xlabel("reference cycles after the step")
        ax.set_title(title, fontsize=9)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("phase error less settled (ps)")
    axes[0].legend(fontsize=8)
    fig.suptitle(f"loop step responses, N = 8\n{run or folder}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    {"tuning": tuning, "lock": lock, "steps": steps}[sys.argv[1]](*sys.argv[2:5])
