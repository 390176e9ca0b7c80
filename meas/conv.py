import argparse
import sys

import numpy as np

from meas import density as dens
from meas.frames import MID_A, MID_C, at_edges, code, first_crossing, first_edge_after, frame_edges, levels
from meas.post import folder, run, supply
from meas.wave import read

TRIM = [f"trim{bit}" for bit in range(5)]
COLUMNS = ["frame", "done", "bs", "int1p", "int1n", "int2p", "int2n", "dacp", "dacn"] + TRIM
C2_OVER_CF3 = 0.5               # int1 gain for the DAC stage output
LAST_EDGE = dens.FIRST_EDGE + dens.WINDOW


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.conv")
    parser.add_argument("--accel", type=float, required=True, help="sensor acceleration in g")
    parser.add_argument("--int1-sign", type=int, choices=(1, -1), default=1,
                        help="sign that makes int1p - int1n rise with the input")
    options = parser.parse_args(argv)

    vdd = supply()
    wave = read(folder() / "conv.txt", COLUMNS)
    time = wave["time"]
    frame_times = frame_edges(time, wave["frame"], vdd)

    # EDGES k = 1 TO 161 AFTER DONE
    done_rise = first_crossing(time, wave["done"], vdd / 2, what="DONE")
    first = first_edge_after(frame_times, done_rise)
    edges_k = np.arange(first, first + LAST_EDGE)

    def at(signal, offset=MID_C):
        return at_edges(time, signal, frame_times, edges_k, offset)

    y1 = options.int1_sign * at(wave["int1p"] - wave["int1n"])
    y2 = at(wave["int2p"] - wave["int2n"])
    bits = np.where(levels(at(wave["bs"]), vdd, "BS"), 1, -1)

    # STEP FROM THE DAC STAGE
    # The DAC stage is reset in slot C, so its output is read in slot A of the
    # frames whose slot B updates make up int1's change (k = 34 to 161).
    dac = at(wave["dacp"] - wave["dacn"], MID_A)[dens.FIRST_EDGE:]
    step = C2_OVER_CF3 * float(np.mean(np.abs(dac)))

    # DENSITY
    value = dens.conversion(bits, y1, step, 0)
    prediction = dens.prediction(options.accel)

    # TRIM AND SWINGS
    k33 = dens.FIRST_EDGE - 1
    trim = code(levels(at(wave[name])[k33:k33 + 1], vdd, name.upper())[0] for name in TRIM)
    int1_min, int1_max = dens.swing(y1[k33:])
    int2_min, int2_max = dens.swing(y2[k33:])

    return {
        "density": value,
        "prediction": prediction,
        "density_error": value - prediction,
        "trim_code": trim,
        "int1_min_v": int1_min,
        "int1_max_v": int1_max,
        "int2_min_v": int2_min,
        "int2_max_v": int2_max,
        "step_v": step,
    }


if __name__ == "__main__":
    sys.exit(run("meas.conv", measure))
