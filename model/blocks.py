"""Loop parameters taken from block simulations: VCO curve, DAC units, integrator, delay and noise."""

import numpy as np
from scipy import optimize

# VCO
def fit_vco(control_v, freq_hz, upper_v=np.inf):
    """Frequency at zero control, gain and the quadratic and cubic terms of a cubic fit.

    Points above upper_v are left out, so a limit the loop never reaches does not bend the fit.
    """
    control_v, freq_hz = _pair(control_v, freq_hz, least=1)
    keep = control_v <= upper_v
    control_v, freq_hz = _pair(control_v[keep], freq_hz[keep], least=5)
    if np.ptp(control_v) <= 0:
        raise ValueError("control points do not spread")
    k3, k2, k1, f0 = np.polyfit(control_v, freq_hz, 3)
    if k1 <= 0:
        raise ValueError(f"VCO gain {k1:.3g} Hz/V is not positive")
    return {"f_centre": float(f0), "kvco": float(k1), "k2": float(k2), "k3": float(k3)}


def step_lag(edges_s, step_s, before_s, settled_s, stop_s):
    """First-order lag of the ring's frequency after a control step at step_s, from its edge times.

    Lines through the settled edges before the step and after settled_s, extrapolated to the step,
    differ in phase by (f1 - f0) tau.
    """
    edges = np.asarray(edges_s, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times missing, broken or not rising")
    if not before_s < step_s < settled_s < stop_s:
        raise ValueError("windows out of order")
    inside = edges[(edges >= before_s) & (edges <= stop_s)]
    index = np.arange(inside.size)
    pre = inside < step_s
    post = inside >= settled_s
    # The untrimmed ring at ss_cold runs near 100 MHz on the lowest plateau, so two edges a side are
    # accepted there. A line through two edges is exact, and the settled windows keep them clean.
    if pre.sum() < 2 or post.sum() < 2:
        raise ValueError(f"fewer than two edges before or after the step at {step_s:.4g} s")
    slope_pre, at_pre = np.polyfit(inside[pre] - step_s, index[pre], 1)
    slope_post, at_post = np.polyfit(inside[post] - step_s, index[post], 1)
    if abs(slope_post / slope_pre - 1) < 1e-3:
        raise ValueError("the ring's frequency does not move at the step")
    tau = (at_pre - at_post) / (slope_post - slope_pre)
    if not tau >= 0:
        raise ValueError(f"the ring leads its control by {-tau:.3g} s")
    return float(tau)


# TRIM
def nearest_code(frequency_of, target_hz, codes=8, first=3):
    """The code whose frequency is nearest the target, the lower on a tie, by bisection on a rising f(code).

    frequency_of(code) is asked only for the codes that the bisection visits. Returns the code and the
    frequencies read.
    """
    read = {}

    def frequency(code):
        if code not in read:
            read[code] = float(frequency_of(code))
        return read[code]

    low, high, code = 0, codes, first
    while low < high:
        if frequency(code) < target_hz:
            low = code + 1
        else:
            high = code
        code = (low + high) // 2
    best = min(low, codes - 1)
    if best > 0 and abs(frequency(best - 1) - target_hz) <= abs(frequency(best) - target_hz):
        best -= 1
    ordered = [read[k] for k in sorted(read)]
    if np.any(np.diff(ordered) <= 0):
        raise ValueError(f"ring frequency does not rise with the trim code: {read}")
    return best, read


# DAC
def unit_weights(unit_currents_a, r_in_ohm, vref_v=0.5, ratio=3.0):
    """Each unit's current against the ideal vref / (ratio R_in) of the input resistor it must match."""
    currents = np.asarray(unit_currents_a, dtype=float)
    if currents.shape != (3,) or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError(f"three positive unit currents expected, got {currents.tolist()}")
    if not r_in_ohm > 0:
        raise ValueError("input resistance must be positive")
    return tuple(float(value) for value in currents * ratio * r_in_ohm / vref_v)


def toggle_error_codes(level_fast_a, level_slow_a, rate_fast_hz, rate_slow_hz, unit_a, period_s):
    """DAC charge lost or gained each time one unit switches, in codes (one unit for one period).

    A selected unit lowers the measured level, so a level that falls with the toggle rate is
    charge added in the direction of the selection, a positive error.
    """
    if not unit_a > 0:
        raise ValueError("the unit does not steer")
    if rate_fast_hz <= rate_slow_hz:
        raise ValueError("the fast toggle rate must be the higher")
    slope = (level_fast_a - level_slow_a) / (rate_fast_hz - rate_slow_hz)
    return float(-slope / (unit_a * period_s))


# INTEGRATOR
def integrator_response(freq_hz, r_z, c_f, g_leak, tau, tau2=0.0):
    """Transimpedance from differential DAC current to differential output, lag 1 + tau s + tau2 s^2."""
    s = 2j * np.pi * np.asarray(freq_hz)
    return (r_z + 1.0 / (s * c_f + g_leak)) / (1.0 + s * tau + s * s * tau2)


def fit_integrator(freq_hz, transimpedance):
    """R_z - 1/gm, C_f, the leak of finite gain and a two-pole lag, fitted in log magnitude and phase.

    The lag's terms are bounded at zero, and the poles may be a complex pair. Below about 30 MHz only
    R_z - tau/C_f is fixed, so the response must reach well above that.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    z = np.asarray(transimpedance, dtype=complex)
    if freq_hz.shape != z.shape or freq_hz.size < 10 or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise ValueError("transimpedance points missing or broken")
    if np.any(np.diff(freq_hz) <= 0):
        raise ValueError("frequencies do not rise")
    if freq_hz[0] > 1e3 or freq_hz[-1] < 5e7:
        raise ValueError(f"response from {freq_hz[0]:.3g} to {freq_hz[-1]:.3g} Hz, 1 kHz to 50 MHz needed")

    # the circuit's sign depends on which output is called positive, so take the capacitive one
    low = np.argmin(np.abs(freq_hz - np.sqrt(freq_hz[0] * freq_hz[-1]) / 30))
    if z[low].imag > 0:
        z = -z

    # starting point: capacitance from mid band, leak from the lowest point
    middle = np.argmin(np.abs(freq_hz - 1e5))
    if not z[middle].imag < 0:
        raise ValueError("the response is not capacitive in mid band")
    c_f = -1.0 / (2 * np.pi * freq_hz[middle] * z[middle].imag)
    if not c_f > 0:
        raise ValueError("the response is not capacitive in mid band")
    g_leak = max(1.0 / abs(z[0]), 1e-12)

    def residual(x):
        model = integrator_response(freq_hz, x[0], np.exp(x[1]), np.exp(x[2]), x[3] * 1e-9, x[4] * 1e-18)
        ratio = np.log(model / z)
        return np.concatenate([ratio.real, ratio.imag])

    best = None
    for tau in (0.1, 1.0, 4.0):
        for tau2 in (0.0, 0.1, 1.0):
            start = np.array([0.0, np.log(c_f), np.log(g_leak), tau, tau2])
            fit = optimize.least_squares(residual, start, x_scale=[100.0, 1.0, 1.0, 1.0, 1.0],
                                         bounds=([-np.inf, -np.inf, -np.inf, 0.0, 0.0], np.inf), max_nfev=2000)
            if fit.success and (best is None or fit.cost < best.cost):
                best = fit
    if best is None:
        raise ValueError("integrator fit failed")
    r_z, c_f, g_leak = best.x[0], *np.exp(best.x[1:3])
    misfit = float(np.sqrt(np.mean(best.fun ** 2)))
    return {"r_z": float(r_z), "c_f": float(c_f), "g_leak": float(g_leak), "tau": float(best.x[3] * 1e-9),
            "tau2": float(best.x[4] * 1e-18), "misfit": misfit}


def amplifier_figures(fit, r_in_ohm):
    """OTA DC gain and unity-gain frequency as loaded in the integrator, from the fitted leak and lag.

    The leak of finite gain A0 is 1/(A0 R_in), and with a feedback factor near one the lag's first
    term is 1/w_u.
    """
    if not r_in_ohm > 0 or not fit["g_leak"] > 0 or not fit["tau"] > 0:
        raise ValueError("the fit gives no leak or no lag, so no amplifier figures")
    gain = 1.0 / (fit["g_leak"] * r_in_ohm)
    return {"dc_gain_db": float(20 * np.log10(gain)), "ugf_hz": float(1.0 / (2 * np.pi * fit["tau"]))}


def input_resistance(freq_hz, from_current, from_voltage, below_hz=1e6):
    """R_in from the output per unit input voltage against per unit DAC current, as both meet the same network."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    ratio = np.asarray(from_current, dtype=complex) / np.asarray(from_voltage, dtype=complex)
    low = freq_hz < below_hz
    if not np.any(low) or not np.all(np.isfinite(ratio[low])):
        raise ValueError("no usable points below the limit")
    return float(np.median(np.abs(ratio[low])))


# LOOP DELAY
def loop_delay(clock_rises_s, step_times_s):
    """Mean time from each DAC current step to the rising clock edge before it."""
    clock = np.asarray(clock_rises_s, dtype=float)
    steps = np.asarray(step_times_s, dtype=float)
    if clock.size < 2 or steps.size < 2:
        raise ValueError("too few clock edges or DAC steps")
    steps = steps[steps > clock[0]]
    before = clock[np.searchsorted(clock, steps, side="right") - 1]
    delays = steps - before
    if delays.size < 2 or np.ptp(delays) > 0.1 * np.mean(delays) + 20e-12:
        raise ValueError(f"DAC steps do not keep one delay: {delays.tolist()}")
    return float(np.mean(delays))


def crossings(time_s, wave, level, direction=0):
    """Times where wave crosses level, linearly interpolated; direction +1 rising, -1 falling, 0 both."""
    time_s, wave = np.asarray(time_s, dtype=float), np.asarray(wave, dtype=float)
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_s[index] + share * (time_s[index + 1] - time_s[index])


# NOISE
def band_noise_vrms(freq_hz, density_v_per_rthz, band_hz):
    """RMS noise from the lowest frequency given up to band_hz, from a spectral density."""
    freq_hz, density = _pair(freq_hz, density_v_per_rthz, least=4)
    if np.any(density < 0) or np.any(np.diff(freq_hz) <= 0):
        raise ValueError("noise density negative or frequencies not rising")
    if freq_hz[-1] < band_hz:
        raise ValueError("noise run stops below the band edge")
    inside = freq_hz <= band_hz
    power = np.trapezoid(density[inside] ** 2, freq_hz[inside])
    power += density[inside][-1] ** 2 * (band_hz - freq_hz[inside][-1])
    return float(np.sqrt(power))


def _pair(x, y, least):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < least:
        raise ValueError(f"at least {least} matching points expected")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("non-finite points")
    return x, y
