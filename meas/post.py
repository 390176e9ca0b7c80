import math
import os
import sys
from pathlib import Path

from meas.wave import MeasurementError


def folder():
    """Folder of the run's output files."""
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def supply():
    """Supply voltage of the run in volts."""
    text = os.environ.get("SIGNOFF_VDD", "1.2")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"SIGNOFF_VDD must be a positive voltage, got {text!r}")
    return vdd


def report(figures):
    """Print each figure as 'name = number'."""
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
            print(f"{name} = {value:.9g}")


def run(program, measure, argv=None):
    """Run measure(argv) and print its figures; a failed measurement exits with 1."""
    try:
        figures = measure(sys.argv[1:] if argv is None else argv)
    except (MeasurementError, OSError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0
