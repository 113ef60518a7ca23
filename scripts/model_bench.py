#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py    fit navy_amp.va at one corner, compare its settling
# ----------------------------------------------------------------------------
"""Command bench of the Verilog-A model.

Run by signoff once a corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (kit
models at the corner) and $SIGNOFF_NETLIST (the extracted ota_core, the bias
cells and fb_string). The transistor records are taken at navy_amp's
terminals only, because the extracted devices are renumbered. Every deck is
a bench of benches/ with its includes inlined; the model runs replace
cells/navy_amp.spice by the fitted model and change nothing else, so both
see one fixture.
"""

import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RANGES = ("slow", "mid", "fast")

# range pins of each range
PINS = {
    "slow": {"range": 0.0, "mid": 0.0},
    "mid":  {"range": 0.0, "mid": 1.0},
    "fast": {"range": 1.0, "mid": 0.0},
}

# step benches of the fit and of the comparison
STEP = {
    "slow": {"deck": "benches/step_slow.sp", "start": 5e-6},
    "mid":  {"deck": "benches/step_mid.sp",  "start": 2e-6},
    "fast": {"deck": "benches/step_fast.sp", "start": 2e-6},
}
SETTLE_BAND = 5e-4

# MID rises at t_mid, FAST at t_up, and both fall at t_down
TOGGLE = {"t_mid": 5e-6, "t_up": 25e-6, "t_down": 45e-6, "t_stop": 65e-6}

# the gain-of-2 record of the charge fit, one enable group switched at a time,
# then both together
CHARGE = {"t_mid_on": 5e-6, "t_fast_on": 15e-6, "t_fast_off": 25e-6, "t_mid_off": 35e-6,
          "t_both_on": 50e-6, "t_both_off": 60e-6, "t_stop": 75e-6}
CHARGE_EDGES = (("t_mid_on", "t_fast_on"), ("t_fast_on", "t_fast_off"),
                ("t_fast_off", "t_mid_off"), ("t_mid_off", "t_both_on"),
                ("t_both_on", "t_both_off"), ("t_both_off", "t_stop"))
CHARGES = ("qx_m_on", "qx_m_off", "qout_m_on", "qout_m_off", "qmir_m_on", "qmir_m_off",
           "qx_f_on", "qx_f_off", "qout_f_on", "qout_f_off", "qmir_f_on", "qmir_f_off")
CHARGE_NODES = ("qx_", "qout_", "qmir_")
DELAYS = ("tq_m_on", "tq_m_off", "tq_f_on", "tq_f_off")

# group and direction of the edges that switch one group, in CHARGE_EDGES'
# order
CHARGE_TERMS = (("m", "on"), ("f", "on"), ("f", "off"), ("m", "off"))

# charge fit in fC and in the logarithm of the delay
CHARGE_UNIT = 1e-15
CHARGE_LIMIT = 5000.0
CHARGE_STEP = 5.0
DELAY_START = 20e-9
DELAY_RANGE = (10e-9, 200e-9)
DELAY_STEP = 0.1
DELAY_GRID = (10e-9, 20e-9, 40e-9, 100e-9, 200e-9)
CHARGE_ROUNDS = 8
CHARGE_RESIDUAL_LIMIT = 0.8
EXCURSION_FLOOR = 20e-3

# OUT1 counts for less than OUT, because the model's X keeps one level in
# every range while OUT1 moves with the range; it keeps the fit from
# cancelling a large charge on X against one on OUT.
OUT1_WEIGHT = 0.3

# The highest and lowest point of OUT after each edge count besides the
# waveform, a millivolt off either as much as a millivolt rms over the
# stretch, because the toggle row judges the excursion.
PEAK_WEIGHT = 1.0

# A slice draws 2 unit currents in the first stage, 4 in the second and
# 2 in the tail, so the tail current is a quarter of the supply current
# that the slices add.
TAIL_SHARE = 0.25
MIN_TRANGE = 10e-9

# the driver's knee width, n kT/q with n = 1.4
KNEE_N = 1.4

# Rz's gate replica (W/L 8) carries one source unit a slice, and a driver
# unit (W/L 5.25) three, so Rz's channel runs at this share of the driver's
# current density times the slice count.
RZ_DENSITY = 5.25 / (3 * 8)
SLICES = {"slow": 1, "mid": 4, "fast": 8}

X_REST = 0.5
X_HIGH_BELOW_VDD = 0.3

