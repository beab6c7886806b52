import itertools

import numpy as np
import pytest

from model.loop import (FS_HZ, Loop, LoopParameters, LoopState, error_pct_fs, input_to_code,
                        poles, sine_input)
from model.place import worst_radius
from model.spectrum import coherent_bin, sndr_db

LENGTH = 16384
SETTLE = 256
BAND_HZ = 1.25e6


def run_tone(parameters, tone_hz, dbfs=-3.0):
    tone_bin = coherent_bin(tone_hz, FS_HZ, LENGTH)
    loop = Loop(parameters)
    codes = loop.run(sine_input(dbfs, tone_bin, LENGTH, SETTLE))[SETTLE:]
    return codes, loop.clipped, tone_bin


# LOOP PLACEMENT
@pytest.mark.parametrize("tone_hz", [413e3, 620e3])
@pytest.mark.parametrize("scale", [0.78, 1.0, 1.35])
def test_no_clipping_at_minus_3_dbfs(tone_hz, scale):
    codes, clipped, tone_bin = run_tone(LoopParameters().scaled(scale), tone_hz)
    sqnr = sndr_db(codes, FS_HZ, BAND_HZ, tone_bin)
    print(f"ideal loop, scale {scale}, tone {tone_hz / 1e3:.0f} kHz: sqnr_db = {sqnr:.1f}, clipped = {clipped}")
    assert clipped == 0
    assert sqnr > 60


def test_clipped_cycles_of_an_open_loop_ring():
    # Without control the ring advances 17.2 steps a clock at 215 MHz, so one clock in five gives 18,
    # code 4, which is held at 3 (cycles 5, 10, ... 995 here); at 193.75 MHz the advance is 15 or 16.
    loop = Loop(LoopParameters(kvco=1.0), centres=[215e6, 193.75e6, 215e6])
    loop.run(np.full((3, 1000), 1.5))
    assert loop.clipped_cycles.shape == (3, 1000)
    assert list(np.nonzero(loop.clipped_cycles[0])[0]) == list(range(5, 1000, 5))
    assert loop.clipped_cycles[1].sum() == 0
    assert loop.clipped == 2 * 199


@pytest.mark.parametrize("a_scale, b_scale", list(itertools.product([0.78, 1.35], repeat=2)))
def test_pole_radius_over_corner_spread(a_scale, b_scale):
    a, b = LoopParameters().coefficients()
    radius = np.max(np.abs(poles(a * a_scale, b * b_scale)))
    print(f"a x{a_scale}, b x{b_scale}: pole radius {radius:.3f}")
    assert radius <= 0.9


def test_worst_radius_helper_takes_the_worst():
    a, b = LoopParameters().coefficients()
    single = [np.max(np.abs(poles(a * s, b * s))) for s in (0.78, 1.35)]
    assert worst_radius(a, b) >= max(single)


def test_poles_match_a_known_loop():
    # a pure integral path with b = 1 and no delay-free part: z^3 - 0.875 z^2 + 0.75 z + 0.125
    expected = np.sort_complex(np.roots([1, -0.875, 0.75, 0.125]))
    assert np.allclose(np.sort_complex(poles(0.0, 1.0)), expected)


def test_window_residue_over_start_phases():
    worst = 0.0
    for vin in (-0.3, 0.3):
        for offset in np.linspace(-0.004, 0.004, 9) * 1.5 / 3:
            for phase in np.linspace(0, 8, 32, endpoint=False):
                state = LoopState(phase=phase, last_count=int(np.floor(phase)))
                level = np.full(8 + 160, input_to_code(vin + offset))
                codes = Loop(LoopParameters()).run(level, state=state, reset_cycles=8)[8:]
                worst = max(worst, error_pct_fs(codes[32:160].mean(), vin + offset))
    print(f"worst window residue = {worst:.3f} %FS")
    assert worst <= 0.4


def test_dc_mean_tracks_input():
    for vin in (-0.3, 0.0, 0.3):
        codes = Loop(LoopParameters()).run(np.full(4096, input_to_code(vin)))
        assert error_pct_fs(codes[64:].mean(), vin) < 0.1


def test_loop_polarity():
    low = Loop(LoopParameters()).run(np.full(512, input_to_code(-0.3)))[64:].mean()
    high = Loop(LoopParameters()).run(np.full(512, input_to_code(0.3)))[64:].mean()
    assert high - low == pytest.approx(1.8, abs=0.05)


# FLIP-FLOP BOUNDARIES AND DAC DELAY
def test_count_with_moved_boundaries():
    even = Loop(LoopParameters())
    assert even.count(8.95) == 8 and even.count(15.2) == 15
    moved = Loop(LoopParameters(boundaries=(0.1, -0.1, 0.1, -0.1, 0.1, -0.1, 0.1, -0.1)))
    assert moved.count(8.05) == 7
    assert moved.count(8.15) == 8
    assert moved.count(8.92) == 9
    assert moved.count(10.05) == 9


def test_zero_delay_and_boundaries_keep_the_codes():
    level = sine_input(-3.0, 7, 512)
    plain = Loop(LoopParameters()).run(level)
    explicit = Loop(LoopParameters(dac_delay=0.0, boundaries=(0.0,) * 8)).run(level)
    assert np.array_equal(plain, explicit)


@pytest.mark.parametrize("delay", [0.5, 0.6])
def test_dc_mean_tracks_input_with_dac_delay(delay):
    for vin in (-0.3, 0.3):
        codes = Loop(LoopParameters(dac_delay=delay)).run(np.full(4096, input_to_code(vin)))
        assert error_pct_fs(codes[64:].mean(), vin) < 0.1


def test_dac_delay_moves_the_codes():
    level = sine_input(-3.0, 7, 512)
    plain = Loop(LoopParameters()).run(level)
    late = Loop(LoopParameters(dac_delay=0.5)).run(level)
    assert not np.array_equal(plain, late)


def test_toggle_error_adds_charge_per_switching_unit():
    # reset codes 1 then 2 select unit 0, then units 1 and 2, so three units switch
    loop = Loop(LoopParameters(toggle_error=0.01))
    loop.run(np.full(2, input_to_code(0.0)), reset_cycles=2)
    assert loop.state.selected == (1, 2)
    assert loop.state.dac_level == pytest.approx(2.0 + 0.03)
