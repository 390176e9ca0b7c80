import numpy as np
import pytest

from meas.density import conversion, density, prediction, swing, window

STEP = 0.158                    # int1 change for one bit, volts
TOLERANCE = 1e-3


def modulator(u, frames, step=STEP):
    """Per-edge int1 (after slot B) and bit (latched at the end of the frame before).

    Frame equations as built: int1 adds the input and subtracts the bit of the
    previous frame in slot B, int2 takes int1's new value and its own DAC term
    in slot D, and the comparator latches int2's sign at the end of slot D.
    """
    y1 = np.zeros(frames)
    bits = np.zeros(frames)
    int1 = int2 = 0.0
    bit = 1.0
    for n in range(frames):
        bits[n] = bit
        int1 += step * (u - bit)
        int2 += 0.5 * (int1 - step * bit)
        y1[n] = int1
        bit = 1.0 if int2 >= 0 else -1.0
    return bits, y1


def find_window(bits, y1, ends_differ, least_change):
    """First k = 1 index whose end bits and int1 change meet the conditions."""
    for first in range(len(bits) - 161):
        start, end = first + 32, first + 160
        differ = bits[start] != bits[end]
        if differ == ends_differ and abs(y1[end] - y1[start]) >= least_change * STEP:
            return first
    raise AssertionError("no window found in the record")


@pytest.mark.parametrize("u", [0.448, 0.0, -0.448, -0.1])
def test_density_of_modulator_matches_input(u):
    bits, y1 = modulator(u, 400)
    for first in (0, 17, 100):
        assert conversion(bits, y1, STEP, first) == pytest.approx(u, abs=TOLERANCE)


def test_density_accepts_zero_one_bits():
    bits, y1 = modulator(0.3, 300)
    levels = (bits > 0).astype(int)
    assert conversion(levels, y1, STEP, 5) == pytest.approx(conversion(bits, y1, STEP, 5), abs=1e-12)


def test_one_frame_slip_is_caught():
    u = 0.448
    bits, y1 = modulator(u, 600)
    first = find_window(bits, y1, ends_differ=True, least_change=0.0)
    start, end = first + 32, first + 160

    right = density(bits[start + 1:end + 1], y1[start], y1[end], STEP)
    bits_early = density(bits[start:end], y1[start], y1[end], STEP)
    int1_early = density(bits[start + 1:end + 1], y1[start - 1], y1[end - 1], STEP)

    assert right == pytest.approx(u, abs=TOLERANCE)
    for slipped in (bits_early, int1_early):
        assert abs(slipped - u) == pytest.approx(2 / 128, abs=TOLERANCE)


def test_density_without_correction_is_off():
    u = 0.448
    bits, y1 = modulator(u, 600)
    first = find_window(bits, y1, ends_differ=False, least_change=0.5)
    start, end = first + 32, first + 160
    assert abs(bits[start + 1:end + 1].mean() - u) > TOLERANCE


def test_step_and_sign_of_correction_matter():
    u = -0.1
    bits, y1 = modulator(u, 600)
    first = find_window(bits, y1, ends_differ=False, least_change=0.5)
    assert conversion(bits, y1, STEP, first) == pytest.approx(u, abs=TOLERANCE)
    assert abs(conversion(bits, y1, 2 * STEP, first) - u) > TOLERANCE
    assert abs(conversion(bits, y1, STEP / 2, first) - u) > TOLERANCE
    assert abs(conversion(bits, -y1, STEP, first) - u) > TOLERANCE


def test_window_indices():
    assert window(0)[0] == 32 and window(0)[-1] == 160 and window(0).size == 129
    assert window(7)[0] == 39


@pytest.mark.parametrize("bits, start, end, step, message", [
    (np.ones(127), 0.0, 0.0, STEP, "128 bits"),
    (np.ones(129), 0.0, 0.0, STEP, "128 bits"),
    (np.array([]), 0.0, 0.0, STEP, "non-empty"),
    (np.full(128, 0.5), 0.0, 0.0, STEP, "bits must be"),
    (np.r_[np.zeros(64), -np.ones(64)], 0.0, 0.0, STEP, "bits must be"),
    (np.r_[np.ones(127), np.nan], 0.0, 0.0, STEP, "bits must be"),
    (np.ones(128), np.nan, 0.0, STEP, "not finite"),
    (np.ones(128), 0.0, np.inf, STEP, "not finite"),
    (np.ones(128), 0.0, 0.0, 0.0, "positive"),
    (np.ones(128), 0.0, 0.0, -STEP, "positive"),
    (np.ones(128), 0.0, 0.0, np.nan, "not finite"),
])
def test_density_refuses_bad_input(bits, start, end, step, message):
    with pytest.raises(ValueError, match=message):
        density(bits, start, end, step)


def test_conversion_refuses_short_or_mismatched_record():
    bits, y1 = modulator(0.2, 200)
    with pytest.raises(ValueError, match="k = 1 to 161"):
        conversion(bits, y1, STEP, 40)
    with pytest.raises(ValueError, match="one length"):
        conversion(bits[:-1], y1, STEP, 0)
    with pytest.raises(ValueError, match="k = 1 to 161"):
        conversion(np.array([]), np.array([]), STEP, 0)


def test_prediction_at_16_g():
    # x = m a / k = 0.7845 um of 3.5 um
    assert prediction(16) == pytest.approx(0.448304, abs=1e-6)
    assert prediction(-16) == pytest.approx(-0.448304, abs=1e-6)
    assert prediction(0) == 0.0


def test_swing():
    assert swing([0.1, -0.2, 0.34, 0.0]) == (-0.2, 0.34)
    with pytest.raises(ValueError):
        swing([])
    with pytest.raises(ValueError):
        swing([0.1, np.nan])
