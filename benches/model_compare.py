#!/usr/bin/env python3
import json
import sys
from dataclasses import replace

import numpy as np

import model_bench
from model.loop import LoopState
import spectrum_readout

FIGURES = ("sndr_db", "h2_dbc", "h3_dbc", "noise_0p6_1p25_dbfs", "noise_5_10_dbfs")
TONE_BIN = 7          # 341.8 kHz in the 2048-cycle record of modulator_spectrum
LIMIT_DB = 3.0
# the transistors start from one ring phase, so the model is run from several, in steps
START_PHASES = (0.0, 2.25, 4.5, 6.75)


def transistor_figures(path):
    """The transistors' figures of a make spectrum record, ahead of its model lines, each named once."""
    found = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("modulator_spectrum,"):
        raise ValueError(f"{path}: not a spectrum record")
    for line in lines:
        if line.startswith("model"):
            break
        fields = line.split()
        if len(fields) == 2 and fields[0] in FIGURES:
            if fields[0] in found:
                raise ValueError(f"{path}: {fields[0]} given twice")
            found[fields[0]] = float(fields[1])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return lines[0], found


def compared_parameters(found, toggle_error=None, f_centre_hz=None):
    """Loop parameters of the block runs, with the DAC error of an older record or the ring moved.

    Moving the ring's centre keeps its gain and bend, as model_sndr does for the 185 and 215 MHz edges.
    """
    # the transistor run has no device noise
    parameters = model_bench.loop_parameters(found, noise=False)
    if toggle_error is not None:
        parameters = replace(parameters, toggle_error=toggle_error)
    if f_centre_hz is not None:
        if not 150e6 <= f_centre_hz <= 250e6:
            raise ValueError(f"ring centre {f_centre_hz / 1e6:g} MHz is outside 150 to 250 MHz")
        parameters = replace(parameters, f_centre=f_centre_hz)
    return parameters


def model_runs(parameters, phases=START_PHASES):
    return [spectrum_readout.model_figures(TONE_BIN, parameters=parameters, state=LoopState(phase=phase))
            for phase in phases]


def outside(value, span):
    """How far value lies outside the span of the model's runs, signed as model minus value; 0 inside."""
    span = np.asarray(span, dtype=float)
    if span.size == 0 or not np.all(np.isfinite(span)) or not np.isfinite(value):
        raise ValueError("no model figures to compare")
    if value < span.min():
        return float(span.min() - value)
    if value > span.max():
        return float(span.max() - value)
    return 0.0


def main(argv):
    # SPECTRUM_RECORD PARAMETERS_JSON [TOGGLE_ERROR [F_CENTRE_MHZ]]; "-" keeps the block runs' toggle error
    if len(argv) not in (3, 4, 5):
        print("usage: model_compare.py SPECTRUM_RECORD PARAMETERS_JSON [TOGGLE_ERROR|- [F_CENTRE_MHZ]]", file=sys.stderr)
        return 2
    try:
        heading, transistors = transistor_figures(argv[1])
        with open(argv[2]) as handle:
            found = json.load(handle)
        # a record of an older DAC is compared with that DAC's charge error a toggle
        toggle = float(argv[3]) if len(argv) >= 4 and argv[3] != "-" else None
        centre = float(argv[4]) * 1e6 if len(argv) == 5 else None
        parameters = compared_parameters(found, toggle, centre)
        runs = model_runs(parameters)
    except (OSError, ValueError, KeyError) as error:
        print(f"model_compare: {error}", file=sys.stderr)
        return 1
    print(f"transistors: {heading}")
    moved = "" if centre is None else f", ring centre moved to {centre / 1e6:.2f} MHz"
    print(f"model: commit {model_bench.commit()}, block parameters of {argv[2]}, no noise, DAC error a toggle {parameters.toggle_error:.5f} code{moved}, "
          f"same tone, record and window, ring started at {', '.join(f'{p:g}' for p in START_PHASES)} steps")
    print(f"{'figure':22s} {'transistors':>12s} {'model mean':>11s} {'model span':>15s} {'difference':>11s}")
    apart = []
    for name in FIGURES:
        values = np.array([run[name] for run in runs])
        difference = outside(transistors[name], values)
        print(f"{name:22s} {transistors[name]:12.2f} {values.mean():11.2f} {values.min():7.2f} {values.max():7.2f} {difference:11.2f}")
        if abs(difference) > LIMIT_DB:
            apart.append(name)
    print(f"more than {LIMIT_DB:g} dB outside the model's span: {', '.join(apart) if apart else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
