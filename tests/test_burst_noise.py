# ----------------------------------------------------------------------------
# test_burst_noise.py    seeded burst noise and its estimates
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import burst_noise  # noqa: E402
import burst_plan  # noqa: E402


# ----------------------------------------------------------------------------
# Seeded noise
# ----------------------------------------------------------------------------

def test_white_noise_rms():
    step, count, en = 50e-9, 200001, 100e-9
    wave = burst_noise.noise_waveform(en, 0.0, step, count, np.random.default_rng(3))
    expected = en * math.sqrt(1 / (2 * step))
    assert burst_noise.noise_rms(en, 0.0, step, count) == pytest.approx(expected, rel=1e-4)
    assert np.std(wave) == pytest.approx(expected, rel=0.02)
    assert abs(np.mean(wave)) < 1e-3 * expected


def test_flicker_noise_rms():
    step, count, en, fcorner = 50e-9, 20001, 100e-9, 2e6
    f_low, f_high = 1 / (count * step), 1 / (2 * step)
    integral = en ** 2 * ((f_high - f_low) + fcorner * math.log(f_high / f_low))
    expected = burst_noise.noise_rms(en, fcorner, step, count)
    assert expected == pytest.approx(math.sqrt(integral), rel=0.05)
    assert expected > 1.3 * burst_noise.noise_rms(en, 0.0, step, count)

    # mean power over several seeds, because the lowest bins carry most of it
    power = np.mean([np.mean(burst_noise.noise_waveform(en, fcorner, step, count, np.random.default_rng(seed)) ** 2)
                     for seed in range(16)])
    assert math.sqrt(power) == pytest.approx(expected, rel=0.03)


def noise_file(tmp_path, seed, name):
    params = {"en_fast": 70e-9, "fcorner_fast": 2500.0, "en_slow": 160e-9, "fcorner_slow": 1400.0}
    rng = np.random.default_rng(seed)
    plan = burst_plan.Plan("fast", 100, rng)
    times, values, stretches = burst_noise.plan_noise(plan, params, rng)
    path = tmp_path / name
    path.write_text(burst_noise.noise_text("fast", seed, stretches, (times, values)))
    return path, stretches[0]


def test_noise_file_rms_and_seed(tmp_path):
    path_a, stretch = noise_file(tmp_path, 7, "a.spice")
    path_b, _ = noise_file(tmp_path, 7, "b.spice")
    path_c, _ = noise_file(tmp_path, 8, "c.spice")
    assert "seed 7" in path_a.read_text().splitlines()[0]
    times, values = burst_noise.read_pwl(path_a, "Vnoise")
    assert np.std(values) == pytest.approx(stretch["rms_v"], rel=0.03)
    step = burst_noise.NOISE_STEP_NS["fast"] * 1e-9
    assert stretch["rms_v"] == pytest.approx(70e-9 * math.sqrt(1 / (2 * step)), rel=0.03)
    assert np.all(np.diff(times) == pytest.approx(step, rel=1e-6))
    assert np.array_equal(burst_noise.read_pwl(path_b, "Vnoise")[1], values)
    assert not np.allclose(burst_noise.read_pwl(path_c, "Vnoise")[1], values)


@pytest.mark.parametrize("text", [
    "Vnoise a b dc 0 pwl(\n+ 0 1 1e-9\n+ )\n",
    "Vnoise a b dc 0 pwl(\n+ 0 1 1e-9 2\n",
    "Vnoise a b dc 0 pwl(\n+ 0 1 1e-9 x\n+ )\n",
    "Vother a b dc 0 pwl(\n+ 0 1 1e-9 2\n+ )\n",
])
def test_garbled_noise_file_fails(tmp_path, text):
    path = tmp_path / "noise.spice"
    path.write_text(text)
    with pytest.raises(burst_plan.BurstError):
        burst_noise.read_pwl(path, "Vnoise")


# ----------------------------------------------------------------------------
# Noise estimate
# ----------------------------------------------------------------------------

def write_transfer(path, frequency, gain):
    lines = [" frequency v(hold) v(hold)"]
    lines += [f" {f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("fcorner", [0.0, 1e3])
def test_noise_estimate_through_a_flat_gain(tmp_path, fcorner):
    frequency = np.logspace(0, 9, 181)
    write_transfer(tmp_path / "transfer.dat", frequency, np.full(frequency.size, -4 + 0j))
    estimate = burst_noise.noise_estimate(tmp_path / "transfer.dat", 100e-9, fcorner, 1.0, 1e6,
                                    tmp_path / "estimate.dat")
    expected = 4 * 100e-9 * math.sqrt((1e6 - 1) + fcorner * math.log(1e6))
    assert estimate == pytest.approx(expected, rel=1e-3)
