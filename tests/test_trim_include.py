import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_rtl_trim_thresholds_follow_the_model():
    done = subprocess.run([sys.executable, str(ROOT / "rtl" / "make_trim_thresholds.py"), "--check"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
