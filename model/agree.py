import argparse
import sys

from meas import conv
from meas.post import folder, run
from meas.wave import MeasurementError
from model.blocks import characterise
from model.density import density, save


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.agree")
    parser.add_argument("--accel", type=float, required=True, help="sensor acceleration in g")
    options = parser.parse_args(argv)

    # TRANSISTOR RUN
    transistors = conv.measure(["--accel", str(options.accel)])

    # MODEL AT THE SAME CORNER AND TRIM CODE
    # The block runs go into a folder of their own, beside the transistor record.
    blocks = folder() / "model"
    blocks.mkdir(exist_ok=True)
    if not 0 <= transistors["trim_code"] <= 31:
        raise MeasurementError(f"trim code {transistors['trim_code']} is not 0 to 31")
    params, _ = characterise(blocks)
    save(params, blocks / "model_params.json")
    value = density(params, transistors["trim_code"], options.accel)

    return {
        "model_density": value,
        "model_error": value - transistors["density"],
    }


if __name__ == "__main__":
    sys.exit(run("model.agree", measure))
