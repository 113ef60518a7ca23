# ----------------------------------------------------------------------------
# test_model_fit.py    fits and deck assembly of the model bench
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

KNOWN = {"gm1": 33e-6, "r1": 60e6, "c1": 80e-15, "gm2": 130e-6, "ro": 0.7e6,
         "co": 30e-15, "rz": 65e3, "tau1": 27e-9}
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
    assert fit["cin"] == pytest.approx(36e-15, rel=0.01)
    assert fit["cdiff"] == pytest.approx(10e-15, rel=0.05)
    assert fit["clag"] == pytest.approx(59e-15, rel=0.05)
    assert fit["tlag"] == pytest.approx(0.56e-6, rel=0.1)


def test_input_capacitance_without_lag_has_none():
    fit = model_fit.input_capacitance(*_admittance(36e-15, 50e-15))
    assert fit["cdiff"] == pytest.approx(50e-15, rel=0.01)
    assert fit["clag"] < 1e-15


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


def test_step_features_read_both_slopes_and_the_peak():
    time, value, t_up, t_down = _step(1.1e6, 2.3e6, 1.07)
    features = model_fit.step_features(time, value, t_up, t_down)
    assert features["rise_slope"] == pytest.approx(1.1e6, rel=0.01)
    assert features["fall_slope"] == pytest.approx(2.3e6, rel=0.01)
    assert features["peak"] == pytest.approx(1.07, abs=1e-3)


def test_step_features_refuse_a_step_that_never_rises():
    time, value, t_up, t_down = _step(1.1e6, 2.3e6, 1.07)
    with pytest.raises(FitError):
        model_fit.step_features(time, 1.2 - value, t_up, t_down)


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


def test_recovery_time_refuses_a_record_without_change():
    time = np.linspace(0, 80e-6, 8001)
    with pytest.raises(FitError):
        model_fit.recovery_time(time, np.full_like(time, 5e-6), 10e-6, 80e-6)


def _toggle(least, dead_time):
    time = np.linspace(0, 40e-6, 40001)
    supply = np.where(time < 5e-6, 3.5e-6, 17e-6)
    dip = (time >= 5e-6) & (time < 5e-6 + dead_time)
    supply[dip] = least
    return time, supply


def test_bias_dip_reads_depth_and_dead_time():
    time, supply = _toggle(0.7e-6, 12e-6)
    dip = model_fit.bias_dip(time, supply, 5e-6, 40e-6, 17e-6, 0.07)
    assert dip["depth"] == pytest.approx(0.7 / 17, rel=1e-3)
    assert dip["dead_time"] == pytest.approx(12e-6, rel=1e-3)
    drop = -0.07 * math.log(0.7 / 17)
    assert 1 / (1 + dip["cgates"]) == pytest.approx(1 - drop, rel=1e-6)
    assert dip["tline"] == pytest.approx(12e-6 / math.log(drop / (0.07 * math.log(2))), rel=1e-6)


def test_bias_dip_longer_dead_time_gives_longer_recharge():
    short = model_fit.bias_dip(*_toggle(0.7e-6, 6e-6), 5e-6, 40e-6, 17e-6, 0.07)
    long = model_fit.bias_dip(*_toggle(0.7e-6, 12e-6), 5e-6, 40e-6, 17e-6, 0.07)
    assert long["tline"] == pytest.approx(2 * short["tline"], rel=1e-3)


def test_bias_dip_without_a_dip_has_no_gate_charge():
    time, supply = _toggle(12e-6, 1e-6)
    assert model_fit.bias_dip(time, supply, 5e-6, 40e-6, 17e-6, 0.07)["cgates"] == 0.0


def test_bias_dip_that_never_recovers_fails():
    time, supply = _toggle(0.7e-6, 50e-6)
    with pytest.raises(FitError):
        model_fit.bias_dip(time, supply, 5e-6, 40e-6, 17e-6, 0.07)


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
