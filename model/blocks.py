import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from meas.wave import MeasurementError, read
from model.frame import Params
from model.netlist import capacitors

ROOT = Path(__file__).resolve().parent.parent
STAGES = ("conv", "int1", "dac", "int2")
NOISE_POINTS = 91               # ten a decade, 1 Hz to 1 GHz
FIT_LOW, FIT_TOP = 100.0, 1e6   # Hz; the low-frequency terms are fitted between these
WHITE_FROM = 1e4                # Hz; the white variance is integrated from here up
C_OTA_INPUT = 0.5e-12           # input pair gate capacitance, planning estimate
FRAME = 976.5625e-9             # s
DECISIONS = 32                  # frames of the comparator ramp
DECIDED = 0.2                   # share of a frame after which the latch holds its decision
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; the model bench runs under signoff")
    return value


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite: {text!r}")
    return value


def deck_text(name, header, netlist):
    """A project deck with the corner's header and cells after its title line."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    body = [line.replace(".include stage.inc", f".include {ROOT / 'benches' / 'stage.inc'}") for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_deck(name, folder, header, netlist):
    """Run one deck in batch mode; its figures as a dict. A failed run raises."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(name, header, netlist))
    init = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=log,
                              stderr=subprocess.STDOUT, timeout=1800)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {done.returncode} (see {name}.log)")
    return figures(text)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    return found


def figure(found, name, deck):
    if name not in found:
        raise MeasurementError(f"{deck}: no figure {name}")
    return number(found[name], f"{deck} figure {name}")


