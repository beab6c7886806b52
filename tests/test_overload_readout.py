import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import overload_readout as overload  # noqa: E402
from test_modulator_readout import PERIOD, RELEASE, VDD, waves, write  # noqa: E402

OVER, BACK = 500e-9, 900e-9
PARAMS = {"vdd": VDD, "trelease": RELEASE, "tover": OVER, "tback": BACK, "period": PERIOD}


def ring_with_overload(fast, settle_cycles):
    """15.5 steps a clock, fast during the overload, 14 for settle_cycles after it, then 15.5 again."""
    def cycles(time):
        before = 193.75e6 * np.minimum(time, OVER)
        during = fast * np.clip(time - OVER, 0, BACK - OVER)
        after = np.clip(time - BACK, 0, None)
        slow_end = settle_cycles * PERIOD
        slow = 175e6 * np.minimum(after, slow_end)
        steady = np.clip(after - slow_end, 0, None)
        return before + during + slow + 193.75e6 * steady
    return cycles


def measure(tmp_path, ring, vover=0.6):
    data, _, _ = waves(ring)
    write(tmp_path, data, params={"vover": vover, **PARAMS})
    (tmp_path / overload.PARAMS_NAME).write_text((tmp_path / "modulator_params.txt").read_text())
    return overload.measure(*overload.readout.load(str(tmp_path), overload.PARAMS_NAME, overload.PARAMS))


def test_recovery_and_peak(tmp_path):
    # 237.5 MHz during the overload is 19 steps a clock; 175 MHz for 20 cycles after it gives code 0
    figures = measure(tmp_path, ring_with_overload(237.5e6, 20))
    assert figures["max_advance"] == pytest.approx(19, abs=0.05)
    assert figures["max_ring_mhz"] == pytest.approx(237.5, abs=1)
    assert figures["mean_code_overload"] == pytest.approx(3)
    assert 18 <= figures["recovery_cycles"] <= 21


def test_longer_recovery_reads_longer(tmp_path):
    short = measure(tmp_path, ring_with_overload(237.5e6, 10))["recovery_cycles"]
    long = measure(tmp_path, ring_with_overload(237.5e6, 40))["recovery_cycles"]
    assert long - short == pytest.approx(30, abs=2)
    assert measure(tmp_path, ring_with_overload(237.5e6, 0))["recovery_cycles"] <= 2


def test_no_recovery_fails(tmp_path):
    with pytest.raises(ValueError):
        measure(tmp_path, ring_with_overload(237.5e6, 90))


def test_missing_parameter_fails(tmp_path):
    data, _, _ = waves()
    write(tmp_path, data, params=PARAMS)
    (tmp_path / overload.PARAMS_NAME).write_text((tmp_path / "modulator_params.txt").read_text())
    script = Path(overload.__file__)
    result = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "vover" in result.stderr
