# ---------------------------------------------------------------------------
# test_model.py : model of the charge gain on hand-worked cases
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
from conftest import CASES

from okelo_pulse import model
from okelo_pulse.waves import BadInput

PARAMETERS = {
    "cf_sensitive_ff": 85.0,
    "cf_bright_ff": 1360.0,
    "tau_sensitive_ns": 1000.0,
    "tau_bright_ns": 16000.0,
    "ratio_sensitive": 1.0,
    "ratio_bright": 1.0,
}


def exponential(tau_rise=22e-9, charge=330e-15, length=3e-6, points=30001):
    time = np.linspace(0, length, points)
    return time, charge / tau_rise * np.exp(-time / tau_rise)


def write(path, values):
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


# nominal gain
def test_nominal_gain_is_one_over_sixteen_cf():
    gain = model.charge_gain(1.0, 0.0, 1.0, 85e-15)
    assert gain * 1e-12 == pytest.approx(0.7353, rel=1e-3)


def test_loss_and_kept_share_lower_the_gain():
    assert model.charge_gain(1.0, 0.1, 0.9, 85e-15) == pytest.approx(0.81 / (16 * 85e-15))
    assert model.charge_gain(1.02, 0.0, 1.0, 85e-15) > model.charge_gain(1.0, 0.0, 1.0, 85e-15)


# ballistic deficit
def test_ballistic_matches_closed_form():
    # (tau_r/tau_f)^(tau_r/(tau_f - tau_r)) with 22 ns and 1 us: 0.9177
    time, anode = exponential()
    kept, peak = model.ballistic(time, anode, 1e-6)
    assert kept == pytest.approx(0.9177, abs=2e-3)
    # peak at tau_f tau_r/(tau_f - tau_r) ln(tau_f/tau_r): 85.9 ns
    assert peak * 1e9 == pytest.approx(85.9, abs=1.0)


def test_ballistic_without_shunt_keeps_everything():
    time, anode = exponential()
    kept, _ = model.ballistic(time, anode, math.inf)
    assert kept == pytest.approx(1.0, abs=1e-3)


def test_shorter_shunt_keeps_less():
    time, anode = exponential()
    assert model.ballistic(time, anode, 0.5e-6)[0] < model.ballistic(time, anode, 2e-6)[0]


# anode loop loss
def test_anode_loss_of_a_perfect_copy_is_zero():
    time, anode = exponential()
    loss = model.anode_loss(time, anode, anode / 16 * 1.02, 1.02, time[-1])
    assert loss == pytest.approx(0.0, abs=1e-9)


def test_anode_loss_sign():
    time, anode = exponential()
    assert model.anode_loss(time, anode, anode / 32, 1.0, time[-1]) == pytest.approx(0.5)
    assert model.anode_loss(time, anode, anode / 8, 1.0, time[-1]) == pytest.approx(-1.0)


# gain error
def test_gain_error_is_a_magnitude_in_both_orders():
    assert model.gain_error_pct(1.05, 1.0) == pytest.approx(5.0)
    assert model.gain_error_pct(0.95, 1.0) == pytest.approx(5.0)
    assert model.gain_error_pct(1.0, 0.5) == pytest.approx(100.0)


def test_burst_gain_of_a_known_set():
    time, anode = exponential()
    gain, terms = model.burst_gain(PARAMETERS, (time, anode, anode / 16), "sensitive")
    assert gain * 1e-12 == pytest.approx(0.7353 * 0.9177, rel=3e-3)
    assert terms["loss"] == pytest.approx(0.0, abs=1e-9)


# parameter file
def test_parameters_read(tmp_path):
    values = model.read_parameters(write(tmp_path / "parameters.txt", PARAMETERS))
    assert values["cf_bright_ff"] == 1360.0


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BadInput):
        model.read_parameters(tmp_path / "absent.txt")


def test_garbled_parameter_file_fails():
    with pytest.raises(BadInput, match="line 3"):
        model.read_parameters(CASES / "garbled_parameters.txt")


def test_missing_parameter_fails(tmp_path):
    values = dict(PARAMETERS)
    del values["ratio_bright"]
    with pytest.raises(BadInput, match="ratio_bright"):
        model.read_parameters(write(tmp_path / "parameters.txt", values))


def test_negative_parameter_fails(tmp_path):
    with pytest.raises(BadInput, match="cf_sensitive_ff"):
        model.read_parameters(write(tmp_path / "parameters.txt", {**PARAMETERS, "cf_sensitive_ff": -85}))
