#!/usr/bin/env python3
import os
import sys

import numpy as np


def load(folder, data_name, columns, params_name, required):
    """Waveforms written by wrdata and the name-value lines a deck echoed beside them."""
    path = os.path.join(folder, data_name)
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != tuple(columns):
            raise ValueError(f"{path}: columns {header}, expected {list(columns)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < 100 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: too few or broken rows")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    waves = dict(zip(columns, data.T))

    params = {}
    path = os.path.join(folder, params_name)
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}: unreadable line {line.strip()!r}")
            params[fields[0]] = float(fields[1])
    missing = [name for name in required if name not in params]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return waves, params


def sample(time, wave, at):
    """wave at the times in at, which must all lie inside the record."""
    at = np.asarray(at, dtype=float)
    outside = at[(at < time[0]) | (at > time[-1])]
    if outside.size:
        raise ValueError(f"read at {1e9 * outside[-1]:.2f} ns, outside the record "
                         f"({1e9 * time[0]:.2f} to {1e9 * time[-1]:.2f} ns)")
    return np.interp(at, time, wave)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv, tool, figures_of):
    """Print the figures that figures_of(folder) reads from the run folder, or fail with the reason."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = figures_of(folder)
    except (OSError, ValueError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
