#!/usr/bin/env python3
import os
import re
import subprocess
import sys

RTL = ("rtl/reaq_counter.sv", "rtl/reaq_quantizer.sv", "rtl/reaq_logic.sv")

# testbench, judged figure, counts that must be above zero
BENCHES = (
    ("reaq_logic_tb", "failures", ("checked_cycles", "known_checks")),
    ("reaq_reset_tb", "unknown_outputs", ("reset_checks",)),
)
SHOWN = 20


def read_count(text, name):
    """The one line 'name = N' of a log, N a whole number."""
    lines = [line for line in text.splitlines() if re.match(rf"{name}\s*=", line)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines of {name}, expected one")
    found = re.fullmatch(rf"{name}\s*=\s*(\d+)\s*", lines[0])
    if not found:
        raise ValueError(f"unreadable line {lines[0]!r}")
    return int(found.group(1))


def judge(text, status, figure, counts):
    """Figures of one finished run. The run must have checked something, and
    its exit status must agree with the judged figure."""
    figures = {name: read_count(text, name) for name in counts + (figure,)}
    for name in counts:
        if figures[name] == 0:
            raise ValueError(f"{name} is 0, so the bench checked nothing")
    if (status == 0) != (figures[figure] == 0):
        raise ValueError(f"exit status {status} with {figure} = {figures[figure]}")
    return figures


def run(bench, folder):
    program = os.path.join(folder, bench + ".vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", program, *RTL, f"tb/{bench}.sv"],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on {bench}:\n{compiled.stdout}{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", program], capture_output=True, text=True)
    with open(os.path.join(folder, bench + ".log"), "w") as log:
        log.write(simulated.stdout + simulated.stderr)
    return simulated.stdout, simulated.returncode


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    os.makedirs(folder, exist_ok=True)

    status = 0
    for bench, figure, counts in BENCHES:
        try:
            text, code = run(bench, folder)
            figures = judge(text, code, figure, counts)
        except (OSError, RuntimeError, ValueError) as error:
            print(f"logic: {bench}: {error}", file=sys.stderr)
            status = 1
            continue
        for line in [line for line in text.splitlines() if line.startswith("FAIL")][:SHOWN]:
            print(f"{bench}: {line}")
        for name, value in figures.items():
            print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
