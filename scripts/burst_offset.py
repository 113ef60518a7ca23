# ----------------------------------------------------------------------------
# burst_offset.py    mismatch sample whose offset a chopped burst carries
# ----------------------------------------------------------------------------
"""A nominal die has almost no offset for CHOP to flip, so the chopped burst
runs the model with the slow-range offset of one mismatch sample of the
offset bench: the sample whose offset is largest in either CHOP state."""

import math
import re
from pathlib import Path

import model_fit
from burst_plan import BurstError

STATES = ("vos_low_mv", "vos_high_mv")


def read_sample(path):
    """(CHOP low, CHOP high) slow-range offset in volts from one sample's
    run.log of the offset bench."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BurstError(f"{path}: cannot read ({error.strerror})")
    values = []
    for name in STATES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BurstError(f"{path}: '{name}' printed {len(found)} times, once expected")
        try:
            value = float(found[0])
        except ValueError:
            raise BurstError(f"{path}: '{name}' is not a number: {found[0]}")
        if not math.isfinite(value):
            raise BurstError(f"{path}: '{name}' is not finite")
        values.append(value * 1e-3)
    return tuple(values)


def read_run(folder, corner):
    """{sample number: (low, high)} of every mismatch sample of an offset
    bench run at the corner. The samples must be numbered from 1 on with
    none missing."""
    folder = Path(folder)
    samples = {}
    for path in folder.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match:
            samples[int(match.group(1))] = read_sample(path / "run.log")
    if not samples:
        raise BurstError(f"{folder}: holds no mismatch sample at {corner}")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise BurstError(f"{folder}: samples {sorted(samples)} are not numbered 1 to {len(samples)}")
    return samples


def worst_sample(samples):
    """Number of the sample with the largest offset in either CHOP state;
    the lower number wins a tie."""
    if not samples:
        raise BurstError("no samples to choose from")
    return min(samples, key=lambda number: (-max(abs(value) for value in samples[number]), number))


def sample_offset(run, corner):
    """The chosen sample of an offset run folder (its --out), with both
    states and the parts that the model carries."""
    folder = Path(run) / "spec" / "offset"
    samples = read_run(folder, corner)
    number = worst_sample(samples)
    low, high = samples[number]
    try:
        chopped, unchopped = model_fit.chop_offsets(low, high)
    except model_fit.FitError as error:
        raise BurstError(str(error))
    return {"sample": number, "samples": len(samples), "corner": corner,
            "folder": str(folder / f"{corner}_sample_{number}"),
            "low_v": low, "high_v": high, "chopped_v": chopped, "unchopped_v": unchopped}


def carry(params, offset):
    """Fitted model parameters with the slow range's offset replaced by the
    sample's."""
    for name in ("vos_slow", "vres_slow"):
        if name not in params:
            raise BurstError(f"the fit carries no {name}, so the model bench must run again")
    return dict(params, vos_slow=offset["chopped_v"], vres_slow=offset["unchopped_v"])