# X rests at X_REST and not at OUT1's own level, so its fitted lower clamp
# may lie below ground. Past about -0.2 V the clamp is no longer reached.
# Points of the peak search count only while the source current stays
# within SOURCE_SHARE of the present one.
XLOW_FLOOR = -0.3
CALIBRATION_ROUNDS = 10
SOURCE_SHARE = 0.03

# fixed model parameters; the driver sinks exactly isrc at OUT = vrest,
# which is where the open-loop bench holds OUT, so gm2 is fitted there
FIXED = {"gclamp": 1e-3, "vclamp": 0.01, "vsat": 0.1, "vrest": 0.6}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def inline(path, amp_text, seen=()):
    """Text of a deck file with its .include lines replaced by the files.

    cells/ota_core.spice is dropped, because the netlist holds the extracted
    core; cells/navy_amp.spice becomes amp_text when that is given.
    """
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        name = match.group(1).strip("'\"")
        if name == "cells/ota_core.spice":
            continue
        if name == "cells/navy_amp.spice" and amp_text is not None:
            lines.extend(amp_text.splitlines())
            continue
        lines.extend(inline(name, amp_text, seen + (path,)))
    return lines


def compose(deck, header, netlist, amp_text=None, params=None, title=None):
    """A whole deck: title, parameters, kit header, cells, bench body."""
    lines = inline(deck, amp_text)
    if title is None:
        title, lines = lines[0], lines[1:]
    lines = [line for line in lines if line.strip().lower() != ".end"]
    head = [title]
    if params:
        head.append(".param " + " ".join(f"{key}={value:.6g}" for key, value in params.items()))
        head.append(".csparam " + " ".join(f"{key}={value:.6g}" for key, value in params.items()))
    head += [f".include {header}", f".include {netlist}"]
    return "\n".join(head + lines + [".end", ""])


def model_text(params):
    """navy_amp as the compiled model with the given parameters."""
    values = " ".join(f"{key}={value:.8g}" for key, value in sorted(params.items()))
    return "\n".join([
        ".subckt navy_amp VDD VSS INP INN OUT FAST MID CHOP",
        "Namp VDD VSS INP INN OUT FAST MID CHOP navy_amp_fit",
        ".ends navy_amp",
        f".model navy_amp_fit navy_amp {values}",
    ])


