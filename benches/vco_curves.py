#!/usr/bin/env python3
import argparse
import os
import re
import sys

import vco_fit

BENCH = "vco_linearity"
CORNERS = ("tt", "ss_cold", "ff_hot")
RUN_FIGURES = ("trim_code", "f0_mhz")
FIT_FIGURES = ("kvco_mhz_per_v", "deviation_pct", "range_low_v", "range_high_v", "k2_mhz_per_v2", "k3_mhz_per_v3")
COMMAND = ("signoff sim signoff/reaq.toml vco_linearity --corner tt,ss_cold,ff_hot --samples 0 -j 2 "
           "--out build/vco_linearity")


def printed(path, names):
    """The last value printed as 'name = number' for each name, from a run's log."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
            if match and match.group(1) in names:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ValueError(f"{path}: unreadable {match.group(1)}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def corner_record(folder):
    control, freq = vco_fit.load(os.path.join(folder, vco_fit.DATA_NAME))
    figures = printed(os.path.join(folder, "run.log"), RUN_FIGURES)
    figures.update(printed(os.path.join(folder, "post.log"), FIT_FIGURES))
    return figures, list(zip(control, freq))


def record(out, commit, cpu_seconds=None):
    lines = [f"vco_linearity, extracted VCO core, schematic reference and DAC, no mismatch, commit {commit} "
             "(make vco-curves)", COMMAND]
    if cpu_seconds is not None:
        lines.append(f"cpu_minutes {cpu_seconds / 60:.1f}")

    results = {corner: corner_record(os.path.join(out, "spec", BENCH, corner)) for corner in CORNERS}
    lines += ["", "corner   " + "  ".join(RUN_FIGURES + FIT_FIGURES)]
    for corner, (figures, _) in results.items():
        lines.append(f"{corner:8} " + "  ".join(f"{figures[name]:g}" for name in RUN_FIGURES + FIT_FIGURES))
    lines += ["", "corner   vdiff_v  freq_mhz"]
    for corner, (_, points) in results.items():
        lines += [f"{corner:8} {control:+.2f}  {freq:.3f}" for control, freq in points]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="the --out folder of the signoff sim run")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--cpu-seconds", type=float)
    args = parser.parse_args(argv[1:])
    try:
        sys.stdout.write(record(args.out, args.commit, args.cpu_seconds))
    except (OSError, ValueError) as error:
        print(f"vco_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
