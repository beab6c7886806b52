import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(__file__)), "benches"))

import model_compare  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def test_transistor_figures_of_a_record():
    heading, found = model_compare.transistor_figures(os.path.join(CASES, "spectrum_record.txt"))
    assert heading.startswith("modulator_spectrum, extracted VCO core")
    assert found["sndr_db"] == pytest.approx(58.6645)
    assert found["h2_dbc"] == pytest.approx(-59.2574)
    assert found["noise_5_10_dbfs"] == pytest.approx(-23.4578)


def test_a_cut_record_fails():
    with pytest.raises(ValueError):
        model_compare.transistor_figures(os.path.join(CASES, "spectrum_record_short.txt"))


PARAMETERS = os.path.join(os.path.dirname(os.path.dirname(__file__)), "doc", "runs", "model_parameters_tt.json")


def found_parameters():
    import json
    with open(PARAMETERS) as handle:
        return json.load(handle)


def test_the_ring_centre_moves_and_nothing_else():
    found = found_parameters()
    base = model_compare.compared_parameters(found)
    moved = model_compare.compared_parameters(found, f_centre_hz=214.7e6)
    assert base.f_centre == pytest.approx(found["ring"]["f_centre"])
    assert moved.f_centre == pytest.approx(214.7e6)
    assert moved.kvco == base.kvco and moved.curvature == base.curvature
    assert moved.toggle_error == base.toggle_error


def test_the_toggle_error_is_replaced():
    moved = model_compare.compared_parameters(found_parameters(), toggle_error=0.00087)
    assert moved.toggle_error == pytest.approx(0.00087)


def test_a_centre_in_hz_given_as_mhz_fails():
    with pytest.raises(ValueError):
        model_compare.compared_parameters(found_parameters(), f_centre_hz=214.7)


def test_the_model_runs_without_noise():
    assert model_compare.compared_parameters(found_parameters()).input_noise_vrms == 0.0


def test_distance_outside_the_span():
    assert model_compare.outside(60.0, [62.0, 64.0]) == pytest.approx(2.0)
    assert model_compare.outside(66.5, [64.0, 62.0]) == pytest.approx(-2.5)
    assert model_compare.outside(63.0, [64.0, 62.0]) == 0.0


def test_no_model_figures_fails():
    with pytest.raises(ValueError):
        model_compare.outside(60.0, [])
    with pytest.raises(ValueError):
        model_compare.outside(60.0, [float("nan"), 61.0])


def test_start_phases_move_the_model():
    runs = model_compare.model_runs(model_compare.compared_parameters(found_parameters()), phases=(0.0, 4.5))
    assert runs[0]["sndr_db"] != runs[1]["sndr_db"]
