#!/usr/bin/env python3
"""The logic through the kit's stock OpenROAD flow (rows logic_setup,
logic_hold, logic_drc): flow/config.mk in $FLOW_HOME's Makefile, then
flow/timing.tcl on the routed result at the slow and the fast corner.

Prints setup_slack_ns (slow corner), hold_slack_ns (fast corner) and
drc_violations (the detailed router's count), with the cell count, the area
and the power from the flow's reports. Fails with no figure when the flow
stops, a report or one of its lines is missing, the netlist holds a latch, or
check_setup reports an unconstrained endpoint (one or more). A negative slack
prints negative however small, so that its row fails (R28).
usage: python3 benches/flow.py [--out FOLDER]   (signoff: $SIGNOFF_DIR)"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from decks import guard  # noqa: E402
LATCH = re.compile(r"^\s*(DHLx|DLLx)\w*\s", re.M)      # asap7sc7p5t latch cells
# Recorded cost: synthesis to finish took 1,015 CPU seconds (run FL3), detailed
# routing the most of one process (781 s, run FB). Each process of the flow may
# use guard.MULTIPLE times the whole flow's cost before it counts as hung.
FLOW_CPU_S = 10 * 1150
QUERY_CPU_S = 60
TIMING_CPU_S = 300


class FlowError(Exception):
    pass


def flow_env(work):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile under {flow_home}")
    # two threads at most: the flow runs beside the sign-off's ngspice benches
    env = dict(os.environ, HOKKU_ROOT=str(ROOT), WORK_HOME=str(work), FLOW_HOME=flow_home,
               DESIGN_CONFIG=str(ROOT / "flow" / "config.mk"), NUM_CORES=str(guard.workers(2)))
    return flow_home, env


def make(flow_home, env, target, log):
    """One target of the flow's Makefile; each process it starts may use FLOW_CPU_S."""
    start = Path(log).stat().st_size if Path(log).is_file() else 0
    with open(log, "a") as fh:
        p = guard.run(["make", "-C", flow_home, target], FLOW_CPU_S, f"make {target}", env=env, stdout=fh,
                      stderr=subprocess.STDOUT)
    if p.returncode:
        with open(log, errors="replace") as fh:
            fh.seek(start)
            said = fh.read()
        # make names the signal of a recipe's process that ran out of its allowance
        if "CPU time limit exceeded" in said:
            raise guard.GuardStop(f"a process of make {target} used its {FLOW_CPU_S:.0f} CPU seconds "
                                  f"(a guard on a hung run) and was stopped; see {log}")
        raise FlowError(f"make {target} stopped ({p.returncode}); see {log}")


def make_value(flow_home, env, name):
    p = guard.run(["make", "-C", flow_home, "--no-print-directory", f"print-{name}"], QUERY_CPU_S,
                  f"make print-{name}", env=env, capture_output=True, text=True)
    m = re.search(rf"^{name}: (.*)$", p.stdout, re.M)
    if p.returncode or not m:
        raise FlowError(f"the flow's Makefile gave no {name}")
    return m.group(1).strip()


def worst(text, corner, check):
    """The worst slack (ps) of one timing.tcl run."""
    m = re.search(rf"hokku-timing {corner} {check}\n(.*?)hokku-timing-end", text, re.S)
    if not m:
        raise FlowError(f"timing at {corner}: no report")
    s = re.search(rf"^worst slack {check} (-?[0-9.]+)", m.group(1), re.M)
    if not s:
        raise FlowError(f"timing at {corner}: no 'worst slack {check}' line")
    return float(s.group(1))


# OpenSTA's check_setup: "There is 1 unconstrained endpoint." or "There are N
# unconstrained endpoints."
UNCONSTRAINED = re.compile(r"(?im)^.*\bunconstrained endpoints?\b.*$")


def unconstrained_endpoints(text, corner):
    """Fails on any line of check_setup that reports an unconstrained endpoint."""
    found = UNCONSTRAINED.findall(text)
    if found:
        raise FlowError(f"timing at {corner}: {found[0].strip()}")