def run_deck(folder, text):
    """Run one deck with ngspice in its own folder; fail on any error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {result.returncode})")
    for line in output.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE):
            raise BenchError(f"{folder}/run.log: {line.strip()}")

        # ngspice only warns when a compiled model lacks a parameter, which
        # happens when the OSDI file is older than model/navy_amp.va
        if re.search(r"unrecognized parameter", line, re.IGNORECASE):
            raise BenchError(f"{folder}/run.log: {line.strip()} (is build/model/navy_amp.osdi out of date?)")
    return output


def printed(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise BenchError(f"'{name}' was not printed")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Records of either view
# ----------------------------------------------------------------------------

class Bench:

    def __init__(self, folder, header, netlist, jobs=2):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.jobs = jobs

    def run(self, name, deck, amp_text=None, params=None, title=None):
        text = compose(deck, self.header, self.netlist, amp_text, params, title)
        folder = self.folder / name
        output = run_deck(folder, text)
        return folder, output

    def run_all(self, tasks):
        """Run (name, deck, amp_text, params, title) tuples, a few at a time."""
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {task[0]: pool.submit(self.run, *task) for task in tasks}
            return {name: future.result() for name, future in futures.items()}


def open_loop_jobs(view, amp_text=None):
    return [(f"{view}/open_loop_{speed}", "benches/model_open_loop.cir", amp_text,
             dict(PINS[speed]), f"navy_amp open loop, {speed} range")
            for speed in RANGES]


def step_jobs(view, amp_text=None, suffix=""):
    return [(f"{view}/step_{speed}{suffix}", STEP[speed]["deck"], amp_text, None, None) for speed in RANGES]


def toggle_job(view, amp_text=None):
    return (f"{view}/toggle", "benches/model_toggle.cir", amp_text, dict(TOGGLE),
            "navy_amp range toggle")


def charge_job(name, amp_text=None):
    params = dict(CHARGE, model=0 if amp_text is None else 1)
    return (name, "benches/model_charge.cir", amp_text, params,
            "navy_amp at a gain of 2 toggled one enable group at a time")


def offset_job(view, amp_text=None):
    return (f"{view}/offset", "benches/model_offset.cir", amp_text, None,
            "navy_amp input offset in both CHOP states")


def read_open_loop(folder):
    gain = measure.read_wrdata(folder / "gain.dat")
    zout = measure.read_wrdata(folder / "zout.dat")
    admittance = measure.read_wrdata(folder / "admittance.dat")
    noise = measure.read_wrdata(folder / "noise.dat")
    frequency = gain.scale
    vd = gain.complex("v(inp_ol)") - gain.complex("v(inn_ol)")
    vout = gain.complex("v(out_ol)")
    load = gain.complex("i(vload)") / vout
    return {
        "frequency": frequency,
        "gain": vout / vd,
        "y_ext": load + 2j * math.pi * frequency * 20e-15,
        "impedance": zout.complex("v(out_ol)"),
        "cin": model_fit.input_capacitance(admittance.scale, admittance.complex("v(inn_cl)"),
                                           admittance.complex("v(inp_cl)"),
                                           admittance.complex("i(vcin)")),
        "noise_f": noise.scale,
        "noise": noise.real("inoise_spectrum"),
    }


def read_edge(folder, speed):
    """Slope (V/s) and peak of the rising step."""
    record = measure.read_wrdata(folder / "step.dat", min_rows=3)
    slope, peak = model_fit.rising_edge(record.scale, record.real("v(hold)"), STEP[speed]["start"],
                                        record.scale[-1])
    return {"slope": slope, "peak": peak}


def read_toggle(folder):
    """Supply current of each range, the state's time constant from the
    recovery after the fall to the slow range, and OUT's largest excursion
    after any edge."""
    record = measure.read_wrdata(folder / "toggle.dat", min_rows=3)
    time, supply = record.scale, np.abs(record.real("i(vdd)"))
    hold = record.real("v(hold)")
    middle, up, down, stop = (TOGGLE[key] for key in ("t_mid", "t_up", "t_down", "t_stop"))
    rest = model_fit.mean_between(time, hold, middle - 0.1 * middle, middle)
    return {
        "iq_slow": model_fit.mean_between(time, supply, middle - 0.1 * middle, middle),
        "iq_mid": model_fit.mean_between(time, supply, up - 0.1 * (up - middle), up),
        "iq_fast": model_fit.mean_between(time, supply, down - 0.1 * (down - up), down),
        "trange": model_fit.recovery_time(time, supply, down, stop),
        "excursion": model_fit.largest_excursion(time, hold, rest, middle, stop),
    }


def read_charge(folder):
    """Time, OUT and OUT1 (X of the model) of the gain-of-2 record."""
    record = measure.read_wrdata(folder / "charge.dat", min_rows=3)
    return record.scale, record.real("v(out)"), record.real("out1")


def toggle_excursions(folder):
    """OUT's largest distance from its final value after FAST rises and
    after it falls, in the toggle record."""
    record = measure.read_wrdata(folder / "toggle.dat", min_rows=3)
    time, out = record.scale, record.real("v(out)")
    up, down, stop = TOGGLE["t_up"], TOGGLE["t_down"], TOGGLE["t_stop"]
    return {"up": model_fit.excursion(time, out, up, down),
            "down": model_fit.excursion(time, out, down, stop)}


def toggle_errors(model, transistors):
    """Excursion error of each edge of the toggle, in percent, and the
    worse of the two."""
    errors = {}
    for edge in ("up", "down"):
        if edge not in model or edge not in transistors:
            raise BenchError(f"no excursion after the '{edge}' edge")
        errors[edge] = model_fit.excursion_error(model[edge], transistors[edge], EXCURSION_FLOOR)
    return errors, max(errors.values())


def read_offset(output):
    """Input offset (V) of each range with CHOP low and high, from the
    printed lines of the offset deck."""
    offsets = {}
    for speed in RANGES:
        pair = []
        for state in ("low", "high"):
            name = f"offset_{speed}_{state}_mv"
            match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
            if not match:
                raise BenchError(f"'{name}' was not printed")
            try:
                value = float(match.group(1))
            except ValueError:
                raise BenchError(f"'{name}' is not a number: {match.group(1)}")
            if not math.isfinite(value):
                raise BenchError(f"'{name}' is not finite")
            pair.append(value * 1e-3)
        offsets[speed] = tuple(pair)
    return offsets


def read_step(folder, speed):
    figures = measure.settle(folder / "step.dat", "v(hold)", STEP[speed]["start"], SETTLE_BAND,
                             expect=0.85, expect_tol=0.02)
    if "settle_us" not in figures:
        raise BenchError(f"{folder}: settling withheld: {'; '.join(figures.withheld)}")
    edge = read_edge(folder, speed)
    return {"settle_us": figures["settle_us"], "slope_vus": edge["slope"] * 1e-6, "peak_v": edge["peak"]}


# ----------------------------------------------------------------------------
# Miller capacitor of the drawn core
# ----------------------------------------------------------------------------

def subcircuits(text):
    """Device lines of each subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?$(.*?)^\.ends", joined,
                             re.MULTILINE | re.DOTALL | re.IGNORECASE):
        cells[match.group(1).lower()] = [line.strip() for line in match.group(2).splitlines()
                                         if line.strip() and not line.strip().startswith("*")]
    return cells


