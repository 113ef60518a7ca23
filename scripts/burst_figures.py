# ----------------------------------------------------------------------------
# burst_figures.py    sample errors of a burst and its samples file
# ----------------------------------------------------------------------------

import csv
import math

import numpy as np

from burst_plan import GAIN, REF, BurstError, expected

# A sample after the toggle is lost while it differs from the fast-range
# reference by more than the specification's 0.5 mV settling band.
LOST_BOUND = 0.5e-3


# ----------------------------------------------------------------------------
# Sample errors
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
# Chopped samples and their pair averages
# ----------------------------------------------------------------------------

def spread(values):
    """Mean, standard deviation (n - 1) and the largest magnitude, with its
    index and sign."""
    worst = int(np.argmax(np.abs(values)))
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)),
            "worst": float(abs(values[worst])), "worst_signed": float(values[worst]), "worst_index": worst}


def chop_figures(levels, held, chop):
    """Input-referred errors, (HOLD - REF) / 4 - (INP - REF), in volts, of
    single samples and of the average of each pair (samples 2k and 2k + 1,
    one with CHOP low and one with CHOP high)."""
    levels = np.asarray(levels, dtype=float)
    held = np.asarray(held, dtype=float)
    chop = np.asarray(chop)
    if not levels.shape == held.shape == chop.shape or levels.ndim != 1:
        raise BurstError("levels, held values and CHOP states must be equal in number")
    if levels.size < 4 or levels.size % 2:
        raise BurstError("a chopped record needs at least 2 whole pairs of samples")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(held))):
        raise BurstError("a level or a held value is not finite")
    if not np.all((chop == 0) | (chop == 1)):
        raise BurstError("CHOP states must be 0 (low) or 1 (high)")
    if np.any(chop[0::2] == chop[1::2]):
        first = 2 * int(np.argmax(chop[0::2] == chop[1::2]))
        raise BurstError(f"samples {first} and {first + 1} are taken in one CHOP state")

    error = (held - expected(levels)) / GAIN
    pairs = 0.5 * (error[0::2] + error[1::2])
    single = spread(error)
    pair = spread(pairs)
    pair["worst_index"] *= 2
    return {"error": error, "pairs": pairs, "single": single, "pair": pair,
            "low_mean": float(np.mean(error[chop == 0])), "high_mean": float(np.mean(error[chop == 1]))}


def chop_block(figures, estimate):
    """Named figures of a chopped record, in mV at the input, beside the
    modelled noise estimate at HOLD referred to the input."""
    modelled, _ = estimate
    if not modelled > 0:
        raise BurstError("the modelled noise estimate is zero")
    named = {}
    for group in ("single", "pair"):
        numbers = figures[group]
        named[f"{group}_mean_mv"] = numbers["mean"] * 1e3
        named[f"{group}_sigma_mv"] = numbers["sigma"] * 1e3
        named[f"{group}_worst_mv"] = numbers["worst"] * 1e3
        named[f"{group}_worst_sample"] = numbers["worst_index"]
    named["chop_low_mean_mv"] = figures["low_mean"] * 1e3
    named["chop_high_mean_mv"] = figures["high_mean"] * 1e3
    named["noise_estimate_mv"] = modelled / GAIN * 1e3
    return named


# ----------------------------------------------------------------------------
# Samples lost after the toggle
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
# Samples file
# ----------------------------------------------------------------------------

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
    """One column of a samples CSV of the burst scripts."""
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
