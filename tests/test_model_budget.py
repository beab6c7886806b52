import os
import shutil
import subprocess
import sys
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import sndr_budget  # noqa: E402
from model.loop import ControlPath, Loop, LoopParameters  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sndr_budget"
IDEAL = LoopParameters()
ORDER = ("quantization", "thermal_noise", "vco_curve", "dac_mismatch", "dac_toggle", "loop_dynamics")
COEFFICIENTS = {"r_in", "c_f", "kvco", "f_centre", "vref", "r_ref_ratio", "boundaries", "jitter_s", "seed"}

# every field away from the ideal loop, so a field left at either end shows
MEASURED = replace(IDEAL, r_in=26.8e3, c_f=10.9e-12, r_z=418.8, kvco=293e6, f_centre=200e6, curvature=(-4e7, -7e8),
                   unit_weights=(1.01, 0.99, 1.005), g_leak=2e-7, ota_tau=2.5e-9, ota_tau2=1.5e-18, vco_lag=1.46e-9,
                   vref=0.49, r_ref_ratio=3.1, input_noise_vrms=1.2e-3, dac_delay=0.65, toggle_error=3.6e-4,
                   boundaries=(0.01,) * 8, jitter_s=1e-12, seed=7)


def mechanism(step):
    return dict(model_bench.BUDGET_STEPS)[step]


# STEPS
def test_steps_in_budget_order():
    assert [step for step, _ in model_bench.budget_parameters(MEASURED)] == list(ORDER)


def test_every_field_differs_in_the_measured_case():
    assert all(getattr(MEASURED, field.name) != getattr(IDEAL, field.name) for field in fields(LoopParameters))


def test_ideal_step_has_every_mechanism_off():
    _, ideal = model_bench.budget_parameters(MEASURED)[0]
    for field in fields(LoopParameters):
        expected = MEASURED if field.name in COEFFICIENTS else IDEAL
        assert getattr(ideal, field.name) == getattr(expected, field.name), field.name
    assert ideal.input_noise_vrms == 0 and ideal.curvature == (0.0, 0.0) and ideal.unit_weights == (1.0, 1.0, 1.0)
    assert ideal.toggle_error == 0 and ideal.dac_delay == 0 and ideal.r_z == 300.0
    assert ideal.ota_tau == 0 and ideal.ota_tau2 == 0 and ideal.vco_lag == 0 and ideal.g_leak == 0


def test_mechanisms_and_coefficients_cover_every_field():
    named = [name for _, names in model_bench.BUDGET_STEPS for name in names]
    assert len(named) == len(set(named))
    assert set(named) | COEFFICIENTS == {field.name for field in fields(LoopParameters)}
    assert not set(named) & COEFFICIENTS


@pytest.mark.parametrize("index", range(len(ORDER)))
def test_steps_add_up(index):
    steps = model_bench.budget_parameters(MEASURED)
    _, parameters = steps[index]
    for later, step in enumerate(ORDER):
        for name in mechanism(step):
            expected = MEASURED if later <= index else IDEAL
            assert getattr(parameters, name) == getattr(expected, name), (step, name)


def test_last_step_is_the_measured_loop():
    assert model_bench.budget_parameters(MEASURED)[-1][1] == MEASURED


def test_ideal_step_runs_without_noise_lags_or_mismatch():
    steps = dict(model_bench.budget_parameters(replace(MEASURED, jitter_s=0.0, boundaries=IDEAL.boundaries)))
    assert ControlPath(steps["quantization"]).size == 1
    assert ControlPath(steps["dac_toggle"]).size == 1
    assert ControlPath(steps["loop_dynamics"]).size == 4
    level = np.full((2, 600), 1.9)
    quiet = Loop(steps["quantization"], centres=[200e6] * 2, seeds=[1, 2]).run(level)
    assert np.array_equal(quiet[0], quiet[1])
    noisy = Loop(steps["thermal_noise"], centres=[200e6] * 2, seeds=[1, 2]).run(level)
    assert not np.array_equal(noisy[0], noisy[1])
    assert Loop(steps["vco_curve"]).dac_level((0, 2)) == 2.0
    assert Loop(steps["dac_mismatch"]).dac_level((0, 2)) != 2.0


# KNOWN ANSWER
def test_noise_step_known_answer():
    # 3 sigma codes of white input noise, 1.25 of 50 MHz in band, against a -3 dBFS tone of 1.0619 codes
    sigma = np.sqrt((3 * 0.5 * 10 ** (-3 / 20)) ** 2 / 2 / (9 * 0.025) / 1e4)
    measured = replace(IDEAL, input_noise_vrms=sigma)
    case = (IDEAL.f_centre, model_bench.tone_bin_below(417e3))
    steps = model_bench.budget(measured, case, seeds={"a": 1, "b": 2})
    assert [step for step, _ in steps] == list(ORDER)
    sndr = [value for _, value in steps]
    assert sndr[0] > 60
    assert sndr[1] == pytest.approx(40.0, abs=0.7)
    assert sndr[2:] == [sndr[1]] * 4


# WORST CASE
def test_worst_case_either_order():
    assert model_bench.worst_case({(185e6, 67): 52.0, (215e6, 101): 50.5}) == (215e6, 101)
    assert model_bench.worst_case({(185e6, 67): 50.5, (215e6, 101): 52.0}) == (185e6, 67)
    assert model_bench.worst_case({(215e6, 101): 52.0, (185e6, 67): 50.5}) == (185e6, 67)


