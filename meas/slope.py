import numpy as np

from meas.wave import MeasurementError, finite

TRIM_TOP = 31                   # five-bit trim code
SENSE_G = 16.0                  # sensor deflection during the sense ramp
MIN_SENSE_SLOPE = 1e-3          # V a frame, against about 70 mV at +16 g
BENCH_WINDOW = (1, 5)           # static offset bench, edges after the reset


def slope(y1, first, last):
    """int1's change per frame between edges first and last.

    The window must hold an even number of frames so that the chopped
    converter offset, which alternates sign every frame, cancels.
    """
    span = last - first
    if first < 0 or span <= 0 or span % 2:
        raise MeasurementError(f"slope window {first} to {last} must be positive and even")
    y1 = np.asarray(y1, dtype=float)
    if y1.ndim != 1 or last >= y1.size:
        raise MeasurementError(f"slope window ends at edge {last}, {y1.size} samples given")
    start = finite(y1[first], f"int1 at edge {first}")
    end = finite(y1[last], f"int1 at edge {last}")
    return (end - start) / span


def sense_slope(y1):
    """+16 g ramp over frames 2 to 5 after the reset, before int1 clips."""
    return slope(y1, 1, 5)


def pair_slope(y1):
    """Residual ramp of the trimmed pair over 32 frames."""
    return slope(y1, 1, 33)


def bench_slope(y1):
    """Ramp of the static offset bench over 4 frames."""
    return slope(y1, *BENCH_WINDOW)


def refer_offset(s_pair, s_16, accel_g=SENSE_G):
    """Offset in g from the residual slope, referred to the slope at accel_g.

    The sense ramp holds the offset too, so the sensor's own share is s_16 - s_pair.
    """
    s_pair = finite(s_pair, "residual slope")
    s_16 = finite(s_16, "sense slope")
    accel_g = finite(accel_g, "sense acceleration")
    if abs(s_16) < MIN_SENSE_SLOPE or abs(s_16) <= 2 * abs(s_pair):
        raise MeasurementError(
            f"sense slope {s_16:.4g} V a frame is too small to refer a residual of {s_pair:.4g}")
    return accel_g * s_pair / (s_16 - s_pair)


def null_code(s0, s31):
    """Trim code that nulls the slope, from the slopes at codes 0 and 31."""
    s0 = finite(s0, "slope at code 0")
    s31 = finite(s31, "slope at code 31")
    if abs(s31 - s0) <= 1e-9 * max(abs(s0), abs(s31)) or s31 == s0:
        raise MeasurementError(f"slopes at codes 0 and 31 are equal ({s0:.4g}), the trim has no effect")
    return -s0 * TRIM_TOP / (s31 - s0)


def trim_use(s0, s31):
    """Share of the trim half-range that the nulling code needs."""
    return abs(2 * null_code(s0, s31) - TRIM_TOP) / TRIM_TOP
