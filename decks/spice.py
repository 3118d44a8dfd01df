"""Running ngspice for the command benches, and the corner header for hand runs.

A run is good only when ngspice exits 0, its log shows the analysis finished
and has no error line, and every file the deck was to write exists. ASAP7
runs can abort with exit code 0, so the exit code alone proves nothing.
"""

import os
import re
import subprocess
import threading
import time
from collections import defaultdict
from pathlib import Path

import numpy as np

from decks import guard

ROOT = Path(__file__).resolve().parent.parent

# The locked corners (signoff/hokku.limits.toml), for hand runs outside signoff.
CORNERS = {
    "tt": ("TT", 0.70, 27, 1.0),
    "ss_hot": ("SS", 0.665, 110, 1.2),
    "ss_cold": ("SS", 0.665, 0, 1.2),
    "ff_cold": ("FF", 0.735, 0, 0.8),
    "ff_hot": ("FF", 0.735, 110, 0.8),
}
LEAVES = ["pfd", "cp_int", "cp_prop", "loop_filter", "ring", "phase_buf",
          "bias", "prescaler", "counters"]


class SimError(RuntimeError):
    """ngspice failed, aborted or did not write what the deck asked for."""


def hand_header(corner, path):
    """Write a corner header like signoff's for a run outside signoff."""
    proc, vdd, temp, spread = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    Path(path).write_text(
        f"* {corner} (hand run)\n"
        f".include {pdk}/asap7/models/ngspice/7nm_{proc}.pm\n"
        f".temp {temp}\n.param vdd={vdd}\n"
        f".param r_spread={spread}\n.param c_spread={spread}\n.param wire_scale=1.0\n")
    return vdd


def hand_netlist(path, behav=()):
    """Concatenate the leaf cells, transistor views except those named in
    `behav`, which come from behav/."""
    parts = []
    for cell in LEAVES:
        src = ROOT / ("behav" if cell in behav else "analog") / f"{cell}.sp"
        parts.append(src.read_text())
    Path(path).write_text("\n".join(parts))


def spice_env(workdir):
    """The environment for ngspice: signoff's start-up file where signoff gave
    one (SPICE_USERINIT_DIR), else one written here that loads the kit's
    BSIM-CMG OSDI model and runs one thread."""
    env = dict(os.environ)
    given = env.get("SPICE_USERINIT_DIR")
    if not given or not (Path(given) / ".spiceinit").is_file():
        pdk = env.get("PDK_ROOT", "/opt/pdk")
        Path(workdir, ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        env["SPICE_USERINIT_DIR"] = str(workdir)
    return env


# CPU seconds of every ngspice run of this process, by the group its caller names
COST = defaultdict(float)
_COST_LOCK = threading.Lock()
# ngspice runs at once in this process, whatever its threads ask: one a core it may use
_SLOTS = threading.BoundedSemaphore(guard.cores())


def run(deck_path, *, cpu_s, expect=(), done_marker="hokku-run-complete", usage=None, group="other"):
    """Run one deck in its own folder; return (log text, seconds). The deck
    echoes done_marker after its last analysis (None: the caller checks).
    cpu_s is the run's CPU allowance (decks/guard.py), the guard on a hung
    run: ngspice is stopped when it has used that much CPU, however long the
    clock says it ran. usage, a dict, gets this ngspice process's own CPU
    seconds ("cpu"), which stay its own when other runs go on beside it;
    COST[group] adds them up."""
    with _SLOTS:
        return _run(deck_path, cpu_s, expect, done_marker, usage, group)


def _run(deck_path, cpu_s, expect, done_marker, usage, group):
    deck_path = Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    err_path = deck_path.with_suffix(".err")
    t0 = time.time()
    # stdout and stderr into files of their own: ngspice buffers stdout and not
    # stderr, so in one file a note on stderr ("Starting dynamic gmin stepping")
    # can land inside an echoed figure line and split it. The log is stdout,
    # then stderr, each line whole.
    with open(log_path, "w") as log, open(err_path, "w") as err:
        p = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                             env=spice_env(deck_path.parent), stdout=log, stderr=err,
                             preexec_fn=guard.limit(cpu_s))
        _, status, rusage = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    secs = time.time() - t0
    cpu = rusage.ru_utime + rusage.ru_stime
    if usage is not None:
        usage["cpu"] = cpu
    with _COST_LOCK:
        COST[group] += cpu
    stdout = log_path.read_text(errors="replace")
    notes = err_path.read_text(errors="replace")
    if notes:
        stdout = stdout + ("" if stdout.endswith("\n") or not stdout else "\n") + notes
        log_path.write_text(stdout)
    err_path.unlink()
    if guard.stopped(p.returncode) or (p.returncode == -9 and cpu >= cpu_s):
        raise SimError(f"{deck_path.name}: ngspice used its {cpu_s:.0f} CPU seconds (the guard on a "
                       f"hung run) and was stopped; see {log_path}")
    if p.returncode != 0:
        raise SimError(f"{deck_path.name}: ngspice exit code {p.returncode}; see {log_path}")
    bad = [ln for ln in stdout.splitlines()
           if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|no such command|unable to open|undefined parameter",
                        ln, re.I)]
    if bad:
        raise SimError(f"{deck_path.name}: {bad[0].strip()}; see {log_path}")
    if done_marker and done_marker not in stdout:
        raise SimError(f"{deck_path.name}: the analysis did not reach its end; see {log_path}")
    for f in expect:
        if not (deck_path.parent / f).is_file():
            raise SimError(f"{deck_path.name}: {f} was not written; see {log_path}")
    return stdout, secs


def stopped_on_small_step(deck_path, err):
    """True when a run of deck_path failed on "timestep too small", in its
    error or in its log (an exit code alone names no cause)."""
    log_path = Path(deck_path).with_suffix(".log")
    text = str(err) + (log_path.read_text(errors="replace") if log_path.is_file() else "")
    return "timestep too small" in text.lower()


def read_wrdata(path, names):
    """Read an ngspice wrdata file (time, value pairs for each vector) into a
    dict of arrays: 'time' and one entry per name, in the order written."""
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] != 2 * len(names):
        raise SimError(f"{path}: {a.shape} columns, expected {2 * len(names)}")
    a = once_per_time(a, path)
    out = {"time": a[:, 0]}
    for k, n in enumerate(names):
        out[n] = a[:, 2 * k + 1]
    return out


def once_per_time(a, path):
    """The rows of a wrdata array (time in column 0) with one sample per time point.
    ngspice writes a breakpoint twice (equal times): the later sample is kept.
    Time that runs backwards is an error."""
    t = a[:, 0]
    if np.any(np.diff(t) < 0):
        raise SimError(f"{path}: time runs backwards")
    return a[np.append(np.diff(t) > 0, True)]
