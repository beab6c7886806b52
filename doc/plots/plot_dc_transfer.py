#!/usr/bin/env python3
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import records  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_dc_transfer.py RECORD PNG", file=sys.stderr)
        return 2
    try:
        title, vin, mean, error = records.load_dc_transfer(argv[1])
    except (OSError, ValueError) as error:
        print(f"dc_transfer: {error}", file=sys.stderr)
        return 1

    figure, (transfer, residue) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True,
                                              gridspec_kw={"height_ratios": [2, 1]})
    transfer.plot([-0.5, 0.5], [0, 3], color="0.6", linewidth=1, label="ideal")
    transfer.plot(vin, mean, "o-", color="C0", markersize=4, label="mean code, 128 cycles")
    transfer.set_ylabel("mean code")
    transfer.set_ylim(0, 3)
    transfer.legend(loc="upper left", fontsize=8, frameon=False)
    transfer.grid(alpha=0.3)

    residue.axhline(0, color="0.6", linewidth=1)
    residue.plot(vin, error, "o-", color="C3", markersize=4)
    residue.set_xlabel("differential input (V)")
    residue.set_ylabel("error (%FS)")
    residue.set_xlim(-0.5, 0.5)
    residue.grid(alpha=0.3)

    figure.suptitle(title.split(" (")[0], fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
