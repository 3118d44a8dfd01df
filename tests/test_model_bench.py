"""benches/model.py around stand-ins for the block runs and the loop deck."""
import importlib.util
import re
import sys
import types
from pathlib import Path

import pytest

from model import blocks
from tests.test_model_rows import made_up_blocks

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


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


def test_loop_stage_hands_the_calibration_to_the_loop_deck(corner_env, monkeypatch, capsys):
    mod = bench()
    seen = {}

    def run(ctx):
        seen.update(ctx)
        ctx["log"]("loop deck stand-in")
        return {"lock_ns": 150.0}
    monkeypatch.setitem(sys.modules, "model.loopdeck", types.SimpleNamespace(run=run))
    monkeypatch.setattr(sys, "argv", ["model.py", "--stage", "loop"])
    monkeypatch.setattr(mod.blocks, "run_blocks", lambda ctx, stage: made_up_blocks(stage=stage))
    assert mod.main() == 0
    figs = figures_printed(capsys.readouterr().out)
    assert figs["lock_ns"] == "150" and "core_seconds" in figs
    assert seen["cal"]["band"] == 24 and seen["cal"]["code"] == 3
    assert seen["params"].n == 8
    assert seen["cal"]["kvi"] == pytest.approx(2.0e9, rel=1e-3)
