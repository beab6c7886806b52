import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from modulator_timing import FIRST_EDGE, PERIOD, RELEASE, SETTLE, VDD
import modulator_readout as readout

SCRIPT = readout.__file__
STOP = 2040e-9
GRID = 50e-12
CASES = Path(__file__).resolve().parent / "cases" / "slips"


def constant(frequency):
    return lambda time: frequency * time


def waves(ring_cycles=constant(195e6), codes=None, current=-1e-3, voutp=None, q_stuck=None):
    """Waveforms as the deck writes them: codes follow the ring unless given, q moves 5.05 ns after an edge."""
    time = np.arange(0, STOP, GRID)
    edges = FIRST_EDGE + PERIOD * np.arange(int((STOP - FIRST_EDGE) / PERIOD) + 1)
    clk = np.where(((time - FIRST_EDGE) % PERIOD < PERIOD / 2) & (time >= FIRST_EDGE), VDD, 0.0)
    phase = ring_cycles(time)
    ph0 = np.where(phase % 1 < 0.5, VDD, 0.0)

    if codes is None:
        codes = []
        for k, edge in enumerate(edges):
            if edge < RELEASE:
                codes.append(1 + k % 2)
            else:
                # the logic differences whole steps, offset by a sixteenth so no edge lands on a boundary
                steps = np.floor(8 * ring_cycles(np.array([edge - PERIOD, edge])) + 1 / 16)
                codes.append(int(np.clip(steps[1] - steps[0] - 14, 0, 3)))
    code = np.zeros_like(time)
    for edge, value in zip(edges, codes):
        code[time >= edge + 5.05e-9] = value
    if q_stuck is not None:
        code[:] = q_stuck
    q0 = VDD * (code.astype(int) % 2)
    q1 = VDD * (code.astype(int) // 2)
    supply = np.full_like(time, current)
    outp = np.full_like(time, 1.0) if voutp is None else voutp(time)
    outn = np.full_like(time, 1.0)
    return np.column_stack([time, clk, ph0, q0, q1, supply, outp, outn]), edges, codes


def write(folder, data, vin=0.3, header=readout.COLUMNS, params=None):
    lines = [" ".join(header)] + [" ".join(f"{value:.7e}" for value in row) for row in data]
    (folder / readout.DATA_NAME).write_text("\n".join(lines) + "\n")
    params = params or {"vin": vin, "vdd": VDD, "trelease": RELEASE, "tsettle": SETTLE, "period": PERIOD}
    (folder / readout.PARAMS_NAME).write_text("".join(f"{name} {value}\n" for name, value in params.items()))


def measure(folder):
    return readout.measure(*readout.load(str(folder)))


# KNOWN ANSWERS
def test_mean_code_and_bit_weights(tmp_path):
    # 215 MHz gives an advance of 17.2 steps, so every followed code is 3
    data, _, _ = waves(constant(215e6))
    write(tmp_path, data, vin=0.3)
    figures = measure(tmp_path)
    assert figures["mean_code"] == pytest.approx(3.0)
    assert figures["error_pct_fs"] == pytest.approx(100 * 0.6 / 1.5)
    assert figures["slips"] == 0

    # 16 steps give code 2 (q1 alone) and 15 steps code 1 (q0 alone)
    for frequency, code in ((200e6, 2), (187.5e6, 1)):
        data, _, _ = waves(constant(frequency))
        write(tmp_path, data, vin=-0.3)
        figures = measure(tmp_path)
        assert figures["mean_code"] == pytest.approx(code)
        assert figures["error_pct_fs"] == pytest.approx(100 * abs(code - 0.6) / 1.5)


def test_power_from_supply_current(tmp_path):
    data, _, _ = waves(current=-0.5e-3)
    write(tmp_path, data)
    assert measure(tmp_path)["power_mw"] == pytest.approx(0.9, rel=1e-6)


def test_integrator_settling_figures(tmp_path):
    # 20 mV at release, 50 mV from edge 16 to 600 ns, then +-10 mV about 1.0 V in the window
    def voutp(time):
        ripple = np.where((time - FIRST_EDGE) % (2 * PERIOD) < PERIOD, 0.01, -0.01)
        return np.where(time < 450e-9, 1.02, np.where(time < 600e-9, 1.05, 1.0 + ripple))
    data, _, _ = waves(voutp=voutp)
    write(tmp_path, data)
    figures = measure(tmp_path)
    assert figures["vout_release_mv"] == pytest.approx(20, abs=0.5)
    assert figures["vout_settle_mv"] == pytest.approx(50, abs=0.5)
    assert figures["vout_window_mv"] == pytest.approx(10, abs=0.5)


def slips(folder, ring, codes):
    data, _, _ = waves(ring, codes=codes)
    write(folder, data)
    return measure(folder)["slips"]


def stepping_ring(time):
    return np.where(time < 1000e-9, 150e6 * time, 150e6 * 1000e-9 + 218.75e6 * (time - 1000e-9))


def test_slip_in_either_direction(tmp_path):
    # a 0 among 3s at 17.2 steps a clock, and a 3 among 0s and 1s at 14.4
    for frequency, wrong in ((215e6, 0), (180e6, 3)):
        _, edges, codes = waves(constant(frequency))
        changed = list(codes)
        changed[int(np.searchsorted(edges, 1000e-9))] = wrong
        assert slips(tmp_path, constant(frequency), changed) == 1
        assert slips(tmp_path, constant(frequency), codes) == 0


def test_codes_one_clock_late_are_slips(tmp_path):
    # a ring that steps between 12 and 17.5 a clock: codes shifted by one clock disagree with the advance
    _, _, codes = waves(stepping_ring)
    assert slips(tmp_path, stepping_ring, codes[:1] + codes[:-1]) >= 1
    assert slips(tmp_path, stepping_ring, codes) == 0


# SLIPS AGAINST THE FLOORED PHASES
def slip_case(name):
    """Phases at consecutive sampling edges, the code read over each clock, and its verdict."""
    lines = (CASES / name).read_text().split("\n")
    assert lines[0].split() == ["phase", "code", "verdict"]
    rows = [line.split() for line in lines[1:] if line.strip()]
    phase = np.array([float(row[0]) for row in rows])
    code = np.array([int(row[1]) for row in rows[1:]])
    verdict = [row[2] for row in rows[1:]]
    return phase, code, verdict


def verdicts(phase, code):
    slipped, unjudged = readout.judge_codes(phase, code)
    return ["slip" if s else "skip" if u else "ok" for s, u in zip(slipped, unjudged)]


@pytest.mark.parametrize("name", ["step_edge.txt", "quantizer_error.txt", "whole_cycle.txt", "near_edge.txt"])
def test_slip_verdicts(name):
    phase, code, verdict = slip_case(name)
    assert verdicts(phase, code) == verdict


def test_near_edge_band_is_a_twentieth_of_a_step(monkeypatch):
    # at 0.1 step the 0.07 reads of near_edge.txt would be skipped, at 0.025 the 0.03 reads judged
    phase, code, _ = slip_case("near_edge.txt")
    monkeypatch.setattr(readout, "NEAR_EDGE", 0.1)
    assert verdicts(phase, code).count("slip") == 0
    monkeypatch.setattr(readout, "NEAR_EDGE", 0.025)
    assert verdicts(phase, code).count("slip") == 8


@pytest.mark.parametrize("difference, code", [(0, 0), (13, 0), (14, 0), (15, 1), (16, 2), (17, 3), (18, 3),
                                              (31, 3), (32, 0), (46, 0), (47, 1), (-1, 3)])
def test_code_clamped_as_the_logic_clamps(difference, code):
    # the logic differences the phase modulo 32 and reads 18 to 31 above the offset as below it
    assert readout.logic_code(difference) == code


def test_phases_and_codes_must_pair():
    with pytest.raises(ValueError, match="phases"):
        readout.judge_codes([100.5, 115.5], [1, 1])


def sloped(ring_cycles, codes):
    """Waveforms with sloped clock and ph0 edges, so the readout places every crossing exactly."""
    data, edges, _ = waves(ring_cycles, codes=codes)
    time = data[:, 0]
    share = (time - FIRST_EDGE) % PERIOD
    data[:, 1] = np.where(time < FIRST_EDGE, 0.0, VDD * np.clip(np.minimum(share, 5.5e-9 - share) / 0.5e-9, 0, 1))
    cycle = ring_cycles(time) % 1
    data[:, 2] = VDD * np.clip(np.minimum(cycle, 0.65 - cycle) / 0.15, 0, 1)
    return data, edges


def logic_codes(edges, reads):
    """Codes that the logic forms from its phase reads at each clock edge, after the reset pattern."""
    return [1 + k % 2 if edge < RELEASE else int(readout.logic_code(reads[k] - reads[k - 1]))
            for k, edge in enumerate(edges)]


def edge_phases(ring_cycles):
    """True phase in steps at every clock edge as the readout finds it, and the sampling edges."""
    data, edges = sloped(ring_cycles, [1] * 200)
    time, clk, ph0 = data[:, 0], data[:, 1], data[:, 2]
    clock = readout.rising_edges(time, clk, VDD / 2)
    ring = readout.rising_edges(time, ph0, VDD / 2)
    assert len(clock) == len(edges)
    inside = (clock > ring[0]) & (clock < ring[-1])
    phase = np.full(len(edges), np.nan)
    phase[inside] = readout.ring_phase(ring, clock[inside])
    return phase, edges


def record_slips(folder, ring_cycles, reads):
    _, edges = edge_phases(ring_cycles)
    data, _ = sloped(ring_cycles, logic_codes(edges, reads))
    write(folder, data)
    return measure(folder)


def test_read_right_at_a_step_edge_is_no_slip(tmp_path, monkeypatch):
    # 15.98 steps a clock with the phase 0.001 step past a step edge at 1005.25 ns: the logic reads that
    # edge one step low and the next, 0.019 step under an edge, one step high, so one code is 3 where 1 is due
    frequency = 15.98 / 8 / PERIOD
    target = 1005.25e-9
    offset = (np.ceil(8 * (frequency * target - 0.075)) + 0.001) / 8 + 0.075 - frequency * target
    ring = lambda time: frequency * time + offset
    phase, edges = edge_phases(ring)
    at = int(np.argmin(np.abs(edges + 0.25e-9 - target)))
    assert phase[at] - np.floor(phase[at]) == pytest.approx(0.001, abs=1e-6)
    reads = np.floor(np.nan_to_num(phase)).astype(int)
    reads[at] -= 1
    reads[at + 1] += 1
    figures = record_slips(tmp_path, ring, reads)
    assert figures["slips"] == 0
    assert figures["near_edge_codes"] >= 3

    # without the band the code of 3 counts
    monkeypatch.setattr(readout, "NEAR_EDGE", 0.0)
    assert measure(tmp_path)["slips"] == 1


@pytest.mark.parametrize("jumps, slips", [((8, 0), 1), ((0, -8), 1), ((8, -8), 2)])
def test_whole_ring_cycle_slip_counts(tmp_path, jumps, slips):
    # 15.5 steps a clock a quarter step off the edges: the count jumps by a ring cycle at one edge where
    # 15 steps are due (code 3 for 1) and back at another where 16 are due (code 0 for 2)
    frequency = 15.5 / 8 / PERIOD
    ring = lambda time: frequency * time + 0.25 / 8
    phase, edges = edge_phases(ring)
    reads = np.floor(np.nan_to_num(phase)).astype(int)
    due = np.diff(reads)
    up = np.nonzero((edges[1:] > 800e-9) & (due == 15))[0][0] + 1
    down = np.nonzero((edges[1:] > 1300e-9) & (due == 16))[0][0] + 1
    assert np.min(np.abs(phase[up:] - np.rint(phase[up:]))) > 0.2
    reads[up:] += jumps[0]
    reads[down:] += jumps[1]
    figures = record_slips(tmp_path, ring, reads)
    assert figures["slips"] == slips
    assert figures["near_edge_codes"] == 0


def test_last_clipped_cycle(tmp_path):
    # 12 steps a clock up to 500 ns, then 15.5: edges 4 to 10 after release are clipped, and edge 11 spans both
    def ring(time):
        return np.where(time < 500e-9, 150e6 * time, 150e6 * 500e-9 + 193.75e6 * (time - 500e-9))
    data, _, _ = waves(ring)
    write(tmp_path, data)
    figures = measure(tmp_path)
    assert figures["last_clipped_cycle"] == 11
    assert figures["max_advance"] == pytest.approx(15.5, abs=0.1)

    data, _, _ = waves(constant(195e6))
    write(tmp_path, data)
    assert measure(tmp_path)["last_clipped_cycle"] == 0


# MISSING OR GARBLED INPUT
def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_logic_that_did_not_run_gives_no_figure(tmp_path):
    data, _, _ = waves(q_stuck=3)
    write(tmp_path, data)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "reset" in result.stderr


def test_run_stopped_early_gives_no_figure(tmp_path):
    # the 128-cycle window from 725 ns needs the run to 2005 ns
    data, _, _ = waves()
    write(tmp_path, data[data[:, 0] <= 1.5e-6])
    with pytest.raises(ValueError, match="stops at 1500.00 ns"):
        measure(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "window ends at 2005" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_data_fails(tmp_path):
    data, _, _ = waves()
    write(tmp_path, data)
    path = tmp_path / readout.DATA_NAME
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path).returncode != 0


def test_wrong_columns_fail(tmp_path):
    data, _, _ = waves()
    header = list(readout.COLUMNS)
    header[3], header[4] = header[4], header[3]
    write(tmp_path, data, header=header)
    assert run(tmp_path).returncode != 0


def test_missing_parameter_fails(tmp_path):
    data, _, _ = waves()
    write(tmp_path, data, params={"vin": 0.3, "vdd": VDD, "trelease": RELEASE, "period": PERIOD})
    result = run(tmp_path)
    assert result.returncode != 0
    assert "tsettle" in result.stderr
