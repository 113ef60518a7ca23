#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_fit.py    parameters of navy_amp.va from transistor records
# ----------------------------------------------------------------------------
"""Fits of the Verilog-A amplifier model, one range at a time.

The small-signal part of the model is two nodes. X collects the first-stage
current, delayed by the folding nodes, half of it through the mirror, and
OUT the driver's::

    0 = gm1 vd M / (1 + s tau1) + vx (1/r1 + s c1) + (vx - vo) Ycc
    0 = gm2 vx + vo (1/ro + s co + Yext) + (vo - vx) Ycc - i_in
    Ycc = s cc / (1 + s rz cc)
    M = (1 + 1 / (1 + s tmir)) / 2

Every mirror unit keeps its gate on MIRD in every range, so the mirror
pole falls with the slice count and reaches the slow range's crossover.

Yext is the load that the open-loop record measured at OUT (string, sampler
and wiring). The gain A = vo / vd and the output impedance Z = vo / i_in of
this pair are fitted together to the transistors' records, with cc taken
from the drawn Miller capacitor.
"""

import math

import numpy as np


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Small-signal model
# ----------------------------------------------------------------------------

SMALL_SIGNAL = ("gm1", "r1", "c1", "gm2", "ro", "co", "rz", "tau1", "tmir")

# The terminals see c1 and gm2 almost only through (1 + c1/cc)/gm2, so c1
# and co are held near the drawn core's gate and drain loads by a prior.
C1_TYPICAL = 80e-15
CO_TYPICAL = 30e-15
PRIOR = {"c1": 0.5, "co": 0.5}
PRIOR_WEAK = 1e-3
RZ_STARTS = (1.0, 3.0, 8.0, 20.0)

# mirror pole as a share of the unity-gain frequency
MIRROR_STARTS = (0.3, 3.0)


def two_stage(frequency, params, cc, y_ext):
    """Gain vo/vd and output impedance vo/i_in of the model at each frequency."""
    s = 2j * math.pi * np.asarray(frequency)
    y_cc = s * cc / (1 + s * params["rz"] * cc)
    y_x = 1 / params["r1"] + s * params["c1"] + y_cc
    y_o = 1 / params["ro"] + s * params["co"] + y_ext + y_cc

    # [y_x, -y_cc; gm2 - y_cc, y_o] [vx; vo] = [-gm1 vd; i_in]
    det = y_x * y_o + y_cc * (params["gm2"] - y_cc)
    mirror = (1 + 1 / (1 + s * params["tmir"])) / 2
    gm1 = params["gm1"] * mirror / (1 + s * params["tau1"])
    gain = gm1 * (params["gm2"] - y_cc) / det
    impedance = y_x / det
    return gain, impedance


def _wrap(phase):
    return (phase + math.pi) % (2 * math.pi) - math.pi


def _residual(log_p, frequency, gain, impedance, cc, y_ext, log_p0, prior):
    params = dict(zip(SMALL_SIGNAL, np.exp(log_p)))
    model_gain, model_impedance = two_stage(frequency, params, cc, y_ext)
    ratio_gain = np.log(model_gain / gain)
    ratio_impedance = np.log(model_impedance / impedance)
    return np.concatenate([ratio_gain.real, _wrap(ratio_gain.imag),
                           ratio_impedance.real, _wrap(ratio_impedance.imag),
                           prior * (log_p - log_p0)])


def _levenberg_marquardt(start, args, iterations):
    log_p0 = np.log([start[name] for name in SMALL_SIGNAL])
    prior = np.array([PRIOR.get(name, PRIOR_WEAK) for name in SMALL_SIGNAL])
    args = args + (log_p0, prior)
    log_p = log_p0.copy()
    residual = _residual(log_p, *args)
    cost = float(residual @ residual)
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((len(residual), len(log_p)))
        for k in range(len(log_p)):
            step = np.zeros_like(log_p)
            step[k] = 1e-6
            jacobian[:, k] = (_residual(log_p + step, *args) - residual) / 1e-6
        normal = jacobian.T @ jacobian
        rhs = jacobian.T @ residual
        delta = np.zeros_like(log_p)
        improved = False
        while damping < 1e8:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -rhs)
            trial = _residual(log_p + delta, *args)
            trial_cost = float(trial @ trial)
            if np.isfinite(trial_cost) and trial_cost < cost:
                log_p, residual, cost = log_p + delta, trial, trial_cost
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or np.max(np.abs(delta)) < 1e-6:
            break
    return log_p, cost


