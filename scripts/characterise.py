#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characterise.py    characterisation figures and their table
# ----------------------------------------------------------------------------

import csv
import math
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, _Parser, read_wrdata  # noqa: E402
import run_cells  # noqa: E402


# ----------------------------------------------------------------------------
# Open-loop gain
# ----------------------------------------------------------------------------

def open_loop(path, signal, source):
    record = read_wrdata(path)
    frequency = record.scale
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency scale must be positive")
    reference = record.complex(source)
    if np.any(reference == 0):
        raise MeasureError(f"{path}: '{source}' is zero at some frequency")
    gain = record.complex(signal) / reference
    magnitude_db = 20 * np.log10(np.abs(gain))

    # The first two points must lie on the plateau, or the DC gain is not in
    # the record (filter corner too high, or the sweep starts too late).
    if abs(magnitude_db[1] - magnitude_db[0]) > 0.05:
        raise MeasureError(f"{path}: gain is not flat at {frequency[0]:g} Hz (undecided)")
    if abs(np.angle(gain[0], deg=True)) > 10:
        raise MeasureError(f"{path}: gain at {frequency[0]:g} Hz has phase "
                           f"{np.angle(gain[0], deg=True):.1f} deg, not near 0 (inputs swapped)")
    a0_db = magnitude_db[0]

    log_f = np.log10(frequency)
    pole = _first_below(log_f, magnitude_db, a0_db - 3)
    unity = _first_below(log_f, magnitude_db, 0.0)
    if pole is None or unity is None:
        raise MeasureError(f"{path}: gain does not fall through -3 dB and 0 dB in the record")
    return {"a0_db": a0_db, "f_3db_hz": 10 ** pole, "f_unity_mhz": 10 ** unity / 1e6}


def _first_below(x, y, level):
    below = np.nonzero(y < level)[0]
    if below.size == 0 or below[0] == 0:
        return None
    i = below[0]
    return x[i - 1] + (y[i - 1] - level) / (y[i - 1] - y[i]) * (x[i] - x[i - 1])


# ----------------------------------------------------------------------------
# Slew rate
# ----------------------------------------------------------------------------

def slew(path, signal, rise, fall, low, high, tolerance=0.02, lower=0.2, upper=0.8):
    if not 0 < lower < upper < 1:
        raise MeasureError("thresholds must satisfy 0 < lower < upper < 1")
    if not high > low:
        raise MeasureError("high level must lie above low level")
    record = read_wrdata(path, min_rows=3)
    time = record.scale
    value = record.real(signal)
    if not time[0] < rise < fall < time[-1]:
        raise MeasureError(f"edges at {rise:g} s and {fall:g} s do not lie in order inside the record")

    # settled levels over the last 10 % before each edge
    level_low = _level_before(time, value, rise, 0.1 * (rise - time[0]))
    level_high = _level_before(time, value, fall, 0.1 * (fall - rise))
    for name, level, expect in (("low", level_low, low), ("high", level_high, high)):
        if abs(level - expect) > tolerance:
            raise MeasureError(f"{name} level {level:.4g} V is not within {tolerance:g} V of {expect:g} V")

    swing = level_high - level_low
    first = level_low + lower * swing
    second = level_low + upper * swing
    after_rise = (time >= rise) & (time < fall)
    t1 = _crossing(time[after_rise], value[after_rise], first, rising=True)
    t2 = _crossing(time[after_rise], value[after_rise], second, rising=True, after=t1)
    after_fall = time >= fall
    t3 = _crossing(time[after_fall], value[after_fall], second, rising=False)
    t4 = _crossing(time[after_fall], value[after_fall], first, rising=False, after=t3)
    step = (upper - lower) * swing
    return {"slew_rise_v_us": step / (t2 - t1) / 1e6, "slew_fall_v_us": step / (t4 - t3) / 1e6}


def _level_before(time, value, edge, span):
    window = (time >= edge - span) & (time < edge)
    if np.count_nonzero(window) < 3:
        raise MeasureError(f"fewer than 3 samples in the {span:g} s before {edge:g} s")
    return float(np.mean(value[window]))


def _crossing(time, value, level, rising, after=None):
    if after is not None:
        kept = time >= after
        time, value = time[kept], value[kept]
    side = value > level if rising else value < level
    hits = np.nonzero(side[1:] & ~side[:-1])[0]
    if hits.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V")
    i = hits[0]
    return time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i])


