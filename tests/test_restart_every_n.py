"""The restart table and the first-edge fit of benches/restart_every_n.py (R55)."""
import numpy as np
import pytest

from tests.bench_module import load
from decks import blocks
from model import rows
from tests.test_model_rows import made_up_blocks

bench = load("restart_every_n")


def restart_blocks():
    found = made_up_blocks(stage="restart")
    found["restart"] = {n: dict(offset=20e-12, t_div=70e-12, ctrl_delay=68e-12, start_delay=-30e-12,
                                f=n * 400e6) for n in (6, 7, 8, 9, 10)}
    return found


def test_first_edge_known_answer():
    # ring start 30 ps before the wake's ref edge, period 312.5 ps, controls
    # 68 ps after that edge: the first edge 214.5 ps after the controls
    rs = dict(start_delay=-30e-12, f=3.2e9, ctrl_delay=68e-12)
    assert bench.first_edge(rs) == pytest.approx(214.5e-12, abs=1e-15)
    rs["start_delay"] = +30e-12                        # a swapped sign moves it by 60 ps
    assert bench.first_edge(rs) == pytest.approx(274.5e-12, abs=1e-15)


def test_rows_carry_each_n_and_the_relock():
    found = restart_blocks()
    table = bench.corner_rows(found, shifts=(100e-12,))
    assert [r["n"] for r in table] == [6, 7, 8, 9, 10]
    r8 = table[2]
    assert (r8["band"], r8["code"]) == (24, 3)
    assert r8["offset"] == pytest.approx(20e-12)
    assert r8["period"] == pytest.approx(312.5e-12)
    assert r8["cycles"] == rows.relock(found, 8)["cycles"]
    text = bench.markdown(table, shifts=(100e-12,))
    assert "| tt | 8 | 24 | 3 | +20.0 | -30.0 | 214.5 | 312.5 | 70.0 |" in text


def test_moved_offset_reaches_the_model_and_leaves_the_record():
    found = restart_blocks()
    moved = bench.with_offset_moved(found, 8, 100e-12)
    assert found["restart"][8]["start_delay"] == pytest.approx(-30e-12)
    assert moved["restart"][8]["start_delay"] == pytest.approx(70e-12)
    # the model's first phase error follows the ring's start by the shift, with its sign
    first = rows.relock(found, 8)["first"]
    assert rows.relock(moved, 8)["first"] == pytest.approx(first + 100e-12, abs=3e-12)
    back = bench.with_offset_moved(found, 8, -100e-12)
    assert rows.relock(back, 8)["first"] == pytest.approx(first - 100e-12, abs=3e-12)


def row(n, offset, cycles):
    return dict(corner="tt", n=n, offset=offset, cycles=cycles)


def test_worst_in_both_orders():
    a, b = row(6, -55e-12, 14), row(10, 37e-12, 9)
    for table in ([a, b], [b, a]):
        far, slow = bench.worst(table)
        assert far["n"] == 6 and slow["n"] == 6
    c = row(8, 20e-12, None)                           # no relock is the worst count
    for table in ([a, c], [c, a]):
        assert bench.worst(table)[1]["n"] == 8
    with pytest.raises(bench.RestartError):
        bench.worst([])


def test_garbled_restart_record_fails():
    found = restart_blocks()
    del found["restart"][8]["start_delay"]
    with pytest.raises(bench.RestartError):
        bench.corner_rows(found)
    found = restart_blocks()
    found["restart"][9]["offset"] = float("nan")
    with pytest.raises(bench.RestartError):
        bench.corner_rows(found)


def test_first_edges_known_answer():
    t_ctrl = 1.0e-9
    # an edge before the wake, then the first 150 ps after it, a long first
    # period, then 300 ps
    ph = [0.4e-9, t_ctrl + 150e-12, t_ctrl + 500e-12] + [t_ctrl + 500e-12 + k * 300e-12 for k in range(1, 10)]
    e = bench.first_edges(ph, t_ctrl)
    assert e["first"] == pytest.approx(150e-12, abs=1e-15)
    assert e["periods"] == pytest.approx([350e-12, 300e-12, 300e-12], abs=1e-15)
    assert e["steady"] == pytest.approx(300e-12, abs=1e-15)


def test_first_edges_garbled_fails():
    with pytest.raises(bench.RestartError):
        bench.first_edges([1.1e-9, 1.4e-9, 1.7e-9], 1.0e-9)
    with pytest.raises(bench.RestartError):
        bench.first_edges(np.arange(12)[::-1] * 300e-12 + 1.1e-9, 1.0e-9)


