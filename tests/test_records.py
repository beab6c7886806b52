import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import records  # noqa: E402
import vco_curves  # noqa: E402

CASES = ROOT / "tests" / "cases"


# DC TRANSFER RECORD
def test_dc_transfer_known_answer():
    title, vin, mean, error = records.load_dc_transfer(CASES / "records" / "dc_good.txt")
    assert title.startswith("modulator_dc, extracted VCO core")
    assert vin.tolist() == [-0.3, 0.0, 0.3]
    assert mean.tolist() == [0.59375, 1.5, 2.4375]
    # below ideal at -0.3 V, above at +0.3 V, in units of 1.5 codes
    assert error == pytest.approx([-0.416667, 0.0, 2.5], abs=1e-5)


@pytest.mark.parametrize("case, reason", [
    ("dc_error_column.txt", "error column"),
    ("dc_garbled.txt", "unreadable number"),
    ("dc_columns.txt", "expected the columns"),
    ("missing.txt", "No such file"),
])
def test_dc_transfer_broken(case, reason):
    with pytest.raises((OSError, ValueError), match=reason):
        records.load_dc_transfer(CASES / "records" / case)


# VCO CURVE RECORD
def test_vco_curves_known_answer():
    title, figures, curves = records.load_vco_curves(CASES / "records" / "vco_good.txt")
    assert "commit 0000000" in title
    assert figures["ss_cold"]["trim_code"] == 7
    assert figures["ff_hot"]["kvco_mhz_per_v"] == 306
    assert figures["tt"]["deviation_pct"] == 1.9
    assert figures["tt"]["k3_mhz_per_v3"] == -250
    control, freq = curves["ss_cold"]
    assert control == pytest.approx([-0.02, 0.0, 0.02, 0.04])
    assert freq.tolist() == [194.7, 200.2, 205.7, 210.9]
    assert curves["tt"][1].tolist() == [198.5, 204.5, 210.5]


@pytest.mark.parametrize("case, reason", [
    ("vco_missing_corner.txt", "no figures for ff_hot"),
    ("vco_lost_point.txt", "not a uniform rising grid"),
    ("vco_garbled.txt", "non-finite"),
    ("missing.txt", "No such file"),
])
def test_vco_curves_broken(case, reason):
    with pytest.raises((OSError, ValueError), match=reason):
        records.load_vco_curves(CASES / "records" / case)


# RECORD WRITTEN FROM RUN FOLDERS
def write_record(out, extra=()):
    return subprocess.run([sys.executable, vco_curves.__file__, str(out), "--commit", "abc1234", *extra],
                          capture_output=True, text=True)


def test_record_from_runs(tmp_path):
    result = write_record(CASES / "vco_curves", ["--cpu-seconds", "90"])
    assert result.returncode == 0, result.stderr
    path = tmp_path / "record.txt"
    path.write_text(result.stdout)
    assert "cpu_minutes 1.5" in result.stdout

    title, figures, curves = records.load_vco_curves(path)
    assert "commit abc1234" in title
    assert figures["tt"] == {"trim_code": 4, "f0_mhz": 204.5, "kvco_mhz_per_v": 300, "deviation_pct": 1.9,
                             "range_low_v": -0.17, "range_high_v": 0.18, "k2_mhz_per_v2": -41.0,
                             "k3_mhz_per_v3": -680.0}
    assert figures["ff_hot"]["k3_mhz_per_v3"] == -300.0
    assert figures["ss_cold"]["trim_code"] == 7
    control, freq = curves["ff_hot"]
    assert control == pytest.approx([-0.04, -0.02, 0.0, 0.02, 0.04])
    assert freq == pytest.approx(201.0 + 306.0 * control, abs=1e-3)
    assert np.all(curves["ss_cold"][1] < curves["tt"][1])


@pytest.mark.parametrize("corner, name, text, reason", [
    ("ss_cold", "post.log", None, "No such file"),
    ("ff_hot", "run.log", "trim_code = 0\n", "missing f0_mhz"),
    ("tt", "post.log", "deviation_pct = 1.9x\n", "unreadable deviation_pct"),
    ("ss_cold", "post.log", "deviation_pct = 2.6\nkvco_mhz_per_v = 276\nrange_low_v = -0.17\nrange_high_v = 0.18\n", "missing k2"),
    ("tt", "vco_lin.txt", "vdiff_v freq_mhz\n-0.02 198\n0.0 204\n0.04 216\n", "uniform"),
])
def test_broken_run_fails(tmp_path, corner, name, text, reason):
    out = tmp_path / "out"
    shutil.copytree(CASES / "vco_curves", out)
    target = out / "spec" / "vco_linearity" / corner / name
    if text is None:
        target.unlink()
    else:
        target.write_text(text)
    result = write_record(out)
    assert result.returncode != 0
    assert reason in result.stderr
    assert result.stdout == ""