# ----------------------------------------------------------------------------
# Noise density
# ----------------------------------------------------------------------------

def density(path, signal, at):
    record = read_wrdata(path)
    frequency = record.scale
    spectrum = record.real(signal)
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency scale must be positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the record ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.any(spectrum <= 0):
        raise MeasureError(f"{path}: '{signal}' is not positive everywhere")
    value = np.exp(np.interp(np.log(at), np.log(frequency), np.log(spectrum)))
    return {"vn_density_nv": value * 1e9}


# ----------------------------------------------------------------------------
# Output swing
# ----------------------------------------------------------------------------

def swing(path, signal, source, middle, tolerance, start, turn, agree=1e-3):
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    record = read_wrdata(path, min_rows=5)
    time = record.scale
    vout = record.real(signal)
    vin = record.real(source)
    if not time[0] <= start < turn < time[-1]:
        raise MeasureError(f"start {start:g} s and turn {turn:g} s do not lie in order inside the record")

    # the ramp down gives the low end, the ramp up the high end
    down = (time >= start) & (time <= turn)
    up = time >= turn
    low, gain_down = _swing_edge(vin[down], vout[down], middle, tolerance, falling=True)
    high, gain_up = _swing_edge(vin[up], vout[up], middle, tolerance, falling=False)

    # Both ramps must see the same gain at mid-range, or the ramp is too fast
    # to stand for a DC sweep.
    if abs(gain_down / gain_up - 1) > agree:
        raise MeasureError(f"mid-range gain is {gain_down:.6g} on the way down and {gain_up:.6g} "
                           "on the way up (ramp too fast)")
    return {"swing_low_v": low, "swing_high_v": high, "gain_mid": 0.5 * (gain_down + gain_up)}


def _swing_edge(vin, vout, middle, tolerance, falling):
    step = np.diff(vin)
    if vin.size < 5 or np.any(step >= 0 if falling else step <= 0):
        raise MeasureError(f"input is not strictly {'falling' if falling else 'rising'} on that ramp")
    slope = np.gradient(vout, vin)

    # first pass through the middle, then onwards to the first point past the bound
    passed = vout <= middle if falling else vout >= middle
    if not passed.any() or passed[0]:
        raise MeasureError(f"output does not pass through {middle:g} V on the "
                           f"{'falling' if falling else 'rising'} ramp")
    i = int(np.argmax(passed))
    fraction = (middle - vout[i - 1]) / (vout[i] - vout[i - 1])
    mid_gain = slope[i - 1] + fraction * (slope[i] - slope[i - 1])
    if mid_gain <= 0:
        raise MeasureError(f"gain at {middle:g} V is {mid_gain:.4g}, not positive")

    error = np.abs(slope / mid_gain - 1) - tolerance
    beyond = np.nonzero(error[i:] > 0)[0]
    if beyond.size == 0:
        raise MeasureError(f"gain stays within {tolerance:.2%} to the end of the "
                           f"{'falling' if falling else 'rising'} ramp (undecided)")
    j = i + beyond[0]
    fraction = -error[j - 1] / (error[j] - error[j - 1])
    return vout[j - 1] + fraction * (vout[j] - vout[j - 1]), mid_gain


# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
SPEEDS = ("fast", "mid", "slow")
SAMPLES = 30
VDD_SWEEP = (1.62, 1.8, 1.98)
TEMP_SWEEP = (0, 27, 85)


class Figure:

    def __init__(self, name, label, unit, digits):
        self.name = name
        self.label = label
        self.unit = unit
        self.digits = digits

    def show(self, value):
        return f"{value:.{self.digits}f}"


