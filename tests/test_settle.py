import math

import numpy as np
import pytest

from meas.settle import settle_time, worst_settle

T0 = 20e-9
WIDTH = 234e-9
TIME = np.arange(0, 300e-9, 0.1e-9)


def exponential(tau, final=0.316, start=0.0):
    rising = start + (final - start) * (1 - np.exp(-(TIME - T0) / tau))
    return np.where(TIME < T0, start, rising)


def test_exponential_settles_in_tau_ln_1000():
    tau = 15e-9
    measured = settle_time(TIME, exponential(tau), T0, T0 + WIDTH)
    assert measured == pytest.approx(tau * math.log(1000), rel=2e-3)


def test_falling_step_and_offset_start():
    tau = 12e-9
    measured = settle_time(TIME, exponential(tau, final=-0.2, start=0.05), T0, T0 + WIDTH)
    assert measured == pytest.approx(tau * math.log(1000), rel=2e-3)


def test_factor_of_two_in_tau_is_seen():
    # with tau = 30 ns the tail left at the window's end shortens the answer
    slow_tau = 30e-9
    tail = math.exp(-WIDTH / slow_tau)
    fast = settle_time(TIME, exponential(15e-9), T0, T0 + WIDTH)
    slow = settle_time(TIME, exponential(slow_tau), T0, T0 + WIDTH)
    assert slow == pytest.approx(-slow_tau * math.log(1e-3 * (1 - tail) + tail), rel=2e-3)
    assert slow / fast > 1.8


def test_looser_tolerance_is_shorter():
    tau = 15e-9
    measured = settle_time(TIME, exponential(tau), T0, T0 + WIDTH, tol=1e-2)
    assert measured == pytest.approx(tau * math.log(100), rel=2e-3)


def test_underdamped_ring():
    tau, period = 20e-9, 25e-9
    elapsed = np.maximum(TIME - T0, 0)
    v = 0.3 * (1 - np.exp(-elapsed / tau) * np.cos(2 * math.pi * elapsed / period))
    measured = settle_time(TIME, v, T0, T0 + WIDTH)

    # settles between the envelope's own time less half a ring and that time
    envelope = tau * math.log(1000)
    assert envelope - period / 2 <= measured <= envelope

    after = TIME > T0 + measured + 0.2e-9
    final = np.interp(T0 + WIDTH, TIME, v)
    inside = after & (TIME <= T0 + WIDTH)
    assert np.all(np.abs(v[inside] - final) <= 1e-3 * abs(final) * 1.001)
    before = (TIME > T0 + measured - period / 2) & (TIME < T0 + measured)
    assert np.any(np.abs(v[before] - final) > 1e-3 * abs(final))


def test_never_settling_reads_the_window():
    # a ramp still moving at the window's end reads (1 - tol) of the window
    v = np.clip((TIME - T0) * 1e6, 0, None)
    measured = settle_time(TIME, v, T0, T0 + WIDTH)
    assert measured == pytest.approx(WIDTH * (1 - 1e-3), rel=1e-6)


def test_already_settled_reads_zero():
    v = np.where(TIME < T0, 0.0, 0.3)
    v[np.argmin(np.abs(TIME - T0))] = 0.0
    assert settle_time(TIME, v, T0 + 0.05e-9, T0 + WIDTH) == pytest.approx(0.0, abs=0.1e-9)


@pytest.mark.parametrize("time, v, t0, t_end, message", [
    (TIME, np.zeros(TIME.size), T0, T0 + WIDTH, "does not step"),
    (TIME, exponential(15e-9), T0, T0, "empty"),
    (TIME, exponential(15e-9), T0, 400e-9, "outside"),
    (TIME, exponential(15e-9), -1e-9, T0, "outside"),
    (TIME, exponential(15e-9)[:-1], T0, T0 + WIDTH, "one length"),
    (TIME, np.r_[exponential(15e-9)[:-1], np.nan], T0, T0 + WIDTH, "finite"),
    (np.array([]), np.array([]), T0, T0 + WIDTH, "one length"),
])
def test_bad_input_refused(time, v, t0, t_end, message):
    with pytest.raises(ValueError, match=message):
        settle_time(time, v, t0, t_end)


def test_worst_of_two_in_both_orders():
    fast, slow = 10e-9, 18e-9
    start = 350e-9
    time = np.arange(0, 700e-9, 0.1e-9)

    def steps(first_tau, second_tau):
        v = np.zeros(time.size)
        for t0, tau, final in ((20e-9, first_tau, 0.3), (start, second_tau, -0.3)):
            on = time >= t0
            v[on] = final * (1 - np.exp(-(time[on] - t0) / tau))
        return v

    windows = [(20e-9, 20e-9 + WIDTH), (start, start + WIDTH)]
    worst, index = worst_settle(time, steps(fast, slow), windows)
    assert index == 1 and worst == pytest.approx(slow * math.log(1000), rel=2e-3)
    worst, index = worst_settle(time, steps(slow, fast), windows)
    assert index == 0 and worst == pytest.approx(slow * math.log(1000), rel=2e-3)

    with pytest.raises(ValueError):
        worst_settle(time, steps(fast, slow), [])
