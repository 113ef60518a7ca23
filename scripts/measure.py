#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py    settling, excursion, supply, loop, noise and gain figures
# ----------------------------------------------------------------------------
"""Figures from ngspice ``wrdata`` files.

Every input is written by ngspice 45 after ``set wr_singlescale`` and
``set wr_vecnames``. The file holds one header line of vector names and then
rows of numbers. The first column is the plot's scale (time or frequency). A
complex vector takes two adjacent columns under the same name, real part
first. A vector written by ``let`` into a plot of its own has no scale, so
ngspice writes its first vector as the scale and then again as a column.

Loop gain by Tian's method
--------------------------
The loop is broken at one node by a zero-volt probe, with its positive
terminal on the driving side (the amplifier output) and its negative terminal
on the driven side (the feedback network). A current source injects into the
negative terminal's node. Both sources stay in the netlist for both runs::

    vprobe probe_amp probe_net dc 0 ac 1   $ run 1: ac 1, run 2: ac 0
    iprobe 0 probe_net         dc 0 ac 0   $ run 1: ac 0, run 2: ac 1

Each run writes v(probe_amp), v(probe_net) and i(vprobe). With ngspice's
branch current i(vprobe) flowing from probe_amp through the probe into
probe_net::

    Tv = -v(probe_amp) / v(probe_net)          run 1
    Ti = -i(vprobe) / (1 + i(vprobe))          run 2
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

which is the double injection 1/(1+T) = 1/(1+Tv) + 1/(1+Ti) in the two-run
form of Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal
stability", IEEE Circuits and Devices Magazine, 2001. T is positive at DC for
negative feedback. Run 1 is checked to carry exactly 1 V across the probe and
run 2 none. The injected current must be 1 A (ac 1), because Ti uses it.
"""

import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# wrdata reader
# ----------------------------------------------------------------------------