FIGURES = {figure.name: figure for figure in (
    Figure("open_loop_gain",        "Open-loop DC gain",                       "dB",        1),
    Figure("open_loop_pole",        "Open-loop -3 dB frequency",               "Hz",        1),
    Figure("open_loop_unity",       "Open-loop unity-gain frequency",          "MHz",       2),
    Figure("loop_crossover",        "Loop crossover frequency",                "MHz",       3),
    Figure("phase_margin",          "Loop phase margin",                       "deg",       1),
    Figure("slew_rise",             "Slew rate, rising (20 % to 80 %)",        "V/us",      3),
    Figure("slew_fall",             "Slew rate, falling (80 % to 20 %)",       "V/us",      3),
    Figure("cmrr",                  "CMRR at 100 Hz, no mismatch",             "dB",        1),
    Figure("cmrr_lowest",           "CMRR at 100 Hz, lowest of 30 samples",    "dB",        1),
    Figure("psrr_1k",               "PSRR at 1 kHz",                           "dB",        1),
    Figure("psrr_10k",              "PSRR at 10 kHz",                          "dB",        1),
    Figure("psrr_100k",             "PSRR at 100 kHz",                         "dB",        1),
    Figure("noise_density",         "Input noise density at 1 kHz",            "nV/rtHz",   0),
    Figure("offset_mean",           "Input offset, mean of 30 samples",        "mV",        2),
    Figure("offset_sigma",          "Input offset, sigma of 30 samples",       "mV",        2),
    Figure("swing_low",             "Output swing, low end",                   "V",         3),
    Figure("swing_high",            "Output swing, high end",                  "V",         3),
    Figure("supply_current",        "Supply current",                          "uA",        2),
)}


class Run:
    """One signoff sim call a corner, and how its printed figures are read.

    kind is "single" (one point), "lowest", "statistics" (mismatch samples)
    or "vdd" and "temp" (one point each for the values of an --at sweep).
    """

    def __init__(self, bench, kind, figures, suffix="", options=()):
        self.bench = bench
        self.kind = kind
        self.figures = figures
        self.suffix = suffix
        self.options = tuple(options)

    def name(self, corner):
        return f"{self.bench}_{corner}{self.suffix}"


def default_runs():
    runs = []
    for speed in SPEEDS:
        runs += [
            Run(f"char_open_{speed}", "single", {"a0_db": ("open_loop_gain", speed),
                                                 "f_3db_hz": ("open_loop_pole", speed),
                                                 "f_unity_mhz": ("open_loop_unity", speed)}),
            Run(f"loop_{speed}", "single", {"f_c_mhz": ("loop_crossover", speed),
                                            "pm_deg": ("phase_margin", speed)}),
            Run(f"char_slew_{speed}", "single", {"slew_rise_v_us": ("slew_rise", speed),
                                                 "slew_fall_v_us": ("slew_fall", speed)}),
            Run(f"char_cmrr_{speed}", "single", {"cmrr_db": ("cmrr", speed)}),
            Run(f"char_cmrr_{speed}", "lowest", {"cmrr_db": ("cmrr_lowest", speed)},
                "_mismatch", ("--samples", str(SAMPLES))),
            Run(f"char_psrr_{speed}", "single", {"psrr_1k_db": ("psrr_1k", speed),
                                                 "psrr_10k_db": ("psrr_10k", speed),
                                                 "psrr_100k_db": ("psrr_100k", speed)}),
            Run(f"char_noise_{speed}", "single", {"vn_density_nv": ("noise_density", speed)}),
            Run(f"char_swing_{speed}", "single", {"swing_low_v": ("swing_low", speed),
                                                  "swing_high_v": ("swing_high", speed)}),
            Run(f"char_supply_{speed}", "vdd", {"supply_ua": ("supply_current", speed)},
                "_vdd", ("--at", "vdd=" + ",".join(f"{value:g}" for value in VDD_SWEEP))),
            Run(f"char_supply_{speed}", "temp", {"supply_ua": ("supply_current", speed)},
                "_temp", ("--at", "temp=" + ",".join(f"{value:g}" for value in TEMP_SWEEP))),
        ]

    # offset.sp prints the fast and slow ranges from the same samples, and no medium range
    runs.append(Run("offset", "statistics", {"vos_fast_mv": ("offset", "fast"), "vos_mv": ("offset", "slow")},
                    options=("--samples", str(SAMPLES))))
    return runs


def plan(runs=None, corners=CORNERS):
    lines = []
    for corner in corners:
        for run in runs or default_runs():
            lines.append(" ".join([run.name(corner), run.bench, "--corner", corner, *run.options]))
    return lines


# ----------------------------------------------------------------------------
# Collection
# ----------------------------------------------------------------------------

class Result:

    def __init__(self, corner, speed, figure, condition, value, source, run, status, sweep=None, point=None):
        self.corner = corner
        self.speed = speed
        self.figure = figure
        self.condition = condition
        self.value = value
        self.source = source
        self.run = run
        self.status = status
        self.sweep = sweep
        self.point = point


PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")


