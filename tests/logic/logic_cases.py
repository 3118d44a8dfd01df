import math
import os
import pathlib
import traceback

import cocotb
import numpy as np

from bench import (AUTO, BAND, CAL_FAIL_BIT, CTRL, FORCE_OFF, FORCE_VM, IN_STANDBY_BIT, KV_HI,
                   KV_LO, KV_MID, LOCKED_BIT, LOSS_BIT, N, N_REFUSED_BIT, REFUSED_BIT, STANDBY_BIT, START,
                   STATE, STATES, STATUS, T_REF, TIMEOUT_BIT, TRIM, Bench, Results,
                   drifting_edges, forced_edges, window_fractions)
from model import calib, loopplan
from model.plant import CORNER_VDD, Plant, RingTable

TABLES = pathlib.Path(os.environ.get("LOGIC_TABLES", "tests/cases"))
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]

CALIBRATION_LIMIT = 90_000       # cycles from start or N write to LOCKED or CAL_FAIL
WINDOW = 64
PRESET_MIN = 40                  # 0.1 us of vm before CLOSE (R10)
SEQUENCER = loopplan.sequencer_parameters()      # rtl/sequencer.sv's own constants
ISO_DELAY = SEQUENCER["ISO_CYCLES"]
TIMEOUT = SEQUENCER["TIMEOUT_CYCLES"]
STOP = SEQUENCER["STOP_CYCLES"]  # cycles with the ring stopped before the start edge


# HELPERS

def load_table(corner):
    return RingTable.read(TABLES / f"ring_table_{corner}.csv", CORNER_VDD[corner])


def expected(table, n):
    """The model's calibration (model/calib.py) on the same table, or None for CAL_FAIL."""
    try:
        return calib.calibrate(table.ring_points, table.vdd, [n], log=lambda line: None)[n]
    except calib.CalFail:
        return None


def divider_word(n):
    nc = 2 if n <= 8 else 3
    return nc - 2, n - 3 * nc


def synthetic_table(vdd, f_mid, kvi_over_f, band_ratio, centre_band=16):
    """Bands f_mid * band_ratio**(b - centre_band) at vm, each linear in vint."""
    volts = [loopplan.V_WIN_LO, loopplan.LEVELS[0] * vdd, loopplan.LEVELS[2] * vdd,
             vdd - loopplan.V_WIN_HI_MARGIN]
    vm = 0.5 * vdd
    freqs = [[f_mid * band_ratio ** (b - centre_band) * (1 + kvi_over_f * (v - vm)) for v in volts]
             for b in range(32)]
    return RingTable(volts, freqs, vdd, name="synthetic")


async def start_auto(bench, n):
    await bench.write_now(N, n)
    await bench.write_now(CTRL, AUTO | START)


async def start_mode(bench, auto, want, n=8):
    """A start at N in auto mode, or in manual mode on the model's band and code."""
    if auto:
        await start_auto(bench, n)
        return
    await bench.write_now(CTRL, 0)
    await bench.write_now(BAND, want.band)
    await bench.write_now(TRIM, want.code)
    await bench.write_now(N, n)
    await bench.write_now(CTRL, START)


async def read_all(bench):
    return [await bench.read(addr) for addr in range(8)]


def state_names(records):
    return {STATES[r.state] for r in records}


def search_distance(table, band, n):
    """How far band's 256-cycle count at vm lies from the target count: the
    exact count, with no count phase, so only the logic's reading is quantised."""
    f = table.frequency(band, 0.5 * table.vdd)
    return abs(loopplan.SEARCH_CYCLES * f / (n * loopplan.F_REF) - loopplan.SEARCH_CYCLES)


def check_band(results, group, case, table, n, band, want):
    """R16: the chosen band's count lies at most one count farther from the
    target than the model's band's, so a wrong band choice fails the bench."""
    mine, model = search_distance(table, band, n), search_distance(table, want.band, n)
    results.check(group, case, mine <= model + 1,
                  f"band {band} counts {mine:.2f} from the 256-cycle target at vm, the model's band "
                  f"{want.band} {model:.2f}")


def check_close(results, group, case, records, forced):
    """The last closing sequence in records: order (F2) and, after calibration, the force (R10)."""
    starts = [i for i in range(1, len(records))
              if records[i].levels["pfd_en"] and not records[i - 1].levels["pfd_en"]]
    if not results.check(group, case, starts, "a closing sequence was seen"):
        return
    i = starts[-1]
    now, before = records[i].levels, records[i - 1].levels
    together = all(now[x] for x in ("ring_en", "run", "pfd_en", "cpp_en")) and not any(
        before[x] for x in ("ring_en", "run", "pfd_en", "cpp_en"))
    results.check(group, case, together and now["frc"] == FORCE_OFF,
                  "ring_en, run, pfd_en and cpp_en rise on one edge with frc off")
    held = records[i:i + ISO_DELAY]
    after = records[i + ISO_DELAY] if i + ISO_DELAY < len(records) else None
    proportional = (len(held) == ISO_DELAY and all(r.levels["iso"] and not r.levels["cpi_en"] for r in held)
                    and after is not None and not after.levels["iso"] and after.levels["cpi_en"])
    results.check(group, case, proportional,
                  "iso falls and cpi_en rises together, 8 cycles after the start edge")
    if forced:
        j = i - 1
        while j >= 0 and records[j].levels["frc"] == FORCE_VM:
            j -= 1
        forced_cycles = i - 1 - j
        stopped = not before["ring_en"] and any(r.levels["ring_en"] for r in records[j + 1:i])
        results.check("r10", case, forced_cycles >= PRESET_MIN and stopped,
                      f"vm forced {forced_cycles} cycles before the start edge (at least {PRESET_MIN}), "
                      "ring stopped first")


async def settle_locked(bench, results, group, case, cycles=4 * WINDOW):
    """The loop stays LOCKED with the loss bit clear for `cycles`."""
    k0 = bench.k
    await bench.cycles(cycles)
    records = bench.since(k0)
    lost = [r for r in records if r.state != STATE["LOCKED"]
            or (r.addr == STATUS and r.rdata & LOSS_BIT)]
    return results.check(group, case, not lost,
                         f"stays LOCKED with no loss for {cycles} cycles"
                         + (f" (left at cycle {lost[0].k - k0}: {STATES[lost[0].state]})" if lost else ""))


