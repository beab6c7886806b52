#!/usr/bin/env python3
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)
from model import loop  # noqa: E402
from model.spectrum import band_power_dbfs, harmonic_dbc, sndr_db  # noqa: E402
import wrdata  # noqa: E402
from modulator_readout import CODE_OFFSET, READ_DELAY, RESET_CHECK, codes_at, follow_ring, rising_edges  # noqa: E402

DATA_NAME = "spectrum.txt"
PARAMS_NAME = "spectrum_params.txt"
COLUMNS = ("time", "v(clk)", "v(xdut.ph0)", "v(q0)", "v(q1)", "v(xdut.voutp)", "v(xdut.voutn)")
PARAMS = ("vdd", "trelease", "tsettle", "period", "tone_hz", "amplitude")

LENGTH = 2048
FS_HZ = 100e6
BAND_HZ = 1.25e6
WINDOW = "hann"
FULL_SCALE = loop.FULL_SCALE_CODES
NOISE_BANDS = {"noise_0p6_1p25_dbfs": (0.6e6, 1.25e6), "noise_5_10_dbfs": (5e6, 10e6)}


def load(folder):
    return wrdata.load(folder, DATA_NAME, COLUMNS, PARAMS_NAME, PARAMS)


def spectral_figures(codes, tone_bin):
    figures = {
        "sndr_db": sndr_db(codes, FS_HZ, BAND_HZ, tone_bin, WINDOW),
        "h2_dbc": harmonic_dbc(codes, tone_bin, 2, WINDOW),
        "h3_dbc": harmonic_dbc(codes, tone_bin, 3, WINDOW),
    }
    for name, (low, high) in NOISE_BANDS.items():
        figures[name] = band_power_dbfs(codes, FS_HZ, low, high, FULL_SCALE, tone_bin, window=WINDOW)
    return figures


def measure(waves, params):
    time = waves["time"]
    vdd, period = params["vdd"], params["period"]
    trelease, tsettle = params["trelease"], params["tsettle"]
    tone_bin = params["tone_hz"] * period * LENGTH
    if abs(tone_bin - round(tone_bin)) > 1e-4 or round(tone_bin) < 3:
        raise ValueError(f"tone at bin {tone_bin:.4f} of the record is not coherent")
    tone_bin = int(round(tone_bin))

    clock = rising_edges(time, waves["v(clk)"], vdd / 2)
    clock = clock[clock < time[-1] - READ_DELAY - period]

    # RESET PATTERN
    before = clock[(clock < trelease) & (clock > trelease - (RESET_CHECK + 1) * period)] + READ_DELAY
    pattern = codes_at(waves, vdd, before)
    if (len(pattern) < RESET_CHECK or not np.all(np.isin(pattern, (1, 2)))
            or np.any(pattern[1:] == pattern[:-1])):
        raise ValueError(f"no code-1/code-2 pattern during reset: {pattern.tolist()}")

    # RECORD
    start = np.searchsorted(clock, tsettle - period / 100)
    if start + LENGTH > len(clock):
        raise ValueError(f"{len(clock) - start} clock edges after settling, {LENGTH} needed")
    window = clock[start:start + LENGTH] + READ_DELAY
    codes = codes_at(waves, vdd, window)
    if np.any((codes < 0) | (codes > 3)):
        raise ValueError("a code outside 0 to 3")
    figures = spectral_figures(codes, tone_bin)

    # SLIPS AND CLIPPING
    followed, advance, slipped, unjudged = follow_ring(waves, vdd, clock, trelease, period)
    in_record = followed >= clock[start]
    figures["slips"] = int(slipped.sum())
    figures["near_edge_codes"] = int(unjudged.sum())
    figures["clipped_in_record"] = int(np.sum(((advance < CODE_OFFSET) | (advance >= CODE_OFFSET + 4)) & in_record))
    figures["min_advance"] = float(advance[in_record].min())
    figures["max_advance"] = float(advance[in_record].max())

    # INTEGRATOR SWING
    inside = (time >= clock[start]) & (time <= clock[start] + LENGTH * period)
    vdiff = waves["v(xdut.voutp)"][inside] - waves["v(xdut.voutn)"][inside]
    figures["vout_peak_mv"] = 1e3 * float(np.max(np.abs(vdiff)))
    figures["codes"] = codes
    return figures


def model_figures(tone_bin, settle=32, parameters=None, state=None):
    """The ideal loop model with the same tone and record, for comparison."""
    parameters = parameters or loop.LoopParameters()
    model = loop.Loop(parameters)
    codes = model.run(loop.sine_input(-3.0, tone_bin, LENGTH, settle), state=state)[settle:]
    return spectral_figures(codes, tone_bin)


def figures_of(folder):
    figures = measure(*load(folder))
    np.savetxt(os.path.join(folder, "codes.txt"), figures.pop("codes"), fmt="%d")
    return figures


def main(argv):
    return wrdata.main(argv, "spectrum_readout", figures_of)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
