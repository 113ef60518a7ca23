# ----------------------------------------------------------------------------
# test_model_fit.py    fits and deck assembly of the model bench
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402
from stand_in import install_ngspice  # noqa: E402
from wrdata import write_wrdata  # noqa: E402

KNOWN = {"gm1": 33e-6, "r1": 60e6, "c1": 80e-15, "gm2": 130e-6, "ro": 0.7e6,
         "co": 30e-15, "rz": 65e3, "tau1": 27e-9, "tmir": 30e-9}

# slow range, mirror pole near the loop crossover
KNOWN_SLOW = {"gm1": 5.5e-6, "r1": 480e6, "c1": 75e-15, "gm2": 18.5e-6, "ro": 5.4e6,
              "co": 30e-15, "rz": 420e3, "tau1": 15e-9, "tmir": 350e-9}
CC = 0.7e-12


def _records(params=KNOWN):
    frequency = np.logspace(0, 8, 161)
    y_ext = 1 / 2.4e6 + 2j * math.pi * frequency * 3.5e-12
    gain, impedance = model_fit.two_stage(frequency, params, CC, y_ext)
    return frequency, gain, impedance, y_ext


# ----------------------------------------------------------------------------
# Small-signal fit
# ----------------------------------------------------------------------------

def test_two_stage_dc_gain_is_the_product_of_the_stages():
    frequency = np.array([1e-3])
    y_ext = np.array([1 / 2.4e6 + 0j])
    gain, impedance = model_fit.two_stage(frequency, KNOWN, CC, y_ext)
    r_out = 1 / (1 / KNOWN["ro"] + 1 / 2.4e6)
    assert gain[0].real == pytest.approx(KNOWN["gm1"] * KNOWN["r1"] * KNOWN["gm2"] * r_out, rel=1e-4)
    assert impedance[0].real == pytest.approx(r_out, rel=1e-4)


def test_fit_recovers_known_parameters():
    frequency, gain, impedance, y_ext = _records()
    params, error_db = model_fit.fit_small_signal(frequency, gain, impedance, y_ext, CC)
    assert error_db < 0.01
    for name in ("gm1", "r1", "gm2", "ro", "rz", "tau1"):
        assert params[name] == pytest.approx(KNOWN[name], rel=0.05), name


def test_fit_recovers_a_mirror_pole_near_the_crossover():
    frequency, gain, impedance, y_ext = _records(KNOWN_SLOW)
    params, error_db = model_fit.fit_small_signal(frequency, gain, impedance, y_ext, CC)
    assert error_db < 0.01
    for name in ("gm1", "gm2", "rz", "tmir"):
        assert params[name] == pytest.approx(KNOWN_SLOW[name], rel=0.05), name


def test_mirror_pole_lags_half_the_current():
    # at the mirror pole, (1 + 1/(1 + j)) / 2 = (3 - j) / 4
    frequency = np.array([1 / (2 * math.pi * KNOWN_SLOW["tmir"])])
    y_ext = np.array([1 / 2.4e6 + 2j * math.pi * frequency[0] * 3.5e-12])
    late, _ = model_fit.two_stage(frequency, KNOWN_SLOW, CC, y_ext)
    early, _ = model_fit.two_stage(frequency, dict(KNOWN_SLOW, tmir=1e-15), CC, y_ext)
    assert late[0] / early[0] == pytest.approx((3 - 1j) / 4, rel=1e-4)


def test_fit_follows_a_doubled_transconductance():
    doubled = dict(KNOWN, gm1=2 * KNOWN["gm1"])
    frequency, gain, impedance, y_ext = _records(doubled)
    params, _ = model_fit.fit_small_signal(frequency, gain, impedance, y_ext, CC)
    assert params["gm1"] == pytest.approx(2 * KNOWN["gm1"], rel=0.05)


def test_fit_refuses_a_record_with_no_gain():
    frequency, gain, impedance, y_ext = _records()
    with pytest.raises(FitError):
        model_fit.fit_small_signal(frequency, gain / 1e5, impedance, y_ext, CC)


def test_fit_refuses_records_of_different_lengths():
    frequency, gain, impedance, y_ext = _records()
    with pytest.raises(FitError):
        model_fit.fit_small_signal(frequency, gain[:-1], impedance, y_ext, CC)


# ----------------------------------------------------------------------------
# Input capacitance and noise
# ----------------------------------------------------------------------------

