#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# burst.py    ADC bursts of navy_slice and their sample errors
# ----------------------------------------------------------------------------
"""Long sampled records of navy_slice, run as command benches of
sweeps/burst.toml.

ngspice devices are silent in a transient and trnoise cannot be seeded, so
the amplifier's input noise is a PWL source in series with the sensor. It is
drawn with numpy's default_rng(seed) and shaped to the white density and
1/f corner that the model bench fitted from .noise. The noise of the string,
the sensor and reference resistors and the sampler switch is not in that
source. Every noise figure beside it is an estimate from .noise and is
printed as one.
"""

import argparse
import concurrent.futures
import csv
import hashlib
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_bench  # noqa: E402
import run_cells  # noqa: E402

# ----------------------------------------------------------------------------
# Burst timing
# ----------------------------------------------------------------------------
# Times are kept in whole nanoseconds so that every hold ends exactly on the
# read raster of the deck's linearize.

REF = 0.6
GAIN = 4.0
LEVEL_LOW = 0.5375
LEVEL_HIGH = 0.6625

NS = 1e-9
HOLD_NS = 2000
CLOCK_EDGE_NS = 5
INPUT_EDGE_NS = 10
INPUT_DELAY_NS = 1000
GRID_NS = 1000
PERIOD_NS = {"slow": 80000, "fast": 10000}

# Above the closed-loop corner the transfer to HOLD falls only as GBW / f,
# so the fast range's noise reaches HOLD up to about 20 MHz. The PWL steps
# keep 99 % of the estimated sample noise in both ranges.
NOISE_STEP_NS = {"slow": 50, "fast": 10}

SAMPLES = 1000
TOGGLE_SAMPLE = 500
READ_TOLERANCE = 1e-9

# ngspice finds a PWL source's segment by a scan from its first point at
# every time step, so one record of 10^6 noise points would run for hours.
# Each record is run as chunks of about 10^4 points, each starting from its
# operating point 1 us after the last hold before it ends. The amplifier
# forgets within a few microseconds, far less than the 7 us or more that
# each chunk runs before its first hold. The chunk after a range change is
# longer, because it holds the whole recovery.
CHUNK = {"slow": 6, "fast": 10}
CHUNK_AFTER_CHANGE = 30
JOBS = int(os.environ.get("BURST_JOBS", "2"))

# supply current at the end of a record, half the range's budget
SUPPLY_MIN = {"slow": 1.9e-6, "fast": 8.9e-6}

# A sample after the toggle is lost while it differs from the fast-range
# reference by more than the specification's 0.5 mV settling band.
LOST_BOUND = 0.5e-3

# noise integration, the deck's .ac and .noise sweep
NOISE_TOP = 1e9

DECK = {
    "fast": "benches/burst_fast.sp",
    "slow": "benches/burst_slow.sp",
    "toggle": "benches/burst_toggle.sp",
}
PARAM_NAMES = ("en_slow", "en_fast", "fcorner_slow", "fcorner_fast")


class BurstError(Exception):
    pass


# ----------------------------------------------------------------------------
# Plan of a burst
# ----------------------------------------------------------------------------

class Plan:
    """Hold instants, ranges and input levels of one record."""

    def __init__(self, kind, count, rng):
        if kind not in DECK:
            raise BurstError(f"unknown burst '{kind}'")
        if kind == "toggle" and count <= TOGGLE_SAMPLE:
            raise BurstError(f"a toggle burst needs more than {TOGGLE_SAMPLE} samples")
        if count < 3:
            raise BurstError("a burst needs at least 3 samples")
        if kind == "toggle":
            self.ranges = ["slow"] * TOGGLE_SAMPLE + ["fast"] * (count - TOGGLE_SAMPLE)
        else:
            self.ranges = [kind] * count

        # The clock runs at the period of the present range, so the first hold
        # after the toggle starts one fast period after the last slow one.
        starts = []
        start = 0
        for speed in self.ranges:
            start += PERIOD_NS[speed]
            starts.append(start)
        self.hold_ns = np.array(starts, dtype=np.int64)
        self.read_ns = self.hold_ns + HOLD_NS
        self.change_ns = self.read_ns[:-1] + INPUT_DELAY_NS
        self.toggle_ns = int(self.change_ns[TOGGLE_SAMPLE - 1]) if kind == "toggle" else None
        self.stop_ns = int(self.read_ns[-1]) + GRID_NS
        self.levels = rng.uniform(LEVEL_LOW, LEVEL_HIGH, count)

    @property
    def count(self):
        return len(self.levels)

    def segments(self):
        """(start_ns, stop_ns, range) of each stretch of one noise density."""
        if self.toggle_ns is None:
            return [(0, self.stop_ns, self.ranges[0])]
        return [(0, self.toggle_ns, "slow"), (self.toggle_ns, self.stop_ns, "fast")]


# ----------------------------------------------------------------------------
# Seeded input noise
# ----------------------------------------------------------------------------

def noise_waveform(en, fcorner, step, count, rng):
    """count points, step seconds apart, of zero-mean noise whose one-sided
    density is en^2 (1 + fcorner / f) from 1 / (count step) to 1 / (2 step)."""
    if count < 4:
        raise BurstError("a noise record needs at least 4 points")
    if not (en >= 0 and fcorner >= 0 and step > 0):
        raise BurstError("noise density, corner and step must be positive")
    spectrum = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, step)
    shape = np.zeros(len(frequency))
    shape[1:] = np.sqrt(1 + fcorner / frequency[1:])
    return np.fft.irfft(spectrum * shape, count) * en / math.sqrt(2 * step)