def fit_small_signal(frequency, gain, impedance, y_ext, cc, span=2.0, iterations=60):
    """Levenberg-Marquardt on log parameters from a few starting points of rz
    and of the mirror pole.

    The fit runs up to span times the unity-gain frequency, which holds the
    loop crossover (near a quarter of it) and the phase that the folding
    nodes add there. Returns the parameters and the rms gain error in dB
    over that band.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    impedance = np.asarray(impedance, dtype=complex)
    y_ext = np.asarray(y_ext, dtype=complex)
    if not (len(frequency) == len(gain) == len(impedance) == len(y_ext)):
        raise FitError("records of different lengths")
    if not cc > 0:
        raise FitError("Miller capacitance must be positive")
    if abs(gain[0]) < 10:
        raise FitError(f"open-loop gain at {frequency[0]:g} Hz is {abs(gain[0]):.3g}, no amplifier")
    unity = _crossing(frequency, np.abs(gain), 1.0)
    kept = frequency <= span * unity
    f, a, z, y = frequency[kept], gain[kept], impedance[kept], y_ext[kept]
    if len(f) < 10:
        raise FitError("fewer than 10 frequency points to fit")

    # Starting point from the record's features. Between the two poles the
    # output impedance is flat at (1 + c1/cc)/gm2, because Cc closes the
    # driver around itself.
    gm1 = 2 * math.pi * unity * cc
    r_out = abs(1 / (1 / z[0] - y[0]))
    r_total = 1 / (1 / r_out + y[0].real)
    middle = (f > unity / 3e3) & (f < unity / 3)
    if not middle.any():
        raise FitError("no frequency points between the poles")
    flat = np.argmin(np.abs(np.angle(z[middle])))
    gm2 = (1 + C1_TYPICAL / cc) / abs(z[middle][flat])
    r1 = abs(a[0]) / (gm1 * gm2 * r_total)

    best = None
    for rz_gm2 in RZ_STARTS:
        for share in MIRROR_STARTS:
            start = {"gm1": gm1, "r1": r1, "c1": C1_TYPICAL, "gm2": gm2,
                     "ro": r_out, "co": CO_TYPICAL, "rz": rz_gm2 / gm2,
                     "tau1": 1 / (2 * math.pi * 4 * unity),
                     "tmir": 1 / (2 * math.pi * share * unity)}
            log_p, cost = _levenberg_marquardt(start, (f, a, z, cc, y), iterations)
            if best is None or cost < best[1]:
                best = (log_p, cost)

    params = dict(zip(SMALL_SIGNAL, np.exp(best[0])))
    model_gain, _ = two_stage(f, params, cc, y)
    error_db = 20 * np.log10(np.abs(model_gain / a))
    return params, float(np.sqrt(np.mean(error_db ** 2)))


def _crossing(frequency, magnitude, level):
    above = magnitude > level
    if above.all() or not above[0]:
        raise FitError(f"magnitude does not fall through {level:g} in the record")
    i = int(np.argmin(above)) - 1
    f1, f2 = math.log(frequency[i]), math.log(frequency[i + 1])
    m1, m2 = math.log(magnitude[i]), math.log(magnitude[i + 1])
    return math.exp(f1 + (math.log(level) - m1) * (f2 - f1) / (m2 - m1))


def unity_frequency(frequency, gain):
    """Frequency where |gain| first falls through 1."""
    return _crossing(np.asarray(frequency), np.abs(np.asarray(gain)), 1.0)


# ----------------------------------------------------------------------------
# Input capacitance and noise
# ----------------------------------------------------------------------------

def input_capacitance(frequency, v_inn, v_inp, current, lo=1e3, hi=3e6):
    """Capacitances at INN fitted to the closed-loop current into it over lo
    to hi::

        i = s c_in v_inn + s (c_diff + c_lag s t_lag / (1 + s t_lag)) (v_inn - v_inp)

    c_in runs to ground and the rest between the inputs. c_lag is the change
    of the capacitance between the inputs above 1 / (2 pi t_lag). It is
    positive where TAIL follows the inputs' common mode only below its
    corner, and negative where the pair's gates sit behind the chopper's
    switches. In closed loop v_inn - v_inp grows with frequency as the loop
    gain falls, so the terms part above the audio band. t_lag is searched
    on a grid; the capacitances follow from least squares bounded by
    c_diff >= 0 and c_diff + c_lag >= 0, so that the model stays passive.
    """
    frequency = np.asarray(frequency)
    band = (frequency >= lo) & (frequency <= hi)
    if np.count_nonzero(band) < 6:
        raise FitError(f"fewer than 6 points between {lo:g} and {hi:g} Hz")
    s = 2j * math.pi * frequency[band]
    v_inn = np.asarray(v_inn)[band]
    v_inp = np.asarray(v_inp)[band]
    current = np.asarray(current)[band]
    if np.any(v_inn == 0) or np.any(current == 0):
        raise FitError("input voltage or current is zero in the band")

    # each point's relative error weighs the same
    scale = 1 / np.abs(current)
    target = np.concatenate([(current * scale).real, (current * scale).imag])
    best = None
    for t_lag in np.logspace(-8, -5, 61):
        lag = s * t_lag / (1 + s * t_lag)
        columns = np.column_stack([s * v_inn, s * (v_inn - v_inp), s * lag * (v_inn - v_inp)])
        columns = columns * scale[:, None]
        rows = np.vstack([columns.real, columns.imag])
        solution, cost = bounded_capacitances(rows, target)
        if best is None or cost < best[0]:
            best = (cost, solution, t_lag)
    _, (c_in, c_diff, c_lag), t_lag = best
    if c_in <= 0:
        raise FitError("input admittance is not capacitive")
    return {"cin": float(c_in), "cdiff": float(c_diff), "clag": float(c_lag), "tlag": float(t_lag)}


def bounded_capacitances(rows, target):
    """Least squares of rows (c_in, c_diff, c_lag) = target under
    c_diff >= 0 and c_diff + c_lag >= 0.

    Each face of the bounds is solved as a plain least-squares problem and
    the best solution that keeps the bounds is taken, so that a bound that
    holds refits the other terms instead of clipping one.
    """
    rows = np.asarray(rows, float)
    target = np.asarray(target, float)
    if rows.ndim != 2 or rows.shape != (len(target), 3):
        raise FitError("rows do not match the target")

    # each face as a map from its free terms to (c_in, c_diff, c_lag)
    faces = (np.eye(3),
             np.array([[1.0, 0.0], [0.0, 1.0], [0.0, 0.0]]),
             np.array([[1.0, 0.0], [0.0, 1.0], [0.0, -1.0]]),
             np.array([[1.0, 0.0], [0.0, 0.0], [0.0, 0.0]]))
    best = None
    for face in faces:
        free, *_ = np.linalg.lstsq(rows @ face, target, rcond=None)
        solution = face @ free
        c_diff, c_lag = solution[1], solution[2]
        tolerance = 1e-9 * max(np.max(np.abs(solution)), 1e-30)
        if c_diff < -tolerance or c_diff + c_lag < -tolerance:
            continue
        cost = float(np.sum((rows @ solution - target) ** 2))
        if best is None or cost < best[1]:
            best = (solution, cost)
    return best


def fit_noise(frequency, density, lo=1.0, hi=1e5):
    """White density and 1/f corner of density^2 = en^2 (1 + fc / f)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (frequency >= lo) & (frequency <= hi)
    if np.count_nonzero(band) < 5:
        raise FitError(f"fewer than 5 noise points between {lo:g} and {hi:g} Hz")
    f, power = frequency[band], density[band] ** 2
    if np.any(power <= 0):
        raise FitError("noise density is not positive")

    # relative error of each point weighs the same
    rows = np.column_stack([1 / power, 1 / (f * power)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones(len(f)), rcond=None)
    if white <= 0:
        raise FitError("fitted white noise is not positive")
    return math.sqrt(white), max(flicker / white, 0.0)


# ----------------------------------------------------------------------------
# Input offset
# ----------------------------------------------------------------------------

def chop_offsets(low, high):
    """Chopped and unchopped parts of the input offset from its values with
    CHOP low and high::

        low  = unchopped + chopped
        high = unchopped - chopped
    """
    for value in (low, high):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"offset {value!r} is not a finite number")
    return (low - high) / 2, (low + high) / 2


