import numpy as np

from meas.wave import MeasurementError, sample


def settle_time(time, v, t0, t_end, tol=1e-3):
    """Time after t0 until v stays within tol of its step, v_final taken at t_end.

    A waveform that is still moving reads close to t_end - t0: the error band
    is measured against the value at t_end, so the result never exceeds the
    window and a slow stage shows up as a long time rather than an exception.
    """
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or time.shape != v.shape or time.size < 2:
        raise MeasurementError("settle_time needs 1-D time and voltage arrays of one length")
    if not (np.isfinite(time).all() and np.isfinite(v).all()):
        raise MeasurementError("settle_time needs finite samples")
    if not t0 < t_end:
        raise MeasurementError(f"settling window {t0:.6g} to {t_end:.6g} s is empty")

    v_initial = sample(time, v, t0)
    v_final = sample(time, v, t_end)
    band = tol * abs(v_final - v_initial)
    if band == 0:
        raise MeasurementError("output does not step, settling is undefined")

    inside = (time > t0) & (time < t_end)
    moments = np.concatenate(([t0], time[inside], [t_end]))
    values = np.concatenate(([v_initial], v[inside], [v_final]))
    excess = np.abs(values - v_final) - band

    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    share = excess[last] / (excess[last] - excess[last + 1])
    return float(moments[last] + share * (moments[last + 1] - moments[last]) - t0)


def worst_settle(time, v, windows, tol=1e-3):
    """Longest settling time over (t0, t_end) windows, and the index of that window."""
    if len(windows) == 0:
        raise MeasurementError("worst_settle needs at least one window")
    times = [settle_time(time, v, t0, t_end, tol) for t0, t_end in windows]
    worst = int(np.argmax(times))
    return times[worst], worst
