# ----------------------------------------------------------------------------
# test_burst_figures.py    known-answer tests of the burst's sample errors
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import burst_figures  # noqa: E402
from burst_plan import BurstError  # noqa: E402


LEVELS = np.linspace(0.5375, 0.6625, 11)


def ideal(levels):
    return 0.6 + 4 * (levels - 0.6)


# ----------------------------------------------------------------------------
# Sample errors
# ----------------------------------------------------------------------------

def test_ideal_samples_have_no_error():
    figures = burst_figures.error_figures(LEVELS, ideal(LEVELS))
    assert figures["rms"] == pytest.approx(0, abs=1e-12)
    assert figures["worst"] == pytest.approx(0, abs=1e-12)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["noise"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("first, second, index, signed", [
    (1e-3, -0.6e-3, 3, 1e-3),
    (0.6e-3, -1e-3, 8, -1e-3),
])
def test_worst_sample_in_either_order(first, second, index, signed):
    held = ideal(LEVELS)
    held[3] += first
    held[8] += second
    figures = burst_figures.error_figures(LEVELS, held)
    assert figures["worst"] == pytest.approx(1e-3, rel=1e-9)
    assert figures["worst_index"] == index
    assert figures["worst_signed"] == pytest.approx(signed, rel=1e-9)
    assert figures["rms"] == pytest.approx(math.sqrt((1e-6 + 0.36e-6) / 11), rel=1e-9)


def test_swapped_sign_is_caught():
    held = 0.6 - 4 * (LEVELS - 0.6)
    figures = burst_figures.error_figures(LEVELS, held)
    assert figures["worst"] == pytest.approx(8 * 0.0625, rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(-200, rel=1e-9)


def test_gain_and_offset_leave_no_noise():
    held = 0.6 + 4.04 * (LEVELS - 0.6) + 1e-3
    figures = burst_figures.error_figures(LEVELS, held)
    assert figures["gain_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["offset"] == pytest.approx(1e-3, rel=1e-6)
    assert figures["noise"] == pytest.approx(0, abs=1e-12)
    assert figures["worst"] == pytest.approx(0.04 * 0.0625 + 1e-3, rel=1e-6)


def test_sample_noise_is_the_rms_about_the_line():
    rng = np.random.default_rng(5)
    levels = rng.uniform(0.5375, 0.6625, 4000)
    held = 0.6 + 3.99 * (levels - 0.6) + 0.3e-3 * rng.standard_normal(levels.size)
    figures = burst_figures.error_figures(levels, held)
    assert figures["noise"] == pytest.approx(0.3e-3, rel=0.04)


def test_one_level_cannot_be_fitted():
    with pytest.raises(BurstError):
        burst_figures.error_figures(np.full(5, 0.6), np.full(5, 0.6))


@pytest.mark.parametrize("sign", [1, -1])
def test_lost_samples_after_the_toggle(sign):
    rng = np.random.default_rng(2)
    reference = rng.uniform(0.35, 0.85, 1000)
    held = reference.copy()
    held[400] += sign * 5e-3
    held[500] += sign * 2e-3
    held[501] += sign * 0.6e-3
    held[502] += sign * 0.2e-3
    held[600] -= sign * 0.7e-3
    lost, difference = burst_figures.lost_samples(held, reference, 500)
    assert lost == [500, 501, 600]
    assert difference[500] == pytest.approx(sign * 2e-3, rel=1e-6)


def toggle_records(bumps, stop=516):
    reference = np.random.default_rng(2).uniform(0.35, 0.85, stop)
    held = reference.copy()
    for index, value in bumps.items():
        held[index] += value
    return held, reference


@pytest.mark.parametrize("sign", [1, -1])
def test_toggle_losses_counted(sign):
    held, reference = toggle_records({498: sign * 5e-3, 500: sign * 2e-3, 501: sign * 0.6e-3,
                                      502: sign * 0.2e-3, 505: -sign * 0.7e-3})
    lost, difference, named = burst_figures.toggle_figures(held, reference, 500, 516, "")
    assert lost == [500, 501, 505]
    assert named["samples_lost"] == 3
    assert named["fast_first_sample"] == 506
    assert named["toggle_first_mv"] == pytest.approx(sign * 2.0, rel=1e-6)
    assert named["toggle_worst_mv"] == pytest.approx(2.0, rel=1e-6)
    assert difference[505] == pytest.approx(-sign * 0.7e-3, rel=1e-6)


@pytest.mark.parametrize("first, second, index", [(1.5e-3, -1e-3, 501), (1e-3, -1.5e-3, 503)])
def test_toggle_worst_in_either_order(first, second, index):
    held, reference = toggle_records({501: first, 503: second})
    _, _, named = burst_figures.toggle_figures(held, reference, 500, 516, "")
    assert named["toggle_worst_mv"] == pytest.approx(1.5, rel=1e-6)
    assert named["toggle_worst_sample"] == index
    assert named["toggle_first_mv"] == pytest.approx(0, abs=1e-9)
    assert named["samples_lost"] == 2


def test_no_loss_starts_the_fast_range_at_the_toggle():
    held, reference = toggle_records({499: 3e-3, 500: 0.4e-3})
    lost, _, named = burst_figures.toggle_figures(held, reference, 500, 516, "")
    assert lost == []
    assert named["fast_first_sample"] == 500


def test_loss_in_the_second_half_is_undecided():
    held, reference = toggle_records({507: 0.6e-3})
    assert burst_figures.count_lost(held, reference, 500, 516, "")[0] == [507]
    held, reference = toggle_records({508: 0.6e-3})
    with pytest.raises(BurstError, match="undecided"):
        burst_figures.count_lost(held, reference, 500, 516, "")


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_garbled_toggle_records_fail(garble):
    held, reference = toggle_records({})
    if garble == "nan":
        reference[510] = np.nan
    else:
        held = held[:512]
    with pytest.raises(BurstError):
        burst_figures.count_lost(held, reference, 500, 516, "")



# ----------------------------------------------------------------------------
# Samples file
# ----------------------------------------------------------------------------

def test_samples_file_round_trip(tmp_path):
    path = tmp_path / "samples.csv"
    burst_figures.write_samples(path, "test", {"sample": [0, 1, 2], "error_mv": np.array([0.5, -1.25, 2.0])})
    assert burst_figures.read_samples(path, "error_mv") == pytest.approx([0.5, -1.25, 2.0])
    with pytest.raises(BurstError):
        burst_figures.read_samples(path, "hold_v")
    with pytest.raises(BurstError):
        burst_figures.read_samples(tmp_path / "none.csv", "error_mv")


# ----------------------------------------------------------------------------
# Chopped samples and their pair averages
# ----------------------------------------------------------------------------
# Two levels, each held for a pair, the first sample of a pair with CHOP low.
# The amplifier's offset is 2 mV that CHOP flips and 0.1 mV that it keeps.

CHOP_LEVELS = np.array([0.55, 0.55, 0.65, 0.65, 0.58, 0.58])
CHOP_STATES = np.array([0, 1, 0, 1, 0, 1])


def chopped(flipped=2e-3, kept=0.1e-3, states=CHOP_STATES):
    offset = kept + np.where(states == 0, flipped, -flipped)
    return ideal(CHOP_LEVELS) + 4 * offset


def test_chopped_pairs_keep_only_the_unchopped_offset():
    figures = burst_figures.chop_figures(CHOP_LEVELS, chopped(), CHOP_STATES)
    assert figures["error"] == pytest.approx([2.1e-3, -1.9e-3] * 3, rel=1e-9)
    assert figures["pairs"] == pytest.approx([0.1e-3] * 3, rel=1e-9)
    assert figures["single"]["mean"] == pytest.approx(0.1e-3, rel=1e-9)
    assert figures["single"]["sigma"] == pytest.approx(2e-3 * math.sqrt(6 / 5), rel=1e-9)
    assert figures["single"]["worst"] == pytest.approx(2.1e-3, rel=1e-9)
    assert figures["single"]["worst_signed"] == pytest.approx(2.1e-3, rel=1e-9)
    assert figures["pair"]["mean"] == pytest.approx(0.1e-3, rel=1e-9)
    assert figures["pair"]["sigma"] == pytest.approx(0, abs=1e-12)
    assert figures["low_mean"] == pytest.approx(2.1e-3, rel=1e-9)
    assert figures["high_mean"] == pytest.approx(-1.9e-3, rel=1e-9)


def test_chopped_offset_of_the_other_sign():
    figures = burst_figures.chop_figures(CHOP_LEVELS, chopped(flipped=-2e-3, kept=-0.1e-3), CHOP_STATES)
    assert figures["low_mean"] == pytest.approx(-2.1e-3, rel=1e-9)
    assert figures["high_mean"] == pytest.approx(1.9e-3, rel=1e-9)
    assert figures["pair"]["mean"] == pytest.approx(-0.1e-3, rel=1e-9)
    assert figures["single"]["worst_signed"] == pytest.approx(-2.1e-3, rel=1e-9)


def test_chopped_errors_are_referred_to_the_input():
    held = ideal(CHOP_LEVELS) + 4e-3
    figures = burst_figures.chop_figures(CHOP_LEVELS, held, CHOP_STATES)
    assert figures["pair"]["mean"] == pytest.approx(1e-3, rel=1e-9)
    assert figures["single"]["worst"] == pytest.approx(1e-3, rel=1e-9)


@pytest.mark.parametrize("first, second, index", [(3e-3, -1e-3, 0), (1e-3, -3e-3, 4)])
def test_worst_pair_in_either_order(first, second, index):
    held = ideal(CHOP_LEVELS)
    held[0:2] += 4 * first
    held[4:6] += 4 * second
    figures = burst_figures.chop_figures(CHOP_LEVELS, held, CHOP_STATES)
    assert figures["pair"]["worst"] == pytest.approx(3e-3, rel=1e-9)
    assert figures["pair"]["worst_index"] == index
    assert figures["single"]["worst_index"] == index


def test_chop_block_names_the_figures_in_millivolts():
    figures = burst_figures.chop_figures(CHOP_LEVELS, chopped(), CHOP_STATES)
    named = burst_figures.chop_block(figures, (0.4e-3, 0.6e-3))
    assert named["single_worst_mv"] == pytest.approx(2.1, rel=1e-9)
    assert named["pair_mean_mv"] == pytest.approx(0.1, rel=1e-9)
    assert named["chop_high_mean_mv"] == pytest.approx(-1.9, rel=1e-9)
    assert named["noise_estimate_mv"] == pytest.approx(0.1, rel=1e-9)
    with pytest.raises(BurstError):
        burst_figures.chop_block(figures, (0.0, 0.6e-3))


@pytest.mark.parametrize("garble", ["odd", "short", "same_state", "bad_state", "nan", "lengths"])
def test_garbled_chopped_record_fails(garble):
    levels, held, states = CHOP_LEVELS.copy(), chopped(), CHOP_STATES.copy()
    if garble == "odd":
        levels, held, states = levels[:5], held[:5], states[:5]
    elif garble == "short":
        levels, held, states = levels[:2], held[:2], states[:2]
    elif garble == "same_state":
        states[3] = 0
    elif garble == "bad_state":
        states[1] = 2
    elif garble == "nan":
        held[2] = np.nan
    else:
        held = held[:4]
    with pytest.raises(BurstError):
        burst_figures.chop_figures(levels, held, states)