# ----------------------------------------------------------------------------
# Large-signal step and range toggle
# ----------------------------------------------------------------------------

def rising_edge(time, value, t_start, t_stop, low=0.35, high=0.85):
    """Slope (V/s) between 20 % and 80 % of a rising step from low to high
    after t_start, and the peak up to t_stop."""
    time = np.asarray(time)
    value = np.asarray(value)
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    window = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(window) < 2:
        raise FitError(f"fewer than 2 points between {t_start:g} and {t_stop:g} s")
    t_lo = first_crossing(time[window], value[window], lower, rising=True)
    t_hi = first_crossing(time[window], value[window], upper, rising=True)
    return (upper - lower) / (t_hi - t_lo), float(np.max(value[window]))


def first_crossing(time, value, level, rising):
    """First time the signal passes level in the given direction."""
    time = np.asarray(time)
    value = np.asarray(value)
    passed = value >= level if rising else value <= level
    if not passed.any():
        edge = "rise through" if rising else "fall through"
        raise FitError(f"signal does not {edge} {level:g} V")
    i = int(np.argmax(passed))
    if i == 0:
        raise FitError(f"signal already past {level:g} V at the start")
    fraction = (level - value[i - 1]) / (value[i] - value[i - 1])
    return time[i - 1] + fraction * (time[i] - time[i - 1])


