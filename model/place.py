"""Loop placement: C_f and R_z for an out-of-band NTF gain near 2 over the corner spread."""

import itertools

import numpy as np

from model.loop import LoopParameters, ntf, ntf_peak, poles

SPREAD = (0.78, 1.35)       # R*C and Kvco over the corners
RADIUS_LIMIT = 0.9


def worst_radius(a, b, spread=SPREAD):
    radii = [np.max(np.abs(poles(a * sa, b * sb))) for sa, sb in itertools.product(spread + (1.0,), repeat=2)]
    return float(max(radii))


def report(parameters=LoopParameters()):
    a, b = parameters.coefficients()
    lines = [
        f"c_f_pf = {parameters.c_f * 1e12:.3f}",
        f"r_z_ohm = {parameters.r_z:.1f}",
        f"coefficient_a = {a:.4f}",
        f"coefficient_b = {b:.4f}",
        f"ntf_peak = {ntf_peak(a, b):.3f}",
        f"ntf_in_band_db = {20 * np.log10(abs(ntf(a, b, 1.25e6))):.2f}",
        f"pole_radius_nominal = {np.max(np.abs(poles(a, b))):.3f}",
        f"pole_radius_worst = {worst_radius(a, b):.3f}",
    ]
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
