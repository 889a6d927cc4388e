"""Test collection from outside the project root."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_model_tests_collect_from_another_folder(tmp_path):
    # collect from an empty folder, where the project root is not the working folder
    result = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                             str(ROOT / "tests" / "test_small_signal.py")],
                            cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0
    assert "error" not in result.stdout.lower()
    assert "test_req_counts_ra_every_ri_and_closed_switch" in result.stdout
