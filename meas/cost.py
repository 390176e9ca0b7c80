import re
import sys

from meas.post import folder, run
from meas.wave import MeasurementError

# ngspice's own counts, as printed by 'rusage all' at the end of the run
STATISTICS = {
    "cpu_s": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
    "newton": r"Transient iterations = ([0-9]+)",
    "points": r"Accepted timepoints = ([0-9]+)",
    "frames": r"frames_run = ([0-9.eE+-]+)",
}


def last_value(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise MeasurementError(f"run log has no {what} ('rusage all' and 'echo frames_run' missing?)")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasurementError(f"run log has an unreadable {what}: {found[-1]!r}") from None


def per_frame(text):
    """CPU seconds, Newton iterations and time points per simulated frame."""
    values = {name: last_value(text, pattern, name) for name, pattern in STATISTICS.items()}
    if values["frames"] <= 0:
        raise MeasurementError(f"frames_run must be positive, got {values['frames']}")
    if values["newton"] <= 0 or values["cpu_s"] <= 0:
        raise MeasurementError("run log counts no transient iterations or no CPU time")
    frames = values["frames"]
    return {
        "cpu_s_per_frame": values["cpu_s"] / frames,
        "newton_per_frame": values["newton"] / frames,
        "points_per_frame": values["points"] / frames,
    }


def from_log(path=None):
    path = path or folder() / "run.log"
    if not path.is_file():
        raise MeasurementError(f"{path}: no run log")
    return per_frame(path.read_text(errors="replace"))


def measure(argv):
    if argv:
        raise MeasurementError(f"meas.cost takes no arguments, got {argv}")
    return from_log()


if __name__ == "__main__":
    sys.exit(run("meas.cost", measure))
