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


# ----------------------------------------------------------------------------
# Chopped plan
# ----------------------------------------------------------------------------

def test_chop_plan_holds_each_level_for_a_pair():
    plan = burst_plan.Plan("chop", 20, np.random.default_rng(1))
    assert set(plan.ranges) == {"slow"}
    assert np.all(np.diff(plan.hold_ns) == 80000)
    assert np.array_equal(plan.levels[0::2], plan.levels[1::2])
    assert not np.array_equal(plan.levels[0::2][:-1], plan.levels[0::2][1:])
    assert list(plan.chop[:4]) == [0, 1, 0, 1]


def test_chop_flips_between_conversions():
    plan = burst_plan.Plan("chop", 6, np.random.default_rng(1))
    times, values = burst_plan.chop_points(plan, 1.8)
    assert np.interp(plan.read_ns, times, values) == pytest.approx([0, 1.8, 0, 1.8, 0, 1.8])
    assert np.interp(plan.hold_ns, times, values) == pytest.approx([0, 1.8, 0, 1.8, 0, 1.8])

    # each flip is in track, with the level's change and 7 us before the next hold
    edges = times[1:][np.diff(values) != 0]
    assert np.all(np.isin(edges, plan.change_ns + burst_plan.INPUT_EDGE_NS))
    assert len(edges) == 5


def test_unchopped_plans_hold_chop_low():
    plan = burst_plan.Plan("slow", 6, np.random.default_rng(1))
    times, values = burst_plan.chop_points(plan, 1.8)
    assert list(values) == [0.0]
    text = burst_plan.stimulus_text("test", 1, 1.8, burst_plan.sources_of(plan, 1.8))
    assert "Vchop    chopsrc      0            dc 0" in text


def test_chop_plan_needs_whole_pairs():
    with pytest.raises(burst_plan.BurstError):
        burst_plan.Plan("chop", 7, np.random.default_rng(1))
