# ----------------------------------------------------------------------------
# test_burst_plan.py    timing and stimulus of the burst plan
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import burst_plan  # noqa: E402


# ----------------------------------------------------------------------------
# Timing of the plan
# ----------------------------------------------------------------------------

def test_fast_plan_holds_and_input_changes():
    plan = burst_plan.Plan("fast", 20, np.random.default_rng(1))
    assert np.all(np.diff(plan.hold_ns) == 10000)
    assert np.all(plan.read_ns - plan.hold_ns == 2000)
    assert np.all(plan.read_ns % burst_plan.GRID_NS == 0)

    # the input moves in track, 1 us after a hold ends and 7 us before the next
    assert np.all(plan.change_ns - plan.read_ns[:-1] == 1000)
    assert np.all(plan.hold_ns[1:] - plan.change_ns == 7000)
    assert np.all((plan.levels >= 0.5375) & (plan.levels <= 0.6625))


def test_sampler_clock_is_low_in_hold():
    plan = burst_plan.Plan("fast", 5, np.random.default_rng(1))
    times, values = burst_plan.clock_points(plan, 1.8)
    middle_of_hold = plan.hold_ns + 1000
    middle_of_track = plan.read_ns + 4000
    assert np.interp(middle_of_hold, times, values) == pytest.approx(np.zeros(5))
    assert np.interp(middle_of_track, times, values) == pytest.approx(np.full(5, 1.8))
    assert values[0] == 1.8


def test_toggle_plan():
    plan = burst_plan.Plan("toggle", 1000, np.random.default_rng(1))
    assert plan.ranges[499] == "slow" and plan.ranges[500] == "fast"
    assert np.all(np.diff(plan.hold_ns[:500]) == 80000)
    assert np.all(np.diff(plan.hold_ns[500:]) == 10000)
    assert plan.hold_ns[500] - plan.read_ns[499] == 8000
    assert plan.read_ns[499] < plan.toggle_ns < plan.hold_ns[500]
    times, values = burst_plan.fast_points(plan, 1.8)
    assert np.interp(plan.read_ns[499], times, values) == 0
    assert np.interp(plan.hold_ns[500], times, values) == 1.8
    assert [segment[2] for segment in plan.segments()] == ["slow", "fast"]


def test_toggle_plan_needs_samples_after_the_toggle():
    with pytest.raises(burst_plan.BurstError):
        burst_plan.Plan("toggle", 500, np.random.default_rng(1))


def test_chunks_cover_the_record():
    plan = burst_plan.Plan("toggle", 1000, np.random.default_rng(1))
    bounds = burst_plan.chunks(plan)
    assert bounds[0][0] == 0 and bounds[-1][1] == 1000
    assert all(a[1] == b[0] for a, b in zip(bounds, bounds[1:]))
    assert (500, 500 + burst_plan.CHUNK_AFTER_CHANGE) in bounds
    for first, stop in bounds:
        assert len(set(plan.ranges[first:stop])) == 1
        assert stop - first <= max(burst_plan.CHUNK_AFTER_CHANGE, burst_plan.CHUNK[plan.ranges[first]])
