import numpy as np
import pytest

from meas.slope import bench_slope, null_code, pair_slope, refer_offset, sense_slope, slope, trim_use

FRAMES = np.arange(40)


def test_known_ramp():
    y1 = 0.01 + 0.0708 * FRAMES
    assert slope(y1, 1, 5) == pytest.approx(0.0708)
    assert sense_slope(y1) == pytest.approx(0.0708)
    assert pair_slope(y1) == pytest.approx(0.0708)
    assert bench_slope(-y1) == pytest.approx(-0.0708)


def test_alternating_offset_cancels():
    ramp = 0.0015 * FRAMES
    chopped = ramp + 0.004 * (-1.0) ** FRAMES
    for window in ((1, 5), (1, 9), (1, 33), (2, 6)):
        assert slope(chopped, *window) == pytest.approx(0.0015, abs=1e-12)
    # an odd window would carry 2a over its length
    assert abs((chopped[4] - chopped[1]) / 3 - 0.0015) > 1e-3


def test_clipped_ramp():
    # +16 g ramp at ss_cold clips near 0.48 V after about 7 frames
    y1 = np.minimum(0.0708 * FRAMES, 0.48)
    assert sense_slope(y1) == pytest.approx(0.0708)
    assert 0.0708 / pair_slope(y1) > 4


@pytest.mark.parametrize("first, last", [(1, 4), (1, 1), (5, 1), (0, 33), (-1, 3)])
def test_bad_windows_refused(first, last):
    with pytest.raises(ValueError, match="window"):
        slope(0.001 * FRAMES, first, last)


def test_missing_samples_refused():
    with pytest.raises(ValueError, match="ends at edge 33"):
        pair_slope(0.001 * FRAMES[:20])
    with pytest.raises(ValueError, match="not finite"):
        sense_slope(np.r_[0.0, np.nan, 0.1, 0.2, 0.3, 0.4])
    with pytest.raises(ValueError):
        sense_slope([])


def test_refer_offset_known_values():
    assert refer_offset(0.0015, 0.0708) == pytest.approx(16 * 0.0015 / 0.0693, rel=1e-12)
    assert refer_offset(0.0, 0.0708) == 0.0
    assert refer_offset(0.0015, 0.0708, accel_g=8) == pytest.approx(8 * 0.0015 / 0.0693, rel=1e-12)


def test_refer_offset_sign_and_scale():
    positive = refer_offset(0.0015, 0.0708)
    negative = refer_offset(-0.0015, 0.0708)
    assert positive > 0 > negative
    assert refer_offset(-0.0015, -0.0708) == pytest.approx(positive, rel=1e-12)
    assert refer_offset(0.003, 0.0708) / positive == pytest.approx(2 * 0.0693 / 0.0678, rel=1e-12)
    assert refer_offset(0.0015, 2 * 0.0708) / positive == pytest.approx(0.0693 / 0.1401, rel=1e-12)


@pytest.mark.parametrize("s_pair, s_16", [(0.0015, 0.0), (0.0, 1e-5), (0.0015, 0.0025), (0.01, -0.015),
                                         (np.nan, 0.07), (0.001, np.inf)])
def test_refer_offset_refuses_small_sense_slope(s_pair, s_16):
    with pytest.raises(ValueError):
        refer_offset(s_pair, s_16)


def test_trim_use_known_answer():
    # slope -4 mV at code 0 and +2.6 mV at code 31 null at code 18.79
    assert null_code(-0.004, 0.0026) == pytest.approx(0.004 * 31 / 0.0066, rel=1e-12)
    assert trim_use(-0.004, 0.0026) == pytest.approx(abs(2 * 0.004 * 31 / 0.0066 - 31) / 31, rel=1e-12)
    assert trim_use(-0.003, 0.003) == pytest.approx(0.0, abs=1e-12)
    assert trim_use(0.0, 0.005) == pytest.approx(1.0)


def test_trim_use_symmetric_in_codes():
    assert trim_use(0.0026, -0.004) == pytest.approx(trim_use(-0.004, 0.0026), rel=1e-12)
    assert null_code(0.0026, -0.004) == pytest.approx(31 - null_code(-0.004, 0.0026), rel=1e-12)


@pytest.mark.parametrize("s0, s31", [(0.002, 0.002), (0.0, 0.0), (np.nan, 0.002)])
def test_trim_use_refuses_no_trim_effect(s0, s31):
    with pytest.raises(ValueError):
        trim_use(s0, s31)
