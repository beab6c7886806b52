"""Behavioural model of the REAQ loop: integrator, ring VCO, 8-phase quantizer, clip, DWA."""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.linalg import expm

# LOOP CONSTANTS
FS_HZ = 100e6
PERIOD = 1.0 / FS_HZ
STEPS_PER_CYCLE = 8          # ring phases read each clock
FIXED_COUNT = 14             # q = D - 14
CODE_MAX = 3
UNITS = 3
FULL_SCALE_CODES = 1.5       # +-0.5 V differential spans 1.5 codes either side of 1.5
VIN_FULL_SCALE = 0.5
NEGLIGIBLE_S = 1e-12         # lags below this are left out of the control path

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
    ota_tau: float = 0.0             # s, amplifier's lag 1 + ota_tau s + ota_tau2 s^2 on the control
    ota_tau2: float = 0.0            # s^2
    vco_lag: float = 0.0             # s, first-order lag of the ring on its control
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
    path: list = None            # states of the control path, C_f voltage first; None is all zero
    phase: float = 0.0           # ring phase in steps, continuous
    last_count: int = 0          # floor of the phase at the previous clock
    pointer: int = 0
    dac_level: float = 1.5       # effective code driven by the DAC
    selected: tuple = ()         # units on in the last period
    history: list = field(default_factory=list)


class ControlPath:
    """Integrator, amplifier lag and ring lag as one linear system, driven by the net input current.

    The states are the voltage on C_f, then one or two of the amplifier's lag and one of the ring's.
    The current is held over each interval, so the interval's transition is exact. The second-order
    lag is kept in time-scaled form, since its plain derivative state is 1e9 times larger than the others.
    """

    def __init__(self, p: LoopParameters):
        if not p.c_f > 0 or p.g_leak < 0 or p.ota_tau < 0 or p.ota_tau2 < 0 or p.vco_lag < 0:
            raise ValueError("C_f must be positive and the leak and lags at zero or above")
        # A lag under a picosecond is left out, because its section would make the system too stiff for expm.
        second = np.sqrt(p.ota_tau2) > NEGLIGIBLE_S
        first = p.ota_tau > NEGLIGIBLE_S
        ring = p.vco_lag > NEGLIGIBLE_S
        sections = 1 + (2 if second else 1 if first else 0) + (1 if ring else 0)
        a = np.zeros((sections, sections))
        b = np.zeros(sections)
        a[0, 0] = -p.g_leak / p.c_f
        b[0] = 1.0 / p.c_f
        # the amplifier's input is the C_f voltage plus the current through R_z
        out, out_current = np.eye(sections)[0], p.r_z
        k = 1
        if second:
            rate = 1.0 / np.sqrt(p.ota_tau2)
            a[k, k + 1] = rate
            a[k + 1] += rate * out
            b[k + 1] += rate * out_current
            a[k + 1, k] -= rate
            a[k + 1, k + 1] -= p.ota_tau * rate ** 2
            out, out_current = np.eye(sections)[k], 0.0
            k += 2
        for tau in ([p.ota_tau] if first and not second else []) + ([p.vco_lag] if ring else []):
            # first-order lag of the control so far
            a[k] += out / tau
            b[k] += out_current / tau
            a[k, k] -= 1.0 / tau
            out, out_current = np.eye(sections)[k], 0.0
            k += 1
        self.size = sections
        self.augmented = np.zeros((sections + 1, sections + 1))
        self.augmented[:sections, :sections] = a
        self.augmented[:sections, sections] = b
        self.output, self.output_current = out, out_current
        self.cache = {}

    def interval(self, duration):
        """Transition over duration, and the control at the Gauss-Legendre nodes."""
        found = self.cache.get(duration)
        if found is None:
            n = self.size
            whole = expm(self.augmented * duration)
            parts = [expm(self.augmented * duration * x) for x in _GL_X]
            rows = np.array([self.output @ part[:n, :n] for part in parts])
            gains = np.array([self.output @ part[:n, n] + self.output_current for part in parts])
            found = (whole[:n, :n].copy(), whole[:n, n].copy(), rows, gains)
            if len(self.cache) < 64:
                self.cache[duration] = found
        return found

    def control(self, states, current):
        return float(self.output @ np.asarray(states, dtype=float) + self.output_current * current)