class Record:

    def __init__(self, path, scale_name, scale, columns):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    def column(self, name):
        key = name.lower()
        if key in self.columns:
            return self.columns[key]
        if key == self.scale_name.lower():
            return self.scale
        raise MeasureError(f"{self.path}: no column '{name}'")

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column '{name}' is complex, a real vector is needed")
        return values

    def complex(self, name):
        values = self.column(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column '{name}' is real, an AC vector is needed")
        return values


def read_wrdata(path, monotonic=True, min_rows=2):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: header holds no vector")
    try:
        float(names[0])
        raise MeasureError(f"{path}: no header line (set wr_vecnames)")
    except ValueError:
        pass

    # adjacent equal names after the scale are one complex vector
    groups = []
    index = 1
    while index < len(names):
        if index + 1 < len(names) and names[index + 1] == names[index]:
            groups.append((names[index], index, True))
            index += 2
        else:
            groups.append((names[index], index, False))
            index += 1

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a non-finite value")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    data = np.array(rows)
    scale = data[:, 0]
    if monotonic and np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale '{names[0]}' is not strictly increasing")

    columns = {}
    for name, start, is_complex in groups:
        key = name.lower()
        if key in columns:
            raise MeasureError(f"{path}: column '{name}' appears twice")
        if is_complex:
            columns[key] = data[:, start] + 1j * data[:, start + 1]
        else:
            columns[key] = data[:, start]
    return Record(path, names[0], scale, columns)


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------

class Figures(dict):
    """Figures by name, with the reasons why the main figure was withheld."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.withheld = []


# The supply guard averages over the end of a record, because the
# trapezoidal integration of the supply's capacitance makes I(VDD) ring by
# about 2 uA from one time point to the next.
SUPPLY_WINDOW = 1e-6


def window_means(time, value, starts, window):
    """Mean of value over [start, start + window] for each start, by the
    trapezoid rule, which is exact for the straight segments between samples."""
    steps = np.diff(time)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * steps)))

    def area_at(points):
        i = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
        offset = points - time[i]
        slope = (value[i + 1] - value[i]) / steps[i]
        return area[i] + value[i] * offset + 0.5 * slope * offset ** 2

    starts = np.asarray(starts, float)
    return (area_at(starts + window) - area_at(starts)) / window


def settle(path, signal, start, band, expect=None, expect_tol=0.02,
           current=None, current_min=None, stop=None):
    if not band > 0:
        raise MeasureError("band must be positive")
    if current is not None and current_min is None:
        raise MeasureError("--current needs --current-min")
    record = read_wrdata(path, min_rows=3)
    time = record.scale
    value = record.real(signal)
    supply = record.real(current) if current is not None else None

    # a later event in the same record is cut off at --stop
    if stop is not None:
        if not time[0] < stop <= time[-1]:
            raise MeasureError(f"stop {stop:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
        kept = time <= stop
        time, value = time[kept], value[kept]
        if supply is not None:
            supply = supply[kept]
    return _settle(time, value, supply, signal, start, band, expect, expect_tol, current, current_min)


def _settle(time, value, supply, signal, start, band, expect, expect_tol, current, current_min):
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")

    window_start = time[-1] - 0.05 * (time[-1] - time[0])
    window = time >= window_start
    if start >= window_start:
        raise MeasureError("start lies inside the final 5 % of the record")
    if np.count_nonzero(window) < 3:
        raise MeasureError("fewer than 3 samples in the final 5 % of the record")
    final = float(np.mean(value[window]))
    if np.any(np.abs(value[window] - final) > band / 2):
        raise MeasureError(f"'{signal}' has not settled at the end of the record (undecided)")

    # Guards against a dead or unstarted circuit, which also settles. Their
    # own figures are always given, and the settling time is withheld when
    # one of them trips, so the guard's row fails on a measured value.
    figures = Figures()
    if expect is not None:
        figures["final_error_mv"] = abs(final - expect) * 1e3
        if abs(final - expect) > expect_tol:
            figures.withheld.append(f"final value {final:.6g} is not within {expect_tol:g} of {expect:g}")
    if current is not None:
        if time[-1] - time[0] < SUPPLY_WINDOW:
            raise MeasureError(f"the record is shorter than the supply window of {SUPPLY_WINDOW:g} s")
        last = float(window_means(time, np.abs(supply), [time[-1] - SUPPLY_WINDOW], SUPPLY_WINDOW)[0])
        figures["supply_ua"] = last * 1e6
        if last < current_min:
            figures.withheld.append(f"|{current}| over the last {SUPPLY_WINDOW:g} s is {last:.4g} A, "
                                    f"below {current_min:g} A")
    if figures.withheld:
        return figures

    # record from the start time on, with the start point interpolated
    after = time > start
    t = np.concatenate(([start], time[after]))
    deviation = np.concatenate(([np.interp(start, time, value)], value[after])) - final

    outside = np.nonzero(np.abs(deviation) > band)[0]
    if outside.size == 0:
        figures["settle_us"] = 0.0
        return figures
    last = outside[-1]
    edge = band * np.sign(deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    exit_time = t[last] + fraction * (t[last + 1] - t[last])
    figures["settle_us"] = (exit_time - start) * 1e6
    return figures


# ----------------------------------------------------------------------------
# Settling through a sequence of range changes
# ----------------------------------------------------------------------------

def ranges(path, signal, stretches, band, expect, expect_tol, current):
    if not band > 0:
        raise MeasureError("band must be positive")
    if not stretches:
        raise MeasureError("no stretch given")
    names = [name for name, _, _, _ in stretches]
    if len(set(names)) != len(names):
        raise MeasureError("stretch names repeat")
    previous = None
    for name, start, stop, current_min in stretches:
        if not start < stop:
            raise MeasureError(f"stretch {name} ends before it starts")
        if previous is not None and start < previous:
            raise MeasureError(f"stretch {name} starts before the one ahead of it ends")
        if not current_min > 0:
            raise MeasureError(f"stretch {name} needs a positive supply minimum")
        previous = stop

    record = read_wrdata(path, min_rows=3)
    time = record.scale
    value = record.real(signal)
    supply = record.real(current)
    if not (time[0] <= stretches[0][1] and stretches[-1][2] <= time[-1]):
        raise MeasureError(f"stretches run from {stretches[0][1]:g} to {stretches[-1][2]:g} s, "
                           f"outside the record ({time[0]:g} to {time[-1]:g} s)")

    # Each stretch is measured as a record of its own, from the last sample
    # at or before its start to its stop, so its final 5 % is its own.
    figures = Figures()
    settled, errors, ratios = [], [], []
    for name, start, stop, current_min in stretches:
        first = int(np.searchsorted(time, start, side="right")) - 1
        end = int(np.searchsorted(time, stop, side="right"))
        part = slice(first, end)
        try:
            result = _settle(time[part], value[part], supply[part], signal, start, band,
                             expect, expect_tol, current, current_min)
        except MeasureError as error:
            raise MeasureError(f"stretch {name}: {error}")
        figures[f"{name}_final_error_mv"] = result["final_error_mv"]
        figures[f"{name}_supply_ua"] = result["supply_ua"]
        errors.append(result["final_error_mv"])
        ratios.append(result["supply_ua"] * 1e-6 / current_min)
        figures.withheld += [f"stretch {name}: {reason}" for reason in result.withheld]
        if "settle_us" in result:
            figures[f"{name}_us"] = result["settle_us"]
            settled.append(result["settle_us"])

    figures["worst_final_error_mv"] = max(errors)
    figures["worst_supply_ratio"] = min(ratios)
    if not figures.withheld:
        figures["worst_us"] = max(settled)
    return figures


# ----------------------------------------------------------------------------
# Excursion after a pin change
# ----------------------------------------------------------------------------

# final value, the mean over the last window
FINAL_WINDOW = 1e-6
FINAL_POINTS = 3


def _final_mean(time, value, stop, window, what):
    count = np.count_nonzero((time >= stop - window) & (time <= stop))
    if count < FINAL_POINTS:
        raise MeasureError(f"{what} holds {count} samples in its final {window:g} s, "
                           f"at least {FINAL_POINTS} needed")
    return float(window_means(time, value, [stop - window], window)[0])


def _from(time, value, start, stop):
    """Samples from start to stop, both ends interpolated."""
    inside = (time > start) & (time < stop)
    return np.concatenate(([np.interp(start, time, value)], value[inside],
                           [np.interp(stop, time, value)]))


def excursion(path, signal, stretches, window=FINAL_WINDOW):
    if not window > 0:
        raise MeasureError("window must be positive")
    if not stretches:
        raise MeasureError("no stretch given")
    names = [name for name, _, _ in stretches]
    if len(set(names)) != len(names):
        raise MeasureError("stretch names repeat")
    previous = None
    for name, start, stop in stretches:
        if not start < stop - window:
            raise MeasureError(f"stretch {name} is no longer than its final window of {window:g} s")
        if previous is not None and start < previous:
            raise MeasureError(f"stretch {name} starts before the one ahead of it ends")
        previous = stop

    record = read_wrdata(path, min_rows=3)
    time = record.scale
    value = record.real(signal)
    if not (time[0] <= stretches[0][1] and stretches[-1][2] <= time[-1]):
        raise MeasureError(f"stretches run from {stretches[0][1]:g} to {stretches[-1][2]:g} s, "
                           f"outside the record ({time[0]:g} to {time[-1]:g} s)")

    figures = Figures()
    for name, start, stop in stretches:
        early = np.count_nonzero((time > start) & (time < stop - window))
        if early < FINAL_POINTS:
            raise MeasureError(f"stretch {name} holds {early} samples between its edge and its final "
                               f"window, at least {FINAL_POINTS} needed")
        final = _final_mean(time, value, stop, window, f"stretch {name}")
        distance = np.max(np.abs(_from(time, value, start, stop) - final))
        figures[f"{name}_excursion_mv"] = distance * 1e3
    figures["excursion_mv"] = max(figures.values())
    return figures


# ----------------------------------------------------------------------------
# Overshoot of a rising step
# ----------------------------------------------------------------------------

def overshoot(path, signal, start, expect, expect_tol=0.02, window=FINAL_WINDOW):
    if not (window > 0 and expect_tol > 0):
        raise MeasureError("window and tolerance must be positive")
    record = read_wrdata(path, min_rows=3)
    time = record.scale
    value = record.real(signal)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    if not start < time[-1] - window:
        raise MeasureError(f"the final window of {window:g} s reaches back to the start")
    final = _final_mean(time, value, time[-1], window, "the record")

    # The final window lies after the start, so the peak is never below the
    # final value. A dead, stuck or falling output withholds the figure.
    figures = Figures()
    figures["final_error_mv"] = abs(final - expect) * 1e3
    if abs(final - expect) > expect_tol:
        figures.withheld.append(f"final value {final:.6g} is not within {expect_tol:g} of {expect:g}")
    rise = final - float(np.interp(start, time, value))
    if rise <= expect_tol:
        figures.withheld.append(f"'{signal}' rises by {rise:.4g} V from the start, not a rising step")
    if not figures.withheld:
        figures["overshoot_mv"] = (np.max(_from(time, value, start, time[-1])) - final) * 1e3
    return figures


# ----------------------------------------------------------------------------
# Supply current held after a range change
# ----------------------------------------------------------------------------

# The settled current before the edge may move by this share between its
# last two windows, or the ratio is undecided.
BEFORE_DRIFT = 0.02


def held(path, current, edge, stop, reference_min, delay=1e-6, window=1e-6):
    if not (window > 0 and delay >= 0 and reference_min > 0):
        raise MeasureError("window and the reference minimum must be positive, the delay not negative")
    record = read_wrdata(path, min_rows=3)
    time = record.scale
    supply = np.abs(record.real(current))
    if not time[0] <= edge - 2 * window:
        raise MeasureError(f"the record starts at {time[0]:g} s, later than two windows before the edge")
    if not edge + delay + window <= stop <= time[-1]:
        raise MeasureError(f"stop {stop:g} s leaves no whole window after the edge, or lies outside "
                           f"the record ({time[0]:g} to {time[-1]:g} s)")

    def average(starts):
        return window_means(time, supply, starts, window)

    earlier, before = average([edge - 2 * window, edge - window])
    figures = Figures()
    figures["before_ua"] = before * 1e6
    if abs(earlier - before) > BEFORE_DRIFT * max(before, earlier):
        raise MeasureError(f"|{current}| moves from {earlier:.4g} A to {before:.4g} A in the two windows "
                           "before the edge, so it has not settled (undecided)")

    # every window start on a grid of a hundredth of the window
    count = int(math.floor(round((stop - window - edge - delay) / (window / 100), 6))) + 1
    starts = edge + delay + np.arange(count) * window / 100
    averages = average(starts)
    lowest = int(np.argmin(averages))
    figures["lowest_ua"] = averages[lowest] * 1e6
    figures["at_us"] = (starts[lowest] - edge) * 1e6
    if before < reference_min:
        figures.withheld.append(f"|{current}| before the edge is {before:.4g} A, below {reference_min:g} A")
    else:
        figures["ratio"] = averages[lowest] / before
    return figures


# ----------------------------------------------------------------------------
# Phase margin by Tian's method
# ----------------------------------------------------------------------------

def loop_gain(path_voltage, path_current, amp="v(probe_amp)", net="v(probe_net)", probe="i(vprobe)"):
    run_v = read_wrdata(path_voltage)
    run_i = read_wrdata(path_current)
    v_amp, v_net = run_v.complex(amp), run_v.complex(net)
    current = run_i.complex(probe)
    frequency = run_v.scale
    if frequency[0] <= 0:
        raise MeasureError(f"{path_voltage}: frequency scale must be positive")
    if len(run_i.scale) != len(frequency) or not np.allclose(run_i.scale, frequency, rtol=1e-9, atol=0):
        raise MeasureError("the two runs have different frequency points")

    if np.max(np.abs(v_amp - v_net - 1)) > 1e-6:
        raise MeasureError(f"{path_voltage}: {amp} - {net} is not 1, so this is not the voltage run")
    if np.max(np.abs(run_i.complex(amp) - run_i.complex(net))) > 1e-6 * max(1.0, np.max(np.abs(run_i.complex(net)))):
        raise MeasureError(f"{path_current}: the probe carries a voltage, so this is not the current run")

    if np.any(v_net == 0) or np.any(current == -1):
        raise MeasureError("probe quantities are zero at some frequency")
    gain_v = -v_amp / v_net
    gain_i = -current / (1 + current)
    denominator = gain_v + gain_i + 2
    if np.any(denominator == 0):
        raise MeasureError("loop gain is undefined at some frequency")
    return frequency, (gain_v * gain_i - 1) / denominator


def tian(path_voltage, path_current, **names):
    frequency, gain = loop_gain(path_voltage, path_current, **names)
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop gain at {frequency[0]:g} Hz has phase {phase[0]:.1f} deg, "
                           "not positive (probe reversed or positive feedback)")

    crossings = []
    log_f = np.log10(frequency)
    for i in range(len(frequency) - 1):
        if (magnitude_db[i] > 0) != (magnitude_db[i + 1] > 0):
            fraction = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
            crossing_f = 10 ** (log_f[i] + fraction * (log_f[i + 1] - log_f[i]))
            crossing_phase = phase[i] + fraction * (phase[i + 1] - phase[i])
            crossings.append((180 + crossing_phase, crossing_f))
    if not crossings:
        raise MeasureError("loop gain does not cross unity in the record")

    margin, crossing_f = min(crossings)
    return {"pm_deg": margin, "f_c_mhz": crossing_f / 1e6, "loop_gain_db": magnitude_db[0]}


# ----------------------------------------------------------------------------
# Integrated noise
# ----------------------------------------------------------------------------

def _loglog(frequency, density, point):
    i = int(np.searchsorted(frequency, point))
    i = min(max(i, 1), len(frequency) - 1)
    f1, f2, s1, s2 = frequency[i - 1], frequency[i], density[i - 1], density[i]
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (point - f1) / (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    return s1 * (point / f1) ** slope


def noise(path, signal, lo, hi):
    if not 0 < lo < hi:
        raise MeasureError("band must satisfy 0 < lo < hi")
    record = read_wrdata(path)
    frequency = record.scale
    density = record.real(signal)
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency scale must be positive")
    if np.any(density < 0):
        raise MeasureError(f"{path}: '{signal}' is negative somewhere")
    if lo < frequency[0] * (1 - 1e-9) or hi > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"band {lo:g} to {hi:g} Hz is not covered by the data "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")

    inside = (frequency > lo) & (frequency < hi)
    f = np.concatenate(([lo], frequency[inside], [hi]))
    s = np.concatenate(([_loglog(frequency, density, lo)], density[inside],
                        [_loglog(frequency, density, hi)]))
    power = s ** 2

    # power-law segments integrate 1/f and white noise exactly
    total = 0.0
    for i in range(len(f) - 1):
        f1, f2, p1, p2 = f[i], f[i + 1], power[i], power[i + 1]
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return {"vn_uvrms": math.sqrt(total) * 1e6}


# ----------------------------------------------------------------------------
# Gain error per range
# ----------------------------------------------------------------------------

SPEEDS = ("slow", "mid", "fast")


def gainfit(path, ideal):
    if ideal == 0:
        raise MeasureError("ideal gain must not be zero")
    record = read_wrdata(path, monotonic=False)
    figures = {}
    for speed in SPEEDS:
        vin = record.real(f"vin_{speed}")
        vout = record.real(f"vout_{speed}")
        if len(np.unique(vin)) < 2:
            raise MeasureError(f"{path}: vin_{speed} holds fewer than two levels")
        slope = np.polyfit(vin, vout, 1)[0]
        figures[f"gain_error_{speed}_pct"] = (slope / ideal - 1) * 100
    figures["gain_error_pct"] = max(abs(value) for value in figures.values())
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):

    def error(self, message):
        raise MeasureError(message)


def _parser():
    parser = _Parser(prog="measure.py")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    command = commands.add_parser("settle")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--stop", type=float)
    command.add_argument("--band", type=float, required=True)
    command.add_argument("--expect", type=float)
    command.add_argument("--expect-tol", type=float, default=0.02)
    command.add_argument("--current")
    command.add_argument("--current-min", type=float)
    command.add_argument("--name", default="settle_us")

    command = commands.add_parser("ranges")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--stretch", nargs=4, action="append", required=True,
                         metavar=("NAME", "START", "STOP", "CURRENT_MIN"))
    command.add_argument("--band", type=float, required=True)
    command.add_argument("--expect", type=float, required=True)
    command.add_argument("--expect-tol", type=float, default=0.02)
    command.add_argument("--current", required=True)
    command.add_argument("--name", default="worst_us")

    command = commands.add_parser("excursion")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--stretch", nargs=3, action="append", required=True,
                         metavar=("NAME", "START", "STOP"))
    command.add_argument("--window", type=float, default=FINAL_WINDOW)
    command.add_argument("--name", default="excursion_mv")

    command = commands.add_parser("overshoot")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--expect", type=float, required=True)
    command.add_argument("--expect-tol", type=float, default=0.02)
    command.add_argument("--window", type=float, default=FINAL_WINDOW)
    command.add_argument("--name", default="overshoot_mv")

    command = commands.add_parser("held")
    command.add_argument("file")
    command.add_argument("--current", required=True)
    command.add_argument("--edge", type=float, required=True)
    command.add_argument("--stop", type=float, required=True)
    command.add_argument("--delay", type=float, default=1e-6)
    command.add_argument("--window", type=float, default=1e-6)
    command.add_argument("--reference-min", type=float, required=True)
    command.add_argument("--name", default="held")

    command = commands.add_parser("tian")
    command.add_argument("file1")
    command.add_argument("file2")
    command.add_argument("--amp", default="v(probe_amp)")
    command.add_argument("--net", default="v(probe_net)")
    command.add_argument("--probe", default="i(vprobe)")
    command.add_argument("--name", default="pm_deg")

    command = commands.add_parser("noise")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--lo", type=float, default=10)
    command.add_argument("--hi", type=float, default=10000)
    command.add_argument("--name", default="vn_uvrms")

    command = commands.add_parser("gainfit")
    command.add_argument("file")
    command.add_argument("--ideal", type=float, required=True)
    command.add_argument("--name", default="gain_error_pct")
    return parser


def _stretches(given):
    stretches = []
    for name, *numbers in given:
        try:
            stretches.append((name, *map(float, numbers)))
        except ValueError:
            raise MeasureError(f"stretch {name}: {', '.join(numbers)} are not all numbers")
    return stretches


def run(argv):
    args = _parser().parse_args(argv)
    prefix = ""
    if args.command == "settle":
        figures = settle(args.file, args.signal, args.start, args.band, args.expect,
                         args.expect_tol, args.current, args.current_min, args.stop)
        main_name = "settle_us"

        # guard figures take the stem of --name, e.g. up_supply_ua for up_us
        prefix = (args.name[:-3] if args.name.endswith("_us") else args.name) + "_"
    elif args.command == "ranges":
        figures = ranges(args.file, args.signal, _stretches(args.stretch), args.band, args.expect,
                         args.expect_tol, args.current)
        main_name = "worst_us"
    elif args.command == "excursion":
        figures = excursion(args.file, args.signal, _stretches(args.stretch), args.window)
        main_name = "excursion_mv"
    elif args.command == "overshoot":
        figures = overshoot(args.file, args.signal, args.start, args.expect, args.expect_tol,
                            args.window)
        main_name = "overshoot_mv"
        prefix = (args.name[:-3] if args.name.endswith("_mv") else args.name) + "_"
    elif args.command == "held":
        figures = held(args.file, args.current, args.edge, args.stop, args.reference_min,
                       args.delay, args.window)
        main_name = "ratio"
        prefix = args.name + "_"
    elif args.command == "tian":
        figures = tian(args.file1, args.file2, amp=args.amp, net=args.net, probe=args.probe)
        main_name = "pm_deg"
    elif args.command == "noise":
        figures = noise(args.file, args.signal, args.lo, args.hi)
        main_name = "vn_uvrms"
    else:
        figures = gainfit(args.file, args.ideal)
        main_name = "gain_error_pct"
    named = Figures({(args.name if key == main_name else prefix + key): value
                     for key, value in figures.items()})
    named.withheld = getattr(figures, "withheld", [])
    named.main = args.name
    return named


def main(argv=None):
    try:
        figures = run(sys.argv[1:] if argv is None else argv)
        for value in figures.values():
            if not math.isfinite(value):
                raise MeasureError("a figure came out non-finite")
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    for reason in figures.withheld:
        print(f"measure.py: {figures.main} withheld: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
