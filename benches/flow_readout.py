#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SDC = ROOT / "flow" / "reaq_logic.sdc"
CORNER_SCRIPT = ROOT / "flow" / "corner_timing.tcl"
STAGE_PATH = Path("sky130hd") / "reaq_logic" / "base"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# A quarter of the ring period at 387 MHz, the fastest the ring may run.
SKEW_LIMIT_NS = 0.64

# register name, launching clock of its count
REGISTER = re.compile(r"quantizer\.sample_([ab])\[([01])\]\$\S*")
LAUNCH_CLOCK = {"a": "cclk0", "b": "cclk4"}

NUMBER = r"-?\d+(?:\.\d+)?"
ARRIVAL = re.compile(rf"\((\S+) ([\^v])\) r ({NUMBER}|---):({NUMBER}|---) f ({NUMBER}|---):({NUMBER}|---)")


class FlowError(ValueError):
    pass


# ROUTING
def last_count(text, code, pattern, what):
    """The count of the last line tagged with code. Any such line that does
    not read as expected fails."""
    counts = []
    for line in text.splitlines():
        if code not in line:
            continue
        found = re.search(pattern, line)
        if not found:
            raise FlowError(f"unreadable {what} line {line.strip()!r}")
        counts.append(int(found.group(1)))
    if not counts:
        raise FlowError(f"no {what} line ({code}) in the route log")
    return counts[-1]


def route_violations(log):
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the route log does not say that detailed routing completed")
    return last_count(log, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                      "routing violations")


def antenna_violations(log):
    return last_count(log, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
                      "antenna")


def drc_report_count(report):
    """Violations listed in the detailed router's DRC report, which is empty
    when there are none."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unreadable line in the DRC report {line!r}")
    return count


# CORNER TIMING
def parse_arrival(line):
    found = ARRIVAL.fullmatch(line.strip())
    if not found:
        raise FlowError(f"unreadable arrival line {line.strip()!r}")
    clock, edge, *values = found.groups()
    rise_min, rise_max, fall_min, fall_max = (None if value == "---" else float(value) for value in values)
    return clock, edge, (rise_min, rise_max), (fall_min, fall_max)


def parse_corner(text):
    """Slacks and arrivals of one run of flow/corner_timing.tcl."""
    lines = [line.rstrip() for line in text.splitlines()]
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith("corner "))
    except StopIteration:
        raise FlowError("no corner line in the timing output") from None
    if "end" not in lines[start:]:
        raise FlowError("the timing output stops before its end line")
    lines = lines[start:lines.index("end", start)]

    corner = {"name": lines[0].split(maxsplit=1)[1], "arrivals": {}}
    current = None
    for line in lines[1:]:
        if not line.strip() or line.startswith("[WARNING"):
            continue
        slack = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line)
        heading = re.fullmatch(r"arrival (port|data|clock) (\S+)", line)
        if slack:
            key = "setup" if slack.group(1) == "max" else "hold"
            if key in corner:
                raise FlowError(f"two {key} slacks at {corner['name']}")
            corner[key] = float(slack.group(2))
        elif heading:
            current = (heading.group(1), heading.group(2))
            if current in corner["arrivals"]:
                raise FlowError(f"two arrival lists of {current}")
            corner["arrivals"][current] = []
        elif current is not None:
            corner["arrivals"][current].append(parse_arrival(line))
        else:
            raise FlowError(f"unreadable line {line!r}")
    for key in ("setup", "hold"):
        if key not in corner:
            raise FlowError(f"no {key} slack at {corner['name']}")
    return corner


def rising_window(entries, clock, what):
    """Earliest and latest arrival, rise or fall, launched by the rising edge
    of clock. Any other launching clock or edge fails."""
    selected = [entry for entry in entries if (entry[0], entry[1]) == (clock, "^")]
    others = [entry for entry in entries if (entry[0], entry[1]) != (clock, "^")]
    if len(selected) != 1 or others:
        raise FlowError(f"{what} expects arrivals from the rising edge of {clock} alone, got {entries}")
    _, _, rise, fall = selected[0]
    values = [value for value in rise + fall if value is not None]
    if not values:
        raise FlowError(f"{what} has no arrival from {clock}")
    return min(values), max(values)


def clock_window(entries, clock, what):
    """Earliest and latest arrival of the rising edge of clock as a rising
    transition. The falling edge of the same clock may be listed beside it."""
    selected = [entry for entry in entries if (entry[0], entry[1]) == (clock, "^")]
    if len(selected) != 1 or None in selected[0][2]:
        raise FlowError(f"{what} has no rising arrival of the rising edge of {clock}")
    return selected[0][2]


def coarse_skew(corner):
    """Worst skew of the count against the sampling register's clock.

    The ring edge that moves A (ph0, cclk0) or B (ph4, cclk4) and the clk
    edge at which the SAFFs decide are both taken at the logic's ports. The
    path measured is then the count's delay from its clock port through the
    counter register to the D pin of the sampling register, against the
    delay of clk from its port to the same register's clock pin. A count
    later than the clock reads the phase as if the ring were later, and one
    earlier as if it were earlier, so the skew is the larger of
    late data - early clock and late clock - early data. The decoder reads
    the count that is not switching as long as this stays under two of the
    ring's eight states. Delays outside the logic (the VCO's output buffers,
    the sampler's clock to clko) are not in it.
    """
    arrivals = corner["arrivals"]
    ports = {}
    for port in ("clk", "cclk0", "cclk4"):
        if ("port", port) not in arrivals:
            raise FlowError(f"no arrival at port {port} at {corner['name']}")
        ports[port] = clock_window(arrivals[("port", port)], port, f"port {port}")
        if ports[port][0] != ports[port][1]:
            raise FlowError(f"port {port} has a spread edge {ports[port]}")

    registers = sorted(name for kind, name in arrivals if kind == "data")
    if len(registers) != 4 or sorted(name for kind, name in arrivals if kind == "clock") != registers:
        raise FlowError(f"expected the data and clock pins of 4 sampling registers at {corner['name']}")

    skews = {}
    for name in registers:
        found = REGISTER.fullmatch(name)
        if not found:
            raise FlowError(f"{name} is not a sampling register")
        launch = LAUNCH_CLOCK[found.group(1)]
        data_early, data_late = rising_window(arrivals[("data", name)], launch, f"D of {name}")
        clock_early, clock_late = clock_window(arrivals[("clock", name)], "clk", f"clock of {name}")
        data_early -= ports[launch][0]
        data_late -= ports[launch][0]
        clock_early -= ports["clk"][0]
        clock_late -= ports["clk"][0]
        skews[found.group(1, 2)] = max(data_late - clock_early, clock_late - data_early)
    if set(skews) != {(count, bit) for count in "ab" for bit in "01"}:
        raise FlowError(f"the sampling registers {registers} are not those of A[1:0] and B[1:0]")
    # The arrivals are printed to 0.1 ps, so rounding only drops float noise.
    return round(max(skews.values()), 4)


# FIGURES
def judge(route_log, drc_report, corners):
    """Figures of one finished flow run and whether the skew holds.
    corners maps each corner's name to its timing output."""
    if set(corners) != set(LIBERTY):
        raise FlowError(f"expected the corners {sorted(LIBERTY)}, got {sorted(corners)}")
    route = route_violations(route_log)
    listed = drc_report_count(drc_report)
    if listed != route:
        raise FlowError(f"the route log counts {route} violations and its DRC report lists {listed}")
    antenna = antenna_violations(route_log)

    figures = {"violations": route + antenna, "route_violations": route, "antenna_nets": antenna}
    timing = {}
    for name in sorted(corners):
        corner = parse_corner(corners[name])
        if corner["name"] != name:
            raise FlowError(f"the timing output of {name} is headed {corner['name']}")
        timing[name] = corner
        figures[f"setup_slack_{name}_ns"] = corner["setup"]
        figures[f"hold_slack_{name}_ns"] = corner["hold"]
        figures[f"coarse_skew_{name}_ns"] = coarse_skew(corner)
    figures["setup_slack_ns"] = min(corner["setup"] for corner in timing.values())
    figures["hold_slack_ns"] = min(corner["hold"] for corner in timing.values())
    figures["coarse_skew_ns"] = max(figures[f"coarse_skew_{name}_ns"] for name in timing)
    return figures, figures["coarse_skew_ns"] <= SKEW_LIMIT_NS


