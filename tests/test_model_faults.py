import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PINNING = "margin_shift_sets_the_tail or likeliest_failure_lies_on_the_failing_edge"


@pytest.mark.parametrize("patch", ["model_shift_halved.patch", "model_shift_dropped.patch"])
def test_model_tests_catch_the_planted_shift(patch, tmp_path):
    # COPY
    for folder in ("model", "benches", "scripts", "tests"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    planted = ROOT / "tests" / "faults" / patch
    applied = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(planted)],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # THE PINNING TESTS ON THE COPY
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_model.py",
                          "-k", PINNING], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout[-2000:]
    assert "2 failed" in run.stdout, run.stdout[-2000:]
