"""Known-answer and garbled-report cases for the flow bench's readers
(benches/flow.py); the flow itself runs under signoff."""

import os
import json

import pytest

from tests.bench_module import load

flow = load("flow")

SLOW = """[INFO] reading
hokku-timing slow max
worst slack max 123.45
tns max 0.00
Startpoint: x
hokku-timing-end
"""


def test_worst_slack_known_answer():
    assert flow.worst(SLOW, "slow", "max") == pytest.approx(123.45)
    assert flow.worst(SLOW.replace("123.45", "-7.20"), "slow", "max") == pytest.approx(-7.2)


@pytest.mark.parametrize("text", [
    "",                                                    # no report at all
    SLOW.replace("worst slack max 123.45\n", ""),          # the line missing
    SLOW.replace("hokku-timing-end\n", ""),                # cut off
    SLOW.replace("slow max", "fast min"),                  # the other corner's
    SLOW.replace("123.45", "INF"),                         # unparsed value
])
def test_worst_slack_refuses_a_garbled_report(text):
    with pytest.raises(flow.FlowError):
        flow.worst(text, "slow", "max")


def test_drc_count_known_answer_and_missing_key(tmp_path):
    f = tmp_path / "5_2_route.json"
    f.write_text(json.dumps({"detailedroute__route__drc_errors": 3, "other": 1}))
    assert flow.drc_count(f) == 3
    f.write_text(json.dumps({"detailedroute__route__wirelength": 10}))
    with pytest.raises(flow.FlowError):
        flow.drc_count(f)


def test_latch_cells_are_seen():
    netlist = "module m;\n  DFFHQNx1_ASAP7_75t_R r1 (.D(a));\n  DHLx1_ASAP7_75t_R l1 (.D(b));\nendmodule\n"
    assert len(flow.LATCH.findall(netlist)) == 1
    assert not flow.LATCH.findall(netlist.replace("DHLx1", "DFFHQNx2"))


# OpenSTA's check_setup prints the count in either number (R28)
@pytest.mark.parametrize("line", [
    "Warning: There is 1 unconstrained endpoint.",
    "Warning: There are 12 unconstrained endpoints.",
])
def test_unconstrained_endpoints_fail_in_either_number(line):
    with pytest.raises(flow.FlowError, match="unconstrained endpoint"):
        flow.unconstrained_endpoints("[INFO] reading\n" + line + "\n" + SLOW, "slow")


def test_constrained_report_passes_the_endpoint_check():
    # the command's own flag is no report of an endpoint
    flow.unconstrained_endpoints("check_setup -verbose -unconstrained_endpoints\n" + SLOW, "slow")


# The sign is taken on the slack as read: -0.04 ps would print as -0.0000 ns
# at four decimals and pass min = 0 (R28)
@pytest.mark.parametrize("text,neg", [
    ("-0.04", True),
    ("-0.00", True),          # OpenSTA's own rounding keeps the sign
    ("-57.90", True),
    ("0.00", False),
    ("0.04", False),
    ("391.00", False),
])
def test_negative_slack_is_judged_before_rounding(text, neg):
    slack = flow.worst(SLOW.replace("123.45", text), "slow", "max")
    assert flow.negative(slack) is neg


def test_tiny_negative_slack_prints_negative(capsys):
    # the bench prints and exits 0; the row's min = 0 fails a negative figure,
    # whereas a bench that exits 1 would be an error and no catch for the flow fault
    slack = {"slow": flow.worst(SLOW.replace("123.45", "-0.04"), "slow", "max"),
             "fast": flow.worst(SLOW.replace("123.45", "-0.00"), "slow", "max")}
    flow.figures(slack, 0, 6237, 651.33)
    out = capsys.readouterr().out
    assert "setup_slack_ns = -0.00004\n" in out
    assert "hold_slack_ns = -0.00001\n" in out
    flow.figures({"slow": 0.0, "fast": 18.6}, 0, 6237, 651.33)
    out = capsys.readouterr().out
    assert "setup_slack_ns = 0.00000\n" in out and "hold_slack_ns = 0.01860\n" in out


def test_a_hung_flow_step_is_stopped_by_its_cpu_count(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("spin:\n\twhile :; do :; done\nnap:\n\tsleep 2\n")
    monkeypatch.setattr(flow, "FLOW_CPU_S", 1)
    log = tmp_path / "flow.log"
    with pytest.raises(flow.guard.GuardStop, match="a process of make spin used its 1 CPU seconds"):
        flow.make(str(tmp_path), dict(os.environ), "spin", log)
    flow.make(str(tmp_path), dict(os.environ), "nap", log)      # slow on the clock, not on the CPU
