#!/usr/bin/env python3
import json
import os
import resource
import subprocess
import sys
from dataclasses import replace

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import blocks  # noqa: E402
from model.loop import FS_HZ, PERIOD, Loop, LoopParameters, LoopState, input_to_code, poles, sine_input  # noqa: E402
from model.spectrum import sndr_db  # noqa: E402

ROOT = os.getcwd()
DECKS = os.path.join(ROOT, "benches", "model")

TRIM_TARGET_HZ = 200e6
DEFAULT_CODE = 3              # the code that modulator_dc runs at
BAND_HZ = 1.25e6
NOISE_FROM_HZ = 1e3
FIT_TO_HZ = 100e6             # below about 30 MHz the lag and R_z cannot be told apart
MISFIT_LIMIT = 0.02           # rms of the log ratio of fit and response
LENGTH = 16384
SETTLE = 512
AMPLITUDE_DBFS = -3.0
TONES_BELOW_HZ = (417e3, 625e3)
EDGE_F0_HZ = (185e6, 215e6)   # the ring at zero control that trimming may leave
NOISE_SEEDS = {"a": 1, "b": 2, "c": 3, "d": 4}   # one draw of noise moves SNDR by about 2 dB

# ring deck timing, ns
# The ring decks start from the operating point with the ring's nodes held at one instant of its
# oscillation, so the reference is settled at once and the ring starts in its first period (doc/notes.md,
# Ring decks from the operating point).
START_NS = 12.0              # the ring takes about two periods from its start
# A window of W ns holds at least two ring edges, one whole period, down to 2000/W MHz.
TRIM_READ_NS = 17.0           # one trim code from the operating point: a whole period down to 118 MHz
# Near +0.12 V the sn side of the V-to-I takes about 30 ns to settle, and a curve read earlier
# bends k2 and k3 by up to 14 MHz/V^2 and 70 MHz/V^3 (doc/notes.md, VCO curvature spread under mismatch).
PLATEAU_NS = 60.0
PLATEAU_SETTLE_NS = 38.0      # leaves 22 ns: a whole period down to 91 MHz, three near 136 MHz
FIRST_SETTLED_NS = 14.0       # the first plateau is read from here, to show the start settled
SETTLED_LIMIT = 0.002         # relative difference of the two readings
DELAY_FROM_S = 70e-9          # the delay deck releases reset at 40 ns and runs to 160 ns
# The loop holds the ring between codes 0 and 3 (175 to 212.5 MHz), so from a centre of 185 MHz its control
# stays below +0.1 V, and the curve stops at +0.12 V, short of where the V-to-I nears its limit.
CURVE_V = (-0.18, -0.12, -0.06, 0.0, 0.06, 0.12)


# RUNNING DECKS
FATAL = ("error", "fatal", "cannot open", "failed to load")


def local_includes(text, folder):
    """The deck with $ROOT filled in, its included project files copied into folder the same way.

    ngspice leaves $ROOT alone, so a file included from the project (and the d_cosim library it
    names) would not be found.
    """
    lines = []
    for line in text.replace("$ROOT", ROOT).splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith(ROOT + "/design/"):
            with open(fields[1]) as handle:
                included = handle.read().replace("$ROOT", ROOT)
            copy = os.path.join(os.path.abspath(folder), os.path.basename(fields[1]))
            with open(copy, "w") as handle:
                handle.write(included)
            line = f".include {copy}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name):
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if line.strip().lower().startswith(FATAL) or "failed to load" in line]
    if status != 0 or errors:
        raise RuntimeError(f"{name}: ngspice ended with {status}: {errors[:3]}")
    return text


