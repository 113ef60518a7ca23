#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# burst_plot.py    error histogram of a burst's samples
# ----------------------------------------------------------------------------
"""Needs matplotlib, which CI does not install, so only the make targets of
the bursts call it."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import burst_figures  # noqa: E402
import burst_plan  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="burst_plot.py")
    parser.add_argument("samples")
    parser.add_argument("png")
    parser.add_argument("--title", default="ADC burst, fast range, Verilog-A model")
    args = parser.parse_args(argv)
    try:
        error = burst_figures.read_samples(args.samples, "error_mv")
    except burst_plan.BurstError as error_text:
        print(f"burst_plot.py: {error_text}", file=sys.stderr)
        return 1

    rms = float(np.sqrt(np.mean(error ** 2)))
    figure, axis = plt.subplots(figsize=(4.8, 3.0))
    axis.hist(error, bins=40, color="tab:blue", edgecolor="white", linewidth=0.4)
    axis.axvline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("sample error against REF + 4 (INP - REF) (mV)")
    axis.set_ylabel("samples")
    axis.set_title(args.title, fontsize=9)
    axis.text(0.02, 0.95, f"{error.size} samples\nrms {rms:.3f} mV\nworst {np.max(np.abs(error)):.3f} mV",
              transform=axis.transAxes, va="top", fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
