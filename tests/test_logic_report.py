"""The logic bench's verdict on calibration misses (benches/logic.py, R16)."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def write_results(work, scenario, rows, completed=True):
    folder = work / "results"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{scenario}.json").write_text(json.dumps(dict(scenario=scenario, completed=completed,
                                                             error="", rows=rows)))


def miss(group, case):
    return dict(group=group, case=case, kind="miss", ok=False, what="band 24, the model's band 25")


def check(group, case, ok=True):
    return dict(group=group, case=case, kind="check", ok=ok, what="a check")


def test_listed_miss_passes_and_unlisted_miss_fails(tmp_path):
    write_results(tmp_path, "calibration_tt", [check("calibration", "tt N 9"), miss("calibration", "tt N 9"),
                                               check("calibration", "tt N 8"), miss("calibration", "tt N 8")])
    listed = {("calibration_tt", "calibration", "tt N 9"): "near tie"}
    assert logic.report(tmp_path, ["calibration_tt"], listed) == 1


def test_listed_case_that_did_not_miss_fails(tmp_path):
    write_results(tmp_path, "calibration_tt", [check("calibration", "tt N 9")])
    listed = {("calibration_tt", "calibration", "tt N 9"): "near tie",
              ("review4", "review4", "10 to 9 in standby"): "not run here"}
    assert logic.report(tmp_path, ["calibration_tt"], listed) == 1


def test_miss_list_is_read_and_a_bad_line_refused(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# comment\ncalibration_tt | calibration / tt N 9 | near tie\n\n")
    assert logic.expected_misses(good) == {("calibration_tt", "calibration", "tt N 9"): "near tie"}
    bad = tmp_path / "bad.txt"
    bad.write_text("calibration_tt | calibration tt N 9 | no slash\n")
    with pytest.raises(SystemExit):
        logic.expected_misses(bad)


def test_committed_miss_list_reads():
    listed = logic.expected_misses(logic.MISSES)
    assert listed and all(why for why in listed.values())
