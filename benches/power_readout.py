#!/usr/bin/env python3
import math
import os
import sys

DATA_NAME = "power_blocks.txt"
BLOCKS = ("vref", "ota", "vco", "sampler", "dac")
NAMES = ("vin", "vdd", "supply_a", *(f"{block}_a" for block in BLOCKS), "input_w", "clock_w", "q0_v", "q1_v")
SUM_TOLERANCE = 0.01   # of the total supply current
CODE_TOLERANCE = 0.05  # codes from the ideal mean


def load(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2 or fields[0] not in NAMES or fields[0] in values:
                raise ValueError(f"{path}: unreadable line {line.strip()!r}")
            try:
                value = float(fields[1])
            except ValueError:
                raise ValueError(f"{path}: unreadable value {line.strip()!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {fields[0]} is not finite")
            values[fields[0]] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def measure(values):
    vdd, vin = values["vdd"], values["vin"]
    if vdd <= 0:
        raise ValueError("supply voltage is not positive")

    # A logic that did not run leaves q constant and the blocks at some other current.
    mean_code = (2 * values["q1_v"] + values["q0_v"]) / vdd
    if abs(mean_code - (1.5 + 3 * vin)) > CODE_TOLERANCE:
        raise ValueError(f"mean code {mean_code:.3f} is not that of a converting modulator at {vin} V")

    total = -values["supply_a"]
    if total <= 0:
        raise ValueError("the supply delivers no current")
    blocks = {block: values[f"{block}_a"] for block in BLOCKS}
    negative = [block for block, current in blocks.items() if current < 0]
    if negative:
        raise ValueError(f"negative supply current into {', '.join(negative)}")
    if abs(sum(blocks.values()) - total) > SUM_TOLERANCE * total:
        raise ValueError(f"blocks draw {sum(blocks.values()):.4g} A against {total:.4g} A from the supply")

    figures = {f"power_{block}_uw": current * vdd * 1e6 for block, current in blocks.items()}
    figures["power_total_uw"] = total * vdd * 1e6
    figures["power_input_uw"] = values["input_w"] * 1e6
    figures["power_clock_uw"] = values["clock_w"] * 1e6
    figures["mean_code"] = mean_code
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(load(os.path.join(folder, DATA_NAME)))
    except (OSError, ValueError) as error:
        print(f"power_readout: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