def step_means(time, value):
    """Mid-point times and mean values of the steps between samples."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    return 0.5 * (time[1:] + time[:-1]), 0.5 * (value[1:] + value[:-1])


def recovery_time(time, current, t_edge, t_end, share=math.exp(-1)):
    """Time from t_edge until |current| stays within share of its change
    from the final value (one time constant for a first-order recovery)."""
    # The trapezoidal rule leaves an undamped point-to-point ringing on the
    # current of a capacitor across the supply. The mean of each step is
    # its exact charge over its length, and free of that ringing.
    time, current = step_means(time, np.abs(np.asarray(current)))
    span = t_end - t_edge
    before = (time < t_edge) & (time >= t_edge - 0.05 * span)
    after = (time > t_end - 0.05 * span) & (time <= t_end)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise FitError("too few points before the edge or at the end")
    start, final = np.mean(current[before]), np.mean(current[after])
    change = abs(final - start)
    if change < 0.1 * max(start, final):
        raise FitError("supply current hardly changes at the toggle")
    window = (time >= t_edge) & (time <= t_end)
    t, deviation = time[window], np.abs(current[window] - final)
    outside = np.nonzero(deviation > share * change)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        raise FitError("supply current has not recovered by the end of the window")
    fraction = (deviation[last] - share * change) / (deviation[last] - deviation[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last]) - t_edge


def largest_excursion(time, value, rest, t_start, t_stop):
    """Largest distance of the signal from its rest level between t_start
    and t_stop."""
    time = np.asarray(time)
    window = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(window) < 2:
        raise FitError(f"fewer than 2 points between {t_start:g} and {t_stop:g} s")
    return float(np.max(np.abs(np.asarray(value)[window] - rest)))


def mean_between(time, value, t_start, t_stop):
    time = np.asarray(time)
    window = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(window) < 2:
        raise FitError(f"fewer than 2 points between {t_start:g} and {t_stop:g} s")
    return float(np.mean(np.asarray(value)[window]))


def same_source(points, isrc, share=0.03):
    """(knob, peak) of the (knob, peak, isrc) points taken within share of
    the present source current; the peak moves with the source too, so an
    older point at another current would mislead the search."""
    if not isrc > 0:
        raise FitError("source current must be positive")
    return [(knob, peak) for knob, peak, current in points if abs(current - isrc) <= share * isrc]


def next_clamp(points, target, low, high, step=0.1):
    """Next lower clamp of X from the (clamp, peak) points of earlier runs.

    The peak rises as the clamp falls. Once the points bracket the target,
    the secant between the bracket's ends is taken, kept off its ends;
    until then the clamp moves by step towards the target. The result lies
    between low and high.
    """
    if not points:
        raise FitError("no calibration points")
    over = [(clamp, peak) for clamp, peak in points if peak > target]
    under = [(clamp, peak) for clamp, peak in points if peak <= target]
    if over and under:
        x_a, p_a = max(over)
        x_b, p_b = min(under)
        if x_a < x_b and p_a != p_b:
            clamp = x_a + (target - p_a) * (x_b - x_a) / (p_b - p_a)
            margin = 0.1 * (x_b - x_a)
            clamp = min(max(clamp, x_a + margin), x_b - margin)
        else:
            clamp = 0.5 * (points[-1][0] + points[-2][0]) if len(points) > 1 else points[-1][0]
    elif over:
        clamp = max(point[0] for point in points) + step
    else:
        clamp = min(point[0] for point in points) - step
    return float(min(max(clamp, low), high))


# ----------------------------------------------------------------------------
# Switching charge
# ----------------------------------------------------------------------------

def stretch_grid(t_edge, t_end, fine=1e-6, fine_points=500, coarse_points=200):
    """Times after an edge, dense over its first microsecond, and the share
    of the stretch that each stands for."""
    if not t_end > t_edge:
        raise FitError(f"stretch from {t_edge:g} s to {t_end:g} s is empty")
    split = min(t_edge + fine, t_end)
    grid = np.linspace(t_edge, split, fine_points)
    if t_end > split:
        grid = np.concatenate([grid, np.linspace(split, t_end, coarse_points + 1)[1:]])
    weight = np.gradient(grid) / (t_end - t_edge)
    return grid, weight


def final_value(time, value, t_edge, t_end, tail=0.05):
    """Mean of the signal over the last share tail of the stretch."""
    return mean_between(time, value, t_end - tail * (t_end - t_edge), t_end)


def deviation_from_final(time, value, grid, tail=0.05):
    """Signal at the grid's times less its final value."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if len(time) != len(value) or len(time) < 2:
        raise FitError("record is empty or its columns differ in length")
    if not np.all(np.isfinite(value)):
        raise FitError("record holds a value that is not finite")
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise FitError(f"record from {time[0]:g} s to {time[-1]:g} s does not cover "
                       f"{grid[0]:g} s to {grid[-1]:g} s")
    final = final_value(time, value, grid[0], grid[-1], tail)
    return np.interp(grid, time, value) - final