def noise_rms(en, fcorner, step, count):
    """Expected rms of noise_waveform: its density summed over the bins."""
    frequency = np.fft.rfftfreq(count, step)[1:]
    weight = np.ones(len(frequency))
    if count % 2 == 0:
        weight[-1] = 0.5
    power = en ** 2 * np.sum(weight * (1 + fcorner / frequency)) / (count * step)
    return math.sqrt(power)


def plan_noise(plan, params, rng):
    """Noise points (time_ns, volts) over the plan, each stretch at the
    density of its range, and a description of each stretch."""
    times, values, stretches = [], [], []
    for number, (start, stop, speed) in enumerate(plan.segments()):
        step = NOISE_STEP_NS[speed]
        if (stop - start) % step:
            raise BurstError(f"noise stretch {start} to {stop} ns is not a whole number of {step} ns steps")
        count = (stop - start) // step + 1
        en, fcorner = params[f"en_{speed}"], params[f"fcorner_{speed}"]
        wave = noise_waveform(en, fcorner, step * NS, count, rng)
        grid = start + step * np.arange(count, dtype=np.int64)

        # the next stretch starts one step after the last point of this one
        if number:
            grid, wave = grid[1:], wave[1:]
        times.append(grid)
        values.append(wave)
        stretches.append({"range": speed, "start_s": start * NS, "stop_s": stop * NS,
                          "step_s": step * NS, "en": en, "fcorner": fcorner,
                          "rms_v": noise_rms(en, fcorner, step * NS, count)})
    return np.concatenate(times), np.concatenate(values), stretches


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def clock_points(plan, vdd):
    """Sampler clock CLK: high in track, low for each hold, 5 ns edges."""
    times, values = [0], [vdd]
    for start in plan.hold_ns:
        times += [start, start + CLOCK_EDGE_NS, start + HOLD_NS, start + HOLD_NS + CLOCK_EDGE_NS]
        values += [vdd, 0.0, 0.0, vdd]
    return np.array(times, dtype=np.int64), np.array(values)


def level_points(plan):
    """Sensor level, moved INPUT_DELAY after each hold ends."""
    times, values = [0], [plan.levels[0]]
    for change, before, after in zip(plan.change_ns, plan.levels[:-1], plan.levels[1:]):
        times += [change, change + INPUT_EDGE_NS]
        values += [before, after]
    return np.array(times, dtype=np.int64), np.array(values)


def fast_points(plan, vdd):
    if plan.toggle_ns is None:
        level = vdd if plan.ranges[0] == "fast" else 0.0
        return np.array([0], dtype=np.int64), np.array([level])
    return (np.array([0, plan.toggle_ns, plan.toggle_ns + INPUT_EDGE_NS], dtype=np.int64),
            np.array([0.0, 0.0, vdd]))


def window(points, start_ns, stop_ns):
    """PWL points between two instants, shifted to start at zero, with the
    values at both ends interpolated."""
    times, values = points
    inside = (times > start_ns) & (times < stop_ns)
    ends = np.interp([start_ns, stop_ns], times, values)
    shifted = np.concatenate(([start_ns], times[inside], [stop_ns])) - start_ns
    return shifted, np.concatenate(([ends[0]], values[inside], [ends[1]]))


def pwl_source(name, plus, minus, points, extra=""):
    times, values = points
    if len(times) == 1:
        return [f"{name:<8} {plus:<12} {minus:<12} dc {values[0]:.9g}{extra}"]
    lines = [f"{name:<8} {plus:<12} {minus:<12} dc {values[0]:.9g}{extra} pwl("]
    pairs = [f"{t * NS:.12g} {v:.9g}" for t, v in zip(times, values)]
    for index in range(0, len(pairs), 4):
        lines.append("+ " + "  ".join(pairs[index:index + 4]))
    lines.append("+ )")
    return lines


def stimulus_text(label, seed, vdd, sources):
    lines = [f"* stimulus.spice    generated by scripts/burst.py, {label}, seed {seed}, not to be edited"]
    lines += pwl_source("Vsensor", "sensor_level", "0", sources["level"])
    lines += pwl_source("Vfast", "fastsrc", "0", sources["fast"])
    lines += pwl_source("Vclk", "clksrc", "0", sources["clock"])
    clock_times, clock_values = sources["clock"]
    lines += pwl_source("Vclkb", "clkbsrc", "0", (clock_times, vdd - clock_values))
    return "\n".join(lines) + "\n"


def noise_text(label, seed, stretches, points):
    lines = [f"* noise.spice    generated by scripts/burst.py, {label}, seed {seed}, not to be edited",
             "* input noise of navy_amp from its .noise fit, numpy default_rng(seed)"]
    for stretch in stretches:
        lines.append(f"* {stretch['range']:<4} range  {stretch['start_s']:.9g} s to {stretch['stop_s']:.9g} s"
                     f"  en {stretch['en'] * 1e9:.4g} nV/sqrt(Hz)  1/f corner {stretch['fcorner']:.4g} Hz"
                     f"  step {stretch['step_s'] * 1e9:.4g} ns  rms {stretch['rms_v'] * 1e6:.4g} uV")
    times = points[0]
    lines.append(f"* this file holds {len(times)} points, from {times[0] * NS:.9g} s "
                 f"to {times[-1] * NS:.9g} s of its run")
    lines += pwl_source("Vnoise", "sensor", "sensor_level", points, extra=" ac 1")
    return "\n".join(lines) + "\n"


