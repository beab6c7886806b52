"""SNDR of the loop model at the spectrum bench's tone, one error mechanism at a time."""

from dataclasses import replace

import numpy as np

from model.loop import FS_HZ, Loop, LoopParameters, sine_input
from model.spectrum import band_power_dbfs, coherent_bin, harmonic_dbc, sndr_db

TONE_HZ = 341.8e3
BAND_HZ = 1.25e6
WINDOW = "hann"
RECORDS = ((2048, 32), (16384, 256))

# VCO at tt, cubic fit of the vco_linearity staircase within +-0.16 V
VCO_TT = dict(kvco=340e6, f_centre=197.9e6, curvature=(-26.5e6, -0.70e9))

ALTERNATING = (-1.0) ** np.arange(8)


def figures(parameters, length, settle):
    tone_bin = 7 if length == 2048 else coherent_bin(TONE_HZ, FS_HZ, length)
    loop = Loop(parameters)
    codes = loop.run(sine_input(-3.0, tone_bin, length, settle))[settle:]
    return {
        "sndr_db": sndr_db(codes, FS_HZ, BAND_HZ, tone_bin, WINDOW),
        "h2_dbc": harmonic_dbc(codes, tone_bin, 2, WINDOW),
        "h3_dbc": harmonic_dbc(codes, tone_bin, 3, WINDOW),
        "noise_0p6_1p25_dbfs": band_power_dbfs(codes, FS_HZ, 0.6e6, 1.25e6, 1.5, tone_bin, window=WINDOW),
        "noise_5_10_dbfs": band_power_dbfs(codes, FS_HZ, 5e6, 10e6, 1.5, tone_bin, window=WINDOW),
        "clipped": loop.clipped,
    }


def cases(boundaries=None, toggle_error=None):
    ideal = LoopParameters()
    late = replace(ideal, dac_delay=0.5)
    rows = [
        ("ideal loop, DAC step at the sampling edge", ideal),
        ("DAC step half a period late", late),
        ("DAC step 0.6 period late", replace(ideal, dac_delay=0.6)),
        ("boundaries alternating by 0.1 step", replace(late, boundaries=tuple(0.1 * ALTERNATING))),
        ("boundaries alternating by 0.2 step", replace(late, boundaries=tuple(0.2 * ALTERNATING))),
        ("VCO gain, f0 and curvature at tt", replace(late, **VCO_TT)),
    ]
    if boundaries is not None:
        rows.append(("boundaries as measured", replace(late, boundaries=tuple(boundaries))))
    for error in toggle_error or ():
        rows.append((f"DAC error of {error:.2g} code a toggle", replace(late, toggle_error=error)))
        rows.append((f"the same with the VCO at tt", replace(late, toggle_error=error, **VCO_TT)))
    return rows


def report(rows):
    lines = []
    for length, settle in RECORDS:
        lines.append(f"record of {length} after {settle}, -3 dBFS at {TONE_HZ / 1e3:.1f} kHz, Hann window")
        lines.append(f"{'case':48s} {'SNDR':>6s} {'H2':>7s} {'H3':>7s} {'0.6-1.25':>9s} {'5-10':>7s} {'clip':>5s}")
        for name, parameters in rows:
            values = figures(parameters, length, settle)
            lines.append(f"{name:48s} {values['sndr_db']:6.1f} {values['h2_dbc']:7.1f} {values['h3_dbc']:7.1f} "
                         f"{values['noise_0p6_1p25_dbfs']:9.1f} {values['noise_5_10_dbfs']:7.1f} {values['clipped']:5d}")
        lines.append("")
    return "\n".join(lines)


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("--boundaries", type=float, nargs=8, help="offset of each boundary, in steps")
    parser.add_argument("--toggle-error", type=float, nargs="*", help="DAC charge error of one toggle, in codes")
    arguments = parser.parse_args()
    print(report(cases(arguments.boundaries, arguments.toggle_error)))