async def calibration_case(bench, results, group, case, n, table, first, settle=True):
    """Auto calibration at N from start (first) or from an N write while running (rule 6)."""
    k0 = bench.k
    if first:
        await start_auto(bench, n)
    else:
        await bench.write_now(N, n)
        await bench.cycles(2)
        results.check("review4", case, STATE["BAND_SEARCH"] in {r.state for r in bench.since(k0)},
                      "an accepted N write restarts BAND_SEARCH at once")
    end = await bench.in_state(["LOCKED", "CAL_FAIL"], CALIBRATION_LIMIT)
    want = expected(table, n)
    records = bench.since(k0)
    if want is None:
        results.check(group, case, end is not None and end.state == STATE["CAL_FAIL"],
                      "CAL_FAIL, as the model's calibration")
        return None
    cycles = bench.k - k0
    if not results.check(group, case, end is not None and end.state == STATE["LOCKED"],
                         f"LOCKED after {cycles} cycles" if end is not None and end.state == STATE["LOCKED"]
                         else f"ended in {STATES[bench.trace[-1].state]} after {cycles} cycles, "
                              f"the model's calibration finds band {want.band}"):
        return None
    band, trim = await bench.read(BAND), await bench.read(TRIM)
    kv_lo, kv_mid, kv_hi = await bench.read(KV_LO), await bench.read(KV_MID), await bench.read(KV_HI)
    if (band, trim) != (want.band, want.code):
        results.miss(group, case, f"band {band} trim {trim}, the model's calibration band {want.band} "
                                  f"trim {want.code}")
    check_band(results, group, case, table, n, band, want)
    slope = loopplan.local_slope(kv_lo, kv_mid, kv_hi)
    results.note(group, case, f"band {band}, trim {trim}, dcount {kv_hi - kv_lo}, counted slope "
                              f"{'none' if slope is None else f'{slope:.1f}'}, LOCKED after {cycles} cycles")
    vl, vm, vh = loopplan.levels(table.vdd)
    want_counts = [loopplan.counts(table.frequency(band, v), n) for v in (vl, vm, vh)]
    results.check(group, case, all(abs(a - b) <= 1 for a, b in zip((kv_lo, kv_mid, kv_hi), want_counts)),
                  f"KV_LO {kv_lo}, KV_MID {kv_mid}, KV_HI {kv_hi} within one count of "
                  + ", ".join(str(c) for c in want_counts))
    results.check(group, case, kv_hi > kv_lo and trim == loopplan.trim_code(kv_lo, kv_mid, kv_hi),
                  f"trim {trim} is the law's code for the counts {kv_lo}, {kv_mid}, {kv_hi}")
    lo, hi = window_fractions()
    v = calib.extrapolated_vint(kv_lo, kv_hi, vl, vh)
    results.check(group, case, v is not None and lo <= v / table.vdd <= hi,
                  f"extrapolated vint {v / table.vdd if v else float('nan'):.4f} vdd inside the window")
    check_close(results, "close", case, records, forced=True)
    vint = bench.plant.sim.vint
    results.check(group, case, loopplan.V_WIN_LO <= vint <= table.vdd - loopplan.V_WIN_HI_MARGIN,
                  f"model vint {vint:.3f} V at lock inside the window")
    if settle:
        await settle_locked(bench, results, group, case)
    return band, trim


def new_bench(dut, table, corner="tt", seed=1):
    return Bench(dut, Plant(table, corner, rng=np.random.default_rng(seed)))


def scenario(name):
    """A cocotb test that saves its results whether it ends or crashes."""
    def wrap(body):
        @cocotb.test(name=name)
        async def test(dut):
            results = Results(name)
            try:
                await body(dut, results)
            except Exception:
                results.save(False, traceback.format_exc(limit=6))
                raise
            results.save(True)
        return test
    return wrap


# CALIBRATION ON EVERY CORNER'S BAND TABLE, N = 6 TO 10

def calibration_scenario(corner):
    @scenario(f"calibration_{corner}")
    async def body(dut, results):
        path = TABLES / f"ring_table_{corner}.csv"
        if not results.check("calibration", corner, path.exists(), f"band table {path} present"):
            return
        table = load_table(corner)
        bench = new_bench(dut, table, corner, seed=CORNERS.index(corner) + 11)
        await bench.reset()
        for i, n in enumerate(range(6, 11)):
            await calibration_case(bench, results, "calibration", f"{corner} N {n}", n, table, first=i == 0)
    return body


for _corner in CORNERS:
    globals()[f"calibration_{_corner}"] = calibration_scenario(_corner)


# NO BAND REACHES THE TARGET

@scenario("cal_fail")
async def cal_fail(dut, results):
    base = load_table("tt")
    for factor, n in ((0.55, 10), (2.0, 6)):
        case = f"tt table x {factor}, N {n}"
        table = base.scaled(factor)
        results.check("cal_fail", case, expected(table, n) is None,
                      "the model's calibration finds no band either")
        bench = new_bench(dut, table, seed=21)
        await bench.reset()
        k0 = bench.k
        await start_auto(bench, n)
        end = await bench.in_state(["CAL_FAIL", "LOCKED"], CALIBRATION_LIMIT)
        if not results.check("cal_fail", case, end is not None and end.state == STATE["CAL_FAIL"],
                             f"{STATES[end.state]} after {bench.k - k0} cycles" if end else "no end state: a hang"):
            continue
        k1 = bench.k
        await bench.cycles(2000)
        held = bench.since(k1)
        open_at_vm = all(r.state == STATE["CAL_FAIL"] and r.levels["frc"] == FORCE_VM
                         and r.levels["ring_en"] and r.levels["run"] and r.levels["iso"]
                         and not (r.levels["pfd_en"] or r.levels["cpi_en"] or r.levels["cpp_en"])
                         for r in held)
        results.check("cal_fail", case, open_at_vm, "loop held open at vm for 2000 cycles")
        status = await bench.read(STATUS)
        results.check("cal_fail", case, status & CAL_FAIL_BIT and not status & LOCKED_BIT,
                      f"STATUS {status:#06x} flags CAL_FAIL")
        await bench.write_now(CTRL, AUTO | START)
        again = await bench.in_state(["BAND_SEARCH"], 4)
        results.check("cal_fail", case, again is not None, "a start leaves CAL_FAIL for BAND_SEARCH")


