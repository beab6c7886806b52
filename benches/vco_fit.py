#!/usr/bin/env python3
import os
import sys

import numpy as np

DATA_NAME = "vco_lin.txt"
SWING_MHZ = 50.0
SPAN_MHZ = 2 * SWING_MHZ
DENSE_POINTS = 4001


def load(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["vdiff_v", "freq_mhz"]:
        raise ValueError(f"{path}: missing header")
    rows = lines[1:]
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than three points")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable point ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: every point needs a control and a frequency")
    control, freq = data[:, 0], data[:, 1]

    # the staircase is uniform, so a gap is a lost point
    steps = np.diff(control)
    if np.any(steps <= 0) or np.ptp(steps) > 0.01 * steps.mean():
        raise ValueError(f"{path}: control points are not a uniform rising grid")
    if np.any(freq <= 0):
        raise ValueError(f"{path}: non-positive frequency")
    return control, freq


def crossing(control, freq, start, level, direction):
    """Control where freq first reaches level walking from index start."""
    index = start
    while 0 <= index + direction < len(control):
        nxt = index + direction
        if (freq[nxt] - level) * (freq[index] - level) <= 0 and freq[nxt] != freq[index]:
            share = (level - freq[index]) / (freq[nxt] - freq[index])
            return control[index] + share * (control[nxt] - control[index])
        index = nxt
    raise ValueError(f"the sweep never reaches {level:.1f} MHz")


def span(control, freq, swing=SWING_MHZ):
    """Points from the crossing at f0 - swing to the one at f0 + swing, both included."""
    if not control[0] < 0 < control[-1]:
        raise ValueError("zero control lies outside the sweep")
    f0 = float(np.interp(0.0, control, freq))
    centre = int(np.argmin(np.abs(control)))
    low = crossing(control, freq, centre, f0 - swing, -1)
    high = crossing(control, freq, centre, f0 + swing, +1)
    if not low < 0 < high:
        raise ValueError("frequency does not rise with control")

    inside = (control > low) & (control < high)
    xs = np.concatenate(([low], control[inside], [high]))
    ys = np.concatenate(([f0 - swing], freq[inside], [f0 + swing]))
    return xs, ys


def fit(control, freq, swing=SWING_MHZ):
    """Return (deviation in % of span, slope in MHz/V, low and high control)."""
    xs, ys = span(control, freq, swing)

    # The line is fitted to the curve that joins the points, sampled densely, because a fit to the
    # points alone leans on their spacing and reads a cubic's end deviation about a fifth low.
    dense = np.linspace(xs[0], xs[-1], DENSE_POINTS)
    slope, offset = np.polyfit(dense, np.interp(dense, xs, ys), 1)

    # a straight-segment curve less a line peaks at a point
    deviation = np.max(np.abs(ys - (slope * xs + offset))) / (2 * swing) * 100
    return deviation, slope, xs[0], xs[-1]


def cubic(control, freq, swing=SWING_MHZ):
    """Return (k1, k2, k3) of f = f0 + k1 v + k2 v^2 + k3 v^3 over the points of the line fit."""
    xs, ys = span(control, freq, swing)
    # five points at least, so that the cubic is overdetermined
    if len(xs) < 5:
        raise ValueError(f"{len(xs)} points across the range, too few for a cubic")
    k3, k2, k1, _ = np.polyfit(xs, ys, 3)
    return k1, k2, k3


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        control, freq = load(os.path.join(folder, DATA_NAME))
        deviation, slope, low, high = fit(control, freq)
        k1, k2, k3 = cubic(control, freq)
    except (OSError, ValueError) as error:
        print(f"vco_fit: {error}", file=sys.stderr)
        return 1
    print(f"deviation_pct = {deviation:.4f}")
    print(f"kvco_mhz_per_v = {slope:.2f}")
    print(f"range_low_v = {low:.4f}")
    print(f"range_high_v = {high:.4f}")
    print(f"k1_mhz_per_v = {k1:.2f}")
    print(f"k2_mhz_per_v2 = {k2:.2f}")
    print(f"k3_mhz_per_v3 = {k3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
