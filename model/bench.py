import math
import sys
from dataclasses import replace

import numpy as np

from meas import density as dens
from meas.post import folder, run
from meas.wave import MeasurementError
from model import frame
from model.blocks import characterise
from model.density import density, save
from model.frame import FRAME_RATE, Noise, Record, State
from model.spectrum import in_band

RECORD = 2 ** 17
TONE_BIN = 7                    # 7 fs / 2^17 = 54.7 Hz
TONE_G = 16.0
BAND_HZ = 250.0
SETTLE = 4096                   # frames of the tone before the record, for the mass and the loop
SEED = 1
SEARCH_LENGTH = frame.TRIM_BITS * (frame.SEARCH_FRAMES + 1)


def tone_record(params, code, seed, amplitude_g=TONE_G):
    """Bits and integrator swings of the 2^17-frame record of a tone, after the search."""
    frames = SETTLE + RECORD
    noise = Noise.draw(frames, params, seed)
    time = (np.arange(frames) - SETTLE) / FRAME_RATE
    accel = amplitude_g * np.sin(2 * np.pi * TONE_BIN * FRAME_RATE / RECORD * time)

    state = State()
    start = frame.run_frames(state, params, accel[:1], 1, noise, code=code, reset=True)
    state.clear = 1
    start = frame.run_frames(state, params, accel[1:SETTLE], SETTLE - 1, noise, start=start, code=code)
    record = Record()
    frame.run_frames(state, params, accel[SETTLE:], RECORD, noise, start=start, code=code, record=record)
    return record


def search_code(params):
    """Trim code that the model's own search reaches from a fresh state."""
    code, _ = frame.trim_search(State(), params, Noise.draw(SEARCH_LENGTH, params, SEED))
    return code


def band_figures(record):
    """SNDR, SNR, HD2 and HD3 in the band from a tone record's bits."""
    return in_band(np.array(record.bits, dtype=float), FRAME_RATE, TONE_BIN, BAND_HZ)


def swing(values):
    values = np.asarray(values)
    return float(values.min()), float(values.max())


def measure(argv):
    if argv:
        raise MeasurementError(f"the model bench takes no arguments, got {' '.join(argv)}")
    params, misses = characterise(folder())
    save(params, folder() / "model_params.json")

    # TRIM SEARCH
    code = search_code(params)

    # TONE, WITH AND WITHOUT NOISE
    record = tone_record(params, code, SEED)
    tone = band_figures(record)
    quiet = band_figures(tone_record(replace(params, noise=False), code, SEED))
    int1_min, int1_max = swing(record.int1)
    int2_min, int2_max = swing(record.int2)

    # STATIC +16 G, AS THE TRANSISTOR BENCH SEES IT
    value = density(params, code, TONE_G)

    figures = {
        "sndr_db": tone["sndr_db"],
        "hd3_dbc": tone["hd3_dbc"],
        "snr_db": tone["snr_db"],
        "hd2_dbc": tone["hd2_dbc"],
        "sndr_quiet_db": quiet["sndr_db"],
        "hd3_quiet_dbc": quiet["hd3_dbc"],
        "trim_code": code,
        "density_p16": value,
        "density_error_p16": value - dens.prediction(TONE_G),
        "int1_min_v": int1_min,
        "int1_max_v": int1_max,
        "int2_min_v": int2_min,
        "int2_max_v": int2_max,
        "conv_gain_db": 20 * math.log10(params.gain_conv),
        "dac_gain_db": 20 * math.log10(params.gain_dac),
        "int1_gain_db": 20 * math.log10(params.gain_int1),
        "int2_gain_db": 20 * math.log10(params.gain_int2),
        "comparator_offset_mv": 1e3 * params.offset_cmp,
        "comparator_misses": misses,
        "dac_offset_mv": 1e3 * params.offset_dac,
        "conv_noise_est_uv": 1e6 * math.sqrt(params.conv_white + frame.reset_variance(params)),
        "dac_flicker_est_uv_rthz": 1e6 * math.sqrt(params.dac_flicker),
        "int1_noise_est_uv": 1e6 * math.sqrt(params.int1_white + frame.ktc_variance(params)[0]),
    }
    return figures


if __name__ == "__main__":
    sys.exit(run("model.bench", measure))
