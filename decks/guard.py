"""Guards on a hung run, and how many runs a bench starts at once.

A guard counts the CPU seconds that the run itself has used, never the seconds
on the clock: a slow or loaded machine stretches a run's wall time but not its
CPU time, so the verdict is the same on any machine. The kernel enforces the
count (RLIMIT_CPU): SIGXCPU at the allowance, SIGKILL a few seconds later.
"""

from __future__ import annotations

import math
import os
import re
import resource
import signal
import subprocess

MULTIPLE = 10        # allowance over a run's recorded cost
GRACE_S = 5          # SIGKILL this long after SIGXCPU, for a run that catches it


class GuardStop(RuntimeError):
    """A run used its whole CPU allowance: it hung or ran far past its cost."""


def cores():
    """Cores this process may run on (its affinity), at least one."""
    return max(1, len(os.sched_getaffinity(0)))


def workers(wanted):
    """Runs to start at once: as many as wanted, never more than the cores."""
    return max(1, min(int(wanted), cores()))


def allowance(points, per_point_s, fixed_s=20.0):
    """CPU seconds a transient of `points` time points may use: MULTIPLE times
    its recorded cost (a start-up and operating point, and a cost a point)."""
    if points < 0 or per_point_s <= 0 or fixed_s < 0:
        raise ValueError(f"no allowance for {points} points at {per_point_s} s a point")
    return MULTIPLE * (fixed_s + points * per_point_s)


def tran_points(text):
    """The least count of time points of a deck's transients: each `tran` or
    `.tran` line's stop time over its largest step (its step where no largest
    is given)."""
    total = 0
    for m in re.finditer(r"(?im)^[ \t]*\.?tran[ \t]+(\S+)[ \t]+(\S+)(?:[ \t]+(\S+))?(?:[ \t]+(\S+))?", text):
        step, stop = number(m.group(1)), number(m.group(2))
        largest = number(m.group(4)) if m.group(4) and m.group(4).lower() != "uic" else step
        total += math.ceil(stop / min(step, largest) - 1e-6)
    return total


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    m = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?s?", text.strip(), re.I)
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def limit(cpu_s):
    """A preexec_fn: the child, and each process it starts, may use cpu_s CPU seconds."""
    soft = max(1, math.ceil(cpu_s))

    def apply():
        resource.setrlimit(resource.RLIMIT_CPU, (soft, soft + GRACE_S))
    return apply


def limit_self(cpu_s):
    """The calling process, and each process it starts from now on, may use
    cpu_s CPU seconds (for a bench whose simulator a library starts)."""
    limit(cpu_s)()


def stopped(returncode):
    """Whether a process ended on its CPU allowance (SIGXCPU, or SIGKILL at the hard limit)."""
    return returncode in (-signal.SIGXCPU, 128 + signal.SIGXCPU)


def run(argv, cpu_s, what, **kwargs):
    """subprocess.run under a CPU allowance; GuardStop when the allowance ran out
    (a SIGKILL counts only when the run had used it, as the kernel's hard limit)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(argv, preexec_fn=limit(cpu_s), **kwargs)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if stopped(done.returncode) or (done.returncode == -signal.SIGKILL and used >= cpu_s):
        raise GuardStop(f"{what} used its {cpu_s:.0f} CPU seconds (a guard on a hung run) and was stopped")
    return done
