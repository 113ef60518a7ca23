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

def gain_record(tmp_path, slow, fast):
    vin = np.array([0.5375, 0.6, 0.6625])
    columns = [("vin_slow", vin), ("vout_slow", 0.6 + slow * (vin - 0.6)),
               ("vin_fast", vin), ("vout_fast", 0.6 + fast * (vin - 0.6))]
    # a let-vector plot has no scale, so ngspice repeats the first vector as one
    return write_wrdata(tmp_path / "gain.txt", "vin_slow", vin, columns)


@pytest.mark.parametrize("slow, fast, worst", [
    (4.02, 3.99, 0.5),
    (3.99, 4.02, 0.5),
    (3.96, 4.02, 1.0),
    (4.02, 3.96, 1.0),
    (4.04, 3.96, 1.0),
])
def test_gainfit_worst_range(tmp_path, slow, fast, worst):
    code, stdout, _ = cli("gainfit", gain_record(tmp_path, slow, fast), "--ideal", 4,
                          "--name", "gain_error_pct")
    assert code == 0
    result = figures(stdout)
    assert result["gain_error_slow_pct"] == pytest.approx((slow / 4 - 1) * 100, abs=1e-6)
    assert result["gain_error_fast_pct"] == pytest.approx((fast / 4 - 1) * 100, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(worst, abs=1e-6)


def test_gainfit_least_squares_slope(tmp_path):
    vin = np.array([0.5, 0.6, 0.7, 0.8])
    vout = 4.0 * vin + np.array([0.001, -0.001, -0.001, 0.001])
    columns = [("vin_slow", vin), ("vout_slow", vout), ("vin_fast", vin), ("vout_fast", 4.0 * vin)]
    path = write_wrdata(tmp_path / "fit.txt", "vin_slow", vin, columns)
    assert measure.gainfit(path, 4)["gain_error_slow_pct"] == pytest.approx(0.0, abs=1e-6)


def test_gainfit_single_level_fails(tmp_path):
    vin = np.array([0.6, 0.6])
    columns = [("vin_slow", vin), ("vout_slow", vin), ("vin_fast", vin), ("vout_fast", vin)]
    path = write_wrdata(tmp_path / "one.txt", "vin_slow", vin, columns)
    assert_fails("gainfit", path, "--ideal", 4)


# ----------------------------------------------------------------------------
# Broken inputs, every subcommand
# ----------------------------------------------------------------------------

def commands(path):
    return [
        ("settle", path, "--signal", "v(out)", "--start", 2e-6, "--band", BAND),
        ("tian", path, path),
        ("noise", path, "--signal", "inoise_spectrum"),
        ("gainfit", path, "--ideal", 4),
    ]


@pytest.mark.parametrize("index", range(4))
def test_missing_file_fails(tmp_path, index):
    assert "cannot read" in assert_fails(*commands(tmp_path / "absent.txt")[index])


@pytest.mark.parametrize("index", range(4))
def test_missing_column_fails(tmp_path, index):
    path = write_wrdata(tmp_path / "other.txt", "time", np.linspace(0, 1, 50),
                        [("v(other)", np.zeros(50))])
    assert "no column" in assert_fails(*commands(path)[index])


@pytest.mark.parametrize("index", range(4))
def test_garbled_line_fails(tmp_path, index):
    path = step_record(tmp_path, lambda t: 0.85 - 0.5 * np.exp(-t / TAU))
    text = path.read_text().splitlines()
    text[500] = text[500][:20] + "x" + text[500][21:]
    path.write_text("\n".join(text) + "\n")
    assert "not numeric" in assert_fails(*commands(path)[index])


def test_short_row_fails(tmp_path):
    path = step_record(tmp_path, lambda t: 0.85 - 0.5 * np.exp(-t / TAU))
    text = path.read_text().splitlines()
    text[700] = " ".join(text[700].split()[:1])
    path.write_text("\n".join(text) + "\n")
    assert "fields" in assert_fails(*commands(path)[0])


def test_bad_option_fails_without_figure():
    assert_fails("settle", "x.txt", "--signal", "v(out)")
