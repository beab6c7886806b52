"""Reset release at 100 ns and 1 us after the supply ramp, at tt and ss_cold, vin = +0.3 V."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CORNERS = ("tt", "ss_cold")
RAMP = 100e-9
DELAYS = (100e-9, 1e-6)
VIN = 0.3
# One code of DAC charge (6.67 uA for 10 ns) on each 9 pF C_f moves the differential output by 14.8 mV.
CODE_MV = 14.8
FIGURE = re.compile(r"(\w+)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)")


NAMES = ("mean_code", "error_pct_fs", "vout_release_mv", "vout_settle_mv", "vout_window_mv")


def parse_figures(text, bench="modulator_dc", names=NAMES):
    """Figures of the one result line that signoff sim prints for the bench."""
    lines = [line for line in text.splitlines() if line.startswith(bench + " ")]
    if len(lines) != 1 or ":" not in lines[0]:
        raise ValueError(f"expected one result line of {bench}, got {len(lines)}")
    figures = dict((name, float(value)) for name, value in FIGURE.findall(lines[0].split(":", 1)[1]))
    for name in names:
        if name not in figures:
            raise ValueError(f"{name} missing from: {lines[0]}")
    return figures


def run(corner, delay):
    out = f"build/runs/reset_{corner}_{int(delay * 1e9)}ns"
    command = ["signoff", "sim", "signoff/reaq.toml", "modulator_dc", "--corner", corner, "--out", out, "--samples", "0",
               "--at", f"vin={VIN}", "--at", f"trelease={RAMP + delay:.3e}"]
    result = subprocess.run(command, capture_output=True, text=True)
    return parse_figures(result.stdout + result.stderr)


def main():
    jobs = [(corner, delay) for corner in CORNERS for delay in DELAYS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    failed = 0
    verdicts = []
    print("| corner | release after ramp | mean code | error (%FS) | output at release (mV) "
          "| from window mean, cycles 16 to 31 (mV) | from window mean, in the window (mV) |")
    print("|---|---|---|---|---|---|---|")
    for (corner, delay), figures in results.items():
        print(f"| {corner} | {delay * 1e9:.0f} ns | {figures['mean_code']:.4f} | {figures['error_pct_fs']:.3f} "
              f"| {figures['vout_release_mv']:.1f} | {figures['vout_settle_mv']:.1f} | {figures['vout_window_mv']:.1f} |")

        # RELEASE AND SETTLING BOUNDS
        # Less than one code of charge is left at release, and from cycle 16 the output stays inside the
        # range that the loop itself covers in the measured window, so no wind-up is left to unwind.
        released = figures["vout_release_mv"] < CODE_MV
        settled = figures["vout_settle_mv"] <= figures["vout_window_mv"]
        failed += not (released and settled)
        verdicts.append(f"{corner}, release {delay * 1e9:.0f} ns after the ramp: "
                        f"under {CODE_MV} mV at release ({'met' if released else 'missed'}), "
                        f"within the window's own range from cycle 16 ({'met' if settled else 'missed'})")
    print()
    print("\n".join(verdicts))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
