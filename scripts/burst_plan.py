# ----------------------------------------------------------------------------
# burst_plan.py    timing and stimulus of an ADC burst
# ----------------------------------------------------------------------------

import numpy as np

# ----------------------------------------------------------------------------
# Burst timing
# ----------------------------------------------------------------------------
# Times are kept in whole nanoseconds so that every hold ends exactly on the
# read raster of the deck's linearize.

REF        = 0.6
GAIN       = 4.0
LEVEL_LOW  = 0.5375
LEVEL_HIGH = 0.6625

NS             = 1e-9
HOLD_NS        = 2000
CLOCK_EDGE_NS  = 5
INPUT_EDGE_NS  = 10
INPUT_DELAY_NS = 1000
GRID_NS        = 1000
PERIOD_NS      = {"slow": 80000, "fast": 10000}

SAMPLES       = 1000
TOGGLE_SAMPLE = 500

# Records of each kind, with the range of their samples. The chopped record
# flips CHOP between conversions.
KINDS = {"fast": "fast", "slow": "slow", "toggle": None, "chop": "slow"}

# ngspice finds a PWL source's segment by a scan from its first point at
# every time step, so one record of 10^6 noise points would run for hours.
# Each record is run as chunks of about 10^4 points, each starting from its
# operating point 1 us after the last hold before it ends. The amplifier
# forgets within a few microseconds, far less than the 7 us or more that
# each chunk runs before its first hold. The chunk after a range change is
# longer, because it holds the whole recovery.
CHUNK              = {"slow": 6, "fast": 10}
CHUNK_AFTER_CHANGE = 30


class BurstError(Exception):
    pass


# ----------------------------------------------------------------------------
# Plan of a burst
# ----------------------------------------------------------------------------

class Plan:
    """Hold instants, ranges, CHOP states and input levels of one record."""

    def __init__(self, kind, count, rng):
        if kind not in KINDS:
            raise BurstError(f"unknown burst '{kind}'")
        if kind == "toggle" and count <= TOGGLE_SAMPLE:
            raise BurstError(f"a toggle burst needs more than {TOGGLE_SAMPLE} samples")
        if count < 3:
            raise BurstError("a burst needs at least 3 samples")
        if kind == "chop" and count % 2:
            raise BurstError("a chopped burst needs whole pairs of samples")
        if kind == "toggle":
            self.ranges = ["slow"] * TOGGLE_SAMPLE + ["fast"] * (count - TOGGLE_SAMPLE)
        else:
            self.ranges = [KINDS[kind]] * count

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

        # A chopped record holds one level for each pair, because the chip
        # averages the pair of a slowly moving input. CHOP is low for the
        # first sample of a pair and high for the second.
        if kind == "chop":
            self.levels = np.repeat(rng.uniform(LEVEL_LOW, LEVEL_HIGH, count // 2), 2)
            self.chop = np.arange(count, dtype=np.int64) % 2
        else:
            self.levels = rng.uniform(LEVEL_LOW, LEVEL_HIGH, count)
            self.chop = np.zeros(count, dtype=np.int64)

    @property
    def count(self):
        return len(self.levels)

    def segments(self):
        """(start_ns, stop_ns, range) of each stretch of one noise density."""
        if self.toggle_ns is None:
            return [(0, self.stop_ns, self.ranges[0])]
        return [(0, self.toggle_ns, "slow"), (self.toggle_ns, self.stop_ns, "fast")]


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


def expected(levels):
    return REF + GAIN * (np.asarray(levels) - REF)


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


def step_points(plan, values):
    """A value for each sample, moved INPUT_DELAY after each hold ends."""
    times, points = [0], [values[0]]
    for change, before, after in zip(plan.change_ns, values[:-1], values[1:]):
        times += [change, change + INPUT_EDGE_NS]
        points += [before, after]
    return np.array(times, dtype=np.int64), np.array(points, dtype=float)


def level_points(plan):
    """Sensor level of each sample."""
    return step_points(plan, plan.levels)


def chop_points(plan, vdd):
    """CHOP of each sample, flipped with the sensor level between conversions."""
    if not plan.chop.any():
        return np.array([0], dtype=np.int64), np.array([0.0])
    return step_points(plan, vdd * plan.chop)


def fast_points(plan, vdd):
    if plan.toggle_ns is None:
        level = vdd if plan.ranges[0] == "fast" else 0.0
        return np.array([0], dtype=np.int64), np.array([level])
    return (np.array([0, plan.toggle_ns, plan.toggle_ns + INPUT_EDGE_NS], dtype=np.int64),
            np.array([0.0, 0.0, vdd]))


def sources_of(plan, vdd):
    return {"level": level_points(plan), "fast": fast_points(plan, vdd), "chop": chop_points(plan, vdd),
            "clock": clock_points(plan, vdd)}


def window(points, start_ns, stop_ns):
    """PWL points between two instants, shifted to start at zero, with the
    values at both ends interpolated."""
    times, values = points
    inside = (times > start_ns) & (times < stop_ns)
    ends = np.interp([start_ns, stop_ns], times, values)
    shifted = np.concatenate(([start_ns], times[inside], [stop_ns])) - start_ns
    return shifted, np.concatenate(([ends[0]], values[inside], [ends[1]]))


def cut(sources, noise, start_ns, stop_ns):
    cut_sources = {name: window(points, start_ns, stop_ns) for name, points in sources.items()}
    return cut_sources, window(noise, start_ns, stop_ns)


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
    lines = [f"* stimulus.spice    generated by scripts/burst_plan.py, {label}, seed {seed}, not to be edited"]
    lines += pwl_source("Vsensor", "sensor_level", "0", sources["level"])
    lines += pwl_source("Vfast", "fastsrc", "0", sources["fast"])
    lines += pwl_source("Vchop", "chopsrc", "0", sources["chop"])
    lines += pwl_source("Vclk", "clksrc", "0", sources["clock"])
    clock_times, clock_values = sources["clock"]
    lines += pwl_source("Vclkb", "clkbsrc", "0", (clock_times, vdd - clock_values))
    return "\n".join(lines) + "\n"
