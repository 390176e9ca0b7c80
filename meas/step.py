import argparse
import sys

from meas.post import folder, run, supply
from meas.settle import worst_settle
from meas.wave import MeasurementError, edges, read, sample

# The final value is read this long before AMP falls through VDD/2. The switches that end the
# slot start to move the output as the edge begins, so a reading on the edge counts their kick.
GUARD = 2e-9


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.step")
    parser.parse_args(argv)

    vdd = supply()
    wave = read(folder() / "step.txt", ["outp", "outn", "amp"])
    time = wave["time"]
    output = wave["outp"] - wave["outn"]

    # AMPLIFYING SLOTS
    # Every complete pulse of AMP in the record is a window, and the slowest one is reported.
    rises = edges(time, wave["amp"], vdd / 2)
    falls = edges(time, wave["amp"], vdd / 2, falling=True)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            windows.append((float(rise), float(later[0]) - GUARD))
    if not windows:
        raise MeasurementError("AMP has no complete pulse in the record")

    worst, _ = worst_settle(time, output, windows)
    return {
        "settle_ns": worst * 1e9,
        "step_v": sample(time, output, windows[-1][1]),
    }


if __name__ == "__main__":
    sys.exit(run("meas.step", measure))