# F4: KNOWN K_VI, RANDOM COUNT PHASE

@scenario("trim_f4")
async def trim_f4(dut, results):
    n, vdd = 8, 0.7
    thresholds = loopplan.trim_thresholds()
    span = loopplan.COUNT_CYCLES * (loopplan.LEVELS[2] - loopplan.LEVELS[0]) * vdd
    # a ring linear in vint: the counted slope S is dcount, within the counts' own steps
    targets = [thresholds[0] + 0.2, thresholds[2] - 0.3, 0.5 * (thresholds[3] + thresholds[4]),
               thresholds[5] + 0.4, thresholds[6] - 0.2]
    for seed, dcount in enumerate(targets, start=31):
        kvi_over_f = dcount / span
        table = synthetic_table(vdd, n * loopplan.F_REF, kvi_over_f, 1.06)
        case = f"dcount {dcount:.1f} at band 16, seed {seed}"
        got = await calibrated_trim(dut, results, "f4", case, table, n, seed)
        if got is not None:
            band, trim, exact, ideal, read = got
            check_law(results, "f4", case, trim, read)
            results.check("f4", case, abs(trim - ideal) <= 1,
                          f"band {band}: trim {trim}, ideal {ideal} (slope {loopplan.local_slope(*exact):.2f})")


async def calibrated_trim(dut, results, group, case, table, n, seed):
    """An auto calibration at N on a fresh bench to PRESET: (band, trim, the
    exact counts at vl, vm and vh of the chosen band, the law's code for
    them, the three counts read back from KV_LO, KV_MID and KV_HI), or None
    when PRESET is not reached."""
    bench = new_bench(dut, table, seed=seed)
    await bench.reset()
    await start_auto(bench, n)
    end = await bench.in_state(["PRESET", "CAL_FAIL"], CALIBRATION_LIMIT)
    if not results.check(group, case, end is not None and end.state == STATE["PRESET"],
                         "calibration reaches PRESET"):
        return None
    band, trim = await bench.read(BAND), await bench.read(TRIM)
    read = [await bench.read(KV_LO), await bench.read(KV_MID), await bench.read(KV_HI)]
    exact = [loopplan.COUNT_CYCLES * table.frequency(band, v) / (n * loopplan.F_REF)
             for v in loopplan.levels(table.vdd)]
    return band, trim, exact, loopplan.trim_code(*exact), read


def check_law(results, group, case, trim, read):
    """R30: the code is the law's for the three counts the logic took, exactly;
    one code of slack is left only against the exact counts' ideal code."""
    want = loopplan.trim_code(*read) if read[2] > read[0] else None
    results.check(group, case, trim == want,
                  f"trim {trim} is the law's code {want} for the counts read back, "
                  f"KV_LO {read[0]}, KV_MID {read[1]}, KV_HI {read[2]}")


def curved_table(vdd, f_mid, kvi_over_f, curve, band_ratio=1.06, centre_band=16):
    """Bands f_mid * band_ratio**(b - centre_band) (1 + k x + q x^2) with x = vint - vm,
    with a point at vm, so the count at vm lies off the vl-vh line (R12)."""
    volts = [loopplan.V_WIN_LO, *(k * vdd for k in loopplan.LEVELS), vdd - loopplan.V_WIN_HI_MARGIN]
    vm = 0.5 * vdd
    freqs = [[f_mid * band_ratio ** (b - centre_band) * (1 + kvi_over_f * (v - vm) + curve * (v - vm) ** 2)
              for v in volts] for b in range(32)]
    return RingTable(volts, freqs, vdd, name="curved")


# R12: a ring curved in vint, where the vl-vh secant's code is two or three
# codes from the code of the slope at the target (codes 0, 4, 5 and 0 against
# the secant's 2); the logic must take the latter
@scenario("trim_r12")
async def trim_r12(dut, results):
    n, vdd = 8, 0.7
    cases = ((1.02, -3.0), (0.98, -2.0), (1.02, 3.0), (0.98, 3.0))     # both bends, both sides of vm
    for seed, (f_scale, curve) in enumerate(cases, start=41):
        table = curved_table(vdd, n * loopplan.F_REF * f_scale, 0.6, curve)
        case = f"f at vm x {f_scale}, curvature {curve:+.0f} /V2, seed {seed}"
        got = await calibrated_trim(dut, results, "r12", case, table, n, seed)
        if got is not None:
            band, trim, exact, ideal, read = got
            check_law(results, "r12", case, trim, read)
            secant = sum(1 for th in loopplan.trim_thresholds() if exact[2] - exact[0] < th)
            results.check("r12", case, abs(trim - ideal) <= 1,
                          f"band {band}: trim {trim}, the slope's code {ideal} (slope "
                          f"{loopplan.local_slope(*exact):.1f}); the vl-vh secant's would be {secant}")


# F5 AND REVIEW CASE 5: LOCK AND LOSS

async def manual_lock(bench, results, group, case, band, trim, n=8):
    await bench.write_now(CTRL, 0)
    await bench.write_now(BAND, band)
    await bench.write_now(TRIM, trim)
    await bench.write_now(N, n)
    k0 = bench.k
    await bench.write_now(CTRL, START)
    end = await bench.in_state(["LOCKED"], 4000)
    return results.check(group, case, end is not None, f"manual start locks in {bench.k - k0} cycles")


async def loss_case(bench, results, group, case, ratio, limit, expect_state):
    await bench.write_now(STATUS, LOSS_BIT | TIMEOUT_BIT)
    k0 = bench.k
    bench.override = drifting_edges(k0, ratio)
    end = await bench.run_until(limit, lambda r: r.state != STATE["LOCKED"])
    bench.override = None
    status = await bench.read(STATUS)
    results.check(group, case, end is not None and STATES[end.state] == expect_state and status & LOSS_BIT,
                  (f"lost after {end.k - k0} cycles (at most {limit}), to {STATES[end.state]}"
                   if end is not None else f"still LOCKED after {limit} cycles") + f", STATUS {status:#06x}")


