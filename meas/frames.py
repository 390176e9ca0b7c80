import numpy as np

from meas.wave import MeasurementError, edges, sample

TSLOT = 244.140625e-9           # one 4.096 MHz clock period
TFRAME = 4 * TSLOT              # slots A to D, FRAME rising at the start of C
MID_C = TSLOT / 2               # integrators and latched bit are stable here
MID_A = -1.5 * TSLOT            # DAC stage output held, same frame


def frame_edges(time, frame, vdd):
    """Rising FRAME crossings at vdd/2, checked to be one frame apart."""
    times = edges(time, frame, vdd / 2)
    if times.size < 2:
        raise MeasurementError(f"FRAME rises {times.size} times, a record needs at least 2")

    # A glitch or a missed edge would shift every frame index after it
    periods = np.diff(times)
    wrong = np.nonzero(np.abs(periods - TFRAME) > 0.1 * TFRAME)[0]
    if wrong.size:
        index = wrong[0]
        raise MeasurementError(
            f"FRAME edges at {times[index]:.6g} s and {times[index + 1]:.6g} s are "
            f"{periods[index] * 1e9:.1f} ns apart, not one frame ({TFRAME * 1e9:.1f} ns)")
    return times


def first_edge_after(frame_times, moment):
    """Index of the first FRAME edge strictly after moment."""
    index = int(np.searchsorted(frame_times, moment, side="right"))
    if index >= frame_times.size:
        raise MeasurementError(f"no FRAME edge after {moment:.6g} s")
    return index


def edge_at(frame_times, moment, what):
    """Index of the FRAME edge that a logic output clocked by it follows."""
    index = int(np.argmin(np.abs(frame_times - moment)))
    if abs(frame_times[index] - moment) > TSLOT:
        raise MeasurementError(
            f"{what} at {moment:.6g} s is more than one slot from every FRAME edge")
    return index


def first_crossing(time, signal, level, after=None, falling=False, what="signal"):
    """Time of the first rising (or falling) crossing, optionally after a moment."""
    times = edges(time, signal, level, falling=falling)
    if after is not None:
        times = times[times > after]
    if times.size == 0:
        direction = "falls" if falling else "rises"
        where = f" after {after:.6g} s" if after is not None else ""
        raise MeasurementError(f"{what} never {direction}{where}")
    return float(times[0])


def at_edges(time, signal, frame_times, indices, offset=MID_C):
    """Signal sampled at the given FRAME edges plus offset."""
    indices = np.asarray(indices)
    if indices.min() < 0 or indices.max() >= frame_times.size:
        raise MeasurementError(
            f"the record holds {frame_times.size} FRAME edges, edge {indices.max()} is needed")
    return sample(time, signal, frame_times[indices] + offset)


def levels(values, vdd, what):
    """Logic levels (True above vdd/2), refusing samples near the threshold."""
    values = np.asarray(values, dtype=float)
    unsure = (values > 0.25 * vdd) & (values < 0.75 * vdd)
    if unsure.any():
        value = values[unsure][0]
        raise MeasurementError(f"{what} reads {value:.4g} V, neither low nor high at vdd = {vdd} V")
    return values > vdd / 2


def code(bits):
    """Integer from logic levels given LSB first."""
    return sum(int(bool(bit)) << position for position, bit in enumerate(bits))


def ramp(wave, frame_times, reset_fall, last, vdd):
    """int1p - int1n at edges k = 0 to last, k = 0 being the edge where int_rst fell.

    Returns the array index of edge k = 0 and the samples. int_rst must stay low
    through the window, or the ramp would restart inside it.
    """
    start = edge_at(frame_times, reset_fall, "int_rst falling")
    indices = np.arange(start, start + last + 1)
    time = wave["time"]
    reset = at_edges(time, wave["intrst"], frame_times, indices)
    if levels(reset, vdd, "INT_RST").any():
        raise MeasurementError(f"int_rst rises again within {last} frames of its fall at {reset_fall:.6g} s")
    return start, at_edges(time, wave["int1p"] - wave["int1n"], frame_times, indices)


def trim_codes(wave, frame_times, indices, vdd):
    """Trim code (trim4 the MSB) at each of the given edges."""
    time = wave["time"]
    bits = [levels(at_edges(time, wave[f"trim{bit}"], frame_times, indices), vdd, f"TRIM{bit}")
            for bit in range(5)]
    return np.array([code(column) for column in zip(*bits)])
