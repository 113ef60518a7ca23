# ----------------------------------------------------------------------------
# test_measure.py    known-answer tests of the measurement script
# ----------------------------------------------------------------------------

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from wrdata import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "measure.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def cli(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(*args):
    code, stdout, stderr = cli(*args)
    assert code != 0
    assert stdout == ""
    assert len(stderr.strip().splitlines()) == 1
    return stderr


# ----------------------------------------------------------------------------
# settle
# ----------------------------------------------------------------------------

TAU = 1e-6
BAND = 0.5e-3


def step_record(tmp_path, shape, start=2e-6, stop=20e-6, points=20001, name="step.txt", extra=()):
    time = np.linspace(0, stop, points)
    after = np.clip(time - start, 0, None)
    value = shape(after)
    return write_wrdata(tmp_path / name, "time", time, [("v(out)", value), *extra])


def test_settle_rising_first_order(tmp_path):
    path = step_record(tmp_path, lambda t: 0.85 - 0.5 * np.exp(-t / TAU))
    code, stdout, _ = cli("settle", path, "--signal", "v(out)", "--start", 2e-6, "--band", BAND)
    assert code == 0
    assert figures(stdout)["settle_us"] == pytest.approx(TAU * math.log(1000) * 1e6, rel=1e-3)


def test_settle_falling_first_order(tmp_path):
    path = step_record(tmp_path, lambda t: 0.35 + 0.5 * np.exp(-t / TAU))
    result = measure.settle(path, "v(out)", 2e-6, BAND)
    assert result["settle_us"] == pytest.approx(TAU * math.log(1000) * 1e6, rel=1e-3)


def test_settle_ringing_counts_last_exit(tmp_path):
    omega = 2 * math.pi * 1.3e6
    shape = lambda t: 0.85 - 0.5 * np.exp(-t / TAU) * np.cos(omega * t)
    path = step_record(tmp_path, shape)
    dense = np.linspace(0, 18e-6, 1800001)
    outside = np.nonzero(np.abs(shape(dense) - 0.85) > BAND)[0]
    expected = dense[outside[-1]] * 1e6
    result = measure.settle(path, "v(out)", 2e-6, BAND)["settle_us"]
    assert result == pytest.approx(expected, abs=2e-3)
    assert result < TAU * math.log(1000) * 1e6 - 0.05


def test_settle_undershoot_from_above(tmp_path):
    # falls past the final value by 5 mV and creeps back up
    shape = lambda t: 0.35 + 0.5 * np.exp(-t / 0.1e-6) - 0.005 * (1 - np.exp(-t / 0.1e-6)) * np.exp(-t / TAU)
    path = step_record(tmp_path, shape)
    dense = np.linspace(0, 18e-6, 1800001)
    expected = dense[np.nonzero(np.abs(shape(dense) - 0.35) > BAND)[0][-1]] * 1e6
    assert measure.settle(path, "v(out)", 2e-6, BAND)["settle_us"] == pytest.approx(expected, abs=2e-3)


def test_settle_start_offset_is_subtracted(tmp_path):
    path = step_record(tmp_path, lambda t: 0.85 - 0.5 * np.exp(-t / TAU), start=5e-6)
    result = measure.settle(path, "v(out)", 5e-6, BAND)["settle_us"]
    assert result == pytest.approx(TAU * math.log(1000) * 1e6, rel=1e-3)


def test_settle_expect_withholds_dead_circuit(tmp_path):
    # a dead circuit sits at REF: the guard's figure is given, settling is not
    path = step_record(tmp_path, lambda t: 0.6 + 0 * t)
    args = ("settle", path, "--signal", "v(out)", "--start", 2e-6, "--band", BAND)
    code, stdout, stderr = cli(*args, "--expect", 0.85, "--expect-tol", 0.02)
    assert code == 0
    assert figures(stdout) == {"settle_final_error_mv": pytest.approx(250, rel=1e-6)}
    assert "withheld" in stderr
    code, stdout, _ = cli(*args)
    assert code == 0 and figures(stdout)["settle_us"] == 0


def test_settle_expect_accepts_live_circuit(tmp_path):
    path = step_record(tmp_path, lambda t: 0.85 - 0.5 * np.exp(-t / TAU))
    code, stdout, _ = cli("settle", path, "--signal", "v(out)", "--start", 2e-6, "--band", BAND,
                          "--expect", 0.84, "--expect-tol", 0.02, "--name", "up_us")
    assert code == 0
    assert list(figures(stdout)) == ["up_final_error_mv", "up_us"]
    assert figures(stdout)["up_final_error_mv"] == pytest.approx(10, rel=1e-3)


def test_settle_current_guard(tmp_path):
    time = np.linspace(0, 20e-6, 20001)
    supply = -2e-6 * np.ones_like(time)
    path = step_record(tmp_path, lambda t: 0.85 - 0.5 * np.exp(-t / TAU), extra=[("i(vdd)", supply)])
    args = ("settle", path, "--signal", "v(out)", "--start", 2e-6, "--band", BAND, "--current", "i(vdd)")
    code, stdout, _ = cli(*args, "--current-min", 1e-6)
    assert code == 0
    assert figures(stdout)["settle_supply_ua"] == pytest.approx(2.0)
    assert "settle_us" in figures(stdout)
    code, stdout, stderr = cli(*args, "--current-min", 3e-6)
    assert code == 0
    assert figures(stdout) == {"settle_supply_ua": pytest.approx(2.0)}
    assert "withheld" in stderr
    assert_fails(*args)


