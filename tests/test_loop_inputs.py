"""Bad inputs of the loop bench and of the ngspice runner fail clearly, with a
non-zero exit and no figure; the divider word follows N = 3 Nc + A."""

import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from decks import guard, spice  # noqa: E402


@pytest.mark.parametrize("n,word", [(6, (0, 0, 0)), (7, (0, 0, 1)), (8, (0, 1, 0)),
                                    (9, (1, 0, 0)), (10, (1, 0, 1))])
def test_divider_word(n, word):
    nc3, a1, a0 = loop.divider_word(n)
    assert (nc3, a1, a0) == word
    assert 3 * (2 + nc3) + 2 * a1 + a0 == n
    assert 2 * a1 + a0 <= 2 + nc3


@pytest.mark.parametrize("n", [5, 11, 8.0, -8])
def test_divider_word_refuses(n):
    with pytest.raises(ValueError):
        loop.divider_word(n)


def run_loop(args, env_extra, tmp_path):
    env = dict(os.environ, **env_extra)
    # a refusal takes about 2 s of CPU
    p = guard.run([sys.executable, str(ROOT / "benches" / "loop.py"), *args], 60, "benches/loop.py",
                  cwd=tmp_path, env=env, capture_output=True, text=True)
    return p


def figures(out):
    return [ln for ln in out.splitlines() if " = " in ln and not ln.startswith(("loop:", "error:"))]


def test_n_out_of_range_fails_without_figure(tmp_path):
    p = run_loop(["--corner", "tt", "--n", "11", "--out", str(tmp_path / "r")], {}, tmp_path)
    assert p.returncode != 0
    assert "N must be" in p.stdout + p.stderr
    assert figures(p.stdout) == []


def test_missing_netlist_fails_without_figure(tmp_path):
    hdr = tmp_path / "header.spice"
    spice.hand_header("tt", hdr)
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(hdr),
           "SIGNOFF_NETLIST": str(tmp_path / "no_such_cells.spice"), "SIGNOFF_VDD": "0.7"}
    p = run_loop([], env, tmp_path)
    assert p.returncode != 0
    assert "missing" in p.stdout
    assert figures(p.stdout) == []


def test_ngspice_is_here():
    # the runner's cases below need ngspice; without it they fail, never skip
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_aborted_analysis_is_an_error(tmp_path):
    # the transistor's model is unknown: ngspice stops the analysis, yet its
    # exit code can be 0; the runner must not take that for a run
    deck = tmp_path / "bad.sp"
    deck.write_text("* aborting deck\nV1 a 0 0.7\nN1 a a 0 0 no_such_model l=20n nfin=1\n"
                    ".tran 1p 10p\n.control\nrun\necho hokku-run-complete\n.endc\n.end\n")
    with pytest.raises(spice.SimError):
        spice.run(deck, cpu_s=60)


def test_error_with_exit_code_zero_is_an_error(tmp_path):
    # ngspice reports an error inside .control and still exits 0
    deck = tmp_path / "e0.sp"
    deck.write_text("* error, exit 0\nV1 a 0 0.7\nR1 a 0 1k\n.tran 1p 10p\n.control\nrun\n"
                    "let x = v(nonexist)\necho hokku-run-complete\n.endc\n.end\n")
    p = guard.run(["ngspice", "-b", deck.name], 60, "ngspice", cwd=tmp_path, capture_output=True)
    assert p.returncode == 0          # the case is real: the exit code says nothing
    with pytest.raises(spice.SimError, match="invalid"):
        spice.run(deck, cpu_s=60)


def test_missing_end_marker_is_an_error(tmp_path):
    deck = tmp_path / "nomark.sp"
    deck.write_text("* no marker\nV1 a 0 0.7\nR1 a 0 1k\n.tran 1p 10p\n.control\nrun\n.endc\n.end\n")
    with pytest.raises(spice.SimError):
        spice.run(deck, cpu_s=60)
    ok = tmp_path / "ok.sp"
    ok.write_text("* good\nV1 a 0 0.7\nR1 a 0 1k\n.tran 1p 10p\n.control\nrun\n"
                  "wrdata ok.dat v(a)\necho hokku-run-complete\n.endc\n.end\n")
    spice.run(ok, expect=["ok.dat"], cpu_s=60)
    w = spice.read_wrdata(tmp_path / "ok.dat", ["a"])
    assert np.allclose(w["a"], 0.7)


def test_wrdata_backwards_time_is_an_error(tmp_path):
    f = tmp_path / "w.dat"
    f.write_text("0 0.1\n2e-12 0.2\n1e-12 0.3\n")
    with pytest.raises(spice.SimError):
        spice.read_wrdata(f, ["x"])
    f.write_text("0 0.1\n1e-12 0.2\n1e-12 0.25\n2e-12 0.3\n")   # a breakpoint written twice
    w = spice.read_wrdata(f, ["x"])
    assert list(w["time"]) == [0, 1e-12, 2e-12] and w["x"][1] == 0.25


@pytest.mark.parametrize("args,why", [(["--n", "6"], "only at N 8"),
                                      (["--steps-per-ref", "40"], "outside"),
                                      (["--corner", "nokit"], "unknown corner")])
def test_hand_run_refuses_without_figure(tmp_path, args, why):
    p = run_loop(["--out", str(tmp_path / "r"), *args], {}, tmp_path)
    assert p.returncode != 0
    assert why in p.stdout + p.stderr
    assert figures(p.stdout) == []


def test_sequencer_constants_come_from_the_rtl(tmp_path):
    from decks import loopdeck
    from model import loopplan
    seq = loopplan.sequencer_parameters()
    assert seq["KVCO_CYCLES"] == loopplan.COUNT_CYCLES
    assert seq["SEARCH_CYCLES"] == loopplan.SEARCH_CYCLES
    assert loopdeck.ISO_DELAY == seq["ISO_CYCLES"]
    # a sequencer without one of the counts is refused, not read as a default
    text = loopplan.SEQUENCER_SV.read_text().replace("parameter int ISO_CYCLES", "parameter int ISO_CYCLEZ")
    bad = tmp_path / "sequencer.sv"
    bad.write_text(text)
    with pytest.raises(ValueError, match="ISO_CYCLES"):
        loopplan.sequencer_parameters(bad)
