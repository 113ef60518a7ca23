# ----------------------------------------------------------------------------
# test_burst_offset.py    mismatch sample of the chopped burst
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import burst_offset  # noqa: E402
from burst_plan import BurstError  # noqa: E402

# (CHOP low, CHOP high) in mV of each sample, as the offset bench prints them
SAMPLES = {1: (-0.5, 0.6), 2: (2.25, -1.75), 3: (1.0, -3.0), 4: (0.1, 0.3)}


def offset_run(tmp_path, samples=SAMPLES, corner="tt", lines=None):
    folder = tmp_path / "offset" / "spec" / "offset"
    for number, (low, high) in samples.items():
        sample = folder / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        text = lines or (f"vos_mv = {max(low, high, key=abs)}\nvos_low_mv = {low}\n"
                         f"vos_high_mv = {high}\nvos_chop_mv = {(low + high) / 2}\n")
        (sample / "run.log").write_text("Circuit: navy_slice input offset\n" + text)
        (sample / "cells.spice").write_text("* fb_string\n.subckt fb_string OUT FB REF VSS\n.ends\n")
    return tmp_path / "offset"


def test_samples_are_read_in_volts(tmp_path):
    samples = burst_offset.read_run(offset_run(tmp_path) / "spec" / "offset", "tt")
    assert samples[2] == pytest.approx((2.25e-3, -1.75e-3), rel=1e-12)
    assert sorted(samples) == [1, 2, 3, 4]


def test_largest_offset_in_either_state_is_chosen(tmp_path):
    offset = burst_offset.sample_offset(offset_run(tmp_path), "tt")
    assert offset["sample"] == 3
    assert offset["samples"] == 4
    assert offset["low_v"] == pytest.approx(1.0e-3, rel=1e-12)
    assert offset["high_v"] == pytest.approx(-3.0e-3, rel=1e-12)
    assert offset["chopped_v"] == pytest.approx(2.0e-3, rel=1e-12)
    assert offset["unchopped_v"] == pytest.approx(-1.0e-3, rel=1e-12)
    assert offset["folder"].endswith("offset/spec/offset/tt_sample_3")


@pytest.mark.parametrize("first, second, chosen", [((4.0, 0.0), (0.0, -3.0), 1), ((0.0, 3.0), (-4.0, 0.0), 2)])
def test_worst_sample_in_either_order(first, second, chosen):
    assert burst_offset.worst_sample({1: first, 2: second}) == chosen


def test_tie_goes_to_the_lower_sample():
    assert burst_offset.worst_sample({2: (3.0, 0.0), 1: (0.0, -3.0)}) == 1


def test_sample_of_another_corner_is_not_read(tmp_path):
    run = offset_run(tmp_path, corner="slow_cold")
    with pytest.raises(BurstError, match="no mismatch sample"):
        burst_offset.sample_offset(run, "tt")


@pytest.mark.parametrize("lines", [
    "vos_mv = 1.0\nvos_low_mv = 1.0\n",
    "vos_low_mv = 1.0\nvos_high_mv = x\n",
    "vos_low_mv = 1.0\nvos_high_mv = nan\n",
    "vos_low_mv = 1.0\nvos_high_mv = 2.0\nvos_high_mv = 2.5\n",
    "error: supply current below its half budget, bias not running\n",
])
def test_garbled_sample_fails(tmp_path, lines):
    with pytest.raises(BurstError):
        burst_offset.sample_offset(offset_run(tmp_path, lines=lines), "tt")


def test_missing_sample_fails(tmp_path):
    run = offset_run(tmp_path, samples={1: (0.1, 0.2), 3: (0.3, 0.4)})
    with pytest.raises(BurstError, match="numbered"):
        burst_offset.sample_offset(run, "tt")


def test_missing_run_fails(tmp_path):
    with pytest.raises(BurstError):
        burst_offset.sample_offset(tmp_path / "none", "tt")


def test_carried_offset_replaces_the_slow_range_only():
    params = {"vos_slow": 0.0, "vres_slow": -50e-6, "vos_fast": 0.0, "vres_fast": -30e-6, "gm1_slow": 6e-6}
    offset = {"chopped_v": 2e-3, "unchopped_v": -1e-3}
    carried = burst_offset.carry(params, offset)
    assert carried["vos_slow"] == 2e-3 and carried["vres_slow"] == -1e-3
    assert carried["vres_fast"] == -30e-6 and carried["gm1_slow"] == 6e-6
    assert params["vos_slow"] == 0.0
    with pytest.raises(BurstError, match="model bench must run again"):
        burst_offset.carry({"gm1_slow": 6e-6}, offset)
