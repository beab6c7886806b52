import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco_fit  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "vco_fit.py"
CASES = Path(__file__).resolve().parent / "cases" / "vco_fit"


def write(folder, control, freq, header="vdiff_v freq_mhz"):
    lines = [header] + [f"{c:.6f} {f:.6f}" for c, f in zip(control, freq)]
    (folder / vco_fit.DATA_NAME).write_text("\n".join(lines) + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


GRID = np.round(np.arange(-0.24, 0.2401, 0.001), 6)


# KNOWN ANSWERS
def test_straight_line(tmp_path):
    write(tmp_path, GRID, 200 + 400 * GRID)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["deviation_pct"] < 0.01
    assert values["kvco_mhz_per_v"] == pytest.approx(400, rel=1e-3)
    assert values["range_low_v"] == pytest.approx(-0.125, abs=1e-4)
    assert values["range_high_v"] == pytest.approx(0.125, abs=1e-4)


def test_cubic_bend():
    # 400 h - 1600 h^3 = 50 gives h = 0.13494; a least-squares line leaves 0.4 c h^3 at the ends
    freq = 200 + 400 * GRID - 1600 * GRID**3
    deviation, slope, low, high = vco_fit.fit(GRID, freq)
    assert low == pytest.approx(-0.13494, abs=2e-4)
    assert high == pytest.approx(0.13494, abs=2e-4)
    assert deviation == pytest.approx(0.4 * 1600 * 0.13494**3, rel=0.03)
    assert slope == pytest.approx(400 - 1600 * 0.6 * 0.13494**2, rel=0.01)


# The bench's grid: 25 plateaus from -0.24 V to +0.24 V in 20 mV steps.
BENCH_GRID = np.round(np.arange(-0.24, 0.2401, 0.02), 6)


def test_cubic_on_the_bench_grid():
    # 250 h + 1200 h^3 = 50 gives h = 0.174357; the curve's own line leaves 0.4 c h^3 at the ends,
    # 2.54 % of span, where a line through the points alone reads 2.05 %
    freq = 200 + 250 * BENCH_GRID + 1200 * BENCH_GRID**3
    deviation, slope, low, high = vco_fit.fit(BENCH_GRID, freq)
    h = 0.174357
    assert high == pytest.approx(h, rel=0.01)
    assert low == pytest.approx(-h, rel=0.01)
    assert deviation == pytest.approx(0.4 * 1200 * h**3, rel=0.05)
    assert slope == pytest.approx(250 + 1200 * 0.6 * h**2, rel=0.01)


@pytest.mark.parametrize("side", [-1, +1])
def test_worst_point_either_side(side):
    freq = 200 + 400 * BENCH_GRID
    bump = int(np.argmin(np.abs(BENCH_GRID - side * 0.08)))
    freq[bump] += 3.0
    deviation, slope, low, high = vco_fit.fit(BENCH_GRID, freq)
    assert (low, high) == pytest.approx((-0.125, 0.125), abs=1e-6)

    # The joined curve carries a triangle of area 3 MHz x 20 mV at x_b. Over [-L, L] the line
    # takes its mean, area / 2L, and its slope, area x_b / (2 L^3 / 3).
    area, x_b, half = 3.0 * 0.02, side * 0.08, 0.125
    lift = area / (2 * half) + area * x_b**2 / (2 * half**3 / 3)
    assert deviation == pytest.approx(3.0 - lift, rel=0.01)
    assert slope - 400 == pytest.approx(side * area * 0.08 / (2 * half**3 / 3), rel=0.01)


def test_cubic_coefficients():
    freq = 200 + 400 * GRID + 300 * GRID**2 - 1600 * GRID**3
    k1, k2, k3 = vco_fit.cubic(GRID, freq)
    assert k1 == pytest.approx(400, rel=1e-3)
    assert k2 == pytest.approx(300, rel=1e-3)
    assert k3 == pytest.approx(-1600, rel=1e-3)


# Both cases hold f = 200 + 400 v +- (250 v^2 - 1250 v^3) on the bench's 20 mV grid.
@pytest.mark.parametrize("case, sign", [("bend_down", +1), ("bend_up", -1)])
def test_cubic_case(case, sign):
    control, freq = vco_fit.load(CASES / case / vco_fit.DATA_NAME)
    assert len(control) == 25
    assert freq == pytest.approx(200 + 400 * control + sign * (250 * control**2 - 1250 * control**3), abs=0.006)

    # the crossings are interpolated between grid points, which moves the cubic by about 2 %
    result = run(CASES / case)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["k1_mhz_per_v"] == pytest.approx(400, rel=0.01)
    assert values["k2_mhz_per_v2"] == pytest.approx(sign * 250, rel=0.05)
    assert values["k3_mhz_per_v3"] == pytest.approx(sign * -1250, rel=0.05)


# REFUSALS
def test_too_few_points_for_cubic(tmp_path):
    control = np.round(np.arange(-0.3, 0.3001, 0.15), 6)
    assert vco_fit.fit(control, 200 + 400 * control)[1] == pytest.approx(400)
    with pytest.raises(ValueError, match="too few"):
        vco_fit.cubic(control, 200 + 400 * control)
    write(tmp_path, control, 200 + 400 * control)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "k3_mhz_per_v3" not in result.stdout


def test_range_not_reached():
    with pytest.raises(ValueError, match="never reaches"):
        vco_fit.fit(GRID, 200 + 150 * GRID)


def test_falling_frequency_fails():
    with pytest.raises(ValueError):
        vco_fit.fit(GRID, 200 - 400 * GRID)


def test_missing_point_fails(tmp_path):
    control = np.round(np.arange(-0.24, 0.2401, 0.02), 6)
    keep = np.ones(len(control), bool)
    keep[7] = False
    write(tmp_path, control[keep], 200 + 400 * control[keep])
    assert run(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    write(tmp_path, GRID, 200 + 400 * GRID)
    path = tmp_path / vco_fit.DATA_NAME
    text = path.read_text()
    assert "0.010000 204.000000" in text
    path.write_text(text.replace("0.010000 204.000000", "0.010000 2o4.0"))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "deviation_pct" not in result.stdout
    assert "k3_mhz_per_v3" not in result.stdout


def test_short_row_fails(tmp_path):
    write(tmp_path, GRID, 200 + 400 * GRID)
    path = tmp_path / vco_fit.DATA_NAME
    path.write_text(path.read_text() + "0.250000\n")
    assert run(tmp_path).returncode != 0


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_header_fails(tmp_path):
    write(tmp_path, GRID, 200 + 400 * GRID, header="0.0 0.0")
    assert run(tmp_path).returncode != 0