def devices_under(cells, name, seen=()):
    """Device lines of a subcircuit and of every subcircuit below it."""
    if name in seen:
        raise BenchError(f"subcircuit {name} instantiates itself")
    lines = []
    for line in cells[name]:
        words = [word.lower() for word in line.split() if "=" not in word]
        if line[0] in "xX" and words[-1] in cells:
            lines += devices_under(cells, words[-1], seen + (name,))
        else:
            lines.append(line)
    return lines


def miller_capacitor(bench):
    """Capacitance of the core's MIM device, simulated alone at the corner."""
    cells = subcircuits(Path(bench.netlist).read_text())
    if "ota_core" not in cells:
        raise BenchError("the netlist holds no ota_core")
    devices = [line for line in devices_under(cells, "ota_core") if "cap_mim_m3_1" in line]
    if len(devices) != 1:
        raise BenchError(f"ota_core holds {len(devices)} MIM devices, one Miller capacitor expected")
    width = re.search(r"\bw=(\S+)", devices[0])
    length = re.search(r"\bl=(\S+)", devices[0])
    if not width or not length:
        raise BenchError(f"no w or l on '{devices[0]}'")
    deck = "\n".join([
        "Miller capacitor alone",
        f".include {bench.header}",
        f"Xcc top 0 sky130_fd_pr__cap_mim_m3_1 w={width.group(1)} l={length.group(1)}",
        "Vtest top 0 dc 0 ac 1",
        ".control",
        "ac lin 1 1meg 1meg",
        "let c = -imag(i(vtest)) / (2 * pi * 1e6)",
        'echo "cc = $&c"',
        ".endc",
        ".end", ""])
    output = run_deck(bench.folder / "miller", deck)
    return printed(output, "cc")


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit(bench, knee, vdd):
    """Parameters of every range from the transistor records, with the
    driver's nominal knee width."""
    cc = miller_capacitor(bench)
    records = bench.run_all(open_loop_jobs("transistors") + [toggle_job("transistors"), offset_job("transistors")]
                            + step_jobs("transistors") + [charge_job("transistors/charge")])

    params = dict(FIXED)
    report = {"cc_ff": cc * 1e15}
    toggle = read_toggle(records["transistors/toggle"][0])
    params["trange"] = max(toggle["trange"], MIN_TRANGE)
    report["transistors_toggle_excursion_mv"] = toggle["excursion"] * 1e3
    excursions = toggle_excursions(records["transistors/toggle"][0])
    report["transistors_excursion_up_mv"] = excursions["up"] * 1e3
    report["transistors_excursion_down_mv"] = excursions["down"] * 1e3
    charge = read_charge(records["transistors/charge"][0])

    # The unchopped part is kept however small, because it is what the
    # average of a CHOP pair leaves.
    offsets = read_offset(records["transistors/offset"][1])
    for speed in RANGES:
        low, high = offsets[speed]
        params[f"vos_{speed}"], params[f"vres_{speed}"] = model_fit.chop_offsets(low, high)
        report[f"transistors_offset_{speed}_low_mv"] = low * 1e3
        report[f"transistors_offset_{speed}_high_mv"] = high * 1e3

    # supply current with no slice on, from the lowest and highest range
    # currents; a range's tail is a quarter of what its slices add to it
    supplies = [toggle[f"iq_{speed}"] for speed in RANGES]
    low, high = min(supplies), max(supplies)
    unsliced = low - (high - low) / 7

    targets = {}
    for speed in RANGES:
        record = read_open_loop(records[f"transistors/open_loop_{speed}"][0])
        small, error_db = model_fit.fit_small_signal(record["frequency"], record["gain"],
                                                     record["impedance"], record["y_ext"], cc)
        en, fcorner = model_fit.fit_noise(record["noise_f"], record["noise"])
        for name, value in small.items():
            params[f"{name}_{speed}"] = value
        params[f"cc_{speed}"] = cc
        for name, value in record["cin"].items():
            params[f"{name}_{speed}"] = value
        params[f"en_{speed}"] = en
        params[f"fcorner_{speed}"] = fcorner
        params[f"iq_{speed}"] = toggle[f"iq_{speed}"]
        params[f"x0_{speed}"] = X_REST
        params[f"xhigh_{speed}"] = vdd - X_HIGH_BELOW_VDD
        report[f"ac_fit_error_{speed}_db"] = error_db
        report[f"gain_{speed}_db"] = 20 * math.log10(abs(record["gain"][0]))
        report[f"unity_{speed}_mhz"] = model_fit.unity_frequency(record["frequency"], record["gain"]) / 1e6

        # large-signal starting point: source from the rising slope into
        # the load and Cc, first stage from the supply current
        targets[speed] = read_edge(records[f"transistors/step_{speed}"][0], speed)
        load = record["y_ext"][0].imag / (2 * math.pi * record["frequency"][0])
        load = max(load, 1e-12)
        params[f"isrc_{speed}"] = targets[speed]["slope"] * (load + cc)
        params[f"i1_{speed}"] = TAIL_SHARE * (toggle[f"iq_{speed}"] - unsliced)
        params[f"xlow_{speed}"] = 0.1
        _set_knee(params, speed, knee)

    steps = {speed: read_step(records[f"transistors/step_{speed}"][0], speed) for speed in RANGES}
    return params, targets, steps, charge, excursions, report


