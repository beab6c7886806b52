#!/usr/bin/env python3
import sys

import numpy as np

import wrdata

DATA_NAME = "modulator.txt"
PARAMS_NAME = "modulator_params.txt"
COLUMNS = ("time", "v(clk)", "v(xdut.ph0)", "v(q0)", "v(q1)", "vdd#branch", "v(xdut.voutp)", "v(xdut.voutn)")
PARAMS = ("vin", "vdd", "trelease", "tsettle", "period")

CYCLES = 128
CODE_OFFSET = 14       # advance in phase steps that gives code 0
STEPS = 8              # phase steps a ring cycle
PHASES = 32            # phase states of the logic, 2-bit count by 8 steps
NEAR_EDGE = 0.05       # step; a phase this close to a step edge may be read on either side
READ_DELAY = 2.5e-9    # q changes just after the falling edge
RESET_CHECK = 8        # codes before release that must show the reset pattern
FOLLOW_AFTER = 3       # clocks after release before the codes follow the ring
SETTLE_FIRST, SETTLE_LAST = 16, 31


def load(folder, params_name=PARAMS_NAME, required=PARAMS):
    return wrdata.load(folder, DATA_NAME, COLUMNS, params_name, required)


def rising_edges(time, wave, level):
    """Interpolated times at which wave rises through level."""
    below = wave < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def ring_phase(ring_edges, times):
    """Ring phase in steps at the given times, counted from the first rising edge."""
    cycle = np.searchsorted(ring_edges, times, side="right") - 1
    if np.any(cycle < 0) or np.any(cycle >= len(ring_edges) - 1):
        raise ValueError("a clock edge lies outside the ring's recorded edges")
    share = (times - ring_edges[cycle]) / (ring_edges[cycle + 1] - ring_edges[cycle])
    return STEPS * (cycle + share)


def codes_at(waves, vdd, times):
    time = waves["time"]
    weight = 2 * wrdata.sample(time, waves["v(q1)"], times) + wrdata.sample(time, waves["v(q0)"], times)
    return np.rint(weight / vdd).astype(int)


def clock_edges(waves, vdd, period):
    time = waves["time"]
    clock = rising_edges(time, waves["v(clk)"], vdd / 2)
    return clock[clock < time[-1] - READ_DELAY - period]


def check_reset(waves, vdd, clock, trelease, period):
    """A logic that did not run leaves q at a constant, so no figure may be given."""
    before = clock[(clock < trelease) & (clock > trelease - (RESET_CHECK + 1) * period)] + READ_DELAY
    pattern = codes_at(waves, vdd, before)
    if (len(pattern) < RESET_CHECK or not np.all(np.isin(pattern, (1, 2)))
            or np.any(pattern[1:] == pattern[:-1])):
        raise ValueError(f"no code-1/code-2 pattern during reset: {pattern.tolist()}")


def advances(waves, vdd, edges, period):
    """Ring phase advance in steps over the clock period that ends at each edge."""
    ring = rising_edges(waves["time"], waves["v(xdut.ph0)"], vdd / 2)
    return ring_phase(ring, edges) - ring_phase(ring, edges - period)


def logic_code(difference):
    """The code that the logic forms from a phase difference in whole steps, clamped as it clamps."""
    excess = (np.asarray(difference) - CODE_OFFSET) % PHASES
    return np.where(excess < 4, excess, np.where(excess < 18, 3, 0))


def judge_codes(phase, read):
    """Slipped and unjudged codes, where read[k] is formed from the true phases phase[k] and phase[k + 1].

    A code slips when it is more than one away from the code of the floored phases. A phase within
    NEAR_EDGE of a step edge can be read on either side, so the codes that it forms are not judged.
    """
    phase = np.asarray(phase, dtype=float)
    read = np.asarray(read)
    if phase.ndim != 1 or len(phase) != len(read) + 1:
        raise ValueError(f"{len(read)} codes need {len(read) + 1} phases, not {len(phase)}")
    due = logic_code(np.diff(np.floor(phase)).astype(int))
    near = np.abs(phase - np.rint(phase)) <= NEAR_EDGE
    unjudged = near[:-1] | near[1:]
    return ~unjudged & (np.abs(read - due) > 1), unjudged


def follow_ring(waves, vdd, clock, trelease, period):
    """Clock edges after release at which the codes follow the ring, the advance over each, and its verdicts.

    The advance from edge k-1 to edge k is registered on the falling edge after k and read 2.5 ns later.
    """
    time = waves["time"]
    ring = rising_edges(time, waves["v(xdut.ph0)"], vdd / 2)
    edges = clock[clock > trelease][FOLLOW_AFTER - 1:]
    edges = edges[edges < time[-1] - period]
    followed = edges[1:]
    advance = ring_phase(ring, followed) - ring_phase(ring, followed - period)
    read = codes_at(waves, vdd, followed + period / 2 + READ_DELAY)
    slipped, unjudged = judge_codes(ring_phase(ring, edges), read)
    return followed, advance, slipped, unjudged


def measure(waves, params):
    time = waves["time"]
    vdd, vin, period = params["vdd"], params["vin"], params["period"]
    trelease, tsettle = params["trelease"], params["tsettle"]

    clock = clock_edges(waves, vdd, period)
    if len(clock) < CYCLES + 8:
        raise ValueError("too few clock edges")

    check_reset(waves, vdd, clock, trelease, period)

    # MEAN CODE
    start = clock[np.searchsorted(clock, tsettle - period / 100)]
    end = start + CYCLES * period
    if end > time[-1]:
        raise ValueError(f"the run stops at {1e9 * time[-1]:.2f} ns, "
                         f"before the {CYCLES}-cycle window ends at {1e9 * end:.2f} ns")
    window = start + period * np.arange(CYCLES) + READ_DELAY
    codes = codes_at(waves, vdd, window)
    if np.any((codes < 0) | (codes > 3)):
        raise ValueError("a code outside 0 to 3")
    mean_code = codes.mean()
    figures = {"mean_code": mean_code, "error_pct_fs": 100 * abs(mean_code - (1.5 + 3 * vin)) / 1.5}

    # SUPPLY POWER
    inside = (time >= start) & (time <= end)
    figures["power_mw"] = -np.mean(waves["vdd#branch"][inside]) * vdd * 1e3

    # INTEGRATOR AFTER RESET
    vdiff = waves["v(xdut.voutp)"] - waves["v(xdut.voutn)"]
    window_mean = np.mean(vdiff[inside])
    after = clock[clock > trelease]
    settle = after[SETTLE_FIRST - 1:SETTLE_LAST]
    figures["vout_release_mv"] = 1e3 * abs(wrdata.sample(time, vdiff, trelease - 1e-9))
    figures["vout_settle_mv"] = 1e3 * np.max(np.abs(wrdata.sample(time, vdiff, settle) - window_mean))
    figures["vout_window_mv"] = 1e3 * np.max(np.abs(wrdata.sample(time, vdiff, window - READ_DELAY) - window_mean))

    # SLIPS AND CLIPPING
    _, advance, slipped, unjudged = follow_ring(waves, vdd, clock, trelease, period)
    figures["slips"] = int(slipped.sum())
    figures["near_edge_codes"] = int(unjudged.sum())
    clipped = np.nonzero((advance < CODE_OFFSET) | (advance > CODE_OFFSET + 4))[0]
    figures["last_clipped_cycle"] = int(clipped[-1] + 1 + FOLLOW_AFTER) if len(clipped) else 0
    figures["max_advance"] = float(advance.max())
    return figures


def main(argv):
    return wrdata.main(argv, "modulator_readout", lambda folder: measure(*load(folder)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
