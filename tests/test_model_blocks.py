import json
import math
import os
import subprocess
import sys
from dataclasses import asdict, replace

import numpy as np
import pytest

from conftest import ROOT
from meas.density import prediction
from meas.wave import MeasurementError
from model.blocks import NOISE_POINTS, comparator_threshold, figure, figures, fit_noise, read_spectrum
from model.density import load
from model.frame import Params
from model.netlist import capacitors, number

HEADER = "* tt\n.lib /kit/models/cornerCAP.lib cap_{corner}\n"


@pytest.fixture
def netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in
                               ("charge_amp", "sc_int", "sc_input", "sc_input_signed", "sc_input_dac",
                                "trim_dac", "cal_pair")))
    return cells


def header(tmp_path, corner):
    path = tmp_path / f"header_{corner}.spice"
    path.write_text(HEADER.format(corner=corner))
    return path


# CAPACITORS FROM THE NETLIST
def test_capacitors_at_typical(tmp_path, netlist):
    caps = capacitors(netlist, header(tmp_path, "typ"), ROOT / "top" / "readout_core.spice")
    assert caps["cf1"] == pytest.approx(4 * (1.5e-15 * 12.85 ** 2 + 80e-18 * 12.85), rel=1e-9)
    assert caps["cf1"] == pytest.approx(1e-12, rel=0.002)
    assert caps["c1"] == pytest.approx(caps["c2"])
    assert caps["c1"] / caps["cf3"] == pytest.approx(0.5, rel=0.01)
    assert caps["c3"] / caps["cf4"] == pytest.approx(0.5, rel=0.01)
    assert caps["c4"] / caps["cf4"] == pytest.approx(0.25, rel=0.01)
    assert caps["c_unit"] == pytest.approx(2.743e-15, rel=1e-3)
    assert caps["c_trim"] == pytest.approx(31 * caps["c_unit"], rel=1e-9)
    assert caps["c_mass_wiring"] == pytest.approx(100e-15)


def test_capacitors_follow_the_corner(tmp_path, netlist):
    core = ROOT / "top" / "readout_core.spice"
    typical = capacitors(netlist, header(tmp_path, "typ"), core)
    worst = capacitors(netlist, header(tmp_path, "wcs"), core)
    assert worst["cf1"] / typical["cf1"] == pytest.approx(1.1, abs=0.005)


def test_capacitors_need_the_corner_and_cells(tmp_path, netlist):
    core = ROOT / "top" / "readout_core.spice"
    bare = tmp_path / "bare.spice"
    bare.write_text("* no corner\n")
    with pytest.raises(MeasurementError):
        capacitors(netlist, bare, core)
    partial = tmp_path / "partial.spice"
    partial.write_text((ROOT / "cells" / "sc_int.spice").read_text())
    with pytest.raises(MeasurementError):
        capacitors(partial, header(tmp_path, "typ"), core)
    with pytest.raises(MeasurementError):
        capacitors(tmp_path / "missing.spice", header(tmp_path, "typ"), core)


def test_spice_numbers():
    assert number("12.85u") == pytest.approx(12.85e-6)
    assert number("4.4398e-16") == pytest.approx(4.4398e-16)
    assert number("1meg") == pytest.approx(1e6)
    with pytest.raises(MeasurementError):
        number("12.85x")


# BLOCK FIGURES
def test_figures_are_read_and_checked():
    found = figures("Circuit: model_stage\nconv_gain_db = 75.055\nint1_gain_db = nan\nnoise = 1e-3x\n")
    assert figure(found, "conv_gain_db", "model_stage") == pytest.approx(75.055)
    with pytest.raises(MeasurementError):
        figure(found, "dac_gain_db", "model_stage")
    with pytest.raises(MeasurementError):
        figure(found, "int1_gain_db", "model_stage")
    with pytest.raises(MeasurementError):
        figure(found, "noise", "model_stage")


def spectrum(white, flicker, leakage, corner=1e7):
    frequency = 10 ** (np.arange(NOISE_POINTS) / 10)
    density = (white / (1 + (frequency / corner) ** 2) + flicker / frequency + leakage / frequency ** 2)
    return frequency, density


def test_noise_fit_recovers_flicker_and_white():
    frequency, density = spectrum(3e-15, 5e-10, 2e-6)
    white, flicker = fit_noise(frequency, density)
    assert flicker == pytest.approx(5e-10, rel=0.05)
    assert white == pytest.approx(3e-15 * 1e7 * math.pi / 2, rel=0.05)