def test_settle_current_guard_averages_the_last_microsecond(tmp_path):
    # 10 uA ringing by 2 uA point to point, its last point low, and a dip to
    # 4 uA that ends 1.5 us before the end: only the mean of the last
    # microsecond is the settled current
    time = np.linspace(0, 20e-6, 20001)
    supply = 10e-6 + 2e-6 * np.where(np.arange(time.size) % 2, 1.0, -1.0)
    supply[(time > 15e-6) & (time < 18.5e-6)] = 4e-6
    path = step_record(tmp_path, lambda t: 0.85 - 0.5 * np.exp(-t / TAU), extra=[("i(vdd)", -supply)])
    args = ("settle", path, "--signal", "v(out)", "--start", 2e-6, "--band", BAND, "--current", "i(vdd)")
    code, stdout, _ = cli(*args, "--current-min", 9e-6)
    assert code == 0
    assert figures(stdout)["settle_supply_ua"] == pytest.approx(10.0, abs=0.01)
    assert "settle_us" in figures(stdout)

    # the dip moved into the last microsecond trips the guard
    supply[time > 19.5e-6] = 4e-6
    path = step_record(tmp_path, lambda t: 0.85 - 0.5 * np.exp(-t / TAU), extra=[("i(vdd)", -supply)])
    code, stdout, stderr = cli(*args, "--current-min", 9e-6)
    assert code == 0
    assert figures(stdout)["settle_supply_ua"] == pytest.approx(7.0, abs=0.05)
    assert "withheld" in stderr


def test_settle_current_guard_needs_a_whole_window(tmp_path):
    time = np.linspace(0, 0.9e-6, 901)
    path = write_wrdata(tmp_path / "short.txt", "time", time,
                        [("v(out)", 0.85 + 0 * time), ("i(vdd)", -2e-6 + 0 * time)])
    assert_fails("settle", path, "--signal", "v(out)", "--start", 0.1e-6, "--band", BAND,
                 "--current", "i(vdd)", "--current-min", 1e-6)


def test_settle_stop_separates_two_events(tmp_path):
    # up at 2 us with tau / 2, down at 12 us with tau / 3; the supply dies after 12 us
    time = np.linspace(0, 24e-6, 24001)
    up = 0.85 - 0.5 * np.exp(-np.clip(time - 2e-6, 0, None) / (TAU / 2))
    down = 0.5 * (1 - np.exp(-np.clip(time - 12e-6, 0, None) / (TAU / 3)))
    supply = np.where(time <= 12e-6, 2e-6, 1e-9)
    path = write_wrdata(tmp_path / "toggle.txt", "time", time,
                        [("v(hold)", up - down), ("i(vdd)", supply)])
    args = ("settle", path, "--signal", "v(hold)", "--band", BAND, "--current", "i(vdd)")
    code, stdout, _ = cli(*args, "--start", 2e-6, "--stop", 12e-6, "--current-min", 1e-6, "--name", "up_us")
    assert code == 0
    assert figures(stdout)["up_us"] == pytest.approx(TAU / 2 * math.log(1000) * 1e6, rel=1e-3)
    code, stdout, _ = cli(*args, "--start", 12e-6, "--current-min", 1e-10, "--name", "down_us")
    assert code == 0
    assert figures(stdout)["down_us"] == pytest.approx(TAU / 3 * math.log(1000) * 1e6, rel=1e-3)
    code, stdout, _ = cli(*args, "--start", 12e-6, "--current-min", 1e-6, "--name", "down_us")
    assert code == 0
    assert figures(stdout) == {"down_supply_ua": pytest.approx(1e-3)}
    assert_fails(*args, "--start", 2e-6, "--stop", 30e-6, "--current-min", 1e-6)


def test_settle_unsettled_record_fails(tmp_path):
    path = step_record(tmp_path, lambda t: 0.85 - 0.5 * np.exp(-t / 5e-6))
    assert_fails("settle", path, "--signal", "v(out)", "--start", 2e-6, "--band", BAND)


