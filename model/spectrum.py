"""Spectrum and SNDR of a modulator record."""

import numpy as np
from scipy import signal

TONE_GUARD_BINS = 4     # Blackman-Harris main lobe half-width
DC_BINS = 4

# main-lobe half-width and DC bins of each window
WINDOWS = {
    "blackmanharris": (TONE_GUARD_BINS, DC_BINS),
    "hann": (1, 2),
}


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


def power_spectrum(record, window="blackmanharris"):
    record = check_record(record)
    if window not in WINDOWS:
        raise ValueError(f"unknown window {window!r}")
    window = signal.windows.get_window(window, record.size, fftbins=True)
    spectrum = np.fft.rfft((record - record.mean()) * window)
    return np.abs(spectrum) ** 2 / np.sum(window ** 2)


def sndr_db(record, fs_hz, band_hz, tone_bin=None, window="blackmanharris"):
    """SNDR in the band from DC to band_hz; the tone is the largest in-band bin unless given."""
    power = power_spectrum(record, window)
    guard, dc_bins = WINDOWS[window]
    length = len(record)
    band_bins = int(np.floor(band_hz / fs_hz * length))
    if band_bins <= dc_bins + 2 * guard:
        raise ValueError("band too narrow for this record length")
    if tone_bin is None:
        tone_bin = dc_bins + int(np.argmax(power[dc_bins:band_bins + 1]))
    if not dc_bins + guard <= tone_bin <= band_bins - guard:
        raise ValueError("tone outside the band")
    tone = slice(tone_bin - guard, tone_bin + guard + 1)
    in_band = np.zeros(power.size, dtype=bool)
    in_band[dc_bins:band_bins + 1] = True
    in_band[tone] = False
    signal_power = power[tone].sum()
    noise_power = power[in_band].sum()
    if noise_power <= 0:
        raise ValueError("no noise left in band")
    return 10 * np.log10(signal_power / noise_power)


def folded_bin(tone_bin, order, length):
    """Bin of the harmonic of the given order, folded into the first Nyquist zone."""
    k = (order * tone_bin) % length
    return min(k, length - k)


def harmonic_dbc(record, tone_bin, order, window="blackmanharris"):
    """Power of one harmonic against the tone, each summed over its main lobe."""
    power = power_spectrum(record, window)
    guard, dc_bins = WINDOWS[window]
    harmonic = folded_bin(tone_bin, order, len(record))
    if tone_bin - guard < dc_bins or harmonic - guard < dc_bins or harmonic + guard >= power.size:
        raise ValueError("tone or harmonic too close to DC or Nyquist")
    tone_power = power[tone_bin - guard:tone_bin + guard + 1].sum()
    harmonic_power = power[harmonic - guard:harmonic + guard + 1].sum()
    if harmonic_power <= 0:
        raise ValueError("no power at the harmonic")
    return 10 * np.log10(harmonic_power / tone_power)


def band_power_dbfs(record, fs_hz, low_hz, high_hz, full_scale, tone_bin, orders=3, window="blackmanharris"):
    """Mean-square power in low_hz to high_hz against a full-scale sine of amplitude full_scale.

    The main lobes of the tone and of its harmonics up to the given order are left out, and the
    mean of the bins that remain stands in for them.
    """
    power = power_spectrum(record, window)
    guard, dc_bins = WINDOWS[window]
    length = len(record)
    first = max(int(np.ceil(low_hz / fs_hz * length)), dc_bins)
    last = min(int(np.floor(high_hz / fs_hz * length)), power.size - 1)
    if last < first:
        raise ValueError("band holds no bin")
    inside = np.zeros(power.size, dtype=bool)
    inside[first:last + 1] = True
    for order in range(1, orders + 1):
        k = folded_bin(tone_bin, order, length)
        inside[max(k - guard, 0):k + guard + 1] = False
    if not inside.any():
        raise ValueError("band holds only tone bins")
    mean_square = 2 * power[inside].mean() * (last - first + 1) / length
    if mean_square <= 0:
        raise ValueError("no power in band")
    return 10 * np.log10(mean_square / (full_scale ** 2 / 2))
