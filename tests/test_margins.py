import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import margins  # noqa: E402

HIGH = {"name": "range_high", "figure": "ring.f_high_ghz", "min": 4.0, "unit": "GHz"}
LOW = {"name": "range_low", "figure": "ring.f_low_ghz", "max": 2.4, "unit": "GHz"}
SPE = {"name": "spe", "figure": "pfdcp.spe_ps", "min": -5, "max": 5, "unit": "ps"}


def run(tree, bench, where, text, log="command.log"):
    folder = tree / bench / where
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_margin_is_a_share_of_the_limit_on_either_side():
    assert margins.margin(LOW, 2.0718) == pytest.approx((2.4 - 2.0718) / 2.4)
    assert margins.margin(HIGH, 4.386) == pytest.approx((4.386 - 4.0) / 4.0)
    assert margins.margin(HIGH, 3.6) == pytest.approx(-0.1)
    # two-sided: the nearer side
    assert margins.margin(SPE, -4.65) == pytest.approx(0.35 / 5)
    assert margins.margin(SPE, 4.0) == pytest.approx(0.2)


def test_limit_of_zero_has_no_share():
    row = {"name": "drc", "figure": "flow.drc_violations", "max": 0}
    assert margins.margin(row, 0) is None
    assert margins.fmt_margin(row, 2.0) == "-2 (limit 0)"


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_in_both_orders(order):
    by_corner = {order[0]: 4.9, order[1]: 4.2}
    assert margins.worst(HIGH, by_corner) == ("ss_hot" if order[1] == "ss_hot" else "tt", 4.2)
    by_corner = {order[0]: 2.1, order[1]: 2.3}
    assert margins.worst(LOW, by_corner)[1] == 2.3


def test_where_names_split_into_corner_and_parameters():
    assert margins.split_where("ss_hot") == ("ss_hot", {})
    assert margins.split_where("ss_hot_wire_scale_2.0") == ("ss_hot", {"wire_scale": "2.0"})
    assert margins.split_where("ss_hot_fck_5.5g_wire_scale_2.0") == (
        "ss_hot", {"fck": "5.5g", "wire_scale": "2.0"})
    for bad in ("hot_ss", "tt_speed_2", "ss_hot_wire_scale"):
        with pytest.raises(margins.MarginError):
            margins.split_where(bad)


def test_figures_come_from_the_runs_log(tmp_path):
    run(tmp_path, "ring", "tt", "ring: progress = not a number\nf_high_ghz = 4.5\nf_high_ghz = 4.6\n")
    run(tmp_path, "ring", "tt_wire_scale_2.0", "ring: stopped\n")
    runs = margins.collect(tmp_path)
    assert runs[("ring", "tt", frozenset())] == {"f_high_ghz": 4.6}
    assert margins.values(runs, HIGH, frozenset({("wire_scale", "2.0")})) == {"tt": None}


def test_a_run_without_a_log_fails(tmp_path):
    (tmp_path / "ring" / "tt").mkdir(parents=True)
    with pytest.raises(margins.MarginError):
        margins.collect(tmp_path)


def test_highest_working_clock_stops_at_the_first_failure(tmp_path):
    for scale in ("1.0", "2.0"):
        for f, err in (("4.4g", 0.003), ("6g", 0.004), ("7g", 0.5), ("8g", 0.003)):
            run(tmp_path, "prescaler", f"ss_hot_fck_{f}_wire_scale_{scale}",
                f"div3_err = {err}\ndiv4_err = 0.002\n", log="run.log")
            run(tmp_path, "divider", f"ss_hot_fck_{f}_wire_scale_{scale}",
                "n_err = 0.001\n" if f != "8g" else "ERROR: a crossing was not found\n", log="run.log")
    table = margins.sweep_table(margins.collect(tmp_path), 0.02)
    prescaler = [t for t in table if t.startswith("| prescaler | 2×")][0]
    assert "| 6 GHz | 7 GHz |" in prescaler
    divider = [t for t in table if t.startswith("| divider | 1×")][0]
    assert "| 7 GHz | 8 GHz |" in divider


def test_sweep_without_a_scale_fails(tmp_path):
    run(tmp_path, "prescaler", "ss_hot_fck_5g_wire_scale_2.0", "div3_err = 0.001\ndiv4_err = 0.001\n")
    run(tmp_path, "divider", "ss_hot_fck_5g_wire_scale_2.0", "n_err = 0.001\n")
    with pytest.raises(margins.MarginError):
        margins.sweep_table(margins.collect(tmp_path), 0.02)


def test_a_later_folder_replaces_an_earlier_run(tmp_path):
    run(tmp_path / "a", "ring", "tt_wire_scale_2.0", "ring: stopped\n")
    run(tmp_path / "a", "ring", "ss_hot_wire_scale_2.0", "f_high_ghz = 3.8\n")
    run(tmp_path / "b", "ring", "tt_wire_scale_2.0", "f_high_ghz = 5.1\n")
    runs = margins.merged([margins.collect(tmp_path / "a"), margins.collect(tmp_path / "b")])
    assert margins.values(runs, HIGH, frozenset({("wire_scale", "2.0")})) == {"tt": 5.1, "ss_hot": 3.8}
