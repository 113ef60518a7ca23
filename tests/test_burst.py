# ----------------------------------------------------------------------------
# test_burst.py    known-answer tests of the burst script
# ----------------------------------------------------------------------------

import importlib.util
import json
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "burst.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("burst", SCRIPT)
burst = importlib.util.module_from_spec(spec)
spec.loader.exec_module(burst)
measure = burst.measure

LEVELS = np.linspace(0.5375, 0.6625, 11)


def ideal(levels):
    return 0.6 + 4 * (levels - 0.6)


# ----------------------------------------------------------------------------
# Sample errors
# ----------------------------------------------------------------------------

def test_ideal_samples_have_no_error():
    figures = burst.error_figures(LEVELS, ideal(LEVELS))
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
    figures = burst.error_figures(LEVELS, held)
    assert figures["worst"] == pytest.approx(1e-3, rel=1e-9)
    assert figures["worst_index"] == index
    assert figures["worst_signed"] == pytest.approx(signed, rel=1e-9)
    assert figures["rms"] == pytest.approx(math.sqrt((1e-6 + 0.36e-6) / 11), rel=1e-9)


def test_swapped_sign_is_caught():
    held = 0.6 - 4 * (LEVELS - 0.6)
    figures = burst.error_figures(LEVELS, held)
    assert figures["worst"] == pytest.approx(8 * 0.0625, rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(-200, rel=1e-9)


def test_gain_and_offset_leave_no_noise():
    held = 0.6 + 4.04 * (LEVELS - 0.6) + 1e-3
    figures = burst.error_figures(LEVELS, held)
    assert figures["gain_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["offset"] == pytest.approx(1e-3, rel=1e-6)
    assert figures["noise"] == pytest.approx(0, abs=1e-12)
    assert figures["worst"] == pytest.approx(0.04 * 0.0625 + 1e-3, rel=1e-6)


def test_sample_noise_is_the_rms_about_the_line():
    rng = np.random.default_rng(5)
    levels = rng.uniform(0.5375, 0.6625, 4000)
    held = 0.6 + 3.99 * (levels - 0.6) + 0.3e-3 * rng.standard_normal(levels.size)
    figures = burst.error_figures(levels, held)
    assert figures["noise"] == pytest.approx(0.3e-3, rel=0.04)


def test_one_level_cannot_be_fitted():
    with pytest.raises(burst.BurstError):
        burst.error_figures(np.full(5, 0.6), np.full(5, 0.6))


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
    lost, difference = burst.lost_samples(held, reference, 500)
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
    lost, difference, named = burst.toggle_figures(held, reference, 500, 516, "")
    assert lost == [500, 501, 505]
    assert named["samples_lost"] == 3
    assert named["fast_first_sample"] == 506
    assert named["toggle_first_mv"] == pytest.approx(sign * 2.0, rel=1e-6)
    assert named["toggle_worst_mv"] == pytest.approx(2.0, rel=1e-6)
    assert difference[505] == pytest.approx(-sign * 0.7e-3, rel=1e-6)


@pytest.mark.parametrize("first, second, index", [(1.5e-3, -1e-3, 501), (1e-3, -1.5e-3, 503)])
def test_toggle_worst_in_either_order(first, second, index):
    held, reference = toggle_records({501: first, 503: second})
    _, _, named = burst.toggle_figures(held, reference, 500, 516, "")
    assert named["toggle_worst_mv"] == pytest.approx(1.5, rel=1e-6)
    assert named["toggle_worst_sample"] == index
    assert named["toggle_first_mv"] == pytest.approx(0, abs=1e-9)
    assert named["samples_lost"] == 2


def test_no_loss_starts_the_fast_range_at_the_toggle():
    held, reference = toggle_records({499: 3e-3, 500: 0.4e-3})
    lost, _, named = burst.toggle_figures(held, reference, 500, 516, "")
    assert lost == []
    assert named["fast_first_sample"] == 500


def test_loss_in_the_second_half_is_undecided():
    held, reference = toggle_records({507: 0.6e-3})
    assert burst.count_lost(held, reference, 500, 516, "")[0] == [507]
    held, reference = toggle_records({508: 0.6e-3})
    with pytest.raises(burst.BurstError, match="undecided"):
        burst.count_lost(held, reference, 500, 516, "")


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_garbled_toggle_records_fail(garble):
    held, reference = toggle_records({})
    if garble == "nan":
        reference[510] = np.nan
    else:
        held = held[:512]
    with pytest.raises(burst.BurstError):
        burst.count_lost(held, reference, 500, 516, "")


@pytest.mark.parametrize("first, samples", [(500, 20), (480, 20), (490, 10), (496, 40), (980, 30)])
def test_excerpt_must_hold_the_toggle(first, samples):
    with pytest.raises(burst.BurstError):
        burst.excerpt_stop(first, samples)
    assert burst.excerpt_stop(496, 20) == 516


# ----------------------------------------------------------------------------
# Held samples
# ----------------------------------------------------------------------------

def test_held_values_at_the_end_of_each_hold():
    values = burst.read_held(CASES / "burst_hold.dat", [2e-6, 4e-6, 5e-6])
    assert values == pytest.approx([0.62, 0.725, 0.5], rel=1e-12)


def test_read_between_points_fails():
    with pytest.raises(burst.BurstError):
        burst.read_held(CASES / "burst_hold.dat", [2e-6, 2.5e-6])


def test_read_outside_the_record_fails():
    with pytest.raises(burst.BurstError):
        burst.read_held(CASES / "burst_hold.dat", [2e-6, 6e-6])


@pytest.mark.parametrize("name", ["burst_hold_garbled.dat", "no_such_file.dat"])
def test_garbled_or_missing_record_fails(name):
    with pytest.raises(measure.MeasureError):
        burst.read_held(CASES / name, [1e-6])


# ----------------------------------------------------------------------------
# Timing of the plan
# ----------------------------------------------------------------------------

def test_fast_plan_holds_and_input_changes():
    plan = burst.Plan("fast", 20, np.random.default_rng(1))
    assert np.all(np.diff(plan.hold_ns) == 10000)
    assert np.all(plan.read_ns - plan.hold_ns == 2000)
    assert np.all(plan.read_ns % burst.GRID_NS == 0)

    # the input moves in track, 1 us after a hold ends and 7 us before the next
    assert np.all(plan.change_ns - plan.read_ns[:-1] == 1000)
    assert np.all(plan.hold_ns[1:] - plan.change_ns == 7000)
    assert np.all((plan.levels >= 0.5375) & (plan.levels <= 0.6625))


def test_sampler_clock_is_low_in_hold():
    plan = burst.Plan("fast", 5, np.random.default_rng(1))
    times, values = burst.clock_points(plan, 1.8)
    middle_of_hold = plan.hold_ns + 1000
    middle_of_track = plan.read_ns + 4000
    assert np.interp(middle_of_hold, times, values) == pytest.approx(np.zeros(5))
    assert np.interp(middle_of_track, times, values) == pytest.approx(np.full(5, 1.8))
    assert values[0] == 1.8


def test_toggle_plan():
    plan = burst.Plan("toggle", 1000, np.random.default_rng(1))
    assert plan.ranges[499] == "slow" and plan.ranges[500] == "fast"
    assert np.all(np.diff(plan.hold_ns[:500]) == 80000)
    assert np.all(np.diff(plan.hold_ns[500:]) == 10000)
    assert plan.hold_ns[500] - plan.read_ns[499] == 8000
    assert plan.read_ns[499] < plan.toggle_ns < plan.hold_ns[500]
    times, values = burst.fast_points(plan, 1.8)
    assert np.interp(plan.read_ns[499], times, values) == 0
    assert np.interp(plan.hold_ns[500], times, values) == 1.8
    assert [segment[2] for segment in plan.segments()] == ["slow", "fast"]


def test_toggle_plan_needs_samples_after_the_toggle():
    with pytest.raises(burst.BurstError):
        burst.Plan("toggle", 500, np.random.default_rng(1))


def test_chunks_cover_the_record():
    plan = burst.Plan("toggle", 1000, np.random.default_rng(1))
    bounds = burst.chunks(plan)
    assert bounds[0][0] == 0 and bounds[-1][1] == 1000
    assert all(a[1] == b[0] for a, b in zip(bounds, bounds[1:]))
    assert (500, 500 + burst.CHUNK_AFTER_CHANGE) in bounds
    for first, stop in bounds:
        assert len(set(plan.ranges[first:stop])) == 1
        assert stop - first <= max(burst.CHUNK_AFTER_CHANGE, burst.CHUNK[plan.ranges[first]])


class Folder:
    folder = Path("unused")


def test_chunk_starts_after_the_previous_hold():
    plan = burst.Plan("fast", 40, np.random.default_rng(4))
    sources = burst.sources_of(plan, 1.8)
    noise = (np.arange(0, plan.stop_ns + 1, 10, dtype=np.int64), np.zeros(plan.stop_ns // 10 + 1))
    run = burst.Run(Folder(), "chunk", "deck", None, "test", 1, plan, 10, 20, sources, noise, [])
    assert run.start_ns == plan.read_ns[9] + 1000
    assert run.read_ns[0] == 9000

    # level of sample 9 at the operating point, of sample 10 after the edge
    times, values = run.sources["level"]
    assert np.interp(0, times, values) == pytest.approx(plan.levels[9])
    assert np.interp(100, times, values) == pytest.approx(plan.levels[10])
    times, values = run.sources["clock"]
    assert np.interp(0, times, values) == pytest.approx(1.8)
    assert np.interp(run.read_ns[0] - 1000, times, values) == pytest.approx(0)


# ----------------------------------------------------------------------------
# Seeded noise
# ----------------------------------------------------------------------------

def test_white_noise_rms():
    step, count, en = 50e-9, 200001, 100e-9
    wave = burst.noise_waveform(en, 0.0, step, count, np.random.default_rng(3))
    expected = en * math.sqrt(1 / (2 * step))
    assert burst.noise_rms(en, 0.0, step, count) == pytest.approx(expected, rel=1e-4)
    assert np.std(wave) == pytest.approx(expected, rel=0.02)
    assert abs(np.mean(wave)) < 1e-3 * expected


def test_flicker_noise_rms():
    step, count, en, fcorner = 50e-9, 20001, 100e-9, 2e6
    f_low, f_high = 1 / (count * step), 1 / (2 * step)
    integral = en ** 2 * ((f_high - f_low) + fcorner * math.log(f_high / f_low))
    expected = burst.noise_rms(en, fcorner, step, count)
    assert expected == pytest.approx(math.sqrt(integral), rel=0.05)
    assert expected > 1.3 * burst.noise_rms(en, 0.0, step, count)

    # mean power over several seeds, because the lowest bins carry most of it
    power = np.mean([np.mean(burst.noise_waveform(en, fcorner, step, count, np.random.default_rng(seed)) ** 2)
                     for seed in range(16)])
    assert math.sqrt(power) == pytest.approx(expected, rel=0.03)


def noise_file(tmp_path, seed, name):
    params = {"en_fast": 70e-9, "fcorner_fast": 2500.0, "en_slow": 160e-9, "fcorner_slow": 1400.0}
    rng = np.random.default_rng(seed)
    plan = burst.Plan("fast", 100, rng)
    times, values, stretches = burst.plan_noise(plan, params, rng)
    path = tmp_path / name
    path.write_text(burst.noise_text("fast", seed, stretches, (times, values)))
    return path, stretches[0]


def test_noise_file_rms_and_seed(tmp_path):
    path_a, stretch = noise_file(tmp_path, 7, "a.spice")
    path_b, _ = noise_file(tmp_path, 7, "b.spice")
    path_c, _ = noise_file(tmp_path, 8, "c.spice")
    assert "seed 7" in path_a.read_text().splitlines()[0]
    times, values = burst.read_pwl(path_a, "Vnoise")
    assert np.std(values) == pytest.approx(stretch["rms_v"], rel=0.03)
    step = burst.NOISE_STEP_NS["fast"] * 1e-9
    assert stretch["rms_v"] == pytest.approx(70e-9 * math.sqrt(1 / (2 * step)), rel=0.03)
    assert np.all(np.diff(times) == pytest.approx(step, rel=1e-6))
    assert np.array_equal(burst.read_pwl(path_b, "Vnoise")[1], values)
    assert not np.allclose(burst.read_pwl(path_c, "Vnoise")[1], values)


@pytest.mark.parametrize("text", [
    "Vnoise a b dc 0 pwl(\n+ 0 1 1e-9\n+ )\n",
    "Vnoise a b dc 0 pwl(\n+ 0 1 1e-9 2\n",
    "Vnoise a b dc 0 pwl(\n+ 0 1 1e-9 x\n+ )\n",
    "Vother a b dc 0 pwl(\n+ 0 1 1e-9 2\n+ )\n",
])
def test_garbled_noise_file_fails(tmp_path, text):
    path = tmp_path / "noise.spice"
    path.write_text(text)
    with pytest.raises(burst.BurstError):
        burst.read_pwl(path, "Vnoise")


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
    estimate = burst.noise_estimate(tmp_path / "transfer.dat", 100e-9, fcorner, 1.0, 1e6,
                                    tmp_path / "estimate.dat")
    expected = 4 * 100e-9 * math.sqrt((1e6 - 1) + fcorner * math.log(1e6))
    assert estimate == pytest.approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Fitted model
# ----------------------------------------------------------------------------

def test_fit_noise_parameters():
    amp_text, noise = burst.read_fit(CASES / "burst_fit", "tt")
    assert noise == pytest.approx({"en_slow": 1.66406975e-07, "en_fast": 6.97576089e-08,
                                   "fcorner_slow": 1370.48317, "fcorner_fast": 2595.88123}, rel=1e-8)
    assert ".subckt navy_amp" in amp_text


def test_fit_of_another_corner_fails():
    with pytest.raises(burst.BurstError):
        burst.read_fit(CASES / "burst_fit", "slow_hot")


def test_missing_fit_fails(tmp_path):
    with pytest.raises(burst.BurstError):
        burst.read_fit(tmp_path, "tt")


@pytest.mark.parametrize("garble", ["truncated", "disagrees", "missing"])
def test_garbled_fit_fails(tmp_path, garble):
    shutil.copytree(CASES / "burst_fit", tmp_path / "fit")
    params = tmp_path / "fit" / "navy_amp_params.json"
    if garble == "truncated":
        params.write_text(params.read_text()[:40])
    else:
        table = json.loads(params.read_text())
        if garble == "disagrees":
            table["en_fast"] = 2 * table["en_fast"]
        else:
            del table["fcorner_slow"]
        params.write_text(json.dumps(table))
    with pytest.raises(burst.BurstError):
        burst.read_fit(tmp_path / "fit", "tt")


# ----------------------------------------------------------------------------
# Samples file and results
# ----------------------------------------------------------------------------

def test_samples_file_round_trip(tmp_path):
    path = tmp_path / "samples.csv"
    burst.write_samples(path, "test", {"sample": [0, 1, 2], "error_mv": np.array([0.5, -1.25, 2.0])})
    assert burst.read_samples(path, "error_mv") == pytest.approx([0.5, -1.25, 2.0])
    with pytest.raises(burst.BurstError):
        burst.read_samples(path, "hold_v")
    with pytest.raises(burst.BurstError):
        burst.read_samples(tmp_path / "none.csv", "error_mv")


def test_compiled_models_of_the_spiceinit(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nosdi '/a/navy_amp.osdi'\nosdi /b/other.osdi\n")
    assert burst.compiled_models(tmp_path) == [Path("/a/navy_amp.osdi"), Path("/b/other.osdi")]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(burst.BurstError):
        burst.compiled_models(tmp_path)
    with pytest.raises(burst.BurstError):
        burst.compiled_models(tmp_path / "none")


def test_model_compiled_after_the_fit_fails(tmp_path):
    fit = tmp_path / "navy_amp_model.spice"
    model = tmp_path / "navy_amp.osdi"
    fit.write_text("fit")
    model.write_bytes(b"model")
    os.utime(fit, (1000, 1000))
    os.utime(model, (2000, 2000))
    with pytest.raises(burst.BurstError):
        burst.model_stamp([model], fit)
    os.utime(model, (500, 500))
    assert list(burst.model_stamp([model], fit)) == [str(model)]


def test_results_without_a_summary_fail(tmp_path):
    with pytest.raises(burst.BurstError):
        burst.results("burst-fast", "make burst-fast", [tmp_path])


# ----------------------------------------------------------------------------
# Toggle excerpt on a stand-in simulator
# ----------------------------------------------------------------------------
# The stand-in writes HOLD at 0.6 V, plus 3 mV that decays in 15 us after
# FAST rises when the stimulus raises it, and prints the supply current.

FAKE_NGSPICE = """\
import math, os, re, sys
from pathlib import Path

deck = Path("run.sp").read_text()
params = dict(re.findall(r"(\\w+)=(\\S+)", re.search(r"^\\.param .*$", deck, re.MULTILINE).group(0)))
grid, stop = float(params["t_grid"]), float(params["t_stop"])
body = Path("stimulus.spice").read_text().split("Vfast", 1)[1].split("pwl(", 1)[1].split(")", 1)[0]
numbers = [float(word) for word in body.replace("+", " ").split()]
times, levels = numbers[0::2], numbers[1::2]
rise = None if levels[0] > 0.9 else next(t for t, v in zip(times, levels) if v > 0.9)

rows = [" time v(hold)"]
for step in range(round(stop / grid) + 1):
    t = step * grid
    bump = 3e-3 * math.exp(-(t - rise) / 15e-6) if rise is not None and t >= rise else 0.0
    rows.append(f" {t:.12e} {0.6 + bump:.12e}")
Path("burst.dat").write_text("\\n".join(rows) + "\\n")
print(f"supply_end = {-float(os.environ.get('FAKE_SUPPLY', '1.5e-5'))}")
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE)
    fake.chmod(0o755)
    shutil.copytree(CASES / "burst_fit", tmp_path / "fit" / "spec" / "model" / "tt")
    folder = tmp_path / "run" / "spec" / "burst_toggle_excerpt" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench burst_toggle_excerpt\n"
                                        "* ota_core, extracted by Magic\n.subckt ota_core VDD VSS\n.ends\n"
                                        "* fb_string\n.subckt fb_string OUT FB REF VSS\n.ends\n")
    for name, value in (("DIR", str(folder)), ("HEADER", "header.spice"), ("NETLIST", "cells.spice"),
                        ("CORNER", "tt"), ("VDD", "1.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    return tmp_path, folder


def excerpt_args(tmp_path, fit="fit"):
    return ["toggle-excerpt", "--fit", str(tmp_path / fit), "--seed", "1", "--first", "496", "--samples", "20"]


def test_toggle_excerpt_counts_lost_samples(stand_in, capsys):
    tmp_path, folder = stand_in
    assert burst.main(excerpt_args(tmp_path)) == 0
    summary = json.loads((folder / "summary.json").read_text())
    figures = summary["figures"]

    # FAST rises 8.99 us before the read of sample 500
    assert summary["lost"] == [500, 501]
    assert figures["toggle_first_mv"] == pytest.approx(3 * math.exp(-8.99 / 15), rel=1e-6)
    assert figures["toggle_worst_sample"] == 500
    assert figures["reference_supply_ua"] == pytest.approx(15, rel=1e-9)
    assert summary["toggle_mv"]["502"] == pytest.approx(3 * math.exp(-28.99 / 15), rel=1e-6)

    # the input levels of the model record
    plan = burst.Plan("toggle", 1000, np.random.default_rng(1))
    assert burst.read_samples(folder / "samples.csv", "inp_v") == pytest.approx(plan.levels[496:516])

    text = burst.results("burst-toggle", "make burst-toggle", [folder])
    assert "lost      500 501" in text
    assert "toggle_mv 500      +1.648" in text
    assert ("figures   ota_core is Magic's extraction of its layout (capacitance only), while fb_string "
            "is a schematic, input noise from the model's fit") in text

    # the run's cells are read, never assumed
    (folder / "cells.spice").unlink()
    with pytest.raises(burst.BurstError):
        burst.results("burst-toggle", "make burst-toggle", [folder])


@pytest.mark.parametrize("variable, value, message", [
    ("FAKE_EXIT", "1", "ngspice failed"),
    ("FAKE_SUPPLY", "8e-6", "supply current"),
])
def test_toggle_excerpt_fails_with_its_simulation(stand_in, monkeypatch, capsys, variable, value, message):
    tmp_path, folder = stand_in
    monkeypatch.setenv(variable, value)
    assert burst.main(excerpt_args(tmp_path)) == 1
    assert message in capsys.readouterr().err
    assert not (folder / "summary.json").exists()


def test_toggle_excerpt_without_a_fit_fails(stand_in, capsys):
    tmp_path, _ = stand_in
    assert burst.main(excerpt_args(tmp_path, fit="none")) == 1
    assert "model bench must run first" in capsys.readouterr().err
