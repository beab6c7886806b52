import numpy as np
import pytest

from model import blocks
from model.loop import Loop, LoopParameters, input_to_code


# VCO
def test_vco_fit_recovers_a_known_line_and_bend():
    control = np.linspace(-0.18, 0.18, 7)
    freq = 200e6 + 320e6 * control - 150e6 * control ** 2 + 400e6 * control ** 3
    fit = blocks.fit_vco(control, freq)
    assert fit["f_centre"] == pytest.approx(200e6, rel=1e-9)
    assert fit["kvco"] == pytest.approx(320e6, rel=1e-9)
    assert fit["k2"] == pytest.approx(-150e6, rel=1e-6)
    assert fit["k3"] == pytest.approx(400e6, rel=1e-6)


def test_vco_fit_leaves_out_points_above_its_upper_limit():
    control = np.linspace(-0.18, 0.18, 7)
    freq = 200e6 + 320e6 * control - 50e6 * control ** 2 - 100e6 * control ** 3
    limited = freq.copy()
    limited[-1] -= 3e6
    fit = blocks.fit_vco(control, limited, 0.12)
    assert fit["k2"] == pytest.approx(-50e6, rel=1e-6)
    assert fit["k3"] == pytest.approx(-100e6, rel=1e-6)
    bent = blocks.fit_vco(control, limited)
    assert bent["k3"] < -200e6
    assert blocks.fit_vco(control, freq, 0.18) == pytest.approx(blocks.fit_vco(control, freq))
    with pytest.raises(ValueError):
        blocks.fit_vco(control, freq, 0.0)


def test_vco_fit_refuses_a_falling_curve_and_too_few_points():
    control = np.linspace(-0.18, 0.18, 7)
    with pytest.raises(ValueError):
        blocks.fit_vco(control, 200e6 - 300e6 * control)
    with pytest.raises(ValueError):
        blocks.fit_vco(control[:3], 200e6 + 300e6 * control[:3])
    with pytest.raises(ValueError):
        blocks.fit_vco(control, np.full(7, np.nan))


# DAC
def test_unit_weights_against_the_input_resistor():
    # vref / (3 R_in) = 6.667 uA at 25 kohm
    weights = blocks.unit_weights([6.6667e-6, 7.3333e-6, 3.3333e-6], 25e3)
    assert weights == pytest.approx((1.0, 1.1, 0.5), abs=1e-4)
    with pytest.raises(ValueError):
        blocks.unit_weights([6.6e-6, 6.6e-6], 25e3)
    with pytest.raises(ValueError):
        blocks.unit_weights([6.6e-6, -6.6e-6, 6.6e-6], 25e3)


def test_toggle_error_sign_and_size():
    # a unit of 13.3 uA (differential) for 10 ns is one code, 1.33e-13 C; a level 0.133 nA lower at
    # 1e8 toggles a second than at 0 is 1.33e-18 C a toggle, 1e-5 code, in the selecting direction
    unit = 13.3e-6
    error = blocks.toggle_error_codes(-0.133e-9, 0.0, 1e8, 0.0, unit, 10e-9)
    assert error == pytest.approx(1e-5, rel=1e-3)
    assert blocks.toggle_error_codes(0.133e-9, 0.0, 1e8, 0.0, unit, 10e-9) == pytest.approx(-1e-5, rel=1e-3)
    with pytest.raises(ValueError):
        blocks.toggle_error_codes(0.0, 0.0, 0.0, 1e8, unit, 10e-9)
    with pytest.raises(ValueError):
        blocks.toggle_error_codes(0.0, 0.0, 1e8, 0.0, 0.0, 10e-9)


# INTEGRATOR
def amplifier_integrator(freq, r_z, c_f, gain, pole_hz, second_hz, r_in=25e3):
    """Transimpedance of an op-amp integrator with a two-pole amplifier, as the circuit equations give it."""
    s = 2j * np.pi * freq
    amplifier = gain / ((1 + s / (2 * np.pi * pole_hz)) * (1 + s / (2 * np.pi * second_hz)))
    feedback = r_z + 1 / (s * c_f)
    return -feedback * amplifier / (amplifier + 1 + feedback / r_in)


