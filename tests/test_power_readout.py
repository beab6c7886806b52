import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import power_readout

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "power"


def run(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / power_readout.DATA_NAME)
    return subprocess.run([sys.executable, power_readout.__file__, str(tmp_path)], capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


# KNOWN ANSWER
def test_block_powers(tmp_path):
    result = run(tmp_path, "tt_0v3.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["power_vref_uw"] == pytest.approx(90)
    assert values["power_ota_uw"] == pytest.approx(504)
    assert values["power_vco_uw"] == pytest.approx(306)
    assert values["power_sampler_uw"] == pytest.approx(162)
    assert values["power_dac_uw"] == pytest.approx(18)
    assert values["power_total_uw"] == pytest.approx(1080)
    assert values["power_input_uw"] == pytest.approx(20)
    assert values["power_clock_uw"] == pytest.approx(3)
    assert values["mean_code"] == pytest.approx(2.4)


def test_no_logic_figure(tmp_path):
    """The d_cosim logic draws nothing from vdd, so no figure may stand for it."""
    assert "power_logic_uw" not in figures(run(tmp_path, "tt_0v3.txt").stdout)


def test_swapped_sign_fails():
    values = power_readout.load(CASES / "tt_0v3.txt")
    values["supply_a"] = -values["supply_a"]
    with pytest.raises(ValueError, match="no current"):
        power_readout.measure(values)


def test_other_input_fails():
    values = power_readout.load(CASES / "tt_0v3.txt")
    values["vin"] = -0.3
    with pytest.raises(ValueError, match="mean code"):
        power_readout.measure(values)


# BROKEN RUNS
@pytest.mark.parametrize("case, reason", [
    ("missing_dac.txt", "missing dac_a"),
    ("garbled.txt", "unreadable value"),
    ("stuck_logic.txt", "mean code"),
    ("lost_block.txt", "blocks draw"),
])
def test_broken_record_fails(tmp_path, case, reason):
    result = run(tmp_path, case)
    assert result.returncode != 0
    assert reason in result.stderr
    assert "power_" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, power_readout.__file__, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "No such file" in result.stderr


# BENCH NETLIST
def subcircuit(path, name):
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside and words and not line.startswith("*"):
            lines.append(line.strip())
        if inside and words[:1] == [".ends"]:
            return lines
    raise ValueError(f"{path}: no subcircuit {name}")


def test_bench_copy_matches_modulator():
    """The bench's copy differs from the product cell only by the ammeters in the block supplies."""
    product = subcircuit(ROOT / "design" / "reaq_modulator.spice", "reaq_modulator")
    bench = subcircuit(ROOT / "benches" / "power_blocks.sp", "reaq_modulator")
    ammeters = [line for line in bench if line.lower().startswith("vpwr_")]
    assert sorted(line.split()[2] for line in ammeters) == sorted(f"vdd_{block}" for block in power_readout.BLOCKS)
    rest = [re.sub(r"^(X\w+ )vdd_\w+ ", r"\1vdd ", line) for line in bench if line not in ammeters]
    assert rest == product
    fed = [line.split()[1] for line in bench if line.startswith("X")]
    assert sorted(fed) == sorted(f"vdd_{block}" for block in power_readout.BLOCKS)