@scenario("lock_f5")
async def lock_f5(dut, results):
    table = load_table("tt")
    want = expected(table, 8)
    bench = new_bench(dut, table, seed=41)
    await bench.reset()
    if not await manual_lock(bench, results, "f5", "manual lock at N 8", want.band, want.code):
        return

    # locked fdiv swept over +-200 ps in 1 ps steps with 3 ps rms jitter, then held at both ends
    rng = np.random.default_rng(42)
    k0 = bench.k
    sweep = list(range(-200, 201)) + list(range(200, -201, -1))

    def offset(k):
        i = (k - k0) // 2
        ps = sweep[i] if i < len(sweep) else (200 if i < len(sweep) + 256 else -200)
        return (ps + rng.normal(0.0, 3.0)) * 1e-12

    bench.override = forced_edges(offset)
    await bench.cycles(2 * len(sweep) + 1024)
    bench.override = None
    records = bench.since(k0)
    bad = [r for r in records if r.state != STATE["LOCKED"] or (r.addr == STATUS and r.rdata & LOSS_BIT)]
    results.check("f5", "offsets -200 to +200 ps, 3 ps rms", not bad,
                  f"no loss over {len(records)} cycles ({bench.dropped} edges dropped at the switches)"
                  if not bad
                  else f"left LOCKED at cycle {bad[0].k - k0}, offset step {(bad[0].k - k0) // 2}")
    await bench.in_state(["LOCKED"], 4000)

    for ratio, name in ((1.01, "1 % fast"), (0.99, "1 % slow")):
        await loss_case(bench, results, "f5", name, ratio, 4 * WINDOW, "LOCK_WAIT")
        results.check("f5", name, await bench.in_state(["LOCKED"], 4000) is not None,
                      "relocks in manual mode on the model's edges")
    for ratio, name in ((1.005, "steady 0.5 % fast"), (0.995, "steady 0.5 % slow")):
        await loss_case(bench, results, "review5", name, ratio, 12 * WINDOW, "LOCK_WAIT")
        results.check("review5", name, await bench.in_state(["LOCKED"], 4000) is not None,
                      "relocks in manual mode on the model's edges")

    await bench.write_now(CTRL, AUTO)
    await loss_case(bench, results, "f5", "1 % fast in auto mode", 1.01, 4 * WINDOW, "BAND_SEARCH")


# STANDBY, WAKE, BAD WRITES AND REVIEW CASE 1