def read_spectrum(path):
    """Frequency and V2/Hz columns that wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no noise spectrum")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise MeasurementError(f"{path}: garbled noise spectrum") from None
    if data.shape != (NOISE_POINTS, 2) or not np.isfinite(data).all() or (data[:, 1] <= 0).any():
        raise MeasurementError(f"{path}: expected {NOISE_POINTS} finite positive points, got shape {data.shape}")
    return data[:, 0], data[:, 1]


def fit_noise(frequency, density):
    """Split an output spectrum into W + K/f + L/f^2 from 100 Hz to 1 MHz, and integrate the rest.

    L/f^2 is leakage onto a summing node integrated without end, and below 100 Hz the CMFB
    holds of the static deck resonate; the reset in every frame removes both in the clocked
    circuit. Only K/f (flicker) and the sampled variance of what is left above 10 kHz are
    kept. White noise below 10 kHz adds under 0.01% to that variance.
    """
    fit = (frequency >= FIT_LOW) & (frequency <= FIT_TOP)
    basis = np.stack([np.ones(fit.sum()), 1 / frequency[fit], 1 / frequency[fit] ** 2], axis=1)
    weight = 1 / density[fit]
    terms = np.linalg.lstsq(basis * weight[:, None], density[fit] * weight, rcond=None)[0]
    terms = np.clip(terms, 0, None)
    _, flicker, leakage = terms
    high = frequency >= WHITE_FROM
    rest = np.clip(density - flicker / frequency - leakage / frequency ** 2, 0, None)[high]
    white = float(np.sum(0.5 * (rest[1:] + rest[:-1]) * np.diff(frequency[high])))
    return white, float(flicker)


def comparator_threshold(path, vdd):
    """Input at which the latch turns, from the decisions of the ramp, and the decisions against it.

    Each frame's decision is Q a fifth of a frame after the clock rises. The threshold is the
    middle of the input interval that the fewest decisions contradict (Q high below it, or
    low above it); a latch without memory or noise contradicts none.
    """
    wave = read(path, ["q_out", "input"])
    times = (np.arange(DECISIONS) + DECIDED) * FRAME
    if wave["time"][-1] < times[-1]:
        raise MeasurementError(f"{path}: the record ends at {wave['time'][-1]} s, before the last decision")
    decided = np.interp(times, wave["time"], wave["q_out"])
    inputs = np.interp(times, wave["time"], wave["input"])
    if ((decided > 0.2 * vdd) & (decided < 0.8 * vdd)).any():
        raise MeasurementError(f"{path}: Q is between the rails at a decision")
    high = decided > vdd / 2
    if high.all() or not high.any():
        raise MeasurementError(f"{path}: the latch does not turn within the ramp")
    step = (inputs[-1] - inputs[0]) / (DECISIONS - 1)
    levels = np.concatenate([[inputs[0] - step / 2], (inputs[1:] + inputs[:-1]) / 2, [inputs[-1] + step / 2]])
    misses = np.array([np.sum(high & (inputs < level)) + np.sum(~high & (inputs > level)) for level in levels])
    fewest = misses.min()
    return float(levels[misses == fewest].mean()), int(fewest)


def characterise(folder):
    """Block runs at the signoff corner and the capacitors of the netlist, as model parameters.

    Returns the parameters and the number of comparator decisions that contradict its threshold.
    """
    folder = Path(folder)
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    stage = run_deck("model_stage", folder, header, netlist)
    parts = run_deck("model_parts", folder, header, netlist)
    offset = run_deck("model_offset", folder, header, netlist)

    for name in ("rppd_noise_ratio", "rhigh_noise_ratio"):
        ratio = figure(parts, name, "model_parts")
        if not 0.5 < ratio < 5:
            raise MeasurementError(f"{name} = {ratio}: a bias resistor makes no thermal noise in .noise")

    # the stage must have settled and be working for its output to be an offset
    drift = figure(offset, "dac_offset_drift_v", "model_offset")
    level = figure(offset, "dac_common_mode_v", "model_offset")
    vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    if drift > 1e-3 or abs(level - vdd / 2) > 0.1:
        raise MeasurementError(f"model_offset: the stage has not settled (drift {drift} V, common mode {level} V)")
    stage_offset = figure(offset, "dac_offset_v", "model_offset")
    threshold, misses = comparator_threshold(folder / "comparator.txt", vdd)

    caps = capacitors(netlist, header, ROOT / "top" / "readout_core.spice")
    noise = {}
    for name in STAGES:
        points = figure(stage, f"{name}_noise_points", "model_stage")
        if points != NOISE_POINTS:
            raise MeasurementError(f"{name} noise: {points} points, expected {NOISE_POINTS}")
        noise[name] = fit_noise(*read_spectrum(folder / f"{name}_noise.txt"))

    # int1 and int2 refer their output noise to the input through their noise gain
    gain1 = 1 + (caps["c1"] + caps["c2"] + C_OTA_INPUT) / caps["cf3"]
    gain2 = 1 + (caps["c3"] + caps["c4"] + C_OTA_INPUT) / caps["cf4"]

    def amplifier(name):
        return 10 ** (figure(stage, f"{name}_gain_db", "model_stage") / 20)

    params = Params(
        vref1=number(environment("SIGNOFF_VREF1"), "SIGNOFF_VREF1"),
        vref2=number(environment("SIGNOFF_VREF2"), "SIGNOFF_VREF2"),
        vcmi=figure(stage, "vcmi_v", "model_stage"),
        temp_c=number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP"),
        c_ota_input=C_OTA_INPUT,
        **caps,
        gain_conv=amplifier("conv"),
        gain_dac=amplifier("dac"),
        gain_int1=amplifier("int1"),
        gain_int2=amplifier("int2"),
        offset_conv=stage_offset,
        offset_dac=stage_offset,
        offset_cmp=threshold,
        conv_white=noise["conv"][0],
        conv_flicker=noise["conv"][1],
        dac_white=noise["dac"][0],
        dac_flicker=noise["dac"][1],
        int1_white=noise["int1"][0] / gain1 ** 2,
        int1_flicker=noise["int1"][1] / gain1 ** 2,
        int2_white=noise["int2"][0] / gain2 ** 2,
        int2_flicker=noise["int2"][1] / gain2 ** 2,
    )
    return params, misses
