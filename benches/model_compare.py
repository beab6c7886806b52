#!/usr/bin/env python3
import json
import sys
from dataclasses import replace

import model_bench
import spectrum_readout

FIGURES = ("sndr_db", "h2_dbc", "h3_dbc", "noise_0p6_1p25_dbfs", "noise_5_10_dbfs")
TONE_BIN = 7          # 341.8 kHz in the 2048-cycle record of modulator_spectrum
LIMIT_DB = 3.0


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


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: model_compare.py SPECTRUM_RECORD PARAMETERS_JSON [TOGGLE_ERROR]", file=sys.stderr)
        return 2
    try:
        heading, transistors = transistor_figures(argv[1])
        with open(argv[2]) as handle:
            found = json.load(handle)
        parameters = model_bench.loop_parameters(found)
        # a record of an older DAC is compared with that DAC's charge error a toggle
        if len(argv) == 4:
            parameters = replace(parameters, toggle_error=float(argv[3]))
        modelled = spectrum_readout.model_figures(TONE_BIN, parameters=parameters)
    except (OSError, ValueError, KeyError) as error:
        print(f"model_compare: {error}", file=sys.stderr)
        return 1
    print(f"transistors: {heading}")
    print(f"model: block parameters of {argv[2]}, DAC error a toggle {parameters.toggle_error:.5f} code, "
          "same tone, record and window")
    print(f"{'figure':22s} {'transistors':>12s} {'model':>8s} {'difference':>11s}")
    apart = []
    for name in FIGURES:
        difference = modelled[name] - transistors[name]
        print(f"{name:22s} {transistors[name]:12.2f} {modelled[name]:8.2f} {difference:11.2f}")
        if abs(difference) > LIMIT_DB:
            apart.append(name)
    print(f"more than {LIMIT_DB:g} dB apart: {', '.join(apart) if apart else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
