#!/usr/bin/env python3
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from model_bench import BUDGET_MATCH_DB, BUDGET_STEPS, NOISE_SEEDS  # noqa: E402

BENCH = "model_budget"
STEPS = tuple(f"budget_{number}_{step}_db" for number, (step, _) in enumerate(BUDGET_STEPS, 1))
SEEDS = tuple(f"noise_seed_{name}" for name in NOISE_SEEDS)
FIGURES = ("budget_sample", "trim_code", "f0_mhz", "sndr_db", "budget_f0_mhz", "budget_tone_bin") + SEEDS + STEPS
CPU_PREFIX = "cpu_"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
WORD = re.compile(r"^(corner|commit) (\S+)\s*$")


def read_log(path):
    """Figures, corner and commit that one budget run printed; the last of a repeated name counts."""
    figures, words = {}, {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ValueError(f"{path}: unreadable {match.group(1)} {match.group(2)!r}") from None
                continue
            match = WORD.match(line)
            if match:
                words[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in figures] + [name for name in ("corner", "commit") if name not in words]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if abs(figures[STEPS[-1]] - figures["sndr_db"]) > 0.01 + BUDGET_MATCH_DB:
        raise ValueError(f"{path}: the last step {figures[STEPS[-1]]} is not the model's sndr_db {figures['sndr_db']}")
    if [figures[name] for name in SEEDS] != [float(seed) for seed in NOISE_SEEDS.values()]:
        raise ValueError(f"{path}: noise seeds are not those of model_sndr")
    return figures, words


def run_folders(out, corner, samples):
    """The run folder of each sample 1..samples at the corner, or the corner's own folder for 0 samples."""
    runs = os.path.join(out, "spec", BENCH)
    if samples == 0:
        return {0: os.path.join(runs, corner)}
    return {sample: os.path.join(runs, f"{corner}_sample_{sample}") for sample in range(1, samples + 1)}


def views(out):
    """View of each cell, from the netlists that the run simulated."""
    folder = os.path.join(out, "netlists")
    found = {}
    for name in sorted(os.listdir(folder)):
        if name.endswith(".schematic.spice"):
            found[name[:-len(".schematic.spice")]] = "schematic"
        elif name.endswith(".spice"):
            with open(os.path.join(folder, name)) as handle:
                first = handle.readline()
            if "extracted" not in first:
                raise ValueError(f"{folder}/{name}: neither a schematic nor an extracted netlist")
            found[name[:-len(".spice")]] = "extracted"
    if not found:
        raise ValueError(f"{folder}: no netlists")
    return found


def worst_sample(results):
    """The sample with the lowest sndr_db, the first of equals, as model_sndr's worst."""
    if not results:
        raise ValueError("no samples")
    return min(results, key=lambda sample: results[sample][0]["sndr_db"])


def record(out, corner, samples, command):
    results = {}
    for sample, folder in run_folders(out, corner, samples).items():
        figures, words = read_log(os.path.join(folder, "command.log"))
        if words["corner"] != corner or figures["budget_sample"] != sample:
            raise ValueError(f"{folder}: ran {words['corner']} sample {figures['budget_sample']:g}, "
                             f"expected {corner} sample {sample}")
        cpu = sum(value for name, value in figures.items() if name.startswith(CPU_PREFIX))
        results[sample] = (figures, words, cpu)
    commits = sorted({words["commit"] for _, words, _ in results.values()})
    if len(commits) != 1:
        raise ValueError(f"the samples ran different commits: {', '.join(commits)}")
    cells = views(out)
    if cells.get("reaq_vco") != "extracted":
        raise ValueError("the run did not simulate the extracted VCO core")
    schematic = " ".join(cell for cell, view in cells.items() if view == "schematic")

    worst = worst_sample(results)
    figures = results[worst][0]
    spread = "no mismatch" if samples == 0 else f"samples 1 to {samples}"
    lines = [f"sndr_budget, model with block parameters, extracted VCO core, schematic {schematic}, "
             f"corner {corner}, {spread}, commit {commits[0]} (make sndr-budget)",
             command,
             f"cpu_minutes {sum(cpu for _, _, cpu in results.values()) / 60:.1f}",
             "",
             f"{'sample':<8}{'trim_code':<11}{'f0_mhz':<10}{'sndr_db':<9}{'case_f0_mhz':<13}case_tone_bin"]
    for sample, (values, _, _) in results.items():
        lines.append(f"{sample:<8}{values['trim_code']:<11g}{values['f0_mhz']:<10.3f}{values['sndr_db']:<9.2f}"
                     f"{values['budget_f0_mhz']:<13.3f}{values['budget_tone_bin']:g}")
    seeds = " ".join(f"{figures[name]:g}" for name in SEEDS)
    lines += ["",
              f"worst sample {worst}: ring at {figures['budget_f0_mhz']:.3f} MHz, tone bin {figures['budget_tone_bin']:g}, "
              f"lowest over noise seeds {seeds}",
              f"{'step':<30}{'sndr_db':<9}change_db"]
    previous = None
    for name in STEPS:
        change = "" if previous is None else f"{figures[name] - previous:+.2f}"
        lines.append(f"{name:<30}{figures[name]:<9.2f}{change}".rstrip())
        previous = figures[name]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="the --out folder of the signoff sim run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the signoff sim command line, for the record")
    args = parser.parse_args(argv[1:])
    try:
        if args.samples < 0:
            raise ValueError("the sample count must be 0 or more")
        sys.stdout.write(record(args.out, args.corner, args.samples, args.command))
    except (OSError, ValueError) as error:
        print(f"sndr_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
