"""Loop placement: C_f and R_z for an out-of-band NTF gain near 2 over the corner spread."""

import itertools

import numpy as np

from model.loop import FS_HZ, Loop, LoopParameters, ntf, ntf_peak, poles, sine_input
from model.spectrum import coherent_bin, sndr_db

SPREAD = (0.78, 1.35)       # R*C and Kvco over the corners
RADIUS_LIMIT = 0.9
TONES_HZ = (413e3, 620e3)   # third and second harmonics just inside the band
LENGTH = 16384
SETTLE = 256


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
    for scale in (SPREAD[0], 1.0, SPREAD[1]):
        for tone in TONES_HZ:
            tone_bin = coherent_bin(tone, FS_HZ, LENGTH)
            loop = Loop(parameters.scaled(scale))
            codes = loop.run(sine_input(-3.0, tone_bin, LENGTH, SETTLE))[SETTLE:]
            sqnr = sndr_db(codes, FS_HZ, 1.25e6, tone_bin)
            lines.append(f"ideal loop x{scale}, {tone / 1e3:.0f} kHz at -3 dBFS: sqnr_db = {sqnr:.1f}, "
                         f"clipped = {loop.clipped}")
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