def _admittance(c_in, c_diff, c_lag=0.0, t_lag=0.5e-6):
    frequency = np.logspace(2, 6.5, 91)
    s = 2j * math.pi * frequency
    v_inn = 1 / (1 + s / (2 * math.pi * 2e6))
    v_inp = np.ones_like(v_inn)
    lag = s * t_lag / (1 + s * t_lag)
    current = s * c_in * v_inn + s * (c_diff + c_lag * lag) * (v_inn - v_inp)
    return frequency, v_inn, v_inp, current


def test_input_capacitance_parts_are_recovered():
    fit = model_fit.input_capacitance(*_admittance(36e-15, 10e-15, 59e-15, 0.56e-6))
    assert fit["cin"] == pytest.approx(36e-15, rel=0.01, abs=0)
    assert fit["cdiff"] == pytest.approx(10e-15, rel=0.05, abs=0)
    assert fit["clag"] == pytest.approx(59e-15, rel=0.05, abs=0)
    assert fit["tlag"] == pytest.approx(0.56e-6, rel=0.1)


def test_input_capacitance_without_lag_has_none():
    fit = model_fit.input_capacitance(*_admittance(36e-15, 50e-15))
    assert fit["cdiff"] == pytest.approx(50e-15, rel=0.01, abs=0)
    assert fit["clag"] < 1e-15


def test_input_capacitance_behind_a_resistance_is_a_negative_lag():
    fit = model_fit.input_capacitance(*_admittance(63e-15, 164e-15, -86e-15, 35e-9))
    assert fit["cdiff"] == pytest.approx(164e-15, rel=0.03, abs=0)
    assert fit["clag"] == pytest.approx(-86e-15, rel=0.05, abs=0)
    assert fit["tlag"] == pytest.approx(35e-9, rel=0.15)


def test_input_capacitance_keeps_the_high_frequency_part_passive():
    fit = model_fit.input_capacitance(*_admittance(63e-15, 50e-15, -120e-15, 35e-9))
    assert fit["cdiff"] >= 0
    assert fit["cdiff"] + fit["clag"] >= -1e-18


def _faces_case(solution):
    rows = np.random.default_rng(3).normal(size=(40, 3))
    return rows, rows @ np.asarray(solution)


@pytest.mark.parametrize("solution", [(1.0, 2.0, -0.5), (1.0, 0.5, 2.0)])
def test_bounded_capacitances_inside_the_bounds_is_plain_least_squares(solution):
    found, cost = model_fit.bounded_capacitances(*_faces_case(solution))
    assert found == pytest.approx(solution, abs=1e-9)
    assert cost == pytest.approx(0.0, abs=1e-12)


def test_bounded_capacitances_refits_the_rest_on_a_bound():
    rows, target = _faces_case((1.0, 1.0, -3.0))
    found, _ = model_fit.bounded_capacitances(rows, target)
    assert found[1] + found[2] == pytest.approx(0.0, abs=1e-9)
    clipped = np.array([1.0, 1.0, -1.0])
    assert np.sum((rows @ found - target) ** 2) < np.sum((rows @ clipped - target) ** 2)


def test_bounded_capacitances_refuse_garbled_rows():
    with pytest.raises(FitError):
        model_fit.bounded_capacitances(np.ones((5, 2)), np.ones(5))


def test_input_capacitance_with_reversed_current_fails():
    frequency, v_inn, v_inp, current = _admittance(36e-15, 50e-15)
    with pytest.raises(FitError):
        model_fit.input_capacitance(frequency, v_inn, v_inp, -current)


def test_noise_fit_recovers_white_level_and_corner():
    frequency = np.logspace(0, 6, 121)
    density = 70e-9 * np.sqrt(1 + 2500 / frequency)
    white, corner = model_fit.fit_noise(frequency, density)
    assert white == pytest.approx(70e-9, rel=0.01)
    assert corner == pytest.approx(2500, rel=0.01)


def test_noise_fit_refuses_a_zero_density():
    frequency = np.logspace(0, 6, 121)
    with pytest.raises(FitError):
        model_fit.fit_noise(frequency, np.zeros_like(frequency))


# ----------------------------------------------------------------------------
# Step and toggle records
# ----------------------------------------------------------------------------

def _step(rise, fall, peak):
    """0.35 V, a ramp up at rise V/s with a peak, then a ramp down at fall V/s."""
    time = np.linspace(0, 20e-6, 20001)
    value = np.full_like(time, 0.35)
    t_up, t_down = 2e-6, 12e-6
    up = (time >= t_up) & (time < t_down)
    value[up] = np.minimum(0.35 + rise * (time[up] - t_up), 0.85)
    top = t_up + 0.5 / rise
    bump = (time >= top) & (time < top + 0.2e-6)
    value[bump] += (peak - 0.85) * np.sin(math.pi * (time[bump] - top) / 0.2e-6)
    down = time >= t_down
    value[down] = np.maximum(0.85 - fall * (time[down] - t_down), 0.35)
    return time, value, t_up, t_down


