import importlib.util
import math

import numpy as np
import pytest

from conftest import CASES
from meas.cal import cycles
from meas.frames import TFRAME, TSLOT
from meas.settle import settle_time

# Figures that make_cases.py built into the synthetic records
PREDICTION_16G = 2 * (2.5e-8 * 16 * 9.80665 / 5.0) / 3.5e-6
TRIM_UNIT_G = 16 * 2.7 / 236


# CONVERSION
def test_conv_figures(post):
    code, shown, _ = post("meas.conv", CASES / "conv", "--accel", "16")
    assert code == 0
    assert shown["prediction"] == pytest.approx(PREDICTION_16G, abs=1e-7)
    assert shown["density"] == pytest.approx(PREDICTION_16G + 0.005, abs=1e-6)
    assert shown["density_error"] == pytest.approx(0.005, abs=1e-6)
    assert shown["trim_code"] == 19
    assert shown["step_v"] == pytest.approx(0.158, abs=1e-7)
    assert -0.25 < shown["int1_min_v"] < 0 < 0.25 < shown["int1_max_v"] < 0.35
    assert -0.25 < shown["int2_min_v"] < 0 < 0.2 < shown["int2_max_v"] < 0.35


def test_conv_int1_sign_matters(post):
    code, shown, _ = post("meas.conv", CASES / "conv", "--accel", "16", "--int1-sign", "-1")
    assert code == 0
    assert abs(shown["density_error"] - 0.005) > 1e-3


def test_conv_prediction_follows_accel(post):
    code, shown, _ = post("meas.conv", CASES / "conv", "--accel", "-16")
    assert code == 0
    assert shown["prediction"] == pytest.approx(-PREDICTION_16G, abs=1e-7)


# CALIBRATION
def test_cal_figures(post):
    code, shown, _ = post("meas.cal", CASES / "cal")
    assert code == 0
    offset_after = 16 * 0.0015 / (0.0708 - 0.0015)
    assert shown["cycles"] == 187
    assert shown["trim_code"] == 19
    assert shown["pair_slope_v"] == pytest.approx(0.0015, abs=1e-9)
    assert shown["sense_slope_v"] == pytest.approx(0.0708, abs=1e-9)
    assert shown["offset_after_g"] == pytest.approx(offset_after, rel=1e-6)
    assert shown["offset_before_g"] == pytest.approx(offset_after - 7 * TRIM_UNIT_G, rel=1e-6)


def edge_times(count):
    return 2 * TSLOT + TFRAME * np.arange(count)


@pytest.mark.parametrize("delay, expected", [
    (4e-9, 187),           # DONE a few ns after the FRAME edge that raised it
    (-10e-9, 187),         # DONE's crossing slightly ahead of FRAME's
    (0.0, 187),
    (TFRAME / 2, 187),
    (TFRAME - 40e-9, 187),
    (TFRAME - 20e-9, 188),
    (-40e-9, 186),
])
def test_cycles_convention(delay, expected):
    frames = edge_times(200)
    reset_rise = 1.3 * TSLOT
    assert cycles(frames, reset_rise, frames[186] + delay) == expected


def test_cycles_counts_from_reset_release():
    frames = edge_times(200)
    assert cycles(frames, frames[3] + 1e-9, frames[189] + 4e-9) == 186
    assert cycles(frames, frames[3] - 1e-9, frames[189] + 4e-9) == 187
    with pytest.raises(ValueError):
        cycles(frames, frames[10], frames[5])


# OFFSET BENCH
def test_offset_figures(post):
    code, shown, _ = post("meas.offset", CASES / "offset")
    assert code == 0
    null = 0.004 * 31 / 0.0066
    assert shown["slope0_v"] == pytest.approx(-0.004, abs=1e-9)
    assert shown["slope31_v"] == pytest.approx(0.0026, abs=1e-9)
    assert shown["trim_use"] == pytest.approx(abs(2 * null - 31) / 31, rel=1e-6)
    assert shown["offset_steps"] == pytest.approx(null - 15.5, rel=1e-6)


