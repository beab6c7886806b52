"""Behavioural model of the REAQ loop: integrator, ring VCO, 8-phase quantizer, clip, DWA."""

from dataclasses import dataclass, field, replace

import numpy as np

# LOOP CONSTANTS
FS_HZ = 100e6
PERIOD = 1.0 / FS_HZ
STEPS_PER_CYCLE = 8          # ring phases read each clock
FIXED_COUNT = 14             # q = D - 14
CODE_MAX = 3
UNITS = 3
FULL_SCALE_CODES = 1.5       # +-0.5 V differential spans 1.5 codes either side of 1.5
VIN_FULL_SCALE = 0.5

# Gauss-Legendre nodes on [0, 1], exact for a cubic frequency curve over a linear ramp
_GL_X = 0.5 + 0.5 * np.array([-np.sqrt(3 / 5), 0.0, np.sqrt(3 / 5)])
_GL_W = np.array([5 / 18, 8 / 18, 5 / 18])


@dataclass
class LoopParameters:
    r_in: float = 25e3               # input resistor, ohm
    c_f: float = 9.0e-12             # feedback MIM capacitor, F
    r_z: float = 300.0               # proportional resistance seen by the loop (R_z - 1/gm), ohm
    kvco: float = 330e6              # Hz/V differential, vco_linearity at tt
    f_centre: float = 193.75e6       # ring at zero control, Hz
    curvature: tuple = (0.0, 0.0)    # (k2 Hz/V^2, k3 Hz/V^3)
    unit_weights: tuple = (1.0, 1.0, 1.0)
    g_leak: float = 0.0              # S, differential; finite OTA gain leaks C_f
    ota_tau: float = 0.0             # s, lag of the amplifier on the control voltage
    vref: float = 0.5
    r_ref_ratio: float = 3.0         # R_ref = 3 R_in
    input_noise_vrms: float = 0.0    # differential input-referred noise over the whole Nyquist band
    dac_delay: float = 0.0           # from the sampling edge to the DAC step, in periods
    toggle_error: float = 0.0        # DAC charge error of one unit switching, in codes (one unit for one period)
    boundaries: tuple = (0.0,) * STEPS_PER_CYCLE  # offset of each fine-state boundary, in steps
    jitter_s: float = 0.0            # rms clock jitter, moving each DAC edge
    seed: int = 1

    @property
    def unit_current(self):
        return self.vref / (self.r_ref_ratio * self.r_in)

    def scaled(self, factor):
        """Every loop coefficient times factor, as R*C and Kvco move over the corners."""
        return replace(self, kvco=self.kvco * factor)

    def coefficients(self):
        """Proportional (a) and integral (b) phase advance per code, in steps per clock."""
        i_diff = 2 * self.unit_current
        a = STEPS_PER_CYCLE * self.kvco * i_diff * self.r_z * PERIOD / 2
        b = STEPS_PER_CYCLE * self.kvco * i_diff * PERIOD ** 2 / self.c_f
        return a, b


def poles(a, b):
    """Closed-loop poles of the ideal loop with half a period of DAC delay.

    A DAC pulse adds a + b/8 to the next advance, a + 7b/8 to the one after and b to
    every later one, which gives 1 + H(z) = 0 with
    H = (a + b/8) z^-1 + (a + 7b/8) z^-2 + b z^-3 / (1 - z^-1).
    """
    first = a + b / 8
    second = a + 7 * b / 8
    return np.roots([1.0, first - 1.0, second - first, b - second])


def ntf(a, b, frequency_hz):
    z_inv = np.exp(-2j * np.pi * np.asarray(frequency_hz) / FS_HZ)
    denominator = (1 - z_inv) * (1 + (a + b / 8) * z_inv + (a + 7 * b / 8) * z_inv ** 2) + b * z_inv ** 3
    return (1 - z_inv) ** 2 / denominator


def ntf_peak(a, b, points=4096):
    frequency = np.linspace(0, FS_HZ / 2, points)
    return float(np.max(np.abs(ntf(a, b, frequency))))


def clip_code(advance):
    """The RTL's code: D - 14 held to 0..3, with D taken modulo 32."""
    return int(min(max((advance % 32) - FIXED_COUNT, 0), CODE_MAX))


def dwa_select(code, pointer):
    selected = [(pointer + k) % UNITS for k in range(code)]
    return selected, (pointer + code) % UNITS


@dataclass
class LoopState:
    integrator_v: float = 0.0    # differential voltage on C_f
    control_v: float = 0.0       # differential control after the amplifier's lag
    phase: float = 0.0           # ring phase in steps, continuous
    last_count: int = 0          # floor of the phase at the previous clock
    pointer: int = 0
    dac_level: float = 1.5       # effective code driven by the DAC
    selected: tuple = ()         # units on in the last period
    history: list = field(default_factory=list)


