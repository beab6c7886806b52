#!/usr/bin/env python3
import sys

import numpy as np

import modulator_readout as readout
import wrdata

PARAMS_NAME = "overload_params.txt"
PARAMS = ("vover", "vdd", "trelease", "tover", "tback", "period")
WINDOW = 16            # codes in the running mean
TOLERANCE = 0.1        # code
IDEAL = 1.5            # mean code at zero input
HOLD = 32              # windows that must stay inside before recovery counts


def measure(waves, params):
    vdd, period = params["vdd"], params["period"]
    clock = readout.clock_edges(waves, vdd, period)
    readout.check_reset(waves, vdd, clock, params["trelease"], period)

    # RING DURING AND AFTER THE OVERLOAD
    followed = clock[(clock > params["trelease"] + readout.FOLLOW_AFTER * period)
                     & (clock < waves["time"][-1] - period)]
    advance = readout.advances(waves, vdd, followed, period)
    during = (followed > params["tover"]) & (followed <= params["tback"])
    codes = readout.codes_at(waves, vdd, followed + period / 2 + readout.READ_DELAY)
    figures = {"max_advance": float(advance.max()),
               "max_ring_mhz": float(advance.max() / readout.STEPS / period / 1e6),
               "mean_code_overload": float(codes[during].mean())}

    # RECOVERY
    # Cycles from the input's return to the first 16-code window after which every window stays within 0.1 code.
    returned = codes[followed > params["tback"]]
    means = np.convolve(returned, np.ones(WINDOW) / WINDOW, mode="valid")
    outside = np.nonzero(np.abs(means - IDEAL) > TOLERANCE)[0]
    recovery = int(outside[-1] + 1) if len(outside) else 0
    if len(means) - recovery < HOLD:
        raise ValueError(f"not recovered within {len(returned)} cycles after the input returned")
    figures["recovery_cycles"] = recovery
    return figures


def main(argv):
    return wrdata.main(argv, "overload_readout", lambda folder: measure(*readout.load(folder, PARAMS_NAME, PARAMS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