def read_pwl(path, name):
    """(times, values) of one PWL source in a SPICE file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BurstError(f"{path}: cannot read ({error.strerror})")
    body = None
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:1] == [name]:
            match = re.search(r"pwl\((.*)", line, re.IGNORECASE)
            if not match:
                raise BurstError(f"{path}: {name} is not a PWL source")
            body = [match.group(1)]
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                body.append(follow[1:])
            break
    if body is None:
        raise BurstError(f"{path}: no source {name}")
    joined = " ".join(body)
    if ")" not in joined:
        raise BurstError(f"{path}: the PWL of {name} is not closed")
    fields = joined.split(")")[0].split()
    if not fields or len(fields) % 2:
        raise BurstError(f"{path}: the PWL of {name} holds an odd number of values")
    try:
        numbers = np.array([float(field) for field in fields])
    except ValueError:
        raise BurstError(f"{path}: the PWL of {name} holds a value that is not a number")
    times, values = numbers[0::2], numbers[1::2]
    if not np.all(np.isfinite(numbers)) or np.any(np.diff(times) <= 0):
        raise BurstError(f"{path}: the PWL times of {name} do not increase")
    return times, values


# ----------------------------------------------------------------------------
# Fitted model
# ----------------------------------------------------------------------------

def read_fit(folder, corner):
    """The model wrapper and parameters that the model bench wrote at the
    corner. The noise values of both must agree."""
    folder = Path(folder)
    model_path = folder / "navy_amp_model.spice"
    params_path = folder / "navy_amp_params.json"
    try:
        amp_text = model_path.read_text()
        params = json.loads(params_path.read_text())
    except OSError as error:
        raise BurstError(f"{error.filename}: cannot read ({error.strerror}), so the model bench must run first")
    except json.JSONDecodeError as error:
        raise BurstError(f"{params_path}: not JSON ({error.msg})")
    if not isinstance(params, dict):
        raise BurstError(f"{params_path}: not a table of parameters")

    first = amp_text.splitlines()[0] if amp_text else ""
    match = re.search(r"at corner (\S+)", first)
    if not match:
        raise BurstError(f"{model_path}: the first line names no corner")
    if match.group(1) != corner:
        raise BurstError(f"{model_path}: fitted at {match.group(1)}, the run is at {corner}")
    if not re.search(r"^\.subckt navy_amp ", amp_text, re.MULTILINE | re.IGNORECASE):
        raise BurstError(f"{model_path}: holds no subcircuit navy_amp")

    card = dict(re.findall(r"\b(\w+)=(\S+)", amp_text))
    noise = {}
    for name in PARAM_NAMES:
        value = params.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BurstError(f"{params_path}: {name} is missing or not a non-negative number")
        if name not in card:
            raise BurstError(f"{model_path}: the model card has no {name}")
        if not math.isclose(float(card[name]), value, rel_tol=1e-6):
            raise BurstError(f"{name} is {card[name]} in {model_path.name} and {value} in {params_path.name}")
        noise[name] = float(value)
    return amp_text, noise


# ----------------------------------------------------------------------------
# Samples and their figures
# ----------------------------------------------------------------------------

def read_held(path, times, signal="v(hold)"):
    """Value of the held signal at each read instant. The record must hold
    a point at every instant."""
    record = measure.read_wrdata(path)
    scale, value = record.scale, record.real(signal)
    times = np.asarray(times, dtype=float)
    if times[0] < scale[0] - READ_TOLERANCE or times[-1] > scale[-1] + READ_TOLERANCE:
        raise BurstError(f"{path}: the reads {times[0]:g} s to {times[-1]:g} s lie outside the record")
    index = np.clip(np.searchsorted(scale, times), 1, len(scale) - 1)
    nearest = np.where(np.abs(scale[index - 1] - times) < np.abs(scale[index] - times), index - 1, index)
    missed = np.abs(scale[nearest] - times) > READ_TOLERANCE
    if np.any(missed):
        first = int(np.argmax(missed))
        raise BurstError(f"{path}: no point at the end of hold {first} ({times[first]:.9g} s)")
    return value[nearest]


def expected(levels):
    return REF + GAIN * (np.asarray(levels) - REF)


def error_figures(levels, held):
    """Sample errors against REF + 4 (INP - REF), in volts, and the fit of
    the held values against the input."""
    levels = np.asarray(levels, dtype=float)
    held = np.asarray(held, dtype=float)
    if levels.shape != held.shape or levels.size < 3:
        raise BurstError("levels and held values must be equal in number, at least 3")
    if np.ptp(levels) <= 0:
        raise BurstError("the input holds one level, so no line can be fitted")
    error = held - expected(levels)
    worst = int(np.argmax(np.abs(error)))
    slope, intercept = np.polyfit(levels, error, 1)
    residual = error - (slope * levels + intercept)
    return {
        "error": error,
        "rms": float(np.sqrt(np.mean(error ** 2))),
        "mean": float(np.mean(error)),
        "worst": float(abs(error[worst])),
        "worst_signed": float(error[worst]),
        "worst_index": worst,
        "gain_error_pct": slope / GAIN * 100,
        "offset": float(slope * REF + intercept),
        "noise": float(np.sqrt(np.sum(residual ** 2) / (levels.size - 2))),
    }


def lost_samples(held, reference, first, bound=LOST_BOUND):
    """Indices from first on where the record and its reference differ by
    more than bound."""
    difference = np.asarray(held, dtype=float) - np.asarray(reference, dtype=float)
    if difference.shape[0] <= first:
        raise BurstError(f"no sample after sample {first}")
    return [int(index) for index in np.nonzero(np.abs(difference[first:]) > bound)[0] + first], difference


def count_lost(held, reference, toggle, stop, remedy):
    """Lost samples from the toggle up to stop, and the differences. A
    sample still lost in the second half of that stretch leaves the count
    undecided, because the recovery may run on past stop."""
    held = np.asarray(held, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if min(held.shape[0], reference.shape[0]) < stop or not toggle < stop:
        raise BurstError(f"the records do not reach from sample {toggle} to sample {stop - 1}")
    lost, difference = lost_samples(held[:stop], reference[:stop], toggle)
    missing = ~np.isfinite(difference[toggle:stop])
    if np.any(missing):
        raise BurstError(f"sample {toggle + int(np.argmax(missing))} after the toggle has no value in both records")
    if lost and lost[-1] >= toggle + (stop - toggle) // 2:
        raise BurstError(f"sample {lost[-1]} is still lost in the second half of samples {toggle} to "
                         f"{stop - 1}, so the count is undecided and {remedy}")
    return lost, difference


def toggle_figures(held, reference, toggle, stop, remedy):
    """Lost samples, the differences and their named figures."""
    lost, difference = count_lost(held, reference, toggle, stop, remedy)
    after = difference[toggle:stop]
    worst = int(np.argmax(np.abs(after)))
    named = {
        "samples_lost": len(lost),
        "fast_first_sample": (lost[-1] + 1) if lost else toggle,
        "toggle_first_mv": float(after[0]) * 1e3,
        "toggle_worst_mv": float(abs(after[worst])) * 1e3,
        "toggle_worst_sample": toggle + worst,
    }
    return lost, difference, named


def noise_estimate(transfer_path, en, fcorner, lo, hi, scratch):
    """rms at HOLD of the input density en^2 (1 + fcorner / f) through the
    bench's own transfer, integrated from lo to hi."""
    record = measure.read_wrdata(transfer_path)
    frequency = record.scale
    if frequency[0] <= 0:
        raise BurstError(f"{transfer_path}: frequency scale must be positive")
    density = en * np.sqrt(1 + fcorner / frequency) * np.abs(record.complex("v(hold)"))
    lines = ["frequency density"] + [f"{f:.10e} {d:.10e}" for f, d in zip(frequency, density)]
    Path(scratch).write_text("\n".join(lines) + "\n")
    return measure.noise(scratch, "density", lo, hi)["vn_uvrms"] * 1e-6


