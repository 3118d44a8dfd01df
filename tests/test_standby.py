"""decks/standby.py: pll.sp split into a supply a block, and the STANDBY levels."""
import pytest

from decks import standby
from decks.loopdeck import ROOT


def test_every_block_of_pll_on_its_own_supply():
    text, ports, supplies = standby.split_pll((ROOT / "analog" / "pll.sp").read_text())
    assert set(supplies) == set(standby.BLOCK_NAMES)
    assert "vdd" not in ports and "vss" in ports
    assert sorted(ports[-len(supplies):]) == sorted(supplies.values())
    body = text.splitlines()[1:-1]
    # no line of the split cell is left on the one vdd
    assert not [x for x in body if "vdd" in x.split()]
    for inst, port in supplies.items():
        line = next(x for x in body if x.lower().startswith(inst + " "))
        assert line.split()[-3] == port and line.split()[-2] == "vss"


SMALL = """.subckt pll ref fdiv vdd vss
Xa ref n1 vdd vss blk
Xdiv n1 fdiv vdd vss divider
Cw_n1 n1 vss 1f
.ends pll
"""


def test_small_known_answer_and_refusals():
    with pytest.raises(standby.StandbyError, match="no datasheet name"):
        standby.split_pll(SMALL)                      # Xa is not a known block
    ok = SMALL.replace("Xa ", "Xpfd ")
    text, ports, supplies = standby.split_pll(ok)
    assert ports == ["ref", "fdiv", "vss", "vdd_pfd", "vdd_div"]
    assert "Xpfd ref n1 vdd_pfd vss blk" in text and "Xdiv n1 fdiv vdd_div vss divider" in text
    with pytest.raises(standby.StandbyError, match="outside an instance"):
        standby.split_pll(ok.replace("Cw_n1 n1 vss 1f", "Cdec vdd vss 1p"))   # nobody's current
    with pytest.raises(standby.StandbyError, match="no .subckt pll"):
        standby.split_pll(ok.replace(".ends pll", ".ends"))


def test_standby_levels():
    lv = standby.levels(31, 5)
    assert [lv[f"b{i}"] for i in range(5)] == [1] * 5
    assert (lv["trim2"], lv["trim1"], lv["trim0"]) == (1, 0, 1)
    assert lv["bias_en"] == 1 and lv["iso"] == 1
    assert all(lv[k] == 0 for k in ("ring_en", "run", "pfd_en", "cpi_en", "cpp_en", "frc1", "frc0"))
    with pytest.raises(standby.StandbyError):
        standby.levels(32, 0)
