"""Known-answer and garbled-report cases for the flow bench's readers
(benches/flow.py); the flow itself runs under signoff."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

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