def printed_figures(folder, wanted):
    """The wanted figures that a deck and its post script printed, as "name = number"."""
    figures = {}
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise MeasureError(f"{folder}: no run.log")
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if not match or match.group(1) not in wanted:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{log}: '{line.strip()}' is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{log}: '{line.strip()}' is not finite")
            if name in figures:
                raise MeasureError(f"{folder}: '{name}' is printed twice")
            figures[name] = value
    return figures


def point_conditions(folder):
    deck = folder / "run.sp"
    try:
        text = deck.read_text()
    except OSError:
        raise MeasureError(f"{deck}: cannot read")
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    if not temp or not vdd:
        raise MeasureError(f"{deck}: no .temp or vdd parameter")
    return float(vdd.group(1)), float(temp.group(1))


def point_source(folder):
    """The cells of a point's run, as 'extracted A B' and 'schematic C'."""
    try:
        kinds = run_cells.cells_of(folder / "cells.spice")
    except run_cells.CellsError as error:
        raise MeasureError(str(error))
    if "ota_core" not in kinds:
        raise MeasureError(f"{folder / 'cells.spice'}: holds no ota_core")
    return "; ".join(f"{kind} " + " ".join(sorted(cell for cell in kinds if kinds[cell] == kind))
                     for kind in ("extracted", "schematic") if kind in kinds.values())


def source_kinds(source):
    """{cell: kind} back from a point_source() string."""
    return {cell: kind for part in source.split("; ") for kind, *cells in [part.split()] for cell in cells}


def _points(folder, run, corner):
    """Point folders of one run, keyed by the swept value where there is one."""
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run folder")
    names = sorted(path.name for path in folder.iterdir() if path.is_dir())
    if run.kind == "single":
        if corner not in names:
            raise MeasureError(f"{folder}: no point {corner}")
        return {None: folder / corner}
    if run.kind in ("lowest", "statistics"):
        wanted = [f"{corner}_sample_{number}" for number in range(1, SAMPLES + 1)]
        missing = [name for name in wanted if name not in names]
        if missing:
            raise MeasureError(f"{folder}: {len(missing)} of {SAMPLES} samples missing")
        return {number: folder / name for number, name in enumerate(wanted, start=1)}
    prefix = f"{corner}_{run.kind}_"
    sweep = VDD_SWEEP if run.kind == "vdd" else TEMP_SWEEP
    found = {float(name[len(prefix):]): folder / name for name in names if name.startswith(prefix)}
    if sorted(found) != sorted(float(value) for value in sweep):
        raise MeasureError(f"{folder}: points {sorted(found)}, expected {list(sweep)}")
    return found


def _condition(vdd, temp):
    return f"{vdd:g} V, {temp:g} C"


def collect_run(root, run, corner):
    """Results of one run at one corner. Raises MeasureError if it failed."""
    name = run.name(corner)
    status_file = root / f"{name}.rc"
    if not status_file.is_file():
        raise MeasureError(f"{name}: not run (no {status_file.name})")
    code = status_file.read_text().strip()
    if code != "0":
        raise MeasureError(f"{name}: signoff sim exited with {code or 'nothing'}, see {name}.log")

    spec = root / name / "spec" / run.bench
    points = _points(spec, run, corner)
    readings = {key: (printed_figures(folder, run.figures), point_conditions(folder),
                      point_source(folder), folder)
                for key, folder in points.items()}
    sources = {source for _, _, source, _ in readings.values()}
    if len(sources) != 1:
        raise MeasureError(f"{name}: points disagree on the core ({', '.join(sorted(sources))})")
    source = sources.pop()

    results = []
    for printed, (figure, speed) in run.figures.items():
        values = {}
        for key, (figures, _, _, folder) in readings.items():
            if printed not in figures:
                raise MeasureError(f"{folder}: no figure '{printed}'")
            values[key] = figures[printed]

        if run.kind == "single":
            (figures, (vdd, temp), _, folder), = readings.values()
            results.append(Result(corner, speed, figure, _condition(vdd, temp), values[None], source,
                                  str(folder), "measured"))
        elif run.kind in ("vdd", "temp"):
            for key in sorted(values):
                _, (vdd, temp), _, folder = readings[key]
                results.append(Result(corner, speed, figure, _condition(vdd, temp), values[key], source,
                                      str(folder), "measured", run.kind, key))
        else:
            samples = np.array([values[key] for key in sorted(values)])
            _, (vdd, temp), _, _ = next(iter(readings.values()))
            where = f"{_condition(vdd, temp)}, {SAMPLES} samples"
            folder = str(spec / f"{corner}_sample_*")
            if run.kind == "lowest":
                results.append(Result(corner, speed, figure, where, float(samples.min()), source, folder,
                                      "measured"))
            else:
                results.append(Result(corner, speed, f"{figure}_mean", where, float(samples.mean()), source,
                                      folder, "measured"))
                results.append(Result(corner, speed, f"{figure}_sigma", where, float(samples.std(ddof=1)),
                                      source, folder, "measured"))
    return results