@scenario("standby")
async def standby(dut, results):
    table = load_table("tt")
    bench = new_bench(dut, table, seed=51)
    await bench.reset()
    kept = await calibration_case(bench, results, "standby", "auto lock at N 8", 8, table, first=True)
    if kept is None:
        return

    # BAD WRITES WHILE LOCKED
    for value in (5, 11, 0, 255):
        case = f"N {value}"
        before = await read_all(bench)
        k0 = bench.k
        await bench.write_now(N, value)
        await bench.cycles(4)
        after = await read_all(bench)
        states = state_names(bench.since(k0))
        results.check("bad_writes", case, after[N] == before[N] == 8, f"N reads {after[N]}, kept 8")
        results.check("bad_writes", case, after[STATUS] & N_REFUSED_BIT, "STATUS flags the refused N")
        results.check("bad_writes", case, states == {"LOCKED"} and after[:STATUS] == before[:STATUS],
                      f"nothing else changes (states {sorted(states)})")
        await bench.write_now(STATUS, N_REFUSED_BIT)
        results.check("bad_writes", case, not await bench.read(STATUS) & N_REFUSED_BIT,
                      "the flag clears by writing it")
    for addr, value, case in ((KV_MID, 0xFF, "read-only KV_MID"), (KV_LO, 0x12, "read-only KV_LO"),
                              (BAND, 3, "BAND in auto mode")):
        before = await read_all(bench)
        k0 = bench.k
        await bench.write_now(addr, value)
        await bench.cycles(4)
        after = await read_all(bench)
        states = state_names(bench.since(k0))
        same = after[:STATUS] + after[STATUS + 1:] == before[:STATUS] + before[STATUS + 1:]
        results.check("bad_writes", case, same and states == {"LOCKED"},
                      f"registers and state unchanged (states {sorted(states)})")
        results.check("bad_writes", case, after[STATUS] & REFUSED_BIT, "STATUS flags the refused write")
        await bench.write_now(STATUS, REFUSED_BIT)

    # STANDBY AND WAKE
    case = "10 us standby at N 8, wake"
    band_before, trim_before = kept
    vint_before = bench.plant.sim.vint
    k0 = bench.k
    await bench.write_now(CTRL, AUTO | STANDBY_BIT)
    await bench.cycles(4000)
    records = bench.since(k0)
    first = next((i for i, r in enumerate(records) if r.state == STATE["STANDBY"]), len(records))
    held = records[first:]
    levels_ok = first <= 4 and all(r.state == STATE["STANDBY"] and r.levels["bias_en"] and r.levels["iso"]
                    and r.levels["frc"] == FORCE_OFF and r.levels["b"] == band_before
                    and r.levels["trim"] == trim_before
                    and not any(r.levels[x] for x in ("ring_en", "run", "pfd_en", "cpi_en", "cpp_en"))
                    for r in held)
    results.check("standby", case, levels_ok,
                  "STANDBY: ring, divider, PFD and pumps off, iso high, bias on, band and trim kept")
    results.check("standby", case, await bench.read(STATUS) & IN_STANDBY_BIT, "STATUS flags standby")
    droop = vint_before - bench.plant.sim.vint
    k1 = bench.k
    await bench.write_now(CTRL, AUTO)
    end = await bench.in_state(["LOCKED"], 4000)
    woke = bench.since(k1)
    results.check("standby", case, end is not None and not state_names(woke) & {"BAND_SEARCH", "KVCO"},
                  f"relocks without a band search, LOCKED {bench.k - k1} cycles after the wake write "
                  f"(model droop {droop * 1e3:.2f} mV)")
    results.check("standby", case, all(r.levels["b"] == band_before and r.levels["trim"] == trim_before
                                       for r in woke), "band and trim kept through the wake")
    check_close(results, "close", case, bench.since(k0), forced=False)
    await settle_locked(bench, results, "standby", case)

    # REVIEW CASE 1: LOCKED AT N 6, STANDBY, N 10, WAKE
    case = "locked at N 6, standby, N 10, wake"
    if await calibration_case(bench, results, "review1", case + " (N 6)", 6, table, first=False) is None:
        return
    await bench.write_now(CTRL, AUTO | STANDBY_BIT)
    k0 = bench.k
    await bench.write_now(N, 10)
    await bench.cycles(200)
    results.check("review1", case, state_names(bench.since(k0)) == {"STANDBY"},
                  "the N write in standby waits for the wake")
    k1 = bench.k
    await bench.write_now(CTRL, AUTO)
    await bench.cycles(2)
    results.check("review1", case, STATE["BAND_SEARCH"] in {r.state for r in bench.since(k1)},
                  "the wake recalibrates")
    end = await bench.in_state(["LOCKED", "CAL_FAIL"], CALIBRATION_LIMIT)
    want = expected(table, 10)
    band = await bench.read(BAND)
    results.check("review1", case, end is not None and end.state == STATE["LOCKED"],
                  f"LOCKED at N 10 after {bench.k - k1} cycles")
    if want is not None and band != want.band:
        results.miss("review1", case, f"band {band}, the model's calibration band {want.band}")
    if want is not None:
        check_band(results, "review1", case, table, 10, band, want)

    # LOCK_WAIT TIMEOUT IN AUTO MODE: the ring slows during standby until the kept band
    # falls 20 % short of the target with vint at the rail, beyond what vprop can add
    await bench.write_now(CTRL, AUTO | STANDBY_BIT)
    await bench.cycles(100)
    factor = 0.8 * 10 * loopplan.F_REF / table.frequency(band, table.vdd)
    drifted = table.scaled(factor)
    case = f"auto mode, ring x {factor:.3f} after standby"
    bench.plant.table, bench.plant.key = drifted, None
    await bench.write_now(STATUS, LOSS_BIT | TIMEOUT_BIT)
    await bench.write_now(CTRL, AUTO)
    entered = await bench.in_state(["LOCK_WAIT"], 100)
    k1 = bench.k
    end = await bench.run_until(TIMEOUT + 200, lambda r: r.state != STATE["LOCK_WAIT"])
    status = await bench.read(STATUS)
    waited = bench.k - k1
    results.check("review1", case,
                  entered is not None and end is not None and end.state == STATE["BAND_SEARCH"]
                  and TIMEOUT - 8 <= waited <= TIMEOUT + 8 and status & LOSS_BIT and status & TIMEOUT_BIT,
                  f"LOCK_WAIT left for BAND_SEARCH after {waited} cycles, STATUS {status:#06x}")
    end = await bench.in_state(["LOCKED", "CAL_FAIL"], CALIBRATION_LIMIT)
    results.check("review1", case, end is not None and end.state == STATE["LOCKED"]
                  and expected(drifted, 10) is not None, "recalibrated and LOCKED on the slower ring")

    # LOCK_WAIT TIMEOUT IN MANUAL MODE: band 0 cannot reach 4.0 GHz
    case = "manual mode, band 0 at N 10"
    await bench.write_now(CTRL, 0)
    await bench.write_now(BAND, 0)
    await bench.write_now(STATUS, LOSS_BIT | TIMEOUT_BIT)
    await bench.write_now(CTRL, START)
    entered = await bench.in_state(["LOCK_WAIT"], 200)
    k1 = bench.k
    await bench.cycles(TIMEOUT + 600)
    status = await bench.read(STATUS)
    held = bench.since(k1)
    closed = all(r.state == STATE["LOCK_WAIT"] and r.levels["pfd_en"] and r.levels["cpi_en"]
                 and not r.levels["iso"] for r in held)
    results.check("review1", case, entered is not None and closed and status & TIMEOUT_BIT
                  and not status & LOSS_BIT,
                  f"timeout flagged (STATUS {status:#06x}), loop held closed in LOCK_WAIT")


# REVIEW CASE 4: ADJACENT N WRITES WHILE LOCKED AND IN STANDBY

@scenario("review4")
async def review4(dut, results):
    table = load_table("tt")
    bench = new_bench(dut, table, seed=61)
    await bench.reset()
    if await calibration_case(bench, results, "review4", "N 9 from start", 9, table, first=True) is None:
        return
    for n, name in ((10, "9 to 10 while LOCKED"), (9, "10 to 9 while LOCKED")):
        await calibration_case(bench, results, "review4", name, n, table, first=False, settle=False)
    for n, name in ((10, "9 to 10 in standby"), (9, "10 to 9 in standby")):
        await bench.write_now(CTRL, AUTO | STANDBY_BIT)
        k0 = bench.k
        await bench.write_now(N, n)
        await bench.cycles(100)
        results.check("review4", name, state_names(bench.since(k0)) == {"STANDBY"},
                      "no band search while in standby")
        k1 = bench.k
        await bench.write_now(CTRL, AUTO)
        await bench.cycles(2)
        results.check("review4", name, STATE["BAND_SEARCH"] in {r.state for r in bench.since(k1)},
                      "the wake restarts BAND_SEARCH")
        end = await bench.in_state(["LOCKED", "CAL_FAIL"], CALIBRATION_LIMIT)
        want = expected(table, n)
        band, trim = await bench.read(BAND), await bench.read(TRIM)
        results.check("review4", name, end is not None and end.state == STATE["LOCKED"],
                      f"LOCKED at N {n} after {bench.k - k1} cycles")
        if want is not None and (band, trim) != (want.band, want.code):
            results.miss("review4", name, f"band {band} trim {trim}, the model's calibration band "
                                          f"{want.band} trim {want.code}")
        if want is not None:
            check_band(results, "review4", name, table, n, band, want)


# F7 BAND EDGES AND REVIEW CASE 2

