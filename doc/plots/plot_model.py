#!/usr/bin/env python3
import json
import os
import sys
from dataclasses import replace

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_bench  # noqa: E402
from model.loop import FS_HZ, Loop, sine_input  # noqa: E402
from model.spectrum import power_spectrum, sndr_db  # noqa: E402

LEVELS_DBFS = (-60, -50, -40, -30, -20, -12, -6, -3, -1)
JITTER_PS = (0, 2, 5, 10, 20, 50, 100)


def load(path):
    with open(path) as handle:
        found = json.load(handle)
    return found, model_bench.loop_parameters(found)


def sndr_at(parameters, level_dbfs, tone_bin):
    codes = Loop(parameters).run(sine_input(level_dbfs, tone_bin, model_bench.LENGTH, model_bench.SETTLE))
    return sndr_db(codes[model_bench.SETTLE:], FS_HZ, model_bench.BAND_HZ, tone_bin)


def worst_case(parameters):
    """The lowest of the model bench's six cases: trimmed f0 and both edges, both tones."""
    cases = [(replace(parameters, f_centre=f_centre), model_bench.tone_bin_below(tone))
             for f_centre in (parameters.f_centre, *model_bench.EDGE_F0_HZ) for tone in model_bench.TONES_BELOW_HZ]
    return min(cases, key=lambda case: sndr_at(case[0], -3.0, case[1]))


def spectrum(parameters, tone_bin, label, png):
    codes = Loop(parameters).run(sine_input(-3.0, tone_bin, model_bench.LENGTH, model_bench.SETTLE))
    codes = codes[model_bench.SETTLE:]
    power = power_spectrum(codes)
    full_scale = 1.5 ** 2 / 2
    freq = np.arange(power.size) * FS_HZ / len(codes)
    sndr = sndr_db(codes, FS_HZ, model_bench.BAND_HZ, tone_bin)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(freq[1:], 10 * np.log10(2 * power[1:] / len(codes) / full_scale + 1e-30), linewidth=0.6)
    axis.axvline(model_bench.BAND_HZ, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS per bin")
    axis.set_ylim(-160, 0)
    axis.grid(alpha=0.3)
    axis.set_title(f"model, {label}: SNDR {sndr:.1f} dB in 1.25 MHz", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    return sndr


def sweep_plot(axis_plot, x, y, label, title, png):
    figure, axis = plt.subplots(figsize=(4.5, 3), dpi=100)
    getattr(axis, axis_plot)(x, y, "o-", markersize=4)
    axis.axhline(60, color="C3", linewidth=0.8, linestyle="--")
    axis.set_xlabel(label)
    axis.set_ylabel("SNDR (dB)")
    axis.grid(alpha=0.3)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main(argv):
    if len(argv) != 5:
        print("usage: plot_model.py WORST_JSON TT_JSON PNG_FOLDER RECORD", file=sys.stderr)
        return 2
    worst_path, typical_path, folder, record = argv[1:]
    try:
        worst, worst_parameters = load(worst_path)
        typical, parameters = load(typical_path)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    lines = [f"model with block parameters of {os.path.basename(typical_path)} (tt) and "
             f"{os.path.basename(worst_path)} (worst), {model_bench.LENGTH} samples, tone bin "
             f"{model_bench.tone_bin_below(model_bench.TONES_BELOW_HZ[0])}"]

    case, case_bin = worst_case(worst_parameters)
    label = (f"{worst.get('corner')} {'sample ' + worst['seed'] if worst.get('seed') else 'nominal'}, "
             f"f0 {case.f_centre / 1e6:.0f} MHz, tone bin {case_bin}")
    sndr = spectrum(case, case_bin, label, os.path.join(folder, "model_spectrum.png"))
    lines.append(f"spectrum at -3 dBFS, {label}: sndr_db {sndr:.2f}")

    tone_bin = model_bench.tone_bin_below(model_bench.TONES_BELOW_HZ[0])
    levels = [sndr_at(parameters, level, tone_bin) for level in LEVELS_DBFS]
    jitter = [sndr_at(replace(parameters, jitter_s=value * 1e-12), -3.0, tone_bin) for value in JITTER_PS]
    lines.append("level_dbfs sndr_db (tt)")
    lines += [f"{level} {value:.2f}" for level, value in zip(LEVELS_DBFS, levels)]
    lines.append("jitter_ps_rms sndr_db (tt, -3 dBFS)")
    lines += [f"{value} {sndr:.2f}" for value, sndr in zip(JITTER_PS, jitter)]

    sweep_plot(axis_plot="plot", x=LEVELS_DBFS, y=levels, label="input level (dBFS)",
               title="model, tt: SNDR in 1.25 MHz against input level", png=os.path.join(folder, "model_sndr_level.png"))
    sweep_plot(axis_plot="semilogx", x=np.maximum(JITTER_PS, 1), y=jitter, label="clock jitter (ps rms, 0 drawn at 1)",
               title="model, tt: SNDR at -3 dBFS against clock jitter", png=os.path.join(folder, "model_sndr_jitter.png"))

    with open(record, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
