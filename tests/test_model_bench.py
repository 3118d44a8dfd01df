"""benches/model.py around stand-ins for the block runs and the loop deck."""
import re
import sys
import types

import pytest

from decks import blocks
from tests.bench_module import load
from tests.test_model_rows import made_up_blocks



def bench():
    return load("model")


@pytest.fixture
def corner_env(tmp_path, monkeypatch):
    (tmp_path / "h.spice").write_text("* header\n.temp 27\n")
    (tmp_path / "c.spice").write_text("* cells\n")
    for k, v in dict(HEADER=tmp_path / "h.spice", NETLIST=tmp_path / "c.spice", VDD=0.7, CORNER="tt",
                     TEMP=27, R_SPREAD=1.0, C_SPREAD=1.0, WIRE_SCALE=1.0, DIR=tmp_path / "run").items():
        monkeypatch.setenv(f"SIGNOFF_{k}", str(v))
    monkeypatch.setattr(sys, "argv", ["model.py", "--stage", "model"])
    return tmp_path


def figures_printed(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))


def test_model_stage_prints_rows(corner_env, monkeypatch, capsys):
    mod = bench()
    monkeypatch.setattr(mod.blocks, "run_blocks", lambda ctx, stage: made_up_blocks(stage=stage))
    assert mod.main() == 0
    figs = figures_printed(capsys.readouterr().out)
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "relock_cycles", "div_span_err",
                 "drift_hold_pct", "core_seconds"):
        assert name in figs


def test_failed_block_run_prints_no_figure(corner_env, monkeypatch, capsys):
    mod = bench()

    def broken(ctx, stage):
        raise blocks.BlockError("restart N 10: 1 fdiv edges after the wake")
    monkeypatch.setattr(mod.blocks, "run_blocks", broken)
    assert mod.main() == 1
    out = capsys.readouterr().out
    assert figures_printed(out) == {}
    assert "FAILED" in out


def test_missing_signoff_variable_fails(corner_env, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert bench().main() == 1
    assert figures_printed(capsys.readouterr().out) == {}


def test_loop_stage_hands_the_calibration_to_both_loop_decks(corner_env, monkeypatch, capsys):
    from decks import loopdeck
    mod = bench()
    seen = {}

    def run(ctx, part):
        seen[part] = ctx
        ctx["log"](f"{part} deck stand-in")
        if part == "start":
            return {"first_cycles_right": 1, "power_mw": 2.8, "sim_seconds": 240.0}
        return {"lock_ns": 170.0, "phase_step_err_pct": 9.5, "freq_step_err_pct": 12.25,
                "sim_seconds": 900.0}
    monkeypatch.setitem(sys.modules, "decks.loopdeck", types.SimpleNamespace(
        run=run, run_start=lambda ctx: run(ctx, "start"), LOCK_ERROR=100e-12,
        loop_figures=loopdeck.loop_figures))

    def stopped(ctx):
        seen["standby"] = ctx
        return {"standby_uw": 63.9, "standby_bias_uw": 84.8}
    monkeypatch.setitem(sys.modules, "decks.standby", types.SimpleNamespace(run=stopped))
    view = dict(f0=3.2e9, vi0=0.35, vp0=0.35, ki1=1.5e9, ki2=-6e9, ki3=20e9, kp1=0.5e9, kp2=-0.9e9,
                kp3=-3e9, kx=-2.8e9, ndiv=8, lat=-20e-12)
    span = (0.33, 0.41, 0.25, 0.52)
    monkeypatch.setattr(mod, "view_params", lambda ctx, found, band, v_lock, log: (view, span, 2e-4))
    monkeypatch.setattr(sys, "argv", ["model.py", "--stage", "loop"])
    monkeypatch.setattr(mod.blocks, "run_blocks", lambda ctx, stage: made_up_blocks(stage=stage))
    assert mod.main() == 0
    figs = figures_printed(capsys.readouterr().out)
    # power from part (a), lock and the step figures from part (b), each deck's cost apart
    assert figs["lock_ns"] == "170" and figs["power_mw"] == "2.8"
    assert figs["phase_step_err_pct"] == "9.5" and figs["first_cycles_right"] == "1"
    assert figs["start_deck_seconds"] == "240" and figs["view_deck_seconds"] == "900"
    assert "core_seconds" in figs
    # the stopped pll's supplies, from the standby deck at the corner's calibration
    assert figs["standby_uw"] == "63.9" and figs["standby_bias_uw"] == "84.8"
    assert seen["standby"]["vdd"] == seen["start"]["vdd"]
    for part in ("start", "view"):
        assert seen[part]["cal"]["band"] == 24 and seen[part]["cal"]["code"] == 3
        assert seen[part]["params"].n == 8
    assert seen["view"]["view"] == view
    # part (b) holds its trace to the view's span; part (a) has no view
    assert seen["view"]["span"] == span and "span" not in seen["start"]
    # part (b)'s model is on the ring's surface and the pump's curve; part (a) keeps the rows' params
    assert seen["view"]["params"].kvp == pytest.approx(0.5e9)
    assert seen["view"]["params"].ring(0.35, 0.35) == pytest.approx(3.2e9)
    assert seen["view"]["params"].prop_pump(0.39)[0] < seen["view"]["params"].prop_pump(0.31)[0]
    assert seen["start"]["params"].prop_pump is None
    # part (a) places both of its starts about the restart itself (run_start);
    # the bench hands it no shift of its own
    assert "shift" not in seen["start"]
    assert seen["start"]["cal"]["v_preset"] == pytest.approx(seen["start"]["cal"]["v_target"], abs=0.05)
