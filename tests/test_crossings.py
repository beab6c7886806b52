import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
from crossings import Row, Run  # noqa: E402

PM_ROW = Row("vref_pm", "vref_loop.pm_deg", min=55, unit="deg")
SETTLE_ROW = Row("vref_startup", "vref_startup.settle_ns", max=300, unit="ns", at={"tramp": [1e-7, 1e-5]})
F0_ROW = Row("vco_f0", "vco_trim.f0_mhz", min=185, max=215, unit="MHz")
CEILING_ROW = Row("vco_ceiling", "vco_trim.fmax_mhz", max=370, unit="MHz")


# RESULT LINE
def test_known_line():
    text = ("vco_trim ff_hot: ta=3.0013e-07..3.0331e-07, f_code0_mhz=201.78, iavg=-0.00042151, "
            "f0_mhz=201.78, trim_code=0, f0_untrimmed_mhz=233.83, fmax_mhz=362.99, power_mw=0.83459\n"
            "Not a sign-off. Schematic of reaq_vref, reaq_dac, reaq_vco; runs in build/spec\n")
    figures = crossings.parse_result(text, "vco_trim", "ff_hot")
    assert figures["f0_mhz"] == [201.78]
    assert figures["fmax_mhz"] == [362.99]
    assert figures["ta"] == [3.0013e-07, 3.0331e-07]
    assert figures["trim_code"] == [0]


def test_line_with_parameter_and_range():
    text = "vref_startup ss_cold tramp=1e-07: settle_ns=168.2, iref_ua=6.21..6.25(sigma 0.01)"
    figures = crossings.parse_result(text, "vref_startup", "ss_cold")
    assert figures == {"settle_ns": [168.2], "iref_ua": [6.21, 6.25]}


def test_missing_line():
    text = "vref_loop tt: pm_deg=81.4\n"
    assert crossings.parse_result(text, "vref_loop", "ring_slow") is None
    assert crossings.parse_result("", "vref_loop", "tt") is None


def test_garbled_line():
    error = "vref_loop tt: ngspice: Error: RHS invalid; see build/run.log"
    assert crossings.parse_result(error, "vref_loop", "tt") is None
    assert crossings.parse_result("vref_loop tt: pm_deg=81.4.2", "vref_loop", "tt") is None
    assert crossings.parse_result("vref_loop tt: pm_deg=", "vref_loop", "tt") is None


# JUDGING
def test_min_row():
    assert crossings.judge([55.1], PM_ROW) == "met"
    assert crossings.judge([54.9], PM_ROW) == "missed"


def test_max_row():
    assert crossings.judge([299.0], SETTLE_ROW) == "met"
    assert crossings.judge([301.0], SETTLE_ROW) == "missed"
    assert crossings.judge([-5.0], SETTLE_ROW) == "missed"


def test_window_and_ceiling():
    assert crossings.judge([200.0], F0_ROW) == "met"
    assert crossings.judge([184.9], F0_ROW) == "missed"
    assert crossings.judge([215.1], F0_ROW) == "missed"
    assert crossings.judge([369.9], CEILING_ROW) == "met"
    assert crossings.judge([370.1], CEILING_ROW) == "missed"
    assert crossings.judge([380.0], CEILING_ROW) == "missed"


def test_no_figure_fails():
    assert crossings.judge([], PM_ROW).startswith("failed")
    assert crossings.judge([float("nan")], PM_ROW) == "missed"


def test_range_judged_at_its_worst_end():
    assert crossings.judge([56.0, 54.0], PM_ROW) == "missed"


def test_table_marks_a_silent_run():
    results = [(Run("ring_slow", "vref_loop"), "vref_loop ring_slow: gain_db=60.1\n", 0.1),
               (Run("ring_fast", "vref_loop"), "", 0.1)]
    _, body = crossings.table_lines(results, [PM_ROW])
    assert [item[6] for item in body] == ["failed: no figure", "failed: no figure"]


# ROWS OF THE SIGN-OFF CONFIGURATION
def test_rows_follow_the_locked_limits():
    rows = {row.name: row for row in crossings.crossing_rows()}
    assert (rows["vco_f0"].min, rows["vco_f0"].max) == (185, 215)
    assert rows["vref_pm"].min == 55
    assert rows["vco_ceiling"].figure == "vco_trim.fmax_mhz"
    assert (rows["vco_ceiling"].min, rows["vco_ceiling"].max) == (None, 370)
    assert "counter_ceiling" not in rows
    assert crossings.applies(rows["vco_ceiling"], Run("ring_fast", "vco_trim"))
    assert "dc_typical" not in rows and "power_stretch" not in rows
    assert crossings.applies(rows["vref_startup"], Run("ring_slow", "vref_startup", "tramp=1e-7"))
    assert not crossings.applies(rows["vref_startup"], Run("ring_slow", "vref_startup", "tramp=1e-6"))


def test_configuration_without_ceiling_fails(monkeypatch):
    monkeypatch.setattr(crossings, "SIGNOFF_CONFIG", "tests/cases/crossings/no_ceiling.toml")
    with pytest.raises(ValueError, match="vco_ceiling"):
        crossings.crossing_rows()


@pytest.mark.parametrize("values", [[360.0, 375.0], [375.0, 360.0]])
def test_ceiling_judged_at_its_fastest(values):
    assert crossings.worst(values, CEILING_ROW) == 375.0
    assert crossings.judge(values, CEILING_ROW) == "missed"


def test_table_judges_the_ceiling_row():
    rows = crossings.crossing_rows()
    text = "vco_trim ring_fast: f0_mhz=204.91, trim_code=4, fmax_mhz=372.5, fmin_mhz=80.1\n"
    _, body = crossings.table_lines([(Run("ring_fast", "vco_trim"), text, 1.0)], rows)
    judged = {item[2]: item for item in body}
    assert judged["vco_f0"][6] == "met"
    assert judged["vco_ceiling"][4:7] == ("372.5", "at most 370 MHz", "missed")
