import math

import numpy as np

from meas.wave import MeasurementError

LOBE = 2                        # bins each side of a Hanning-windowed tone
DC_BINS = 3                     # bins 0 to 2 hold the window's leakage of any offset


def hanning(points):
    """Periodic Hanning window."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)


def power_spectrum(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 64:
        raise MeasurementError("a spectrum needs a 1-D record of at least 64 points")
    if not np.isfinite(record).all():
        raise MeasurementError("the record holds a value that is not finite")
    return np.abs(np.fft.rfft(record * hanning(record.size))) ** 2


def in_band(record, rate, tone_bin, band_hz):
    """SNDR, SNR, HD2 and HD3 in dB of a coherent tone in a band from DC.

    The noise floor is summed over the band's bins outside DC and the lobes of the tone and
    its harmonics, then scaled to the whole band (bins 1 to the band edge), so a white floor
    reads at its full in-band power. Distortion is the harmonics' lobes in the band.
    """
    spectrum = power_spectrum(record)
    points = len(record)
    last = int(math.floor(band_hz * points / rate + 1e-9))
    if not DC_BINS + LOBE <= tone_bin <= last - LOBE:
        raise MeasurementError(f"tone bin {tone_bin} is not inside the band's bins {DC_BINS} to {last}")

    def lobe(centre):
        return spectrum[centre - LOBE:centre + LOBE + 1].sum() if centre + LOBE <= last else math.nan

    harmonics = [h * tone_bin for h in range(1, last // tone_bin + 1)]
    bins = [k for k in range(DC_BINS, last + 1) if all(abs(k - c) > LOBE for c in harmonics)]
    floor = spectrum[bins].sum() * last / len(bins)
    distortion = sum(lobe(h) for h in harmonics[1:] if h + LOBE <= last)
    signal = lobe(tone_bin)
    if not signal > 0 or not floor > 0:
        raise MeasurementError("no tone or no noise in the band")
    return {
        "sndr_db": 10 * math.log10(signal / (floor + distortion)),
        "snr_db": 10 * math.log10(signal / floor),
        "hd2_dbc": 10 * math.log10(lobe(2 * tone_bin) / signal),
        "hd3_dbc": 10 * math.log10(lobe(3 * tone_bin) / signal),
    }
