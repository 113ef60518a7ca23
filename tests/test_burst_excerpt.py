# ----------------------------------------------------------------------------
# test_burst_excerpt.py    burst excerpts on a stand-in simulator
# ----------------------------------------------------------------------------

import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import burst_excerpt  # noqa: E402
import burst_figures  # noqa: E402
import burst_plan  # noqa: E402
import burst_results  # noqa: E402
from stand_in import install_ngspice, signoff_run  # noqa: E402


@pytest.mark.parametrize("first, samples", [(500, 20), (480, 20), (490, 10), (496, 40), (980, 30)])
def test_excerpt_must_hold_the_toggle(first, samples):
    with pytest.raises(burst_plan.BurstError):
        burst_excerpt.excerpt_stop(first, samples)
    assert burst_excerpt.excerpt_stop(496, 20) == 516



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
    install_ngspice(tmp_path, monkeypatch, FAKE_NGSPICE)
    shutil.copytree(CASES / "burst_fit", tmp_path / "fit" / "spec" / "model" / "tt")
    folder = tmp_path / "run" / "spec" / "burst_toggle_excerpt" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench burst_toggle_excerpt\n"
                                        "* ota_core, extracted by Magic\n.subckt ota_core VDD VSS\n.ends\n"
                                        "* fb_string\n.subckt fb_string OUT FB REF VSS\n.ends\n")
    signoff_run(monkeypatch, folder)
    return tmp_path, folder


def excerpt_args(tmp_path, fit="fit"):
    return ["toggle", "--fit", str(tmp_path / fit), "--seed", "1", "--first", "496", "--samples", "20"]


def test_toggle_excerpt_counts_lost_samples(stand_in, capsys):
    tmp_path, folder = stand_in
    assert burst_excerpt.main(excerpt_args(tmp_path)) == 0
    summary = json.loads((folder / "summary.json").read_text())
    figures = summary["figures"]

    # FAST rises 8.99 us before the read of sample 500
    assert summary["lost"] == [500, 501]
    assert figures["toggle_first_mv"] == pytest.approx(3 * math.exp(-8.99 / 15), rel=1e-6)
    assert figures["toggle_worst_sample"] == 500
    assert figures["reference_supply_ua"] == pytest.approx(15, rel=1e-9)
    assert summary["toggle_mv"]["502"] == pytest.approx(3 * math.exp(-28.99 / 15), rel=1e-6)

    # the input levels of the model record
    plan = burst_plan.Plan("toggle", 1000, np.random.default_rng(1))
    assert burst_figures.read_samples(folder / "samples.csv", "inp_v") == pytest.approx(plan.levels[496:516])

    text = burst_results.results("burst-toggle", "make burst-toggle", [folder])
    assert "lost      500 501" in text
    assert "toggle_mv 500      +1.648" in text
    assert ("figures   ota_core is Magic's extraction of its layout (capacitance only), while fb_string "
            "is a schematic, input noise from the model's fit") in text

    # the run's cells are read, never assumed
    (folder / "cells.spice").unlink()
    with pytest.raises(burst_plan.BurstError):
        burst_results.results("burst-toggle", "make burst-toggle", [folder])


@pytest.mark.parametrize("variable, value, message", [
    ("FAKE_EXIT", "1", "ngspice failed"),
    ("FAKE_SUPPLY", "8e-6", "supply current"),
])
def test_toggle_excerpt_fails_with_its_simulation(stand_in, monkeypatch, capsys, variable, value, message):
    tmp_path, folder = stand_in
    monkeypatch.setenv(variable, value)
    assert burst_excerpt.main(excerpt_args(tmp_path)) == 1
    assert message in capsys.readouterr().err
    assert not (folder / "summary.json").exists()


def test_toggle_excerpt_without_a_fit_fails(stand_in, capsys):
    tmp_path, _ = stand_in
    assert burst_excerpt.main(excerpt_args(tmp_path, fit="none")) == 1
    assert "model bench must run first" in capsys.readouterr().err
