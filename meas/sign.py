import sys

import numpy as np

from meas.frames import at_edges, first_crossing, frame_edges, levels, ramp
from meas.post import folder, run, supply
from meas.wave import MeasurementError, read

COLUMNS = ["frame", "intrst", "chop", "int1p", "int1n"]
STEPS = 4                       # edges k = 1 to 5 after the reset: two steps of each chop state


def steps_by_chop(y1, chop_high):
    """Mean int1 step for the frames sampled with CHOP low and with CHOP high.

    y1[k] is int1 after the slot B update of frame k, and chop_high[k] the chop
    state of frame k, with which C1 sampled the converter; that sample reaches
    int1 in frame k + 1.
    """
    y1 = np.asarray(y1, dtype=float)
    chop_high = np.asarray(chop_high, dtype=bool)
    if y1.size != chop_high.size + 1 or y1.ndim != 1:
        raise MeasurementError("int1 needs one sample more than the chop states")
    step = np.diff(y1)
    if chop_high.all() or not chop_high.any():
        raise MeasurementError("the window holds only one chop state")
    return float(step[~chop_high].mean()), float(step[chop_high].mean())


def measure(argv):
    if argv:
        raise MeasurementError(f"meas.sign takes no arguments, got {argv}")
    vdd = supply()
    wave = read(folder() / "sign.txt", COLUMNS)
    time = wave["time"]
    frame_times = frame_edges(time, wave["frame"], vdd)

    reset_fall = first_crossing(time, wave["intrst"], vdd / 2, falling=True, what="INT_RST")
    start, y1 = ramp(wave, frame_times, reset_fall, STEPS + 1, vdd)

    # the first frame after the reset is skipped: C1 sampled part of it in reset
    chop = levels(at_edges(time, wave["chop"], frame_times, np.arange(start + 1, start + STEPS + 1)),
                  vdd, "CHOP")
    low, high = steps_by_chop(y1[1:], chop)
    return {
        "int1_step_chop_low_mv": 1e3 * low,
        "int1_step_chop_high_mv": 1e3 * high,
    }


if __name__ == "__main__":
    sys.exit(run("meas.sign", measure))
