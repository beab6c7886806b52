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
@pytest.mark.parametrize("sign", [1, -1])
def test_integrator_fit_recovers_a_known_response(sign):
    freq = np.logspace(1, np.log10(30e6), 120)
    truth = {"r_z": 540.0, "c_f": 10.9e-12, "g_leak": 2.1e-7, "tau": 3.7e-9}
    z = sign * blocks.integrator_response(freq, **truth)
    fit = blocks.fit_integrator(freq, z)
    for name, value in truth.items():
        assert fit[name] == pytest.approx(value, rel=0.01), name
    assert fit["misfit"] < 1e-3


def test_integrator_fit_refuses_broken_points():
    freq = np.logspace(1, 7, 50)
    z = blocks.integrator_response(freq, 300.0, 9e-12, 1e-8, 1e-9)
    z[10] = np.nan
    with pytest.raises(ValueError):
        blocks.fit_integrator(freq, z)
    with pytest.raises(ValueError):
        blocks.fit_integrator(freq[::-1], z[::-1])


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
