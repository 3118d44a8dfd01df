"""benches/phases.py: a deck stopped on "timestep too small" runs again at a finer step."""
import pytest

from decks import spice
from tests.bench_module import load


def bench():
    return load("phases")


DECK = """* two transients
tran 4.883e-12 4.84862e-09 0 4.883e-12 uic
wrdata a.dat v(ph0)
tran 4.883e-12 4.70924e-09 0 4.883e-12 uic
echo PHASES_DONE
"""


def test_finer_divides_every_transient_step_and_keeps_the_span():
    mod = bench()
    text = mod.finer(DECK, 2)
    assert text.count("tran 2.442e-12 4.84862e-09 0 2.442e-12 uic") == 1
    assert text.count("tran 2.442e-12 4.70924e-09 0 2.442e-12 uic") == 1
    assert "4.883e-12" not in text and "wrdata a.dat v(ph0)" in text
    assert mod.finer(DECK, 1).count("tran 4.883e-12") == 2


def test_run_deck_ladder(tmp_path, monkeypatch, capsys):
    mod = bench()
    calls = []

    def run(deck, cpu_s, done_marker, group):
        calls.append((deck.read_text(), cpu_s))
        if len(calls) < 3:
            raise spice.SimError(f"{deck.name}: doAnalyses: TRAN:  Timestep too small; trouble with node \"en\"")
        return "PHASES_DONE", 1.0

    monkeypatch.setattr(mod.spice, "run", run)
    assert mod.run_deck(tmp_path, "search3", DECK, 1000) == "PHASES_DONE"
    # a half, then a quarter of the step, each under an allowance for its points
    assert "tran 2.442e-12" in calls[1][0] and "tran 1.221e-12" in calls[2][0]
    assert calls[2][1] > calls[1][1] > calls[0][1]
    # the retry's note leaves the simulator's words in its log: signoff reads them as a failed run (C22)
    out = capsys.readouterr().out
    assert "again at 1/128" in out and "again at 1/256" in out
    assert "imestep too small" not in out and "doAnalyses" not in out

    calls.clear()
    monkeypatch.setattr(mod.spice, "run", lambda *a, **k: (_ for _ in ()).throw(
        spice.SimError("search3.sp: ngspice exit code 1")))
    with pytest.raises(mod.BenchError, match="exit code 1"):     # no retry on another failure
        mod.run_deck(tmp_path, "search3", DECK, 1000)

    def always_small(deck, cpu_s, done_marker, group):
        calls.append(deck.read_text())
        raise spice.SimError("Timestep too small")
    monkeypatch.setattr(mod.spice, "run", always_small)
    with pytest.raises(mod.BenchError, match="too small"):       # the ladder ends
        mod.run_deck(tmp_path, "search3", DECK, 1000)
    assert len(calls) == len(mod.STEP_LADDER)


def test_stopped_on_small_step_reads_the_error_or_the_log(tmp_path):
    deck = tmp_path / "d.sp"
    assert spice.stopped_on_small_step(deck, "d.sp: doAnalyses: TRAN:  Timestep too small")
    assert not spice.stopped_on_small_step(deck, "d.sp: ngspice exit code 1")     # no log yet
    deck.with_suffix(".log").write_text("doAnalyses: TRAN:  Timestep too small; trouble with node \"refb\"\n")
    assert spice.stopped_on_small_step(deck, "d.sp: ngspice exit code 1")
    deck.with_suffix(".log").write_text("Error: no such vector\n")
    assert not spice.stopped_on_small_step(deck, "d.sp: ngspice exit code 1")
