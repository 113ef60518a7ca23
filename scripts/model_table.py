#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_table.py    model agreement table from a model bench run
# ----------------------------------------------------------------------------
"""Writes the datasheet's model table from the command logs that the model
bench leaves in RUN/spec/model/CORNER/command.log."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
RANGES = (("fast", "Fast range"), ("mid", "Medium range"), ("slow", "Slow range"))
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# (figure stem, label, unit, format)
ROWS = (
    ("error_{}_pct", "settling error, model against transistors", "%", "{:.1f}"),
    ("transistors_settle_{}_us", "settling time, transistors", "us", "{:.2f}"),
    ("settle_{}_us", "settling time, model", "us", "{:.2f}"),
    ("transistors_slope_{}_vus", "rising slope, transistors", "V/us", "{:.3f}"),
    ("slope_{}_vus", "rising slope, model", "V/us", "{:.3f}"),
    ("transistors_peak_{}_v", "peak of the rising step, transistors", "V", "{:.3f}"),
    ("peak_{}_v", "peak of the rising step, model", "V", "{:.3f}"),
    ("ac_fit_error_{}_db", "open-loop gain fit, rms error", "dB", "{:.3f}"),
    ("gm1_{}_us", "gm1", "uS", "{:.2f}"),
    ("r1_{}_mohm", "R1", "MOhm", "{:.0f}"),
    ("c1_{}_ff", "C1", "fF", "{:.0f}"),
    ("tau1_{}_ns", "folding-node delay", "ns", "{:.0f}"),
    ("tmir_{}_ns", "mirror pole time constant", "ns", "{:.0f}"),
    ("gm2_{}_us", "gm2", "uS", "{:.1f}"),
    ("ro_{}_mohm", "Ro", "MOhm", "{:.2f}"),
    ("rz_{}_kohm", "Rz", "kOhm", "{:.0f}"),
    ("i1_{}_ua", "I1, first-stage current limit", "uA", "{:.2f}"),
    ("isrc_{}_ua", "Isrc, class-A source", "uA", "{:.2f}"),
    ("xlow_{}_v", "lower clamp of X", "V", "{:.3f}"),
    ("cin_{}_ff", "C_in, each input to ground", "fF", "{:.1f}"),
    ("cdiff_{}_ff", "C_diff, between the inputs", "fF", "{:.1f}"),
    ("clag_{}_ff", "C_lag, between the inputs above TAIL's corner", "fF", "{:.1f}"),
    ("tlag_{}_ns", "TAIL's time constant", "ns", "{:.0f}"),
    ("en_{}_nv", "white input noise", "nV/sqrt(Hz)", "{:.1f}"),
    ("fcorner_{}_hz", "1/f corner", "Hz", "{:.0f}"),
    ("iq_{}_ua", "supply current", "uA", "{:.2f}"),
    ("transistors_offset_{}_low_mv", "input offset, CHOP low, transistors", "mV", "{:.4f}"),
    ("transistors_offset_{}_high_mv", "input offset, CHOP high, transistors", "mV", "{:.4f}"),
    ("offset_{}_low_mv", "input offset, CHOP low, model", "mV", "{:.4f}"),
    ("offset_{}_high_mv", "input offset, CHOP high, model", "mV", "{:.4f}"),
)


class TableError(Exception):
    pass


def read_log(path):
    """Figures printed as 'name = value'; any other line is an error."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})")
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LINE.match(line.strip())
        if not match:
            raise TableError(f"{path}: line {number} is not 'name = value': {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise TableError(f"{path}: line {number} holds no number")
        if not math.isfinite(value):
            raise TableError(f"{path}: line {number} is not finite")
        figures[match.group(1)] = value
    if not figures:
        raise TableError(f"{path}: no figures")
    return figures


def table(run):
    logs = {corner: read_log(Path(run) / "spec" / "model" / corner / "command.log") for corner in CORNERS}
    lines = []
    for speed, title in RANGES:
        lines.append(title)
        lines.append("")
        rows = [("quantity", "unit") + CORNERS]
        for stem, label, unit, form in ROWS:
            name = stem.format(speed)
            cells = []
            for corner in CORNERS:
                if name not in logs[corner]:
                    raise TableError(f"{corner}: figure {name} missing")
                cells.append(form.format(logs[corner][name]))
            rows.append((label, unit) + tuple(cells))
        lines += _grid(rows)
        lines.append("")
    return lines


def _grid(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head = "+" + "+".join("=" * (width + 2) for width in widths) + "+"
    lines = [rule]
    for index, row in enumerate(rows):
        lines.append("| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |")
        lines.append(head if index == 0 else rule)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_table.py")
    parser.add_argument("run", help="signoff's output folder, e.g. build/signoff/navy_slice")
    parser.add_argument("--rst", required=True)
    parser.add_argument("--name", required=True, help="the run, as the table names it")
    args = parser.parse_args(argv)
    try:
        body = table(args.run)
    except TableError as error:
        print(f"model_table.py: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    header = [f".. Generated by scripts/model_table.py from {args.name}",
              f".. (model bench command logs; work tree at {commit or 'unknown commit'}). Do not edit.", ""]
    Path(args.rst).parent.mkdir(parents=True, exist_ok=True)
    Path(args.rst).write_text("\n".join(header + body) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