def test_edge_line_known_answer():
    t = np.array([250e-12, 312.5e-12, 416.7e-12])
    a, b = bench.edge_line(t, 40e-12 + 0.5 * t)        # half a period: b 0.5, not 1
    assert (a, b) == (pytest.approx(40e-12, abs=1e-16), pytest.approx(0.5, abs=1e-9))
    a, b = bench.edge_line(t[::-1], (40e-12 + t)[::-1])
    assert b == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(bench.RestartError):
        bench.edge_line([300e-12], [150e-12])
    with pytest.raises(bench.RestartError):
        bench.edge_line([300e-12, 300e-12], [150e-12, 160e-12])


def test_restart_stage_is_known_to_run_blocks():
    with pytest.raises(blocks.BlockError):
        blocks.run_blocks(None, "restarts")


def test_node_edges_known_answer_and_order():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where((t > 0.3e-9) & (t < 0.7e-9), 0.7, 0.0)    # rises at 0.3 ns, falls at 0.7 ns
    rise, fall = bench.node_edges(t, v, 0.1e-9, 0.35)
    assert rise == pytest.approx(0.2e-9, abs=1e-12) and fall == pytest.approx(0.6e-9, abs=1e-12)
    rise, fall = bench.node_edges(t, 0.7 - v, 0.1e-9, 0.35)   # inverted: the edges swap
    assert rise == pytest.approx(0.6e-9, abs=1e-12) and fall == pytest.approx(0.2e-9, abs=1e-12)
    assert bench.node_edges(t, v, 0.8e-9, 0.35) == (None, None)


def test_nodes_plot_reads_the_probes_in_their_order():
    from decks import plots
    assert plots.RESTART_WAVES == ["ref", "fdiv", "ring_en", "ph0"] + [p.split(".")[-1] for p in bench.PROBES]


def stub_blocks(monkeypatch, tmp_path):
    """run_blocks with every deck stubbed: which runs each stage asks for."""
    from types import SimpleNamespace
    calls = []
    (tmp_path / "cells.spice").write_text(".subckt loop_filter icp vint hold pcp vprop vl vm vh vpb iso frc1 frc0 "
                                          "vdd vss\nCi vint vss {5p*c_spread}\nRp vprop vpb {5k*r_spread}\n"
                                          "Cp vprop vpb {0.4p*c_spread}\n.ends\n")
    found = made_up_blocks()

    def record(name, value):
        def run(*args, **kwargs):
            calls.append((name, args[1] if name == "restart" else None))
            return value
        return run
    monkeypatch.setattr(blocks.calib, "calibrate", record("calibrate", found["cal"]))
    monkeypatch.setattr(blocks, "ring_table", lambda ring, vdd, band: found["ring"][band])
    for name, value in [("pfd_run", found["pfd"]), ("droop_run", found["droop"]), ("span_extremes", found["span"]),
                        ("pumps_run", found["pumps"]), ("lock_slopes", found["lock"]), ("drift_run", found["drift"]),
                        ("restart_run", dict(offset=0.0))]:
        monkeypatch.setattr(blocks, name, record(name.replace("_run", ""), value))
    monkeypatch.setattr(blocks.ring_noise, "ring_noise", record("ring_noise", {}))
    monkeypatch.setattr(blocks.block_noise, "block_noise", record("block_noise", {}))
    monkeypatch.setattr(blocks, "ring_terms", lambda found: {})
    monkeypatch.setattr(blocks, "block_terms", lambda found: {})
    ctx = SimpleNamespace(vdd=0.7, corner="tt", temp=27.0, r_spread=1.0, c_spread=1.0, wire_scale=1.0,
                          netlist=tmp_path / "cells.spice", header=tmp_path / "h.spice", log=lambda s: None)
    return ctx, calls


@pytest.mark.parametrize("stage, restart_ns, extra", [
    ("model", [6, 8, 10], {"droop", "span_extremes", "drift", "ring_noise", "block_noise"}),
    ("loop", [8], set()),
    ("restart", [6, 7, 8, 9, 10], {"droop"}),
])
def test_each_stage_runs_its_own_decks(monkeypatch, tmp_path, stage, restart_ns, extra):
    ctx, calls = stub_blocks(monkeypatch, tmp_path)
    found = blocks.run_blocks(ctx, stage)
    names = {c[0] for c in calls}
    assert names - {"calibrate", "pfd", "pumps", "lock_slopes", "restart"} == extra
    assert sorted(c[1] for c in calls if c[0] == "restart") == restart_ns
    assert sorted(found["restart"]) == restart_ns
