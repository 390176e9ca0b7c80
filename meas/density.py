import numpy as np

from meas.wave import MeasurementError, finite

WINDOW = 128                    # bits latched in frames 33 to 160 after done
FIRST_EDGE = 33                 # int1 after the slot B update of frame 33

MASS = 2.5e-8                   # kg
SPRING = 5.0                    # N/m
GAP = 3.5e-6                    # m
STANDARD_G = 9.80665            # m/s2


def plus_minus(bits):
    """Bits as +1/-1, accepting +1/-1 or 0/1."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasurementError("bits must be a non-empty 1-D array")
    values = set(np.unique(bits).tolist())
    if values <= {-1.0, 1.0}:
        return bits
    if values <= {0.0, 1.0}:
        return 2 * bits - 1
    raise MeasurementError(f"bits must be +1/-1 or 0/1, found {sorted(values)[:4]}")


def density(bits, y1_start, y1_end, step):
    """Mean of the 128 bits plus int1's change over the window in bit steps."""
    bits = plus_minus(bits)
    if bits.size != WINDOW:
        raise MeasurementError(f"density needs {WINDOW} bits, got {bits.size}")
    y1_start = finite(y1_start, "int1 at the window start")
    y1_end = finite(y1_end, "int1 at the window end")
    step = finite(step, "int1 step for one bit")
    if step <= 0:
        raise MeasurementError(f"int1 step for one bit must be positive, got {step}")

    return float(bits.mean() + (y1_end - y1_start) / (WINDOW * step))


def conversion(bits, y1, step, first):
    """Density from per-edge samples, where index first is edge k = 1 after done.

    The bit at edge k was latched at the end of frame k - 1 and reaches int1 in
    slot B of frame k, so the bits of edges 34 to 161 pair with int1 at edges 33
    and 161. One frame of slip here costs 2/128 whenever the end bits differ.
    """
    bits = np.asarray(bits)
    y1 = np.asarray(y1, dtype=float)
    if bits.shape != y1.shape or bits.ndim != 1:
        raise MeasurementError("bits and int1 samples must be 1-D arrays of one length")
    start = first + FIRST_EDGE - 1
    end = start + WINDOW
    if first < 0 or end >= y1.size:
        raise MeasurementError(
            f"conversion window needs edges k = 1 to {FIRST_EDGE + WINDOW}, "
            f"the record holds {y1.size - first} from k = 1")
    return density(bits[start + 1:end + 1], y1[start], y1[end], step)


def window(first):
    """Array indices of edges k = 33 to 161."""
    start = first + FIRST_EDGE - 1
    return np.arange(start, start + WINDOW + 1)


def prediction(accel_g):
    """Charge-balance density 2x/d for a static acceleration in g."""
    deflection = MASS * finite(accel_g, "acceleration") * STANDARD_G / SPRING
    return 2 * deflection / GAP


def swing(values):
    """Least and greatest of the samples."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.isfinite(values).all():
        raise MeasurementError("swing needs finite samples")
    return float(values.min()), float(values.max())
