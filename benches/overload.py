"""Recovery from 120% of full scale held for 1 us, at tt and at the fast ring extreme."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from benches.reset_release import parse_figures

CASES = (("tt", "signoff/reaq.toml"), ("ring_fast", "benches/crossings.toml"))
LEVELS = (0.6, -0.6)
NAMES = ("max_advance", "max_ring_mhz", "mean_code_overload", "recovery_cycles")
WRAP_ADVANCE = 31      # the advance wraps modulo 32 above this


def run(corner, config, level):
    out = f"build/runs/overload_{corner}_{'pos' if level > 0 else 'neg'}"
    command = ["signoff", "sim", config, "modulator_overload", "--corner", corner, "--out", out,
               "--at", f"vover={level}"]
    result = subprocess.run(command, capture_output=True, text=True)
    try:
        return parse_figures(result.stdout + result.stderr, "modulator_overload", NAMES)
    except ValueError as error:
        return error


def main():
    jobs = [(corner, config, level) for corner, config in CASES for level in LEVELS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    failed = 0
    print("| corner | input (V) | highest advance (steps) | highest ring frequency (MHz) "
          "| mean code while over | cycles to recover |")
    print("|---|---|---|---|---|---|")
    for (corner, _, level), figures in zip(jobs, results):
        if isinstance(figures, ValueError):
            failed += 1
            print(f"| {corner} | {level:+.1f} | failed: {figures} | | | |")
            continue
        wrapped = figures["max_advance"] >= WRAP_ADVANCE
        failed += wrapped
        print(f"| {corner} | {level:+.1f} | {figures['max_advance']:.2f}{' (wraps)' if wrapped else ''} "
              f"| {figures['max_ring_mhz']:.1f} | {figures['mean_code_overload']:.3f} "
              f"| {figures['recovery_cycles']:.0f} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