def run_deck(folder, name, params=None, extra=None):
    """Write one deck of benches/model into folder with this run's models and cells, and run it."""
    with open(os.path.join(DECKS, f"{name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(local_includes("\n".join(lines) + "\n" + body, folder))
    if extra is not None:
        with open(os.path.join(folder, "sources.inc"), "w") as handle:
            handle.write(extra)
    return run_ngspice(folder, name)


def read_columns(path, names):
    """Columns of a wrdata file whose header must hold the given names (the scale comes first)."""
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    missing = [name for name in names if name not in header]
    if missing or data.shape[1] != len(header) or data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: missing {missing} or broken rows")
    return {name: data[:, header.index(name)] for name in header} | {"scale": data[:, 0]}


def read_pairs(path, header):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != header.split():
        raise ValueError(f"{path}: header {lines[:1]}, expected {header}")
    pairs = []
    for fields in lines[1:]:
        if len(fields) != 2:
            raise ValueError(f"{path}: unreadable line {fields}")
        pairs.append((spice_number(fields[0]), float(fields[1])))
    return pairs


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    for suffix in sorted(scale, key=len, reverse=True):
        if text.lower().endswith(suffix):
            return float(text[:-len(suffix)]) * scale[suffix]
    return float(text)


# RING SOURCES
def pwl(name, plus, points):
    body = " ".join(f"{time:.4f}n {value:.5g}" for time, value in points)
    return f"{name} {plus} 0 pwl({body})\n"


def level_steps(levels, start_ns, hold_ns, edge_ns=0.1):
    """PWL points holding levels[0] until start_ns, then each level for hold_ns."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        at = start_ns + hold_ns * (k - 1) + hold_ns
        points += [(at - edge_ns, levels[k - 1]), (at, levels[k])]
    return points


def control_sources(differential):
    """Both control pins about 1.0 V, split by the differential levels given as PWL points."""
    plus = [(time, 1.0 + value / 2) for time, value in differential]
    minus = [(time, 1.0 - value / 2) for time, value in differential]
    return pwl("vcp", "cps", plus) + pwl("vcn", "cns", minus)


def trim_sources(vdd, code):
    text = control_sources([(0.0, 0.0)])
    for bit in range(3):
        text += f"vt{bit} t{bit}s 0 {vdd * ((code >> bit) & 1)}\n"
    return text, START_NS + TRIM_READ_NS


def curve_sources(vdd, code):
    text = control_sources(level_steps(list(CURVE_V), START_NS, PLATEAU_NS))
    for bit in range(3):
        text += f"vt{bit} t{bit}s 0 {vdd * ((code >> bit) & 1)}\n"
    return text, START_NS + PLATEAU_NS * len(CURVE_V)


def frequency_between(rises, low_s, high_s, least=3):
    inside = rises[(rises >= low_s) & (rises <= high_s)]
    if inside.size < least:
        raise ValueError(f"fewer than {least} ring edges between {low_s:.3g} and {high_s:.3g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def check_settled_start(rises):
    """The first and last whole periods of the first plateau: a reference that the operating point left
    unsettled drifts.

    Halves of the plateau would each need two edges, which a ring near 110 MHz (the untrimmed ring at
    ss_cold on its lowest plateau) does not always give.
    """
    rises = np.asarray(rises)
    inside = rises[(rises >= FIRST_SETTLED_NS * 1e-9) & (rises < (START_NS + PLATEAU_NS) * 1e-9 - 1e-10)]
    if inside.size < 3:
        raise ValueError(f"fewer than 3 ring edges on the first plateau from {FIRST_SETTLED_NS} ns")
    early = 1 / (inside[1] - inside[0])
    late = 1 / (inside[-1] - inside[-2])
    if abs(early / late - 1) > SETTLED_LIMIT:
        raise ValueError(f"ring not settled from its operating point: {early / 1e6:.3f} then {late / 1e6:.3f} MHz")


# BLOCKS
def trim_frequency(folder, vdd, code):
    """Ring frequency at zero control and one trim code, from the operating point."""
    run = os.path.join(folder, f"trim{code}")
    os.makedirs(run, exist_ok=True)
    sources, stop = trim_sources(vdd, code)
    run_deck(run, "ring", {"tstop": f"{stop}n"}, sources)
    waves = read_columns(os.path.join(run, "ring.txt"), ["v(ph0)"])
    rises = blocks.crossings(waves["scale"], waves["v(ph0)"], vdd / 2, +1)
    return frequency_between(rises, START_NS * 1e-9, stop * 1e-9 - 1e-10, least=2)


def curve_lag(time, wave, vdd):
    """First-order lag of the ring after each control step of the curve, rising and falling edges of ph0.

    The two edges of ph0 move apart as the ring's duty changes with frequency, so their mean is taken.
    """
    lags = []
    for direction in (+1, -1):
        edges = blocks.crossings(time, wave, vdd / 2, direction)
        for k in range(1, len(CURVE_V)):
            step = START_NS + PLATEAU_NS * k - 0.05
            lags.append(blocks.step_lag(edges, step * 1e-9, (step - PLATEAU_NS + PLATEAU_SETTLE_NS) * 1e-9,
                                        (step + PLATEAU_SETTLE_NS) * 1e-9, (step + PLATEAU_NS - 0.1) * 1e-9))
    return float(np.mean(lags)), lags


def ring_blocks(folder, vdd, code=None):
    """VCO curve of the extracted ring at the code the trim search picks, or at the code given.

    The fine-state boundaries are left ideal. The phase-step record (make phase-steps) puts every
    width within 0.02 step of ideal, and a walking clock short enough for this bench would resolve
    only an eighth of a step.
    """
    trimmed = None
    if code is None:
        trimmed = code = blocks.nearest_code(lambda k: trim_frequency(folder, vdd, k), TRIM_TARGET_HZ,
                                             first=DEFAULT_CODE)[0]

    curve = os.path.join(folder, "curve")
    os.makedirs(curve, exist_ok=True)
    sources, stop = curve_sources(vdd, code)
    run_deck(curve, "ring", {"tstop": f"{stop}n"}, sources)
    waves = read_columns(os.path.join(curve, "ring.txt"), ["v(ph0)"])
    rises = blocks.crossings(waves["scale"], waves["v(ph0)"], vdd / 2, +1)
    freq = [frequency_between(rises, (START_NS + PLATEAU_NS * k + PLATEAU_SETTLE_NS) * 1e-9,
                              (START_NS + PLATEAU_NS * (k + 1)) * 1e-9 - 1e-10, least=2)
            for k in range(len(CURVE_V))]
    check_settled_start(rises)
    lag, lags = curve_lag(waves["scale"], waves["v(ph0)"], vdd)
    return {"trim_code": trimmed, "code": code, "curve_v": list(CURVE_V),
            "curve_hz": [float(value) for value in freq], "lag_s": lag, "step_lags_s": lags,
            **blocks.fit_vco(CURVE_V, freq)}


def dac_blocks(folder):
    run_deck(folder, "dac_units")
    levels = dict(read_pairs(os.path.join(folder, "dac_levels.txt"), "pattern level_a"))
    if sorted(levels) != [0, 1, 2, 3]:
        raise ValueError(f"DAC patterns {sorted(levels)}, expected 0 to 3")
    units = [levels[0] - levels[k + 1] for k in range(3)]    # a selected unit lowers i(vop) - i(von)
    toggles = dict(read_pairs(os.path.join(folder, "dac_toggle.txt"), "toggle_s level_a"))
    if sorted(toggles) != [10e-9, 40e-9]:
        raise ValueError(f"DAC toggle periods {sorted(toggles)}, expected 10 and 40 ns")
    error = blocks.toggle_error_codes(toggles[10e-9], toggles[40e-9], 1 / 10e-9, 1 / 40e-9, units[0], PERIOD)
    return {"unit_currents_a": [unit / 2 for unit in units], "toggle_error": error}


def integrator_blocks(folder):
    run_deck(folder, "integrator")
    op = {}
    with open(os.path.join(folder, "integrator_op.txt")) as handle:
        for line in handle:
            name, value = line.split()
            op[name] = float(value)
    if abs(op.get("vout_v", np.inf)) > 0.05:
        raise ValueError(f"integrator operating point off: {op}")
    current = read_columns(os.path.join(folder, "from_current.txt"), ["hr", "hi"])
    voltage = read_columns(os.path.join(folder, "from_voltage.txt"), ["hr", "hi"])
    freq = current["scale"]
    # the test source drives +1 A into one virtual ground and -1 A out of the other
    transimpedance = (current["hr"] + 1j * current["hi"]) / 2
    gain = voltage["hr"] + 1j * voltage["hi"]
    fitted = freq <= FIT_TO_HZ
    fit = blocks.fit_integrator(freq[fitted], transimpedance[fitted])
    if fit["misfit"] > MISFIT_LIMIT:
        raise ValueError(f"the integrator fit misses its response by {fit['misfit']:.3f} rms")
    r_in = blocks.input_resistance(freq, transimpedance, gain)
    amplifier = blocks.amplifier_figures(fit, r_in)
    noise = read_columns(os.path.join(folder, "noise.txt"), ["inoise_spectrum"])
    band = noise["scale"] >= NOISE_FROM_HZ
    noise_vrms = blocks.band_noise_vrms(noise["scale"][band], noise["inoise_spectrum"][band], BAND_HZ)
    return {**fit, "r_in": r_in, "ota_dc_gain_db": amplifier["dc_gain_db"], "ota_ugf_hz": amplifier["ugf_hz"],
            "noise_band_vrms": noise_vrms, "servo_v": op["servo_v"]}


def delay_block(folder, vdd):
    run_deck(folder, "delay")
    waves = read_columns(os.path.join(folder, "delay.txt"), ["v(clk)", "idiff"])
    time, current = waves["scale"], waves["idiff"]
    after = time > DELAY_FROM_S
    middle = (current[after].max() + current[after].min()) / 2
    if current[after].max() - current[after].min() < 1e-6:
        raise ValueError("the DAC current does not step")
    steps = blocks.crossings(time[after], current[after], middle)
    clock = blocks.crossings(time, waves["v(clk)"], vdd / 2, +1)
    return {"loop_delay_s": blocks.loop_delay(clock[clock > DELAY_FROM_S - 10e-9], steps)}


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def block_parameters(folder, code=None):
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"), "cpu_s": {}}
    for name, measure in (("ring", lambda: ring_blocks(folder, vdd, code)), ("integrator", lambda: integrator_blocks(folder)),
                          ("dac", lambda: dac_blocks(folder)), ("delay", lambda: delay_block(folder, vdd))):
        start = cpu_seconds()
        found[name] = measure()
        found["cpu_s"][name] = cpu_seconds() - start
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump(found, handle, indent=1)
    return found


def loop_parameters(found, seed=1, noise=True):
    """Loop parameters of the block runs; without noise for a comparison with the transistors, which have none."""
    ring, integrator, delay = found["ring"], found["integrator"], found["delay"]
    in_band = integrator["noise_band_vrms"] if noise else 0.0
    return LoopParameters(
        r_in=integrator["r_in"], c_f=integrator["c_f"], r_z=integrator["r_z"],
        g_leak=integrator["g_leak"], ota_tau=integrator["tau"], ota_tau2=integrator["tau2"],
        vco_lag=ring["lag_s"],
        kvco=ring["kvco"], f_centre=ring["f_centre"], curvature=(ring["k2"], ring["k3"]),
        unit_weights=blocks.unit_weights(found["dac"]["unit_currents_a"], integrator["r_in"]),
        toggle_error=found["dac"]["toggle_error"], dac_delay=delay["loop_delay_s"] / PERIOD,
        # white noise over the Nyquist band with the in-band power that .noise gives
        input_noise_vrms=in_band * np.sqrt((FS_HZ / 2) / (BAND_HZ - NOISE_FROM_HZ)),
        seed=seed)


# MODEL RUNS
def tone_bin_below(frequency_hz, length=LENGTH):
    """Highest odd bin below the frequency, so the record holds whole periods of the tone."""
    k = int(np.floor(frequency_hz / FS_HZ * length))
    return k if k % 2 else k - 1


def case_runs(parameters, centres, tone_bins, seeds=NOISE_SEEDS):
    """Lowest SNDR over the noise seeds of each case (ring centre, tone), all run as lanes of one loop,
    and the clipped cycles after settling over every lane."""
    cases = [(centre, tone_bin) for centre in centres for tone_bin in tone_bins]
    lanes = [(centre, tone_bin, seed) for centre, tone_bin in cases for seed in seeds.values()]
    levels = np.array([sine_input(AMPLITUDE_DBFS, tone_bin, LENGTH, SETTLE) for _, tone_bin, _ in lanes])
    loop = Loop(parameters, centres=[lane[0] for lane in lanes], seeds=[lane[2] for lane in lanes])
    codes = loop.run(levels)[:, SETTLE:]
    sndr = [sndr_db(record, FS_HZ, BAND_HZ, lane[1]) for record, lane in zip(codes, lanes)]
    lowest = {case: min(sndr[k * len(seeds):(k + 1) * len(seeds)]) for k, case in enumerate(cases)}
    return lowest, int(loop.clipped_cycles[:, SETTLE:].sum())


def case_sndr(parameters, centres, tone_bins, seeds=NOISE_SEEDS):
    return case_runs(parameters, centres, tone_bins, seeds)[0]


def print_parameters(found, parameters):
    integrator = found["integrator"]
    print(f"trim_code = {found['ring']['trim_code']}")
    print(f"f0_mhz = {parameters.f_centre / 1e6:.3f}")
    print(f"kvco_mhz_per_v = {parameters.kvco / 1e6:.2f}")
    print(f"vco_lag_ns = {parameters.vco_lag * 1e9:.3f}")
    print(f"r_z_ohm = {parameters.r_z:.1f}")
    print(f"c_f_pf = {parameters.c_f * 1e12:.4f}")
    print(f"ota_tau_ns = {parameters.ota_tau * 1e9:.4f}")
    print(f"ota_tau2_ns2 = {parameters.ota_tau2 * 1e18:.4f}")
    print(f"ota_dc_gain_db = {integrator['ota_dc_gain_db']:.2f}")
    print(f"ota_ugf_mhz = {integrator['ota_ugf_hz'] / 1e6:.1f}")
    print(f"integrator_misfit = {integrator['misfit']:.4f}")
    print(f"loop_delay_periods = {parameters.dac_delay:.4f}")
    print(f"toggle_error_codes = {parameters.toggle_error:.6f}")
    print(f"noise_estimate_uvrms = {integrator['noise_band_vrms'] * 1e6:.2f}")
    a, b = parameters.coefficients()
    print(f"pole_radius = {np.max(np.abs(poles(a, b))):.4f}")
    for name, seed in NOISE_SEEDS.items():
        print(f"noise_seed_{name} = {seed}")


def model_cases(found, parameters):
    """The cases of model_sndr, printed with their lowest SNDR over the seeds."""
    start = cpu_seconds()
    tone_bins = [tone_bin_below(tone) for tone in TONES_BELOW_HZ]
    lowest, clipped = case_runs(parameters, (parameters.f_centre, *EDGE_F0_HZ), tone_bins)
    for (f_centre, tone_bin), sndr in lowest.items():
        print(f"sndr_f0_{f_centre / 1e6:.0f}mhz_tone_{tone_bin}_db = {sndr:.2f}")
    # cycles whose advance the code could not carry, over every case and seed after settling
    print(f"clipped_cycles = {clipped}")
    found["cpu_s"]["model"] = cpu_seconds() - start
    return lowest


def print_cpu(found):
    for name, seconds in found["cpu_s"].items():
        print(f"cpu_{name}_s = {seconds:.1f}")


def model_main():
    found = block_parameters(os.environ["SIGNOFF_DIR"])
    parameters = loop_parameters(found)
    print_parameters(found, parameters)
    lowest = model_cases(found, parameters)
    print_cpu(found)
    print(f"sndr_db = {min(lowest.values()):.2f}")


# SNDR BUDGET
# Each step adds its fields of the measured parameters to the step before. R_z stays at the value that
# model/place.py placed the loop with until the last step, and the OTA's leak of finite gain goes with its lag.
BUDGET_STEPS = (
    ("quantization", ()),
    ("thermal_noise", ("input_noise_vrms",)),
    ("vco_curve", ("curvature",)),
    ("dac_mismatch", ("unit_weights",)),
    ("dac_toggle", ("toggle_error",)),
    ("loop_dynamics", ("dac_delay", "ota_tau", "ota_tau2", "vco_lag", "g_leak", "r_z")),
)
BUDGET_MATCH_DB = 0.005      # the last step against the model_sndr case, which it repeats


def budget_parameters(measured, placed=LoopParameters()):
    """Loop parameters of each budget step, from the ideal loop to the measured one.

    The ideal loop keeps the measured R_in, C_f, Kvco and ring centre, which set its coefficients.
    """
    mechanisms = [name for _, names in BUDGET_STEPS for name in names]
    parameters = replace(measured, **{name: getattr(placed, name) for name in mechanisms})
    steps = []
    for step, names in BUDGET_STEPS:
        parameters = replace(parameters, **{name: getattr(measured, name) for name in names})
        steps.append((step, parameters))
    return steps


def worst_case(lowest):
    """The case with the lowest SNDR, the first of equals; a missing or unreadable SNDR fails."""
    if not lowest:
        raise ValueError("no model cases")
    broken = [case for case, sndr in lowest.items() if not np.isfinite(sndr)]
    if broken:
        raise ValueError(f"no SNDR for the cases {broken}")
    return min(lowest, key=lowest.get)


def budget(measured, case, seeds=NOISE_SEEDS):
    """SNDR of one case (ring centre, tone bin) at each budget step, the lowest over the seeds."""
    return [(step, case_sndr(parameters, (case[0],), (case[1],), seeds)[case])
            for step, parameters in budget_parameters(measured)]


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise RuntimeError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def budget_main():
    corner = os.environ["SIGNOFF_CORNER"]
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)      # 0 is the corner without mismatch
    print(f"corner {corner}")
    print(f"commit {commit()}")
    print(f"budget_sample = {sample}")
    found = block_parameters(os.environ["SIGNOFF_DIR"])
    parameters = loop_parameters(found)
    print_parameters(found, parameters)
    lowest = model_cases(found, parameters)
    print(f"sndr_db = {min(lowest.values()):.2f}")

    case = worst_case(lowest)
    print(f"budget_f0_mhz = {case[0] / 1e6:.3f}")
    print(f"budget_tone_bin = {case[1]}")
    start = cpu_seconds()
    steps = budget(parameters, case)
    for number, (step, sndr) in enumerate(steps, 1):
        print(f"budget_{number}_{step}_db = {sndr:.2f}")
    found["cpu_s"]["budget"] = cpu_seconds() - start
    print_cpu(found)
    if abs(steps[-1][1] - lowest[case]) > BUDGET_MATCH_DB:
        raise RuntimeError(f"the budget's last step gives {steps[-1][1]:.3f} dB, the model {lowest[case]:.3f} dB")


# AGREEMENT WITH THE TRANSISTORS
SYNCHRONIZER_FLOPS = 2    # run is set on the second rising clock edge after the counter starts


def agreement_timing(first_edge_s, release_s, settle_s, period_s):
    """Reset cycles, release, idle codes and window start of the model, read as the readout reads modulator_dc.

    Model cycle n ends on clock edge first_edge_s + n period_s and its code is that edge's advance.
    """
    import modulator_readout

    reset_cycles = int(np.ceil((release_s - first_edge_s) / period_s))
    release = (release_s - first_edge_s) / period_s - (reset_cycles - 1)
    # the code of the first edge after release is still registered while run is low
    idle_cycles = SYNCHRONIZER_FLOPS - 1
    opening = int(np.ceil((settle_s - period_s / 100 - first_edge_s) / period_s))
    # q read READ_DELAY after an edge was registered on the falling edge before it, so it holds the previous edge's code
    if modulator_readout.READ_DELAY < period_s / 2:
        opening -= 1
    return {"reset_cycles": reset_cycles, "release": release, "idle_cycles": idle_cycles,
            "window": (opening, opening + modulator_readout.CYCLES)}


def transistor_run(folder, vin):
    """modulator_dc as it stands, with this run's models and cells, read by its own readout."""
    import modulator_readout

    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, "benches", "modulator_dc.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    head = "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", f".param vin={vin}"])
    with open(os.path.join(folder, "modulator_dc.sp"), "w") as handle:
        handle.write(local_includes(head + "\n" + body, folder))
    run_ngspice(folder, "modulator_dc")
    waves, params = modulator_readout.load(folder)
    first_edge = modulator_readout.clock_edges(waves, params["vdd"], params["period"])[0]
    timing = agreement_timing(first_edge, params["trelease"], params["tsettle"], params["period"])
    return modulator_readout.measure(waves, params)["mean_code"], timing


def model_mean_code(parameters, vin, timing):
    first, last = timing["window"]
    level = np.full(last, float(input_to_code(vin)))
    codes = Loop(parameters).run(level, LoopState(), reset_cycles=timing["reset_cycles"],
                                 idle_cycles=timing["idle_cycles"], release=timing["release"])
    return float(codes[first:last].mean())


def agreement_main():
    folder = os.environ["SIGNOFF_DIR"]
    vin = float(os.environ["SIGNOFF_VIN"])
    found = block_parameters(os.path.join(folder), code=DEFAULT_CODE)
    measured, timing = transistor_run(os.path.join(folder, "transistors"), vin)
    modelled = model_mean_code(loop_parameters(found, noise=False), vin, timing)
    print(f"model_window_first_cycle = {timing['window'][0]}")
    print(f"mean_code_model = {modelled:.4f}")
    print(f"mean_code_transistors = {measured:.4f}")
    print(f"error_pct_fs = {100 * abs(modelled - measured) / 1.5:.3f}")


MODES = {(): model_main, ("agreement",): agreement_main, ("budget",): budget_main}

if __name__ == "__main__":
    if tuple(sys.argv[1:]) not in MODES:
        print(f"model: unknown mode {' '.join(sys.argv[1:])}, expected none, agreement or budget", file=sys.stderr)
        sys.exit(2)
    try:
        MODES[tuple(sys.argv[1:])]()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
