"""Spectrum and SNDR of a modulator record."""

import numpy as np
from scipy import signal

TONE_GUARD_BINS = 4     # Blackman-Harris main lobe half-width
DC_BINS = 4


def coherent_bin(frequency_hz, fs_hz, length):
    """Nearest odd bin to the wanted tone, so that the record holds whole periods."""
    k = int(round(frequency_hz / fs_hz * length))
    return k if k % 2 else k + 1


def check_record(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 256:
        raise ValueError("record must be one-dimensional with at least 256 samples")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds non-finite samples")
    if np.ptp(record) == 0:
        raise ValueError("record is constant")
    return record


def power_spectrum(record):
    record = check_record(record)
    window = signal.windows.blackmanharris(record.size, sym=False)
    spectrum = np.fft.rfft((record - record.mean()) * window)
    return np.abs(spectrum) ** 2 / np.sum(window ** 2)


def sndr_db(record, fs_hz, band_hz, tone_bin=None):
    """SNDR in the band from DC to band_hz; the tone is the largest in-band bin unless given."""
    power = power_spectrum(record)
    length = len(record)
    band_bins = int(np.floor(band_hz / fs_hz * length))
    if band_bins <= DC_BINS + 2 * TONE_GUARD_BINS:
        raise ValueError("band too narrow for this record length")
    if tone_bin is None:
        tone_bin = DC_BINS + int(np.argmax(power[DC_BINS:band_bins + 1]))
    if not DC_BINS + TONE_GUARD_BINS <= tone_bin <= band_bins - TONE_GUARD_BINS:
        raise ValueError("tone outside the band")
    tone = slice(tone_bin - TONE_GUARD_BINS, tone_bin + TONE_GUARD_BINS + 1)
    in_band = np.zeros(power.size, dtype=bool)
    in_band[DC_BINS:band_bins + 1] = True
    in_band[tone] = False
    signal_power = power[tone].sum()
    noise_power = power[in_band].sum()
    if noise_power <= 0:
        raise ValueError("no noise left in band")
    return 10 * np.log10(signal_power / noise_power)
