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
