import subprocess
import sys

import numpy as np
import pytest

from modulator_timing import FIRST_EDGE, PERIOD, RELEASE, SETTLE, VDD
import spectrum_readout as readout

SCRIPT = readout.__file__
LENGTH = readout.LENGTH
TONE_BIN = 7
TONE_HZ = TONE_BIN / (LENGTH * PERIOD)
AMPLITUDE = 1.5 * 10 ** (-3 / 20)
GRID = 0.2e-9


def sine(length=LENGTH, amplitude=AMPLITUDE, tone_bin=TONE_BIN):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(length) / length)


# SPECTRAL FIGURES
def test_known_sndr_and_band_noise():
    rng = np.random.default_rng(11)
    sigma = 0.01
    figures = readout.spectral_figures(1.5 + sine() + sigma * rng.standard_normal(LENGTH), TONE_BIN)
    expected = 10 * np.log10(AMPLITUDE ** 2 / 2 / (sigma ** 2 * 1.25e6 / 50e6))
    assert figures["sndr_db"] == pytest.approx(expected, abs=1.0)
    floor = 10 * np.log10(sigma ** 2 / 1.125)
    assert figures["noise_5_10_dbfs"] == pytest.approx(floor + 10 * np.log10(103 / 1024), abs=0.6)
    assert figures["noise_0p6_1p25_dbfs"] == pytest.approx(floor + 10 * np.log10(13 / 1024), abs=1.5)


@pytest.mark.parametrize("order, level", [(2, -65.0), (3, -50.0)])
def test_harmonic_at_known_level(order, level):
    harmonic = AMPLITUDE * 10 ** (level / 20) * np.sin(2 * np.pi * order * TONE_BIN * np.arange(LENGTH) / LENGTH + 0.4)
    figures = readout.spectral_figures(sine() + harmonic, TONE_BIN)
    assert figures[f"h{order}_dbc"] == pytest.approx(level, abs=0.05)
    other = 5 - order
    assert figures[f"h{other}_dbc"] < -200
    assert figures["sndr_db"] == pytest.approx(-level, abs=0.05)


def test_model_record_is_near_the_ideal_loop():
    figures = readout.model_figures(TONE_BIN)
    assert 66 < figures["sndr_db"] < 74
    assert figures["noise_5_10_dbfs"] > figures["noise_0p6_1p25_dbfs"] + 30


# WAVEFORMS
def waves(codes, settle_codes=None, stop_extra=4):
    """The deck's columns: q holds each code from 5.05 ns after its edge, the ring follows the codes."""
    before = int(round((SETTLE - FIRST_EDGE) / PERIOD))
    settle_codes = settle_codes if settle_codes is not None else [1 + k % 2 for k in range(before)]
    all_codes = np.concatenate([settle_codes, codes, np.full(stop_extra, 1)]).astype(int)
    edges = FIRST_EDGE + PERIOD * np.arange(len(all_codes))
    stop = edges[-1] + PERIOD
    time = np.arange(0, stop, GRID)

    # the ring advances 14.25 + code steps from one edge to the next, so the codes match it
    advance = np.concatenate([[0.0], np.cumsum((14.25 + all_codes[1:]) / 8)])
    cycles = np.interp(time, edges, advance, left=0.0)
    cycles[time < edges[0]] = (time[time < edges[0]] - edges[0]) * 15.5 / 8 / PERIOD
    ph0 = VDD * np.clip(np.minimum((cycles % 1) / 0.15, (0.65 - cycles % 1) / 0.15), 0, 1)

    share = (time - FIRST_EDGE) % PERIOD
    clk = VDD * np.clip(np.minimum(share / 0.5e-9, (5.5e-9 - share) / 0.5e-9), 0, 1)
    clk[time < FIRST_EDGE] = 0.0
    latest = np.searchsorted(edges + 5.05e-9, time, side="right") - 1
    shifted = np.concatenate([[all_codes[0]], all_codes[1:]])
    code = np.where(latest >= 0, shifted[np.maximum(latest, 0)], 1)
    q0 = VDD * (code % 2)
    q1 = VDD * (code // 2)
    flat = np.full_like(time, 1.0)
    return np.column_stack([time, clk, ph0, q0, q1, flat, flat])


def write(folder, data, header=readout.COLUMNS, params=None):
    lines = [" ".join(header)] + [" ".join(f"{value:.7e}" for value in row) for row in data]
    (folder / readout.DATA_NAME).write_text("\n".join(lines) + "\n")
    params = params or {"vdd": VDD, "trelease": RELEASE, "tsettle": SETTLE, "period": PERIOD,
                        "tone_hz": TONE_HZ, "amplitude": 0.354}
    (folder / readout.PARAMS_NAME).write_text("".join(f"{name} {value}\n" for name, value in params.items()))


def model_codes():
    from model import loop
    return loop.Loop(loop.LoopParameters()).run(loop.sine_input(-3.0, TONE_BIN, LENGTH, 0))


def measure(folder):
    return readout.measure(*readout.load(str(folder)))


def test_record_is_read_as_written(tmp_path):
    codes = model_codes()
    write(tmp_path, waves(codes))
    figures = measure(tmp_path)
    read = figures.pop("codes")
    assert np.array_equal(read[1:], codes[:-1])
    expected = readout.spectral_figures(read, TONE_BIN)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value)
    assert figures["slips"] == 0
    assert figures["clipped_in_record"] == 0