def edge_tables():
    base = load_table("tt")
    target = 8 * loopplan.F_REF
    vm = 0.35
    top = base.vdd - loopplan.V_WIN_HI_MARGIN
    mid = math.sqrt(base.frequency(22, vm) * base.frequency(23, vm))
    yield "between bands 22 and 23", base.scaled(target / mid)
    yield "band 0 at 0.21 V", base.scaled(target / base.frequency(0, 0.21))
    yield "band 31 at vdd - 0.21 V", base.scaled(target / base.frequency(31, top - 0.01))
    yield "band 0 at 0.19 V", base.scaled(target / base.frequency(0, 0.19))
    yield "band 31 at vdd - 0.19 V", base.scaled(target / base.frequency(31, top + 0.01))
    # review case 2: bands 0.18 V apart referred to vint, a target midway between two
    kf = 0.77
    step = (1 + kf * 0.09) ** 2
    yield "review 2: target 0.09 V from vm in both bands", synthetic_table(
        0.7, target / (1 + kf * 0.09), kf, step)


@scenario("band_edges_f7")
async def band_edges_f7(dut, results):
    for seed, (case, table) in enumerate(edge_tables(), start=71):
        group = "review2" if case.startswith("review") else "f7"
        want = expected(table, 8)
        bench = new_bench(dut, table, seed=seed)
        await bench.reset()
        k0 = bench.k
        await start_auto(bench, 8)
        end = await bench.in_state(["LOCKED", "CAL_FAIL"], CALIBRATION_LIMIT)
        if end is None:
            results.check(group, case, False, "no end state: a hang")
            continue
        band = await bench.read(BAND)
        if want is None:
            if end.state == STATE["CAL_FAIL"]:
                results.check(group, case, True, "CAL_FAIL, as the model's calibration")
                if "0.21 V" in case:
                    # rule 2: a target a band reaches inside the window never ends in CAL_FAIL
                    results.miss(group, case, "CAL_FAIL, though the band reaches the target 0.01 V "
                                              "inside the window (the line through the vl and vh counts "
                                              "puts it outside)")
            else:
                results.miss(group, case, f"LOCKED in band {band}; the model's calibration ends in CAL_FAIL")
            continue
        results.check(group, case, end.state == STATE["LOCKED"],
                      f"{STATES[end.state]} after {bench.k - k0} cycles; the model's calibration "
                      f"takes band {want.band} at {want.v_target:.3f} V")
        if band != want.band:
            results.miss(group, case, f"band {band}, the model's calibration band {want.band}")
        check_band(results, group, case, table, 8, band, want)
        if end.state == STATE["LOCKED"]:
            # The rule accepts by the vint extrapolated from vl and vh; a ring that bends
            # outside vl..vh can lock just outside the window, a listed miss of the rule.
            vint = bench.plant.sim.vint
            if not loopplan.V_WIN_LO <= vint <= table.vdd - loopplan.V_WIN_HI_MARGIN:
                results.miss(group, case, f"model vint {vint:.3f} V at lock outside the window, "
                                          f"extrapolated {want.v_target:.3f} V")
            check_close(results, "close", case, bench.since(k0), forced=True)


# R17: A STANDBY THAT CUTS INTO CALIBRATION, PRESET OR CLOSE WAKES THROUGH THE VM FORCE

def standby_cuts():
    """(case, auto mode, state the standby is written in, cycles into it)."""
    yield "auto, in BAND_SEARCH", True, "BAND_SEARCH", 300
    yield "auto, in KVCO", True, "KVCO", 300
    yield "auto, two cycles into PRESET", True, "PRESET", 2
    yield "auto, in CLOSE with the ring stopped", True, "CLOSE", 1
    yield "auto, in CLOSE after the start edge", True, "CLOSE", STOP + 2
    yield "manual, two cycles into PRESET", False, "PRESET", 2
    yield "manual, in CLOSE after the start edge", False, "CLOSE", STOP + 2


@scenario("standby_r17")
async def standby_r17(dut, results):
    table = load_table("tt")
    want = expected(table, 8)
    for seed, (case, auto, state, into) in enumerate(standby_cuts(), start=81):
        bench = new_bench(dut, table, seed=seed)
        await bench.reset()
        mode = AUTO if auto else 0
        await start_mode(bench, auto, want)
        reached = await bench.in_state([state], CALIBRATION_LIMIT)
        if not results.check("r17", case, reached is not None, f"{state} reached"):
            continue
        await bench.cycles(into)
        await bench.write_now(CTRL, mode | STANDBY_BIT)
        await bench.cycles(200)
        results.check("r17", case, bench.trace[-1].state == STATE["STANDBY"], "in STANDBY")
        k1 = bench.k
        await bench.write_now(CTRL, mode)
        end = await bench.in_state(["LOCKED", "CAL_FAIL"], CALIBRATION_LIMIT)
        results.check("r17", case, end is not None and end.state == STATE["LOCKED"],
                      f"LOCKED {bench.k - k1} cycles after the wake write" if end is not None
                      else "no end state after the wake: a hang")
        check_close(results, "r17", case, bench.since(k1), forced=True)


# R18: A LOOP THAT NEVER LOCKS ENDS IN CAL_FAIL; A TIMEOUT IS A ONE-CYCLE EVENT

def edges_in_cycle(nxt, lo, hi, period):
    """The evenly spaced edges from nxt[0] that fall in (lo, hi]; nxt[0] moves on
    to the first edge after hi, so the phase carries into the next cycle."""
    out = []
    while nxt[0] <= hi:
        if nxt[0] > lo:
            out.append(nxt[0])
        nxt[0] += period
    return out


def never_locking(bench, ratio=1.05):
    """fdiv at ratio times the reference frequency whenever the logic is in
    LOCK_WAIT, so no 64-cycle window ever counts 64; the plant's edges elsewhere."""
    period = T_REF / ratio
    nxt = []

    def source(k, plant_edges):
        if bench.trace[-1].state != STATE["LOCK_WAIT"]:
            nxt.clear()
            return plant_edges
        lo, hi = k * T_REF, (k + 1) * T_REF
        if not nxt:
            nxt.append(hi)
        return edges_in_cycle(nxt, lo, hi, period)
    return source


