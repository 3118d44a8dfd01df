"""Pure-python parts of decks/ringsim.py: crossing detection, period, band overlap."""
import math

import pytest

from decks.ringsim import RingSimError, band_overlap_pct, crossings, guess_hz, period_from_crossings


def _sine(tmp_path, f, n=2000, span=10e-9, phase=0.3, junk=False):
    path = tmp_path / "w.dat"
    lines = ["time dif"]
    for i in range(n + 1):
        t = span * i / n
        lines.append(f"{t:.9e} {0.3 * math.sin(2 * math.pi * f * t + phase):.9e}")
        if junk and i == n // 2:
            lines.append("garbage line")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_period_known_answer(tmp_path):
    # 3.2 GHz: a factor of 2 (counting both edges) or an off-by-one would show.
    xs = crossings(_sine(tmp_path, 3.2e9))
    period = period_from_crossings(xs, settle=3, count=4)
    assert period == pytest.approx(1 / 3.2e9, rel=1e-4)


def test_rising_crossings_only(tmp_path):
    xs = crossings(_sine(tmp_path, 1e9, span=5e-9, phase=0.0))
    # sin starts at 0 rising: rising crossings at 1, 2, 3, 4 ns (0 is not crossed from below)
    assert xs == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9], abs=2e-13)


def test_header_skipped_garbage_fails(tmp_path):
    xs = crossings(_sine(tmp_path, 2e9))        # the wr_vecnames header line is read past
    assert period_from_crossings(xs, 1, 8) == pytest.approx(0.5e-9, rel=1e-4)
    with pytest.raises(RingSimError):   # a garbled line is never skipped
        crossings(_sine(tmp_path, 2e9, junk=True))


def test_too_few_crossings_fail(tmp_path):
    path = tmp_path / "flat.dat"
    path.write_text("time dif\n0 -0.1\n1e-9 -0.1\n2e-9 -0.1\n")
    with pytest.raises(RingSimError):
        period_from_crossings(crossings(path), 3, 4)


def test_overlap_both_orders_and_cases():
    # band A 1.0..2.0, band B 1.5..3.0: common 0.5, narrower span 1.0 -> 50 %
    assert band_overlap_pct(1.0, 2.0, 1.5, 3.0) == pytest.approx(50.0)
    assert band_overlap_pct(1.5, 3.0, 1.0, 2.0) == pytest.approx(50.0)
    # unequal spans: the share is of the narrower band, not the wider
    assert band_overlap_pct(1.0, 1.4, 1.2, 3.0) == pytest.approx(50.0)
    assert band_overlap_pct(1.0, 2.0, 2.5, 3.0) == 0.0
    assert band_overlap_pct(1.0, 3.0, 1.5, 2.0) == pytest.approx(100.0)


def test_overlap_rejects_inverted_band():
    with pytest.raises(ValueError):
        band_overlap_pct(2.0, 1.0, 1.5, 3.0)


def test_guess_law_monotonic():
    g = [guess_hz(b) for b in range(32)]
    assert all(b > a for a, b in zip(g, g[1:]))
