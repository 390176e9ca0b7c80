import argparse
import sys

import numpy as np

from meas import slope
from meas.frames import MID_C, at_edges, first_crossing, frame_edges, levels, ramp, trim_codes
from meas.post import folder, run, supply
from meas.wave import MeasurementError, read

TRIM = [f"trim{bit}" for bit in range(5)]
COLUMNS = ["frame", "rst_n", "done", "intrst", "tmode0", "tmode1", "int1p", "int1n"] + TRIM
DONE_SKEW = 30e-9               # DONE may cross vdd/2 this much ahead of its own FRAME edge
TRIM_UNIT_G = 16 * 2.7e-15 / 0.236e-12   # one 2.7 fF unit against Cs+ - Cs- at 16 g


def cycles(frame_times, reset_rise, done_rise):
    """FRAME edges after reset release, up to the one that raised DONE.

    DONE is clocked by FRAME and follows its edge by a few ns of bridge and
    buffer delay. The edge that raised it is counted, also when DONE's
    crossing runs up to 30 ns ahead of FRAME's, so a search that finishes on
    the 187th edge reads 187.
    """
    if not done_rise > reset_rise:
        raise MeasurementError("DONE rises before RST_N")
    counted = (frame_times > reset_rise) & (frame_times <= done_rise + DONE_SKEW)
    return int(np.count_nonzero(counted))


def mode_start(wave, vdd, tmode, after):
    """First moment after a given time at which the TMODE pins read tmode."""
    time = wave["time"]
    pins = 2 * (wave["tmode1"] > vdd / 2) + (wave["tmode0"] > vdd / 2)
    match = np.nonzero((pins == tmode) & (time >= after))[0]
    if match.size == 0:
        raise MeasurementError(f"TMODE never reads {tmode:02b} after DONE")
    return float(time[match[0]])


def mode_ramp(wave, frame_times, vdd, tmode, after, last):
    """int1 ramp after the first int_rst fall once TMODE reads tmode."""
    start = mode_start(wave, vdd, tmode, after)
    fall = first_crossing(wave["time"], wave["intrst"], vdd / 2, after=start, falling=True,
                          what=f"int_rst with TMODE = {tmode:02b}")
    first, y1 = ramp(wave, frame_times, fall, last, vdd)

    indices = range(first, first + last + 1)
    high = [levels(at_edges(wave["time"], wave[name], frame_times, indices), vdd, name.upper())
            for name in ("tmode1", "tmode0")]
    pins = 2 * high[0] + high[1]
    if (pins != tmode).any():
        raise MeasurementError(f"TMODE leaves {tmode:02b} within the {last}-frame window")
    return y1


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.cal")
    parser.add_argument("--accel", type=float, default=slope.SENSE_G,
                        help="sensor acceleration in g during TMODE = 10")
    options = parser.parse_args(argv)

    vdd = supply()
    wave = read(folder() / "cal.txt", COLUMNS)
    time = wave["time"]
    frame_times = frame_edges(time, wave["frame"], vdd)

    # SEARCH LENGTH
    reset_rise = first_crossing(time, wave["rst_n"], vdd / 2, what="RST_N")
    done_rise = first_crossing(time, wave["done"], vdd / 2, after=reset_rise, what="DONE")
    count = cycles(frame_times, reset_rise, done_rise)

    last_edge = int(np.searchsorted(frame_times, time[-1] - MID_C, side="right")) - 1
    if last_edge < 0:
        raise MeasurementError("the record ends before the first FRAME edge can be sampled")
    trim = int(trim_codes(wave, frame_times, [last_edge], vdd)[0])

    # RAMPS WITH THE FEEDBACK STOPPED
    pair = slope.pair_slope(mode_ramp(wave, frame_times, vdd, 0b01, done_rise, 33))
    sense = slope.sense_slope(mode_ramp(wave, frame_times, vdd, 0b10, done_rise, 5))
    offset_after = slope.refer_offset(pair, sense, options.accel)

    # Estimate from the final code. Each code step moves the offset by two
    # 2.7 fF units, and the rounding unit is parked after DONE.
    offset_before = offset_after - (2 * trim - slope.TRIM_TOP) * TRIM_UNIT_G

    return {
        "cycles": count,
        "trim_code": trim,
        "pair_slope_v": pair,
        "sense_slope_v": sense,
        "offset_after_g": offset_after,
        "offset_before_g": offset_before,
    }


if __name__ == "__main__":
    sys.exit(run("meas.cal", measure))
