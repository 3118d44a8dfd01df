import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic" / "reset_bench.sv"
PLANTED = ROOT / "tests" / "faults" / "logic_undriven_frc.patch"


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
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_bench", "-I", str(rtl), "-o", str(binary),
         *map(str, sources), str(BENCH)],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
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


def test_planted_undriven_output_fails(tmp_path):
    # The bench must see a floating output: frc left unconnected in a copy.
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PLANTED)],
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    cycles, unknown, _ = run_reset_bench(copy / "rtl", tmp_path)
    assert cycles >= 50000
    assert unknown == cycles
