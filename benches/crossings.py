#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = "benches/crossings.toml"
SIGNOFF_CONFIG = "signoff/reaq.toml"
OUT = "build/crossings"
TABLE = "doc/runs/crossings.txt"

# Values of a swept parameter that each run takes, one run for each entry
AT = {
    "vref_startup": ["tramp=1e-7"],
    "modulator_dc": ["vin=-0.3", "vin=0.3"],
}

# The counter ceiling is judged by the configuration's own row, which must exist
CEILING_ROW = "vco_ceiling"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^({NUMBER})(?:\.\.({NUMBER})(?:\(sigma [^)]*\))?)?$")


@dataclass
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.min is not None:
            return f"at least {self.min:g}{unit}"
        return f"at most {self.max:g}{unit}"


@dataclass
class Run:
    crossing: str
    bench: str
    at: str = ""

    @property
    def label(self):
        return f"{self.bench} {self.at}".strip()

    @property
    def folder(self):
        suffix = "_" + self.at.replace("=", "_") if self.at else ""
        return Path(OUT) / self.crossing / f"{self.bench}{suffix}"


# ROWS
def read_config(path):
    path = ROOT / path
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        rows += read_config(name)[1]
    for spec in config.get("spec", []):
        if spec.get("stretch"):
            continue
        corners = spec.get("corners")
        if corners is not None and set(corners) <= {"tt"}:
            continue
        rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                        spec.get("unit", ""), at=spec.get("at", {})))
    return config, rows


def crossing_rows():
    rows = read_config(SIGNOFF_CONFIG)[1]
    if not any(row.name == CEILING_ROW for row in rows):
        raise ValueError(f"{SIGNOFF_CONFIG} has no {CEILING_ROW} row")
    return rows


def applies(row, run):
    if row.bench != run.bench:
        return False
    for assignment in filter(None, run.at.split(",")):
        name, value = assignment.split("=")
        allowed = row.at.get(name)
        if allowed is None:
            continue
        allowed = allowed if isinstance(allowed, list) else [allowed]
        if not any(math.isclose(float(value), float(a), rel_tol=1e-9) for a in allowed):
            return False
    return True


# RESULT LINE
def parse_result(text, bench, corner):
    """Figures of the result line that `signoff sim` prints for one run, or None without one."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}((?: \S+=\S+)*): (.*)$")
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        figures = {}
        for item in match.group(2).split(", "):
            name, sep, value = item.partition("=")
            found = VALUE.match(value.strip())
            if not sep or not found or not re.fullmatch(r"[^\s=]+", name):
                return None
            figures[name] = [float(v) for v in found.groups() if v is not None]
        return figures
    return None


# JUDGING
def judge(values, row):
    if not values:
        return "failed: no figure"
    for value in values:
        if not math.isfinite(value):
            return "missed"
        if row.min is not None and value < row.min:
            return "missed"
        if row.max is not None:
            if value > row.max:
                return "missed"
            # signoff does not let a lone max be met by a negative figure
            if row.min is None and value < 0:
                return "missed"
    return "met"


def worst(values, row):
    if row.max is not None and row.min is None:
        return max(values)
    if row.min is not None and row.max is None:
        return min(values)
    middle = (row.min + row.max) / 2
    return max(values, key=lambda value: abs(value - middle))


# SIMULATION
def simulate(run, config):
    folder = ROOT / run.folder
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", config, run.bench, "--corner", run.crossing,
               "--samples", "0", "--out", str(run.folder)]
    if run.at:
        command += ["--at", run.at]
    log = folder.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    return log.read_text(errors="replace"), cpu


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


# TABLE
def table_lines(results, rows):
    lines = []
    header = ("crossing", "bench", "row", "figure", "value", "limit", "status", "cpu s")
    body = []
    for run, text, cpu in results:
        figures = parse_result(text, run.bench, run.crossing) or {}
        judged = [row for row in rows if applies(row, run)]
        if not judged:
            body.append((run.crossing, run.label, "-", "-", "-", "-", "failed: no row", f"{cpu:.0f}"))
        for row in judged:
            values = figures.get(row.quantity, [])
            status = judge(values, row)
            value = f"{worst(values, row):.6g}" if values else "-"
            body.append((run.crossing, run.label, row.name, row.figure, value, row.limit(), status,
                         f"{cpu:.0f}"))
    widths = [max(len(str(item[i])) for item in [header] + body) for i in range(len(header))]
    for item in [header] + body:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(item, widths)).rstrip())
    return lines, body


def corner_lines(config, crossings):
    header = ("crossing", "process", "vdd", "temp", "res and cap")
    body = [(c["name"], c["process"], f"{c['vdd']:.2f} V", f"{c['temp']} C", c.get("res", "typical"))
            for c in config["corner"] if c["name"] in crossings]
    widths = [max(len(item[i]) for item in [header] + body) for i in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(item, widths)).rstrip()
            for item in [header] + body]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings.")
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--skip", action="append", default=[], metavar="BENCH")
    parser.add_argument("--only", action="append", default=[], metavar="CROSSING")
    parser.add_argument("--table", default=TABLE)
    args = parser.parse_args(argv)

    config = read_config(CROSSINGS)[0]
    crossings = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    unknown = set(args.skip) - set(benches) | set(args.only) - set(crossings)
    if unknown:
        parser.error("unknown bench or crossing: " + ", ".join(sorted(unknown)))
    crossings = [name for name in crossings if not args.only or name in args.only]
    benches = [name for name in benches if name not in args.skip]

    # a bench that no row judges is a record of its own, run by its own make target
    try:
        rows = crossing_rows()
    except ValueError as error:
        parser.error(str(error))
    runs = [Run(crossing, bench, at)
            for bench in benches for crossing in crossings for at in AT.get(bench, [""])]
    runs = [run for run in runs if any(applies(row, run) for row in rows)]
    revision = commit()
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        outputs = list(pool.map(lambda run: simulate(run, CROSSINGS), runs))
    results = [(run, text, cpu) for run, (text, cpu) in zip(runs, outputs)]

    lines, body = table_lines(results, rows)
    missed = [item for item in body if item[6] != "met"]
    summary = [
        f"Crossings of the specification's ranges, extracted VCO core and schematic blocks, commit {revision}.",
        f"Run by benches/crossings.py, at most {args.workers} runs at a time, one ngspice thread each.",
    ]
    if args.skip:
        summary.append("Not run: " + ", ".join(args.skip) + ".")
    summary.append(f"{len(body) - len(missed)} met, {len(missed)} missed or failed.")
    text = "\n".join(summary + [""] + corner_lines(config, crossings) + [""] + lines) + "\n"
    (ROOT / args.table).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / args.table).write_text(text)
    print(text, end="")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