def full_noise(noise_path, lo, hi):
    """rms at HOLD of every noise source of the deck's .noise, in track."""
    return measure.noise(noise_path, "onoise_spectrum", lo, hi)["vn_uvrms"] * 1e-6


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Environment:

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise BurstError(f"signoff's environment is incomplete ({error})")


class Run:
    """One chunk of a record, run by ngspice in a folder of its own."""

    def __init__(self, env, folder, deck, amp_text, label, seed, plan, first, stop, sources, noise, stretches):
        self.env = env
        self.folder = env.folder / folder
        self.deck = deck
        self.amp_text = amp_text
        self.label = label
        self.seed = seed
        self.first, self.stop = first, stop
        self.start_ns = 0 if first == 0 else int(plan.change_ns[first - 1])
        self.stop_ns = int(plan.read_ns[stop - 1]) + GRID_NS
        self.read_ns = plan.read_ns[first:stop] - self.start_ns
        self.ranges = plan.ranges[first:stop]
        self.sources, self.noise = cut(sources, noise, self.start_ns, self.stop_ns)
        self.stretches = stretches
        self.seconds = None

    def simulate(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        label = f"{self.label}, samples {self.first} to {self.stop - 1} from {self.start_ns * NS:.9g} s"
        (self.folder / "stimulus.spice").write_text(
            stimulus_text(label, self.seed, self.env.vdd, self.sources))
        (self.folder / "noise.spice").write_text(noise_text(label, self.seed, self.stretches, self.noise))
        times, values = read_pwl(self.folder / "noise.spice", "Vnoise")
        if not (np.allclose(times, self.noise[0] * NS, rtol=1e-9, atol=1e-15)
                and np.allclose(values, self.noise[1], rtol=1e-6, atol=1e-12)):
            raise BurstError(f"{self.folder}/noise.spice does not hold the generated noise")
        span = (self.stop_ns - self.start_ns) * NS
        step = max(stretch["step_s"] for stretch in self.stretches)
        params = {"t_grid": GRID_NS * NS, "t_stop": span, "t_max": step, "t_check": span - HOLD_NS * NS}
        text = model_bench.compose(self.deck, self.env.header, self.env.netlist, self.amp_text, params)
        title, body = text.split("\n", 1)
        text = f"{title}\n.include stimulus.spice\n.include noise.spice\n{body}"
        begin = time.monotonic()
        output = model_bench.run_deck(self.folder, text)
        self.seconds = time.monotonic() - begin
        self.supply = abs(model_bench.printed(output, "supply_end"))
        if self.supply < SUPPLY_MIN[self.ranges[-1]]:
            raise BurstError(f"{self.folder}: supply current {self.supply * 1e6:.3g} uA at the end, below "
                             f"{SUPPLY_MIN[self.ranges[-1]] * 1e6:.3g} uA, so the bias is not running")
        self.held = read_held(self.folder / "burst.dat", self.read_ns * NS)
        return self

    def estimates(self, stretch):
        lo = 1 / (stretch["stop_s"] - stretch["start_s"])
        modelled = noise_estimate(self.folder / "transfer.dat", stretch["en"], stretch["fcorner"],
                                  lo, NOISE_TOP, self.folder / "estimate.dat")
        return modelled, full_noise(self.folder / "noise.dat", lo, NOISE_TOP)


def chunks(plan, first=0, stop=None):
    """(first, stop) sample ranges of the chunks of a record, each ending
    at CHUNK samples of its range or where the range changes."""
    stop = plan.count if stop is None else stop
    bounds = []
    begin, size = first, CHUNK[plan.ranges[first]]
    for index in range(first + 1, stop):
        if plan.ranges[index] != plan.ranges[begin]:
            bounds.append((begin, index))
            begin, size = index, CHUNK_AFTER_CHANGE
        elif index - begin == size:
            bounds.append((begin, index))
            begin, size = index, CHUNK[plan.ranges[index]]
    bounds.append((begin, stop))
    return bounds


def simulate_all(runs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda run: run.simulate(), runs))


