import numpy as np
import pytest

from modulator_timing import FIRST_EDGE, PERIOD, RELEASE, SETTLE, VDD
import model_bench
import modulator_readout as readout
from model.loop import Loop, LoopParameters, input_to_code

STOP = 2040e-9
GRID = 50e-12


def transistor_waves(codes):
    """A modulator_dc record whose code of clock edge n is codes[n], on q from 5.05 ns after that edge."""
    time = np.arange(0, STOP, GRID)
    edges = FIRST_EDGE + PERIOD * np.arange(len(codes))
    clk = np.where(((time - FIRST_EDGE) % PERIOD < PERIOD / 2) & (time >= FIRST_EDGE), VDD, 0.0)
    ph0 = np.where((195e6 * time) % 1 < 0.5, VDD, 0.0)
    code = np.zeros_like(time)
    for edge, value in zip(edges, codes):
        code[time >= edge + 5.05e-9] = value
    waves = {"time": time, "v(clk)": clk, "v(xdut.ph0)": ph0, "v(q0)": VDD * (code % 2), "v(q1)": VDD * (code // 2),
             "vdd#branch": np.full_like(time, -1e-3), "v(xdut.voutp)": np.ones_like(time),
             "v(xdut.voutn)": np.ones_like(time)}
    params = {"vin": 0.3, "vdd": VDD, "trelease": RELEASE, "tsettle": SETTLE, "period": PERIOD}
    return waves, params


def test_model_window_is_the_readout_window():
    timing = model_bench.agreement_timing(FIRST_EDGE + 0.05e-9, RELEASE + 0.05e-9, SETTLE, PERIOD)
    first, last = timing["window"]
    assert last - first == readout.CYCLES
    edges = int((STOP - FIRST_EDGE) / PERIOD) - 2
    rng = np.random.default_rng(5)
    codes = rng.integers(0, 4, edges)
    codes[:timing["reset_cycles"]] = 1 + np.arange(timing["reset_cycles"]) % 2
    waves, params = transistor_waves(codes)
    measured = readout.measure(waves, params)["mean_code"]
    assert codes[first:last].mean() == measured
    # one cycle either way reads another mean
    assert codes[first - 1:last - 1].mean() != measured and codes[first + 1:last + 1].mean() != measured


def test_model_reset_and_idle_codes_follow_the_release():
    timing = model_bench.agreement_timing(FIRST_EDGE + 0.05e-9, RELEASE + 0.05e-9, SETTLE, PERIOD)
    reset = timing["reset_cycles"]
    # the last reset cycle ends on the last edge before release
    assert FIRST_EDGE + (reset - 1) * PERIOD < RELEASE < FIRST_EDGE + reset * PERIOD
    assert timing["release"] == pytest.approx((RELEASE - FIRST_EDGE - (reset - 1) * PERIOD) / PERIOD)
    # the readout counts slips only once the codes follow the ring
    assert timing["idle_cycles"] == 1 and timing["idle_cycles"] < readout.FOLLOW_AFTER
    level = np.full(reset + 8, float(input_to_code(-0.45)))
    codes = Loop(LoopParameters(dac_delay=0.63)).run(level, reset_cycles=reset, idle_cycles=timing["idle_cycles"],
                                                      release=timing["release"])
    pattern = codes[:reset + timing["idle_cycles"]]
    assert set(pattern) == {1, 2} and np.all(pattern[1:] != pattern[:-1])
    # without the synchronizer's cycle the first code after release is the ring's own
    free = Loop(LoopParameters(dac_delay=0.63)).run(level, reset_cycles=reset, release=timing["release"])
    assert np.array_equal(free[:reset], codes[:reset]) and free[reset] != codes[reset]


def test_agreement_model_runs_without_noise():
    found = {"ring": {"kvco": 313e6, "f_centre": 204e6, "k2": 0.0, "k3": 0.0, "lag_s": 1.8e-9},
             "integrator": {"r_in": 25e3, "c_f": 9.8e-12, "r_z": -50.0, "g_leak": 2e-7, "tau": 4e-10,
                            "tau2": 5e-19, "noise_band_vrms": 118e-6},
             "dac": {"unit_currents_a": [6.67e-6] * 3, "toggle_error": 0.0}, "delay": {"loop_delay_s": 6.3e-9}}
    assert model_bench.loop_parameters(found, noise=False).input_noise_vrms == 0.0
    assert model_bench.loop_parameters(found).input_noise_vrms > 0.0
    del found["ring"]["lag_s"]
    with pytest.raises(KeyError):
        model_bench.loop_parameters(found)


# SETTLED START
def test_settled_start_passes_a_slow_steady_ring():
    rises = np.arange(3e-9, 50e-9, 1 / 110e6)
    model_bench.check_settled_start(rises)


@pytest.mark.parametrize("direction", [+1, -1])
def test_settled_start_refuses_a_drifting_ring(direction):
    periods = 1 / 150e6 * (1 + direction * 0.002 * np.arange(12))
    rises = 3e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    with pytest.raises(ValueError, match="not settled"):
        model_bench.check_settled_start(rises)


def test_settled_start_refuses_too_few_edges():
    with pytest.raises(ValueError, match="fewer than 3"):
        model_bench.check_settled_start(np.array([20e-9, 35e-9]))
