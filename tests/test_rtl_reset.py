import json
import pathlib
import re
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from decks import guard  # noqa: E402

BENCH = ROOT / "tests" / "logic" / "reset_bench.sv"
PLANTED = ROOT / "tests" / "faults" / "logic_undriven_frc.patch"
NO_RESET = ROOT / "tests" / "faults" / "logic_timeouts_no_reset.patch"


def run_reset_bench(rtl, work):
    """Compiles rtl/*.sv with the reset bench in Icarus; returns (cycles,
    unknown, the states visited as a bit mask)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    sources = sorted(rtl.glob("*.sv"))
    if not sources:
        pytest.fail(f"no SystemVerilog sources in {rtl}")
    binary = work / "reset_bench.vvp"
    compiled = guard.run(
        ["iverilog", "-g2012", "-s", "reset_bench", "-I", str(rtl), "-o", str(binary),
         *map(str, sources), str(BENCH)], 120, "iverilog",
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = guard.run(["vvp", "-n", str(binary)], 300, "the reset bench", capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    found = re.findall(r"^reset_bench: checked (\d+) cycles, unknown outputs in (\d+)$",
                       ran.stdout, re.MULTILINE)
    assert len(found) == 1, f"no summary line from the reset bench:\n{ran.stdout}"
    states = re.findall(r"^reset_bench: states visited ([0-9a-fA-F]+)$", ran.stdout, re.MULTILINE)
    assert len(states) == 1, f"no states line from the reset bench:\n{ran.stdout}"
    return int(found[0][0]), int(found[0][1]), int(states[0], 16)


# RESET, BIAS_WAIT, BAND_SEARCH, KVCO, PRESET, CLOSE, LOCK_WAIT, LOCKED,
# STANDBY, CAL_FAIL (rtl/sequencer.sv)
EVERY_STATE = (1 << 10) - 1


def test_no_unknown_output_after_reset(tmp_path):
    cycles, unknown, states = run_reset_bench(ROOT / "rtl", tmp_path)
    assert cycles >= 50000
    assert states == EVERY_STATE, f"states visited {states:#x}"
    assert unknown == 0


def patched_rtl(tmp_path, patch):
    """rtl/ copied under tmp_path with a planted patch applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    applied = guard.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], 60, "patch",
                        capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy / "rtl"


def test_planted_undriven_output_fails(tmp_path):
    # The bench must see a floating output: frc left unconnected in a copy.
    cycles, unknown, _ = run_reset_bench(patched_rtl(tmp_path, PLANTED), tmp_path)
    assert cycles >= 50000
    assert unknown == cycles


# STRUCTURE (R29)
# The bench above cannot see a flip-flop without a reset whose X a later
# branch or the lock happens to clear; so every flip-flop of the elaborated,
# flattened design must have an asynchronous reset on a signal, not a constant.

RESET_TYPES = ("$adff", "$adffe")
LOAD_TYPES = ("$aldff", "$aldffe")       # an asynchronous load of a constant is a reset


def flip_flops(rtl, work):
    """Elaborates rtl/*.sv in Yosys (read_slang, proc, flatten, opt_dff) and
    returns {cell: (type, width, has a reset)} for every cell with a clock."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    sources = sorted(rtl.glob("*.sv"))
    if not sources:
        pytest.fail(f"no SystemVerilog sources in {rtl}")
    netlist = work / "flops.json"
    script = (f"read_slang -I {rtl} {' '.join(map(str, sources))} --top pll_control; "
              f"hierarchy -top pll_control; proc; flatten; opt_dff -nodffe -nosdff; opt_clean; "
              f"write_json {netlist}")
    ran = guard.run(["yosys", "-q", "-p", script], 120, "yosys", capture_output=True, text=True)
    assert ran.returncode == 0 and netlist.is_file(), ran.stdout + ran.stderr
    cells = json.loads(netlist.read_text())["modules"]["pll_control"]["cells"]
    out = {}
    for name, cell in cells.items():
        ports = cell["connections"]
        if not any(p in ports for p in ("CLK", "C", "RD_CLK", "WR_CLK")):
            continue
        kind = cell["type"]
        width = int(cell["parameters"].get("WIDTH", "1"), 2)
        if kind in RESET_TYPES:
            reset = any(isinstance(bit, int) for bit in ports["ARST"])
        elif kind in LOAD_TYPES:
            reset = (any(isinstance(bit, int) for bit in ports["ALOAD"])
                     and all(bit in ("0", "1") for bit in ports["AD"]))
        else:
            reset = False            # $dff, $dffe, $sdff*, $dffsr*, gate-level flops, memories
        out[name] = (kind, width, reset)
    return out


def test_every_flip_flop_has_a_reset(tmp_path):
    flops = flip_flops(ROOT / "rtl", tmp_path)
    bits = sum(width for _, width, _ in flops.values())
    assert bits >= 150, f"only {bits} flip-flop bits found: the elaboration lost the design"
    missing = sorted(f"{name} ({kind})" for name, (kind, _, reset) in flops.items() if not reset)
    assert not missing, "flip-flops without a reset: " + ", ".join(missing)


def test_planted_flop_without_reset_fails(tmp_path):
    # timeouts_q's reset removed in a copy: the structural check must name it
    flops = flip_flops(patched_rtl(tmp_path, NO_RESET), tmp_path)
    missing = [name for name, (_, _, reset) in flops.items() if not reset]
    assert len(missing) == 1 and "timeouts_q" in missing[0], missing