@pytest.mark.parametrize("sign", [1, -1])
def test_integrator_fit_recovers_a_known_amplifier(sign):
    # 46 dB, unity gain at 200 MHz, second pole at 600 MHz; R_z 300 ohm, C_f 9.8 pF, R_in 25 kohm
    freq = np.logspace(1, 8, 141)
    gain = 200.0
    z = sign * amplifier_integrator(freq, 300.0, 9.8e-12, gain, 200e6 / gain, 600e6)
    fit = blocks.fit_integrator(freq, z)
    amplifier = blocks.amplifier_figures(fit, 25e3)
    assert fit["r_z"] == pytest.approx(300.0, rel=0.05)
    assert fit["c_f"] == pytest.approx(9.8e-12, rel=0.01)
    assert amplifier["dc_gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.3)
    assert amplifier["ugf_hz"] == pytest.approx(200e6, rel=0.05)
    assert fit["tau2"] == pytest.approx(1 / (4 * np.pi ** 2 * 200e6 * 600e6), rel=0.1)
    assert fit["misfit"] < 2e-3


def test_integrator_fit_keeps_its_lags_at_zero_or_above():
    freq = np.logspace(1, 8, 141)
    fit = blocks.fit_integrator(freq, blocks.integrator_response(freq, -90.0, 9.8e-12, 2e-7, 0.0))
    assert fit["tau"] >= 0 and fit["tau2"] >= 0
    assert fit["r_z"] == pytest.approx(-90.0, abs=5.0)
    with pytest.raises(ValueError):
        blocks.amplifier_figures(fit | {"tau": 0.0}, 25e3)


def test_integrator_fit_refuses_broken_points():
    freq = np.logspace(1, 8, 50)
    z = blocks.integrator_response(freq, 300.0, 9e-12, 1e-8, 1e-9)
    z[10] = np.nan
    with pytest.raises(ValueError):
        blocks.fit_integrator(freq, z)
    z = blocks.integrator_response(freq, 300.0, 9e-12, 1e-8, 1e-9)
    with pytest.raises(ValueError):
        blocks.fit_integrator(freq[::-1], z[::-1])
    with pytest.raises(ValueError):
        blocks.fit_integrator(freq[freq < 3e7], z[freq < 3e7])
    with pytest.raises(ValueError):
        blocks.fit_integrator(freq, z.real.astype(complex))


def test_input_resistance_is_the_ratio_of_both_drives():
    freq = np.logspace(1, 8, 50)
    z = blocks.integrator_response(freq, 300.0, 9e-12, 1e-8, 1e-9)
    assert blocks.input_resistance(freq, z, z / 25e3) == pytest.approx(25e3)
    with pytest.raises(ValueError):
        blocks.input_resistance(freq, z, z / 25e3, below_hz=1.0)


# LOOP DELAY
def test_loop_delay_from_the_edge_before_each_step():
    clock = np.arange(10) * 10e-9
    steps = clock[1:] + 6.4e-9
    assert blocks.loop_delay(clock, steps) == pytest.approx(6.4e-9)
    with pytest.raises(ValueError):
        blocks.loop_delay(clock, np.concatenate([steps, [steps[-1] + 3e-9]]))


def test_crossings_of_a_known_sine():
    time = np.linspace(0, 1e-6, 10001)
    wave = np.sin(2 * np.pi * 5e6 * time + 0.1)
    rising = blocks.crossings(time, wave, 0.0, +1)
    falling = blocks.crossings(time, wave, 0.0, -1)
    assert rising[0] == pytest.approx((1 - 0.1 / (2 * np.pi)) / 5e6, abs=1e-11)
    assert falling[0] == pytest.approx((0.5 - 0.1 / (2 * np.pi)) / 5e6, abs=1e-11)


# NOISE
def test_band_noise_of_a_flat_density():
    freq = np.logspace(3, 7, 200)
    assert blocks.band_noise_vrms(freq, np.full(200, 20e-9), 1.25e6) == pytest.approx(
        20e-9 * np.sqrt(1.25e6 - 1e3), rel=1e-6)
    with pytest.raises(ValueError):
        blocks.band_noise_vrms(freq[:50], np.full(50, 20e-9), 1.25e6)
    with pytest.raises(ValueError):
        blocks.band_noise_vrms(freq, np.full(200, -1.0), 1.25e6)


# LOOP WITH BLOCK PARAMETERS
def test_amplifier_lag_and_leak_keep_the_mean_code():
    vin = 0.3
    level = np.full(400, input_to_code(vin))
    ideal = Loop(LoopParameters(dac_delay=0.6)).run(level)[100:].mean()
    lagged = Loop(LoopParameters(dac_delay=0.6, ota_tau=3.7e-9, r_z=540.0, g_leak=2e-7)).run(level)[100:].mean()
    assert ideal == pytest.approx(input_to_code(vin), abs=0.02)
    # the leak of 2e-7 S costs about v_int * g / (2 I_u) of a code, well under one percent of full scale
    assert lagged == pytest.approx(ideal, abs=0.02)


def test_jitter_changes_the_codes_only_when_set():
    level = np.full(300, input_to_code(0.1))
    base = Loop(LoopParameters(dac_delay=0.6)).run(level)
    same = Loop(LoopParameters(dac_delay=0.6, jitter_s=0.0)).run(level)
    moved = Loop(LoopParameters(dac_delay=0.6, jitter_s=1e-9)).run(level)
    assert np.array_equal(base, same)
    assert not np.array_equal(base, moved)


# RING FREQUENCY
def test_frequency_between_edges_and_too_few():
    import os
    import sys
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(__file__)), "benches"))
    import model_bench

    rises = np.arange(0, 100e-9, 6.5e-9)    # 153.8 MHz
    assert model_bench.frequency_between(rises, 10e-9, 40e-9) == pytest.approx(1 / 6.5e-9)
    assert model_bench.frequency_between(rises, 12e-9, 25e-9, least=2) == pytest.approx(1 / 6.5e-9)
    with pytest.raises(ValueError):
        model_bench.frequency_between(rises, 12e-9, 25e-9)