def compiled_models(init_dir):
    """The OSDI files that ngspice loads from the .spiceinit in init_dir."""
    path = Path(init_dir) / ".spiceinit"
    try:
        text = path.read_text()
    except OSError as error:
        raise BurstError(f"{path}: cannot read ({error.strerror})")
    models = [Path(match) for match in re.findall(r"^\s*osdi\s+'?([^'\s]+)'?", text, re.MULTILINE)]
    if not models:
        raise BurstError(f"{path}: loads no compiled model")
    return models


def model_stamp(models, fit_file):
    """Digest of the compiled models, which must be older than the fit. Every
    chunk loads them afresh, so a model compiled during a record would
    split it between two models."""
    stamp = {}
    for model in models:
        try:
            if model.stat().st_mtime > Path(fit_file).stat().st_mtime:
                raise BurstError(f"{model} was compiled after the fit {fit_file}, so the fit must run again")
            stamp[str(model)] = hashlib.sha256(model.read_bytes()).hexdigest()
        except OSError as error:
            raise BurstError(f"{error.filename}: cannot read ({error.strerror})")
    return stamp


def simulate_with_model(runs, fit_folder):
    """Runs the chunks, and the digest of the compiled model they used."""
    models = compiled_models(os.environ.get("SPICE_USERINIT_DIR", ""))
    fit_file = Path(fit_folder) / "navy_amp_model.spice"
    before = model_stamp(models, fit_file)
    done = simulate_all(runs)
    if model_stamp(models, fit_file) != before:
        raise BurstError("the compiled model changed during the record")
    return done, before


def record_runs(env, name, deck, amp_text, label, seed, plan, sources, noise, stretches, bounds):
    return [Run(env, f"{name}/chunk_{number:03d}", deck, amp_text, label, seed, plan, first, stop,
                sources, noise, stretches)
            for number, (first, stop) in enumerate(bounds)]


def sources_of(plan, vdd):
    return {"level": level_points(plan), "fast": fast_points(plan, vdd), "clock": clock_points(plan, vdd)}


def cut(sources, noise, start_ns, stop_ns):
    cut_sources = {name: window(points, start_ns, stop_ns) for name, points in sources.items()}
    return cut_sources, window(noise, start_ns, stop_ns)


def figure_block(prefix, figures, estimate=None):
    named = {
        f"{prefix}error_rms_mv": figures["rms"] * 1e3,
        f"{prefix}error_worst_mv": figures["worst"] * 1e3,
        f"{prefix}error_worst_sample": figures["worst_index"],
        f"{prefix}error_mean_mv": figures["mean"] * 1e3,
        f"{prefix}gain_error_pct": figures["gain_error_pct"],
        f"{prefix}offset_mv": figures["offset"] * 1e3,
        f"{prefix}noise_mv": figures["noise"] * 1e3,
    }
    if estimate is not None:
        modelled, full = estimate
        if not modelled > 0:
            raise BurstError("the modelled noise estimate is zero")
        named[f"{prefix}noise_estimate_mv"] = modelled * 1e3
        named[f"{prefix}noise_ratio"] = figures["noise"] / modelled
        named[f"{prefix}noise_estimate_full_mv"] = full * 1e3
    return named


