"""Reset release at 100 ns and 1 us after the supply ramp, at tt and ss_cold, vin = +0.3 V."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CORNERS = ("tt", "ss_cold")
RAMP = 100e-9
DELAYS = (100e-9, 1e-6)
VIN = 0.3
AGREEMENT_PCT_FS = 0.1
SETTLE_MV = 50
FIGURE = re.compile(r"(\w+)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)")


def parse_figures(text, bench="modulator_dc"):
    """Figures of the one result line that signoff sim prints for the bench."""
    lines = [line for line in text.splitlines() if line.startswith(bench + " ")]
    if len(lines) != 1 or ":" not in lines[0]:
        raise ValueError(f"expected one result line of {bench}, got {len(lines)}")
    figures = dict((name, float(value)) for name, value in FIGURE.findall(lines[0].split(":", 1)[1]))
    for name in ("mean_code", "error_pct_fs", "vout_release_mv", "vout_settle_mv"):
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
    print("| corner | release after ramp | mean code | error (%FS) | output at release (mV) | from window mean, cycles 16 to 31 (mV) |")
    print("|---|---|---|---|---|---|")
    for (corner, delay), figures in results.items():
        print(f"| {corner} | {delay * 1e9:.0f} ns | {figures['mean_code']:.4f} | {figures['error_pct_fs']:.3f} "
              f"| {figures['vout_release_mv']:.1f} | {figures['vout_settle_mv']:.1f} |")
        settled = figures["vout_settle_mv"] <= SETTLE_MV
        failed += not settled
        verdicts.append(f"{corner}, release {delay * 1e9:.0f} ns after the ramp: integrator within {SETTLE_MV} mV "
                        f"of its window mean from cycle 16 ({'met' if settled else 'missed'})")
    print()
    print("\n".join(verdicts))
    for corner in CORNERS:
        spread = abs(results[(corner, DELAYS[0])]["error_pct_fs"] - results[(corner, DELAYS[1])]["error_pct_fs"])
        verdict = "met" if spread <= AGREEMENT_PCT_FS else "missed"
        failed += spread > AGREEMENT_PCT_FS
        print(f"{corner}: error differs by {spread:.3f} %FS between releases ({verdict}, limit {AGREEMENT_PCT_FS})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
