# ----------------------------------------------------------------------------
# test_burst_results.py    results text of the burst targets
# ----------------------------------------------------------------------------

import json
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


FIGURES = {"excursion_up_mv": 31.5, "transistors_excursion_up_mv": 28.0, "excursion_down_mv": 44.25,
           "transistors_excursion_down_mv": 52.0, "error_toggle_pct": 15.0}


def _toggle_runs(tmp_path, figures=FIGURES):
    """A toggle burst's run folder and the fit folder that it names."""
    fit = tmp_path / "fit" / "spec" / "model" / "tt"
    fit.mkdir(parents=True)
    (fit / "cells.spice").write_text("* ota_core, extracted by Magic\n.subckt ota_core VDD VSS\n.ends\n")
    if figures is not None:
        (fit / "navy_amp_figures.json").write_text(json.dumps(figures))
    run = tmp_path / "toggle" / "spec" / "burst_toggle" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* fb_string\n.subckt fb_string OUT FB REF VSS\n.ends\n")
    summary = {"kind": "toggle", "seed": 1, "corner": "tt", "view": "model", "fit": str(fit),
               "runs": {"burst": {"chunks": 4, "seconds": 12}}, "noise": [], "lost": [500],
               "figures": {"lost_samples": 1}}
    (run / "summary.json").write_text(json.dumps(summary))
    return run


def test_toggle_results_show_the_model_and_transistor_excursions(tmp_path):
    text = burst_results.results("burst-toggle", "make burst-toggle", [_toggle_runs(tmp_path)])
    assert "after FAST rises 31.5 mV on the model, 28 mV on the transistors" in text
    assert "after FAST falls 44.25 mV on the model, 52 mV on the transistors" in text
    assert "model_toggle 15 %" in text
    assert "ota_core is Magic's extraction" in text


@pytest.mark.parametrize("figures", [None, {"excursion_up_mv": 31.5}, dict(FIGURES, error_toggle_pct="n/a")])
def test_toggle_results_without_the_fit_figures_fail(tmp_path, figures):
    with pytest.raises(burst_plan.BurstError):
        burst_results.results("burst-toggle", "make burst-toggle", [_toggle_runs(tmp_path, figures)])