def _failed(run, corner, reason):
    figures = []
    for figure, speed in run.figures.values():
        names = [f"{figure}_mean", f"{figure}_sigma"] if run.kind == "statistics" else [figure]
        figures += [(name, speed) for name in names]
    sweep = run.kind if run.kind in ("vdd", "temp") else None
    return [Result(corner, speed, figure, "", None, "", run.name(corner), f"failed: {reason}", sweep)
            for figure, speed in figures]


def collect(root, runs=None, corners=CORNERS):
    root = Path(root)
    results = []
    for corner in corners:
        for run in runs or default_runs():
            try:
                results += collect_run(root, run, corner)
            except MeasureError as error:
                results += _failed(run, corner, str(error))
    return results


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

CSV_COLUMNS = ("corner", "range", "figure", "condition", "value", "unit", "source", "run", "status")


def write_csv(path, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(CSV_COLUMNS)
        for result in results:
            value = "" if result.value is None else f"{result.value:.6g}"
            table.writerow([result.corner, result.speed, result.figure, result.condition, value,
                            FIGURES[result.figure].unit, result.source, result.run, result.status])


def work_tree():
    """Commit of the work tree, and whether it differs from that commit."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"git cannot name the commit ({error})")
    return commit.stdout.strip(), bool(changes.stdout.strip())


def _cell(found):
    if not found:
        return "not run"
    if found[0].value is None:
        return "failed"
    return FIGURES[found[0].figure].show(found[0].value)


def simple_table(header, rows):
    widths = [max(len(str(row[i])) for row in [header, *rows]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule, *[line(row) for row in rows], rule]


NO_BREAK = "\x00"


def rst(results, run_folder, command, commit, changed, corners=CORNERS):
    def find(corner, speed, figure, sweep=None, point=None):
        return [result for result in results
                if (result.corner, result.speed, result.figure, result.sweep) == (corner, speed, figure, sweep)
                and (point is None or result.value is None or result.point == point)]

    sources = sorted({result.source for result in results if result.source})
    if len(sources) == 1:
        cells = "In every run " + run_cells.describe(source_kinds(sources[0])) + ", and the fixture is a schematic."
    else:
        cells = ("The runs differ in their cells: " + ("; ".join(sources) or "none, because no run succeeded")
                 + ". The fixture is a schematic.")
    tree = f"commit {commit}" + (" with uncommitted changes" if changed else "")
    plain = [result for result in results
             if result.value is not None and result.sweep is None and "samples" not in result.condition]
    conditions = dict.fromkeys(f"{result.corner} at {result.condition.replace(', ', ' and ')}" for result in plain)
    literal = command.replace(" ", NO_BREAK)
    intro = (f"The figures below come from the runs in ``{run_folder}`` made by ``{literal}`` on the "
             f"work tree at {tree}. {cells} The mismatch figures are taken over {SAMPLES} fixed-seed "
             "samples at each corner.")
    if conditions:
        intro += " The corners run at their own supply and temperature: " + ", ".join(conditions) + "."
    comment = (f"Generated by scripts/characterise.py from the runs in {run_folder}, made by '{command}' "
               f"on the work tree at {tree}. Regenerate it with that command, never by hand.")
    lines = [
        *[(".. " if number == 0 else "   ") + line for number, line in enumerate(textwrap.wrap(comment, 76))],
        "",
        *[line.replace(NO_BREAK, " ") for line in textwrap.wrap(intro, 79)],
        "",
        "The table below gives the figures of the three ranges at the four corners.",
        "",
    ]
    rows = []
    for figure in FIGURES.values():
        for speed in SPEEDS:
            cells = [_cell(find(corner, speed, figure.name)) for corner in corners]
            if any(cell != "not run" for cell in cells):
                rows.append([figure.label, speed, figure.unit, *cells])
    lines += simple_table(["Parameter", "Range", "Unit", *corners], rows) + [""]
    lines += [
        "The figures are defined as follows.",
        "",
        "* Open-loop gain is taken at the terminals. INN is held at the DC level of FB",
        "  through 1 GOhm and grounded for AC by 1 F, and OUT drives the feedback string",
        "  and the sampler.",
        "* Slew rates are the slopes of OUT between 20 % and 80 % of a 0.35 V to 0.85 V",
        "  step each way.",
        "* CMRR is the common-mode swing of INP over the differential input that holds",
        "  OUT still while REF moves by 4/3 of INP.",
        "* PSRR and noise are referred to the sensor source in closed loop, so the noise",
        "  includes the 20 kOhm sensor and the feedback string.",
        "* The output swing is the range of OUT over which the incremental closed-loop",
        "  gain stays within 1 % of its value at OUT = 0.6 V, from a slow ramp of INP.",
        "  INP follows OUT at a quarter of its swing, so the input stage's headroom",
        "  counts too.",
        "",
    ]

    for sweep, values, unit, words in (
            ("vdd", VDD_SWEEP, "V", "supply voltage, at the temperature of each corner"),
            ("temp", TEMP_SWEEP, "C", "temperature, at the supply voltage of each corner")):
        rows = [[corner, speed, *[_cell(find(corner, speed, "supply_current", sweep, float(value)))
                                  for value in values]]
                for corner in corners for speed in SPEEDS]
        lines += [*textwrap.wrap(f"The table below gives the supply current (uA) against {words}.", 79), ""]
        lines += simple_table(["Corner", "Range", *[f"{value:g} {unit}" for value in values]], rows) + [""]

    reasons = dict.fromkeys(result.status[len("failed: "):] for result in results if result.value is None)
    if reasons:
        lines += ["The runs listed below failed, so their figures are missing from the tables.", ""]
        lines += [f"* {reason}" for reason in reasons] + [""]
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _parser():
    parser = _Parser(prog="characterise.py")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    command = commands.add_parser("open")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--input", required=True)

    command = commands.add_parser("slew")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--rise", type=float, required=True)
    command.add_argument("--fall", type=float, required=True)
    command.add_argument("--low", type=float, required=True)
    command.add_argument("--high", type=float, required=True)
    command.add_argument("--tolerance", type=float, default=0.02)

    command = commands.add_parser("density")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--at", type=float, required=True)

    command = commands.add_parser("swing")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--input", required=True)
    command.add_argument("--middle", type=float, required=True)
    command.add_argument("--tolerance", type=float, default=0.01)
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--turn", type=float, required=True)

    commands.add_parser("plan")

    command = commands.add_parser("collect")
    command.add_argument("folder")
    command.add_argument("--csv", required=True)
    command.add_argument("--rst", required=True)
    command.add_argument("--command", dest="command_line", required=True)
    return parser


def measure(args):
    if args.command == "open":
        return open_loop(args.file, args.signal, args.input)
    if args.command == "slew":
        return slew(args.file, args.signal, args.rise, args.fall, args.low, args.high, args.tolerance)
    if args.command == "density":
        return density(args.file, args.signal, args.at)
    return swing(args.file, args.signal, args.input, args.middle, args.tolerance, args.start, args.turn)


def make_tables(folder, csv_path, rst_path, command):
    results = collect(folder)
    commit, changed = work_tree()
    write_csv(csv_path, results)
    Path(rst_path).parent.mkdir(parents=True, exist_ok=True)
    Path(rst_path).write_text(rst(results, folder, command, commit, changed))
    failed = [result for result in results if result.value is None]
    print(f"characterise.py: {len(results) - len(failed)} figures measured, {len(failed)} failed; "
          f"wrote {csv_path} and {rst_path}")
    for reason in dict.fromkeys(result.status for result in failed):
        print(f"characterise.py: {reason}", file=sys.stderr)
    return 1 if failed else 0


def main(argv=None):
    try:
        args = _parser().parse_args(sys.argv[1:] if argv is None else argv)
        if args.command == "plan":
            print("\n".join(plan()))
            return 0
        if args.command == "collect":
            return make_tables(args.folder, args.csv, args.rst, args.command_line)
        figures = measure(args)
        if not all(math.isfinite(value) for value in figures.values()):
            raise MeasureError("a figure came out non-finite")
    except MeasureError as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
