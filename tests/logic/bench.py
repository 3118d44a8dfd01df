import heapq
import json
import math
import os
import pathlib
from collections import deque

from cocotb.triggers import ReadOnly, Timer

from model import loopplan

T_FS = 2_500_000                # reference period
HALF_FS = T_FS // 2
FDIV_HIGH_FS = 100_000          # fdiv pulse width; fdiv's period is never below 700 ps
T_REF = T_FS * 1e-15
GUARD_FS = T_FS // 4            # closer fdiv edges come only from switching sources

STATES = ["RESET", "BIAS_WAIT", "BAND_SEARCH", "KVCO", "PRESET", "CLOSE",
          "LOCK_WAIT", "LOCKED", "STANDBY", "CAL_FAIL"]
STATE = {name: i for i, name in enumerate(STATES)}

CTRL, N, BAND, TRIM, STATUS, KV_LO, KV_HI, KV_MID = range(8)
AUTO, STANDBY_BIT, START = 1, 2, 4
LOCKED_BIT, CAL_FAIL_BIT, LOSS_BIT, TIMEOUT_BIT, N_REFUSED_BIT, REFUSED_BIT, IN_STANDBY_BIT = (
    1, 2, 4, 8, 16, 32, 64)

FORCE_OFF, FORCE_VL, FORCE_VM, FORCE_VH = 0, 1, 2, 3

# LEVELS WORD
# bit fields of logic_bench.levels, least significant first
FIELDS = [("b", 5), ("trim", 3), ("nc3", 1), ("a", 2), ("run", 1), ("ring_en", 1),
          ("pfd_en", 1), ("cpi_en", 1), ("cpp_en", 1), ("iso", 1), ("frc", 2), ("bias_en", 1)]
_decoded = {}


def decode(word):
    levels = _decoded.get(word)
    if levels is None:
        levels, shift = {}, 0
        for name, width in FIELDS:
            levels[name] = (word >> shift) & ((1 << width) - 1)
            shift += width
        _decoded[word] = levels
    return levels


class Record:
    __slots__ = ("k", "word", "state", "addr", "rdata")

    def __init__(self, k, word, state, addr, rdata):
        self.k, self.word, self.state, self.addr, self.rdata = k, word, state, addr, rdata

    @property
    def levels(self):
        return decode(self.word)


class Results:
    """Checks and calibration misses of one scenario, saved for benches/logic.py."""

    def __init__(self, scenario):
        self.scenario = scenario
        self.rows = []

    def check(self, group, case, ok, what):
        self.rows.append(dict(group=group, case=case, kind="check", ok=bool(ok), what=what))
        return bool(ok)

    def miss(self, group, case, what):
        self.rows.append(dict(group=group, case=case, kind="miss", ok=False, what=what))

    def note(self, group, case, what):
        self.rows.append(dict(group=group, case=case, kind="note", ok=True, what=what))

    def save(self, completed, error=""):
        folder = pathlib.Path(os.environ.get("LOGIC_RESULTS", "."))
        folder.mkdir(parents=True, exist_ok=True)
        text = json.dumps(dict(scenario=self.scenario, completed=completed, error=error,
                               rows=self.rows), indent=1)
        (folder / f"{self.scenario}.json").write_text(text)


