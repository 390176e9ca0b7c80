import numpy as np
import pytest

from meas.sign import steps_by_chop
from meas.wave import MeasurementError


def test_known_steps():
    # +70 mV with CHOP low and +60 mV with it high, alternating
    y1 = np.cumsum([0.0, 0.070, 0.060, 0.070, 0.060])
    low, high = steps_by_chop(y1, [False, True, False, True])
    assert low == pytest.approx(0.070)
    assert high == pytest.approx(0.060)


def test_chop_labels_matter():
    y1 = np.cumsum([0.0, 0.070, 0.060, 0.070, 0.060])
    low, high = steps_by_chop(y1, [True, False, True, False])
    assert (low, high) == pytest.approx((0.060, 0.070))


def test_swapped_sign_shows():
    # a demodulation on the wrong frame turns one chop state negative
    y1 = np.cumsum([0.0, 0.070, -0.070, 0.070, -0.070])
    low, high = steps_by_chop(y1, [False, True, False, True])
    assert low > 0 > high


def test_one_chop_state_fails():
    with pytest.raises(MeasurementError):
        steps_by_chop([0, 1, 2, 3, 4], [True, True, True, True])


def test_length_mismatch_fails():
    with pytest.raises(MeasurementError):
        steps_by_chop([0, 1, 2, 3], [True, False, True, False])


def test_missing_record_fails(post, tmp_path):
    code, _, error = post("meas.sign", tmp_path)
    assert code == 1 and "sign.txt" in error
