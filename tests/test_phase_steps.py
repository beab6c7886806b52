import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import phase_steps as steps  # noqa: E402

SCRIPT = Path(steps.__file__)
VDD = 1.8
RING = 5.0e-9
CLOCK = RING * (1 + 1 / 320)
GRID = 50e-12


def square(time, period, edge=200e-12):
    """High for the first half of each period, with straight edges, so crossings interpolate exactly."""
    share = time % period
    return np.clip(np.minimum(share / edge, (period / 2 + edge - share) / edge), 0.0, 1.0)


def waves(boundaries=np.arange(8.0), clock=CLOCK, stop=None):
    """Flip-flop k is high from boundary k to boundary k+4, as the ring phase rises."""
    stop = stop or 300e-9 + 360 * clock
    time = np.arange(0, stop, GRID)
    ph0 = VDD * square(time, RING)
    clk = VDD * square(time - 50e-9, clock)
    clk[time < 50e-9] = 0.0
    columns = [time, clk, ph0]
    edges = 50e-9 + clock * np.arange(int((stop - 50e-9) / clock) + 1)
    for k in range(8):
        start, end = boundaries[k], boundaries[(k + 4) % 8] + (8 if k >= 4 else 0)
        high = ((edges / RING) % 1 * 8 - start) % 8 < (end - start)
        latest = np.searchsorted(edges + 1e-9, time, side="right") - 1
        columns.append(np.where(latest >= 0, VDD * high[np.maximum(latest, 0)], 0.0))
    return np.column_stack(columns)


def write(folder, data, header=steps.COLUMNS, params=None):
    lines = [" ".join(header)] + [" ".join(f"{value:.7e}" for value in row) for row in data]
    (folder / steps.DATA_NAME).write_text("\n".join(lines) + "\n")
    params = params or {"vdd": VDD, "ring_period": RING, "clock_period": CLOCK}
    (folder / steps.PARAMS_NAME).write_text("".join(f"{name} {value}\n" for name, value in params.items()))


def measure(folder):
    return steps.step_widths(*steps.sampled_phases(*steps.load(str(folder))))


# KNOWN ANSWERS
def test_even_steps(tmp_path):
    write(tmp_path, waves())
    figures = measure(tmp_path)
    for k in range(8):
        assert figures[f"width{k}_steps"] == pytest.approx(1.0, abs=0.03)
    assert figures["alternation_steps"] == pytest.approx(0.0, abs=0.015)
    assert figures["resolution_steps"] == pytest.approx(1 / 40, rel=0.05)


@pytest.mark.parametrize("shift", [0.1, -0.2])
def test_alternating_boundaries(tmp_path, shift):
    boundaries = np.arange(8.0) + shift * (-1.0) ** np.arange(8)
    write(tmp_path, waves(boundaries))
    figures = measure(tmp_path)
    assert figures["alternation_steps"] == pytest.approx(shift, abs=0.015)
    assert figures["even_minus_odd_width_steps"] == pytest.approx(-4 * shift, abs=0.04)
    assert figures["widest_steps"] == pytest.approx(1 + 2 * abs(shift), abs=0.03)
    assert figures["narrowest_steps"] == pytest.approx(1 - 2 * abs(shift), abs=0.03)


@pytest.mark.parametrize("wide", [2, 5])
def test_one_wide_step_in_either_place(tmp_path, wide):
    boundaries = np.arange(8.0)
    boundaries[wide + 1] += 0.3
    write(tmp_path, waves(boundaries))
    figures = measure(tmp_path)
    assert figures[f"width{wide}_steps"] == pytest.approx(1.3, abs=0.03)
    assert figures["widest_steps"] == pytest.approx(1.3, abs=0.03)
    assert figures[f"width{wide + 1}_steps"] == pytest.approx(0.7, abs=0.03)
    assert figures["narrowest_steps"] == pytest.approx(0.7, abs=0.03)


def test_script_prints_figures(tmp_path):
    write(tmp_path, waves())
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "widest_steps = " in result.stdout and "ring_mhz = 200" in result.stdout


# BROKEN INPUTS
def test_swapped_flops_fail(tmp_path):
    data = waves()
    data[:, [4, 5]] = data[:, [5, 4]]
    write(tmp_path, data)
    with pytest.raises(ValueError, match="out of order"):
        measure(tmp_path)


def test_stuck_flop_fails(tmp_path):
    data = waves()
    data[:, 6] = 0.0
    write(tmp_path, data)
    with pytest.raises(ValueError, match="changes 0 times"):
        measure(tmp_path)


def test_short_walk_fails(tmp_path):
    write(tmp_path, waves(stop=300e-9 + 200 * CLOCK))
    with pytest.raises(ValueError, match="walk covers"):
        measure(tmp_path)


def test_fast_walk_fails(tmp_path):
    clock = RING * (1 + 1 / 10)
    write(tmp_path, waves(clock=clock), params={"vdd": VDD, "ring_period": RING, "clock_period": clock})
    with pytest.raises(ValueError, match="too fast"):
        measure(tmp_path)


def test_missing_and_garbled_inputs_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1

    data = waves()
    write(tmp_path, data, header=steps.COLUMNS[:-1] + ("v(d9)",))
    with pytest.raises(ValueError, match="columns"):
        measure(tmp_path)

    write(tmp_path, data)
    text = (tmp_path / steps.DATA_NAME).read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / steps.DATA_NAME).write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="unreadable"):
        measure(tmp_path)

    write(tmp_path, data, params={"vdd": VDD, "ring_period": RING})
    with pytest.raises(ValueError, match="missing clock_period"):
        measure(tmp_path)
