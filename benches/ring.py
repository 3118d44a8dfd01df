#!/usr/bin/env python3
"""Ring bench (row 1): the 32 bands at the integral-node window's ends and at vl and vh;
the stopped ring's supply power and parked levels (standby, datasheet)."""
import csv
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from decks.guard import workers  # noqa: E402
from decks.ringsim import (SPEED, RingSimError, band_overlap_pct, parked_faults,  # noqa: E402
                           ring_frequencies, standby)

PROCESSES = 2
# periods skipped after each vint step, periods averaged
SETTLE, COUNT = 1, 2
RETRY_SPEED = 0.6


def main():
    start = time.time()
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    env = os.environ
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    corner = env.get("SIGNOFF_CORNER", "tt")
    out = Path(env.get("SIGNOFF_DIR", "."))
    root = Path(env.get("SIGNOFF_ROOT", "."))
    levels = [0.20, 0.39 * vdd, 0.61 * vdd, vdd - 0.20]
    vprop = vdd / 2
    points = [(b, v, vprop) for b in range(32) for v in levels]
    speed = SPEED.get(corner, 1.0)
    # the line drivers, where the netlist given lacks them (hand runs)
    bufs = [root / "analog" / f"{c}.sp" for c in ("phase_buf",)]
    try:
        freqs = ring_frequencies(header, netlist, vdd, points, out / "ring_runs", PROCESSES,
                                 speed=speed, settle=SETTLE, count=COUNT,
                                 buf_netlist=bufs)
    except RingSimError as err:
        # The span and step follow a guessed speed; a ring slower than the
        # guess (doubled wire loads) is run once more with a longer span.
        if "slower than guessed" not in str(err):
            raise
        print(f"ring slower than the guess ({err}); again at {RETRY_SPEED} of the guessed speed", flush=True)
        freqs = ring_frequencies(header, netlist, vdd, points, out / "ring_runs_slow", PROCESSES,
                                 speed=RETRY_SPEED * speed, settle=SETTLE, count=COUNT,
                                 buf_netlist=bufs)
    # en low: phase_out on its own supply, at band 0 with vint at the window's
    # foot and at band 31 with vint at its top, the divider's tap loaded by the divider
    stopped = standby(header, netlist, vdd, out / "standby_runs", buf_netlist=bufs)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_s = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    f = {(b, i): freqs[b * 4 + i] for b in range(32) for i in range(4)}
    vl, vh = levels[1], levels[2]
    rows = []
    for b in range(32):
        kvi = (f[b, 2] - f[b, 1]) / (vh - vl)
        fmid = 0.5 * (f[b, 1] + f[b, 2])
        rows.append([b] + [f[b, i] / 1e9 for i in range(4)] + [kvi / 1e9, kvi / fmid])
    overlaps = []
    for b in range(31):
        overlaps.append(band_overlap_pct(f[b, 0], f[b, 3], f[b + 1, 0], f[b + 1, 3]))
    names = ["band", f"f_{levels[0]:.3f}V_ghz", f"f_{levels[1]:.3f}V_ghz", f"f_{levels[2]:.3f}V_ghz",
             f"f_{levels[3]:.3f}V_ghz", "kvi_ghz_per_v", "kvi_over_f_per_v", "overlap_next_pct"]
    with open(out / "ring_table.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(names)
        for b, r in enumerate(rows):
            w.writerow([r[0]] + [f"{x:.5g}" for x in r[1:]] + [f"{overlaps[b]:.1f}" if b < 31 else ""])
    # The log's table: no '=' signs, which signoff would read as figures.
    print(f"ring bench, corner {corner}, vdd {vdd:g} V, vprop {vprop:g} V")
    print(", ".join(names))
    for b, r in enumerate(rows):
        print(f"{r[0]:2d}, " + ", ".join(f"{x:.4f}" for x in r[1:5]) + f", {r[5]:.3f}, {r[6]:.3f}, "
              + (f"{overlaps[b]:.1f}" if b < 31 else "-"))
    kf = [r[6] for r in rows]
    mono = all(f[b + 1, i] > f[b, i] for b in range(31) for i in range(4)) and \
        all(f[b, i + 1] > f[b, i] for b in range(32) for i in range(3))
    print(f"K_vi/f over bands: {min(kf):.3f} to {max(kf):.3f} per V (spread {max(kf) / min(kf):.2f}x); "
          f"monotonic in band and vint: {'yes' if mono else 'NO'}")
    print(f"run time {time.time() - start:.0f} s, {len(points)} points in {workers(PROCESSES)} processes, "
          f"{core_s:.0f} ngspice core-seconds")
    faults = []
    for band, vint, power, levels in stopped:
        print(f"standby, band {band}, vint {vint:.3f} V: {power * 1e6:.3f} uW; parked at "
              + " ".join(f"{n} {v:.3f}" for n, v in levels.items()))
        faults += [f"band {band}: {x}" for x in parked_faults(levels, vdd)]
    worst = max(p for _, _, p, _ in stopped)
    print(f"f_low_ghz = {f[0, 0] / 1e9:.4f}")
    print(f"f_high_ghz = {f[31, 3] / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.2f}")
    print(f"standby_uw = {worst * 1e6:.3f}")
    if faults:
        raise RingSimError("with en low, not every ring output and line sits at a rail: " + "; ".join(faults))


if __name__ == "__main__":
    try:
        main()
    except (RingSimError, OSError, KeyError, ValueError) as err:
        print(f"ring bench failed: {err}", file=sys.stderr)
        sys.exit(1)
