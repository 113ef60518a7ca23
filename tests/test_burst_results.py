# ----------------------------------------------------------------------------
# test_burst_results.py    results text of the burst targets
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import burst_plan  # noqa: E402
import burst_results  # noqa: E402


def test_results_without_a_summary_fail(tmp_path):
    with pytest.raises(burst_plan.BurstError):
        burst_results.results("burst-fast", "make burst-fast", [tmp_path])
