# ----------------------------------------------------------------------------
# burst_run.py    chunked ngspice runs of a burst record
# ----------------------------------------------------------------------------

import concurrent.futures
import hashlib
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

import measure
import model_bench
from burst_noise import NOISE_TOP, full_noise, noise_estimate, noise_text, read_pwl
from burst_plan import GRID_NS, HOLD_NS, NS, BurstError, cut, stimulus_text

DECK = {
    "fast":   "benches/burst_fast.sp",
    "slow":   "benches/burst_slow.sp",
    "toggle": "benches/burst_toggle.sp",
    "chop":   "benches/burst_chop.sp",
}
PARAM_NAMES = ("en_slow", "en_fast", "fcorner_slow", "fcorner_fast")
JOBS = int(os.environ.get("BURST_JOBS", "2"))

# supply current at the end of a record, half the range's budget
SUPPLY_MIN = {"slow": 1.9e-6, "fast": 8.9e-6}

READ_TOLERANCE = 1e-9


# ----------------------------------------------------------------------------
# Fitted model
# ----------------------------------------------------------------------------

def fit_params(folder):
    """Every parameter that the model bench fitted, each a finite number."""
    path = Path(folder) / "navy_amp_params.json"
    try:
        params = json.loads(path.read_text())
    except OSError as error:
        raise BurstError(f"{error.filename}: cannot read ({error.strerror}), so the model bench must run first")
    except json.JSONDecodeError as error:
        raise BurstError(f"{path}: not JSON ({error.msg})")
    if not isinstance(params, dict):
        raise BurstError(f"{path}: not a table of parameters")
    for name, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BurstError(f"{path}: {name} is not a finite number")
    return params


def read_fit(folder, corner):
    """The model wrapper and parameters that the model bench wrote at the
    corner. The noise values of both must agree."""
    folder = Path(folder)
    model_path = folder / "navy_amp_model.spice"
    params_path = folder / "navy_amp_params.json"
    try:
        amp_text = model_path.read_text()
    except OSError as error:
        raise BurstError(f"{error.filename}: cannot read ({error.strerror}), so the model bench must run first")
    params = fit_params(folder)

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
# Held samples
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


def record_runs(env, name, deck, amp_text, label, seed, plan, sources, noise, stretches, bounds):
    return [Run(env, f"{name}/chunk_{number:03d}", deck, amp_text, label, seed, plan, first, stop,
                sources, noise, stretches)
            for number, (first, stop) in enumerate(bounds)]


def simulate_all(runs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda run: run.simulate(), runs))


def run_time(runs):
    return {"chunks": len(runs), "seconds": round(sum(run.seconds for run in runs), 1)}


# ----------------------------------------------------------------------------
# Compiled model
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def bench_main(prog, record):
    """Run record(env) in signoff's run folder, write its summary and print
    its figures. Any failure is printed and returns 1."""
    try:
        env = Environment()
        named, summary = record(env)
        for name, value in named.items():
            if not math.isfinite(value):
                raise BurstError(f"{name} is not finite")
        (env.folder / "summary.json").write_text(json.dumps(summary, indent=2, default=float))
    except (BurstError, model_bench.BenchError, measure.MeasureError, OSError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    for name, value in named.items():
        print(f"{name} = {value:.6g}")
    return 0