@scenario("timeouts_r18")
async def timeouts_r18(dut, results):
    table = load_table("tt")
    want = expected(table, 8)
    limit = 3 * (CALIBRATION_LIMIT + TIMEOUT)
    for seed, auto in ((91, True), (92, False)):
        case = f"{'auto' if auto else 'manual'} mode, fdiv 5 % fast in LOCK_WAIT"
        bench = new_bench(dut, table, seed=seed)
        await bench.reset()
        bench.override = never_locking(bench)
        k0 = bench.k
        await start_mode(bench, auto, want)
        if not auto:
            # the first timeout, then the flag cleared: it must stay clear (a one-cycle event)
            await bench.in_state(["LOCK_WAIT"], 2000)
            k1 = bench.k
            await bench.cycles(TIMEOUT + 20)
            first = await bench.read(STATUS)
            await bench.write_now(STATUS, TIMEOUT_BIT)
            await bench.cycles(50)
            after = await bench.read(STATUS)
            results.check("r18", case, first & TIMEOUT_BIT and not after & TIMEOUT_BIT
                          and bench.trace[-1].state == STATE["LOCK_WAIT"],
                          f"timeout {bench.k - k1 - 50} cycles into LOCK_WAIT flagged (STATUS {first:#06x}), "
                          f"cleared by its write and clear 50 cycles later ({after:#06x}), still waiting")
        end = await bench.in_state(["CAL_FAIL", "LOCKED"], limit)
        records = bench.since(k0)
        entries = sum(1 for i in range(1, len(records))
                      if records[i].state == STATE["LOCK_WAIT"] and records[i - 1].state != STATE["LOCK_WAIT"])
        waited = sum(1 for r in records if r.state == STATE["LOCK_WAIT"])
        searches = sum(1 for i in range(1, len(records))
                       if records[i].state == STATE["BAND_SEARCH"] and records[i - 1].state != STATE["BAND_SEARCH"])
        # three timeouts: three entries in auto mode, one wait of three timeouts in manual
        three = abs(waited - 3 * TIMEOUT) <= 8 and entries == (3 if auto else 1)
        results.check("r18", case, end is not None and end.state == STATE["CAL_FAIL"] and three,
                      (f"{STATES[end.state]} after {waited} cycles in LOCK_WAIT over {entries} entries "
                       f"and {searches} band searches" if end is not None
                       else f"no CAL_FAIL within {limit} cycles ({entries} entries in LOCK_WAIT): "
                       "the loop retries for ever"))
        if end is None:
            continue
        k2 = bench.k
        await bench.cycles(500)
        held = bench.since(k2)
        status = await bench.read(STATUS)
        results.check("r18", case, all(r.state == STATE["CAL_FAIL"] and r.levels["frc"] == FORCE_VM
                                       and r.levels["iso"] and not r.levels["pfd_en"] for r in held)
                      and status & CAL_FAIL_BIT and status & TIMEOUT_BIT,
                      f"loop held open at vm, STATUS {status:#06x} flags CAL_FAIL and the timeout")
        bench.override = None


# R32: THE LOGIC AND THE MODEL AT THE EDGES OF THE BAND JUDGEMENT
# fdiv forced at a fixed ratio to the reference for each band and force level,
# so each 8192-cycle count is exactly the one asked for; the model calibrates
# from a ring with the same counts, and both must take the same steps.

def counted_ratio(counts):
    """ratio(band, force) of fdiv to f_ref: counts[band] = (at vl, vm, vh) over
    COUNT_CYCLES; bands not given lie 1.2 times apart at each level from band 16."""
    def ratio(band, force):
        row = counts.get(band) or tuple(c * 1.2 ** (band - 16) for c in counts[16])
        return row[{1: 0, 2: 1, 3: 2}[force]] / loopplan.COUNT_CYCLES
    return ratio


def counted_edges(bench, ratio):
    """fdiv at ratio(band, force) times f_ref while the ring runs under a force,
    evenly spaced, its phase carried across a change of band or level."""
    nxt = []

    def source(k, plant_edges):
        levels = bench.trace[-1].levels
        if not (levels["ring_en"] and levels["run"] and levels["frc"]):
            nxt.clear()
            return []
        lo, hi = k * T_REF, (k + 1) * T_REF
        period = T_REF / ratio(levels["b"], levels["frc"])
        if not nxt:
            nxt.append(lo + 0.37 * T_REF)
        return edges_in_cycle(nxt, lo, hi, period)
    return source


def counted_model(counts, vdd, n):
    """model/calib.py on a ring whose counts floor to the same integers."""
    ratio = counted_ratio(counts)
    forces = dict(zip(loopplan.levels(vdd), (1, 2, 3)))

    def ring(points):
        return [(ratio(b, forces[v]) * loopplan.COUNT_CYCLES + 0.5) * n * loopplan.F_REF
                / loopplan.COUNT_CYCLES for b, v, _ in points]
    try:
        return calib.calibrate(ring, vdd, [n], log=lambda line: None)[n]
    except calib.CalFail:
        return None


def judgement_cases():
    # counts that straddle the target in band 16: no rise, s = 0, the slower neighbour
    yield "counts 8193 at vl and 8191 at vh in band 16", {
        15: (8000, 8150, 8300), 16: (8193, 8192, 8191), 17: (8100, 8250, 8400)}
    # 77 |s| = 150 dcount: the target at 0.50 V and at 0.20 V of 0.7 V
    yield "counts 7738 and 8046, on the window's top", {16: (7738, 7892, 8046)}
    yield "counts 8338 and 8646, on the window's bottom", {16: (8338, 8492, 8646)}


@scenario("judgement_r32")
async def judgement_r32(dut, results):
    n, table = 8, load_table("tt")
    for seed, (case, counts) in enumerate(judgement_cases(), start=101):
        want = counted_model(counts, table.vdd, n)
        bench = new_bench(dut, table, seed=seed)
        await bench.reset()
        bench.override = counted_edges(bench, counted_ratio(counts))
        k0 = bench.k
        await start_auto(bench, n)
        end = await bench.in_state(["PRESET", "CAL_FAIL"], CALIBRATION_LIMIT)
        bench.override = None
        records = bench.since(k0)
        tried = []
        for r in records:
            if r.state == STATE["KVCO"] and (not tried or tried[-1] != r.levels["b"]):
                tried.append(r.levels["b"])
        model_tried = [] if want is None else [b for b, _ in want.tried]
        results.check("r32", case, end is not None and (end.state == STATE["PRESET"]) == (want is not None),
                      f"{STATES[end.state] if end else 'no end state'}; the model "
                      + ("accepts band {}".format(want.band) if want else "ends in CAL_FAIL"))
        results.check("r32", case, want is not None and tried == model_tried,
                      f"bands counted in KVCO {tried}, the model's {model_tried}")
        if want is None or end is None:
            continue
        got = [await bench.read(a) for a in (BAND, TRIM, KV_LO, KV_MID, KV_HI)]
        results.check("r32", case, got == [want.band, want.code, want.count_lo, want.count_mid, want.count_hi],
                      f"band {got[0]}, trim {got[1]}, counts {got[2]}, {got[3]}, {got[4]}; the model's "
                      f"{want.band}, {want.code}, {want.count_lo}, {want.count_mid}, {want.count_hi}")


