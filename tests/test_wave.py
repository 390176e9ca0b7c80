import numpy as np
import pytest

from meas.frames import TFRAME, TSLOT, code, frame_edges, levels, ramp
from meas.wave import MeasurementError, WaveformError, edges, read, sample

HEADER = "time v(frame) v(INT1P) int1n\n"


def write(folder, text, name="wave.txt"):
    path = folder / name
    path.write_text(text)
    return path


# READER
def test_read_by_plain_or_wrapped_name(tmp_path):
    path = write(tmp_path, HEADER + "0 0 0.6 0.6\n1e-9 1.2 0.7 0.5\n2e-9 1.2 0.8 0.4\n")
    wave = read(path, ["frame", "v(int1p)", "INT1N"])
    assert set(wave) == {"time", "frame", "int1p", "int1n"}
    assert wave["int1p"].tolist() == [0.6, 0.7, 0.8]
    assert wave["int1n"].tolist() == [0.6, 0.5, 0.4]
    assert wave["time"][-1] == 2e-9


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n0 0 0 0\n", "empty"),
    (HEADER, "0 data rows"),
    (HEADER + "0 0 0.6 0.6\n", "1 data rows"),
    ("0 0 0.6 0.6\n1e-9 1.2 0.7 0.5\n", "not vector names"),
    ("time v(frame) time v(int1p) time v(int1n)\n0 0 0 0.6 0 0.6\n1 0 1 0.6 1 0.6\n", "time column"),
    (HEADER + "0 0 0.6 0.6\n1e-9 1.2 0.7\n", "line 3 holds 3 fields"),
    (HEADER + "0 0 0.6 0.6\n1e-9 1.2 0.7 0.5 0.1\n", "line 3 holds 5 fields"),
    (HEADER + "0 0 0.6 0.6 0.1\n1e-9 1.2 0.7 0.5 0.1\n", "fields"),
    (HEADER + "0 0 0.6 0.6\n1e-9 1.2 high 0.5\n", "line 3 holds .high."),
    (HEADER + "0 0 0.6 0.6\n1e-9 1.2 nan 0.5\n", "line 3"),
    (HEADER + "0 0 0.6 0.6\n1e-9 1.2 0.7 inf\n", "non-finite"),
    (HEADER + "0 0 0.6 0.6\n1e-9 1.2 0.7 0.5\n1e-9 1.2 0.7 0.5\n", "does not increase"),
    (HEADER + "0 0 0.6 0.6\n2e-9 1.2 0.7 0.5\n1e-9 1.2 0.7 0.5\n", "line 4"),
])
def test_read_refuses_garbled_file(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(WaveformError, match=message) as error:
        read(path, ["frame", "int1p", "int1n"])
    assert str(path) in str(error.value)


def test_read_refuses_missing_column_and_file(tmp_path):
    path = write(tmp_path, HEADER + "0 0 0.6 0.6\n1e-9 1.2 0.7 0.5\n")
    with pytest.raises(WaveformError, match="no column 'int2p'"):
        read(path, ["frame", "int2p"])
    with pytest.raises(WaveformError, match="no such"):
        read(tmp_path / "absent.txt", ["frame"])


def test_read_refuses_ambiguous_column(tmp_path):
    path = write(tmp_path, "time v(frame) frame\n0 0 0\n1e-9 1 1\n")
    with pytest.raises(WaveformError, match="2 times"):
        read(path, ["frame"])


# EDGES AND SAMPLES
def test_edges_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    signal = np.array([0.0, 0.3, 1.2, 1.2, 0.0, 0.0])
    assert edges(time, signal, 0.6) == pytest.approx([1 + 0.3 / 0.9])
    assert edges(time, signal, 0.6, falling=True) == pytest.approx([3.5])
    assert edges(time, np.zeros(6), 0.6).size == 0


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 1.0, 3.0])
    assert sample(time, signal, 1.5) == pytest.approx(2.0)
    assert sample(time, signal, [0.5, 2.0]).tolist() == [0.5, 3.0]
    with pytest.raises(MeasurementError, match="outside"):
        sample(time, signal, 2.1)
    with pytest.raises(MeasurementError, match="outside"):
        sample(time, signal, [-0.1, 1.0])
    with pytest.raises(MeasurementError, match="finite"):
        sample(time, signal, float("nan"))


# FRAMES
def clock(frames, skip=None):
    time = np.arange(0, frames * TFRAME, TSLOT / 8)
    phase = np.floor(time / TSLOT + 1e-9) % 4
    frame = np.where((phase == 2) | (phase == 3), 1.2, 0.0)
    if skip is not None:
        frame[(time > (2 + 4 * skip) * TSLOT - TSLOT) & (time < (4 + 4 * skip) * TSLOT)] = 0.0
    return time, frame


def test_frame_edges_one_frame_apart():
    time, frame = clock(6)
    found = frame_edges(time, frame, 1.2)
    assert found.size == 6
    assert np.diff(found) == pytest.approx([TFRAME] * 5)
    assert found[0] == pytest.approx(2 * TSLOT, abs=TSLOT / 8)


def test_frame_edges_refuse_missing_edge():
    time, frame = clock(6, skip=3)
    with pytest.raises(MeasurementError, match="not one frame"):
        frame_edges(time, frame, 1.2)


def test_levels_refuse_undecided_sample():
    assert levels([0.0, 1.2, 0.2], 1.2, "BS").tolist() == [False, True, False]
    with pytest.raises(MeasurementError, match="BS reads 0.6"):
        levels([0.0, 0.6], 1.2, "BS")


def test_code_is_lsb_first():
    assert code([True, True, False, False, True]) == 19
    assert code([False] * 5) == 0


def test_ramp_refuses_reset_inside_window():
    time, frame = clock(14)
    frame_times = frame_edges(time, frame, 1.2)
    fall = frame_times[1] + 2e-9
    again = frame_times[6] + 2e-9
    reset = np.where((time < fall) | (time > again), 1.2, 0.0)
    wave = {"time": time, "intrst": reset, "int1p": 0.6 + time * 1e3, "int1n": np.full(time.shape, 0.6)}

    start, y1 = ramp(wave, frame_times, fall, 4, 1.2)
    assert start == 1
    assert y1 == pytest.approx((frame_times[1:6] + TSLOT / 2) * 1e3)
    with pytest.raises(MeasurementError, match="rises again"):
        ramp(wave, frame_times, fall, 8, 1.2)