def write_samples(path, header, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    with open(path, "w", newline="") as handle:
        handle.write(f"# {header}\n")
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in rows:
            writer.writerow([value if isinstance(value, (str, int, np.integer)) else f"{value:.9g}"
                             for value in row])


def read_samples(path, column):
    """One column of a samples CSV of this script."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise BurstError(f"{path}: cannot read ({error.strerror})")
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or column not in reader.fieldnames:
        raise BurstError(f"{path}: no column '{column}'")
    values = []
    for number, row in enumerate(reader, start=2):
        try:
            values.append(float(row[column]))
        except (TypeError, ValueError):
            raise BurstError(f"{path}: row {number} holds no number in '{column}'")
    if not values or not all(math.isfinite(value) for value in values):
        raise BurstError(f"{path}: '{column}' is empty or not finite")
    return np.array(values)


def run_time(runs):
    return {"chunks": len(runs), "seconds": round(sum(run.seconds for run in runs), 1)}


def run_burst(env, kind, fit, seed, samples=SAMPLES):
    fit_folder = Path(fit) / "spec" / "model" / env.corner
    amp_text, params = read_fit(fit_folder, env.corner)
    rng = np.random.default_rng(seed)
    plan = Plan(kind, samples, rng)
    noise_times, noise_values, stretches = plan_noise(plan, params, rng)
    sources = sources_of(plan, env.vdd)
    noise = (noise_times, noise_values)

    runs, stamp = simulate_with_model(record_runs(env, "model", DECK[kind], amp_text, f"burst {kind}", seed,
                                                  plan, sources, noise, stretches, chunks(plan)), fit_folder)
    held = np.concatenate([run.held for run in runs])
    columns = {"sample": list(range(plan.count)), "time_s": plan.read_ns * NS, "range": plan.ranges,
               "inp_v": plan.levels, "expected_v": expected(plan.levels), "hold_v": held}
    timing = {"model": run_time(runs)}

    if kind != "toggle":
        figures = error_figures(plan.levels, held)
        named = figure_block("", figures, runs[0].estimates(stretches[0]))
        columns["error_mv"] = figures["error"] * 1e3
    else:
        # The first fast chunk again with FAST high from its start: same
        # input and noise, so the noise cancels in the difference. Later
        # chunks start in the fast range anyway, so a recovery must end
        # within the first half of this one.
        bounds = [bound for bound in chunks(plan) if bound[0] == TOGGLE_SAMPLE]
        steady = dict(sources, fast=(np.array([0], dtype=np.int64), np.array([env.vdd])))
        references, _ = simulate_with_model(record_runs(env, "reference", DECK["fast"], amp_text,
                                                        "toggle reference", seed, plan, steady, noise,
                                                        stretches, bounds), fit_folder)
        reference = references[0]
        timing["reference"] = run_time([reference])
        ref_held = np.full(plan.count, np.nan)
        ref_held[reference.first:reference.stop] = reference.held

        lost, _, toggle = toggle_figures(held, ref_held, TOGGLE_SAMPLE, reference.stop,
                                         "CHUNK_AFTER_CHANGE must grow")
        settled = toggle["fast_first_sample"]
        slow = error_figures(plan.levels[:TOGGLE_SAMPLE], held[:TOGGLE_SAMPLE])
        fast = error_figures(plan.levels[settled:], held[settled:])
        named = figure_block("slow_", slow, runs[0].estimates(stretches[0]))
        named.update(figure_block("fast_", fast, reference.estimates(stretches[1])))
        named.update(toggle)
        raw = np.abs(held[TOGGLE_SAMPLE:] - expected(plan.levels[TOGGLE_SAMPLE:]))
        named["raw_over_bound"] = int(np.count_nonzero(raw > LOST_BOUND))
        columns["error_mv"] = (held - expected(plan.levels)) * 1e3
        columns["reference_v"] = ref_held
        columns["toggle_mv"] = (held - ref_held) * 1e3

    named["supply_ua"] = runs[-1].supply * 1e6
    header = (f"generated by scripts/burst.py, burst {kind}, seed {seed}, corner {env.corner}, "
              f"Verilog-A model fitted at {env.corner}")
    write_samples(env.folder / "samples.csv", header, columns)
    summary = {"kind": kind, "seed": seed, "corner": env.corner, "view": "model",
               "fit": str(Path(fit) / "spec" / "model" / env.corner), "folder": str(env.folder),
               "models": stamp, "noise": stretches, "figures": named, "runs": timing}
    if kind == "toggle":
        summary["lost"] = lost
    return named, summary


def run_excerpt(env, fit, seed, samples):
    fit_folder = Path(fit) / "spec" / "model" / env.corner
    amp_text, params = read_fit(fit_folder, env.corner)
    rng = np.random.default_rng(seed)
    plan = Plan("fast", SAMPLES, rng)
    if not 3 <= samples <= CHUNK_AFTER_CHANGE:
        raise BurstError(f"an excerpt holds 3 to {CHUNK_AFTER_CHANGE} samples")
    noise_times, noise_values, stretches = plan_noise(plan, params, rng)
    sources = sources_of(plan, env.vdd)
    noise = (noise_times, noise_values)

    views = {}
    for view, text in (("transistors", None), ("model", amp_text)):
        views[view] = record_runs(env, view, DECK["fast"], text, "burst fast excerpt", seed, plan,
                                  sources, noise, stretches, [(0, samples)])[0]
    _, stamp = simulate_with_model(list(views.values()), fit_folder)
    held = {view: run.held for view, run in views.items()}

    levels = plan.levels[:samples]
    difference = held["transistors"] - held["model"]
    worst = int(np.argmax(np.abs(difference)))
    transistors = error_figures(levels, held["transistors"])
    model = error_figures(levels, held["model"])
    lo = 1 / (stretches[0]["stop_s"] - stretches[0]["start_s"])
    named = {
        "difference_worst_mv": float(abs(difference[worst])) * 1e3,
        "difference_worst_sample": worst,
        "difference_rms_mv": float(np.sqrt(np.mean(difference ** 2))) * 1e3,
        "transistors_error_rms_mv": transistors["rms"] * 1e3,
        "transistors_error_worst_mv": transistors["worst"] * 1e3,
        "model_error_rms_mv": model["rms"] * 1e3,
        "model_error_worst_mv": model["worst"] * 1e3,
        "transistors_supply_ua": views["transistors"].supply * 1e6,
        "model_supply_ua": views["model"].supply * 1e6,
        "transistors_noise_estimate_full_mv":
            full_noise(views["transistors"].folder / "noise.dat", lo, NOISE_TOP) * 1e3,
        "model_noise_estimate_full_mv": full_noise(views["model"].folder / "noise.dat", lo, NOISE_TOP) * 1e3,
    }

    header = (f"generated by scripts/burst.py, first {samples} samples of burst fast, seed {seed}, "
              f"corner {env.corner}, extracted ota_core against the Verilog-A model fitted at {env.corner}")
    write_samples(env.folder / "samples.csv", header, {
        "sample": list(range(samples)), "time_s": plan.read_ns[:samples] * NS, "inp_v": levels,
        "expected_v": expected(levels), "transistors_v": held["transistors"], "model_v": held["model"],
        "difference_mv": difference * 1e3})
    summary = {"kind": "excerpt", "seed": seed, "corner": env.corner,
               "view": "extracted transistors and model", "samples": samples,
               "fit": str(Path(fit) / "spec" / "model" / env.corner), "folder": str(env.folder),
               "models": stamp, "noise": stretches, "figures": named,
               "runs": {view: run_time([run]) for view, run in views.items()}}
    return named, summary


def excerpt_stop(first, samples):
    """End of an excerpt across the toggle, which must hold at least one
    sample on either side of it."""
    if not 3 <= samples <= CHUNK_AFTER_CHANGE:
        raise BurstError(f"an excerpt holds 3 to {CHUNK_AFTER_CHANGE} samples")
    stop = first + samples
    if not 0 < first < TOGGLE_SAMPLE < stop <= SAMPLES:
        raise BurstError(f"samples {first} to {stop - 1} do not hold the toggle at sample {TOGGLE_SAMPLE}")
    return stop


def run_toggle_excerpt(env, fit, seed, first, samples):
    stop = excerpt_stop(first, samples)
    fit_folder = Path(fit) / "spec" / "model" / env.corner
    _, params = read_fit(fit_folder, env.corner)

    # same draws, in the same order, as run_burst's toggle record
    rng = np.random.default_rng(seed)
    plan = Plan("toggle", SAMPLES, rng)
    noise_times, noise_values, stretches = plan_noise(plan, params, rng)
    sources = sources_of(plan, env.vdd)
    steady = dict(sources, fast=(np.array([0], dtype=np.int64), np.array([env.vdd])))
    noise = (noise_times, noise_values)

    runs = {}
    for name, deck, stimulus, label in (("toggle", DECK["toggle"], sources, "burst toggle excerpt"),
                                        ("reference", DECK["fast"], steady, "toggle excerpt reference")):
        runs[name] = record_runs(env, name, deck, None, label, seed, plan, stimulus, noise, stretches,
                                 [(first, stop)])[0]
    simulate_all(list(runs.values()))

    held = np.full(stop, np.nan)
    ref_held = np.full(stop, np.nan)
    held[first:] = runs["toggle"].held
    ref_held[first:] = runs["reference"].held
    lost, difference, named = toggle_figures(held, ref_held, TOGGLE_SAMPLE, stop,
                                             "the excerpt must run further past the toggle")
    named["toggle_supply_ua"] = runs["toggle"].supply * 1e6
    named["reference_supply_ua"] = runs["reference"].supply * 1e6

    levels = plan.levels[first:stop]
    header = (f"generated by scripts/burst.py, samples {first} to {stop - 1} of burst toggle, seed {seed}, "
              f"corner {env.corner}, extracted ota_core with the toggle and with FAST high from the start")
    write_samples(env.folder / "samples.csv", header, {
        "sample": list(range(first, stop)), "time_s": plan.read_ns[first:stop] * NS,
        "range": plan.ranges[first:stop], "inp_v": levels, "expected_v": expected(levels),
        "hold_v": held[first:], "reference_v": ref_held[first:], "toggle_mv": difference[first:] * 1e3})
    summary = {"kind": "toggle_excerpt", "seed": seed, "corner": env.corner, "view": "extracted transistors",
               "first": first, "samples": samples,
               "fit": str(Path(fit) / "spec" / "model" / env.corner), "folder": str(env.folder),
               "noise": stretches, "figures": named, "lost": lost,
               "toggle_mv": {str(index): difference[index] * 1e3 for index in range(TOGGLE_SAMPLE, stop)},
               "runs": {name: run_time([run]) for name, run in runs.items()}}
    return named, summary


# ----------------------------------------------------------------------------
# Results file
# ----------------------------------------------------------------------------

VIEW_NOTE = {
    "model": "Verilog-A model of navy_amp with its bias, fitted at the corner, where {cells}",
    "extracted transistors and model": "{cells}, against the same deck on the model",
    "extracted transistors": "{cells}, input noise from the model's fit",
}


def view_note(view, folder):
    """What a run simulated, with its cells read from the run's cells.spice."""
    try:
        kinds = run_cells.cells_of(Path(folder) / "cells.spice")
    except run_cells.CellsError as error:
        raise BurstError(str(error))
    return VIEW_NOTE[view].format(cells=run_cells.describe(kinds))


def difference_lines(differences, per_line=4):
    """Rows of 'sample  difference' pairs, in mV."""
    pairs = [f"{int(sample):<4}{float(value):+11.4g}" for sample, value in differences.items()]
    return [f"{'toggle_mv' if start == 0 else '':<10}" + "    ".join(pairs[start:start + per_line])
            for start in range(0, len(pairs), per_line)]


def results(target, command, folders, config="sweeps/burst.toml"):
    """Text of a target's results file from the summaries of its runs."""
    lines = [f"{target}    generated by scripts/burst.py results from the runs below", "",
             f"{'target':<10}{command}"]
    blocks = []
    kinds = set()
    for folder in folders:
        folder = Path(folder)
        path = folder / "summary.json"
        try:
            summary = json.loads(path.read_text())
        except OSError as error:
            raise BurstError(f"{path}: cannot read ({error.strerror})")
        except json.JSONDecodeError as error:
            raise BurstError(f"{path}: not JSON ({error.msg})")
        try:
            figures = summary["figures"]
            corner = summary["corner"]
            fit = Path(summary["fit"])
            block = [
                f"{'run':<10}signoff sim {config} {folder.parent.name} --corner {corner} --out {folder.parents[2]}",
                f"{'fit':<10}signoff sim {config} model --corner {corner} --out {fit.parents[2]}",
                f"{'corner':<10}{corner}",
                f"{'seed':<10}{summary['seed']}",
                f"{'figures':<10}{view_note(summary['view'], folder)}",
                f"{'ngspice':<10}" + ", ".join(f"{name} {run['chunks']} chunks {run['seconds']:.0f} s"
                                               for name, run in summary["runs"].items()),
            ]
            for model, digest in summary.get("models", {}).items():
                block.append(f"{'model':<10}{model}, sha256 {digest[:16]}")
            for stretch in summary["noise"]:
                block.append(f"{'noise':<10}{stretch['range']} range, en {stretch['en'] * 1e9:.4g} nV/sqrt(Hz), "
                             f"1/f corner {stretch['fcorner']:.4g} Hz, PWL step {stretch['step_s'] * 1e9:.4g} ns")
            if "lost" in summary:
                block.append(f"{'lost':<10}" + (" ".join(str(index) for index in summary["lost"]) or "none"))
            if "toggle_mv" in summary:
                block += difference_lines(summary["toggle_mv"])
            kinds.add(summary["kind"])
        except (KeyError, TypeError, IndexError, ValueError, AttributeError) as error:
            raise BurstError(f"{path}: incomplete summary ({error})")
        width = max(len(name) for name in figures)
        block += [""] + [f"{name:<{width}}  {value:.4g}" for name, value in figures.items()]
        blocks.append(block)
    for block in blocks:
        lines += [""] + block
    lines += [
        "",
        "The noise figures are estimates from .noise, not from transient devices. noise_estimate is",
        "the fitted amplifier density through the bench's own transfer to HOLD (sampler in track),",
        "integrated from 1 / (noise record length) to 1 GHz, and noise_estimate_full is the whole",
        ".noise at HOLD, with the string, the sensor and reference resistors and the sampler switch.",
        "Only the amplifier's share is in the transient, as a seeded PWL source, so noise_mv is",
        "compared with noise_estimate.",
    ]
    if "toggle" in kinds:
        lines += [
            "",
            "A sample after the toggle is lost while it differs by more than "
            f"{LOST_BOUND * 1e3:g} mV from a reference run of",
            "the chunk that starts at the toggle, with the same input and noise but FAST high from its",
            "operating point on, so the noise cancels in the difference. Later chunks start in the fast",
            "range, so a recovery longer than half that chunk stops the run.",
        ]
    if "toggle_excerpt" in kinds:
        lines += [
            "",
            "The excerpt on the extracted transistors runs samples of the same plan, seed, input and noise",
            "as the record on the model, once with the toggle and once with FAST high from the excerpt's",
            "operating point on, and counts lost samples by the same bound. toggle_mv is the difference",
            "toggle minus reference at each sample from the toggle on. A sample still lost in the second",
            "half of the excerpt after the toggle stops the run, because the count would be undecided.",
        ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(prog="burst.py")
    commands = parser.add_subparsers(dest="action", required=True)

    command = commands.add_parser("run")
    command.add_argument("kind", choices=sorted(DECK))
    command.add_argument("--fit", required=True)
    command.add_argument("--seed", type=int, required=True)
    command.add_argument("--samples", type=int, default=SAMPLES)

    command = commands.add_parser("excerpt")
    command.add_argument("--fit", required=True)
    command.add_argument("--seed", type=int, required=True)
    command.add_argument("--samples", type=int, default=20)

    command = commands.add_parser("toggle-excerpt")
    command.add_argument("--fit", required=True)
    command.add_argument("--seed", type=int, required=True)
    command.add_argument("--first", type=int, required=True)
    command.add_argument("--samples", type=int, default=20)

    command = commands.add_parser("results")
    command.add_argument("folders", nargs="+")
    command.add_argument("--target", required=True)
    command.add_argument("--command", required=True)
    command.add_argument("--out", required=True)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        if args.action == "results":
            text = results(args.target, args.command, args.folders)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(text)
            print(text, end="")
            return 0
        env = Environment()
        if args.action == "run":
            named, summary = run_burst(env, args.kind, args.fit, args.seed, args.samples)
        elif args.action == "toggle-excerpt":
            named, summary = run_toggle_excerpt(env, args.fit, args.seed, args.first, args.samples)
        else:
            named, summary = run_excerpt(env, args.fit, args.seed, args.samples)
        for name, value in named.items():
            if not math.isfinite(value):
                raise BurstError(f"{name} is not finite")
        (env.folder / "summary.json").write_text(json.dumps(summary, indent=2, default=float))
    except (BurstError, model_bench.BenchError, measure.MeasureError, OSError) as error:
        print(f"burst.py: {error}", file=sys.stderr)
        return 1
    for name, value in named.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