def test_settle_non_monotonic_time_fails(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    time[1000], time[1001] = time[1001], time[1000]
    path = write_wrdata(tmp_path / "bad.txt", "time", time, [("v(out)", 0.85 + 0 * time)])
    assert_fails("settle", path, "--signal", "v(out)", "--start", 2e-6, "--band", BAND)


# ----------------------------------------------------------------------------
# tian
# ----------------------------------------------------------------------------

def analytic_loop(frequency):
    """Return ratio of tests/cases/tian_loop.sp, from its element values."""
    s = 2j * np.pi * frequency
    a0, r1, c1, ro, cl, r2, r3, c3 = 1000, 1e3, 159.155e-9, 10e3, 10e-12, 90e3, 10e3, 88e-12
    zb = 1 / (1 / r3 + s * c3)
    zl = 1 / (s * cl + 1 / (r2 + zb))
    return a0 / (1 + s * r1 * c1) * zl / (ro + zl) * zb / (r2 + zb)


def test_tian_matches_analytic_loop():
    dense = np.logspace(4, 6, 200001)
    loop = analytic_loop(dense)
    k = np.argmin(np.abs(np.abs(loop) - 1))
    expected_pm = 180 + np.degrees(np.angle(loop[k]))
    code, stdout, _ = cli("tian", CASES / "tian_loop_v.txt", CASES / "tian_loop_i.txt")
    assert code == 0
    result = figures(stdout)
    assert result["pm_deg"] == pytest.approx(expected_pm, abs=0.1)
    assert result["f_c_mhz"] == pytest.approx(dense[k] / 1e6, rel=2e-3)
    assert result["loop_gain_db"] == pytest.approx(20 * np.log10(abs(analytic_loop(10.0))), abs=0.01)
    # the voltage run alone reads about 8 deg high here, so the test sees both runs
    assert abs(result["pm_deg"] - expected_pm) < 1


def test_tian_swapped_runs_fail():
    assert_fails("tian", CASES / "tian_loop_i.txt", CASES / "tian_loop_v.txt")


def synthetic_runs(tmp_path, frequency, loop, tag="loop"):
    """Both probe runs of a loop with the given T, behind 10 kOhm into 50 kOhm || 2 pF."""
    z_out = 10e3 + 0 * frequency
    z_in = 1 / (1 / 50e3 + 2j * np.pi * frequency * 2e-12)
    forward = loop * (z_out + z_in) / z_in
    runs = []
    for v_ac, i_ac, suffix in ((1, 0, "v"), (0, 1, "i")):
        v_net = -(v_ac - i_ac * z_out) / ((1 + forward) + z_out / z_in)
        v_amp = v_net + v_ac
        current = v_net / z_in - i_ac
        columns = [("v(probe_amp)", v_amp), ("v(probe_net)", v_net), ("i(vprobe)", current)]
        runs.append(write_wrdata(tmp_path / f"{tag}_{suffix}.txt", "frequency", frequency, columns))
    return runs


def piecewise_loop(frequency, corners_db, corners_deg):
    """T with gain and phase piecewise linear in log f through the given corners."""
    log_f = np.log10(frequency)
    knots = np.log10([point[0] for point in corners_db])
    gain = np.interp(log_f, knots, [point[1] for point in corners_db])
    phase = np.interp(log_f, knots, corners_deg)
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


FREQUENCY = np.logspace(1, 8, 141)
GAIN_KNOTS = [(10, 60), (1e4, 20), (1e5, -6), (1e6, 6), (1e7, -20), (1e8, -40)]
# crossings at 58.8 kHz (down), 316 kHz (up) and 1.70 MHz (down)


@pytest.mark.parametrize("first_margin, last_margin", [(40, 70), (70, 40)])
def test_tian_takes_worst_of_three_crossings(tmp_path, first_margin, last_margin):
    phases = [-20, -180 + first_margin, -180 + first_margin, -180 + last_margin,
              -180 + last_margin, -200]
    loop = piecewise_loop(FREQUENCY, GAIN_KNOTS, phases)
    runs = synthetic_runs(tmp_path, FREQUENCY, loop)
    result = measure.tian(*runs)
    assert result["pm_deg"] == pytest.approx(min(first_margin, last_margin), abs=0.01)
    worst_f = 1.7013 if last_margin < first_margin else 0.058780
    assert result["f_c_mhz"] == pytest.approx(worst_f, rel=1e-3)
    assert result["loop_gain_db"] == pytest.approx(60, abs=0.01)


def test_tian_rising_crossing_counts(tmp_path):
    # margins of 37.7, 25 and 37.7 deg, the worst one on the way up
    phases = [-20, -100, -155, -155, -100, -200]
    loop = piecewise_loop(FREQUENCY, GAIN_KNOTS, phases)
    result = measure.tian(*synthetic_runs(tmp_path, FREQUENCY, loop))
    assert result["pm_deg"] == pytest.approx(25, abs=0.01)
    assert result["f_c_mhz"] == pytest.approx(10 ** 5.5 / 1e6, rel=1e-3)


def test_tian_no_crossing_fails(tmp_path):
    loop = piecewise_loop(FREQUENCY, [(10, 60), (1e8, 10)], [-10, -170])
    runs = synthetic_runs(tmp_path, FREQUENCY, loop)
    assert_fails("tian", *runs)


def test_tian_positive_feedback_fails(tmp_path):
    loop = -piecewise_loop(FREQUENCY, [(10, 40), (1e8, -40)], [-10, -100])
    assert_fails("tian", *synthetic_runs(tmp_path, FREQUENCY, loop))


def test_tian_real_columns_fail(tmp_path):
    columns = [("v(probe_amp)", 1 + 0 * FREQUENCY), ("v(probe_net)", 0 * FREQUENCY),
               ("i(vprobe)", 0 * FREQUENCY)]
    path = write_wrdata(tmp_path / "real.txt", "frequency", FREQUENCY, columns)
    assert_fails("tian", path, path)


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------

NOISE_F = np.logspace(0, 5, 51)


def test_noise_white_density(tmp_path):
    path = write_wrdata(tmp_path / "white.txt", "frequency", NOISE_F,
                        [("inoise_spectrum", 100e-9 + 0 * NOISE_F)])
    code, stdout, _ = cli("noise", path, "--signal", "inoise_spectrum", "--lo", 10, "--hi", 10000)
    assert code == 0
    assert figures(stdout)["vn_uvrms"] == pytest.approx(100e-9 * math.sqrt(9990) * 1e6, rel=1e-4)


def test_noise_flicker_density(tmp_path):
    density = 1e-6 / np.sqrt(NOISE_F)
    path = write_wrdata(tmp_path / "flicker.txt", "frequency", NOISE_F, [("inoise_spectrum", density)])
    result = measure.noise(path, "inoise_spectrum", 10, 10000)["vn_uvrms"]
    assert result == pytest.approx(math.sqrt(math.log(1000)), rel=1e-4)


def test_noise_band_edges_between_points(tmp_path):
    density = 1e-6 / np.sqrt(NOISE_F)
    path = write_wrdata(tmp_path / "flicker.txt", "frequency", NOISE_F, [("inoise_spectrum", density)])
    result = measure.noise(path, "inoise_spectrum", 13, 7000)["vn_uvrms"]
    assert result == pytest.approx(math.sqrt(math.log(7000 / 13)), rel=1e-4)


@pytest.mark.parametrize("lo, hi", [(0.5, 1e4), (10, 2e5)])
def test_noise_band_not_covered_fails(tmp_path, lo, hi):
    path = write_wrdata(tmp_path / "white.txt", "frequency", NOISE_F,
                        [("inoise_spectrum", 100e-9 + 0 * NOISE_F)])
    assert_fails("noise", path, "--signal", "inoise_spectrum", "--lo", lo, "--hi", hi)


def test_noise_nan_fails(tmp_path):
    path = write_wrdata(tmp_path / "white.txt", "frequency", NOISE_F,
                        [("inoise_spectrum", 100e-9 + 0 * NOISE_F)])
    text = path.read_text().splitlines()
    text[20] = text[20].replace(text[20].split()[1], "nan")
    path.write_text("\n".join(text) + "\n")
    assert_fails("noise", path, "--signal", "inoise_spectrum")


# ----------------------------------------------------------------------------
# gainfit
# ----------------------------------------------------------------------------

LEVELS = np.array([0.5375, 0.6, 0.6625])


def gain_record(tmp_path, errors, speeds=("slow", "mid", "fast")):
    """Three samples a range on a line of slope 4 (1 + error / 100)."""
    columns = []
    for speed, error in zip(speeds, errors):
        columns += [(f"vin_{speed}", LEVELS), (f"vout_{speed}", 0.6 + 4 * (1 + error / 100) * (LEVELS - 0.6))]
    # a let-vector plot has no scale, so ngspice repeats the first vector as one
    return write_wrdata(tmp_path / "gain.txt", "vin_slow", LEVELS, columns)


@pytest.mark.parametrize("slow, mid, fast, worst", [
    (0.5, -0.25, 0.0, 0.5),
    (0.0, -0.25, 0.5, 0.5),
    (-0.25, 1.0, 0.5, 1.0),
    (0.5, -1.0, -0.25, 1.0),
    (-1.0, 0.25, 0.5, 1.0),
    (0.25, 0.5, -1.0, 1.0),
])
def test_gainfit_worst_range(tmp_path, slow, mid, fast, worst):
    code, stdout, _ = cli("gainfit", gain_record(tmp_path, (slow, mid, fast)), "--ideal", 4,
                          "--name", "gain_error_pct")
    assert code == 0
    result = figures(stdout)
    assert result["gain_error_slow_pct"] == pytest.approx(slow, abs=1e-6)
    assert result["gain_error_mid_pct"] == pytest.approx(mid, abs=1e-6)
    assert result["gain_error_fast_pct"] == pytest.approx(fast, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(worst, abs=1e-6)


def test_gainfit_least_squares_slope(tmp_path):
    vin = np.array([0.5, 0.6, 0.7, 0.8])
    vout = 4.0 * vin + np.array([0.001, -0.001, -0.001, 0.001])
    columns = [("vin_slow", vin), ("vout_slow", 4.0 * vin), ("vin_mid", vin), ("vout_mid", vout),
               ("vin_fast", vin), ("vout_fast", 4.0 * vin)]
    path = write_wrdata(tmp_path / "fit.txt", "vin_slow", vin, columns)
    assert measure.gainfit(path, 4)["gain_error_mid_pct"] == pytest.approx(0.0, abs=1e-6)


def test_gainfit_two_range_record_fails(tmp_path):
    path = gain_record(tmp_path, (0.1, 0.1), speeds=("slow", "fast"))
    assert "vin_mid" in assert_fails("gainfit", path, "--ideal", 4)


def test_gainfit_single_level_fails(tmp_path):
    vin = np.array([0.6, 0.6])
    columns = [(f"{kind}_{speed}", vin) for speed in ("slow", "mid", "fast") for kind in ("vin", "vout")]
    path = write_wrdata(tmp_path / "one.txt", "vin_slow", vin, columns)
    assert_fails("gainfit", path, "--ideal", 4)


# ----------------------------------------------------------------------------
# held
# ----------------------------------------------------------------------------

EDGE = 10e-6
HELD_END = 40e-6


def supply_record(tmp_path, after, before=3.5e-6, points=40001):
    """i(vdd) of before until the 10 ns pin edge ends and after(t - EDGE) from there, drawn negative."""
    time = np.linspace(0, HELD_END, points)
    current = np.where(time <= EDGE + 10e-9, before, after(np.clip(time - EDGE, 0, None)))
    return write_wrdata(tmp_path / "toggle.txt", "time", time,
                        [("v(hold)", 0.85 + 0 * time), ("i(vdd)", -current)])


def dip(level, start, width, depth):
    return lambda t: level - depth * ((t >= start) & (t < start + width))


def held_args(path, *extra):
    return ("held", path, "--current", "i(vdd)", "--edge", EDGE, "--stop", HELD_END,
            "--reference-min", 1.9e-6, "--name", "up_held", *extra)


def test_held_known_ratio(tmp_path):
    path = supply_record(tmp_path, lambda t: 17.5e-6 + 0 * t)
    code, stdout, _ = cli(*held_args(path))
    assert code == 0
    result = figures(stdout)
    assert result["up_held"] == pytest.approx(5.0, rel=1e-6)
    assert result["up_held_before_ua"] == pytest.approx(3.5, rel=1e-6)
    assert result["up_held_lowest_ua"] == pytest.approx(17.5, rel=1e-6)


def test_held_finds_a_dip(tmp_path):
    # 2 us down to 1 uA from 6 us after the edge
    path = supply_record(tmp_path, dip(17.5e-6, 6e-6, 2e-6, 16.5e-6))
    result = measure.held(path, "i(vdd)", EDGE, HELD_END, 1.9e-6)
    assert result["ratio"] == pytest.approx(1 / 3.5, rel=1e-3)
    assert 6 <= result["at_us"] <= 7


def test_held_averages_a_narrow_dip(tmp_path):
    # 0.2 us at zero costs a fifth of one window
    path = supply_record(tmp_path, dip(3.5e-6, 12.3e-6, 0.2e-6, 3.5e-6))
    assert measure.held(path, "i(vdd)", EDGE, HELD_END, 1.9e-6)["ratio"] == pytest.approx(0.8, abs=2e-3)


def test_held_skips_the_delay(tmp_path):
    # a deep dip in the first microsecond is the edge itself, and is not counted
    early = supply_record(tmp_path, dip(17.5e-6, 0, 0.9e-6, 17e-6))
    assert measure.held(early, "i(vdd)", EDGE, HELD_END, 1.9e-6)["ratio"] == pytest.approx(5.0, rel=1e-6)
    assert measure.held(early, "i(vdd)", EDGE, HELD_END, 1.9e-6, delay=0)["ratio"] < 1


@pytest.mark.parametrize("first, second, worst", [(14e-6, 2e-6, 2e-6), (2e-6, 14e-6, 2e-6)])
def test_held_worst_window_either_order(tmp_path, first, second, worst):
    def after(t):
        low = dip(17.5e-6, 4e-6, 2e-6, 17.5e-6 - first)(t)
        return np.minimum(low, dip(17.5e-6, 20e-6, 2e-6, 17.5e-6 - second)(t))
    result = measure.held(supply_record(tmp_path, after), "i(vdd)", EDGE, HELD_END, 1.9e-6)
    assert result["ratio"] == pytest.approx(worst / 3.5e-6, rel=1e-3)
    expected_at = 4 if first == worst else 20
    assert expected_at <= result["at_us"] <= expected_at + 1


def test_held_dip_before_stop_only(tmp_path):
    # the dip runs from 35 to 37 us, after the falling edge of a record cut at 35 us
    path = supply_record(tmp_path, dip(17.5e-6, 25e-6, 2e-6, 16e-6))
    assert measure.held(path, "i(vdd)", EDGE, HELD_END, 1.9e-6)["ratio"] == pytest.approx(1.5 / 3.5, rel=1e-3)
    assert measure.held(path, "i(vdd)", EDGE, 35e-6, 1.9e-6)["ratio"] == pytest.approx(5.0, rel=1e-3)


def test_held_dead_reference_withholds_ratio(tmp_path):
    path = supply_record(tmp_path, lambda t: 1e-9 + 0 * t, before=1e-9)
    code, stdout, stderr = cli(*held_args(path))
    assert code == 0
    assert "up_held" not in figures(stdout)
    assert figures(stdout)["up_held_before_ua"] == pytest.approx(1e-3)
    assert "withheld" in stderr


def test_held_unsettled_reference_fails(tmp_path):
    time = np.linspace(0, HELD_END, 40001)
    current = np.where(time < EDGE, 3.5e-6 * (1 + time / EDGE), 17.5e-6)
    path = write_wrdata(tmp_path / "drift.txt", "time", time, [("i(vdd)", -current)])
    assert "undecided" in assert_fails(*held_args(path))


@pytest.mark.parametrize("edge, stop", [(1e-6, HELD_END), (EDGE, 11.5e-6), (EDGE, 50e-6)])
def test_held_outside_record_fails(tmp_path, edge, stop):
    path = supply_record(tmp_path, lambda t: 17.5e-6 + 0 * t)
    assert_fails("held", path, "--current", "i(vdd)", "--edge", edge, "--stop", stop,
                 "--reference-min", 1.9e-6)


# ----------------------------------------------------------------------------
# ranges
# ----------------------------------------------------------------------------

# name, start, stop, supply, half budget, tau and sign of the recovery
SEQUENCE = [
    ("slow_mid",  20e-6,  60e-6,  9.4e-6,  4.7e-6, 0.5e-6,  1),
    ("mid_fast",  60.1e-6, 100e-6, 17.3e-6, 8.9e-6, 0.8e-6, -1),
    ("fast_slow", 100e-6, 140e-6, 3.5e-6,  1.9e-6, 1.2e-6,  1),
    ("slow_fast", 140e-6, 180e-6, 17.3e-6, 8.9e-6, 0.6e-6, -1),
    ("fast_mid",  180.1e-6, 220e-6, 9.4e-6, 4.7e-6, 0.7e-6, 1),
    ("mid_slow",  220e-6, 260e-6, 3.5e-6,  1.9e-6, 0.9e-6, -1),
]
# a 50 mV disturbance takes ln(100) time constants to come within 0.5 mV
LN100 = math.log(100)


def ranges_record(tmp_path, sequence=SEQUENCE, level=None):
    time = np.linspace(0, 260e-6, 26001)
    value = 0.85 + 0 * time
    supply = 3.5e-6 + 0 * time
    for index, (_, start, _, current, _, tau, sign) in enumerate(sequence):
        # the disturbance begins as the 10 ns pin edge ends
        after = time >= start + 10e-9
        final = 0.85 if level is None or level[0] != index else level[1]
        value[after] = final + sign * 0.05 * np.exp(-(time[after] - start) / tau)
        supply[after] = current
    return write_wrdata(tmp_path / "ranges.txt", "time", time, [("v(hold)", value), ("i(vdd)", -supply)])


def ranges_args(path, sequence=SEQUENCE):
    args = ["ranges", path, "--signal", "v(hold)", "--band", BAND, "--expect", 0.85,
            "--current", "i(vdd)"]
    for name, start, stop, _, minimum, _, _ in sequence:
        args += ["--stretch", name, start, stop, minimum]
    return args


def test_ranges_known_answers(tmp_path):
    code, stdout, _ = cli(*ranges_args(ranges_record(tmp_path)))
    assert code == 0
    result = figures(stdout)
    for name, _, _, current, _, tau, _ in SEQUENCE:
        assert result[f"{name}_us"] == pytest.approx(tau * LN100 * 1e6, rel=1e-3)
        assert result[f"{name}_supply_ua"] == pytest.approx(current * 1e6)
        assert result[f"{name}_final_error_mv"] < 0.01
    assert result["worst_us"] == pytest.approx(1.2 * LN100, rel=1e-3)
    assert result["worst_supply_ratio"] == pytest.approx(3.5 / 1.9, rel=1e-5)


@pytest.mark.parametrize("slowest", [0, 5])
def test_ranges_worst_either_order(tmp_path, slowest):
    sequence = [(*entry[:5], 0.4e-6, entry[6]) for entry in SEQUENCE]
    sequence[slowest] = (*sequence[slowest][:5], 1.5e-6, sequence[slowest][6])
    sequence[5 - slowest] = (*sequence[5 - slowest][:5], 1.0e-6, sequence[5 - slowest][6])
    result = measure.ranges(ranges_record(tmp_path, sequence), "v(hold)",
                            [entry[:3] + (entry[4],) for entry in sequence], BAND, 0.85, 0.02, "i(vdd)")
    assert result["worst_us"] == pytest.approx(1.5 * LN100, rel=1e-3)


@pytest.mark.parametrize("weak", [0, 5])
def test_ranges_lowest_supply_either_order(tmp_path, weak):
    sequence = list(SEQUENCE)
    sequence[weak] = (*SEQUENCE[weak][:3], SEQUENCE[weak][4] * 1.1, *SEQUENCE[weak][4:])
    sequence[5 - weak] = (*SEQUENCE[5 - weak][:3], SEQUENCE[5 - weak][4] * 1.3, *SEQUENCE[5 - weak][4:])
    code, stdout, _ = cli(*ranges_args(ranges_record(tmp_path, sequence), sequence))
    assert code == 0
    assert figures(stdout)["worst_supply_ratio"] == pytest.approx(1.1, rel=1e-6)


@pytest.mark.parametrize("dead", [0, 5])
def test_ranges_dead_stretch_withholds_worst(tmp_path, dead):
    # OUT sits at REF through one stretch, 250 mV off, and ends 5 mV off in the other
    path = ranges_record(tmp_path, level=(dead, 0.6))
    code, stdout, stderr = cli(*ranges_args(path))
    assert code == 0
    result = figures(stdout)
    assert "worst_us" not in result
    assert f"{SEQUENCE[dead][0]}_us" not in result
    assert result[f"{SEQUENCE[5 - dead][0]}_us"] > 0
    assert result["worst_final_error_mv"] == pytest.approx(250, rel=1e-3)
    assert SEQUENCE[dead][0] in stderr and "withheld" in stderr


def test_ranges_starved_stretch_withholds_worst(tmp_path):
    sequence = list(SEQUENCE)
    sequence[2] = (*SEQUENCE[2][:3], 1.0e-6, *SEQUENCE[2][4:])
    code, stdout, stderr = cli(*ranges_args(ranges_record(tmp_path, sequence), sequence))
    assert code == 0
    result = figures(stdout)
    assert "worst_us" not in result
    assert result["worst_supply_ratio"] == pytest.approx(1.0 / 1.9, rel=1e-6)
    assert "fast_slow" in stderr


def test_ranges_unsettled_stretch_fails(tmp_path):
    sequence = list(SEQUENCE)
    sequence[1] = (*SEQUENCE[1][:5], 15e-6, SEQUENCE[1][6])
    assert "mid_fast" in assert_fails(*ranges_args(ranges_record(tmp_path, sequence)))


@pytest.mark.parametrize("stretch", [
    ("a", 20e-6, 60e-6, 4.7e-6, "b", 50e-6, 100e-6, 8.9e-6),
    ("a", 60e-6, 20e-6, 4.7e-6),
    ("a", 20e-6, 300e-6, 4.7e-6),
    ("a", 20e-6, 60e-6, 0),
    ("a", 20e-6, "sixty", 4.7e-6),
    ("a", 20e-6, 60e-6, 4.7e-6, "a", 60.1e-6, 100e-6, 8.9e-6),
])
def test_ranges_bad_stretches_fail(tmp_path, stretch):
    path = ranges_record(tmp_path)
    args = ["ranges", path, "--signal", "v(hold)", "--band", BAND, "--expect", 0.85, "--current", "i(vdd)"]
    for index in range(0, len(stretch), 4):
        args += ["--stretch", *stretch[index:index + 4]]
    assert_fails(*args)


def test_ranges_needs_its_guards(tmp_path):
    path = ranges_record(tmp_path)
    assert_fails("ranges", path, "--signal", "v(hold)", "--band", BAND, "--current", "i(vdd)",
                 "--stretch", "a", 20e-6, 60e-6, 4.7e-6)
    assert_fails("ranges", path, "--signal", "v(hold)", "--band", BAND, "--expect", 0.85)


# ----------------------------------------------------------------------------
# excursion
# ----------------------------------------------------------------------------

# OUT rests at 0.80 V until the first edge, then at 0.85 V; each change adds
# a bump of the given height that peaks tau after its edge
EDGES = [("up", 10e-6, 60e-6), ("down", 60e-6, 110e-6)]


def bump(t, height, tau):
    return height * (t / tau) * np.exp(1 - t / tau)


def excursion_record(tmp_path, heights, taus=(0.5e-6, 0.8e-6), points=11001, early=0.0):
    time = np.linspace(0, 110e-6, points)
    value = np.where(time < EDGES[0][1], 0.80, 0.85)
    for (_, start, _), height, tau in zip(EDGES, heights, taus):
        value = value + np.where(time > start, bump(np.clip(time - start, 0, None), height, tau), 0)

    # a spike 5 us ahead of the first edge, which no stretch covers
    value = value + early * np.exp(-((time - 5e-6) / 0.2e-6) ** 2)
    return write_wrdata(tmp_path / "toggle.txt", "time", time,
                        [("v(hold)", value), ("i(vdd)", -3.5e-6 + 0 * time), ("v(out)", value)])


def excursion_args(path, edges=EDGES):
    args = ["excursion", path, "--signal", "v(out)"]
    for name, start, stop in edges:
        args += ["--stretch", name, start, stop]
    return args


def test_excursion_known_answers(tmp_path):
    code, stdout, _ = cli(*excursion_args(excursion_record(tmp_path, (-0.067, 0.204), early=0.3)))
    assert code == 0
    result = figures(stdout)
    assert list(result) == ["up_excursion_mv", "down_excursion_mv", "excursion_mv"]
    assert result["up_excursion_mv"] == pytest.approx(67, abs=0.05)
    assert result["down_excursion_mv"] == pytest.approx(204, abs=0.05)
    assert result["excursion_mv"] == pytest.approx(204, abs=0.05)


def test_excursion_final_value_is_the_stretch_end(tmp_path):
    # the first stretch starts 50 mV below its final value, which counts
    path = excursion_record(tmp_path, (0.02, 0.01))
    result = measure.excursion(path, "v(out)", [("up", 9e-6, 60e-6), ("down", 60e-6, 110e-6)])
    assert result["up_excursion_mv"] == pytest.approx(50, abs=0.01)
    assert result["down_excursion_mv"] == pytest.approx(10, abs=0.05)


@pytest.mark.parametrize("heights, worst", [((0.03, -0.12), 120), ((-0.12, 0.03), 120)])
def test_excursion_worst_either_order(tmp_path, heights, worst):
    result = measure.excursion(excursion_record(tmp_path, heights), "v(out)", EDGES)
    assert result["excursion_mv"] == pytest.approx(worst, abs=0.05)
    assert min(result["up_excursion_mv"], result["down_excursion_mv"]) == pytest.approx(30, abs=0.05)


def test_excursion_final_window_mean(tmp_path):
    # the last 2 us ramp up by 4 mV a microsecond
    time = np.linspace(0, 20e-6, 2001)
    value = 0.85 + 0.004e6 * np.clip(time - 18e-6, 0, None)
    path = write_wrdata(tmp_path / "ramp.txt", "time", time, [("v(out)", value)])
    assert measure.excursion(path, "v(out)", [("a", 0, 20e-6)])["a_excursion_mv"] == pytest.approx(6, rel=1e-6)
    result = measure.excursion(path, "v(out)", [("a", 0, 20e-6)], window=2e-6)
    assert result["a_excursion_mv"] == pytest.approx(4, rel=1e-6)


@pytest.mark.parametrize("edges", [
    [("up", 10e-6, 60e-6), ("down", 50e-6, 110e-6)],
    [("up", 10e-6, 60e-6), ("up", 60e-6, 110e-6)],
    [("up", 10e-6, 120e-6)],
    [("up", -1e-6, 60e-6)],
    [("up", 10e-6, 10.5e-6)],
    [("up", 60e-6, 10e-6)],
    [("up", 10e-6, "sixty")],
])
def test_excursion_bad_stretches_fail(tmp_path, edges):
    assert_fails(*excursion_args(excursion_record(tmp_path, (0.05, 0.05)), edges))


def test_excursion_too_few_points_fails(tmp_path):
    # 5 us steps leave no sample in a 1 us final window
    path = excursion_record(tmp_path, (0.05, 0.05), points=23)
    assert "samples" in assert_fails(*excursion_args(path))


def test_excursion_needs_a_stretch(tmp_path):
    assert_fails("excursion", excursion_record(tmp_path, (0.05, 0.05)), "--signal", "v(out)")


# ----------------------------------------------------------------------------
# overshoot
# ----------------------------------------------------------------------------

def second_order(zeta, omega=2 * math.pi * 1e6):
    """0.35 V to 0.85 V step response; its peak is 0.5 exp(-pi zeta / sqrt(1 - zeta^2)) over 0.85."""
    damped = omega * math.sqrt(1 - zeta ** 2)
    ratio = zeta / math.sqrt(1 - zeta ** 2)
    return lambda t: 0.85 - 0.5 * np.exp(-zeta * omega * t) * (np.cos(damped * t) + ratio * np.sin(damped * t))


@pytest.mark.parametrize("zeta", [0.456, 0.7])
def test_overshoot_ringing_step(tmp_path, zeta):
    path = step_record(tmp_path, second_order(zeta), points=200001)
    code, stdout, _ = cli("overshoot", path, "--signal", "v(out)", "--start", 2e-6, "--expect", 0.85)
    assert code == 0
    result = figures(stdout)
    expected = 500 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert result["overshoot_mv"] == pytest.approx(expected, abs=0.01)
    assert result["overshoot_final_error_mv"] < 0.01


def test_overshoot_decaying_exponential(tmp_path):
    # a 10 ns rise to 1.05 V, then back to 0.85 V with tau
    shape = lambda t: np.where(t < 10e-9, 0.35 + 0.7 * t / 10e-9, 0.85 + 0.2 * np.exp(-(t - 10e-9) / TAU))
    path = step_record(tmp_path, shape, points=200001)
    assert measure.overshoot(path, "v(out)", 2e-6, 0.85)["overshoot_mv"] == pytest.approx(200, abs=0.01)


def test_overshoot_first_order_is_none(tmp_path):
    path = step_record(tmp_path, lambda t: 0.85 - 0.5 * np.exp(-t / TAU))
    assert measure.overshoot(path, "v(out)", 2e-6, 0.85)["overshoot_mv"] == pytest.approx(0, abs=1e-3)


def test_overshoot_counts_from_the_start(tmp_path):
    # a glitch to 1.15 V at 1 us lies ahead of the step
    shape = second_order(0.7)
    glitch = lambda time: 0.8 * np.exp(-((time - 1e-6) / 0.1e-6) ** 2)
    time = np.linspace(0, 20e-6, 20001)
    value = shape(np.clip(time - 2e-6, 0, None)) + glitch(time)
    path = write_wrdata(tmp_path / "glitch.txt", "time", time, [("v(out)", value)])
    expected = 500 * math.exp(-math.pi * 0.7 / math.sqrt(1 - 0.49))
    assert measure.overshoot(path, "v(out)", 2e-6, 0.85)["overshoot_mv"] == pytest.approx(expected, abs=0.05)
    assert measure.overshoot(path, "v(out)", 0.5e-6, 0.85)["overshoot_mv"] == pytest.approx(300, abs=0.5)


def test_overshoot_final_window(tmp_path):
    # a 10 ns rise, and the last 2 us ramp up by 4 mV a microsecond, so the peak is the end
    shape = lambda t: np.where(t < 10e-9, 0.35 + 0.5 * t / 10e-9, 0.85 + 0.004e6 * np.clip(t - 16e-6, 0, None))
    path = step_record(tmp_path, shape)
    assert measure.overshoot(path, "v(out)", 2e-6, 0.85)["overshoot_mv"] == pytest.approx(2, rel=1e-6)
    assert measure.overshoot(path, "v(out)", 2e-6, 0.85, window=2e-6)["overshoot_mv"] == pytest.approx(4, rel=1e-6)


@pytest.mark.parametrize("shape, error_mv", [
    (lambda t: 0.6 + 0 * t, 250),
    (lambda t: 0.85 + 0 * t, 0),
    (lambda t: 0.35 + 0.5 * np.exp(-t / TAU), 500),
    (lambda t: 0.75 - 0.4 * np.exp(-t / TAU), 100),
])
def test_overshoot_dead_stuck_short_or_falling_withholds(tmp_path, shape, error_mv):
    path = step_record(tmp_path, shape)
    code, stdout, stderr = cli("overshoot", path, "--signal", "v(out)", "--start", 2e-6, "--expect", 0.85,
                               "--expect-tol", 0.02)
    assert code == 0
    assert figures(stdout) == {"overshoot_final_error_mv": pytest.approx(error_mv, abs=1e-6)}
    assert "withheld" in stderr


@pytest.mark.parametrize("start, window", [(-1e-6, 1e-6), (20e-6, 1e-6), (2e-6, 18.5e-6), (2e-6, 0)])
def test_overshoot_bad_times_fail(tmp_path, start, window):
    path = step_record(tmp_path, second_order(0.5))
    assert_fails("overshoot", path, "--signal", "v(out)", "--start", start, "--expect", 0.85,
                 "--window", window)


def test_overshoot_too_few_points_fails(tmp_path):
    path = step_record(tmp_path, second_order(0.5), points=11)
    assert "samples" in assert_fails("overshoot", path, "--signal", "v(out)", "--start", 2e-6,
                                     "--expect", 0.85)


def test_overshoot_needs_expect(tmp_path):
    assert_fails("overshoot", step_record(tmp_path, second_order(0.5)), "--signal", "v(out)", "--start", 2e-6)


# ----------------------------------------------------------------------------
# Broken inputs, every subcommand
# ----------------------------------------------------------------------------

def commands(path):
    return [
        ("settle", path, "--signal", "v(out)", "--start", 2e-6, "--band", BAND),
        ("tian", path, path),
        ("noise", path, "--signal", "inoise_spectrum"),
        ("gainfit", path, "--ideal", 4),
        ("held", path, "--current", "i(vdd)", "--edge", 5e-6, "--stop", 15e-6, "--reference-min", 1e-6),
        ("ranges", path, "--signal", "v(out)", "--current", "i(vdd)", "--band", BAND, "--expect", 0.85,
         "--stretch", "up", 2e-6, 10e-6, 1e-6),
        ("excursion", path, "--signal", "v(out)", "--stretch", "up", 2e-6, 10e-6),
        ("overshoot", path, "--signal", "v(out)", "--start", 2e-6, "--expect", 0.85),
    ]


COMMANDS = len(commands(None))


@pytest.mark.parametrize("index", range(COMMANDS))
def test_missing_file_fails(tmp_path, index):
    assert "cannot read" in assert_fails(*commands(tmp_path / "absent.txt")[index])


@pytest.mark.parametrize("index", range(COMMANDS))
def test_missing_column_fails(tmp_path, index):
    path = write_wrdata(tmp_path / "other.txt", "time", np.linspace(0, 1, 50),
                        [("v(other)", np.zeros(50))])
    assert "no column" in assert_fails(*commands(path)[index])


@pytest.mark.parametrize("index", range(COMMANDS))
def test_garbled_line_fails(tmp_path, index):
    path = step_record(tmp_path, lambda t: 0.85 - 0.5 * np.exp(-t / TAU))
    text = path.read_text().splitlines()
    text[500] = text[500][:20] + "x" + text[500][21:]
    path.write_text("\n".join(text) + "\n")
    assert "not numeric" in assert_fails(*commands(path)[index])


@pytest.mark.parametrize("index", range(COMMANDS))
def test_nan_fails(tmp_path, index):
    path = step_record(tmp_path, lambda t: 0.85 - 0.5 * np.exp(-t / TAU))
    text = path.read_text().splitlines()
    text[500] = text[500].replace(text[500].split()[1], "nan")
    path.write_text("\n".join(text) + "\n")
    assert "non-finite" in assert_fails(*commands(path)[index])


def test_short_row_fails(tmp_path):
    path = step_record(tmp_path, lambda t: 0.85 - 0.5 * np.exp(-t / TAU))
    text = path.read_text().splitlines()
    text[700] = " ".join(text[700].split()[:1])
    path.write_text("\n".join(text) + "\n")
    assert "fields" in assert_fails(*commands(path)[0])


def test_bad_option_fails_without_figure():
    assert_fails("settle", "x.txt", "--signal", "v(out)")
