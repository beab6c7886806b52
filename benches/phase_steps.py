#!/usr/bin/env python3
import sys

import numpy as np

import wrdata
from modulator_readout import rising_edges

DATA_NAME = "steps.txt"
PARAMS_NAME = "steps_params.txt"
FLOPS = 8
COLUMNS = ("time", "v(clk)", "v(ph0)") + tuple(f"v(d{k})" for k in range(FLOPS))
PARAMS = ("vdd", "ring_period", "clock_period")

STEPS = 8
START = 300e-9         # the ring has settled by then
LEAST_SAMPLES = 100    # samples over one ring period


def load(folder):
    return wrdata.load(folder, DATA_NAME, COLUMNS, PARAMS_NAME, PARAMS)


def sampled_phases(waves, params):
    """Ring phase in steps at each clock edge after START, and the flip-flop decisions."""
    time, vdd = waves["time"], params["vdd"]
    clock_period = params["clock_period"]
    ring = rising_edges(time, waves["v(ph0)"], vdd / 2)
    clock = rising_edges(time, waves["v(clk)"], vdd / 2)
    clock = clock[(clock > START) & (clock > ring[0]) & (clock < ring[-1])]
    clock = clock[clock + clock_period / 2 < time[-1]]
    if len(ring) < 4 or len(clock) < LEAST_SAMPLES:
        raise ValueError("too few ring or clock edges")

    cycle = np.searchsorted(ring, clock, side="right") - 1
    share = (clock - ring[cycle]) / (ring[cycle + 1] - ring[cycle])
    phase = STEPS * share

    # one walk across exactly one ring period, in the order of the walk
    step = np.diff(phase)
    step = (step + STEPS / 2) % STEPS - STEPS / 2
    walked = np.concatenate([[0.0], np.cumsum(step)])
    if abs(np.median(step)) > 0.2:
        raise ValueError(f"the clock walks {np.median(step):.3f} steps a sample, too fast to resolve a step")
    turn = np.nonzero(np.abs(walked) >= STEPS)[0]
    if not len(turn):
        raise ValueError(f"the walk covers {abs(walked[-1]):.2f} of {STEPS} steps")
    last = turn[0]
    if last < LEAST_SAMPLES:
        raise ValueError(f"only {last} samples over one ring period")

    read = clock[:last] + clock_period / 2
    decisions = np.array([np.interp(read, time, waves[f"v(d{k})"]) > vdd / 2 for k in range(FLOPS)])
    return phase[:last], decisions


def flip_points(phase, decision):
    """Phases (in steps, modulo 8) where a decision goes from 0 to 1 and from 1 to 0 as the phase rises."""
    order = np.argsort(phase)
    phase, decision = phase[order], decision[order]
    following = np.roll(np.arange(len(phase)), -1)
    change = np.nonzero(decision != decision[following])[0]
    if len(change) != 2:
        raise ValueError(f"decision changes {len(change)} times in one ring period, expected 2")
    points = {}
    for index in change:
        after = following[index]
        gap = (phase[after] - phase[index]) % STEPS
        middle = (phase[index] + gap / 2) % STEPS
        points["rise" if decision[after] else "fall"] = middle
    return points["rise"], points["fall"]


def step_widths(phase, decisions):
    rises, falls = zip(*(flip_points(phase, decision) for decision in decisions))
    rises, falls = np.array(rises), np.array(falls)

    # flip-flop k starts fine state k, so the rises must come in the order 0 to 7
    offsets = (rises - rises[0]) % STEPS
    if np.any(np.diff(offsets) <= 0):
        raise ValueError(f"boundaries out of order: {np.round(offsets, 3).tolist()}")
    widths = np.diff(np.append(offsets, STEPS))

    error = offsets - np.arange(FLOPS)
    error -= error.mean()
    signs = (-1.0) ** np.arange(FLOPS)
    figures = {f"width{k}_steps": float(widths[k]) for k in range(FLOPS)}
    figures["widest_steps"] = float(widths.max())
    figures["narrowest_steps"] = float(widths.min())
    figures["alternation_steps"] = float(np.dot(signs, error) / FLOPS)  # even boundaries late by this
    figures["even_minus_odd_width_steps"] = float(widths[0::2].mean() - widths[1::2].mean())

    # flip-flop k falls where flip-flop k+4 rises, unless the pair is skewed
    skew = (falls - np.roll(rises, -FLOPS // 2) + STEPS / 2) % STEPS - STEPS / 2
    figures["complement_skew_steps"] = float(np.max(np.abs(skew)))
    figures["resolution_steps"] = float(np.median(np.diff(np.sort(phase))))
    return figures


def figures_of(folder):
    waves, params = load(folder)
    figures = step_widths(*sampled_phases(waves, params))
    figures["ring_mhz"] = 1e-6 / params["ring_period"]
    return figures


def main(argv):
    return wrdata.main(argv, "phase_steps", figures_of)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
