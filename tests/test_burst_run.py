# ----------------------------------------------------------------------------
# test_burst_run.py    chunked runs, held samples and the fitted model
# ----------------------------------------------------------------------------

import json
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import burst_plan  # noqa: E402
import burst_run  # noqa: E402
import measure  # noqa: E402


# ----------------------------------------------------------------------------
# Held samples
# ----------------------------------------------------------------------------

def test_held_values_at_the_end_of_each_hold():
    values = burst_run.read_held(CASES / "burst_hold.dat", [2e-6, 4e-6, 5e-6])
    assert values == pytest.approx([0.62, 0.725, 0.5], rel=1e-12)


def test_read_between_points_fails():
    with pytest.raises(burst_run.BurstError):
        burst_run.read_held(CASES / "burst_hold.dat", [2e-6, 2.5e-6])


def test_read_outside_the_record_fails():
    with pytest.raises(burst_run.BurstError):
        burst_run.read_held(CASES / "burst_hold.dat", [2e-6, 6e-6])


@pytest.mark.parametrize("name", ["burst_hold_garbled.dat", "no_such_file.dat"])
def test_garbled_or_missing_record_fails(name):
    with pytest.raises(measure.MeasureError):
        burst_run.read_held(CASES / name, [1e-6])



class Folder:
    folder = Path("unused")


def test_chunk_starts_after_the_previous_hold():
    plan = burst_plan.Plan("fast", 40, np.random.default_rng(4))
    sources = burst_plan.sources_of(plan, 1.8)
    noise = (np.arange(0, plan.stop_ns + 1, 10, dtype=np.int64), np.zeros(plan.stop_ns // 10 + 1))
    run = burst_run.Run(Folder(), "chunk", "deck", None, "test", 1, plan, 10, 20, sources, noise, [])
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
# Fitted model
# ----------------------------------------------------------------------------

def test_fit_noise_parameters():
    amp_text, noise = burst_run.read_fit(CASES / "burst_fit", "tt")
    assert noise == pytest.approx({"en_slow": 1.66580683e-07, "en_fast": 7.01239655e-08,
                                   "fcorner_slow": 1367.37908, "fcorner_fast": 2565.75357}, rel=1e-8)
    assert ".subckt navy_amp" in amp_text


def test_fit_of_another_corner_fails():
    with pytest.raises(burst_run.BurstError):
        burst_run.read_fit(CASES / "burst_fit", "slow_hot")


def test_missing_fit_fails(tmp_path):
    with pytest.raises(burst_run.BurstError):
        burst_run.read_fit(tmp_path, "tt")


@pytest.mark.parametrize("garble", ["truncated", "disagrees", "missing", "not_a_number"])
def test_garbled_fit_fails(tmp_path, garble):
    shutil.copytree(CASES / "burst_fit", tmp_path / "fit")
    params = tmp_path / "fit" / "navy_amp_params.json"
    if garble == "truncated":
        params.write_text(params.read_text()[:40])
    else:
        table = json.loads(params.read_text())
        if garble == "disagrees":
            table["en_fast"] = 2 * table["en_fast"]
        elif garble == "missing":
            del table["fcorner_slow"]
        else:
            table["vos_slow"] = "0.002"
        params.write_text(json.dumps(table))
    with pytest.raises(burst_run.BurstError):
        burst_run.read_fit(tmp_path / "fit", "tt")


def test_every_fitted_parameter_is_read():
    params = burst_run.fit_params(CASES / "burst_fit")
    assert params["vos_slow"] == 0.0
    assert params["vres_slow"] == pytest.approx(-48.7684e-6, rel=1e-6)
    assert params["gm1_slow"] > 0



# ----------------------------------------------------------------------------
# Compiled model
# ----------------------------------------------------------------------------

def test_compiled_models_of_the_spiceinit(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nosdi '/a/navy_amp.osdi'\nosdi /b/other.osdi\n")
    assert burst_run.compiled_models(tmp_path) == [Path("/a/navy_amp.osdi"), Path("/b/other.osdi")]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(burst_run.BurstError):
        burst_run.compiled_models(tmp_path)
    with pytest.raises(burst_run.BurstError):
        burst_run.compiled_models(tmp_path / "none")


def test_model_compiled_after_the_fit_fails(tmp_path):
    fit = tmp_path / "navy_amp_model.spice"
    model = tmp_path / "navy_amp.osdi"
    fit.write_text("fit")
    model.write_bytes(b"model")
    os.utime(fit, (1000, 1000))
    os.utime(model, (2000, 2000))
    with pytest.raises(burst_run.BurstError):
        burst_run.model_stamp([model], fit)
    os.utime(model, (500, 500))
    assert list(burst_run.model_stamp([model], fit)) == [str(model)]