def test_noise_fit_ignores_the_holds_below_100hz():
    frequency, density = spectrum(3e-15, 5e-10, 2e-6)
    steep = density + 8e-5 / frequency ** 3
    white, flicker = fit_noise(frequency, steep)
    assert flicker == pytest.approx(5e-10, rel=0.1)
    assert white == pytest.approx(3e-15 * 1e7 * math.pi / 2, rel=0.05)


def test_noise_fit_tells_flicker_from_twice_as_much():
    frequency, density = spectrum(3e-15, 1e-9, 2e-6)
    assert fit_noise(frequency, density)[1] == pytest.approx(1e-9, rel=0.05)


def test_noise_spectrum_file(tmp_path):
    frequency, density = spectrum(3e-15, 5e-10, 0)
    good = tmp_path / "conv_noise.txt"
    np.savetxt(good, np.stack([frequency, density], axis=1))
    assert read_spectrum(good)[1] == pytest.approx(density)

    short = tmp_path / "short.txt"
    np.savetxt(short, np.stack([frequency, density], axis=1)[:50])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("e-", "x-", 3))
    for path in (short, garbled, tmp_path / "missing.txt"):
        with pytest.raises(MeasurementError):
            read_spectrum(path)


# PARAMETER FILE AND COMMANDS
def test_parameter_file(tmp_path):
    path = tmp_path / "model_params.json"
    values = asdict(Params())
    path.write_text(json.dumps(values))
    assert load(path) == Params()

    del values["cf1"]
    path.write_text(json.dumps(values))
    with pytest.raises(MeasurementError):
        load(path)

    values = asdict(Params())
    values["gain_int1"] = "75 dB"
    path.write_text(json.dumps(values))
    with pytest.raises(MeasurementError):
        load(path)

    path.write_text("{ not json")
    with pytest.raises(MeasurementError):
        load(path)


def test_density_command(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(asdict(replace(Params(), c_unit=0.0, c_round=0.0))))
    done = subprocess.run([sys.executable, "-m", "model.density", "--params", str(path), "--trim", "16",
                           "--accel", "16"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    shown = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(shown["model_density"]) == pytest.approx(prediction(16), abs=1e-3)

    done = subprocess.run([sys.executable, "-m", "model.density", "--params", str(tmp_path / "none.json"),
                           "--trim", "16", "--accel", "16"], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 1


def test_bench_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert "sndr_db" not in done.stdout


# COMPARATOR RAMP
def ramp_record(path, decide, vdd=1.2):
    frame = 976.5625e-9
    time = np.arange(0, 32 * frame, frame / 50)
    ramp = -24e-3 + 48e-3 * time / (32 * frame)
    steps = (np.floor(time / frame - 0.1)).astype(int)
    decisions = [decide(-24e-3 + 48e-3 * (k + 0.01) / 32) for k in range(32)]
    q_out = np.array([vdd * decisions[k] if k >= 0 else 0.0 for k in steps])
    lines = ["time q_out input"] + [f"{t:.9e} {q:.6f} {u:.9e}" for t, q, u in zip(time, q_out, ramp)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_comparator_threshold_of_a_clean_latch(tmp_path):
    for offset in (-4.5e-3, 3.0e-3):
        path = ramp_record(tmp_path / "comparator.txt", lambda u, offset=offset: u > offset)
        level, misses = comparator_threshold(path, 1.2)
        assert level == pytest.approx(offset, abs=0.8e-3)
        assert misses == 0


def test_comparator_threshold_counts_contradicting_decisions(tmp_path):
    flips = {5, 27}
    path = ramp_record(tmp_path / "comparator.txt", lambda u: (u > 0) != (round((u + 24e-3) * 32 / 48e-3) in flips))
    level, misses = comparator_threshold(path, 1.2)
    assert misses == 2
    assert level == pytest.approx(0.0, abs=0.8e-3)


def test_comparator_threshold_refuses_a_latch_that_never_turns(tmp_path):
    path = ramp_record(tmp_path / "comparator.txt", lambda u: True)
    with pytest.raises(MeasurementError):
        comparator_threshold(path, 1.2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time q_out input\n0 1.2 x\n")
    with pytest.raises(MeasurementError):
        comparator_threshold(garbled, 1.2)