def _set_knee(params, speed, knee):
    # from the nominal knee every time, because driver_knee narrows it
    # while the source current is still low
    vt, vk = model_fit.driver_knee(params[f"gm2_{speed}"], params[f"isrc_{speed}"],
                                   params[f"x0_{speed}"], knee)
    driver = model_fit.inversion_coefficient(params[f"gm2_{speed}"] / params[f"isrc_{speed}"], knee)
    params[f"icz_{speed}"] = driver * RZ_DENSITY * SLICES[speed]
    params[f"vt_{speed}"] = vt
    params[f"vk_{speed}"] = vk


def calibrate(bench, params, targets, knee):
    """Source current and X's lower clamp against the transistors' rising
    slope and peak, by model runs."""
    history = {speed: [] for speed in RANGES}
    for round_ in range(CALIBRATION_ROUNDS):
        amp = model_text(params)
        records = bench.run_all(step_jobs("model", amp, suffix=f"_{round_}"))
        for speed in RANGES:
            got = read_edge(records[f"model/step_{speed}_{round_}"][0], speed)
            want = targets[speed]
            history[speed].append((params[f"xlow_{speed}"], got["peak"], params[f"isrc_{speed}"]))
            params[f"isrc_{speed}"] *= want["slope"] / got["slope"]

            points = model_fit.same_source(history[speed], params[f"isrc_{speed}"], SOURCE_SHARE)
            if points:
                params[f"xlow_{speed}"] = model_fit.next_clamp(points, want["peak"], XLOW_FLOOR,
                                                               params[f"x0_{speed}"] - 0.05)
            _set_knee(params, speed, knee)
    return params