def negative(ps):
    """A slack's sign on the value as read, before any rounding for print:
    -0.04 ps is negative, and so is OpenSTA's "-0.00"."""
    return math.copysign(1.0, ps) < 0


RESOLUTION_NS = 1e-5     # slacks are printed to 0.01 ps


def slack_text(ps):
    """A slack (ps) as printed in ns, its sign that of the value as read: a
    negative slack that rounds to zero prints as one step of the resolution
    below zero, so that the row's min = 0 fails it (R28)."""
    ns = round(ps / 1e3, 5)
    if negative(ps) and ns >= 0:
        ns = -RESOLUTION_NS
    return f"{ns:.5f}"


def figures(slack, violations, cells, area):
    """Prints the bench's figures; the rows judge them (a negative slack fails
    logic_setup or logic_hold, never the bench itself)."""
    print(f"setup_slack_ns = {slack_text(slack['slow'])}")
    print(f"hold_slack_ns = {slack_text(slack['fast'])}")
    print(f"drc_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.2f}", flush=True)


def drc_count(metrics):
    """The detailed router's violation count from the flow's metrics (5_2_route.json)."""
    data = json.loads(Path(metrics).read_text())
    key = "detailedroute__route__drc_errors"
    if key not in data:
        raise FlowError(f"{metrics}: no {key}")
    return int(data[key])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", help="folder of a hand run (signoff sets SIGNOFF_DIR)")
    a = ap.parse_args()
    work = Path(a.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    log.write_text("")
    t0 = time.time()
    flow_home, env = flow_env(work)
    make(flow_home, env, "synth", log)
    results = Path(make_value(flow_home, env, "RESULTS_DIR"))
    logs = Path(make_value(flow_home, env, "LOG_DIR"))
    netlist = (results / "1_2_yosys.v").read_text()
    latches = LATCH.findall(netlist)
    if latches:
        raise FlowError(f"{len(latches)} latch cells in the synthesised netlist")
    make(flow_home, env, "finish", log)
    print(f"flow: synthesis to finish in {time.time() - t0:.0f} s; work in {work}", flush=True)

    tenv = dict(env, RESULTS_DIR=str(results),
                SLOW_LIB_FILES=make_value(flow_home, env, "SLOW_LIB_FILES"),
                FAST_LIB_FILES=make_value(flow_home, env, "FAST_LIB_FILES"))
    slack = {}
    for corner, check in (("slow", "max"), ("fast", "min")):
        p = guard.run(["openroad", "-exit", "-no_splash", str(ROOT / "flow" / "timing.tcl")], TIMING_CPU_S,
                      f"timing at {corner}", env=dict(tenv, TIMING_CORNER=corner), capture_output=True,
                      text=True)
        (work / f"timing_{corner}.log").write_text(p.stdout + p.stderr)
        if p.returncode:
            raise FlowError(f"timing at {corner} stopped ({p.returncode}); see timing_{corner}.log")
        unconstrained_endpoints(p.stdout, corner)
        slack[corner] = worst(p.stdout, corner, check)

    violations = drc_count(logs / "5_2_route.json")
    final = json.loads((logs / "6_report.json").read_text())
    need = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell")
    missing = [k for k in need if k not in final]
    if missing:
        raise FlowError(f"6_report.json has no {missing}")
    power = {k: v for k, v in final.items() if k.startswith("finish__power__total")}
    if not power:
        raise FlowError("6_report.json has no total power")
    print(f"flow: {final[need[0]]} standard cells, {final[need[1]]:.2f} um2 of cells (as the flow "
          f"reports), power " + ", ".join(f"{k.split('__')[-1] or k}: {v * 1e3:.4f} mW"
                                           for k, v in sorted(power.items())), flush=True)
    figures(slack, violations, final[need[0]], final[need[1]])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, ValueError, guard.GuardStop) as err:
        print(f"flow bench failed: {err}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
