import pytest

from benches.reset_release import parse_figures

LINE = ("modulator_dc tt vin=0.3 trelease=2.0e-07: mean_code=2.3984, error_pct_fs=0.1067, power_mw=1.234, "
        "vout_release_mv=0.5, vout_settle_mv=31.2, vout_window_mv=40.1")


def test_reads_the_result_line():
    figures = parse_figures("noise\n" + LINE + "\nNot a sign-off.")
    assert figures["mean_code"] == pytest.approx(2.3984)
    assert figures["error_pct_fs"] == pytest.approx(0.1067)
    assert figures["vout_settle_mv"] == pytest.approx(31.2)
    assert figures["vout_window_mv"] == pytest.approx(40.1)


@pytest.mark.parametrize("text", ["", "modulator_dc tt: power_mw=1.2", LINE + "\n" + LINE])
def test_missing_or_doubled_line_fails(text):
    with pytest.raises(ValueError):
        parse_figures(text)
