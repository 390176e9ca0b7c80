import argparse
import sys

from meas import slope
from meas.frames import edge_at, frame_edges, ramp, trim_codes
from meas.post import folder, run, supply
from meas.wave import MeasurementError, edges, read

COLUMNS = ["frame", "intrst", "int1p", "int1n"] + [f"trim{bit}" for bit in range(5)]
LAST = slope.BENCH_WINDOW[1]


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.offset")
    parser.parse_args(argv)

    vdd = supply()
    wave = read(folder() / "offset.txt", COLUMNS)
    time = wave["time"]
    frame_times = frame_edges(time, wave["frame"], vdd)

    # WINDOWS AT CODES 0 AND 31
    found = {}
    for fall in edges(time, wave["intrst"], vdd / 2, falling=True):
        wanted = 0 if 0 not in found else slope.TRIM_TOP
        start = edge_at(frame_times, fall, "int_rst falling")
        if trim_codes(wave, frame_times, [start], vdd)[0] != wanted:
            continue

        first, y1 = ramp(wave, frame_times, fall, LAST, vdd)
        codes = trim_codes(wave, frame_times, range(first, first + LAST + 1), vdd)
        if (codes != wanted).any():
            raise MeasurementError(f"trim code leaves {wanted} within the window after {fall:.6g} s")
        found[wanted] = slope.bench_slope(y1)
        if len(found) == 2:
            break

    for wanted in (0, slope.TRIM_TOP):
        if wanted not in found:
            raise MeasurementError(f"no int_rst fall with trim code {wanted} in the record")

    s0, s31 = found[0], found[slope.TRIM_TOP]
    return {
        "slope0_v": s0,
        "slope31_v": s31,
        "trim_use": slope.trim_use(s0, s31),
        "offset_steps": slope.null_code(s0, s31) - 15.5,
    }


if __name__ == "__main__":
    sys.exit(run("meas.offset", measure))