def corner_timing(stage, name):
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[name]
    environment = dict(os.environ,
                       REAQ_ODB=str(stage / "6_final.odb"), REAQ_SPEF=str(stage / "6_final.spef"),
                       REAQ_SDC=str(SDC), REAQ_LIBERTY=str(liberty), REAQ_CORNER=name)
    for key in ("REAQ_ODB", "REAQ_SPEF", "REAQ_LIBERTY"):
        if not Path(environment[key]).is_file():
            raise FlowError(f"missing {environment[key]}")
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(CORNER_SCRIPT)],
                         capture_output=True, text=True, env=environment)
    if run.returncode != 0:
        raise FlowError(f"openroad failed at {name}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def main(argv):
    if len(argv) != 2:
        print("usage: flow_readout.py RUN_FOLDER", file=sys.stderr)
        return 1
    work = Path(argv[1])
    try:
        if "PDK_ROOT" not in os.environ:
            raise FlowError("PDK_ROOT is not set")
        route_log = (work / "logs" / STAGE_PATH / "5_2_route.log").read_text()
        drc_report = (work / "reports" / STAGE_PATH / "5_route_drc.rpt").read_text()
        stage = work / "results" / STAGE_PATH
        corners = {}
        for name in LIBERTY:
            corners[name] = corner_timing(stage, name)
            (work / f"timing_{name}.txt").write_text(corners[name])
        figures, skew_holds = judge(route_log, drc_report, corners)
    except (OSError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    if not skew_holds:
        print(f"flow: coarse skew {figures['coarse_skew_ns']:.4f} ns is over {SKEW_LIMIT_NS} ns",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