class Loop:
    """The loop over one or more lanes that share every parameter but the ring's centre and the seed."""

    def __init__(self, parameters: LoopParameters, centres=None, seeds=None):
        self.p = parameters
        self.centres = np.atleast_1d(np.asarray(parameters.f_centre if centres is None else centres, dtype=float))
        seeds = [parameters.seed] * self.centres.size if seeds is None else list(seeds)
        if len(seeds) != self.centres.size:
            raise ValueError("one seed a lane expected")
        self.rngs = [np.random.default_rng(seed) for seed in seeds]
        self.rng = self.rngs[0]
        self.weights = np.asarray(parameters.unit_weights, dtype=float)
        self.path = ControlPath(parameters)

    def frequency(self, control_v):
        k2, k3 = self.p.curvature
        return self.p.f_centre + self.p.kvco * control_v + k2 * control_v ** 2 + k3 * control_v ** 3

    def dac_level(self, selected):
        """Effective code of a DAC pattern: selected units pull vgp, the rest vgn."""
        on = self.weights[list(selected)].sum() if len(selected) else 0.0
        return float(on + (UNITS - self.weights.sum()) / 2)

    def count(self, phase):
        """Whole steps of phase as the flip-flops see them, with each boundary moved by its offset."""
        cycle, fine = np.divmod(np.asarray(phase, dtype=float), STEPS_PER_CYCLE)
        edges = np.arange(STEPS_PER_CYCLE) + np.asarray(self.p.boundaries, dtype=float)
        state = np.searchsorted(edges, fine, side="right") - 1
        counts = cycle.astype(int) * STEPS_PER_CYCLE + state
        return int(counts) if counts.ndim == 0 else counts

    def advance_half(self, lanes, current, duration):
        """Integrate over one interval in which the DAC level and input are held."""
        p = self.p
        transition, drive, rows, gains = self.path.interval(duration)
        control = rows @ lanes["path"] + gains[:, None] * current
        k2, k3 = p.curvature
        frequency = self.centres + control * (p.kvco + control * (k2 + control * k3))
        lanes["path"] = transition @ lanes["path"] + drive[:, None] * current
        lanes["phase"] += STEPS_PER_CYCLE * duration * (_GL_W @ frequency)

    def interval(self, lanes, level, start, stop, held):
        """Advance from start to stop within a period, with the path held at zero until held.

        While reset shorts the integrator the ring runs at zero control.
        """
        if stop <= start:
            return
        if held > start:
            lanes["path"][:] = 0.0
            lanes["phase"] += STEPS_PER_CYCLE * (min(stop, held) - start) * self.centres
            start = min(stop, held)
        if stop > start:
            current = 2 * self.p.unit_current * (level - lanes["dac_level"])
            self.advance_half(lanes, current, stop - start)

    def run(self, u, state=None, reset_cycles=0, idle_cycles=0, release=0.0):
        """Run the loop over the input levels u (codes, one row a lane); returns the codes.

        Reset clears the control path at the end of each of reset_cycles and holds it for release
        of a period into the next, with the ring at zero control, and the codes keep the reset pattern for idle_cycles more, as the logic's synchronizer does.
        """
        p = self.p
        u = np.asarray(u, dtype=float)
        single = u.ndim == 1
        u = np.atleast_2d(u)
        count_lanes, length = u.shape
        if count_lanes != self.centres.size:
            raise ValueError(f"{count_lanes} input rows for {self.centres.size} lanes")
        if not 0.0 <= release < 1.0 or idle_cycles < 0:
            raise ValueError("release must lie within one period and idle_cycles at zero or above")
        if p.jitter_s > 0 and count_lanes > 1:
            raise ValueError("clock jitter runs one lane at a time")
        state = state or LoopState()
        lanes = {
            "path": np.zeros((self.path.size, count_lanes)) if state.path is None
            else np.array(state.path, dtype=float).reshape(self.path.size, -1) * np.ones(count_lanes),
            "phase": np.full(count_lanes, float(state.phase)),
            "dac_level": np.full(count_lanes, float(state.dac_level)),
        }
        last_count = np.full(count_lanes, int(state.last_count))
        pointer = np.full(count_lanes, int(state.pointer))
        unit = np.arange(UNITS)
        mask = np.zeros((count_lanes, UNITS), dtype=bool)
        mask[:, list(state.selected)] = True

        noise = np.zeros((count_lanes, length))
        jitter = np.zeros(length)
        for k, rng in enumerate(self.rngs):
            if p.input_noise_vrms > 0:
                noise[k] = 3.0 * p.input_noise_vrms * rng.standard_normal(length)
            if p.jitter_s > 0:
                jitter = p.jitter_s * rng.standard_normal(length)
        levels = u + noise

        codes = np.empty((count_lanes, length), dtype=int)
        clipped = np.zeros((count_lanes, length), dtype=bool)
        # The DAC level of the last code takes over dac_delay after the edge that sampled it,
        # and clock jitter moves that edge.
        pending = lanes["dac_level"].copy()
        delay = min(max(p.dac_delay, 0.0), 1.0) * PERIOD
        bent = any(p.boundaries)
        offset = (UNITS - self.weights.sum()) / 2
        for n in range(length):
            level = levels[:, n]
            edge = min(max(delay + jitter[n], 0.0), PERIOD)
            held = release * PERIOD if n == reset_cycles else 0.0
            self.interval(lanes, level, 0.0, edge, held)
            lanes["dac_level"] = pending
            if edge < PERIOD:
                middle = (PERIOD + edge) / 2
                self.interval(lanes, level, edge, middle, held)
                self.interval(lanes, level, middle, PERIOD, held)
            count = self.count(lanes["phase"]) if bent else np.floor(lanes["phase"]).astype(int)
            raw = (count - last_count) % 32 - FIXED_COUNT
            code = np.clip(raw, 0, CODE_MAX)
            clipped[:, n] = raw != code
            last_count = count
            if n < reset_cycles:
                lanes["path"][:] = 0.0
            if n < reset_cycles + idle_cycles:
                # the logic's reset pattern: code 2 from pointer 1, else code 1
                code = np.where(pointer == 1, 2, 1)
            selected = (unit[None, :] - pointer[:, None]) % UNITS < code[:, None]
            pointer = (pointer + code) % UNITS
            pending = selected @ self.weights + offset
            if p.toggle_error:
                pending = pending + p.toggle_error * np.sum(selected ^ mask, axis=1)
            mask = selected
            if delay == 0 and p.jitter_s == 0:
                lanes["dac_level"] = pending
            codes[:, n] = code

        self.clipped_cycles = clipped[0] if single else clipped
        self.clipped = int(clipped.sum())
        self.state = LoopState(path=lanes["path"][:, 0].tolist() if single else lanes["path"],
                               phase=float(lanes["phase"][0]) if single else lanes["phase"],
                               last_count=int(last_count[0]) if single else last_count,
                               pointer=int(pointer[0]) if single else pointer,
                               dac_level=float(lanes["dac_level"][0]) if single else lanes["dac_level"],
                               selected=tuple(int(k) for k in np.nonzero(mask[0])[0]) if single else mask)
        return codes[0] if single else codes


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
