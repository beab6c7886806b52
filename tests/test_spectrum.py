import numpy as np
import pytest

from model.spectrum import coherent_bin, sndr_db

FS = 100e6
BAND = 1.25e6
N = 16384


def tone(amplitude, tone_bin, length=N):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(length) / length)


def test_pure_sine_is_clean():
    assert sndr_db(tone(1.0, 101), FS, BAND) > 120


def test_known_noise_floor():
    rng = np.random.default_rng(7)
    sigma = 1e-3
    record = tone(1.0, 101) + sigma * rng.standard_normal(N)
    expected = 10 * np.log10(0.5 / (sigma ** 2 * BAND / (FS / 2)))
    assert sndr_db(record, FS, BAND) == pytest.approx(expected, abs=1.0)


def test_noise_twice_as_large_is_6_db_worse():
    rng = np.random.default_rng(3)
    noise = rng.standard_normal(N)
    one = sndr_db(tone(1.0, 101) + 1e-3 * noise, FS, BAND)
    two = sndr_db(tone(1.0, 101) + 2e-3 * noise, FS, BAND)
    assert one - two == pytest.approx(6.02, abs=0.2)


def test_out_of_band_noise_is_ignored():
    rng = np.random.default_rng(5)
    white = rng.standard_normal(N)
    shaped = np.fft.irfft(np.fft.rfft(white) * (np.arange(N // 2 + 1) > N // 4), N)
    assert sndr_db(tone(1.0, 101) + shaped, FS, BAND) > 100


def test_coherent_bin_is_odd_and_near():
    k = coherent_bin(620e3, FS, N)
    assert k % 2 == 1 and abs(k * FS / N - 620e3) < 2 * FS / N


@pytest.mark.parametrize("record", [np.array([]), np.zeros(10), np.full(N, np.nan), np.ones(N)])
def test_garbled_record_fails(record):
    with pytest.raises(ValueError):
        sndr_db(record, FS, BAND)