def fit_charge(bench, params, record):
    """Switching charges and delays of the enable groups against the
    transistors' OUT and OUT1 in the gain-of-2 record, by model runs.

    Each edge's stretch is compared as the distance from its own final
    value, because the model's levels need not match the transistors' to
    the millivolt.
    """
    time, out, out1 = record
    stretches = [model_fit.stretch_grid(CHARGE[start], CHARGE[end]) for start, end in CHARGE_EDGES]
    targets = [model_fit.deviation_from_final(time, out, grid) for grid, _ in stretches]
    targets += [model_fit.deviation_from_final(time, out1, grid) for grid, _ in stretches]
    scales = [np.sqrt(weight) / 1e-3 for _, weight in stretches]
    scales += [OUT1_WEIGHT * scale for scale in scales]
    runs = iter(range(1000000))

    def with_point(point):
        fitted = dict(params)
        for name, value in zip(CHARGES, point[:len(CHARGES)]):
            fitted[name] = value * CHARGE_UNIT
        for name, value in zip(DELAYS, point[len(CHARGES):]):
            fitted[name] = math.exp(value)
        return fitted

    def edge_residuals(points):
        """Residual of each edge, OUT then OUT1, for each point."""
        names = [f"model/charge/run_{next(runs)}" for _ in points]
        jobs = [charge_job(name, model_text(with_point(point))) for name, point in zip(names, points)]
        records = bench.run_all(jobs)
        residuals = []
        for name in names:
            model_time, model_out, model_x = read_charge(records[name][0])
            deviations = [model_fit.deviation_from_final(model_time, model_out, grid) for grid, _ in stretches]
            deviations += [model_fit.deviation_from_final(model_time, model_x, grid) for grid, _ in stretches]
            parts = [(deviation - target) * scale for deviation, target, scale in zip(deviations, targets, scales)]
            edges = len(CHARGE_EDGES)
            peaks = [PEAK_WEIGHT / 1e-3 * np.array([np.max(deviation) - np.max(target),
                                                   np.min(deviation) - np.min(target)])
                     for deviation, target in zip(deviations[:edges], targets[:edges])]
            residuals.append([np.concatenate(parts[k::edges] + [peaks[k]]) for k in range(edges)])
        return residuals

    def evaluate(points):
        return [np.concatenate(parts) for parts in edge_residuals(points)]

    # Starting point: the charges by linear least squares at each delay of
    # a grid, each edge of one group on its own, and the delay of the best.
    # The edges lie far enough apart that one run serves all of them.
    count = len(CHARGES)
    trial = CHARGE_STEP * 10
    points = [[0.0] * count + [math.log(DELAY_START)] * len(DELAYS)]
    for delay in DELAY_GRID:
        for prefix in CHARGE_NODES:
            points.append([trial if name.startswith(prefix) else 0.0 for name in CHARGES]
                          + [math.log(delay)] * len(DELAYS))
    base, *shifted = edge_residuals(points)
    start = {}
    for k, (group, direction) in enumerate(CHARGE_TERMS):
        best = None
        for index, delay in enumerate(DELAY_GRID):
            columns = np.column_stack([(shifted[len(CHARGE_NODES) * index + j][k] - base[k]) / trial
                                       for j in range(len(CHARGE_NODES))])
            charges, cost = model_fit.linear_fit(base[k], columns)
            if best is None or cost < best[0]:
                best = (cost, charges, delay)
        _, charges, delay = best
        for prefix, value in zip(CHARGE_NODES, charges):
            start[f"{prefix}{group}_{direction}"] = float(np.clip(value, -CHARGE_LIMIT, CHARGE_LIMIT))
        start[f"tq_{group}_{direction}"] = math.log(delay)
    start = [start[name] for name in CHARGES + DELAYS]

    step = [CHARGE_STEP] * count + [DELAY_STEP] * len(DELAYS)
    lower = [-CHARGE_LIMIT] * count + [math.log(DELAY_RANGE[0])] * len(DELAYS)
    upper = [CHARGE_LIMIT] * count + [math.log(DELAY_RANGE[1])] * len(DELAYS)
    point, cost = model_fit.fit_by_runs(evaluate, start, step, lower, upper, CHARGE_ROUNDS)
    total = float(sum(np.sum(part ** 2) for part in base))
    return with_point(point), model_fit.relative_residual(cost, total, CHARGE_RESIDUAL_LIMIT)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model_bench.py: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1

    try:
        bench = Bench(folder, header, netlist, jobs=int(os.environ.get("MODEL_JOBS", "2")))
        knee = KNEE_N * model_fit.thermal_voltage(temperature)
        params, targets, steps, charge, transistor_excursions, report = fit(bench, knee, vdd)
        params = calibrate(bench, params, targets, knee)
        params, report["charge_fit_residual"] = fit_charge(bench, params, charge)

        amp = model_text(params)
        (folder / "navy_amp_model.spice").write_text(
            "* navy_amp fitted by scripts/model_bench.py at corner "
            f"{os.environ.get('SIGNOFF_CORNER', '?')}\n" + amp + "\n")
        (folder / "navy_amp_params.json").write_text(json.dumps(params, indent=2, sort_keys=True))

        records = bench.run_all(step_jobs("model", amp) + [toggle_job("model", amp), offset_job("model", amp)])
        model_steps = {speed: read_step(records[f"model/step_{speed}"][0], speed) for speed in RANGES}
        model_toggle = read_toggle(records["model/toggle"][0])
        model_excursions = toggle_excursions(records["model/toggle"][0])
        errors, worst = toggle_errors(model_excursions, transistor_excursions)
        model_offsets = read_offset(records["model/offset"][1])
    except (BenchError, model_fit.FitError, measure.MeasureError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    figures = {}
    for speed in RANGES:
        model, transistors = model_steps[speed], steps[speed]
        figures[f"error_{speed}_pct"] = abs(model["settle_us"] - transistors["settle_us"]) / transistors["settle_us"] * 100
        figures[f"settle_{speed}_us"] = model["settle_us"]
        figures[f"transistors_settle_{speed}_us"] = transistors["settle_us"]
        figures[f"slope_{speed}_vus"] = model["slope_vus"]
        figures[f"transistors_slope_{speed}_vus"] = transistors["slope_vus"]
        figures[f"peak_{speed}_v"] = model["peak_v"]
        figures[f"transistors_peak_{speed}_v"] = transistors["peak_v"]
    figures["toggle_excursion_mv"] = model_toggle["excursion"] * 1e3
    figures["error_toggle_pct"] = worst
    for edge in ("up", "down"):
        figures[f"error_toggle_{edge}_pct"] = errors[edge]
        figures[f"excursion_{edge}_mv"] = model_excursions[edge] * 1e3
    for speed in RANGES:
        figures[f"offset_{speed}_low_mv"] = model_offsets[speed][0] * 1e3
        figures[f"offset_{speed}_high_mv"] = model_offsets[speed][1] * 1e3
    figures.update(report)
    for speed in RANGES:
        figures[f"gm1_{speed}_us"] = params[f"gm1_{speed}"] * 1e6
        figures[f"r1_{speed}_mohm"] = params[f"r1_{speed}"] * 1e-6
        figures[f"gm2_{speed}_us"] = params[f"gm2_{speed}"] * 1e6
        figures[f"ro_{speed}_mohm"] = params[f"ro_{speed}"] * 1e-6
        figures[f"c1_{speed}_ff"] = params[f"c1_{speed}"] * 1e15
        figures[f"tau1_{speed}_ns"] = params[f"tau1_{speed}"] * 1e9
        figures[f"tmir_{speed}_ns"] = params[f"tmir_{speed}"] * 1e9
        figures[f"co_{speed}_ff"] = params[f"co_{speed}"] * 1e15
        figures[f"rz_{speed}_kohm"] = params[f"rz_{speed}"] * 1e-3
        figures[f"i1_{speed}_ua"] = params[f"i1_{speed}"] * 1e6
        figures[f"isrc_{speed}_ua"] = params[f"isrc_{speed}"] * 1e6
        figures[f"xlow_{speed}_v"] = params[f"xlow_{speed}"]
        figures[f"icz_{speed}"] = params[f"icz_{speed}"]
        figures[f"cin_{speed}_ff"] = params[f"cin_{speed}"] * 1e15
        figures[f"cdiff_{speed}_ff"] = params[f"cdiff_{speed}"] * 1e15
        figures[f"clag_{speed}_ff"] = params[f"clag_{speed}"] * 1e15
        figures[f"tlag_{speed}_ns"] = params[f"tlag_{speed}"] * 1e9
        figures[f"en_{speed}_nv"] = params[f"en_{speed}"] * 1e9
        figures[f"fcorner_{speed}_hz"] = params[f"fcorner_{speed}"]
        figures[f"iq_{speed}_ua"] = params[f"iq_{speed}"] * 1e6
        figures[f"vos_{speed}_uv"] = params[f"vos_{speed}"] * 1e6
        figures[f"vres_{speed}_uv"] = params[f"vres_{speed}"] * 1e6
    for name in CHARGES:
        figures[f"{name}_fc"] = params[name] / CHARGE_UNIT
    for name in DELAYS:
        figures[f"{name}_ns"] = params[name] * 1e9
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model_bench.py: {name} is not finite", file=sys.stderr)
            return 1
    (folder / "navy_amp_figures.json").write_text(json.dumps(figures, indent=2))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