@pytest.mark.parametrize("lowest", [{}, {(185e6, 67): float("nan"), (215e6, 101): 52.0},
                                    {(185e6, 67): 52.0, (215e6, 101): float("-inf")}])
def test_worst_case_needs_every_sndr(lowest):
    with pytest.raises(ValueError):
        model_bench.worst_case(lowest)


# BENCH MODES
def test_unknown_mode_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py"), "budgets"], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 2 and not result.stdout


def test_budget_without_a_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py"), "budget"], capture_output=True,
                            text=True, cwd=ROOT, env=environment)
    assert result.returncode == 1 and "budget_1" not in result.stdout


# RECORD
def copy_cases(tmp_path):
    out = tmp_path / "run"
    shutil.copytree(CASES, out)
    return out


def log_of(out, sample):
    return out / "spec" / "model_budget" / f"ss_cold_sample_{sample}" / "command.log"


def edit(out, sample, old, new):
    path = log_of(out, sample)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def step_lines(text):
    return [line.split()[:2] for line in text.splitlines() if line.startswith("budget_")]


def test_record_keeps_the_worst_sample():
    text = sndr_budget.record(str(CASES), "ss_cold", 2, "signoff sim")
    assert "worst sample 2: ring at 185.000 MHz, tone bin 67, lowest over noise seeds 1 2 3 4" in text
    assert step_lines(text) == [["budget_1_quantization_db", "66.02"], ["budget_2_thermal_noise_db", "62.10"],
                                ["budget_3_vco_curve_db", "49.00"], ["budget_4_dac_mismatch_db", "48.95"],
                                ["budget_5_dac_toggle_db", "48.70"], ["budget_6_loop_dynamics_db", "48.26"]]
    assert "commit f4122ad" in text and "extracted VCO core" in text and "schematic reaq_dac reaq_ota" in text
    assert ["budget_3_vco_curve_db", "49.00", "-13.10"] in [line.split() for line in text.splitlines()]
    # (116.6 + 1.6 + 23.8 + 34.0 + 3.6 + 8.6) s a sample
    assert "cpu_minutes 6.3" in text


def test_record_keeps_the_worst_sample_in_the_other_order(tmp_path):
    out = copy_cases(tmp_path)
    for sample, value in ((1, "50.51"), (2, "48.26")):
        edit(out, sample, f"sndr_db = {value}\n", f"sndr_db = {'48.26' if sample == 1 else '50.51'}\n")
        edit(out, sample, f"budget_6_loop_dynamics_db = {value}", f"budget_6_loop_dynamics_db = "
             f"{'48.26' if sample == 1 else '50.51'}")
    text = sndr_budget.record(str(out), "ss_cold", 2, "signoff sim")
    assert "worst sample 1: ring at 215.000 MHz, tone bin 101" in text
    assert step_lines(text)[0] == ["budget_1_quantization_db", "64.38"]


BROKEN = [
    ("missing step", 2, "budget_4_dac_mismatch_db = 48.95\n", ""),
    ("garbled figure", 1, "sndr_db = 50.51", "sndr_db = 50.5.1"),
    ("no commit", 1, "commit f4122ad\n", ""),
    ("another commit", 2, "commit f4122ad", "commit 87e27d7"),
    ("another corner", 1, "corner ss_cold", "corner tt"),
    ("another sample", 2, "budget_sample = 2", "budget_sample = 1"),
    ("other seeds", 1, "noise_seed_c = 3", "noise_seed_c = 5"),
    ("last step off the model", 2, "budget_6_loop_dynamics_db = 48.26", "budget_6_loop_dynamics_db = 48.40"),
]


@pytest.mark.parametrize("reason, sample, old, new", BROKEN, ids=[case[0] for case in BROKEN])
def test_broken_run_fails(tmp_path, reason, sample, old, new):
    out = copy_cases(tmp_path)
    edit(out, sample, old, new)
    with pytest.raises(ValueError):
        sndr_budget.record(str(out), "ss_cold", 2, "signoff sim")


def test_missing_sample_fails(tmp_path):
    out = copy_cases(tmp_path)
    with pytest.raises(OSError):
        sndr_budget.record(str(out), "ss_cold", 3, "signoff sim")
    shutil.rmtree(log_of(out, 1).parent)
    with pytest.raises(OSError):
        sndr_budget.record(str(out), "ss_cold", 2, "signoff sim")


def test_schematic_vco_fails(tmp_path):
    out = copy_cases(tmp_path)
    (out / "netlists" / "reaq_vco.spice").rename(out / "netlists" / "reaq_vco.schematic.spice")
    with pytest.raises(ValueError):
        sndr_budget.record(str(out), "ss_cold", 2, "signoff sim")
    shutil.rmtree(out / "netlists")
    with pytest.raises(OSError):
        sndr_budget.record(str(out), "ss_cold", 2, "signoff sim")


def test_command_line_fails_without_output(tmp_path):
    script = ROOT / "benches" / "sndr_budget.py"
    good = subprocess.run([sys.executable, str(script), str(CASES), "--corner", "ss_cold", "--samples", "2",
                           "--command", "signoff sim"], capture_output=True, text=True)
    assert good.returncode == 0 and good.stdout.startswith("sndr_budget, ")
    bad = subprocess.run([sys.executable, str(script), str(tmp_path), "--corner", "ss_cold", "--samples", "2",
                          "--command", "signoff sim"], capture_output=True, text=True)
    assert bad.returncode == 1 and not bad.stdout
