import argparse
import json
import sys
from dataclasses import asdict, fields, replace
from pathlib import Path

import numpy as np

from meas import density as dens
from meas.conv import C2_OVER_CF3
from meas.wave import MeasurementError
from model import frame
from model.frame import Noise, Params, Record, State

SETTLE = 1                      # the integrators' reset frame after done


def load(path):
    """Block parameters written by the model bench (model_params.json)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such parameter file")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    known = {item.name for item in fields(Params)}
    missing = sorted(known - set(values))
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    switches = {"noise", "electrostatic"}
    for name, value in values.items():
        if name not in known:
            raise MeasurementError(f"{path}: unknown parameter {name}")
        if name in switches and not isinstance(value, bool):
            raise MeasurementError(f"{path}: {name} is not true or false: {value!r}")
        if name not in switches and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise MeasurementError(f"{path}: {name} is not a number: {value!r}")
    return Params(**values)


def save(params, path):
    Path(path).write_text(json.dumps(asdict(params), indent=1) + "\n")


def conversion(params, code, accel_g, seed=1):
    """Density at a static acceleration after the search has set `code`, read as meas/conv.py reads it.

    The frames after done are numbered k = 1, 2 ... after the reset frame; int1 at edge k is
    its value after the slot B update of frame k, and the bit at edge k is the one that
    update used. The step for one bit is C2/Cf3 times the DAC stage output, as the
    transistor measurement takes it.
    """
    frames = SETTLE + dens.FIRST_EDGE + dens.WINDOW + 2
    noise = Noise.draw(frames, params, seed)
    state = State()
    frame.settle_sensor(state, accel_g, params)
    start = frame.run_frames(state, params, accel_g, SETTLE, noise, code=code, reset=True)
    state.clear = 1
    record = Record()
    frame.run_frames(state, params, accel_g, frames - SETTLE, noise, start=start, code=code, record=record)

    step = C2_OVER_CF3 * float(np.mean(np.abs(record.dac[dens.FIRST_EDGE - 1:])))
    value = dens.conversion(np.array(record.bits), np.array(record.int1), step, 0)
    return value, record


def density(params, code, accel_g, seed=1):
    """Model density for the transistor bench's own sensor: fixed capacitors, no force, no noise.

    ngspice's devices are silent in a transient and the bench's sensor plates do not move, so
    the comparison with conv_p16 takes the model the same way.
    """
    quiet = replace(params, noise=False, electrostatic=False)
    return conversion(quiet, code, accel_g, seed)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.density")
    parser.add_argument("--params", required=True, help="model_params.json written by the model bench")
    parser.add_argument("--trim", type=int, required=True, help="trim code, 0 to 31")
    parser.add_argument("--accel", type=float, required=True, help="acceleration in g")
    options = parser.parse_args(argv)
    try:
        if not 0 <= options.trim <= 31:
            raise MeasurementError(f"trim code {options.trim} is not 0 to 31")
        value = density(load(options.params), options.trim, options.accel)
    except MeasurementError as error:
        print(f"model.density: error: {error}", file=sys.stderr)
        return 1
    print(f"model_density = {value:.9g}")
    print(f"prediction = {dens.prediction(options.accel):.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
