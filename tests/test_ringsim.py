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


def test_breakpoint_written_twice_is_read_once(tmp_path):
    # ngspice writes a breakpoint twice at one time (run X4, band 1 at ff_cold 2x);
    # the later sample is kept, the crossing is as without the repeat.
    path = tmp_path / "rep.dat"
    path.write_text("time dif\n0 -0.1\n1e-9 -0.1\n1e-9 -0.05\n2e-9 0.05\n3e-9 0.1\n")
    assert crossings(path) == pytest.approx([1.5e-9], abs=1e-15)
    back = tmp_path / "back.dat"
    back.write_text("time dif\n0 -0.1\n2e-9 -0.1\n1e-9 0.1\n3e-9 0.1\n")
    with pytest.raises(RingSimError, match="backwards"):
        crossings(back)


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


# standby power and parked levels

import numpy as np  # noqa: E402

from decks.ringsim import PARK_MARGIN, parked_faults, standby_power  # noqa: E402


def _supply(i_of_t, span=3e-9, n=601):
    t = np.linspace(0.0, span, n)
    return t, np.array([i_of_t(x) for x in t])


def test_standby_power_known_answer_and_sign():
    # 2 uA drawn from a 0.7 V source reads -2 uA in ngspice: 1.4 uW, not 2.8 or -1.4
    t, i = _supply(lambda x: -2e-6)
    assert standby_power(t, i, 0.7) == pytest.approx(1.4e-6, rel=1e-9)
    # a source that absorbs power is a fault, not a negative standby figure
    with pytest.raises(RingSimError, match="absorbs"):
        standby_power(t, -i, 0.7)


def test_standby_power_reads_the_last_window():
    # 1 mA until 1 ns (the start), 3 uA after: only the settled tail counts
    t, i = _supply(lambda x: -1e-3 if x < 1e-9 else -3e-6)
    assert standby_power(t, i, 0.7) == pytest.approx(2.1e-6, rel=1e-6)


def test_standby_power_not_settled_fails():
    # still falling by a factor of 2 over the last two windows
    t, i = _supply(lambda x: -10e-6 * np.exp(-x / 1e-9))
    with pytest.raises(RingSimError, match="not settled"):
        standby_power(t, i, 0.7)


def test_standby_power_missing_or_garbled_input_fails():
    t, i = _supply(lambda x: -2e-6)
    with pytest.raises(RingSimError):
        standby_power(t[:3], i[:3], 0.7)
    bad = i.copy()
    bad[100] = np.nan
    with pytest.raises(RingSimError):
        standby_power(t, bad, 0.7)
    with pytest.raises(RingSimError):
        standby_power(t[::-1], i, 0.7)
    with pytest.raises(RingSimError, match="windows"):
        standby_power(t[t < 1e-9], i[t < 1e-9], 0.7)


def test_parked_levels():
    vdd = 0.7
    ok = {"p0": 0.0, "p1": 0.698, "ph0": 0.001, "ph4": 0.7}
    assert parked_faults(ok, vdd) == []
    # a fight leaves a node between the rails: named, whichever side of mid-rail
    for v in (0.54, 0.10, vdd * (1 - 1.5 * PARK_MARGIN), vdd * 1.5 * PARK_MARGIN):
        faults = parked_faults(dict(ok, ph3=v), vdd)
        assert len(faults) == 1 and faults[0].startswith("ph3")
    assert parked_faults(dict(ok, ph3=float("nan")), vdd) == ["ph3 not finite"]
    assert parked_faults(dict(ok, ph3="x"), vdd) == ["ph3 unreadable"]
    assert parked_faults({}, vdd) == ["no node levels"]


def test_line_cells_from_netlist_or_given(tmp_path):
    from decks.ringsim import line_cells
    both = tmp_path / "both.sp"
    both.write_text(".subckt ring a\n.ends\n.SUBCKT phase_buf in out vdd vss\n.ends\n")
    assert line_cells(both, None) == []
    bare = tmp_path / "bare.sp"
    bare.write_text(".subckt ring a\n.ends\n.subckt phase_buffer x\n.ends\n")   # a longer name is not phase_buf
    buf, other = tmp_path / "phase_buf.sp", tmp_path / "other.sp"
    buf.write_text(".subckt phase_buf in out vdd vss\n.ends\n")
    other.write_text(".subckt phase_tap in out vdd vss\n.ends\n")
    assert line_cells(bare, [other, buf]) == [buf.resolve()]
    assert line_cells(bare, buf) == [buf.resolve()]
    with pytest.raises(RingSimError, match="phase_buf"):
        line_cells(bare, other)
    with pytest.raises(RingSimError, match="phase_buf"):
        line_cells(bare, None)
