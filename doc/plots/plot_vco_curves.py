#!/usr/bin/env python3
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import records  # noqa: E402

COLOURS = {"tt": "C0", "ss_cold": "C2", "ff_hot": "C3"}


def main(argv):
    if len(argv) != 3:
        print("usage: plot_vco_curves.py RECORD PNG", file=sys.stderr)
        return 2
    try:
        title, figures, curves = records.load_vco_curves(argv[1])
    except (OSError, ValueError) as error:
        print(f"vco_curves: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, (control, freq) in curves.items():
        fit = figures[corner]
        label = (f"{corner}, code {fit['trim_code']:.0f}, {fit['kvco_mhz_per_v']:.0f} MHz/V, "
                 f"{fit['deviation_pct']:.2f}% of span")
        axes.plot(control, freq, "o-", color=COLOURS[corner], markersize=3, linewidth=1, label=label)
    axes.axhspan(175, 212.5, color="0.9", zorder=0, label="codes 0 to 3 (175 to 212.5 MHz)")
    axes.set_xlabel("differential control (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=7, frameon=False)
    figure.suptitle(title.split(" (")[0], fontsize=7)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
