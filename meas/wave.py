import math
import re
import warnings
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A measurement that cannot be made from its input."""


class WaveformError(MeasurementError):
    """A waveform file that is missing, empty or garbled."""


def plain_name(name):
    """Lower-case name with any v(...) wrapper removed."""
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1).strip() if match else name


def read(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) keyed by plain name.

    The time column is always checked and returned as "time".
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    with path.open() as handle:
        header = handle.readline()
    if not header.strip():
        raise WaveformError(f"{path}: empty file, no header of vector names")

    columns = [plain_name(token) for token in header.split()]
    if _is_number(columns[0]):
        raise WaveformError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if columns.count("time") != 1:
        raise WaveformError(f"{path}: header needs exactly one time column (set wr_singlescale): {header.strip()}")

    wanted = ["time"] + [plain_name(name) for name in names if plain_name(name) != "time"]
    for name in wanted:
        count = columns.count(name)
        if count == 0:
            raise WaveformError(f"{path}: no column '{name}' in header: {header.strip()}")
        if count > 1:
            raise WaveformError(f"{path}: column '{name}' appears {count} times in header")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: {_first_bad_line(path, len(columns))}") from None
    if data.shape[0] < 2:
        raise WaveformError(f"{path}: {data.shape[0]} data rows, at least 2 needed")
    if data.shape[1] != len(columns):
        raise WaveformError(f"{path}: rows hold {data.shape[1]} fields, header names {len(columns)}")

    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveformError(f"{path}: non-finite value in line {row + 2}, column '{columns[column]}'")

    time = data[:, columns.index("time")]
    steps = np.diff(time)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0))
        raise WaveformError(f"{path}: time does not increase at line {row + 3}")

    return {name: data[:, columns.index(name)].copy() for name in wanted}


def _first_bad_line(path, width):
    with path.open() as handle:
        next(handle)
        for number, line in enumerate(handle, start=2):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if len(fields) != width:
                return f"line {number} holds {len(fields)} fields, the header names {width}"
            for field in fields:
                if not _is_number(field):
                    return f"line {number} holds '{field}', not a number"
    return "data rows cannot be read as numbers"


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def edges(time, signal, level, falling=False):
    """Times at which signal crosses level, rising (or falling), interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasurementError("edges: time and signal must be 1-D arrays of one length")
    if falling:
        signal = -signal
        level = -level

    before = signal[:-1]
    after = signal[1:]
    index = np.nonzero((before < level) & (after >= level))[0]
    share = (level - before[index]) / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, signal, at):
    """Signal at the given times by linear interpolation, refusing times outside the record."""
    time = np.asarray(time, dtype=float)
    at_array = np.atleast_1d(np.asarray(at, dtype=float))
    if not np.isfinite(at_array).all():
        raise MeasurementError("sample times must be finite")
    if at_array.size and (at_array.min() < time[0] or at_array.max() > time[-1]):
        outside = at_array[(at_array < time[0]) | (at_array > time[-1])][0]
        raise MeasurementError(
            f"sample time {outside:.6g} s lies outside the record ({time[0]:.6g} to {time[-1]:.6g} s)")
    values = np.interp(at_array, time, signal)
    return values if np.ndim(at) else float(values[0])


def finite(value, what):
    """Value as a float, refusing nan and inf."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite: {value}")
    return value
