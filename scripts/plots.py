#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    datasheet curves from the typical-corner bench runs
# ----------------------------------------------------------------------------
"""Draws the datasheet's curves into doc/img from the run folders that
``signoff sim signoff/navy_slice.toml BENCH --corner tt`` leaves under
build/signoff. The PNG files are generated; ``make plots`` remakes them."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import run_cells  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
IMAGES = ROOT / "doc" / "img"
CORNER = "tt"
CONDITIONS = "tt, 1.8 V, 27 C"


def note(bench):
    """Title note: the corner, and which cells of the run were extracted."""
    try:
        kinds = run_cells.cells_of(run_file(bench, "cells.spice"))
    except run_cells.CellsError as error:
        raise measure.MeasureError(str(error))
    extracted = sorted(cell for cell, kind in kinds.items() if kind == "extracted")
    if len(extracted) == len(kinds):
        return f"every block extracted, {CONDITIONS}"
    return f"{', '.join(extracted) or 'no block'} extracted, {CONDITIONS}"


def run_file(bench, name):
    path = RUNS / f"navy_slice.sim.{bench}" / "spec" / bench / CORNER / name
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing, run signoff sim for {bench} at {CORNER} first")
    return path


def step_plot():
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for axis, (speed, start, span) in zip(axes, (("fast", 2e-6, 5), ("mid", 2e-6, 8), ("slow", 5e-6, 30))):
        for view, color, label in (("transistors", "tab:blue", "transistors"),
                                   ("model", "tab:orange", "Verilog-A model")):
            record = measure.read_wrdata(run_file("model", f"{view}/step_{speed}/step.dat"))
            time_us = (record.scale - start) * 1e6
            axis.plot(time_us, record.real("v(hold)"), color=color, label=label,
                      linestyle="-" if view == "transistors" else "--")
        axis.set_xlim(-0.1 * span, span)
        axis.set_title("medium range" if speed == "mid" else f"{speed} range")
        axis.set_xlabel("time from input step (us)")
        axis.set_ylabel("V(HOLD) (V)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"Output step 0.35 V to 0.85 V on the 2 pF sampler, model bench ({note('model')})", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "step.png", dpi=90)


def range_plot():
    record = measure.read_wrdata(run_file("toggle_ranges", "toggle_ranges.dat"))
    changes = ((20, "slow to medium"), (60, "medium to fast"), (100, "fast to slow"),
               (140, "slow to fast"), (180, "fast to medium"), (220, "medium to slow"))
    time_us = record.scale * 1e6
    out = record.real("v(out)")
    figure, axes = plt.subplots(1, 6, figsize=(12, 3.0), sharey=True)
    for axis, (edge, title) in zip(axes, changes):
        inside = (time_us >= edge - 1) & (time_us <= edge + 10)
        axis.plot(time_us[inside] - edge, out[inside] * 1e3, color="tab:blue")
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("time from first pin edge (us)", fontsize=7)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("V(OUT) (mV)")
    figure.suptitle(f"OUT through the six range changes of toggle_ranges ({note('toggle_ranges')})", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "ranges.png", dpi=90)


def overshoot_plot():
    record = measure.read_wrdata(run_file("step_fast", "step.dat"))
    time_us = (record.scale - 2e-6) * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time_us, record.real("v(out)"), color="tab:blue", label="OUT")
    axis.plot(time_us, record.real("v(hold)"), color="tab:orange", linestyle="--", label="HOLD")
    axis.set_xlim(-0.2, 4)
    axis.set_xlabel("time from input step (us)")
    axis.set_ylabel("voltage (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Rising step 0.35 V to 0.85 V, fast range ({note('step_fast')})", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "overshoot.png", dpi=90)


def loop_plot():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for bench, color in (("loop_fast", "tab:red"), ("loop_mid", "tab:green"), ("loop_slow", "tab:blue")):
        frequency, gain = measure.loop_gain(run_file(bench, "loop_voltage.dat"),
                                            run_file(bench, "loop_current.dat"),
                                            amp="v(drive)", net="v(out)", probe="i(vprobe)")
        label = {"fast": "fast", "mid": "medium", "slow": "slow"}[bench.split("_")[1]] + " range"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=color, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=color)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase of T (deg)")
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"Loop gain by Tian's method, probe at OUT ({note('loop_fast')})", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "loop.png", dpi=90)


def noise_plot():
    record = measure.read_wrdata(run_file("noise_slow", "noise.dat"))
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.loglog(record.scale, record.real("inoise_spectrum") * 1e9, color="tab:blue")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"Input-referred noise, slow range ({note('noise_slow')})", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "noise.png", dpi=90)


def main():
    IMAGES.mkdir(parents=True, exist_ok=True)
    try:
        step_plot()
        range_plot()
        overshoot_plot()
        loop_plot()
        noise_plot()
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