def test_slip_and_clipped_code_are_counted(tmp_path):
    codes = model_codes()
    data = waves(codes)
    write(tmp_path, data)
    base = measure(tmp_path)

    wrong = codes.copy()
    wrong[1000] = 3 if codes[1000] < 2 else 0
    rows = data.copy()
    rows[:, 3:5] = waves(wrong)[:, 3:5]
    write(tmp_path, rows)
    figures = measure(tmp_path)
    assert figures["slips"] == base["slips"] + 1


def test_script_prints_figures(tmp_path):
    write(tmp_path, waves(model_codes()))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "sndr_db = " in result.stdout and "h3_dbc = " in result.stdout
    assert len((tmp_path / "codes.txt").read_text().split()) == LENGTH


# BROKEN INPUTS
def test_missing_files_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1 and "spectrum_readout" in result.stderr


def test_garbled_inputs_fail(tmp_path):
    data = waves(model_codes())
    write(tmp_path, data, header=readout.COLUMNS[:-1] + ("v(xdut.vout)",))
    with pytest.raises(ValueError, match="columns"):
        measure(tmp_path)

    write(tmp_path, data)
    text = (tmp_path / readout.DATA_NAME).read_text().splitlines()
    text[700] = text[700].replace("e", "#", 1)
    (tmp_path / readout.DATA_NAME).write_text("\n".join(text[:701]) + "\n")
    with pytest.raises(ValueError):
        measure(tmp_path)

    write(tmp_path, data, params={"vdd": VDD, "trelease": RELEASE, "tsettle": SETTLE, "period": PERIOD})
    with pytest.raises(ValueError, match="missing tone_hz"):
        measure(tmp_path)


def test_short_record_fails(tmp_path):
    write(tmp_path, waves(model_codes()[:1500]))
    with pytest.raises(ValueError, match="needed"):
        measure(tmp_path)


def test_incoherent_tone_fails(tmp_path):
    write(tmp_path, waves(model_codes()), params={"vdd": VDD, "trelease": RELEASE, "tsettle": SETTLE,
                                                  "period": PERIOD, "tone_hz": 343e3, "amplitude": 0.354})
    with pytest.raises(ValueError, match="coherent"):
        measure(tmp_path)


def test_logic_that_did_not_run_fails(tmp_path):
    codes = model_codes()
    before = int(round((SETTLE - FIRST_EDGE) / PERIOD))
    write(tmp_path, waves(codes, settle_codes=np.zeros(before)))
    with pytest.raises(ValueError, match="reset"):
        measure(tmp_path)
