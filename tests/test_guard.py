"""The guards on a hung run count CPU seconds, never the clock, and a bench
starts no more ngspice runs at once than it has cores."""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from decks import guard, loopdeck, ringsim, spice  # noqa: E402

HUNG = """* a deck made to hang: a control loop that never ends
V1 a 0 1
R1 a 0 1k
.control
let k = 0
while k >= 0
  let k = k + 1
end
echo hokku-run-complete
.endc
.end
"""

SLOW = """* a slow deck that uses almost no CPU: it waits {seconds} s on the clock
V1 a 0 1
R1 a 0 1k
.control
op
shell sleep {seconds}
echo hokku-run-complete
.endc
.end
"""


def deck(tmp_path, name, text):
    path = tmp_path / name / f"{name}.sp"
    path.parent.mkdir()
    path.write_text(text)
    return path


def test_hung_deck_is_stopped_by_its_cpu_count(tmp_path):
    with pytest.raises(spice.SimError, match="used its 2 CPU seconds"):
        spice.run(deck(tmp_path, "hung", HUNG), cpu_s=2)


def test_slow_deck_is_not_stopped(tmp_path):
    # three seconds on the clock against a one-second CPU allowance
    t0 = time.time()
    out, secs = spice.run(deck(tmp_path, "slow", SLOW.format(seconds=3)), cpu_s=1)
    assert "hokku-run-complete" in out
    assert secs >= 3 and time.time() - t0 >= 3


def test_cpu_of_each_run_is_counted_by_group(tmp_path):
    before = spice.COST["test group"]
    usage = {}
    spice.run(deck(tmp_path, "quick", SLOW.format(seconds=0)), cpu_s=5, usage=usage, group="test group")
    assert usage["cpu"] >= 0
    assert spice.COST["test group"] == pytest.approx(before + usage["cpu"])


def test_hung_process_is_stopped_and_slow_one_is_not():
    with pytest.raises(guard.GuardStop, match="busy loop used its 1 CPU seconds"):
        guard.run(["bash", "-c", "while :; do :; done"], 1, "busy loop")
    done = guard.run(["bash", "-c", "sleep 2; echo woke"], 1, "sleeper", capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "woke"


def test_allowance_grows_with_the_count():
    assert guard.allowance(0, 0.01, 20) == pytest.approx(guard.MULTIPLE * 20)
    assert guard.allowance(1000, 0.01, 20) == pytest.approx(guard.MULTIPLE * 30)
    assert guard.allowance(2000, 0.01) > guard.allowance(1000, 0.01)
    for bad in ((-1, 0.01), (10, 0.0), (10, -0.01)):
        with pytest.raises(ValueError):
            guard.allowance(*bad)


def test_tran_points_known_answer():
    text = "tran 5e-12 1e-9 0 5e-12 uic\n.tran 2p 30.6n 0 1p\n  tran 1n 10n\n.include x.sp\n"
    assert guard.tran_points(text) == 200 + 30600 + 10
    assert guard.tran_points("op\n") == 0
    with pytest.raises(ValueError):
        guard.tran_points("tran 5x 1e-9\n")


def test_ring_deck_counts_its_points(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt phase_buf a y vdd vss\n.ends phase_buf\n")
    one = ringsim._deck(tmp_path / "h.spice", net, [], 0.7, [(31, [(0, 0.35, 0.35)])], 0.0, 1.0, 3, 4)
    two = ringsim._deck(tmp_path / "h.spice", net, [], 0.7, [(31, [(0, 0.35, 0.35), (1, 0.4, 0.35)])],
                        0.0, 1.0, 3, 4)
    assert two[2] > one[2] > 0
    assert guard.tran_points(one[0]) == one[2]


def test_every_loop_part_has_a_recorded_cost():
    assert set(loopdeck.POINT_COST_S) == set(loopdeck.PARTS) | {"start"}
    assert all(v > 0 for v in loopdeck.POINT_COST_S.values())


def test_workers_follow_the_affinity():
    code = ("import os, sys; sys.path.insert(0, %r); os.sched_setaffinity(0, {min(os.sched_getaffinity(0))}); "
            "from decks import guard, spice; print(guard.cores(), guard.workers(6), spice._SLOTS._value)" % str(ROOT))
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout
    assert out.split() == ["1", "1", "1"]
    assert guard.workers(6) == min(6, len(os.sched_getaffinity(0)))
    assert guard.workers(0) == 1


def test_one_core_runs_one_deck_at_a_time(tmp_path):
    # two decks that each wait 2 s, started together in a process with one core
    script = tmp_path / "two.py"
    script.write_text(
        "import os, sys, time\n"
        f"sys.path.insert(0, {str(ROOT)!r})\n"
        "os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})\n"
        "from concurrent.futures import ThreadPoolExecutor\n"
        "from decks import spice\n"
        "t0 = time.time()\n"
        "with ThreadPoolExecutor(2) as pool:\n"
        f"    list(pool.map(lambda p: spice.run(p, cpu_s=5), [{str(deck(tmp_path, 'a', SLOW.format(seconds=2)))!r}, "
        f"{str(deck(tmp_path, 'b', SLOW.format(seconds=2)))!r}]))\n"
        "print(time.time() - t0)\n")
    out = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, check=True).stdout
    assert float(out) >= 4.0


def test_ring_runs_are_counted_under_their_group(tmp_path, monkeypatch):
    seen = []

    def fake_run(workdir, name, text, points, group):
        seen.append((points, group))
        raise ringsim.RingSimError("stop after the first deck")
    monkeypatch.setattr(ringsim, "_run", fake_run)
    net = tmp_path / "cells.spice"
    net.write_text(".subckt phase_buf a y vdd vss\n.ends phase_buf\n")
    with pytest.raises(ringsim.RingSimError, match="stop after"):
        ringsim.ring_frequencies(tmp_path / "h.spice", net, 0.7, [(31, 0.35, 0.35)], tmp_path, 1,
                                 group="lock slopes")
    assert len(seen) == 1 and seen[0][0] > 0 and seen[0][1] == "lock slopes"


def test_a_bench_that_limits_itself_stops_a_hung_child():
    # as benches/logic.py does for the simulators that cocotb starts
    code = ("import subprocess, sys; sys.path.insert(0, %r); from decks import guard; guard.limit_self(1); "
            "p = subprocess.run(['bash', '-c', 'while :; do :; done']); "
            "q = subprocess.run(['bash', '-c', 'sleep 2']); print(p.returncode, q.returncode)" % str(ROOT))
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout
    assert out.split() == ["-24", "0"]