def excursion(time, value, t_edge, t_end, tail=0.05):
    """Largest distance of the signal from its final value between t_edge
    and t_end."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    window = (time >= t_edge) & (time <= t_end)
    if np.count_nonzero(window) < 2:
        raise FitError(f"fewer than 2 points between {t_edge:g} and {t_end:g} s")
    if not np.all(np.isfinite(value[window])):
        raise FitError("record holds a value that is not finite")
    final = final_value(time, value, t_edge, t_end, tail)
    return float(np.max(np.abs(value[window] - final)))


def excursion_error(model, transistors, floor=20e-3):
    """Model's excursion less the transistors', over the larger of the
    transistors' excursion and floor, in percent."""
    for value in (model, transistors):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise FitError(f"excursion {value!r} is not a finite distance")
    return abs(model - transistors) / max(transistors, floor) * 100


def linear_fit(residual, columns):
    """Coefficients c that minimise |residual + columns c|, and that least
    sum of squares."""
    residual = np.asarray(residual, float)
    columns = np.asarray(columns, float)
    if columns.ndim != 2 or columns.shape[0] != len(residual):
        raise FitError("columns do not match the residual")
    if not (np.all(np.isfinite(residual)) and np.all(np.isfinite(columns))):
        raise FitError("residual or columns not finite")
    coefficients, *_ = np.linalg.lstsq(columns, -residual, rcond=None)
    left = residual + columns @ coefficients
    return coefficients, float(left @ left)