# R33: IN MANUAL MODE A LOSS WAITS FOR FOUR NEW GOOD WINDOWS

@scenario("relock_r33")
async def relock_r33(dut, results):
    table = load_table("tt")
    want = expected(table, 8)
    bench = new_bench(dut, table, seed=111)
    await bench.reset()
    case = "manual mode, fdiv stopped 300 cycles in LOCKED"
    if not await manual_lock(bench, results, "r33", case, want.band, want.code):
        return
    await bench.cycles(3 * WINDOW)
    await bench.write_now(STATUS, LOSS_BIT | TIMEOUT_BIT)
    k0 = bench.k
    bench.override = lambda k, edges: []
    await bench.cycles(300)
    bench.override = None
    k1 = bench.k
    end = await bench.in_state(["LOCKED"], 8 * WINDOW)
    status = await bench.read(STATUS)
    records = bench.since(k0)
    states = [r.state for r in records]
    entries = [records[i].k for i in range(1, len(records))
               if states[i] == STATE["LOCKED"] and states[i - 1] != STATE["LOCKED"]]
    left = next((r.k for r in records if r.state != STATE["LOCKED"]), None)
    results.check("r33", case, left is not None and left - k0 <= 8 and status & LOSS_BIT,
                  f"loss {None if left is None else left - k0} cycles after fdiv stopped, "
                  f"STATUS {status:#06x}")
    relock = entries[0] - k1 if entries else None
    results.note("r33", case, f"left LOCKED {None if left is None else left - k0} cycles after fdiv stopped; "
                              f"LOCKED again {relock} cycles after it returned")
    results.check("r33", case, len(entries) == 1 and 4 * WINDOW <= relock <= 6 * WINDOW + 8,
                  f"LOCKED entered {len(entries)} times after the loss, first {relock} cycles after fdiv "
                  f"returned (four new windows: at least {4 * WINDOW})" if entries
                  else f"no LOCKED within {8 * WINDOW} cycles after fdiv returned")


# R34: A RING THAT DRIFTS PAST THE WINDOW AFTER LOCK SLIPS, AND THE LOGIC RECALIBRATES

@scenario("drift_r34")
async def drift_r34(dut, results):
    n, table = 8, load_table("tt")
    bench = new_bench(dut, table, seed=121)
    await bench.reset()
    kept = await calibration_case(bench, results, "r34", "auto lock at N 8", n, table, first=True)
    if kept is None:
        return
    band, _ = kept
    vdd = table.vdd
    # the band's reach with vint and vprop both at vdd, the pumps' range's top
    kvp = loopplan.RHO / loopplan.KAPPA * table.kvi(band)
    reach = table.frequency(band, vdd) + kvp * (vdd - vdd / 2)
    final = 0.97 * n * loopplan.F_REF / reach
    case = f"ring slowed to x {final:.3f} over 10 us after lock in band {band}"
    await bench.write_now(STATUS, LOSS_BIT | TIMEOUT_BIT)
    ramp, step = 4000, 16
    seen = dict(vprop=0.0, vint=0.0)

    def watch(record):
        if record.state != STATE["LOCKED"]:
            return True
        seen["vprop"] = max(seen["vprop"], bench.plant.sim.vprop)
        seen["vint"] = bench.plant.sim.vint          # after the last cycle in LOCKED
        return False

    k0, end = bench.k, None
    for i in range(0, ramp + 2000, step):
        factor = 1 + (final - 1) * min(i / ramp, 1.0)
        bench.plant.table, bench.plant.key = table.scaled(factor), None
        end = await bench.cycles(step, until=watch)
        if end is not None:
            break
    drifted = table.scaled(final)
    bench.plant.table, bench.plant.key = drifted, None
    status = await bench.read(STATUS)
    results.check("r34", case, end is not None and end.state == STATE["BAND_SEARCH"] and status & LOSS_BIT,
                  (f"loss after {end.k - k0} cycles of drift (x {factor:.3f}), to {STATES[end.state]}"
                   if end is not None else f"still LOCKED after {bench.k - k0} cycles") + f", STATUS {status:#06x}")
    results.note("r34", case, f"{bench.k - k0} cycles of drift; in LOCKED vint {seen['vint']:.3f} V at "
                              f"the last cycle, vprop at most {seen['vprop']:.3f} V")
    results.check("r34", case, seen["vint"] >= vdd - loopplan.V_WIN_HI_MARGIN and seen["vprop"] <= vdd,
                  f"vint {seen['vint']:.3f} V past the window's top at the loss, vprop at most "
                  f"{seen['vprop']:.3f} V (vdd {vdd})")
    if end is None:
        return
    k1 = bench.k
    relocked = await bench.in_state(["LOCKED", "CAL_FAIL"], CALIBRATION_LIMIT)
    again = expected(drifted, n)
    new_band = await bench.read(BAND)
    results.check("r34", case, relocked is not None and relocked.state == STATE["LOCKED"] and again is not None
                  and new_band > band,
                  f"recalibrated: band {new_band} (was {band}), LOCKED {bench.k - k1} cycles after the loss"
                  if relocked is not None and relocked.state == STATE["LOCKED"]
                  else "no LOCKED after the loss")
    results.note("r34", case, f"recalibrated to band {new_band} (was {band}), "
                              f"{STATES[relocked.state] if relocked else 'no end state'} {bench.k - k1} cycles "
                              "after the loss")
    if again is not None:
        check_band(results, "r34", case, drifted, n, new_band, again)
        await bench.write_now(STATUS, LOSS_BIT)
        await settle_locked(bench, results, "r34", case)