# RING LAG
def ring_edges(f0, f1, tau, step, stop, share=0.0):
    """Edge times of a ring whose frequency moves from f0 to f1 at step through a first-order lag."""
    time = np.arange(0.0, stop, 1e-12)
    after = np.clip(time - step, 0.0, None)
    phase = f0 * time + (f1 - f0) * (after - tau * (1 - np.exp(-after / tau)))
    cycles = np.arange(np.ceil(phase[0] + share), np.floor(phase[-1]))
    return np.interp(cycles + share, phase, time)


@pytest.mark.parametrize("f0, f1", [(185e6, 204e6), (204e6, 185e6)])
def test_step_lag_of_a_known_ring(f0, f1):
    edges = ring_edges(f0, f1, 1.8e-9, 46e-9, 80e-9, share=0.3)
    assert blocks.step_lag(edges, 46e-9, 25e-9, 59e-9, 80e-9) == pytest.approx(1.8e-9, rel=0.02)
    edges = ring_edges(f0, f1, 0.9e-9, 46e-9, 80e-9)
    assert blocks.step_lag(edges, 46e-9, 25e-9, 59e-9, 80e-9) == pytest.approx(0.9e-9, rel=0.03)


def test_step_lag_refuses_a_ring_that_does_not_move_or_too_few_edges():
    edges = ring_edges(200e6, 200e6, 1e-9, 46e-9, 80e-9)
    with pytest.raises(ValueError):
        blocks.step_lag(edges, 46e-9, 25e-9, 59e-9, 80e-9)
    edges = ring_edges(185e6, 204e6, 1.8e-9, 46e-9, 80e-9)
    with pytest.raises(ValueError):
        blocks.step_lag(edges[edges < 50e-9], 46e-9, 25e-9, 59e-9, 80e-9)
    with pytest.raises(ValueError):
        blocks.step_lag(edges[::-1], 46e-9, 25e-9, 59e-9, 80e-9)
    # a step read 2 ns late makes the ring lead its control
    with pytest.raises(ValueError):
        blocks.step_lag(ring_edges(185e6, 204e6, 1.8e-9, 46e-9, 80e-9), 48e-9, 25e-9, 59e-9, 80e-9)


# TRIM SEARCH
def scan_choice(table, target):
    return int(np.argmin(np.abs(np.asarray(table) - target)))


@pytest.mark.parametrize("table", [
    [170e6, 178e6, 186e6, 194e6, 202e6, 210e6, 218e6, 226e6],
    [150e6, 160e6, 171e6, 183e6, 196e6, 209e6, 223e6, 238e6],
    [201e6, 205e6, 209e6, 213e6, 217e6, 221e6, 225e6, 229e6],
    [160e6, 165e6, 170e6, 175e6, 180e6, 185e6, 190e6, 195e6],
])
def test_bisection_picks_the_code_of_the_full_scan(table):
    for target in np.linspace(140e6, 240e6, 201):
        asked = []
        code, read = blocks.nearest_code(lambda k: asked.append(k) or table[k], target)
        assert code == scan_choice(table, target), target
        assert len(asked) <= 5 and len(set(asked)) == len(asked)


@pytest.mark.parametrize("tie", [(1, 2), (5, 6)])
def test_bisection_breaks_a_tie_as_the_scan_does(tie):
    # the target lies exactly between two codes, below and above the first code read
    table = [180e6 + 6e6 * k for k in range(8)]
    target = (table[tie[0]] + table[tie[1]]) / 2
    code, _ = blocks.nearest_code(lambda k: table[k], target)
    assert code == scan_choice(table, target) == tie[0]


def test_bisection_refuses_a_falling_table():
    table = [230e6 - 6e6 * k for k in range(8)]
    with pytest.raises(ValueError):
        blocks.nearest_code(lambda k: table[k], 200e6)


def test_a_vanishing_second_pole_leaves_the_first_order_lag():
    # the ff_hot fit gave 3.5e-38 s^2, which made the second-order section too stiff
    level = np.full(400, input_to_code(0.2))
    first = Loop(LoopParameters(dac_delay=0.63, ota_tau=1.29e-9)).run(level)
    both = Loop(LoopParameters(dac_delay=0.63, ota_tau=1.29e-9, ota_tau2=3.5e-38)).run(level)
    assert np.array_equal(first, both)
    assert np.ptp(both[100:]) > 0
