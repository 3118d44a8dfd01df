#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import pathlib
import shutil
import sys
import time
from collections import defaultdict

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from decks import guard  # noqa: E402
SCENARIOS = ["calibration_tt", "calibration_ss_hot", "calibration_ss_cold", "calibration_ff_cold",
             "calibration_ff_hot", "cal_fail", "trim_f4", "lock_f5", "standby", "review4",
             "band_edges_f7", "standby_r17", "timeouts_r18", "trim_r12", "judgement_r32", "relock_r33",
             "drift_r34"]
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"
SEED = 20261221
# Recorded cost: the whole bench took 418 CPU seconds on eight loaded cores
# (run L18; 707 in L12, before the ring table's lookup left numpy). This process
# and each simulator it starts may use ten times that before counting as hung;
# the kernel stops one that does (SIGXCPU), and its part reads as not run.
CPU_S = 4180


def fail(message):
    print(f"error: {message}".replace("=", ":"), flush=True)
    sys.exit(2)


def simulate(work, tables, scenarios, log):
    """Builds the RTL with the testbench top in Icarus and runs the cocotb scenarios."""
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tests" / "logic" / "logic_bench.sv"]
    runner = get_runner("icarus")
    runner.build(sources=sources, includes=[ROOT / "rtl"], hdl_toplevel="logic_bench",
                 build_dir=work / f"sim_{log}", build_args=["-g2012"], timescale=("1ps", "1fs"),
                 always=True, log_file=work / f"build_{log}.log")
    runner.test(test_module="logic_cases", hdl_toplevel="logic_bench", build_dir=work / f"sim_{log}",
                test_dir=work, testcase=scenarios, seed=SEED, results_xml=f"results_{log}.xml",
                extra_env={"LOGIC_RESULTS": str(work / "results"),
                           "LOGIC_TABLES": str(tables),
                           "COCOTB_LOG_LEVEL": "WARNING"},
                log_file=work / f"sim_{log}.log")


def expected_misses(path):
    """The calibration misses the bench expects: {(scenario, group, case): why}.
    A line is `scenario | group / case | why`; # starts a comment."""
    out = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = [p.strip() for p in line.split("|")]
        if len(parts) != 3 or " / " not in parts[1] or parts[0] not in SCENARIOS or not parts[2]:
            fail(f"{path}:{number}: expected 'scenario | group / case | why', got {line!r}")
        group, case = parts[1].split(" / ", 1)
        out[(parts[0], group, case)] = parts[2]
    return out


def report(work, scenarios, listed):
    failures = 0
    seen = set()
    groups = defaultdict(lambda: [set(), 0, 0])     # cases, failed checks, misses
    for name in scenarios:
        path = work / "results" / f"{name}.json"
        if not path.exists():
            print(f"scenario {name}: no results, it did not run")
            failures += 1
            continue
        data = json.loads(path.read_text())
        if not data["completed"]:
            last = data["error"].strip().splitlines()[-1] if data["error"].strip() else "unknown"
            print(f"scenario {name}: crashed before its end ({last})".replace("=", ":"))
            failures += 1
        cases = defaultdict(list)
        for row in data["rows"]:
            cases[(row["group"], row["case"])].append(row)
        for (group, case), rows in cases.items():
            checks = [r for r in rows if r["kind"] == "check"]
            failed = [r for r in checks if not r["ok"]]
            misses = [r for r in rows if r["kind"] == "miss"]
            notes = [r for r in rows if r["kind"] == "note"]
            if misses:
                seen.add((name, group, case))
                if (name, group, case) not in listed:
                    # R16: a miss is a failure unless tests/cases/logic_misses.txt expects it
                    failed = failed + [dict(what="a calibration miss that logic_misses.txt does not list")]
            groups[group][0].add(case)
            groups[group][1] += len(failed)
            groups[group][2] += len(misses)
            failures += len(failed)
            verdict = "FAIL" if failed else ("miss" if misses else "pass")
            detail = "; ".join(r["what"] for r in failed + misses + notes) or f"{len(checks)} checks"
            print(f"case {group} / {case}: {verdict} ({detail})".replace("=", ":"))
    for key in sorted(k for k in listed if k[0] in scenarios and k not in seen):
        print(f"case {key[1]} / {key[2]}: FAIL (listed as a calibration miss in {MISSES.name}, "
              "but it did not miss)".replace("=", ":"))
        failures += 1
    for group, (cases, failed, misses) in sorted(groups.items()):
        print(f"group {group}: {len(cases)} cases, {failed} failed checks, {misses} calibration misses")
    return failures


def main():
    parser = argparse.ArgumentParser(description="cocotb bench of the logic around the loop model")
    parser.add_argument("--work", default=str(ROOT / "build" / "logic" / "bench"))
    parser.add_argument("--tables", default=str(ROOT / "tests" / "cases"),
                        help="folder of the ring_table_<corner>.csv band tables")
    parser.add_argument("--scenario", action="append", choices=SCENARIOS,
                        help="run these scenarios only (default: all)")
    args = parser.parse_args()
    scenarios = args.scenario or SCENARIOS
    guard.limit_self(CPU_S)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError as exc:
        fail(f"cocotb is not installed: {exc}")

    work = pathlib.Path(args.work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    print(f"logic bench: {len(scenarios)} scenarios in Icarus, work folder {work}", flush=True)
    start = time.time()
    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT / "tests" / "logic"), str(ROOT)]
    # Three simulator processes: the corner calibrations, the reviews' cases
    # (R17, R18, R32 to R34), and the other scenarios.
    review = ("standby_r17", "timeouts_r18", "judgement_r32", "relock_r33", "drift_r34")
    parts = [[s for s in scenarios if s.startswith("calibration_")],
             [s for s in scenarios if s in review],
             [s for s in scenarios if not s.startswith("calibration_") and s not in review]]
    parts = [part for part in parts if part]
    with concurrent.futures.ThreadPoolExecutor(guard.workers(len(parts))) as pool:
        runs = [pool.submit(simulate, work, pathlib.Path(args.tables).resolve(), part, i) for i, part in enumerate(parts)]
        for i, run in enumerate(runs):
            try:
                run.result()
            except Exception as exc:    # a build or simulator failure: the bench cannot run
                fail(f"simulation did not run: {exc}; see {work}/build_{i}.log and {work}/sim_{i}.log")
    print(f"logic bench: simulated in {time.time() - start:.0f} s", flush=True)
    if not MISSES.is_file():
        fail(f"{MISSES} is missing: the bench cannot tell expected calibration misses")
    failures = report(work, scenarios, expected_misses(MISSES))
    if args.scenario is None and failures == 0 and len(list((work / "results").glob("*.json"))) != len(SCENARIOS):
        fail("results are missing for some scenarios")
    print(f"failures = {failures}", flush=True)


if __name__ == "__main__":
    main()
