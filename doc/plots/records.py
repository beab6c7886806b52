import math

import numpy as np

DC_COLUMNS = ["vin_v", "mean_code", "ideal", "error_pct_fs", "power_mw"]
VCO_FIGURES = ["trim_code", "f0_mhz", "kvco_mhz_per_v", "deviation_pct", "range_low_v", "range_high_v", "k2_mhz_per_v2",
               "k3_mhz_per_v3"]
VCO_CORNERS = ("tt", "ss_cold", "ff_hot")
FULL_SCALE_CODES = 1.5


def numbers(path, fields):
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ValueError(f"{path}: unreadable number in {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}: non-finite number in {' '.join(fields)!r}")
    return values


def lines_of(path):
    with open(path) as handle:
        return [line.rstrip("\n") for line in handle]


def load_dc_transfer(path):
    """Title, input (V), mean code and signed error (%FS) of a DC transfer record."""
    lines = lines_of(path)
    if len(lines) < 2 or lines[1].split() != DC_COLUMNS:
        raise ValueError(f"{path}: expected the columns {' '.join(DC_COLUMNS)}")
    rows = []
    for line in lines[2:]:
        fields = line.split()
        if not fields or fields[0] == "cpu_minutes":
            continue
        if len(fields) != len(DC_COLUMNS):
            raise ValueError(f"{path}: unreadable row {line!r}")
        rows.append(numbers(path, fields))
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than three points")
    vin, mean, ideal, error, _ = np.array(rows).T
    if np.any(np.diff(vin) <= 0):
        raise ValueError(f"{path}: inputs do not rise")

    # the ideal and error columns must agree with the mean codes, so a shifted column fails
    if np.any(np.abs(ideal - (1.5 + 3 * vin)) > 1e-6):
        raise ValueError(f"{path}: ideal code is not 1.5 + 3 vin")
    signed = 100 * (mean - ideal) / FULL_SCALE_CODES
    if np.any(np.abs(np.abs(signed) - error) > 1e-3):
        raise ValueError(f"{path}: error column disagrees with the mean codes")
    return lines[0], vin, mean, signed


def load_vco_curves(path):
    """Title, figures and (control V, frequency MHz) points of each corner of a VCO curve record."""
    lines = lines_of(path)
    if not lines or not lines[0].strip():
        raise ValueError(f"{path}: no title")
    figures, points, table = {}, {corner: [] for corner in VCO_CORNERS}, None
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            table = None
        elif fields[0] == "corner":
            if fields[1:] == VCO_FIGURES:
                table = "figures"
            elif fields[1:] == ["vdiff_v", "freq_mhz"]:
                table = "points"
            else:
                raise ValueError(f"{path}: unknown table {line!r}")
        elif table is None:
            continue
        elif fields[0] not in VCO_CORNERS:
            raise ValueError(f"{path}: unknown corner in {line!r}")
        elif table == "figures":
            if len(fields) != len(VCO_FIGURES) + 1 or fields[0] in figures:
                raise ValueError(f"{path}: unreadable figures {line!r}")
            figures[fields[0]] = dict(zip(VCO_FIGURES, numbers(path, fields[1:])))
        else:
            if len(fields) != 3:
                raise ValueError(f"{path}: unreadable point {line!r}")
            points[fields[0]].append(numbers(path, fields[1:]))

    curves = {}
    for corner in VCO_CORNERS:
        if corner not in figures:
            raise ValueError(f"{path}: no figures for {corner}")
        if len(points[corner]) < 3:
            raise ValueError(f"{path}: fewer than three points for {corner}")
        control, freq = np.array(points[corner]).T
        steps = np.diff(control)
        if np.any(steps <= 0) or np.ptp(steps) > 0.01 * steps.mean():
            raise ValueError(f"{path}: control points of {corner} are not a uniform rising grid")
        if np.any(freq <= 0):
            raise ValueError(f"{path}: non-positive frequency at {corner}")
        curves[corner] = (control, freq)
    return lines[0], figures, curves
