# ============================================================================
# test_model.py  difference equation, kT/C, THD and noise arithmetic
# ============================================================================
import json

import numpy as np
import pytest

from kemscfilter import model, pole, post
from kemscfilter.waveform import MeasureError

C1 = 0.4e-12


def ideal(**changes):
    values = {"c1": C1, "cc": 0.0, "cx": 0.0, "cin": 0.0, "temperature": 27.0}
    values.update(changes)
    return model.Parameters(**values)


# ----------------------------------------------------------------------------
# Pole and cutoff
# ----------------------------------------------------------------------------

def test_ideal_pole():
    parameters = ideal()
    assert model.alpha_eff(parameters) == pytest.approx(15)
    assert model.pole(parameters) == pytest.approx(15 / 16)


def test_ideal_step_gives_the_equation(tmp_path):
    record = model.step_record(model.Filter(ideal()), 1e6, 1.8, tmp_path / "step.dat")
    figures = post.measure_step(record, 1.8, 1e6)
    assert figures["f3db_hz"] == pytest.approx(10275, abs=1)
    assert figures["f3db_hz"] == pytest.approx(pole.f3db(15, 1e6), rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("cc, cx, alpha", [(0.02e-12, 0.0, 15 / 1.05), (0.0, 0.6e-12, 16.5)])
def test_parasitics_move_the_pole_their_own_way(tmp_path, cc, cx, alpha):
    parameters = ideal(cc=cc, cx=cx)
    assert model.alpha_eff(parameters) == pytest.approx(alpha)
    record = model.step_record(model.Filter(parameters), 1e6, 1.8, tmp_path / "step.dat")
    assert post.measure_step(record, 1.8, 1e6)["alpha"] == pytest.approx(alpha, rel=1e-6)


def test_injection_and_buffer_shift_the_output():
    vin = np.linspace(0.2, 0.6, 9)
    parameters = ideal(injection_vin=vin.tolist(), injection_q=(-1e-15 * np.ones(9)).tolist(),
                       transfer_vin=vin.tolist(), transfer_vout=(0.998 * vin + 2e-3).tolist())
    filter_model = model.Filter(parameters)
    state, output = filter_model.run(np.full(400, 0.4), x0=0.4)
    assert state[-1] == pytest.approx(0.4 - 1e-15 / C1, abs=1e-9)
    assert output[-1] == pytest.approx(0.998 * (0.4 - 2.5e-3) + 2e-3, abs=1e-9)


# ----------------------------------------------------------------------------
# Two sections in cascade
# ----------------------------------------------------------------------------

def test_ideal_cascade_has_the_equations_coefficients():
    a1, a2 = model.Cascade(ideal(), ideal()).coefficients
    assert a1 == pytest.approx(233 / 128, abs=1e-12)
    assert a2 == pytest.approx(3375 / 4096, abs=1e-12)


def test_cascade_settles_at_its_input():
    state, output = model.Cascade(ideal(), ideal()).run(np.full(1000, 0.5), x0=0.3)
    assert state[0] == 0.3
    assert state[-1] == pytest.approx(0.5, abs=1e-9)
    assert np.all(np.diff(state) >= 0)


@pytest.mark.parametrize("first, second", [({"cx": 0.6e-12}, {}), ({}, {"cx": 0.6e-12})])
def test_cascade_recursion_is_its_state_matrix(first, second):
    # a1 and a2 are the trace and determinant, so the XB samples obey the
    # second-order recursion exactly, whichever section carries the load
    cascade = model.Cascade(ideal(**first), ideal(**second))
    state, _ = cascade.run(np.full(60, 0.5), x0=0.3)
    a1, a2 = cascade.coefficients
    b = 1 - a1 + a2
    assert np.allclose(state[2:], a1 * state[1:-1] - a2 * state[:-2] + b * 0.5, atol=1e-12)


def test_load_on_xa_and_on_xb_differ():
    loaded_a = model.Cascade(ideal(cx=0.6e-12), ideal()).coefficients
    loaded_b = model.Cascade(ideal(), ideal(cx=0.6e-12)).coefficients
    assert loaded_a[1] == pytest.approx(loaded_b[1], rel=0.02)
    assert abs(loaded_a[0] - loaded_b[0]) > 1e-4


def test_ideal_cascade_step_gives_the_equation(tmp_path):
    record = model.step_record(model.Cascade(ideal(), ideal()), 1e6, 1.8, tmp_path / "step2.dat",
                               before=model.STEP2_CYCLES, after=model.STEP2_AFTER)
    figures = post.measure_step2(record, 1.8, 1e6)
    assert figures["f3db_hz"] == pytest.approx(3704.7, abs=0.1)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["alpha_a"] == pytest.approx(15, rel=1e-6)
    assert figures["alpha_b"] == pytest.approx(15, rel=1e-6)


def test_cascade_step_reads_each_sections_load(tmp_path):
    # a heavier XB slows the second section alone
    cascade = model.Cascade(ideal(), ideal(cx=0.4e-12))
    record = model.step_record(cascade, 1e6, 1.8, tmp_path / "step2.dat",
                               before=model.STEP2_CYCLES, after=model.STEP2_AFTER)
    figures = post.measure_step2(record, 1.8, 1e6)
    assert figures["alpha_a"] == pytest.approx(15, rel=1e-6)
    assert figures["alpha_b"] == pytest.approx(16, rel=1e-6)
    assert figures["f3db2_err_pct"] < -1


def test_cascade_injection_on_core_a_alone():
    vin = np.linspace(0.2, 0.6, 9)
    charges = (-1e-15 * np.ones(9)).tolist()
    first = ideal(injection_vin=vin.tolist(), injection_q=charges)
    second = ideal(injection_vin=vin.tolist(), injection_q=(-5e-15 * np.ones(9)).tolist())
    state, _ = model.Cascade(first, second).run(np.full(2000, 0.4), x0=0.4)
    assert state[-1] == pytest.approx(0.4 - 1e-15 / C1, abs=1e-9)


def test_cascade_without_capacitance_is_rejected():
    with pytest.raises(MeasureError, match="XB"):
        model.Cascade(ideal(), ideal(cx=-15 * C1))


def test_zero_noise_without_seed():
    state, _ = model.Filter(ideal()).run(np.full(200, 0.4))
    assert np.all(state == 0.4)


# ----------------------------------------------------------------------------
# kT/C
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cc, cx", [(0.0, 0.0), (0.012e-12, 0.12e-12)])
def test_stationary_variance_is_kt_over_shared_capacitance(cc, cx):
    parameters = ideal(cc=cc, cx=cx, temperature=125.0)
    closed = model.BOLTZMANN * 398.15 / (15 * C1 + cx)
    assert model.sampled_noise_variance(parameters) == pytest.approx(closed, rel=1e-12)
    assert np.sqrt(model.sampled_noise_variance(parameters)) == pytest.approx(
        30.27e-6 if cx == 0 else 29.97e-6, rel=1e-3)


def test_simulated_noise_matches_kt_over_c():
    parameters = ideal(temperature=125.0)
    state, _ = model.Filter(parameters).run(np.full(200000, 0.4), x0=0.4, seed=3)
    measured = np.var(state[1000:])
    assert measured == pytest.approx(model.sampled_noise_variance(parameters), rel=0.03)


def test_share_noise_terms():
    # C1's sampling noise through (1 - p)^2 plus S2's noise on X
    kt = model.BOLTZMANN * 300.15
    sampling, shared = C1, 15 * C1
    expected = (1 / 16) ** 2 * kt / sampling + kt * sampling / (shared * 16 * C1)
    assert model.share_noise_variance(sampling, shared, 27.0) == pytest.approx(expected, rel=1e-12)


def test_band_fraction():
    p = 15 / 16
    assert model.band_fraction(p, 0.0, 1e6) == pytest.approx(1)
    theta = np.linspace(0, np.pi, 200001)
    density = 1 / (1 - 2 * p * np.cos(theta) + p ** 2)
    low = theta < 2 * np.pi * 10e3 / 1e6
    numeric = 1 - np.trapezoid(density[low], theta[low]) / np.trapezoid(density, theta)
    assert model.band_fraction(p, 10e3, 1e6) == pytest.approx(numeric, rel=1e-3)
    with pytest.raises(MeasureError, match="empty"):
        model.band_fraction(p, 600e3, 1e6)


# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------

def tone(count=40000, cycles=0.005, second=0.0, third=0.0):
    angle = 2 * np.pi * cycles * np.arange(count)
    return 0.4 + 0.15 * np.sin(angle) + second * np.sin(2 * angle + 0.3) + third * np.sin(3 * angle)


def test_pure_tone_has_no_distortion():
    assert model.thd_db(tone(), 0.005) < -200


@pytest.mark.parametrize("second, third, expected", [
    (1.5e-3, 0.0, -40.0),
    (1.5e-4, 0.0, -60.0),
    (1.5e-3, 1.5e-3, -40.0 + 10 * np.log10(2)),
])
def test_known_harmonics(second, third, expected):
    assert model.thd_db(tone(second=second, third=third), 0.005) == pytest.approx(expected, abs=1e-6)


def test_partial_period_is_rejected():
    with pytest.raises(MeasureError, match="whole number"):
        model.thd_db(tone(count=40100), 0.005)


# ----------------------------------------------------------------------------
# Noise integration
# ----------------------------------------------------------------------------

def test_flat_density():
    frequency = np.logspace(1, 6, 51)
    rms = model.integrate_density(frequency, np.full(51, 100e-9), 10, 500e3)
    assert rms == pytest.approx(100e-9 * np.sqrt(500e3 - 10), rel=1e-9)


def test_flicker_density():
    frequency = np.logspace(1, 6, 51)
    density = 1e-6 / np.sqrt(frequency)
    rms = model.integrate_density(frequency, density, 10, 1e5)
    assert rms == pytest.approx(1e-6 * np.sqrt(np.log(1e4)), rel=1e-9)


def test_band_outside_sweep():
    with pytest.raises(MeasureError, match="not inside"):
        model.integrate_density([10, 100], [1e-8, 1e-8], 10, 1e3)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    parameters = ideal(cc=1e-14, injection_vin=[0.2, 0.3, 0.4, 0.5], injection_q=[0, 1e-16, 2e-16, 3e-16])
    loaded = model.Parameters.load(parameters.save(tmp_path / "parameters.json"))
    assert loaded == parameters


def test_missing_parameter_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        model.Parameters.load(tmp_path / "parameters.json")


@pytest.mark.parametrize("text, reason", [
    ("{\"c1\": 4e-13, \"cc\": ", "garbled"),
    ("[1, 2]", "no table"),
    (json.dumps({"c1": 4e-13, "cc": 0, "cx": 0, "temperature": 27}), "missing cin"),
    (json.dumps({"c1": 4e-13, "cc": 0, "cx": 0, "cin": 0, "temperature": 27, "c3": 1}), "unknown c3"),
    (json.dumps({"c1": "big", "cc": 0, "cx": 0, "cin": 0, "temperature": 27}), "c1 is not a finite"),
    (json.dumps({"c1": -4e-13, "cc": 0, "cx": 0, "cin": 0, "temperature": 27}), "not positive"),
    (json.dumps({"c1": 4e-13, "cc": 0, "cx": 0, "cin": 0, "temperature": 27,
                 "transfer_vin": [0.2, 0.3], "transfer_vout": [0.2]}), "differ in length"),
])
def test_garbled_parameter_file(tmp_path, text, reason):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        model.Parameters.load(path)


def test_input_outside_the_transfer_curve():
    vin = np.linspace(0.2, 0.6, 9)
    filter_model = model.Filter(ideal(transfer_vin=vin.tolist(), transfer_vout=vin.tolist()))
    with pytest.raises(MeasureError, match="leaves the transfer"):
        filter_model.run(np.full(10, 0.7))