@pytest.mark.parametrize("rise", [0.6e6, 1.2e6])
def test_rising_edge_reads_the_slope_and_the_peak(rise):
    time, value, t_up, t_down = _step(rise, 2.3e6, 1.07)
    slope, peak = model_fit.rising_edge(time, value, t_up, t_down)
    assert slope == pytest.approx(rise, rel=0.01)
    assert peak == pytest.approx(1.07, abs=1e-3)


def test_rising_edge_ignores_the_fall():
    time, value, t_up, t_down = _step(1.1e6, 2.3e6, 1.07)
    slope, _ = model_fit.rising_edge(time, value, t_up, time[-1])
    assert slope == pytest.approx(1.1e6, rel=0.01)


def test_rising_edge_refuses_a_step_that_never_rises():
    time, value, t_up, t_down = _step(1.1e6, 2.3e6, 1.07)
    with pytest.raises(FitError):
        model_fit.rising_edge(time, 1.2 - value, t_up, t_down)


def test_recovery_time_of_a_first_order_rise_is_its_time_constant():
    time = np.linspace(0, 80e-6, 8001)
    for tau in (2e-6, 9e-6):
        current = np.where(time < 10e-6, 3e-6, 17e-6 - 14e-6 * np.exp(-(time - 10e-6) / tau))
        assert model_fit.recovery_time(time, current, 10e-6, 80e-6) == pytest.approx(tau, rel=0.02)


def test_recovery_time_of_a_fall_with_a_dip():
    time = np.linspace(0, 80e-6, 8001)
    after = time - 10e-6
    current = np.where(time < 10e-6, 17e-6, 3e-6 - 2e-6 * np.exp(-after / 1e-6) * (after < 5e-6))
    assert model_fit.recovery_time(time, current, 10e-6, 80e-6) < 2e-6


def test_recovery_time_ignores_trapezoidal_ringing():
    # an undamped +-5.5 uA alternation about a 3 uA to 14.8 uA recovery, as
    # the supply's capacitance leaves it, larger than the band of the fit
    time = np.linspace(0, 80e-6, 801)
    tau = 2e-6
    current = np.where(time < 10e-6, 3e-6, 14.8e-6 - 11.8e-6 * np.exp(-(time - 10e-6) / tau))
    ringing = 5.5e-6 * np.where(np.arange(time.size) % 2, 1.0, -1.0) * (time > 10e-6)
    assert model_fit.recovery_time(time, current + ringing, 10e-6, 80e-6) == pytest.approx(tau, rel=0.06)


def test_recovery_time_refuses_a_record_without_change():
    time = np.linspace(0, 80e-6, 8001)
    with pytest.raises(FitError):
        model_fit.recovery_time(time, np.full_like(time, 5e-6), 10e-6, 80e-6)


def test_largest_excursion_takes_either_sign():
    time = np.linspace(0, 20e-6, 2001)
    for sign in (1, -1):
        value = 0.85 + sign * 0.07 * np.exp(-((time - 8e-6) / 1e-6) ** 2)
        assert model_fit.largest_excursion(time, value, 0.85, 5e-6, 20e-6) == pytest.approx(0.07, rel=1e-3)


def test_largest_excursion_outside_the_window_is_not_seen():
    time = np.linspace(0, 20e-6, 2001)
    value = 0.85 + 0.07 * np.exp(-((time - 3e-6) / 0.2e-6) ** 2)
    assert model_fit.largest_excursion(time, value, 0.85, 5e-6, 20e-6) < 1e-6


def _toggle_record(path, currents, dip=0.0):
    """Slow, medium, fast and slow again at the bench's edges, each edge
    followed by a short dip of OUT."""
    edges = [0.0, model_bench.TOGGLE["t_mid"], model_bench.TOGGLE["t_up"], model_bench.TOGGLE["t_down"]]
    time = np.linspace(0, model_bench.TOGGLE["t_stop"], 6501)
    supply = np.zeros_like(time)
    hold = np.full_like(time, 0.85)
    for edge, current in zip(edges, currents + (currents[0],)):
        after = time >= edge
        supply[after] = current
        if edge > 0:
            hold -= dip * np.exp(-np.clip(time - edge, 0, None) / 3e-6) * after
    return write_wrdata(path / "toggle.dat", "time", time, [("v(hold)", hold), ("i(vdd)", -supply)])