class Loop:
    def __init__(self, parameters: LoopParameters):
        self.p = parameters
        self.rng = np.random.default_rng(parameters.seed)
        self.weights = np.asarray(parameters.unit_weights, dtype=float)

    def frequency(self, control_v):
        k2, k3 = self.p.curvature
        return self.p.f_centre + self.p.kvco * control_v + k2 * control_v ** 2 + k3 * control_v ** 3

    def dac_level(self, selected):
        """Effective code of a DAC pattern: selected units pull vgp, the rest vgn."""
        on = self.weights[selected].sum() if selected else 0.0
        return on + (UNITS - self.weights.sum()) / 2

    def count(self, phase):
        """Whole steps of phase as the flip-flops see them, with each boundary moved by its offset."""
        cycle, fine = divmod(phase, STEPS_PER_CYCLE)
        edges = np.arange(STEPS_PER_CYCLE) + np.asarray(self.p.boundaries, dtype=float)
        state = int(np.searchsorted(edges, fine, side="right")) - 1
        return int(cycle) * STEPS_PER_CYCLE + state

    def advance_half(self, state, u, duration):
        """Integrate over one interval in which the DAC level and input are held.

        The control follows x(t) = v + slope t + i R_z through the amplifier's first-order lag.
        """
        p = self.p
        current = 2 * p.unit_current * (u - state.dac_level)
        slope = (current - p.g_leak * state.integrator_v) / p.c_f
        times = _GL_X * duration
        target = state.integrator_v + current * p.r_z
        if p.ota_tau > 0:
            start = state.control_v - target + slope * p.ota_tau
            control = target + slope * (times - p.ota_tau) + start * np.exp(-times / p.ota_tau)
            state.control_v = target + slope * (duration - p.ota_tau) + start * np.exp(-duration / p.ota_tau)
        else:
            control = target + slope * times
            state.control_v = target + slope * duration
        state.phase += STEPS_PER_CYCLE * duration * float(np.dot(_GL_W, self.frequency(control)))
        state.integrator_v += slope * duration

    def run(self, u, state=None, reset_cycles=0):
        """Run the loop over the sequence of input levels u (codes); returns the codes."""
        p = self.p
        state = state or LoopState()
        u = np.asarray(u, dtype=float)
        codes = np.empty(len(u), dtype=int)
        noise = np.zeros(len(u))
        if p.input_noise_vrms > 0:
            noise = 3.0 * p.input_noise_vrms * self.rng.standard_normal(len(u))
        clipped = 0
        # The DAC level of the last code takes over dac_delay after the edge that sampled it,
        # and clock jitter moves that edge.
        pending = state.dac_level
        delay = min(max(p.dac_delay, 0.0), 1.0) * PERIOD
        jitter = p.jitter_s * self.rng.standard_normal(len(u)) if p.jitter_s > 0 else np.zeros(len(u))
        for n in range(len(u)):
            level = u[n] + noise[n]
            edge = min(max(delay + jitter[n], 0.0), PERIOD)
            if edge > 0:
                self.advance_half(state, level, edge)
            state.dac_level = pending
            if edge < PERIOD:
                self.advance_half(state, level, (PERIOD - edge) / 2)
                self.advance_half(state, level, (PERIOD - edge) / 2)
            count = self.count(state.phase) if any(p.boundaries) else int(np.floor(state.phase))
            raw = (count - state.last_count) % 32 - FIXED_COUNT
            code = clip_code(count - state.last_count)
            clipped += raw != code
            state.last_count = count
            if n < reset_cycles:
                state.integrator_v = 0.0
                state.control_v = 0.0
                code = 1 + (n % 2)
            selected, state.pointer = dwa_select(code, state.pointer)
            pending = self.dac_level(selected)
            if p.toggle_error:
                pending += p.toggle_error * len(set(selected) ^ set(state.selected))
            state.selected = tuple(selected)
            if delay == 0 and p.jitter_s == 0:
                state.dac_level = pending
            codes[n] = code
        self.clipped = clipped
        self.state = state
        return codes


def input_to_code(vin_diff):
    """Ideal mean code of a differential input."""
    return 1.5 + 3.0 * np.asarray(vin_diff)


def sine_input(amplitude_dbfs, bin_index, length, settle=0):
    """Input levels for a tone on bin_index of the length-sample record that follows settle cycles."""
    amplitude = VIN_FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    n = np.arange(-settle, length)
    return input_to_code(amplitude * np.sin(2 * np.pi * bin_index * n / length))


def error_pct_fs(mean_code, vin_diff):
    return 100.0 * abs(mean_code - input_to_code(vin_diff)) / FULL_SCALE_CODES