# STAGE STEP
# Both records end each pulse with a 0.6 mV kick from the slot's own switches (make_cases.py)
STEP_WIDTH = 234e-9
STEP_GUARD = 2e-9


def settle(tau, width=STEP_WIDTH - STEP_GUARD):
    tail = math.exp(-width / tau)
    return -tau * math.log(1e-3 * (1 - tail) + tail)


@pytest.mark.parametrize("case, step_v", [
    ("step", -0.3162 * (1 - math.exp(-(STEP_WIDTH - STEP_GUARD) / 15e-9))),
    ("step_swapped", -0.3162 * (1 - math.exp(-(STEP_WIDTH - STEP_GUARD) / 20e-9))),
])
def test_step_figures(post, case, step_v):
    # the 20 ns pulse is the slow one whether it comes first or last
    code, shown, _ = post("meas.step", CASES / case)
    assert code == 0
    assert shown["settle_ns"] == pytest.approx(settle(20e-9) * 1e9, rel=1e-3)
    assert shown["step_v"] == pytest.approx(step_v, abs=1e-8)


def test_step_reading_on_the_edge_counts_the_kick():
    # the final value taken where AMP falls, as before the guard, reads the whole window
    data = np.loadtxt(CASES / "step" / "step.txt", skiprows=1)
    time, output = data[:, 0], data[:, 1] - data[:, 2]
    start = 50e-9
    on_edge = settle_time(time, output, start, start + STEP_WIDTH)
    assert on_edge > 0.9 * STEP_WIDTH
    assert on_edge > 1.5 * settle(20e-9)


# MISSING AND GARBLED INPUT
SCRIPTS = [("meas.conv", "conv", ["--accel", "16"]), ("meas.cal", "cal", []),
           ("meas.offset", "offset", []), ("meas.step", "step", [])]


@pytest.mark.parametrize("module, bench, arguments", SCRIPTS)
def test_garbled_file_fails(post, module, bench, arguments):
    code, printed, message = post(module, CASES / f"{bench}_garbled", *arguments)
    assert code != 0
    assert " = " not in printed
    assert f"{bench}.txt" in message


@pytest.mark.parametrize("module, bench, arguments", SCRIPTS)
def test_missing_file_fails(post, tmp_path, module, bench, arguments):
    code, printed, message = post(module, tmp_path, *arguments)
    assert code != 0
    assert " = " not in printed
    assert str(tmp_path / f"{bench}.txt") in message


@pytest.mark.parametrize("module, bench, arguments", SCRIPTS)
def test_empty_file_fails(post, tmp_path, module, bench, arguments):
    (tmp_path / f"{bench}.txt").write_text("")
    code, printed, message = post(module, tmp_path, *arguments)
    assert code != 0 and " = " not in printed and "empty" in message


@pytest.mark.parametrize("vdd", ["", "abc", "-1.2", "nan"])
def test_bad_supply_fails(post, vdd):
    code, printed, message = post("meas.step", CASES / "step", vdd=vdd)
    assert code != 0 and " = " not in printed and "SIGNOFF_VDD" in message


def test_truncated_record_fails(post, tmp_path):
    lines = (CASES / "cal" / "cal.txt").read_text().splitlines(keepends=True)
    (tmp_path / "cal.txt").write_text("".join(lines[:len(lines) * 9 // 10]))
    code, printed, message = post("meas.cal", tmp_path)
    assert code != 0 and " = " not in printed and "FRAME edge" in message


def test_conv_needs_accel(post):
    code, _, message = post("meas.conv", CASES / "conv")
    assert code != 0 and "--accel" in message


# CASE FILES
def test_cases_match_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)
    for folder in generator.FOLDERS:
        for path in (tmp_path / folder).iterdir():
            assert path.read_bytes() == (CASES / folder / path.name).read_bytes(), path.name
