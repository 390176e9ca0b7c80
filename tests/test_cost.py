import pytest

from meas.cost import per_frame
from meas.wave import MeasurementError

LOG = """
frames_run = 10
 Reference value :  1.00000e-06 Reference value :  2.00000e-06
No. of Data Rows : 8299
Total iterations = 24003
Transient iterations = 24000
Transient timepoints = 5500
Accepted timepoints = 5000
Rejected timepoints = 500
Total analysis time (seconds) = 120.5
"""


def test_known_answer():
    shown = per_frame(LOG)
    assert shown["cpu_s_per_frame"] == pytest.approx(12.05)
    assert shown["newton_per_frame"] == pytest.approx(2400)
    assert shown["points_per_frame"] == pytest.approx(500)


def test_frames_scale_the_figures():
    shown = per_frame(LOG.replace("frames_run = 10", "frames_run = 20"))
    assert shown["cpu_s_per_frame"] == pytest.approx(6.025)


def test_last_count_wins():
    # a log with two analyses reports the second
    shown = per_frame(LOG + "\nTransient iterations = 48000\nTotal analysis time (seconds) = 241\n")
    assert shown["newton_per_frame"] == pytest.approx(4800)
    assert shown["cpu_s_per_frame"] == pytest.approx(24.1)


@pytest.mark.parametrize("line", ["frames_run = 10", "Transient iterations = 24000",
                                  "Total analysis time (seconds) = 120.5",
                                  "Accepted timepoints = 5000"])
def test_missing_count_fails(line):
    with pytest.raises(MeasurementError):
        per_frame(LOG.replace(line, ""))


def test_garbled_count_fails():
    with pytest.raises(MeasurementError):
        per_frame(LOG.replace("frames_run = 10", "frames_run = 1.2.3"))


def test_zero_frames_fails():
    with pytest.raises(MeasurementError):
        per_frame(LOG.replace("frames_run = 10", "frames_run = 0"))