def test_toggle_reads_each_range_current(tmp_path):
    _toggle_record(tmp_path, (3.5e-6, 9.5e-6, 17.3e-6), dip=0.02)
    figures = model_bench.read_toggle(tmp_path)
    assert figures["iq_slow"] == pytest.approx(3.5e-6, rel=1e-6)
    assert figures["iq_mid"] == pytest.approx(9.5e-6, rel=1e-6)
    assert figures["iq_fast"] == pytest.approx(17.3e-6, rel=1e-6)
    assert figures["excursion"] == pytest.approx(0.02, rel=0.01)


def test_toggle_without_a_range_change_fails(tmp_path):
    _toggle_record(tmp_path, (3.5e-6, 3.5e-6, 3.5e-6))
    with pytest.raises(FitError):
        model_bench.read_toggle(tmp_path)


def test_garbled_toggle_record_fails(tmp_path):
    (tmp_path / "toggle.dat").write_text(" time            i(vdd)\n 1.0e-9 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        model_bench.read_toggle(tmp_path)


# ----------------------------------------------------------------------------
# Driver knee
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gm2, isrc", [(130e-6, 5e-6), (18e-6, 0.7e-6)])
def test_driver_knee_gives_the_fitted_slope(gm2, isrc):
    x0 = 0.5
    vt, vk = model_fit.driver_knee(gm2, isrc, x0, 0.036)

    def drive(vx):
        return isrc * model_fit.softplus((vx - vt) / vk) / model_fit.softplus((x0 - vt) / vk)

    assert drive(x0) == pytest.approx(isrc, rel=1e-9)
    slope = (drive(x0 + 1e-6) - drive(x0 - 1e-6)) / 2e-6
    assert slope == pytest.approx(gm2, rel=1e-3)


@pytest.mark.parametrize("currents", [(1.5e-6, 3.0e-6), (6.0e-6, 3.0e-6)])
def test_knee_does_not_keep_an_earlier_narrowing(currents):
    knee = 0.036
    once = {"gm2_mid": 60e-6, "isrc_mid": currents[-1], "x0_mid": 0.5}
    model_bench._set_knee(once, "mid", knee)
    twice = {"gm2_mid": 60e-6, "isrc_mid": currents[0], "x0_mid": 0.5}
    model_bench._set_knee(twice, "mid", knee)
    twice["isrc_mid"] = currents[-1]
    model_bench._set_knee(twice, "mid", knee)
    assert twice["vk_mid"] == pytest.approx(once["vk_mid"], rel=1e-12)
    assert twice["vt_mid"] == pytest.approx(once["vt_mid"], rel=1e-12)
    assert once["vk_mid"] == pytest.approx(min(knee, 0.8 * 3.0e-6 / 60e-6))
    assert twice["icz_mid"] == pytest.approx(once["icz_mid"], rel=1e-12)
    share = 60e-6 / 3.0e-6 * knee
    driver = ((2 / share - 1) ** 2 - 1) / 4
    assert once["icz_mid"] == pytest.approx(driver * 5.25 / 24 * 4)


def test_inversion_coefficient_known_answers():
    slope = 1.4 * 0.025865
    assert model_fit.inversion_coefficient(2 / (1 + math.sqrt(5)) / slope, slope) == pytest.approx(1.0)
    assert model_fit.inversion_coefficient(2 / (1 + math.sqrt(2)) / slope, slope) == pytest.approx(0.25)
    assert model_fit.inversion_coefficient(2 / (1 + math.sqrt(2)) / slope, 2 * slope) == pytest.approx(0.01)


def test_inversion_coefficient_falls_as_gm_over_id_rises():
    slope = 0.036
    strong, weak = (model_fit.inversion_coefficient(value, slope) for value in (15.0, 25.0))
    assert strong > weak > 0.01


def test_inversion_coefficient_at_the_weak_inversion_limit_is_the_floor():
    assert model_fit.inversion_coefficient(1 / 0.036, 0.036) == 0.01
    assert model_fit.inversion_coefficient(40.0, 0.036, floor=0.02) == 0.02


@pytest.mark.parametrize("gm_over_id, slope", [(float("nan"), 0.036), (22.0, 0.0), (-22.0, 0.036), ("22", 0.036)])
def test_inversion_coefficient_refuses_garbled_input(gm_over_id, slope):
    with pytest.raises(FitError):
        model_fit.inversion_coefficient(gm_over_id, slope)


def test_thermal_voltage_in_celsius():
    assert model_fit.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert model_fit.thermal_voltage(85) == pytest.approx(0.030863, rel=1e-4)
    assert model_fit.thermal_voltage(0.0) < model_fit.thermal_voltage(85.0)


@pytest.mark.parametrize("celsius", [float("nan"), "27", None, -300.0])
def test_thermal_voltage_refuses_a_garbled_temperature(celsius):
    with pytest.raises(FitError):
        model_fit.thermal_voltage(celsius)


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

def test_inline_swaps_the_amplifier_and_drops_the_schematic_core():
    lines = model_bench.inline("benches/step_fast.sp", "* model in place")
    text = "\n".join(lines)
    assert "* model in place" in text
    assert ".subckt navy_slice" in text
    assert "ota_core.spice" not in text
    assert "navy_amp.spice" not in text
    assert not any(line.lower().startswith(".include") for line in lines)


def test_inline_keeps_the_transistor_amplifier_without_a_model():
    text = "\n".join(model_bench.inline("benches/step_fast.sp", None))
    assert ".subckt navy_amp" in text
    assert "ota_core.spice" not in text


def test_inline_fails_on_a_missing_file():
    with pytest.raises(OSError):
        model_bench.inline("benches/no_such_bench.sp", None)


def test_model_text_wires_mid_and_chop_to_the_model():
    text = model_bench.model_text({"gm1_mid": 2e-5})
    assert ".subckt navy_amp VDD VSS INP INN OUT FAST MID CHOP" in text
    assert "Namp VDD VSS INP INN OUT FAST MID CHOP navy_amp_fit" in text
    assert "gm1_mid=2e-05" in text


# ----------------------------------------------------------------------------
# Input offset
# ----------------------------------------------------------------------------

def test_chop_offsets_known_answer():
    chopped, unchopped = model_fit.chop_offsets(1.3e-3, -0.9e-3)
    assert chopped == pytest.approx(1.1e-3, rel=1e-12)
    assert unchopped == pytest.approx(0.2e-3, rel=1e-12)


def test_chop_offsets_with_the_states_swapped_flip_the_chopped_part_only():
    chopped, unchopped = model_fit.chop_offsets(-0.9e-3, 1.3e-3)
    assert chopped == pytest.approx(-1.1e-3, rel=1e-12)
    assert unchopped == pytest.approx(0.2e-3, rel=1e-12)


def test_chop_offsets_of_equal_states_are_unchopped():
    assert model_fit.chop_offsets(-48e-6, -48e-6) == pytest.approx((0.0, -48e-6), abs=1e-15)


@pytest.mark.parametrize("low, high", [(float("nan"), 1e-3), (1e-3, float("inf")), (None, 1e-3),
                                       ("1e-3", 1e-3), (True, 0.0)])
def test_chop_offsets_refuse_a_garbled_value(low, high):
    with pytest.raises(FitError):
        model_fit.chop_offsets(low, high)


OFFSET_OUTPUT = """\
Circuit: navy_amp input offset in both CHOP states
offset_slow_low_mv = 1.3
offset_slow_high_mv = -0.9
offset_mid_low_mv = 0.25
offset_mid_high_mv = 0.75
offset_fast_low_mv = -2
offset_fast_high_mv = -2
"""


def test_offset_deck_output_is_read_in_volts():
    offsets = model_bench.read_offset(OFFSET_OUTPUT)
    assert offsets["slow"] == pytest.approx((1.3e-3, -0.9e-3), rel=1e-12)
    assert offsets["mid"] == pytest.approx((0.25e-3, 0.75e-3), rel=1e-12)
    assert offsets["fast"] == pytest.approx((-2e-3, -2e-3), rel=1e-12)


@pytest.mark.parametrize("old, new", [
    ("offset_mid_high_mv = 0.75\n", ""),
    ("offset_slow_low_mv = 1.3", "offset_slow_low_mv = 1.3.2"),
    ("offset_fast_low_mv = -2", "offset_fast_low_mv = nan"),
])
def test_offset_deck_output_missing_or_garbled_fails(old, new):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_offset(OFFSET_OUTPUT.replace(old, new))


# ----------------------------------------------------------------------------
# Miller capacitor in either view
# ----------------------------------------------------------------------------

SCHEMATIC = """
.subckt cs_stage VDD VSS OUT1 OUT
xdrv OUT OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.5
xcc OUT CZ sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
.ends cs_stage
.subckt ota_core VDD VSS INP INN OUT
xfc VDD VSS INP INN OUT1 fc_stage
xcs VDD VSS OUT1 OUT cs_stage
.ends ota_core
.subckt fc_stage VDD VSS INP INN OUT1
xin1 a INP TAIL VDD sky130_fd_pr__pfet_01v8 w=7 l=1
.ends fc_stage
.subckt fb_string OUT FB REF VSS
xcap_top FB OUT sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends fb_string
"""

EXTRACTED = """
.subckt ota_core VDD VSS INP INN OUT
X0 OUT OUT1 VSS VSS sky130_fd_pr__nfet_01v8 ad=1.35 pd=9.7 as=1.35 ps=9.7
+ w=7 l=0.5
X1 OUT CZ sky130_fd_pr__cap_mim_m3_1
+ l=18.5 w=18.5
.ends
"""


def test_miller_capacitor_found_below_the_core_in_the_schematic():
    cells = model_bench.subcircuits(SCHEMATIC)
    devices = [line for line in model_bench.devices_under(cells, "ota_core") if "cap_mim" in line]
    assert devices == ["xcc OUT CZ sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5"]


def test_miller_capacitor_found_in_the_flat_extraction():
    cells = model_bench.subcircuits(EXTRACTED)
    devices = [line for line in model_bench.devices_under(cells, "ota_core") if "cap_mim" in line]
    assert len(devices) == 1
    assert "w=18.5" in devices[0] and "l=18.5" in devices[0]


def test_subcircuit_that_holds_itself_fails():
    cells = model_bench.subcircuits(".subckt loop A\nx1 A loop\n.ends\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.devices_under(cells, "loop")


# ----------------------------------------------------------------------------
# Calibration of X's lower clamp
# ----------------------------------------------------------------------------

def test_clamp_steps_down_while_the_peak_is_low():
    assert model_fit.next_clamp([(0.1, 0.98)], 1.05, -0.3, 0.45) == pytest.approx(0.0)


def test_clamp_steps_up_while_the_peak_is_high():
    assert model_fit.next_clamp([(0.1, 1.10)], 1.05, -0.3, 0.45) == pytest.approx(0.2)


@pytest.mark.parametrize("points", [[(0.1, 1.00), (-0.1, 1.08)], [(-0.1, 1.08), (0.1, 1.00)]])
def test_clamp_takes_the_secant_inside_the_bracket(points):
    # the peak falls by 0.4 V per volt of clamp, so 1.05 V lies at -0.025 V
    assert model_fit.next_clamp(points, 1.05, -0.3, 0.45) == pytest.approx(-0.025)


def test_clamp_stays_within_its_limits():
    assert model_fit.next_clamp([(-0.25, 0.98)], 1.05, -0.3, 0.45) == pytest.approx(-0.3)
    assert model_fit.next_clamp([(0.42, 1.10)], 1.05, -0.3, 0.45) == pytest.approx(0.45)


@pytest.mark.parametrize("points", [[(0.1, 1.0, 2.0e-6), (0.0, 0.9, 2.6e-6)],
                                    [(0.0, 0.9, 2.6e-6), (0.1, 1.0, 2.0e-6)]])
def test_same_source_drops_points_at_another_current(points):
    assert model_fit.same_source(points, 2.62e-6) == [(0.0, 0.9)]


def test_same_source_refuses_a_current_that_is_not_positive():
    with pytest.raises(FitError):
        model_fit.same_source([(0.0, 0.9, 2.6e-6)], -1.0)


def test_clamp_without_points_fails():
    with pytest.raises(FitError):
        model_fit.next_clamp([], 1.05, -0.3, 0.45)


# ----------------------------------------------------------------------------
# Switching charge and toggle excursion
# ----------------------------------------------------------------------------

def _kicked(time, edge, final, kick, width=50e-9, start=0.85):
    """A level that steps from start to final at edge, with a kick that
    decays behind it."""
    after = time >= edge
    lag = np.clip(time - edge, 0, None)
    return np.where(after, final + kick * np.exp(-lag / width), start)


def test_stretch_grid_covers_the_stretch_and_weighs_to_one():
    grid, weight = model_fit.stretch_grid(5e-6, 15e-6)
    assert grid[0] == 5e-6 and grid[-1] == pytest.approx(15e-6)
    assert np.all(np.diff(grid) > 0)
    assert np.sum(weight) == pytest.approx(1.0, rel=0.01)
    assert np.count_nonzero(grid < 6e-6) > np.count_nonzero(grid > 6e-6)


def test_empty_stretch_fails():
    with pytest.raises(FitError):
        model_fit.stretch_grid(5e-6, 5e-6)


@pytest.mark.parametrize("kick", [0.04, -0.04])
def test_excursion_is_measured_from_the_final_value(kick):
    time = np.linspace(0, 20e-6, 20001)
    value = _kicked(time, 5e-6, 0.86, kick)
    assert model_fit.excursion(time, value, 5e-6, 20e-6) == pytest.approx(0.04, rel=0.02)


def test_excursion_of_a_settled_step_is_the_step_itself():
    time = np.linspace(0, 20e-6, 20001)
    value = _kicked(time, 5e-6, 0.86, 0.0)
    assert model_fit.excursion(time, value, 4e-6, 20e-6) == pytest.approx(0.01, rel=1e-6)


def test_excursion_of_a_garbled_record_fails():
    time = np.linspace(0, 20e-6, 201)
    value = _kicked(time, 5e-6, 0.86, 0.04)
    value[100] = np.nan
    with pytest.raises(FitError):
        model_fit.excursion(time, value, 5e-6, 20e-6)
    with pytest.raises(FitError):
        model_fit.excursion(time, value, 30e-6, 40e-6)


@pytest.mark.parametrize("model, transistors, expected", [
    (0.06, 0.04, 50.0),
    (0.04, 0.06, 100 / 3),
    (0.005, 0.010, 25.0),
    (0.010, 0.005, 25.0),
])
def test_excursion_error_known_answer_with_its_floor(model, transistors, expected):
    assert model_fit.excursion_error(model, transistors, 20e-3) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("model, transistors", [(float("nan"), 0.02), (0.02, -0.01), ("0.02", 0.02)])
def test_excursion_error_refuses_a_garbled_value(model, transistors):
    with pytest.raises(FitError):
        model_fit.excursion_error(model, transistors)


@pytest.mark.parametrize("model, expected", [
    ({"up": 0.030, "down": 0.050}, 50.0),
    ({"up": 0.060, "down": 0.040}, 100.0),
])
def test_toggle_error_is_the_worse_edge_in_either_order(model, expected):
    errors, worst = model_bench.toggle_errors(model, {"up": 0.030, "down": 0.100})
    assert errors["up"] == pytest.approx(abs(model["up"] - 0.03) / 0.03 * 100)
    assert worst == pytest.approx(expected)


def test_toggle_error_without_an_edge_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.toggle_errors({"up": 0.03}, {"up": 0.03, "down": 0.1})


def _out_record(path, up_kick, down_kick):
    time = np.linspace(0, model_bench.TOGGLE["t_stop"], 65001)
    out = _kicked(time, model_bench.TOGGLE["t_up"], 0.85, up_kick)
    out = np.where(time >= model_bench.TOGGLE["t_down"],
                   _kicked(time, model_bench.TOGGLE["t_down"], 0.85, down_kick), out)
    return write_wrdata(path / "toggle.dat", "time", time,
                        [("v(hold)", out), ("v(out)", out), ("i(vdd)", np.full_like(time, -5e-6))])


def test_toggle_excursions_read_each_edge_of_out(tmp_path):
    _out_record(tmp_path, 0.03, -0.08)
    excursions = model_bench.toggle_excursions(tmp_path)
    assert excursions["up"] == pytest.approx(0.03, rel=0.02)
    assert excursions["down"] == pytest.approx(0.08, rel=0.02)


def test_toggle_record_without_out_fails(tmp_path):
    time = np.linspace(0, model_bench.TOGGLE["t_stop"], 101)
    write_wrdata(tmp_path / "toggle.dat", "time", time, [("v(hold)", np.full_like(time, 0.85))])
    with pytest.raises(measure.MeasureError):
        model_bench.toggle_excursions(tmp_path)


def test_missing_charge_record_fails(tmp_path):
    with pytest.raises((measure.MeasureError, OSError)):
        model_bench.read_charge(tmp_path)


def test_deviation_from_final_known_answer_and_coverage():
    time = np.linspace(0, 10e-6, 10001)
    value = _kicked(time, 2e-6, 0.9, 0.05)
    grid, _ = model_fit.stretch_grid(2e-6, 10e-6)
    deviation = model_fit.deviation_from_final(time, value, grid)
    assert deviation[-1] == pytest.approx(0.0, abs=1e-9)
    assert deviation[0] == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(FitError):
        model_fit.deviation_from_final(time, value, grid + 5e-6)


def _charge_runs(truth):
    """Evaluator of a charge landing on a node through a first-order delay:
    a charge q and log delay d give q (1 - e^(-t/e^d)) on a 1 pF node."""
    time = np.linspace(0, 1e-6, 400)

    def shape(point):
        charge, delay = point
        return charge * 1e-15 / 1e-12 * (1 - np.exp(-time / math.exp(delay)))

    target = shape(truth)
    return lambda points: [(shape(point) - target) / 1e-3 for point in points]


def test_fit_by_runs_recovers_a_charge_and_its_delay():
    truth = (150.0, math.log(40e-9))
    point, cost = model_fit.fit_by_runs(_charge_runs(truth), [20.0, math.log(10e-9)], [1.0, 0.05],
                                        [-1000, math.log(1e-9)], [1000, math.log(1e-6)], iterations=30)
    assert point[0] == pytest.approx(150.0, rel=0.01)
    assert math.exp(point[1]) == pytest.approx(40e-9, rel=0.02)
    assert cost < 1e-3


def test_fit_by_runs_keeps_its_bounds():
    truth = (150.0, math.log(40e-9))
    point, _ = model_fit.fit_by_runs(_charge_runs(truth), [20.0, math.log(10e-9)], [1.0, 0.05],
                                     [-100, math.log(1e-9)], [100, math.log(1e-6)], iterations=20)
    assert point[0] <= 100.0


def test_fit_by_runs_fails_on_a_run_that_is_not_finite():
    def broken(points):
        return [np.array([np.nan, 1.0]) for _ in points]

    with pytest.raises(FitError):
        model_fit.fit_by_runs(broken, [0.0], [1.0], [-1.0], [1.0])


def test_fit_by_runs_fails_on_a_missing_run():
    def short(points):
        return [np.ones(3)]

    with pytest.raises(FitError):
        model_fit.fit_by_runs(short, [0.0, 0.0], [1.0, 1.0], [-1.0, -1.0], [1.0, 1.0])


def test_linear_fit_known_answer():
    columns = np.column_stack([np.linspace(0, 1, 20), np.linspace(1, -1, 20) ** 2])
    residual = -(columns @ np.array([3.0, -0.5]))
    coefficients, cost = model_fit.linear_fit(residual, columns)
    assert coefficients == pytest.approx([3.0, -0.5], rel=1e-9)
    assert cost == pytest.approx(0.0, abs=1e-18)


def test_linear_fit_refuses_garbled_columns():
    with pytest.raises(FitError):
        model_fit.linear_fit(np.ones(5), np.ones((4, 2)))
    with pytest.raises(FitError):
        model_fit.linear_fit(np.array([1.0, np.nan, 0.0]), np.ones((3, 1)))


def test_fit_by_runs_fails_when_the_runs_ignore_the_parameters():
    # a compiled model without the fitted parameters gives the same run for
    # every point, and the fit must not return its start as a result
    def ignored(points):
        return [np.linspace(-1.0, 1.0, 50) for _ in points]

    with pytest.raises(FitError):
        model_fit.fit_by_runs(ignored, [0.0, 0.0], [1.0, 1.0], [-10.0, -10.0], [10.0, 10.0])


@pytest.mark.parametrize("cost, reference, expected", [(1.0, 4.0, 0.5), (0.04, 1.0, 0.2)])
def test_relative_residual_known_answer(cost, reference, expected):
    assert model_fit.relative_residual(cost, reference, 0.8) == pytest.approx(expected)


@pytest.mark.parametrize("cost, reference", [(4.0, 4.0), (3.0, 4.0), (5.0, 4.0)])
def test_fit_that_cannot_improve_fails(cost, reference):
    with pytest.raises(FitError):
        model_fit.relative_residual(cost, reference, 0.8)


@pytest.mark.parametrize("cost, reference", [(1.0, 0.0), (float("nan"), 1.0), (-1.0, 1.0), ("1", 1.0)])
def test_relative_residual_refuses_garbled_costs(cost, reference):
    with pytest.raises(FitError):
        model_fit.relative_residual(cost, reference, 0.8)


def test_ignored_model_parameter_fails_the_run(tmp_path, monkeypatch):
    install_ngspice(tmp_path, monkeypatch,
                    "print('Warning: Model issue on line 13 :')\n"
                    "print('unrecognized parameter (qx_f_off) - ignored')\n")
    with pytest.raises(model_bench.BenchError, match="qx_f_off"):
        model_bench.run_deck(tmp_path / "run", "title\n.end\n")


def test_clean_run_passes(tmp_path, monkeypatch):
    install_ngspice(tmp_path, monkeypatch, "print('Circuit: title')\n")
    assert "Circuit" in model_bench.run_deck(tmp_path / "run", "title\n.end\n")