class Bench:
    """Drives ref and fdiv of logic_bench cycle by cycle around a plant."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.k = 0
        self.trace = []
        self.queue = deque()            # ("write", addr, data) or ("read", addr, slot)
        self.active = None              # the access driven this cycle
        self.fall_at = None             # pending fdiv fall, fs from the cycle's rising edge
        self.fdiv_high = False
        self.later = []                 # fdiv edges beyond this cycle (s)
        self.last_rise = None           # fs from this cycle's rising edge
        self.dropped = 0
        self.override = None            # callable(k, plant_edges) -> fdiv edges (s)

    # TIME
    def now(self):
        return self.k * T_REF

    # STARTUP
    async def reset(self, cycles=8):
        dut = self.dut
        dut.reset_n.value = 0
        dut.ref_clock.value = 0
        dut.fdiv.value = 0
        dut.we.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        await Timer(HALF_FS, unit="fs")
        await self.cycles(cycles)
        dut.reset_n.value = 1
        await self.cycles(4)

    # REGISTER ACCESS
    def write(self, addr, data):
        self.queue.append(("write", addr, data, None))

    async def read(self, addr):
        slot = []
        self.queue.append(("read", addr, 0, slot))
        while not slot:
            await self.cycles(1)
        return slot[0]

    async def write_now(self, addr, data):
        """Writes, then runs until the write has been taken (two edges)."""
        self.write(addr, data)
        while self.queue or self.active is not None:
            await self.cycles(1)

    # CYCLES
    async def cycles(self, count, until=None):
        """Runs up to `count` cycles; stops early, returning the record, when until(record)."""
        dut = self.dut
        for _ in range(count):
            dut.ref_clock.value = 1
            await ReadOnly()
            record = Record(self.k, int(dut.levels.value), int(dut.state.value),
                            int(dut.addr.value), int(dut.rdata.value))
            self.trace.append(record)
            if self.active is not None and self.active[0] == "read" and self.active[1] == record.addr:
                self.active[3].append(record.rdata)

            t = self.now()
            self.plant.apply(t, record.levels)
            edges = self.plant.step(t + T_REF)
            if self.override is not None:
                edges = self.override(self.k, edges)
            rises = []
            for e in sorted(self.later + list(edges)):
                fs = round(e * 1e15) - self.k * T_FS
                if fs > T_FS:
                    rises.append(fs)
                elif self.last_rise is not None and fs < self.last_rise + GUARD_FS:
                    self.dropped += 1      # an artefact of switching between plant and forced edges
                else:
                    rises.append(max(fs, 1))
                    self.last_rise = max(fs, 1)
            self.later = [(self.k * T_FS + fs) * 1e-15 for fs in rises if fs > T_FS]
            rises = [fs for fs in rises if fs <= T_FS]
            if self.last_rise is not None:
                self.last_rise -= T_FS
            self.k += 1

            # events of this cycle, fs after its rising edge
            events = [(HALF_FS, 1, "ref")] + [(r, 2, "rise") for r in rises]
            if self.fall_at is not None:
                events.append((self.fall_at, 0, "fall"))
                self.fall_at = None
            heapq.heapify(events)
            at = 0
            while events:
                offset, _, kind = heapq.heappop(events)
                if offset > at:
                    await Timer(offset - at, unit="fs")
                    at = offset
                if kind == "ref":
                    dut.ref_clock.value = 0
                    self._access()
                elif kind == "fall":
                    dut.fdiv.value = 0
                    self.fdiv_high = False
                else:
                    if self.fdiv_high:
                        raise RuntimeError(f"fdiv rises again before falling at cycle {self.k}")
                    dut.fdiv.value = 1
                    self.fdiv_high = True
                    fall = offset + FDIV_HIGH_FS
                    if fall < T_FS:
                        heapq.heappush(events, (fall, 0, "fall"))
                    else:
                        self.fall_at = max(fall - T_FS, 1)   # never in the read-only step
            if T_FS > at:
                await Timer(T_FS - at, unit="fs")
            if until is not None and until(record):
                return record
        return None

    def _access(self):
        dut = self.dut
        if self.active is not None and self.active[0] == "read" and not self.active[3]:
            return                       # the read is recorded at the next rising edge
        self.active = self.queue.popleft() if self.queue else None
        if self.active is None:
            dut.we.value = 0
            dut.addr.value = STATUS
        elif self.active[0] == "write":
            dut.we.value = 1
            dut.addr.value = self.active[1]
            dut.wdata.value = self.active[2]
        else:
            dut.we.value = 0
            dut.addr.value = self.active[1]

    async def run_until(self, limit, predicate):
        """Cycles until predicate(record) holds; the record, or None after `limit` cycles."""
        return await self.cycles(limit, until=predicate)

    async def in_state(self, names, limit):
        wanted = {STATE[n] for n in names}
        return await self.run_until(limit, lambda r: r.state in wanted)

    # TRACE QUERIES
    def since(self, k0):
        start = k0 - self.trace[0].k
        return self.trace[start:]

    def status(self, record):
        return record.rdata if record.addr == STATUS else None


def forced_edges(offsets_s):
    """An fdiv edge each reference cycle at a given offset from its reference edge. In the
    first cycle the plant's edges up to half a period before the first forced one stay."""
    first = []

    def source(k, plant_edges):
        edge = (k + 1) * T_REF + offsets_s(k)
        kept = []
        if not first:
            first.append(edge)
            kept = [e for e in plant_edges if e < edge - 0.5 * T_REF]
        return kept + [edge]
    return source


def drifting_edges(k0, ratio):
    """fdiv at ratio times the reference frequency from reference edge k0 + 1 on."""
    period = T_REF / ratio
    t0 = (k0 + 1) * T_REF

    def source(k, plant_edges):
        lo, hi = k * T_REF, (k + 1) * T_REF
        out = [e for e in plant_edges if e < t0 - 0.5 * T_REF] if k == k0 else []
        j = max(math.ceil((lo - t0) / period - 1e-9), 0)
        while t0 + j * period <= hi:
            if t0 + j * period > lo:
                out.append(t0 + j * period)
            j += 1
        return out
    return source


def window_fractions():
    """The integral-node window as fractions of vdd at the nominal 0.7 V (the logic's constants)."""
    return loopplan.V_WIN_LO / 0.7, 1 - loopplan.V_WIN_HI_MARGIN / 0.7