def fit_by_runs(evaluate, start, step, lower, upper, iterations=8):
    """Levenberg-Marquardt on parameters whose residual comes from
    simulation runs.

    evaluate takes a list of parameter vectors and returns a residual vector
    for each, so that the runs of one Jacobian go out together. The
    Jacobian is a forward difference of step. Parameters stay between lower
    and upper. Returns the best vector and its cost.
    """
    start = np.asarray(start, float)
    step = np.asarray(step, float)
    lower = np.asarray(lower, float)
    upper = np.asarray(upper, float)
    if not (start.shape == step.shape == lower.shape == upper.shape):
        raise FitError("start, step and bounds differ in length")
    if np.any(step == 0) or np.any(start < lower) or np.any(start > upper):
        raise FitError("zero step, or start outside its bounds")

    def checked(residuals, count):
        if len(residuals) != count:
            raise FitError(f"{len(residuals)} residuals for {count} runs")
        for residual in residuals:
            if not np.all(np.isfinite(residual)):
                raise FitError("a run gave a residual that is not finite")
        return residuals

    point = start.copy()
    residual = checked(evaluate([point]), 1)[0]
    cost = float(residual @ residual)
    damping = 1e-2
    for _ in range(iterations):
        # point and one forward step a parameter
        shifted = [point + step * np.eye(len(point))[k] for k in range(len(point))]
        columns = checked(evaluate(shifted), len(point))
        jacobian = np.column_stack([(column - residual) / step[k] for k, column in enumerate(columns)])
        if not np.any(jacobian):
            raise FitError("no parameter moves the residual; the runs ignore them")
        normal = jacobian.T @ jacobian
        rhs = jacobian.T @ residual

        # a few dampings tried in one batch, the best kept
        dampings = [damping * factor for factor in (0.1, 1.0, 10.0, 100.0)]
        trials = []
        for value in dampings:
            scale = np.diag(normal) + 1e-9 * max(np.max(np.diag(normal)), 1e-30)
            delta = np.linalg.solve(normal + value * np.diag(scale), -rhs)
            trials.append(np.clip(point + delta, lower, upper))
        results = checked(evaluate(trials), len(trials))
        costs = [float(result @ result) for result in results]
        best = int(np.argmin(costs))
        if costs[best] >= cost:
            damping *= 100
            continue
        point, residual, cost = trials[best], results[best], costs[best]
        damping = max(dampings[best], 1e-6)
    return point, cost


def relative_residual(cost, reference, limit):
    """Root of a fitted cost over the cost it started from; a fit that
    leaves limit or more of it has not found the effect it fits."""
    for value in (cost, reference, limit):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"cost {value!r} is not a finite number")
    if not reference > 0 or cost < 0:
        raise FitError(f"costs {cost!r} and {reference!r} cannot be compared")
    ratio = math.sqrt(cost / reference)
    if ratio >= limit:
        raise FitError(f"fit left {ratio:.3g} of its starting residual (limit {limit:g})")
    return ratio


# ----------------------------------------------------------------------------
# Driver knee
# ----------------------------------------------------------------------------

def softplus(u):
    return max(u, 0.0) + math.log1p(math.exp(-abs(u)))


def sigmoid(u):
    return 1 / (1 + math.exp(-u)) if u >= 0 else math.exp(u) / (1 + math.exp(u))


def thermal_voltage(celsius):
    """kT/q in volts at a temperature in degrees Celsius."""
    if isinstance(celsius, bool) or not isinstance(celsius, (int, float)) or not math.isfinite(celsius):
        raise FitError(f"temperature {celsius!r} is not a finite number")
    if celsius <= -273.15:
        raise FitError(f"temperature {celsius:g} C is below absolute zero")
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


def inversion_coefficient(gm_over_id, slope, floor=0.01):
    """EKV inversion coefficient of a saturated MOS from its gm/Id and its
    slope n kT/q::

        gm/Id = 2 / (n kT/q (1 + sqrt(1 + 4 IC)))

    gm/Id at or above the weak-inversion limit 1/(n kT/q) gives floor.
    """
    for value in (gm_over_id, slope):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FitError(f"gm/Id and slope must be positive numbers, not {value!r}")
    share = gm_over_id * slope
    if share >= 1:
        return floor
    return max(((2 / share - 1) ** 2 - 1) / 4, floor)


def driver_knee(gm2, isrc, x0, vk):
    """Knee vt of idrv = isrc softplus((vx - vt)/vk) / softplus((x0 - vt)/vk)
    that gives the slope gm2 at vx = x0.

    The slope there is isrc sigmoid(u) / (vk softplus(u)) with u = (x0 - vt)/vk,
    which falls from 1/vk (u far below zero) towards zero, so gm2/isrc must
    stay below 1/vk; vk is narrowed to 0.8 isrc/gm2 where it does not.
    """
    if gm2 <= 0 or isrc <= 0 or vk <= 0:
        raise FitError("driver parameters must be positive")
    vk = min(vk, 0.8 * isrc / gm2)
    target = gm2 * vk / isrc
    low, high = -60.0, 60.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if sigmoid(middle) / softplus(middle) > target:
            low = middle
        else:
            high = middle
    u = 0.5 * (low + high)
    return x0 - u * vk, vk
