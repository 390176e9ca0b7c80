import math
from dataclasses import replace

import numpy as np
import pytest

from meas.density import prediction
from model import frame
from model.density import conversion, density
from model.frame import Noise, Params, State
from model.spectrum import in_band

# ideal blocks, no trim residual, no noise and no electrostatic force
IDEAL = Params(c_unit=0.0, c_round=0.0, noise=False, electrostatic=False)
RATE = 1.024e6
POINTS = 2 ** 17


# SENSOR
def test_sensor_at_16g():
    c_plus, c_minus = frame.sensor(frame.deflection(16, IDEAL), IDEAL)
    assert c_plus == pytest.approx(644.5e-15, abs=0.1e-15)
    assert c_minus == pytest.approx(408.5e-15, abs=0.1e-15)


def test_electrostatic_force_softens():
    mean_square = frame.stator_mean_square(IDEAL, cal=False)
    assert mean_square == pytest.approx(((0.35 ** 2) + 0.25 ** 2 + 0.05 ** 2 + 0.25 ** 2) / 4)
    assert frame.electrostatic_force(0.0, mean_square, IDEAL) == 0.0
    x = 0.5e-6
    c_plus, c_minus = frame.sensor(x, IDEAL)
    expected = 0.5 * mean_square * (c_plus / 3.0e-6 - c_minus / 4.0e-6)
    assert frame.electrostatic_force(x, mean_square, IDEAL) == pytest.approx(expected, rel=1e-12)
    assert frame.electrostatic_force(-x, mean_square, IDEAL) == pytest.approx(-expected, rel=1e-12)


def test_brownian_noise_density():
    sigma = frame.brownian_sigma(replace(IDEAL, temp_c=26.85))
    density_g = sigma / math.sqrt(RATE / 2) / IDEAL.mass / 9.80665
    assert density_g == pytest.approx(15.8e-6, rel=0.02)


# CHARGE AMPLIFIERS
def test_converter_output():
    delta = 236e-15
    assert frame.converter(delta, 1, 1.0, IDEAL, 0.0) == pytest.approx(0.6 * 0.236, rel=1e-9)
    assert frame.converter(delta, -1, 1.0, IDEAL, 0.0) == pytest.approx(-0.6 * 0.236, rel=1e-9)


def test_dac_stage_output():
    assert frame.dac_stage(1.053e-12, True, 1.0, IDEAL, 0.0) == pytest.approx(0.3159, rel=1e-9)
    assert frame.dac_stage(1.053e-12, False, 1.0, IDEAL, 0.0) == 0.0


def test_finite_gain_factors():
    assert frame.closed_loop(1000.0, 3.25e-12, 1e-12) == pytest.approx(1 / 1.00425, rel=1e-12)
    assert frame.integrator_factors(math.inf, 800e-15, 800e-15) == (1.0, 1.0)
    pole, factor = frame.integrator_factors(1000.0, 800e-15, 800e-15)
    assert factor == pytest.approx(1 / 1.002, rel=1e-12)
    assert pole == pytest.approx(1.001 / 1.002, rel=1e-12)


def test_trim_capacitance():
    unit = IDEAL.c_unit or 2.743e-15
    p = replace(IDEAL, c_unit=unit, c_round=unit)
    assert frame.trim_capacitance(16, False, p) == pytest.approx(unit)
    assert frame.trim_capacitance(16, True, p) == pytest.approx(0.0, abs=1e-30)
    assert frame.trim_capacitance(0, False, p) == pytest.approx(-31 * unit)


# LOOP
@pytest.mark.parametrize("accel", [16.0, 7.0, 0.0, -16.0])
def test_ideal_loop_density_is_charge_balance(accel):
    c_plus, c_minus = frame.sensor(frame.deflection(accel, IDEAL), IDEAL)
    balance = 2 * (c_plus - c_minus) / (c_plus + c_minus)
    assert density(IDEAL, 16, accel) == pytest.approx(balance, abs=1e-3)
    assert balance == pytest.approx(prediction(accel), abs=1e-9)


def test_doubled_c1_fails_the_known_answer():
    wrong = replace(IDEAL, c1=2 * IDEAL.c1)
    assert abs(density(wrong, 16, 16.0) - prediction(16.0)) > 0.1


def test_swapped_chop_sign_fails_the_known_answer(monkeypatch):
    right = frame.int1_step

    def swapped(int1, conv, chop, *rest):
        return right(int1, conv, -chop, *rest)

    monkeypatch.setattr(frame, "int1_step", swapped)
    assert abs(density(IDEAL, 16, 16.0) - prediction(16.0)) > 0.1


def test_trim_residual_of_code_16():
    p = replace(IDEAL, c_unit=2.743e-15)
    assert density(p, 16, 0.0) == pytest.approx(2 * 2.743e-15 / 1e-12, abs=1e-3)


def test_converter_offset_is_chopped():
    p = replace(IDEAL, offset_conv=20e-3)
    assert density(p, 16, 16.0) == pytest.approx(prediction(16.0), abs=1e-3)


def test_dac_offset_is_a_gain_error():
    p = replace(IDEAL, offset_dac=4e-3)
    expected = prediction(16.0) * 0.3159 / (0.3159 + 4e-3)
    assert density(p, 16, 16.0) == pytest.approx(expected, abs=1.5e-3)


def test_conversion_window_is_161_edges():
    _, record = conversion(IDEAL, 16, 16.0)
    assert len(record.bits) == 163


# TRIM SEARCH
@pytest.mark.parametrize("units, code", [(-8.5, 20), (8.5, 11), (0.5, 15), (-0.5, 16)])
def test_search_finds_balance(units, code):
    unit = 2.743e-15
    p = replace(IDEAL, c_unit=unit, c_round=unit, c_pair_p=500e-15 + units * unit)
    found, _ = frame.trim_search(State(), p, Noise.draw(200, p, 1))
    assert found == code


# SPECTRUM
def tone(amplitude=0.45, harmonic=0.0, sigma=0.0, seed=3):
    n = np.arange(POINTS)
    phase = 2 * np.pi * 7 * n / POINTS
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(phase) + harmonic * np.sin(3 * phase) + sigma * rng.standard_normal(POINTS)


@pytest.mark.parametrize("band_hz, bins", [(25000.0, 3200), (250.0, 32)])
def test_sndr_of_tone_in_white_noise(band_hz, bins):
    sigma = 1e-3
    expected = 10 * math.log10((0.45 ** 2 / 2) / (sigma ** 2 * bins / (POINTS / 2)))
    # a 250 Hz band holds 25 noise bins, so one record reads within about 1 dB; average ten
    seeds = 1 if bins > 1000 else 10
    floors = [10 ** (-in_band(tone(sigma=sigma, seed=seed), RATE, 7, band_hz)["snr_db"] / 10)
              for seed in range(seeds)]
    assert -10 * math.log10(np.mean(floors)) == pytest.approx(expected, abs=0.4)


def test_hd3_of_tone():
    result = in_band(tone(harmonic=0.45e-4, sigma=1e-7), RATE, 7, 250.0)
    assert result["hd3_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert result["sndr_db"] == pytest.approx(80.0, abs=0.5)
    assert result["snr_db"] > 100


def test_spectrum_refuses_garbled_records():
    with pytest.raises(ValueError):
        in_band(np.full(POINTS, np.nan), RATE, 7, 250.0)
    with pytest.raises(ValueError):
        in_band(tone()[:10], RATE, 7, 250.0)
    with pytest.raises(ValueError):
        in_band(tone(), RATE, 40, 250.0)
